from pathlib import Path

import pytest

from olarx.fingers import NetlistError, Transistor, main, merge, number

CASES = Path(__file__).parent / "cases"


def merged(name):
    text, counts = merge((CASES / name).read_text())
    lines = text.splitlines()
    devices = {line.split()[0]: Transistor(line) for line in lines if "sg13_lv_" in line}
    return lines, devices, counts


def test_numbers_with_scale_and_unit():
    assert number("1.36p") == pytest.approx(1.36e-12)
    assert number("8.68u") == pytest.approx(8.68e-6)
    assert number("2meg") == pytest.approx(2e6)
    assert number("95f") == pytest.approx(95e-15)
    assert number("4e-9") == pytest.approx(4e-9)


def test_alternating_fingers_merge_into_one_device():
    _, devices, counts = merged("fingers_pair.spice")
    assert counts == {"pair": [8, 4]}
    pair = devices["X0"]
    assert (pair.drain, pair.gate, pair.source, pair.bulk) == ("outp", "inp", "tail", "vdd")
    assert pair.fingers == 4
    assert pair.width == pytest.approx(16e-6)
    assert pair.length == "0.5u"
    assert pair.diffusion["ad"] == pytest.approx(3.04e-12)
    assert pair.diffusion["as"] == pytest.approx(4.24e-12)
    assert pair.diffusion["pd"] == pytest.approx(17.52e-6)
    assert pair.diffusion["ps"] == pytest.approx(26.12e-6)
    for name in ("X1", "X2", "X3"):
        assert name not in devices


def test_shorted_dummies_leave_and_others_stay():
    _, devices, counts = merged("fingers_dummy.spice")
    assert counts == {"row": [5, 2]}
    assert "X0" not in devices and "X3" not in devices
    assert devices["X1"].fingers == 2
    assert devices["X4"].gate == "vss"


def test_diffusion_follows_the_terminal_in_either_orientation():
    _, devices, _ = merged("fingers_pair.spice")
    pair = devices["X4"]
    assert (pair.drain, pair.source, pair.fingers) == ("outn", "tail", 2)
    assert pair.diffusion["ad"] == pytest.approx(1.52e-12)
    assert pair.diffusion["as"] == pytest.approx(2.72e-12)
    assert pair.diffusion["pd"] == pytest.approx(8.76e-6)
    assert pair.diffusion["ps"] == pytest.approx(17.36e-6)


def test_another_gate_or_length_stays_apart():
    _, devices, _ = merged("fingers_pair.spice")
    assert set(devices) == {"X0", "X4", "X6", "X7"}
    assert (devices["X6"].gate, devices["X6"].fingers) == ("vdd", 1)
    assert (devices["X7"].length, devices["X7"].fingers) == ("0.4u", 1)
    assert devices["X7"].width == pytest.approx(4e-6)


def test_resistors_capacitors_and_wiring_stay_as_drawn():
    lines, _, _ = merged("fingers_pair.spice")
    source = (CASES / "fingers_pair.spice").read_text().splitlines()
    kept = [line for line in source if line.startswith(("X8 ", "X9 ", "X10 ", "Cw", "*", ".subckt", ".ends"))]
    assert [line for line in lines if line in kept] == kept


def test_merging_twice_changes_nothing():
    once, _ = merge((CASES / "fingers_pair.spice").read_text())
    twice, counts = merge(once)
    assert twice == once
    assert counts == {"pair": [4, 4]}


@pytest.mark.parametrize("name", ["fingers_garbled.spice", "fingers_truncated.spice", "fingers_empty.spice"])
def test_broken_netlists_fail(name):
    with pytest.raises(NetlistError):
        merge((CASES / name).read_text())


def test_transistor_without_length_fails():
    text = ".subckt one d g s b\nX0 d g s b sg13_lv_nmos w=1u\n.ends one\n"
    with pytest.raises(NetlistError, match="no l"):
        merge(text)


def test_command_writes_nothing_for_an_empty_netlist(tmp_path):
    target = tmp_path / "merged" / "pair.spice"
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "fingers_empty.spice"), str(target)])
    assert stop.value.code != 0
    assert not target.exists()


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged" / "pair.spice"
    main([str(CASES / "fingers_pair.spice"), str(target)])
    text = target.read_text()
    assert text.startswith("* fingers merged by python3 -m olarx.fingers")
    assert text.count("sg13_lv_pmos") == 4
