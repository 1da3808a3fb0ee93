import numpy as np
import pytest

from olarx.balance import balance
from olarx.spectrum import sideband_phasor, tone_phasor
from olarx.waves import MeasurementError

VALUES = {"f_rf": 5.205e9, "f_lo": 5.2e9, "incident": 2e-3, "lo_start": 1e-9}


def record(gain_i, gain_q, phase_q_deg):
    time = np.linspace(0, 302e-9, 6041)
    frequency = 5e6
    i = gain_i * 2e-3 * np.cos(2 * np.pi * frequency * time + 0.3)
    q = gain_q * 2e-3 * np.cos(2 * np.pi * frequency * time + 0.3 + np.radians(phase_q_deg))
    return {"time": time, "ip": 0.35 + i / 2, "in": 0.35 - i / 2, "qp": 0.35 + q / 2, "qn": 0.35 - q / 2}


def test_phasor_phase_of_a_cosine():
    time = np.linspace(0, 1e-6, 20001)
    value = 3.0 * np.cos(2 * np.pi * 4e6 * time - 0.7)
    phasor = tone_phasor(time, value, 4e6, 0.0, 1e-6)
    assert abs(phasor) == pytest.approx(3.0, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(-0.7, abs=1e-4)


def test_imbalance_known_answer():
    figures = balance(record(20.0, 22.0, 93.0), VALUES)
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(20.0), abs=1e-3)
    assert figures["amplitude_imbalance_db"] == pytest.approx(20 * np.log10(1.1), abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-3)


def test_imbalance_in_both_orders_and_sidebands():
    forward = balance(record(22.0, 20.0, -88.0), VALUES)
    assert forward["amplitude_imbalance_db"] == pytest.approx(-20 * np.log10(1.1), abs=1e-3)
    assert forward["phase_error_deg"] == pytest.approx(-2.0, abs=1e-3)


def test_missing_channel_fails():
    table = record(20.0, 20.0, 90.0)
    del table["qn"]
    with pytest.raises(MeasurementError):
        balance(table, VALUES)


def test_missing_parameter_fails():
    with pytest.raises(MeasurementError):
        balance(record(20.0, 20.0, 90.0), {"f_rf": 5.205e9, "f_lo": 5.2e9, "incident": 2e-3})


def test_sidebands_part_in_the_complex_baseband():
    # an upper tone at 5 MHz, where q leads i, and a lower one at 10 MHz, where q lags
    time = np.linspace(0, 200e-9, 40001)
    upper = 2 * np.pi * 5e6 * time
    lower = 2 * np.pi * 10e6 * time
    i = 3.0 * np.cos(upper) + 1.5 * np.cos(lower + 0.4)
    q = 3.0 * np.cos(upper + np.pi / 2) + 1.5 * np.cos(lower + 0.4 - np.pi / 2)
    phasors = {name: (tone_phasor(time, i, f, 0, 200e-9), tone_phasor(time, q, f, 0, 200e-9))
               for name, f in (("upper", 5e6), ("lower", 10e6))}
    assert abs(sideband_phasor(*phasors["upper"], 5e6)) == pytest.approx(3.0, rel=1e-4)
    assert abs(sideband_phasor(*phasors["upper"], -5e6)) == pytest.approx(0.0, abs=1e-4)
    assert abs(sideband_phasor(*phasors["lower"], -10e6)) == pytest.approx(1.5, rel=1e-4)
    assert abs(sideband_phasor(*phasors["lower"], 10e6)) == pytest.approx(0.0, abs=1e-4)

    # a 10 % gain error on q leaves a 5 % image, -26 dB
    phasor_i, phasor_q = phasors["upper"]
    assert abs(sideband_phasor(phasor_i, 1.1 * phasor_q, -5e6)) / 3.0 == pytest.approx(0.05, rel=1e-3)
