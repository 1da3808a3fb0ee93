import sys

import numpy as np

from olarx.spectrum import tone_amplitude
from olarx.waves import MeasurementError, column, crossing, main_guard, parameter, post, window_mean

SETTLED_VOLTS = 1e-3
RECOVERED_SHARE = 0.02


def segment_readings(time, value, start, stop, period, reading):
    """One reading over each period from start to stop, with the time at which the period ends."""
    ends, readings = [], []
    count = int(round((stop - start) / period))
    for index in range(count):
        ends.append(start + (index + 1) * period)
        readings.append(reading(time, value, ends[-1] - period, ends[-1]))
    return np.array(ends), np.array(readings)


def settling_time(ends, readings, final, band, edge, final_start):
    """Time from an edge until every reading that ends before the final window stays within the band about the
    final value."""
    before = ends <= final_start + 1e-15
    ends, readings = ends[before], readings[before]
    if len(ends) < 2:
        raise MeasurementError(f"no readings between the edge at {edge * 1e9:.2f} ns and the final window")
    outside = np.nonzero(abs(readings - final) > band)[0]
    if len(outside) == 0:
        return ends[0] - edge
    if outside[-1] == len(ends) - 1:
        raise MeasurementError(f"still outside the band at {ends[-1] * 1e9:.2f} ns, where the final window starts, "
                               f"{(ends[-1] - edge) * 1e9:.1f} ns after the edge at {edge * 1e9:.2f} ns")
    return ends[outside[-1] + 1] - edge


def record_end(time, stop, period):
    """The deck's stop time, taken as the record's last point where the two differ by rounding alone."""
    if 0 < stop - time[-1] < 1e-6 * period:
        return time[-1]
    return stop


def check_edge(time, level, supply, edge, rising):
    seen = crossing(time, level, supply / 2, rising=rising, after=edge - 1e-9)
    if seen is None or seen > edge + 2e-9:
        raise MeasurementError(f"low_gain did not {'rise' if rising else 'fall'} near {edge * 1e9:.1f} ns")


def setting(table, values):
    supply = parameter(values, "vdd")
    enable = parameter(values, "en_start")
    park_start = parameter(values, "park_start")
    lo_start = parameter(values, "lo_start")
    record = parameter(values, "record")
    high_start = lo_start + parameter(values, "settle")
    low_start = parameter(values, "low_start")
    low_stop = parameter(values, "low_stop")
    stop = low_stop + parameter(values, "dwell")
    period = 1 / parameter(values, "f_lo")
    if low_start < high_start + record:
        raise MeasurementError("low_gain rises before the high setting's window ends")

    time = column(table, "time")
    stop = record_end(time, stop, period)
    ready = crossing(time, column(table, "ready"), supply / 2, after=enable)
    if ready is None or ready >= park_start:
        when = "never" if ready is None else f"at {ready * 1e6:.3f} us"
        raise MeasurementError(f"ready rose {when}, not before the parked window at {park_start * 1e6:.3f} us")
    check_edge(time, column(table, "low_gain"), supply, low_start, True)
    check_edge(time, column(table, "low_gain"), supply, low_stop, False)

    figures = {"ready_us": (ready - enable) * 1e6}
    settling = {"low": [], "return": []}
    for channel in ("i", "q"):
        output = column(table, f"{channel}p") - column(table, f"{channel}n")
        levels = {"high": window_mean(time, output, high_start, high_start + record),
                  "low": window_mean(time, output, low_stop - record, low_stop),
                  "return": window_mean(time, output, stop - record, stop)}
        for name, level in levels.items():
            figures[f"{name}_{channel}_mv"] = level * 1e3

        for name, edge, end in (("low", low_start, low_stop), ("return", low_stop, stop)):
            ends, readings = segment_readings(time, output, edge, end, period, window_mean)
            seconds = settling_time(ends, readings, levels[name], SETTLED_VOLTS, edge, end - record)
            figures[f"settling_{name}_{channel}_ns"] = seconds * 1e9
            settling[name].append(seconds * 1e9)

    for name in ("high", "low", "return"):
        figures[f"offset_{name}_mv"] = max(abs(figures[f"{name}_{channel}_mv"]) for channel in ("i", "q"))
    figures["settling_low_ns"] = max(settling["low"])
    figures["settling_return_ns"] = max(settling["return"])
    figures["settling_ns"] = max(figures["settling_low_ns"], figures["settling_return_ns"])
    return figures


def edges(table, values):
    frequency = parameter(values, "f_rf")
    low_start = parameter(values, "low_start")
    low_stop = parameter(values, "low_stop")
    stop = low_stop + parameter(values, "dwell")
    final = parameter(values, "final")
    period = 1 / frequency

    time = column(table, "time")
    current = column(table, "current")
    stop = record_end(time, stop, period)

    # the chord between a window's ends takes out the current's slow drift, which a correlation over one
    # period would otherwise count as part of the tone
    def amplitude(time, value, start, stop):
        ends = np.interp([start, stop], time, value)
        chord = ends[0] + (ends[1] - ends[0]) * (time - start) / (stop - start)
        return tone_amplitude(time, value - chord, frequency, start, stop)

    figures = {}
    for name, edge, end in (("low", low_start, low_stop), ("high", low_stop, stop)):
        final_start = end - final
        level = amplitude(time, current, final_start, end)
        ends, readings = segment_readings(time, current, edge, final_start, period, amplitude)
        seconds = settling_time(ends, readings, level, RECOVERED_SHARE * level, edge, final_start)
        figures[f"{name}_ua"] = level * 1e6
        figures[f"recovery_{name}_ns"] = seconds * 1e9
    figures["step_db"] = 20 * np.log10(figures["high_ua"] / figures["low_ua"])
    figures["recovery_ns"] = max(figures["recovery_low_ns"], figures["recovery_high_ns"])
    return figures


if __name__ == "__main__":
    if sys.argv[1:] == ["edges"]:
        main_guard(lambda: post(edges, "edges.txt"))
    else:
        main_guard(lambda: post(setting, "setting.txt"))
