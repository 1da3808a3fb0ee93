import numpy as np
import pytest

from olarx.receive import receive
from olarx.waves import MeasurementError, window_mean

VALUES = {"vdd": 1.2, "en_start": 10e-9, "lo_start": 1.5e-6, "park_start": 1.4e-6, "settle": 60e-9,
          "record": 40e-9, "f_lo": 5.2e9}


def record(parked_i, running_i, parked_q, running_q, ready_at=1.3e-6, antenna=(0.0, 0.0)):
    rng = np.random.default_rng(3)
    parked = np.sort(rng.uniform(0, 1.5e-6, 5000))
    running = np.arange(1.5e-6, 1.7e-6, 1 / 5.2e9 / 24)
    time = np.concatenate(([0.0], parked, running, [1.7e-6]))
    on = time >= 1.5e-6
    ripple = 20e-3 * np.sin(2 * np.pi * 5.2e9 * time)

    def output(parked, running):
        return np.where(on, running, parked) + on * ripple

    i, q = output(parked_i, running_i), output(parked_q, running_q)
    lo = on * np.cos(2 * np.pi * 5.2e9 * time)
    differential, common = antenna
    return {"time": time, "ip": 0.35 + i / 2, "in": 0.35 - i / 2, "qp": 0.35 + q / 2, "qn": 0.35 - q / 2,
            "ready": np.where(time > ready_at, 1.2, 0.0),
            "rfp": (common + differential / 2) * lo, "rfn": (common - differential / 2) * lo}


def test_window_mean_ignores_uneven_steps():
    # dense points on the ripple's peaks would pull a plain mean of the points up
    period = 1 / 5.2e9
    coarse = np.arange(0, 40e-9, period / 50)
    peaks = np.concatenate([k * period + period / 4 + np.linspace(-period / 20, period / 20, 30)
                            for k in range(int(40e-9 / period))])
    time = np.unique(np.concatenate((coarse, peaks)))
    value = 3e-3 + 0.1 * np.sin(2 * np.pi * time / period)
    assert np.mean(value) > 10e-3
    assert window_mean(time, value, 0, 200 * period) == pytest.approx(3e-3, abs=2e-4)


def test_window_mean_needs_cover_and_points():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 0.5e-6, 0.5e-6)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 0.5e-6, 0.502e-6)


def test_offsets_and_shift_known():
    figures = receive(record(1e-3, 5e-3, -2e-3, -9e-3), VALUES)
    assert figures["parked_i_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["offset_i_mv"] == pytest.approx(5.0, abs=0.1)
    assert figures["offset_q_mv"] == pytest.approx(-9.0, abs=0.1)
    assert figures["offset_mv"] == pytest.approx(9.0, abs=0.1)
    assert figures["shift_mv"] == pytest.approx(7.0, abs=0.1)
    assert figures["ready_us"] == pytest.approx(1.29, abs=0.01)


def test_lo_at_the_antenna_into_the_source():
    # 1 mV peak across 100 ohm is -53 dBm; 0.1 mV on both legs into 25 ohm is -67 dBm
    figures = receive(record(0.0, 1e-3, 0.0, 1e-3, antenna=(1e-3, 0.1e-3)), VALUES)
    assert figures["lo_antenna_dbm"] == pytest.approx(10 * np.log10(1e-6 / 200 / 1e-3), abs=0.05)
    assert figures["lo_antenna_cm_dbm"] == pytest.approx(10 * np.log10(1e-8 / 50 / 1e-3), abs=0.05)
    assert figures["lo_antenna_dbm"] == pytest.approx(-53.0, abs=0.05)


def test_worse_channel_in_both_orders():
    for first, second in ((4e-3, -7e-3), (-7e-3, 4e-3)):
        figures = receive(record(0.0, first, 0.0, second), VALUES)
        assert figures["offset_mv"] == pytest.approx(7.0, abs=0.1)
        assert figures["shift_mv"] == pytest.approx(7.0, abs=0.1)


def test_shift_is_not_the_running_offset():
    figures = receive(record(-6e-3, 2e-3, 0.0, 0.5e-3), VALUES)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.1)
    assert figures["shift_mv"] == pytest.approx(8.0, abs=0.1)


def test_no_figure_when_ready_is_late_or_missing():
    with pytest.raises(MeasurementError, match="ready rose at"):
        receive(record(0.0, 1e-3, 0.0, 1e-3, ready_at=1.45e-6), VALUES)
    table = record(0.0, 1e-3, 0.0, 1e-3)
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="never"):
        receive(table, VALUES)


def test_missing_column_and_short_record_fail():
    for name in ("qn", "rfp"):
        table = record(0.0, 1e-3, 0.0, 1e-3)
        del table[name]
        with pytest.raises(MeasurementError):
            receive(table, VALUES)
    with pytest.raises(MeasurementError):
        receive(record(0.0, 1e-3, 0.0, 1e-3), dict(VALUES, record=200e-9))
