import numpy as np

from olarx import model
from olarx.blocks import INCIDENT, LO, LO_START, LOWER_TONE, RECORD, SETTLE, TONE, simulate_blocks
from olarx.spectrum import sideband_phasor, tone_phasor
from olarx.waves import analysis_seconds, column, main_guard, report


def transistor_gains_db(runner):
    """The receiver's own conversion of an upper and a lower sideband tone at once: the lower of the
    I and Q gains of each, and each tone's gain in the complex baseband I + jQ."""
    parameters = {"f_rf": TONE, "f_lower": LOWER_TONE, "f_lo": LO, "incident": INCIDENT,
                  "lower_incident": INCIDENT, "lo_start": LO_START}
    log = runner.run("conversion", "benches/model/conversion.sp", parameters)
    table = runner.table("conversion.txt", "time")
    time = column(table, "time")
    start = LO_START + SETTLE
    outputs = {channel: column(table, f"{channel}p") - column(table, f"{channel}n") for channel in ("i", "q")}
    gains = {}
    for name, tone in (("upper", TONE), ("lower", LOWER_TONE)):
        phasors = {channel: tone_phasor(time, output, abs(tone - LO), start, start + RECORD)
                   for channel, output in outputs.items()}
        gains[name] = 20 * np.log10(min(abs(phasor) for phasor in phasors.values()) / INCIDENT)
        gains[f"{name}_complex"] = 20 * np.log10(abs(sideband_phasor(phasors["i"], phasors["q"], tone - LO)) / INCIDENT)
    return gains, analysis_seconds(log)


def main():
    runner, blocks = simulate_blocks(receiving=False)
    modelled = model.conversion_gain_db(blocks, TONE, LO)
    lower = model.conversion_gain_db(blocks, LOWER_TONE, LO)
    simulated, seconds = transistor_gains_db(runner)
    report({
        "model_gain_db": modelled,
        "transistor_gain_db": simulated["upper"],
        "gain_error_db": abs(modelled - simulated["upper"]),
        "lower_model_db": lower,
        "lower_transistor_db": simulated["lower"],
        "lower_complex_db": simulated["lower_complex"],
        "upper_complex_db": simulated["upper_complex"],
        "lower_error_db": abs(lower - simulated["lower"]),
        "analysis_s": seconds,
    })


if __name__ == "__main__":
    main_guard(main)
