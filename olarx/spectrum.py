import numpy as np

from olarx.waves import MeasurementError


def tone_phasor(time, value, frequency, start, stop):
    """Complex peak amplitude of one tone, a cosine's phase at time zero, correlated over a whole number of its
    periods on the simulator's own time points."""
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"{start:g} to {stop:g} s is not a whole number of periods of {frequency:g} Hz")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the record {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    phasor = samples * np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.trapezoid(phasor, grid) / (stop - start)


def tone_amplitude(time, value, frequency, start, stop):
    return abs(tone_phasor(time, value, frequency, start, stop))


def sideband_phasor(i_phasor, q_phasor, offset):
    """One sideband's share of the complex baseband I + jQ, from the I and Q phasors of its tone at
    the intermediate frequency. The lo's q phases lag its i phases by a quarter period, so a tone
    above the lo turns I + jQ clockwise and one below it anticlockwise; a balanced pair gives the
    amplitude of either channel, and the other sideband's share is the image."""
    if offset > 0:
        return (i_phasor - 1j * q_phasor) / 2
    return (i_phasor + 1j * q_phasor) / 2
