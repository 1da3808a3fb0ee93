import numpy as np
import pytest

from olarx import model
from olarx.waves import MeasurementError

LO = 5.2e9
TRANSIMPEDANCE = 4000.0

# 2 x 5 mA/V of lna current and 0.4 of conversion: 4 mA into the tias per volt of incident wave
PER_INCIDENT = 4e-3

# gain at 1 dB of compression, over the small-signal gain
ONE_DB = 10 ** (-1 / 20)


def stage_blocks(lna_cubic=0.0, channel_cubic=0.0, largest_current=1e-3):
    """Block figures of two memoryless cubic stages, the lna's current a (1 + k a^2) and the
    channel's output Z (i + c i^3), as a single tone and two tones see them."""
    incident = np.geomspace(1e-3, 80e-3, 25)
    current = np.geomspace(2e-6, largest_current, 60)
    paired = np.column_stack([current, current])
    single = TRANSIMPEDANCE * current * (1 + 3 / 4 * channel_cubic * current**2)
    double = TRANSIMPEDANCE * paired * (1 + 9 / 4 * channel_cubic * paired**2)
    product = TRANSIMPEDANCE * 3 / 4 * abs(channel_cubic) * paired**3
    return {
        "rf_frequency": np.array([5.0e9, 5.6e9]),
        "short_circuit": np.full(2, 5e-3, dtype=complex),
        "mixer_conversion": 0.4,
        "output_impedance": np.full(2, 200.0 + 0j),
        "mixer_impedance_upper": 50.0 + 0j,
        "mixer_impedance_lower": 50.0 + 0j,
        "mixer_switching_upper": 0.5,
        "mixer_switching_lower": 0.5,
        "baseband_frequency": np.array([1e5, 1e8]),
        "transimpedance": np.full(2, TRANSIMPEDANCE, dtype=complex),
        "compression_incident": incident,
        "compression_current": 1e-2 * incident * (1 + 3 / 4 * lna_cubic * incident**2),
        "tone_frequency": 5e6,
        "tone_source": current,
        "tone_current": current,
        "tone_output": single,
        "two_tone_frequency": (7.5e6, 10e6),
        "two_tone_source": current,
        "two_tone_current": paired,
        "two_tone_output": double,
        "two_tone_product": product,
    }


def channel_cubic_at(incident):
    """The channel's cubic coefficient that puts 1 dB of compression at this incident wave."""
    return -(1 - ONE_DB) / (3 / 4 * (PER_INCIDENT * incident) ** 2)


def test_power_of_the_incident_wave():
    assert model.dbm(28e-3) == pytest.approx(-24.07, abs=0.01)


def test_small_signal_gain_matches_the_conversion_gain():
    blocks = stage_blocks()
    assert model.large_signal_gain(blocks, LO, 1e-3) == pytest.approx(
        model.conversion_gain(blocks, LO + 5e6, LO), rel=1e-9)


def test_cubic_channel_gives_the_textbook_points():
    blocks = stage_blocks(channel_cubic=channel_cubic_at(30e-3))
    p1db = model.input_p1db_dbm(blocks, LO)
    iip3 = model.input_ip3_dbm(blocks, LO)
    assert p1db == pytest.approx(model.dbm(30e-3), abs=0.03)
    assert iip3 - p1db == pytest.approx(9.64, abs=0.05)


def test_cubic_lna_gives_the_textbook_points():
    # a channel whose own intercept lies 40 dB higher leaves the lna's product alone
    cubic = -(1 - ONE_DB) / (3 / 4 * 20e-3**2)
    blocks = stage_blocks(lna_cubic=cubic, channel_cubic=channel_cubic_at(30e-3) * 1e-4)
    assert model.lna_cubic(blocks) == pytest.approx(cubic, rel=1e-6)
    p1db = model.input_p1db_dbm(blocks, LO)
    assert p1db == pytest.approx(model.dbm(20e-3), abs=0.03)
    assert model.input_ip3_dbm(blocks, LO) - p1db == pytest.approx(9.64, abs=0.05)


def test_current_lost_to_the_mixers_counts_as_compression():
    # a linear tia whose input takes 90 % of the norton current at small signal, and less as it
    # swings, so that 1 dB of it is lost at 30 mV
    blocks = stage_blocks()
    source = blocks["tone_source"]
    share = 0.9 / (1 + (source / (PER_INCIDENT * 30e-3 / 0.9)) ** 2 * (1 / ONE_DB - 1))
    blocks["tone_current"] = source * share
    blocks["tone_output"] = TRANSIMPEDANCE * source * share
    assert model.large_signal_gain(blocks, LO, 1e-3) == pytest.approx(
        model.conversion_gain(blocks, LO + 5e6, LO), rel=1e-3)
    assert model.input_p1db(blocks, LO) == pytest.approx(30e-3, rel=0.01)


def test_curve_that_does_not_reach_1_db_fails():
    blocks = stage_blocks(channel_cubic=channel_cubic_at(200e-3))
    with pytest.raises(MeasurementError):
        model.input_p1db(blocks, LO)


def test_channel_run_that_ends_before_the_compression_fails():
    blocks = stage_blocks(channel_cubic=channel_cubic_at(30e-3), largest_current=PER_INCIDENT * 25e-3)
    with pytest.raises(MeasurementError):
        model.input_p1db(blocks, LO)


def test_level_outside_a_run_fails():
    blocks = stage_blocks(channel_cubic=channel_cubic_at(30e-3))
    with pytest.raises(MeasurementError):
        model.lna_compression(blocks, 0.5e-3)
    with pytest.raises(MeasurementError):
        model.input_ip3(blocks, LO, 1.2e-3)


def test_product_that_does_not_grow_at_3_db_per_db_gives_no_intercept():
    blocks = stage_blocks(channel_cubic=channel_cubic_at(30e-3))
    blocks["two_tone_product"] = blocks["two_tone_product"] ** (5 / 3)
    with pytest.raises(MeasurementError):
        model.input_ip3(blocks, LO)


def test_lna_that_compresses_at_once_has_no_cubic():
    blocks = stage_blocks()
    blocks["compression_current"] = blocks["compression_current"] * np.where(
        blocks["compression_incident"] > 1.1e-3, 0.5, 1.0)
    with pytest.raises(MeasurementError):
        model.lna_cubic(blocks)


def low_setting(blocks, share=1 / 8, smallest=12e-3, largest=200e-3, count=10):
    """The same stages with a share of the lna's current steered into the mixers, its compression
    run over the low setting's levels. The lna's input stage is unchanged, so its cubic stays."""
    low = dict(blocks)
    cubic = model.lna_cubic(blocks) if np.any(np.diff(np.abs(blocks["compression_current"])
                                                      / blocks["compression_incident"])) else 0.0
    incident = np.geomspace(smallest, largest, count)
    low["short_circuit"] = blocks["short_circuit"] * share
    low["compression_incident"] = incident
    low["compression_current"] = 1e-2 * share * incident * (1 + 3 / 4 * cubic * incident**2)
    return low


def test_an_eighth_of_the_current_is_an_18_db_step():
    blocks = stage_blocks()
    step = model.conversion_gain_db(blocks, LO + 5e6, LO) - model.conversion_gain_db(low_setting(blocks), LO + 5e6, LO)
    assert step == pytest.approx(20 * np.log10(8), abs=1e-9)


def test_low_setting_keeps_the_lna_points_at_its_own_levels():
    # the lna compresses 1 dB at 70 mV in both settings, and the channel, which sees an eighth of the
    # current, barely moves. The gain at the low run's smallest level is the reference, so the point
    # lies where the cubic falls 1 dB under its gain there.
    cubic = -(1 - ONE_DB) / (3 / 4 * 70e-3**2)
    low = low_setting(stage_blocks(lna_cubic=cubic, channel_cubic=channel_cubic_at(30e-3) * 1e-4))
    assert model.lna_cubic(low) == pytest.approx(cubic, rel=1e-6)
    reference = 1 + 3 / 4 * cubic * 12e-3**2
    point = np.sqrt((ONE_DB * reference - 1) / (3 / 4 * cubic))
    assert model.input_p1db_dbm(low, LO) == pytest.approx(model.dbm(point), abs=0.03)

    # the fundamentals at the intercept's level stand compressed by the single tone and the other
    # tone, which lowers the intercept by half of that
    level = model.LOW_INTERCEPT_INCIDENT
    compressed = (1 + 3 / 4 * cubic * level**2) * (1 + 3 / 2 * cubic * level**2)
    assert model.input_ip3_dbm(low, LO, level, model.LOW_CUBIC_LARGEST) == pytest.approx(
        model.dbm(np.sqrt(4 / (3 * abs(cubic)) * compressed)), abs=0.03)


def test_cubic_ends_at_its_largest_level():
    # a cubic up to 85 mV whose compression then stops growing, as the cascode's reverse current
    # lets it; the fit over every level within 1 dB reads a weaker cubic
    cubic = -(1 - ONE_DB) / (3 / 4 * 200e-3**2)
    low = low_setting(stage_blocks(lna_cubic=cubic), smallest=12e-3, largest=560e-3, count=13)
    incident = low["compression_incident"]
    held = np.minimum(incident, 85e-3)
    low["compression_current"] = low["compression_current"] / (1 + 3 / 4 * cubic * incident**2) * (
        1 + 3 / 4 * cubic * held**2)
    assert model.lna_cubic(low, model.LOW_CUBIC_LARGEST) == pytest.approx(cubic, rel=1e-6)
    assert abs(model.lna_cubic(low)) < abs(cubic) / 2


def test_low_setting_is_not_read_at_the_high_setting_levels():
    low = low_setting(stage_blocks(channel_cubic=channel_cubic_at(30e-3)))
    with pytest.raises(MeasurementError):
        model.input_ip3(low, LO)
    with pytest.raises(MeasurementError):
        model.lna_compression(low, 5e-3)
