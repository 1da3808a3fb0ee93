import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from olarx.sparam import FILES, LOW_FILES, MeasurementError, measure, read_ac_table

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.linspace(5.0e9, 5.5e9, 11)
EMF = 0.7


def write_runs(folder, s, frequency=FREQUENCY, emf=EMF, order=("v(source1)", "v(source2)", "v(rfp)", "v(rfn)"),
               files=FILES):
    """Port voltages that a deck would write for the S-matrices s, one run per driven pin."""
    for j, name in enumerate(files):
        vectors = {
            "v(source1)": np.full(len(frequency), emf if j == 0 else 0.0, dtype=complex),
            "v(source2)": np.full(len(frequency), emf if j == 1 else 0.0, dtype=complex),
            "v(rfp)": emf * (s[:, 0, j] + (j == 0)) / 2,
            "v(rfn)": emf * (s[:, 1, j] + (j == 1)) / 2,
        }
        header = "frequency " + " ".join(f"{vector} {vector}" for vector in order)
        rows = []
        for k, f in enumerate(frequency):
            values = [f"{f:.10e}"]
            for vector in order:
                values += [f"{vectors[vector][k].real:.10e}", f"{vectors[vector][k].imag:.10e}"]
            rows.append(" ".join(values))
        Path(folder, name).write_text(header + "\n" + "\n".join(rows) + "\n")


def constant(s11, s12, s21, s22, frequency=FREQUENCY):
    return np.tile(np.array([[s11, s12], [s21, s22]], dtype=complex), (len(frequency), 1, 1))


def floating_load(impedance):
    """An impedance between the two pins and nothing to ground, for each frequency."""
    impedance = np.asarray(impedance, dtype=complex)
    s11 = impedance / (impedance + 100)
    s21 = 100 / (impedance + 100)
    return np.stack([np.stack([s11, s21], -1), np.stack([s21, s11], -1)], -2)


def test_floating_resistor_known_answer(tmp_path):
    # 300 ohm across a 100 ohm differential port reflects 0.5
    write_runs(tmp_path, floating_load(np.full(len(FREQUENCY), 300.0)))
    assert measure(tmp_path) == pytest.approx(20 * np.log10(0.5), abs=1e-3)


def test_mixed_mode_sign_and_ports(tmp_path):
    # s_dd11 = (0.45 - 0.6j) / 2, while the common-mode sum would give 0.266
    write_runs(tmp_path, constant(0.3 + 0.1j, -0.05, 0.5j, 0.1 - 0.2j))
    assert measure(tmp_path) == pytest.approx(20 * np.log10(0.375), abs=1e-3)


def test_column_order_does_not_matter(tmp_path):
    write_runs(tmp_path, constant(0.3 + 0.1j, -0.05, 0.5j, 0.1 - 0.2j),
               order=("v(rfn)", "v(source2)", "v(rfp)", "v(source1)"))
    assert measure(tmp_path) == pytest.approx(20 * np.log10(0.375), abs=1e-3)


@pytest.mark.parametrize("worst_at", [5.15e9, 5.35e9])
def test_worst_in_band_in_both_orders(tmp_path, worst_at):
    reflection = np.full(len(FREQUENCY), 0.1)
    reflection[np.isclose(FREQUENCY, worst_at)] = 0.3
    reflection[np.isclose(FREQUENCY, 5.25e9)] = 0.2
    # just outside the band, larger still, and ignored
    reflection[np.isclose(FREQUENCY, 5.1e9)] = 0.9
    reflection[np.isclose(FREQUENCY, 5.4e9)] = 0.9
    write_runs(tmp_path, floating_load(100 * (1 + reflection) / (1 - reflection)))
    assert measure(tmp_path) == pytest.approx(20 * np.log10(0.3), abs=1e-3)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, constant(0.1, 0.0, 0.0, 0.1))
    Path(tmp_path, FILES[1]).unlink()
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path)


def test_swapped_runs_fail(tmp_path):
    write_runs(tmp_path, constant(0.1, 0.0, 0.0, 0.1))
    first, second = (Path(tmp_path, name) for name in FILES)
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)
    with pytest.raises(MeasurementError, match="no excitation"):
        measure(tmp_path)


def test_both_ports_driven_fails(tmp_path):
    write_runs(tmp_path, constant(0.1, 0.0, 0.0, 0.1))
    path = Path(tmp_path, FILES[1])
    lines = path.read_text().splitlines()
    for k in range(1, len(lines)):
        values = lines[k].split()
        values[1] = "7.0000000000e-01"
        lines[k] = " ".join(values)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="both ports"):
        measure(tmp_path)


@pytest.mark.parametrize("garble", ["word", "nan", "short line", "no header", "lost vector", "empty"])
def test_garbled_input_fails(tmp_path, garble):
    write_runs(tmp_path, constant(0.1, 0.0, 0.0, 0.1))
    path = Path(tmp_path, FILES[0])
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[3] = lines[3].replace(lines[3].split()[2], "abc")
    elif garble == "nan":
        lines[3] = lines[3].replace(lines[3].split()[2], "nan")
    elif garble == "short line":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif garble == "no header":
        lines = lines[1:]
    elif garble == "lost vector":
        lines[0] = lines[0].replace("v(rfn) v(rfn)", "v(out) v(out)")
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path)


def test_band_not_covered_fails(tmp_path):
    narrow = np.linspace(5.2e9, 5.3e9, 5)
    write_runs(tmp_path, constant(0.1, 0.0, 0.0, 0.1, narrow), frequency=narrow)
    with pytest.raises(MeasurementError, match="band"):
        measure(tmp_path)


def test_different_frequencies_fail(tmp_path):
    write_runs(tmp_path, constant(0.1, 0.0, 0.0, 0.1))
    path = Path(tmp_path, FILES[1])
    path.write_text(path.read_text().replace("5.0000000000e+09", "4.9000000000e+09", 1))
    with pytest.raises(MeasurementError, match="frequencies"):
        measure(tmp_path)


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "olarx.sparam"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_module_prints_figure(tmp_path):
    write_runs(tmp_path, floating_load(np.full(len(FREQUENCY), 300.0)))
    write_runs(tmp_path, floating_load(np.full(len(FREQUENCY), 100.0)), files=LOW_FILES)
    result = run_module(tmp_path)
    assert result.returncode == 0
    lines = [line.partition(" = ") for line in result.stdout.strip().splitlines()]
    assert [name for name, _, _ in lines] == ["s11_db", "low_gain_s11_db"]
    assert float(lines[0][2]) == pytest.approx(-6.0206, abs=1e-3)
    assert float(lines[1][2]) < -60


def test_module_fails_without_the_low_setting(tmp_path):
    write_runs(tmp_path, floating_load(np.full(len(FREQUENCY), 300.0)))
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "sparam_low_port1.txt is missing" in result.stdout


def test_module_fails_on_missing_input(tmp_path):
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stdout
    assert "s11_db" not in result.stdout


def test_table_reads_complex_vectors(tmp_path):
    write_runs(tmp_path, constant(0.2, 0.0, 0.4j, 0.0))
    table = read_ac_table(Path(tmp_path, FILES[0]))
    assert table["v(rfn)"] == pytest.approx(np.full(len(FREQUENCY), EMF * 0.4j / 2))
    assert table["v(rfp)"] == pytest.approx(np.full(len(FREQUENCY), EMF * 1.2 / 2))
