import numpy as np
import pytest

from olarx import model
from olarx.blocks import mirror_ratio, parallel_network, printed, schematic_devices
from olarx.channel_header import header
from olarx.waves import MeasurementError

CASES = "tests/cases"


def flat_blocks(short_circuit=5e-3, conversion=0.4, transimpedance=4000.0, step_mv=6.0):
    rf = np.array([5.0e9, 5.6e9])
    baseband = np.array([1e5, 1e8])
    codes = np.arange(64)
    return {
        "rf_frequency": rf,
        "short_circuit": np.full(2, short_circuit, dtype=complex),
        "output_impedance": np.full(2, 200.0 + 0j),
        "mixer_impedance": np.full(2, 50.0 + 0j),
        "mixer_conversion": conversion,
        "baseband_frequency": baseband,
        "transimpedance": np.full(2, transimpedance, dtype=complex),
        "lna_noise": np.zeros(2),
        "noise_frequency": np.array([1e6, 1e7]),
        "tia_noise": np.zeros(2),
        "dac_output_mv": (2 * codes - 63) * step_mv / 2,
    }


def test_gain_counts_the_incident_wave_as_half_the_source():
    # 2 x 5 mA/V x 0.4 x 4 kohm = 16 V/V
    blocks = flat_blocks()
    assert model.conversion_gain(blocks, 5.205e9, 5.2e9) == pytest.approx(16.0)
    assert model.conversion_gain_db(blocks, 5.205e9, 5.2e9) == pytest.approx(24.08, abs=0.01)


def test_gain_follows_each_block_figure():
    base = model.conversion_gain(flat_blocks(), 5.205e9, 5.2e9)
    assert model.conversion_gain(flat_blocks(transimpedance=4000 / 3), 5.205e9, 5.2e9) == pytest.approx(base / 3)
    assert model.conversion_gain(flat_blocks(conversion=0.2), 5.205e9, 5.2e9) == pytest.approx(base / 2)


def test_gain_without_a_block_figure_fails():
    blocks = flat_blocks()
    del blocks["mixer_conversion"]
    with pytest.raises(MeasurementError):
        model.conversion_gain_db(blocks, 5.205e9, 5.2e9)


def test_tone_outside_the_simulated_band_fails():
    with pytest.raises(MeasurementError):
        model.conversion_gain_db(flat_blocks(), 6.0e9, 5.995e9)


def test_static_conversion_is_the_square_switch_share():
    # 200 ohm source into 50 ohm: 80 % of the current, times sqrt(2)/pi
    assert model.static_conversion(flat_blocks(), 5.2e9) == pytest.approx(0.8 * 0.45016, rel=1e-4)


def test_noise_figure_of_a_source_matched_noise():
    blocks = flat_blocks()
    source = 4 * model.BOLTZMANN * model.NOISE_TEMPERATURE * model.SOURCE_OHM
    blocks["lna_noise"] = np.full(2, source)
    assert model.noise_figure_db(blocks, 5.205e9, 5.2e9) == pytest.approx(10 * np.log10(2), abs=1e-6)

    # the tia's noise current that equals the source's own through 2 x 1 mA/V of conversion
    blocks["lna_noise"] = np.zeros(2)
    blocks["tia_noise"] = np.full(2, 2 * source * (5e-3 * 0.4) ** 2)
    assert model.noise_figure_db(blocks, 5.205e9, 5.2e9) == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_dac_step_and_a_falling_or_short_dac():
    assert model.dac_step_mv(flat_blocks(step_mv=6.0)) == pytest.approx(6.0)
    falling = flat_blocks()
    falling["dac_output_mv"] = -falling["dac_output_mv"]
    with pytest.raises(MeasurementError):
        model.dac_step_mv(falling)
    short = flat_blocks()
    short["dac_output_mv"] = short["dac_output_mv"][:32]
    with pytest.raises(MeasurementError):
        model.dac_step_mv(short)


def ideal_search(offset_mv, comparator_mv=0.0, step_mv=6.0):
    levels = flat_blocks(step_mv=step_mv)["dac_output_mv"]
    weights = [2**bit for bit in range(6)] + [1]
    return model.search(levels, weights, offset_mv, comparator_mv, step_mv)


def test_search_centres_the_residual():
    for offset in np.arange(-150.0, 150.0, 0.7):
        code, residual = ideal_search(offset)
        assert abs(residual) <= 3.0 + 1e-9, (offset, code, residual)


def test_search_moves_the_code_against_the_offset():
    low, _ = ideal_search(+40.0)
    high, _ = ideal_search(-40.0)
    assert low < 32 < high
    assert ideal_search(+7.4) == (30, pytest.approx(7.4 + (2 * 30 - 63 + 1) * 3.0))


def test_comparator_offset_shifts_the_residual():
    _, centred = ideal_search(1.0)
    _, shifted = ideal_search(1.0, comparator_mv=4.0)
    assert shifted - centred == pytest.approx(6.0)


def test_yield_counts_both_signs():
    assert model.offset_yield([1.0, 13.0, -13.0, -2.0]) == 0.5
    assert model.offset_yield([-12.0, 12.0]) == 1.0
    with pytest.raises(MeasurementError):
        model.offset_yield([])
    with pytest.raises(MeasurementError):
        model.offset_yield([1.0, np.nan])


def test_pelgrom_sigma_of_one_device():
    # 2.2 mV um over the root of 16 um2
    device = model.Device("pmos", 4.0, 4.0, 10.0)
    assert device.threshold_sigma() == pytest.approx(0.55e-3)
    assert device.current_sigma() == pytest.approx(np.hypot(0.0033 / 4, 10 * 0.55e-3))
    with pytest.raises(MeasurementError):
        model.Device("nokit_fet", 1.0, 1.0, 10.0)


def test_draws_are_seeded_and_fail_on_none():
    blocks = flat_blocks()
    blocks.update({
        "devices": {
            "tia_pair": model.Device("pmos", 60, 0.25, 10),
            "tia_load": model.Device("nmos", 8, 1, 8),
            "tia_return": model.Device("nmos", 8, 1, 8),
            "dac_unit": model.Device("pmos", 1, 3, 12),
            "comparator_pair": model.Device("pmos", 64, 0.5, 20),
            "comparator_latch": model.Device("pmos", 16, 1.2, 10),
        },
        "load_current": 1e-4, "pair_current": 1e-4, "return_current": 4e-5,
        "park_ohm": 3e5, "preamplifier_gain": 5.0,
    })
    first = model.residual_draws(blocks, 50, seed=3)["residual_mv"]
    again = model.residual_draws(blocks, 50, seed=3)["residual_mv"]
    assert np.array_equal(first, again)
    with pytest.raises(MeasurementError):
        model.residual_draws(blocks, 0)


def test_parallel_network_is_recovered():
    resistance, inductance, capacitance = 1500.0, 5.5e-9, 50e-15

    def impedance(frequency):
        w = 2 * np.pi * frequency
        return 1 / (1 / resistance + 1j * w * capacitance + 1 / (1j * w * inductance))

    found = parallel_network(impedance(5.2e9), 5.2e9, impedance(15.6e9), 15.6e9)
    assert found == pytest.approx((resistance, inductance, capacitance), rel=1e-9)
    with pytest.raises(MeasurementError):
        parallel_network(-50.0 + 0j, 5.2e9, 20.0 + 0j, 15.6e9)


def test_schematic_sizes_and_mirror():
    devices = schematic_devices(f"{CASES}/mirror.spice")
    assert devices["XMT"] == {"kind": "pmos", "w": 136.0, "l": 0.3, "ng": 16, "m": 1}
    assert mirror_ratio(devices, "XMT", "XMB") == pytest.approx(20.0)
    assert mirror_ratio(devices, "XMU", "XMD") == pytest.approx(1 / 8)
    with pytest.raises(MeasurementError):
        mirror_ratio(devices, "XMT", "XMD")
    with pytest.raises(MeasurementError):
        schematic_devices(f"{CASES}/none.spice")


def test_printed_value_and_a_missing_one(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("switch_ohm = 3.2e+01\nother = 1\nswitch_ohm = 3.3e+01\n")
    assert printed(log, "switch_ohm") == pytest.approx(33.0)
    with pytest.raises(MeasurementError):
        printed(log, "gain_db")
    with pytest.raises(MeasurementError):
        printed(tmp_path / "none.log", "switch_ohm")


def test_channel_header_takes_three_sigma_and_refuses_a_missing_figure():
    text = header({"step_mv": 6.0, "before_sigma_mv": 2.0, "comparator_sigma_mv": 0.5}, "a run")
    assert "MODEL_STEP_MV = 6.000;" in text
    assert "MODEL_OFFSET_MV = 6.000;" in text
    assert "MODEL_COMPARATOR_OFFSET_MV = 1.500;" in text
    with pytest.raises(MeasurementError):
        header({"step_mv": 6.0, "before_sigma_mv": 2.0}, "a run")
    with pytest.raises(MeasurementError):
        header({"step_mv": -6.0, "before_sigma_mv": 2.0, "comparator_sigma_mv": 0.5}, "a run")


def test_device_without_a_bias_run_has_threshold_but_no_current_sigma():
    latch = model.Device("pmos", 16.0, 1.2)
    assert latch.threshold_sigma() == pytest.approx(2.2e-3 / np.sqrt(19.2))
    with pytest.raises(MeasurementError):
        latch.current_sigma()
