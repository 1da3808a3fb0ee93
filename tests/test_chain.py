import numpy as np
import pytest

from olarx.chain import conversion
from olarx.spectrum import tone_amplitude
from olarx.waves import MeasurementError, crossing, deck_parameters, read_table

VALUES = {"lo_start": 2.0e-6, "settle": 100e-9, "record": 200e-9, "f_rf": 5.205e9, "f_lo": 5.2e9,
          "incident": 2e-3, "vdd": 1.2}


def record(gain_i, gain_q, ready_at=1.5e-6, phase=0.4, offset_i=0.0, offset_q=0.0):
    rng = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.sort(rng.uniform(0, 2.3e-6, 40000)), [2.3e-6]))
    tone = 2e-3 * np.sin(2 * np.pi * 5e6 * time + phase)
    ripple = 5e-3 * np.sin(2 * np.pi * 5.2e9 * time)
    on = time >= 2.0e-6
    table = {
        "time": time,
        "ip": 0.35 + offset_i / 2 + on * (gain_i * tone / 2 + ripple),
        "in": 0.35 - offset_i / 2 - on * (gain_i * tone / 2 - ripple),
        "qp": 0.35 + offset_q / 2 + on * gain_q * np.cos(2 * np.pi * 5e6 * time) * 1e-3,
        "qn": 0.35 - offset_q / 2 - on * gain_q * np.cos(2 * np.pi * 5e6 * time) * 1e-3,
        "ready": np.where(time > ready_at, 1.2, 0.0),
    }
    return table


def test_tone_amplitude_known_sine():
    time = np.linspace(0, 400e-9, 9001)
    value = 0.25 * np.sin(2 * np.pi * 5e6 * time + 1.0) + 0.1 + 0.05 * np.sin(2 * np.pi * 15e6 * time)
    assert tone_amplitude(time, value, 5e6, 100e-9, 300e-9) == pytest.approx(0.25, rel=1e-4)


def test_tone_amplitude_needs_whole_periods_and_cover():
    time = np.linspace(0, 400e-9, 2001)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.sin(time), 5e6, 100e-9, 250e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.sin(time), 5e6, 300e-9, 500e-9)


def test_gain_lower_channel_in_both_orders():
    for first, second in ((10.0, 20.0), (20.0, 10.0)):
        figures = conversion(record(first, second), VALUES)
        assert figures["gain_i_db"] == pytest.approx(20 * np.log10(first), abs=0.02)
        assert figures["gain_q_db"] == pytest.approx(20 * np.log10(second), abs=0.02)
        assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)


def test_gain_against_incident_wave_not_emf():
    figures = conversion(record(10.0, 10.0), dict(VALUES, incident=4e-3))
    assert figures["gain_db"] == pytest.approx(20 - 20 * np.log10(2), abs=0.02)


def test_mean_output_over_the_if_period_in_both_orders():
    for first, second in ((3e-3, -8e-3), (-8e-3, 3e-3)):
        figures = conversion(record(10.0, 10.0, offset_i=first, offset_q=second), VALUES)
        assert figures["offset_i_mv"] == pytest.approx(first * 1e3, abs=0.05)
        assert figures["offset_q_mv"] == pytest.approx(second * 1e3, abs=0.05)
        assert figures["offset_mv"] == pytest.approx(8.0, abs=0.05)


def test_gain_not_printed_when_ready_is_late():
    with pytest.raises(MeasurementError, match="ready rose"):
        conversion(record(10.0, 10.0, ready_at=2.05e-6), VALUES)
    table = record(10.0, 10.0)
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="never"):
        conversion(table, VALUES)


def test_crossing_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing(time, value, 0.5) == pytest.approx(0.5)
    assert crossing(time, value, 0.5, rising=False) == pytest.approx(1.5)
    assert crossing(time, value, 0.5, after=1.2) == pytest.approx(2.5)
    assert crossing(time, value, 2.0) is None


def test_reader_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1\n 1e-9 oops\n")
    with pytest.raises(MeasurementError):
        read_table(bad)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n 0 1\n 1e-9 2\n")
    with pytest.raises(MeasurementError):
        read_table(short)
    nameless = tmp_path / "nameless.txt"
    nameless.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(MeasurementError, match="names"):
        read_table(nameless)
    good = tmp_path / "good.txt"
    good.write_text(" time            v(a)\n 0.0e+00  1.0\n 1.0e-09  2.0\n")
    assert list(read_table(good)["v(a)"]) == [1.0, 2.0]


def test_deck_parameters(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param vdd=1.08\n.param lo_start=2u f_rf=5.205g incident=2m\n.param note={vdd/2}\n")
    values = deck_parameters(deck)
    assert values["vdd"] == 1.08
    assert values["lo_start"] == pytest.approx(2e-6)
    assert values["f_rf"] == pytest.approx(5.205e9)
    assert values["incident"] == pytest.approx(2e-3)
    assert "note" not in values
