import os
import sys

import numpy as np

from olarx.waves import (MeasurementError, analysis_seconds, column, crossing, deck_parameters, main_guard,
                         parameter, read_table, report, run_folder)

BITS = 6


def final_code(table, channel, supply):
    code = 0
    for bit in range(BITS):
        level = column(table, f"c{channel}{bit}")[-1]
        if abs(level - supply / 2) < 0.3 * supply:
            raise MeasurementError(f"bit {bit} of channel {channel} ends at {level:.3f} V, not at a rail")
        code |= int(level > supply / 2) << bit
    return code


def settled_since(time, error, band):
    """Start of the last stretch in which the error stays inside the band up to the end of the record."""
    outside = np.nonzero(abs(error) >= band)[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        return None
    return time[outside[-1] + 1]


def wake(table, values):
    supply = parameter(values, "vdd")
    enable = parameter(values, "ready_from")
    band = parameter(values, "settle_band")
    window = (parameter(values, "mean_start"), parameter(values, "mean_stop"))

    time = column(table, "time")
    if time[-1] < window[1]:
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before {window[1]:g} s")
    first_decision = crossing(time, column(table, "strobe"), supply / 2, after=enable)
    ready = crossing(time, column(table, "ready"), supply / 2, after=enable)
    if first_decision is None:
        raise MeasurementError("the comparators were never strobed")

    figures = {}
    pre, residual, margins, settled, common_modes = [], [], [], [], []
    inside = (time >= window[0]) & (time <= window[1])
    for channel in ("i", "q"):
        output = column(table, f"{channel}p") - column(table, f"{channel}n")
        before = float(np.interp(first_decision, time, output))
        if inside.sum() <= 10:
            raise MeasurementError("too few points in the averaging window")
        mean = float(np.mean(output[inside]))
        common = (column(table, f"{channel}p") + column(table, f"{channel}n")) / 2
        common_modes.append(float(np.mean(common[inside])))
        code = final_code(table, channel, supply)
        figures[f"offset_pre_{channel}_mv"] = before * 1e3
        figures[f"offset_{channel}_mv"] = mean * 1e3
        figures[f"code_{channel}"] = code
        pre.append(abs(before))
        residual.append(abs(mean))
        margins.append(min(code, 2 ** BITS - 1 - code))
        settled.append(settled_since(time, output, band))
    figures["ocm_low_v"] = min(common_modes)
    figures["ocm_high_v"] = max(common_modes)
    figures["offset_pre_mv"] = max(pre) * 1e3
    figures["offset_mv"] = max(residual) * 1e3
    figures["code_margin_lsb"] = min(margins)
    rf_common = (column(table, "rf_p") + column(table, "rf_n")) / 2
    figures["rf_cm_v"] = float(np.interp(first_decision, time, rf_common))
    figures["first_decision_us"] = (first_decision - enable) * 1e6

    problem = None
    if ready is None:
        problem = "ready never rose"
    elif any(s is None for s in settled):
        problem = f"an output is still outside {band * 1e3:g} mV at the end of the record"
    else:
        figures["ready_us"] = (max([ready] + settled) - enable) * 1e6
    return figures, problem


def main(record="wake.txt"):
    folder = run_folder()
    values = deck_parameters(os.path.join(folder, "run.sp"))
    figures, problem = wake(read_table(os.path.join(folder, record)), values)
    figures["analysis_s"] = analysis_seconds(os.path.join(folder, "run.log"))
    report(figures)
    if problem:
        # the other figures stand, and the missing ready_us fails its row
        print(f"ready_us not measured: {problem}")


if __name__ == "__main__":
    main_guard(lambda: main(*sys.argv[1:]))
