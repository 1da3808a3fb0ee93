import numpy as np
import pytest

from olarx.setting import edges, segment_readings, setting, settling_time
from olarx.waves import MeasurementError, window_mean

LO = 5.2e9
VALUES = {"vdd": 1.2, "en_start": 10e-9, "park_start": 1.4e-6, "lo_start": 1.5e-6, "settle": 50e-9,
          "record": 20e-9, "dwell": 90e-9, "low_start": 1.57e-6, "low_stop": 1.66e-6,
          "f_lo": LO}
EDGES = {"f_rf": 5.2e9, "low_start": 5e-9, "low_stop": 35e-9, "dwell": 30e-9, "final": 5e-9}


def approach(time, start, before, after, tau):
    """A level that moves from before to after at start, by an exponential of time constant tau."""
    since = np.clip(time - start, 0, None)
    return np.where(time < start, before, after + (before - after) * np.exp(-since / tau))


def expected_settling(step, band, tau):
    return tau * np.log(abs(step) / band)


def receiver_record(levels, taus=(10e-9, 10e-9), ready_at=1.3e-6, gain_edges=True):
    """Both channels parked, then high, low and high again; levels holds each channel's (high, low, return)."""
    rng = np.random.default_rng(5)
    parked = np.sort(rng.uniform(0, 1.5e-6, 5000))
    running = np.arange(1.5e-6, 1.75e-6, 1 / LO / 24)
    time = np.concatenate(([0.0], parked, running, [1.75e-6]))
    on = time >= 1.5e-6
    ripple = 20e-3 * np.sin(2 * np.pi * LO * time)
    table = {"time": time, "ready": np.where(time > ready_at, 1.2, 0.0)}
    for channel, (high, low, back) in levels.items():
        level = approach(time, 1.57e-6, high, low, taus[0])
        level = np.where(time < 1.66e-6, level, approach(time, 1.66e-6, low, back, taus[1]))
        output = np.where(on, level, 0.5e-3) + on * ripple
        table[f"{channel}p"] = 0.35 + output / 2
        table[f"{channel}n"] = 0.35 - output / 2
    low_gain = (time > 1.5705e-6) & (time < 1.6605e-6)
    table["low_gain"] = np.where(low_gain, 1.2, 0.0) if gain_edges else np.zeros_like(time)
    return table


def lna_record(high, low, taus=(3e-9, 2e-9), drift=0.0):
    period = 1 / 5.2e9
    time = np.arange(0, 65e-9 + period / 48, period / 24)
    amplitude = approach(time, 5e-9, high, low, taus[0])
    amplitude = np.where(time < 35e-9, amplitude, approach(time, 35e-9, low, high, taus[1]))
    tail = drift * np.exp(-np.clip(time - 5e-9, 0, None) / 20e-9) * (time > 5e-9)
    return {"time": time, "current": amplitude * np.sin(2 * np.pi * 5.2e9 * time + 0.7) + tail}


def test_readings_over_whole_periods_cancel_the_ripple():
    period = 1 / LO
    time = np.arange(0, 40 * period, period / 37)
    value = 2e-3 + 0.1 * np.sin(2 * np.pi * LO * time + 0.3)
    ends, readings = segment_readings(time, value, 3 * period, 13 * period, period, window_mean)
    assert len(ends) == 10
    assert ends[-1] == pytest.approx(13 * period)
    assert readings == pytest.approx(np.full(10, 2e-3), abs=1e-5)


def test_settling_is_the_end_of_the_first_reading_that_stays_inside():
    ends = np.arange(1, 11) * 1e-9
    readings = np.array([5, 3, 0.5, 2, 0.9, 0.2, 0.1, 0.0, 0.0, 0.0]) * 1e-3
    assert settling_time(ends, readings, 0.0, 1e-3, 0.0, 10e-9) == pytest.approx(5e-9)
    assert settling_time(ends, np.zeros(10), 0.0, 1e-3, 0.0, 10e-9) == pytest.approx(1e-9)


def test_no_settling_figure_when_the_last_reading_is_outside():
    ends = np.arange(1, 11) * 1e-9
    readings = np.array([5, 3, 2, 2, 2, 2, 2, 2, 2, 0]) * 1e-3
    with pytest.raises(MeasurementError, match="still outside"):
        settling_time(ends, readings, 0.0, 1e-3, 0.0, 9e-9)


def test_means_of_each_setting_and_worse_channel():
    figures = setting(receiver_record({"i": (2e-3, 7e-3, 2.5e-3), "q": (-4e-3, -1e-3, -3e-3)}), VALUES)
    assert figures["high_i_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["low_i_mv"] == pytest.approx(7.0, abs=0.02)
    assert figures["return_i_mv"] == pytest.approx(2.5, abs=0.02)
    assert figures["low_q_mv"] == pytest.approx(-1.0, abs=0.02)
    assert figures["offset_high_mv"] == pytest.approx(4.0, abs=0.02)
    assert figures["offset_low_mv"] == pytest.approx(7.0, abs=0.02)
    assert figures["offset_return_mv"] == pytest.approx(3.0, abs=0.02)
    assert figures["ready_us"] == pytest.approx(1.29, abs=0.01)


def test_settling_after_each_edge_follows_the_slower_channel():
    period = 1 / LO
    figures = setting(receiver_record({"i": (0.0, 30e-3, 0.0), "q": (0.0, 5e-3, 0.0)}, taus=(8e-9, 12e-9)),
                      VALUES)
    low = expected_settling(30e-3, 1e-3, 8e-9)
    back = expected_settling(30e-3, 1e-3, 12e-9)
    assert figures["settling_low_i_ns"] * 1e-9 == pytest.approx(low, abs=2 * period)
    assert figures["settling_return_i_ns"] * 1e-9 == pytest.approx(back, abs=2 * period)
    assert figures["settling_low_q_ns"] < figures["settling_low_i_ns"]
    assert figures["settling_low_ns"] == figures["settling_low_i_ns"]
    assert figures["settling_ns"] == pytest.approx(back * 1e9, abs=0.4)


def test_settling_measures_from_the_edge_not_the_lo():
    figures = setting(receiver_record({"i": (0.0, 0.2e-3, 0.0), "q": (0.0, 0.0, 0.0)}), VALUES)
    assert figures["settling_ns"] < 0.5


def test_no_settling_figure_before_the_final_window():
    table = receiver_record({"i": (0.0, 40e-3, 0.0), "q": (0.0, 0.0, 0.0)}, taus=(40e-9, 5e-9))
    with pytest.raises(MeasurementError, match="still outside"):
        setting(table, VALUES)


def test_no_figure_without_ready_or_the_gain_edges():
    levels = {"i": (0.0, 1e-3, 0.0), "q": (0.0, 1e-3, 0.0)}
    with pytest.raises(MeasurementError, match="ready rose at"):
        setting(receiver_record(levels, ready_at=1.45e-6), VALUES)
    with pytest.raises(MeasurementError, match="low_gain"):
        setting(receiver_record(levels, gain_edges=False), VALUES)
    table = receiver_record(levels)
    del table["qn"]
    with pytest.raises(MeasurementError):
        setting(table, VALUES)


def test_edges_outside_the_record_or_windows_fail():
    levels = {"i": (0.0, 1e-3, 0.0), "q": (0.0, 1e-3, 0.0)}
    with pytest.raises(MeasurementError):
        setting(receiver_record(levels), dict(VALUES, dwell=120e-9))
    with pytest.raises(MeasurementError, match="before the high setting"):
        setting(receiver_record(levels), dict(VALUES, settle=60e-9))


def test_current_recovery_and_step():
    period = 1 / 5.2e9
    figures = edges(lna_record(32e-6, 4e-6), EDGES)
    assert figures["high_ua"] == pytest.approx(32.0, rel=1e-3)
    assert figures["low_ua"] == pytest.approx(4.0, rel=0.01)
    assert figures["step_db"] == pytest.approx(20 * np.log10(8), abs=0.1)
    low = expected_settling(28e-6, 0.02 * 4e-6, 3e-9)
    high = expected_settling(28e-6, 0.02 * 32e-6, 2e-9)
    assert figures["recovery_low_ns"] * 1e-9 == pytest.approx(low, abs=2 * period)
    assert figures["recovery_high_ns"] * 1e-9 == pytest.approx(high, abs=2 * period)
    assert figures["recovery_ns"] == figures["recovery_low_ns"]


def test_current_recovery_ignores_a_slow_tail():
    plain = edges(lna_record(32e-6, 4e-6), EDGES)
    tailed = edges(lna_record(32e-6, 4e-6, drift=50e-6), EDGES)
    assert tailed["recovery_ns"] == pytest.approx(plain["recovery_ns"], abs=0.4)


def test_no_recovery_figure_when_the_current_has_not_settled():
    with pytest.raises(MeasurementError, match="still outside"):
        edges(lna_record(32e-6, 4e-6, taus=(12e-9, 3e-9)), EDGES)
    table = lna_record(32e-6, 4e-6)
    with pytest.raises(MeasurementError):
        edges({"time": table["time"][:-200], "current": table["current"][:-200]}, EDGES)


def test_sample_summary_lists_failures(tmp_path):
    from olarx.setting_samples import COLUMNS, summary

    for number, text in ((1, "".join(f"{name} = 1.5\n" for name, _ in COLUMNS)), (2, "measurement failed: late\n")):
        folder = tmp_path / "spec" / "setting" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    (tmp_path / "spec" / "setting" / "tt_sample_10").mkdir()
    assert summary(str(tmp_path)) == 2
    lines = (tmp_path / "summary.md").read_text().splitlines()
    assert lines[2].startswith("| 1 | 1.5 |")
    assert lines[3] == "| 2 | failed: measurement failed: late |" + " |" * (len(COLUMNS) - 1)
    assert lines[4].startswith("| 10 | failed: no post log")
    assert lines[-1] == "1 of 3 samples gave figures."
