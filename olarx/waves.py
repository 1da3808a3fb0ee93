import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def read_table(path, axis="time", least=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != axis:
            raise MeasurementError(f"{path} does not start with the vector names and {axis}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path} holds a line that is not numbers: {error}")
    if data.shape[0] < least or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has {data.shape} values for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path} has a {axis} axis that runs backwards")
    return {name: data[:, i] for i, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no vector {name}; the file has {', '.join(table)}")
    return table[name]


def crossing(time, value, level, rising=True, after=None):
    """First time that value crosses level in the given direction, by linear interpolation."""
    sign = 1.0 if rising else -1.0
    above = sign * (value - level) > 0
    start = 0 if after is None else np.searchsorted(time, after)
    for i in range(max(start, 1), len(time)):
        if above[i] and not above[i - 1]:
            fraction = (level - value[i - 1]) / (value[i] - value[i - 1])
            return time[i - 1] + fraction * (time[i] - time[i - 1])
    return None


def window_mean(time, value, start, stop):
    """Time-weighted mean over a window, so that the simulator's uneven steps weigh nothing."""
    if stop <= start:
        raise MeasurementError(f"an empty window from {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    if inside.sum() < 10:
        raise MeasurementError(f"too few points from {start:g} to {stop:g} s")
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def post(measure, record):
    """A bench's measurement on the record and deck in its run folder, with the analysis time."""
    folder = run_folder()
    values = deck_parameters(os.path.join(folder, "run.sp"))
    figures = measure(read_table(os.path.join(folder, record)), values)
    figures["analysis_s"] = analysis_seconds(os.path.join(folder, "run.log"))
    report(figures)


def main_guard(function):
    try:
        function()
    except MeasurementError as error:
        print(f"measurement failed: {error}")
        sys.exit(1)


def deck_parameters(path):
    """The numeric .param values of a deck, so that the post script reads the bench's numbers from one place."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    values = {}
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    for line in open(path):
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for item in words[1:]:
            name, _, text = item.partition("=")
            text = text.lower()
            for suffix in sorted(scale, key=len, reverse=True):
                if text.endswith(suffix):
                    try:
                        values[name.lower()] = float(text[: -len(suffix)]) * scale[suffix]
                    except ValueError:
                        pass
                    break
            else:
                try:
                    values[name.lower()] = float(text)
                except ValueError:
                    pass
    return values


def parameter(values, name):
    if name not in values:
        raise MeasurementError(f"the deck sets no numeric .param {name}")
    return values[name]


def analysis_seconds(log):
    """ngspice's own analysis time, which on one thread is close to its CPU time."""
    if not os.path.isfile(log):
        raise MeasurementError(f"{log} is missing")
    for line in open(log, errors="replace"):
        if line.strip().startswith("Total analysis time (seconds)"):
            return float(line.split("=")[1])
    raise MeasurementError(f"{log} has no analysis time; the deck must run rusage time")
