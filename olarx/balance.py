import numpy as np

from olarx.blocks import RECORD, SETTLE
from olarx.spectrum import tone_phasor
from olarx.waves import column, main_guard, parameter, post


def balance(table, values):
    intermediate = abs(parameter(values, "f_rf") - parameter(values, "f_lo"))
    incident = parameter(values, "incident")
    start = parameter(values, "lo_start") + SETTLE

    time = column(table, "time")
    phasors = {}
    for channel in ("i", "q"):
        output = column(table, f"{channel}p") - column(table, f"{channel}n")
        phasors[channel] = tone_phasor(time, output, intermediate, start, start + RECORD)

    # q leads or lags i by 90 degrees as the tone sits above or below the lo, so the error is taken
    # from the nearer quadrature
    ratio = phasors["q"] / phasors["i"]
    quadrature = np.degrees(np.angle(ratio))
    return {
        "gain_i_db": 20 * np.log10(abs(phasors["i"]) / incident),
        "gain_q_db": 20 * np.log10(abs(phasors["q"]) / incident),
        "amplitude_imbalance_db": 20 * np.log10(abs(ratio)),
        "phase_error_deg": abs(quadrature) - 90,
    }


if __name__ == "__main__":
    main_guard(lambda: post(balance, "conversion.txt"))
