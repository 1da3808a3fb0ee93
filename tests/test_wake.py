import numpy as np
import pytest

from olarx.wake import final_code, settled_since, wake
from olarx.waves import MeasurementError

VALUES = {"vdd": 1.2, "ready_from": 10e-9, "settle_band": 12e-3, "mean_start": 2.6e-6, "mean_stop": 3.0e-6}


def record(offset_i, offset_q, pre_i, pre_q, code_i=40, code_q=20, ready_at=1.4e-6, settle_at=1.3e-6):
    time = np.linspace(0, 3e-6, 30001)
    strobe_first = 0.75e-6
    table = {"time": time}
    for name, pre, final in (("i", pre_i, offset_i), ("q", pre_q, offset_q)):
        output = np.where(time < settle_at, pre, final)
        table[f"{name}p"] = 0.35 + output / 2
        table[f"{name}n"] = 0.35 - output / 2
    table["strobe"] = np.where((time > strobe_first) & ((time - strobe_first) % 100e-9 < 50e-9), 1.2, 0.0)
    table["ready"] = np.where(time > ready_at, 1.2, 0.0)
    table["rf_p"] = np.full_like(time, 0.36)
    table["rf_n"] = np.full_like(time, 0.34)
    for name, code in (("i", code_i), ("q", code_q)):
        for bit in range(6):
            table[f"c{name}{bit}"] = np.full_like(time, 1.2 if code >> bit & 1 else 0.0)
    return table


def test_offsets_worse_channel_in_both_orders():
    for a, b in ((3e-3, -7e-3), (-7e-3, 3e-3)):
        figures, problem = wake(record(a, b, 0.05, -0.09), VALUES)
        assert problem is None
        assert figures["offset_mv"] == pytest.approx(7.0, abs=1e-6)
        assert figures["offset_pre_mv"] == pytest.approx(90.0, abs=1e-6)
    figures, _ = wake(record(3e-3, -7e-3, -0.09, 0.05), VALUES)
    assert figures["offset_pre_i_mv"] == pytest.approx(-90.0, abs=1e-6)
    assert figures["offset_q_mv"] == pytest.approx(-7.0, abs=1e-6)
    assert figures["rf_cm_v"] == pytest.approx(0.35)


def test_output_common_modes_low_and_high_in_both_orders():
    for shift_i, shift_q in ((0.02, -0.03), (-0.03, 0.02)):
        table = record(1e-3, 1e-3, 0, 0)
        for channel, shift in (("i", shift_i), ("q", shift_q)):
            table[f"{channel}p"] = table[f"{channel}p"] + shift
            table[f"{channel}n"] = table[f"{channel}n"] + shift
        figures, _ = wake(table, VALUES)
        assert figures["ocm_low_v"] == pytest.approx(0.32)
        assert figures["ocm_high_v"] == pytest.approx(0.37)


def test_code_margin_lower_end_and_upper_end():
    figures, _ = wake(record(1e-3, 1e-3, 0, 0, code_i=61, code_q=5), VALUES)
    assert (figures["code_i"], figures["code_q"]) == (61, 5)
    assert figures["code_margin_lsb"] == 2
    figures, _ = wake(record(1e-3, 1e-3, 0, 0, code_i=4, code_q=60), VALUES)
    assert figures["code_margin_lsb"] == 3


def test_ready_time_is_the_later_of_ready_and_settling():
    figures, _ = wake(record(1e-3, 1e-3, 0.05, 0.05, ready_at=1.4e-6, settle_at=1.3e-6), VALUES)
    assert figures["ready_us"] == pytest.approx(1.4 - 0.01, abs=1e-3)
    figures, _ = wake(record(1e-3, 1e-3, 0.05, 0.05, ready_at=1.4e-6, settle_at=1.7e-6), VALUES)
    assert figures["ready_us"] == pytest.approx(1.7 - 0.01, abs=1e-3)


def test_unsettled_output_leaves_ready_time_unmeasured():
    figures, problem = wake(record(20e-3, 1e-3, 0.05, 0.05), VALUES)
    assert "ready_us" not in figures
    assert "outside" in problem
    assert figures["offset_mv"] == pytest.approx(20.0)


def test_missing_strobe_or_ready_fails():
    table = record(1e-3, 1e-3, 0, 0)
    table["strobe"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="strobed"):
        wake(table, VALUES)
    table = record(1e-3, 1e-3, 0, 0)
    table["ready"] = np.zeros_like(table["time"])
    assert wake(table, VALUES)[1] == "ready never rose"
    table = record(1e-3, 1e-3, 0, 0)
    del table["qn"]
    with pytest.raises(MeasurementError, match="qn"):
        wake(table, VALUES)


def test_bit_between_rails_fails():
    table = record(1e-3, 1e-3, 0, 0)
    table["ci3"] = np.full_like(table["time"], 0.6)
    with pytest.raises(MeasurementError, match="bit 3"):
        final_code(table, "i", 1.2)


def test_settled_since():
    time = np.arange(6.0)
    assert settled_since(time, np.array([1, 1, 0, 0, 0, 0.0]), 0.5) == 2.0
    assert settled_since(time, np.array([0, 0, 0, 0, 0, 1.0]), 0.5) is None
    assert settled_since(time, np.zeros(6), 0.5) == 0.0
