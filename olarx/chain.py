import numpy as np

from olarx.spectrum import tone_amplitude
from olarx.waves import MeasurementError, column, crossing, main_guard, parameter, post, window_mean


def conversion(table, values):
    lo_start = parameter(values, "lo_start")
    settle = parameter(values, "settle")
    record = parameter(values, "record")
    intermediate = abs(parameter(values, "f_rf") - parameter(values, "f_lo"))
    incident = parameter(values, "incident")
    supply = parameter(values, "vdd")

    time = column(table, "time")
    ready = crossing(time, column(table, "ready"), supply / 2)
    if ready is None or ready >= lo_start:
        when = "never" if ready is None else f"at {ready * 1e6:.3f} us"
        raise MeasurementError(f"ready rose {when}, not before the LO started at {lo_start * 1e6:.3f} us")

    start = lo_start + settle
    figures = {"ready_us": ready * 1e6}
    gains, offsets = [], []
    for channel, positive, negative in (("i", "ip", "in"), ("q", "qp", "qn")):
        output = column(table, positive) - column(table, negative)
        amplitude = tone_amplitude(time, output, intermediate, start, start + record)
        gain = 20 * np.log10(amplitude / incident)
        figures[f"gain_{channel}_db"] = gain
        gains.append(gain)

        # the record is one if period, so the tone drops out of the mean
        offset = window_mean(time, output, start, start + record)
        figures[f"offset_{channel}_mv"] = offset * 1e3
        offsets.append(abs(offset))
    figures["gain_db"] = min(gains)
    figures["offset_mv"] = max(offsets) * 1e3
    return figures


if __name__ == "__main__":
    main_guard(lambda: post(conversion, "chain.txt"))
