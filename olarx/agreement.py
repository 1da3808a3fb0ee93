import numpy as np

from olarx import model
from olarx.blocks import INCIDENT, LO, LO_START, RECORD, SETTLE, TONE, simulate_blocks
from olarx.spectrum import tone_amplitude
from olarx.waves import analysis_seconds, column, main_guard, report


def transistor_gain_db(runner):
    """Lower of the I and Q gains of the receiver's own conversion, over the same window."""
    parameters = {"f_rf": TONE, "f_lo": LO, "incident": INCIDENT, "lo_start": LO_START}
    log = runner.run("conversion", "benches/model/conversion.sp", parameters)
    table = runner.table("conversion.txt", "time")
    time = column(table, "time")
    start = LO_START + SETTLE
    gains = []
    for positive, negative in (("ip", "in"), ("qp", "qn")):
        output = column(table, positive) - column(table, negative)
        amplitude = tone_amplitude(time, output, abs(TONE - LO), start, start + RECORD)
        gains.append(20 * np.log10(amplitude / INCIDENT))
    return min(gains), analysis_seconds(log)


def main():
    runner, blocks = simulate_blocks(receiving=False)
    modelled = model.conversion_gain_db(blocks, TONE, LO)
    simulated, seconds = transistor_gain_db(runner)
    report({
        "model_gain_db": modelled,
        "transistor_gain_db": simulated,
        "gain_error_db": abs(modelled - simulated),
        "analysis_s": seconds,
    })


if __name__ == "__main__":
    main_guard(main)
