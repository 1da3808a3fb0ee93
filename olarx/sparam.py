import os
import sys

import numpy as np
import skrf

BAND = (5.15e9, 5.35e9)
REFERENCE_OHMS = 50.0
FILES = ("sparam_port1.txt", "sparam_port2.txt")
LOW_FILES = ("sparam_low_port1.txt", "sparam_low_port2.txt")
NAMES = ("v(source1)", "v(source2)", "v(rfp)", "v(rfn)")


class MeasurementError(Exception):
    pass


def read_ac_table(path):
    """Complex vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two frequencies")
    header = lines[0].split()
    if header[0] != "frequency":
        raise MeasurementError(f"{path} has no frequency column first")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a line that is not numbers: {error}")
    names = header[1::2]
    if len(header) % 2 != 1 or header[2::2] != names:
        raise MeasurementError(f"{path} does not hold real and imaginary columns for each vector")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path} has a frequency axis that does not rise")
    table = {"frequency": frequency}
    for i, name in enumerate(names):
        table[name] = data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]
    return table


def vector(table, name, path):
    if name not in table:
        raise MeasurementError(f"{path} has no vector {name}")
    return table[name]


def two_port(first, second, paths=FILES):
    """Single-ended S-parameters from two runs, each driving one pin through its 50 ohm source.

    With a source of EMF E behind the reference impedance, b_i / a_j = 2 V_i / E, less 1 on the
    driven pin.
    """
    frequency = first["frequency"]
    if second["frequency"].shape != frequency.shape or not np.allclose(second["frequency"], frequency, rtol=1e-9):
        raise MeasurementError("the two excitations were run at different frequencies")
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for j, (table, path) in enumerate(zip((first, second), paths)):
        emf = vector(table, NAMES[j], path)
        if np.any(np.abs(emf) == 0):
            raise MeasurementError(f"{path} shows no excitation on port {j + 1}")
        if np.any(np.abs(vector(table, NAMES[1 - j], path)) > 1e-9 * np.abs(emf)):
            raise MeasurementError(f"{path} shows both ports driven")
        for i, pin in enumerate(NAMES[2:]):
            s[:, i, j] = 2 * vector(table, pin, path) / emf
        s[:, j, j] -= 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=REFERENCE_OHMS)


def worst_differential_reflection_db(network, band=BAND):
    """Largest |S_dd11| in dB over the band, both edges included."""
    frequency = network.frequency.f
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9) or not inside.any():
        raise MeasurementError(
            f"the run covers {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, not the whole band")
    mixed = network.copy()
    mixed.se2gmm(p=1)
    magnitude = np.abs(mixed.s[inside, 0, 0])
    return float(20 * np.log10(np.max(magnitude)))


def measure(folder, files=FILES):
    paths = [os.path.join(folder, name) for name in files]
    tables = [read_ac_table(path) for path in paths]
    return worst_differential_reflection_db(two_port(*tables, paths=paths))


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        print(f"s11_db = {measure(folder):.6g}")
        print(f"low_gain_s11_db = {measure(folder, LOW_FILES):.6g}")
    except MeasurementError as error:
        print(f"sparam measurement failed: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
