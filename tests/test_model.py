import os

import numpy as np
import pytest

from olarx import model
from olarx.blocks import (Runner, comparator_threshold_mv, mirror_ratio, parallel_network, printed,
                          schematic_devices, window_admittance)
from olarx.channel_header import header
from olarx.waves import MeasurementError, window_mean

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
        "mixer_impedance_upper": 50.0 + 0j,
        "mixer_impedance_lower": 50.0 + 0j,
        "mixer_switching_upper": conversion / 0.8,
        "mixer_switching_lower": conversion / 0.8,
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
    del blocks["mixer_switching_upper"]
    with pytest.raises(MeasurementError):
        model.conversion_gain_db(blocks, 5.205e9, 5.2e9)


def test_reactive_lna_output_tilts_the_sidebands():
    # the running mixers' impedance and its conjugate against an inductive lna output
    blocks = flat_blocks()
    blocks["output_impedance"] = np.full(2, 55.0 + 260.0j)
    blocks["mixer_impedance_upper"] = 64.0 + 15.0j
    blocks["mixer_impedance_lower"] = 64.0 - 15.0j
    upper = model.conversion_gain_db(blocks, 5.205e9, 5.2e9)
    lower = model.conversion_gain_db(blocks, 5.195e9, 5.2e9)
    expected = 20 * np.log10(abs(119.0 + 275.0j) / abs(119.0 + 245.0j))
    assert lower - upper == pytest.approx(expected, abs=1e-9)
    assert expected > 0.5

    # a real output divides both sidebands alike to first order
    blocks["output_impedance"] = np.full(2, 2500.0 + 0j)
    upper = model.conversion_gain_db(blocks, 5.205e9, 5.2e9)
    lower = model.conversion_gain_db(blocks, 5.195e9, 5.2e9)
    assert abs(lower - upper) < 0.01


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


def drawn_blocks(comparator_mv=0.0):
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
        "park_ohm": 3e5, "preamplifier_gain": 5.0, "comparator_offset_mv": comparator_mv,
    })
    return blocks


def test_draws_are_seeded_and_fail_on_none():
    blocks = drawn_blocks()
    first = model.residual_draws(blocks, 50, seed=3)["residual_mv"]
    again = model.residual_draws(blocks, 50, seed=3)["residual_mv"]
    assert np.array_equal(first, again)
    with pytest.raises(MeasurementError):
        model.residual_draws(blocks, 0)


def test_comparator_mean_moves_the_residuals_with_its_sign():
    centred = np.mean(model.residual_draws(drawn_blocks(0.0), 400, seed=2)["residual_mv"])
    for mean in (3.0, -3.0):
        shifted = np.mean(model.residual_draws(drawn_blocks(mean), 400, seed=2)["residual_mv"])
        assert shifted - centred == pytest.approx(mean, abs=0.6)


def test_comparator_mean_missing_or_garbled_fails():
    blocks = drawn_blocks()
    del blocks["comparator_offset_mv"]
    with pytest.raises(MeasurementError):
        model.residual_draws(blocks, 10)
    with pytest.raises(MeasurementError):
        model.residual_draws(drawn_blocks(np.nan), 10)


def test_comparator_threshold_from_the_block_log(tmp_path):
    log = tmp_path / "comparator.log"
    log.write_text("comparator_offset_mv = -3.750000e-01\n")
    assert comparator_threshold_mv(log) == pytest.approx(-0.375)
    for text in ("comparator_offset_mv = 7.875\n", "comparator_offset_mv = -7.875\n",
                 "comparator_offset_mv = nan\n", "offset at 0.36 V: 0.375 mV\n"):
        log.write_text(text)
        with pytest.raises(MeasurementError):
            comparator_threshold_mv(log)


# receiving

def receiving_blocks(matrix, park_ohm=1e15):
    blocks = drawn_blocks()
    blocks["park_ohm"] = park_ohm
    blocks["receive_admittance"] = np.array(matrix, dtype=float)
    blocks["mixer_offset_a"] = np.zeros((16, 2))
    return blocks


def test_floating_resistor_gives_the_noise_gain():
    # 1 kohm across the i inputs and 2 kohm feedback: 1 + 2 x 2k / 1k = 5 times the offset
    blocks = receiving_blocks([[2e-3, 0.0], [0.0, 2e-3]])
    assert model.feedback_ohm(blocks) == pytest.approx(2000.0)
    assert model.receive_shift_mv(blocks, [1.0, 0.0]) == pytest.approx([4.0, 0.0])
    assert model.receive_shift_mv(blocks, [0.0, -0.5]) == pytest.approx([0.0, -2.0])


def test_resistor_between_the_channels_by_hand():
    # 1 kohm from i's p input to q's p input, 2 kohm feedback, q's offset +1 mV: q holds its p input
    # at -0.5 mV and i's at 0, so 0.5 uA leaves i's p input, which i's n output supplies through
    # its feedback resistor by rising to +1 mV, and i's output moves by -1 mV. q's p input gives
    # -0.5 uA, q's n output falls to -1.5 mV, q's p output stays at +0.5 mV, and q's output moves
    # from its parked 1 mV to 2 mV.
    half = 1 / 2000.0
    blocks = receiving_blocks([[half, -half], [-half, half]])
    assert model.receive_shift_mv(blocks, [0.0, 1.0]) == pytest.approx([-1.0, 1.0])
    assert model.receive_shift_mv(blocks, [1.0, 0.0]) == pytest.approx([1.0, -1.0])


def test_coupling_that_is_not_reciprocal_keeps_its_signs():
    blocks = receiving_blocks([[1e-3, -1.5e-3], [1.5e-3, 1e-3]])
    shift = model.receive_shift_mv(blocks, np.array([[1.0, 1.0], [2.0, -1.0]]))
    assert shift == pytest.approx(np.array([[-1.0, 5.0], [7.0, 4.0]]))


def test_shift_counts_only_the_change_from_parked():
    # parked 4 kohm differential is 0.5 ms; running 1.5 ms leaves 1 ms through 2 kohm
    blocks = receiving_blocks([[1.5e-3, 0.0], [0.0, 1.5e-3]], park_ohm=4000.0)
    assert model.receive_shift_mv(blocks, [1.0, 3.0]) == pytest.approx([2.0, 6.0])


def test_receive_admittance_missing_or_garbled_fails():
    blocks = receiving_blocks([[1e-3, 0.0], [0.0, 1e-3]])
    del blocks["receive_admittance"]
    for garbled in (None, [1e-3, 1e-3], [[np.nan, 0.0], [0.0, 1e-3]], [[-1e-3, 0.0], [0.0, 1e-3]],
                    [[1e-3, 0.0], [0.0, 0.0]]):
        if garbled is not None:
            blocks["receive_admittance"] = np.array(garbled)
        with pytest.raises(MeasurementError):
            model.receive_shift_mv(blocks, [1.0, 0.0])


def test_input_share_of_the_tia_offset():
    blocks = drawn_blocks()
    input_sigma, return_sigma = model.tia_offset_parts(blocks)
    gain = model.park_noise_gain(blocks)
    assert gain == pytest.approx(1 + 4000 / 3e5)
    assert 1e3 * np.hypot(input_sigma * gain, return_sigma) == pytest.approx(model.tia_offset_sigma_mv(blocks))
    generator = np.random.default_rng(5)
    total = model.tia_offset_sigma_mv(blocks) * generator.standard_normal(20000)
    inputs = model.input_offset_mv(total, generator.standard_normal(20000), blocks)
    assert np.std(inputs) == pytest.approx(1e3 * input_sigma, rel=0.03)
    assert np.corrcoef(inputs, total)[0, 1] == pytest.approx(1e3 * input_sigma * gain / model.tia_offset_sigma_mv(blocks), abs=0.02)

    # without a return pair current the whole offset is the input's
    blocks["return_current"] = 0.0
    assert model.input_offset_mv(np.array([2.0, -1.0]), np.array([5.0, 5.0]), blocks) == pytest.approx(
        np.array([2.0, -1.0]) / gain)


def test_receive_draws_keep_the_parked_channel_and_add_the_shift():
    blocks = receiving_blocks([[1.2e-3, -1.5e-3], [1.5e-3, 1.2e-3]], park_ohm=3e5)
    draws = model.receive_draws(blocks, 1000, seed=1)
    parked = model.residual_draws(blocks, 1000, seed=1)
    assert np.array_equal(draws["residual_mv"][:, 0], parked["residual_mv"])
    assert np.array_equal(draws["parked"]["before_mv"], parked["before_mv"])
    assert draws["receive_mv"] - draws["residual_mv"] == pytest.approx(model.receive_shift_mv(blocks, draws["input_mv"]))
    change = np.array([[1.2e-3, -1.5e-3], [1.5e-3, 1.2e-3]]) - 2 / 3e5 * np.eye(2)
    spread = 1e3 * model.tia_offset_parts(blocks)[0] * 2000 * np.hypot(change[:, 0], change[:, 1])
    assert np.std(draws["receive_mv"] - draws["residual_mv"], axis=0) == pytest.approx(spread, rel=0.06)
    assert not np.array_equal(draws["residual_mv"][:, 0], draws["residual_mv"][:, 1])


def test_mixer_offsets_join_the_receive_draws():
    # 1 uA rms on i alone through 2 kohm is 2 mV, independent of the rest
    blocks = receiving_blocks([[1.2e-3, 0.0], [0.0, 1.2e-3]])
    blocks["mixer_offset_a"] = np.array([[1e-6, 0.0], [-1e-6, 0.0]] * 8)
    assert model.mixer_offset_sigma_mv(blocks) == pytest.approx([2.0, 0.0])
    draws = model.receive_draws(blocks, 4000, seed=3)
    assert np.std(draws["mixer_mv"], axis=0) == pytest.approx([2.0, 0.0], abs=0.1)
    assert draws["receive_mv"] - draws["residual_mv"] - draws["mixer_mv"] == pytest.approx(
        model.receive_shift_mv(blocks, draws["input_mv"]))
    assert abs(np.corrcoef(draws["mixer_mv"][:, 0], draws["input_mv"][:, 0])[0, 1]) < 0.05

    for garbled in (np.zeros(16), np.zeros((1, 2)), np.zeros((16, 3)), np.full((16, 2), np.nan)):
        blocks["mixer_offset_a"] = garbled
        with pytest.raises(MeasurementError):
            model.mixer_offset_sigma_mv(blocks)


def test_receive_yield_needs_both_channels():
    assert model.receive_yield([[1.0, 13.0], [1.0, 1.0], [-13.0, 1.0], [12.0, -12.0]]) == 0.5
    assert model.receive_yield([[13.0, 1.0]]) == 0.0
    assert model.receive_yield([[1.0, -13.0]]) == 0.0
    for garbled in ([], [1.0, 2.0], [[1.0, np.nan]]):
        with pytest.raises(MeasurementError):
            model.receive_yield(garbled)


def test_worse_channel_in_either_place():
    narrow = np.array([1.0, -1.0, 1.0, -1.0])
    wide = 3 * narrow
    assert model.worse_channel(np.column_stack([narrow, wide])) == 1
    assert model.worse_channel(np.column_stack([wide, narrow])) == 0
    with pytest.raises(MeasurementError):
        model.worse_channel(np.array([[1.0, 2.0]]))


def test_group_spread_of_sixteen():
    low, high = model.group_spread_mv(np.arange(32.0))
    assert (low, high) == (8.0, 23.0)
    with pytest.raises(MeasurementError):
        model.group_spread_mv(np.arange(15.0))


def test_noise_figure_reads_the_named_curve_at_its_frequency():
    blocks = flat_blocks()
    source = 4 * model.BOLTZMANN * model.NOISE_TEMPERATURE * model.SOURCE_OHM
    equal = 2 * source * (5e-3 * 0.4) ** 2
    blocks["receive_noise_frequency"] = np.array([1e5, 312.5e3, 5e6, 1e7])
    blocks["receive_noise"] = np.array([9 * equal, 3 * equal, equal, equal])
    curve = ("receive_noise", "receive_noise_frequency")
    assert model.noise_figure_db(blocks, 5.205e9, 5.2e9, *curve) == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert model.noise_figure_db(blocks, 5.2e9 + 312.5e3, 5.2e9, *curve) == pytest.approx(10 * np.log10(4), abs=1e-6)
    assert model.noise_figure_db(blocks, 5.205e9, 5.2e9) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        model.noise_figure_db(blocks, 5.25e9, 5.2e9, *curve)
    del blocks["receive_noise"]
    with pytest.raises(MeasurementError):
        model.noise_figure_db(blocks, 5.205e9, 5.2e9, *curve)


def synthetic_receive(matrix, step=10e-3, lo_start=0.2e-9, settle=1.5e-9, periods=4, period=1 / 5.2e9):
    window = settle + periods * period
    time = np.arange(0.0, lo_start + 4 * window + 20e-12, 0.05e-12)
    index = np.clip(((time - lo_start) // window).astype(int), 0, 3)
    drive = np.zeros((time.size, 2))
    drive[:, 0] = np.where(index == 0, step, np.where(index == 1, -step, 0.0))
    drive[:, 1] = np.where(index == 2, step, np.where(index == 3, -step, 0.0))
    current = drive @ np.asarray(matrix).T
    ripple = 2e-3 * np.sin(2 * np.pi * time / period + 0.3)
    table = {"time": time}
    for channel, (positive, negative) in enumerate((("bbip", "bbin"), ("bbqp", "bbqn"))):
        table[positive] = current[:, channel] / 2 + ripple + 1e-6
        table[negative] = -current[:, channel] / 2 + ripple + 1e-6
    return table, (lo_start, window, period, periods, step)


def test_window_admittance_recovers_the_matrix():
    matrix = [[1.2e-3, -1.5e-3], [1.6e-3, 1.1e-3]]
    table, timing = synthetic_receive(matrix)
    assert window_admittance(table, *timing) == pytest.approx(np.array(matrix), rel=1e-4)

    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(MeasurementError):
        window_admittance(short, *timing)
    del table["bbqn"]
    with pytest.raises(MeasurementError):
        window_admittance(table, *timing)


def test_window_mean_drops_whole_periods_of_ripple():
    time = np.linspace(0.0, 1e-9, 20001)
    value = 3.0 + np.sin(2 * np.pi * 5e9 * time)
    assert window_mean(time, value, 0.2e-9, 0.8e-9) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(MeasurementError):
        window_mean(time, value, 0.5e-9, 1.1e-9)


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


def test_low_setting_runner_keeps_its_tables_apart(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    runner = Runner()
    low = runner.low_setting()
    assert (runner.setting, low.setting) == (0, 1)
    assert os.path.dirname(low.path("rf_short.txt")) == os.path.join(str(tmp_path), "low_gain")
    assert os.path.isdir(low.folder)
    low.seconds["low_gain_lna"] = 1.0
    assert runner.seconds == {"low_gain_lna": 1.0}
