import numpy as np
import pytest

from olarx.linearity import (channel, channel_windows, compression, dbm_incident, find_runs, incident_dbm, intercepts,
                             one_db_point, settled_window, sideband_amplitudes, two_tone, two_tone_summary)
from olarx.waves import MeasurementError

LO_START = 1e-9
TWO_TONE_VALUES = {"f_lo": 5.2e9, "f_one": 5.2075e9, "f_two": 5.21e9, "lo_start": LO_START}


def differential(time, i, q):
    return {"time": time, "ip": 0.4 + i / 2, "in": 0.4 - i / 2, "qp": 0.4 + q / 2, "qn": 0.4 - q / 2}


def uneven_time(stop, count):
    rng = np.random.default_rng(3)
    return np.concatenate(([0.0], np.sort(rng.uniform(0, stop, count)), [stop]))


def tones(time, offsets, amplitudes, gain_q=1.0, phase_q_deg=0.0):
    """i and q of tones at signed offsets from the lo; q leads i by 90 degrees above the lo and lags below."""
    i, q = np.zeros_like(time), np.zeros_like(time)
    for number, (offset, amplitude) in enumerate(zip(offsets, amplitudes)):
        angle = 2 * np.pi * abs(offset) * time + 0.4 * number
        i += amplitude * np.cos(angle)
        q += gain_q * amplitude * np.cos(angle + np.sign(offset) * np.radians(90 + phase_q_deg))
    return i, q


class Cubic:
    """A memoryless stage with a gain and a third- and second-order term, driven by two tones at baseband."""

    def __init__(self, gain, third, second=0.0):
        self.gain, self.third, self.second = gain, third, second

    def record(self, incident, floor=0.0):
        time = uneven_time(501e-9, 60000)
        x = incident * (np.cos(2 * np.pi * 7.5e6 * time) + np.cos(2 * np.pi * 10e6 * time + 0.3))
        y = self.gain * x + self.second * x ** 2 + self.third * x ** 3 + floor * np.cos(2 * np.pi * 5e6 * time)
        return differential(time, y, y)

    def iip3_dbm(self):
        return incident_dbm(np.sqrt(4 * self.gain / (3 * abs(self.third))))

    def iip2_dbm(self):
        return incident_dbm(self.gain / abs(self.second))


class Found:
    def __init__(self, figures, level):
        self.figures, self.values = figures, {"incident": level}


def test_incident_power():
    assert incident_dbm(28e-3) == pytest.approx(-24.07, abs=0.01)
    assert dbm_incident(incident_dbm(13e-3)) == pytest.approx(13e-3)


def test_compression_reads_the_lower_channel():
    time = uneven_time(302e-9, 30000)
    i = 20 * 2e-3 * np.cos(2 * np.pi * 5e6 * time)
    q = 18 * 2e-3 * np.sin(2 * np.pi * 5e6 * time)
    figures = compression(differential(time, i, q), {"f_rf": 5.205e9, "f_lo": 5.2e9, "incident": 2e-3,
                                                     "lo_start": LO_START})
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(20), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(18), abs=1e-3)


def test_one_db_point_between_levels():
    powers = [-40, -30, -20, -17, -14]
    gains = [30.0, 30.0, 29.6, 28.6, 27.0]
    small, point = one_db_point(powers, gains)
    assert small == 30.0
    assert point == pytest.approx(-18.2)
    assert one_db_point([-40, -30], [30.0, 29.5])[1] is None


def test_intercepts_on_a_cubic_stage():
    stage = Cubic(gain=20.0, third=-400.0)
    levels = [2e-3, 4e-3, 8e-3]
    runs = [two_tone(stage.record(level), TWO_TONE_VALUES | {"incident": level}) for level in levels]
    powers = [incident_dbm(level) for level in levels]
    rows = intercepts(powers, [run["im3_low_i_dbv"] for run in runs], [run["one_i_dbv"] for run in runs], 3)
    for row in rows:
        assert row["intercept_dbm"] == pytest.approx(stage.iip3_dbm(), abs=0.3)
    assert rows[0]["slope_db_per_db"] == pytest.approx(3.0, abs=0.05)


def test_floor_where_the_product_does_not_grow():
    powers = [-40.0, -34.0, -28.0, -22.0]
    fundamentals = [power + 30 for power in powers]
    products = [-100.0, -99.5, -90.0, -72.0]
    rows = intercepts(powers, products, fundamentals, 3)
    assert "floor_dbc" in rows[0] and "intercept_dbm" not in rows[0]
    assert rows[0]["floor_dbc"] == pytest.approx(-100.0 - (-10.0))
    assert "floor_dbc" in rows[1]
    assert rows[2]["intercept_dbm"] == pytest.approx(-28.0 + (2.0 - -90.0) / 2)
    assert rows[3]["intercept_dbm"] == pytest.approx(-22.0 + (8.0 - -72.0) / 2)


def test_no_intercept_from_compressed_fundamentals():
    powers = [-30.0, -27.0, -24.0]
    fundamentals = [0.0, 2.5, 4.0]
    products = [-60.0, -51.0, -42.0]
    rows = intercepts(powers, products, fundamentals, 3)
    assert rows[1]["compressed_db"] == pytest.approx(0.5)
    assert "intercept_dbm" in rows[0] and "intercept_dbm" in rows[1]
    assert "floor_dbc" in rows[2]


def test_slope_tolerance_is_inclusive_and_narrow():
    powers = [-30.0, -20.0]
    assert "intercept_dbm" in intercepts(powers, [-80.0, -57.0], [0.0, 10.0], 2)[0]
    assert "floor_dbc" in intercepts(powers, [-80.0, -56.5], [0.0, 10.0], 2)[0]


def test_second_order_intercept_of_a_stage():
    stage = Cubic(gain=20.0, third=0.0, second=2.0)
    levels = [2e-3, 4e-3]
    runs = [two_tone(stage.record(level), TWO_TONE_VALUES | {"incident": level}) for level in levels]

    summary = two_tone_summary([Found(run, level) for run, level in zip(runs, levels)])
    assert summary["iip2_dbm"] == pytest.approx(stage.iip2_dbm(), abs=0.1)
    assert summary["iip3_dbm"] is None


def test_upper_and_lower_tones_at_one_offset_separate():
    time = uneven_time(402e-9, 40000)
    i, q = tones(time, [2.5e6, -2.5e6], [0.05, 0.02])
    upper, image = sideband_amplitudes(time, i, q, 2.5e6, LO_START, LO_START + 400e-9)
    lower, _ = sideband_amplitudes(time, i, q, -2.5e6, LO_START, LO_START + 400e-9)
    assert upper == pytest.approx(0.05, rel=1e-4)
    assert lower == pytest.approx(0.02, rel=1e-4)
    assert image == pytest.approx(0.02, rel=1e-4)


def test_image_of_a_known_imbalance():
    time = uneven_time(402e-9, 40000)
    gain_q, phase_deg = 10 ** (0.2 / 20), 0.3
    i, q = tones(time, [5e6], [0.05], gain_q, phase_deg)
    tone, image = sideband_amplitudes(time, i, q, 5e6, LO_START, LO_START + 400e-9)
    mismatch = gain_q * np.exp(1j * np.radians(phase_deg))
    expected = 20 * np.log10(abs(1 - mismatch) / abs(1 + mismatch))
    assert 20 * np.log10(image / tone) == pytest.approx(expected, abs=0.01)
    assert -50 < expected < -35


def test_swapped_sidebands_fail():
    time = uneven_time(651e-9, 60000)
    i, q = tones(time, [2.5e6, 5e6, 10e6], [0.04, 0.05, 0.03])
    with pytest.raises(MeasurementError):
        channel_windows(differential(time, i, -q), {"sideband": 1, "incident": 2e-3, "lo_start": LO_START})


def test_settled_window():
    gains = [[20.0, 20.4, 20.52, 20.55, 20.56, 20.56], [18.0, 18.0, 18.0, 18.0, 18.0, 18.0]]
    assert settled_window(gains) == 2
    assert settled_window([[1.0, 1.0, 1.2]]) is None


def test_channel_windows_and_settling():
    time = uneven_time(651e-9, 120000)
    offsets = [-2.5e6, -5e6, -10e6]
    # the tone amplitudes rise to their final value with a 20 ns time constant from the lo's start
    envelope = 1 - np.exp(-np.clip(time - LO_START, 0, None) / 20e-9)
    i, q = tones(time, offsets, [0.04, 0.05, 0.03])
    values = {"sideband": -1, "incident": 2e-3, "lo_start": LO_START}
    windows = channel_windows(differential(time, i * envelope, q * envelope), values)
    assert windows["starts"][0] == 0 and windows["starts"][-1] == pytest.approx(250e-9)
    final = windows["tones"][-5e6]
    assert final["i"][-1] == pytest.approx(20 * np.log10(0.05 / 2e-3), abs=1e-3)
    assert final["iq"][-1] == pytest.approx(20 * np.log10(0.05 / 2e-3), abs=1e-3)
    figures = channel(differential(time, i * envelope, q * envelope), values)
    assert 0 < figures["settled_ns"] <= 100
    assert figures["gain_q_lower_10m_db"] == pytest.approx(20 * np.log10(0.03 / 2e-3), abs=1e-3)


def test_receiver_intercept_needs_every_product_of_its_order():
    stage = Cubic(gain=20.0, third=-400.0)
    levels = [2e-3, 4e-3]
    runs = [two_tone(stage.record(level), TWO_TONE_VALUES | {"incident": level}) for level in levels]
    runs[1]["im3_high_q_dbv"] = runs[0]["im3_high_q_dbv"]

    summary = two_tone_summary([Found(run, level) for run, level in zip(runs, levels)])
    assert "intercept_dbm" in summary["products"]["im3_low_i"][0]
    assert "floor_dbc" in summary["products"]["im3_high_q"][0]
    assert summary["iip3_dbm"] is None


def test_low_setting_runs_form_groups_of_their_own(tmp_path):
    folders = {"compression/tt_incident_10m": "incident=10m",
               "compression/tt_incident_40m_low_setting_1.0": "incident=40m\n.param low_setting=1.0",
               "two_tone/tt_incident_20m_low_setting_1.0": "incident=20m\n.param low_setting=1.0",
               "two_tone/tt_sample_1": "incident=10m\n.param low_setting=0"}
    for folder, parameters in folders.items():
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "run.sp").write_text(f".param low_setting=0\n.param {parameters}\n.end\n")
    runs = find_runs(tmp_path)
    names = {group: [run.name() for run in found] for group, found in runs.items() if found}
    assert names == {"compression": ["tt_incident_10m"], "compression_low": ["tt_incident_40m_low_setting_1.0"],
                     "two_tone_low": ["tt_incident_20m_low_setting_1.0"], "two_tone_samples": ["tt_sample_1"]}
    assert all(run.failure for found in runs.values() for run in found)
