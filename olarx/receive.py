import numpy as np

from olarx.spectrum import tone_phasor
from olarx.waves import MeasurementError, column, crossing, main_guard, parameter, post, window_mean

SOURCE_OHM = 50.0


def power_dbm(peak_volts, load_ohm):
    return 10 * np.log10(abs(peak_volts) ** 2 / (2 * load_ohm) / 1e-3)


def lo_at_antenna(time, positive, negative, lo, start, stop):
    """The lo's power delivered into the 50 ohm legs of the source, differential and common mode."""
    differential = tone_phasor(time, positive - negative, lo, start, stop)
    common = tone_phasor(time, (positive + negative) / 2, lo, start, stop)
    return power_dbm(differential, 2 * SOURCE_OHM), power_dbm(common, SOURCE_OHM / 2)


def receive(table, values):
    supply = parameter(values, "vdd")
    enable = parameter(values, "en_start")
    lo_start = parameter(values, "lo_start")
    park_start = parameter(values, "park_start")
    start = lo_start + parameter(values, "settle")
    stop = start + parameter(values, "record")

    # a search still running when the lo starts trims at the running gain and hides the shift
    time = column(table, "time")
    ready = crossing(time, column(table, "ready"), supply / 2, after=enable)
    if ready is None or ready >= park_start:
        when = "never" if ready is None else f"at {ready * 1e6:.3f} us"
        raise MeasurementError(f"ready rose {when}, not before the parked window at {park_start * 1e6:.3f} us")

    figures = {"ready_us": (ready - enable) * 1e6}
    running, shifts = [], []
    for channel in ("i", "q"):
        output = column(table, f"{channel}p") - column(table, f"{channel}n")
        parked = window_mean(time, output, park_start, lo_start)
        mean = window_mean(time, output, start, stop)
        figures[f"parked_{channel}_mv"] = parked * 1e3
        figures[f"offset_{channel}_mv"] = mean * 1e3
        running.append(abs(mean))
        shifts.append(abs(mean - parked))
    figures["offset_mv"] = max(running) * 1e3
    figures["shift_mv"] = max(shifts) * 1e3

    figures["lo_antenna_dbm"], figures["lo_antenna_cm_dbm"] = lo_at_antenna(
        time, column(table, "rfp"), column(table, "rfn"), parameter(values, "f_lo"), start, stop)
    return figures


if __name__ == "__main__":
    main_guard(lambda: post(receive, "receive.txt"))
