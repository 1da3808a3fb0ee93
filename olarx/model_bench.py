import json
import os
import sys

import numpy as np

from olarx import model
from olarx.blocks import (LO, LOW_INTERMEDIATE, LOW_PREFIX, LOWER_TONE, TONE, comparator_block, low_setting_blocks,
                          simulate_blocks)
from olarx.waves import main_guard, report

DRAWS = 1000
SEED = 1

# the channel's shape: tones about the lo at the centre and both edges of the band
CHANNEL_OFFSETS = (-10e6, -5e6, -2.5e6, 2.5e6, 5e6, 10e6)
CHANNEL_LOS = {"low": 5.15e9, "centre": 5.2e9, "high": 5.35e9}


def channel_gains_db(blocks, lo):
    return [model.conversion_gain_db(blocks, lo + offset, lo) for offset in CHANNEL_OFFSETS]


def parked_figures(blocks, draws):
    """The figures that need no run with the lo running: the gain, the trim with the lo parked and
    the block figures behind them."""
    shape = {name: channel_gains_db(blocks, lo) for name, lo in CHANNEL_LOS.items()}
    return {
        "gain_db": model.conversion_gain_db(blocks, TONE, LO),
        "lower_gain_db": model.conversion_gain_db(blocks, LOWER_TONE, LO),
        "channel_db": max(shape["centre"]) - min(shape["centre"]),
        "channel_low_db": max(shape["low"]) - min(shape["low"]),
        "channel_high_db": max(shape["high"]) - min(shape["high"]),
        "nf_parked_db": model.noise_figure_db(blocks, TONE, LO),
        "step_mv": model.dac_step_mv(blocks),
        "residual_sigma_mv": float(np.std(draws["residual_mv"])),
        "offset_yield": model.offset_yield(draws["residual_mv"]),
        "before_sigma_mv": float(np.std(draws["before_mv"])),
        "tia_sigma_mv": model.tia_offset_sigma_mv(blocks),
        "comparator_sigma_mv": model.comparator_offset_sigma_mv(blocks),
        "unit_sigma_pct": 100 * model.unit_sigma(blocks),
        "lna_current_ms": 1e3 * abs(model.lna_current(blocks, TONE)),
        "mixer_conversion": blocks["mixer_conversion"],
        "static_conversion": model.static_conversion(blocks, TONE),
        "switch_ohm": blocks["switch_ohm"],
        "transimpedance_ohm": abs(model.transimpedance(blocks, abs(TONE - LO))),
        "preamplifier_gain": blocks["preamplifier_gain"],
        "comparator_offset_mv": blocks["comparator_offset_mv"],
    }


def figures(blocks):
    receiving = model.receive_draws(blocks, DRAWS, SEED)
    draws = receiving["parked"]
    worse = model.worse_channel(receiving["receive_mv"])
    low, high = model.group_spread_mv(receiving["receive_mv"][:, worse])
    mixer_sigma = model.mixer_offset_sigma_mv(blocks)
    return parked_figures(blocks, draws) | {
        "p1db_dbm": model.input_p1db_dbm(blocks, LO),
        "iip3_dbm": model.input_ip3_dbm(blocks, LO),
        "nf_db": model.noise_figure_db(blocks, TONE, LO, "receive_noise", "receive_noise_frequency"),
        "nf_low_db": model.noise_figure_db(blocks, LO + LOW_INTERMEDIATE, LO, "receive_noise", "receive_noise_frequency"),
        "receive_yield": model.receive_yield(receiving["receive_mv"]),
        "receive_sigma_mv": float(np.std(receiving["receive_mv"][:, worse])),
        "receive_sigma_i_mv": float(np.std(receiving["receive_mv"][:, 0])),
        "receive_sigma_q_mv": float(np.std(receiving["receive_mv"][:, 1])),
        "mixer_offset_sigma_mv": max(mixer_sigma),
        "mixer_offset_i_mv": mixer_sigma[0],
        "mixer_offset_q_mv": mixer_sigma[1],
        "receive_low16_mv": low,
        "receive_high16_mv": high,
        "receive_noise_gain": 1 + model.feedback_ohm(blocks) * model.receive_admittance(blocks)[0, 0],
        "receive_coupling": model.feedback_ohm(blocks) * abs(model.receive_admittance(blocks)[0, 1]),
    }, draws, receiving


def low_setting_figures(low, values):
    """The low setting's gain, step, large-signal points, noise and offset while receiving. Its
    draws are the high setting's, since the trim runs with the lo parked, where the setting does
    not reach the baseband. The mixers' own offsets are the high setting's too: with low_gain high
    their 16 samples at tt moved by 0.09 uA at most and their rms fell by 5%."""
    receiving = model.receive_draws(low, DRAWS, SEED)
    worse = model.worse_channel(receiving["receive_mv"])
    gain = model.conversion_gain_db(low, TONE, LO)
    return {
        f"{LOW_PREFIX}db": gain,
        f"{LOW_PREFIX}step_db": values["gain_db"] - gain,
        f"{LOW_PREFIX}p1db_dbm": model.input_p1db_dbm(low, LO),
        f"{LOW_PREFIX}iip3_dbm": model.input_ip3_dbm(low, LO, model.LOW_INTERCEPT_INCIDENT, model.LOW_CUBIC_LARGEST),
        f"{LOW_PREFIX}nf_db": model.noise_figure_db(low, TONE, LO, "receive_noise", "receive_noise_frequency"),
        f"{LOW_PREFIX}lna_current_ms": 1e3 * abs(model.lna_current(low, TONE)),
        f"{LOW_PREFIX}receive_sigma_mv": float(np.std(receiving["receive_mv"][:, worse])),
        f"{LOW_PREFIX}receive_yield": model.receive_yield(receiving["receive_mv"]),
        f"{LOW_PREFIX}receive_noise_gain": 1 + model.feedback_ohm(low) * model.receive_admittance(low)[0, 0],
    }, receiving


def save(runner, blocks, values, draws, receiving=None, low_receiving=None):
    """The curves that the datasheet draws and the figures of the logic's channel model."""
    frequency = np.asarray(blocks["rf_frequency"])
    intermediate = TONE - LO
    gain = [model.conversion_gain_db(blocks, f, f - intermediate) for f in frequency]
    baseband = np.asarray(blocks["baseband_frequency"])
    response = [model.conversion_gain_db(blocks, TONE, TONE - f) for f in baseband]
    record = {
        "channel_offset_hz": list(CHANNEL_OFFSETS),
        "channel_db": {name: channel_gains_db(blocks, lo) for name, lo in CHANNEL_LOS.items()},
        "frequency_hz": frequency.tolist(),
        "gain_db": gain,
        "intermediate_hz": baseband.tolist(),
        "response_db": response,
        "residual_mv": draws["residual_mv"].tolist(),
        "before_mv": draws["before_mv"].tolist(),
        "step_mv": values["step_mv"],
        "before_sigma_mv": values["before_sigma_mv"],
        "comparator_sigma_mv": values["comparator_sigma_mv"],
        "block_seconds": runner.seconds,
    }
    if receiving is not None:
        record |= {
            "receive_mv": receiving["receive_mv"].tolist(),
            "receive_admittance_s": np.asarray(blocks["receive_admittance"]).tolist(),
            f"{LOW_PREFIX}receive_mv": low_receiving["receive_mv"].tolist(),
            "mixer_offset_a": np.asarray(blocks["mixer_offset_a"]).tolist(),
        }
    with open(runner.path("model.json"), "w") as handle:
        json.dump(record, handle)


def parked():
    runner, blocks = simulate_blocks(receiving=False)
    comparator_block(runner, blocks)
    draws = model.residual_draws(blocks, DRAWS, SEED)
    values = parked_figures(blocks, draws)
    values["blocks_s"] = sum(runner.seconds.values())
    save(runner, blocks, values, draws)
    report(values)


def receiving():
    runner, blocks = simulate_blocks()
    low, low_seconds = low_setting_blocks(runner, blocks)
    values, draws, receiving = figures(blocks)
    low_values, low_receiving = low_setting_figures(low, values)
    values |= low_values
    values[f"{LOW_PREFIX}blocks_s"] = low_seconds
    values["blocks_s"] = sum(runner.seconds.values())
    save(runner, blocks, values, draws, receiving, low_receiving)
    report(values)


# the model bench takes the parked figures alone, so that a planted fault that reruns it stays short;
# the receiving bench repeats them with every block run of the lo running and the low setting
MODES = {"parked": parked, "receiving": receiving}


def main(mode="parked"):
    if mode not in MODES:
        raise SystemExit(f"no mode {mode}; the modes are {', '.join(MODES)}")
    MODES[mode]()


if __name__ == "__main__":
    main_guard(lambda: main(*sys.argv[1:]))
