import json
import os
import re
import sys

import numpy as np

from olarx.blocks import SETTLE
from olarx.spectrum import tone_phasor
from olarx.waves import (MeasurementError, analysis_seconds, column, deck_parameters, main_guard, parameter, post,
                         read_table)

COMPRESSION_RECORD = 200e-9
TWO_TONE_RECORD = 400e-9
WINDOW = 400e-9
WINDOW_STEP = 25e-9
SETTLED_DB = 0.05
COMPRESSION_DB = 1.0
OFFSETS = (2.5e6, 5e6, 10e6)
ORDERS = {"im3_low": 3, "im3_high": 3, "im2": 2}
SLOPE_TOLERANCE = 0.3
RECORDS = {"compression": "compression.txt", "two_tone": "two_tone.txt", "channel": "channel.txt"}


def db(ratio):
    return 20 * np.log10(ratio)


def incident_dbm(incident):
    """Available power of a 100 ohm source whose incident wave is the given peak voltage."""
    return 10 * np.log10(incident ** 2 / 200 / 1e-3)


def dbm_incident(power):
    return np.sqrt(200 * 1e-3 * 10 ** (power / 10))


def outputs(table):
    return {channel: column(table, f"{channel}p") - column(table, f"{channel}n") for channel in ("i", "q")}


def signed_phasor(time, value, frequency, start, stop):
    """Phasor of a real or complex record at a frequency of either sign."""
    if frequency > 0:
        return tone_phasor(time, value, frequency, start, stop)
    return np.conj(tone_phasor(time, np.conj(value), -frequency, start, stop))


def sideband_amplitudes(time, i, q, offset, start, stop):
    """Amplitude of the tone at a signed offset from the lo, and of its image, from the complex baseband i + jq.

    q leads i by 90 degrees for a tone above the lo, so in i + jq a tone at a signed offset turns up at
    minus that offset, and its image at the offset itself."""
    baseband = i + 1j * q
    tone = abs(signed_phasor(time, baseband, -offset, start, stop)) / 2
    image = abs(signed_phasor(time, baseband, offset, start, stop)) / 2
    return tone, image


# single runs

def compression(table, values):
    intermediate = parameter(values, "f_rf") - parameter(values, "f_lo")
    incident = parameter(values, "incident")
    start = parameter(values, "lo_start") + SETTLE

    time = column(table, "time")
    figures = {}
    for channel, output in outputs(table).items():
        amplitude = abs(tone_phasor(time, output, intermediate, start, start + COMPRESSION_RECORD))
        figures[f"gain_{channel}_db"] = db(amplitude / incident)
    figures["gain_db"] = min(figures["gain_i_db"], figures["gain_q_db"])
    return figures


def two_tone_frequencies(values):
    lo = parameter(values, "f_lo")
    one, two = parameter(values, "f_one") - lo, parameter(values, "f_two") - lo
    return {"one": one, "two": two, "im3_low": 2 * one - two, "im3_high": 2 * two - one, "im2": two - one}


def two_tone(table, values):
    """Output amplitudes in dB re 1 V of both fundamentals and the products of each channel, and the products in
    dBc: each third-order product against its nearer fundamental, the second-order one against their mean."""
    frequencies = two_tone_frequencies(values)
    start = parameter(values, "lo_start") + SETTLE

    time = column(table, "time")
    figures = {}
    for channel, output in outputs(table).items():
        levels = {name: db(abs(tone_phasor(time, output, frequency, start, start + TWO_TONE_RECORD)))
                  for name, frequency in frequencies.items()}
        figures |= {f"{name}_{channel}_dbv": level for name, level in levels.items()}
        figures[f"im3_low_{channel}_dbc"] = levels["im3_low"] - levels["one"]
        figures[f"im3_high_{channel}_dbc"] = levels["im3_high"] - levels["two"]
        figures[f"im2_{channel}_dbc"] = levels["im2"] - (levels["one"] + levels["two"]) / 2
    return figures


def offset_label(offset):
    megahertz = f"{abs(offset) / 1e6:g}"
    megahertz = megahertz.replace(".", "m") if "." in megahertz else megahertz + "m"
    return f"{'upper' if offset > 0 else 'lower'}_{megahertz}"


def window_starts(time, lo_start):
    count = int(np.floor((time[-1] - lo_start - WINDOW) / WINDOW_STEP + 1e-6)) + 1
    if count < 1:
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before one {WINDOW:g} s window after the lo starts")
    return [lo_start + n * WINDOW_STEP for n in range(count)]


def channel_windows(table, values):
    """Gains of each tone in successive windows: i alone, q alone and i + jq, with the image in i + jq in dBc."""
    side = np.sign(parameter(values, "sideband"))
    incident = parameter(values, "incident")
    lo_start = parameter(values, "lo_start")
    if side == 0:
        raise MeasurementError("the sideband parameter is zero")

    time = column(table, "time")
    channels = outputs(table)
    starts = window_starts(time, lo_start)
    tones = {}
    for offset in side * np.array(OFFSETS):
        readings = {"i": [], "q": [], "iq": [], "image_dbc": []}
        for start in starts:
            stop = start + WINDOW
            for channel, output in channels.items():
                readings[channel].append(db(abs(tone_phasor(time, output, abs(offset), start, stop)) / incident))
            tone, image = sideband_amplitudes(time, channels["i"], channels["q"], offset, start, stop)
            if image > tone:
                raise MeasurementError(f"the tone at {offset / 1e6:+g} MHz reads larger at its image, so i + jq "
                                       "holds its sidebands the other way round")
            readings["iq"].append(db(tone / incident))
            readings["image_dbc"].append(db(image / tone))
        tones[float(offset)] = readings
    return {"starts": [start - lo_start for start in starts], "tones": tones}


def settled_window(gains, band=SETTLED_DB):
    """Index of the first window from which no later window moves any gain by more than the band, or None where
    only the last window does."""
    gains = np.asarray(gains, dtype=float)
    for index in range(gains.shape[1] - 1):
        if np.all(np.abs(gains[:, index:] - gains[:, index:index + 1]) <= band):
            return index
    return None


def channel_settling(windows):
    gains = [readings[name] for readings in windows["tones"].values() for name in ("i", "q", "iq")]
    index = settled_window(gains)
    return None if index is None else windows["starts"][index]


def channel(table, values):
    windows = channel_windows(table, values)
    settled = channel_settling(windows)
    figures = {"settled_ns": np.nan if settled is None else settled * 1e9}
    for offset, readings in windows["tones"].items():
        label = offset_label(offset)
        for name in ("i", "q", "iq"):
            figures[f"gain_{name}_{label}_db"] = readings[name][-1]
        figures[f"image_{label}_dbc"] = readings["image_dbc"][-1]
    return figures


# slopes, intercepts and floors

def intercepts(powers, products, fundamentals, order, tolerance=SLOPE_TOLERANCE):
    """Intercept or floor at each level of a sweep.

    powers are the incident powers per tone in dBm, products and fundamentals the output levels in dB. A level
    has an intercept where the product grows at its own slope, within the tolerance, to an adjacent level and
    the fundamentals of both stand less than 1 dB under the gain of the sweep's lowest level; the others hold a
    floor, the product in dBc."""
    powers, products, fundamentals = (np.asarray(x, dtype=float) for x in (powers, products, fundamentals))
    order_of = np.argsort(powers)
    powers, products, fundamentals = powers[order_of], products[order_of], fundamentals[order_of]
    compressed = (powers - powers[0]) - (fundamentals - fundamentals[0])
    slopes = np.diff(products) / np.diff(powers)
    linear = compressed < COMPRESSION_DB
    fits = (np.abs(slopes - order) <= tolerance) & linear[:-1] & linear[1:]
    rows = []
    for index, power in enumerate(powers):
        dbc = products[index] - fundamentals[index]
        below = fits[index - 1] if index > 0 else False
        above = fits[index] if index < len(fits) else False
        row = {"p_in_dbm": float(power), "dbc": float(dbc), "compressed_db": float(compressed[index]),
               "slope_db_per_db": float(slopes[index]) if index < len(slopes) else None}
        if below or above:
            row["intercept_dbm"] = float(power - dbc / (order - 1))
        else:
            row["floor_dbc"] = float(dbc)
        rows.append(row)
    return rows


def one_db_point(powers, gains, compression_db=COMPRESSION_DB):
    """Small-signal gain at the lowest level and the power where the gain first falls the given amount under it,
    interpolated between levels."""
    powers, gains = np.asarray(powers, dtype=float), np.asarray(gains, dtype=float)
    order = np.argsort(powers)
    powers, gains = powers[order], gains[order]
    target = gains[0] - compression_db
    for index in range(1, len(powers)):
        if gains[index] <= target:
            fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return gains[0], powers[index - 1] + fraction * (powers[index] - powers[index - 1])
    return gains[0], None


# the run folders

class Run:
    def __init__(self, folder):
        self.folder = folder
        self.bench = os.path.basename(os.path.dirname(folder))
        sample = re.search(r"_sample_(\d+)$", os.path.basename(folder))
        self.sample = int(sample[1]) if sample else None
        self.values = deck_parameters(os.path.join(folder, "run.sp"))
        self.seconds = None
        self.figures = None
        self.failure = None

    def measure(self, kind):
        log = os.path.join(self.folder, "run.log")
        try:
            self.seconds = analysis_seconds(log)
        except MeasurementError:
            self.failure = f"ngspice did not finish{ngspice_error(log)}"
            return self
        try:
            table = read_table(os.path.join(self.folder, RECORDS[kind]))
            self.figures = {"two_tone": two_tone, "compression": compression,
                            "channel": channel_windows}[kind](table, self.values)
        except MeasurementError as error:
            self.failure = str(error)
        return self

    def name(self):
        return os.path.basename(self.folder)


def ngspice_error(log):
    if not os.path.isfile(log):
        return ""
    for line in open(log, errors="replace"):
        if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*[Tt]imestep too small)", line):
            return f": {line.strip()}"
    return ", and its log names no error"


def find_runs(base):
    """Every run folder under the base, grouped by its bench, with the mismatch samples of the two-tone bench
    apart from its nominal runs and the low setting's runs apart from the high setting's."""
    kinds = {"compression": "compression", "two_tone": "two_tone", "two_tone_samples": "two_tone",
             "two_tone_trtol": "two_tone", "channel": "channel", "compression_low": "compression",
             "two_tone_low": "two_tone"}
    runs = {group: [] for group in kinds}
    for root, _, files in sorted(os.walk(base)):
        if "run.sp" not in files:
            continue
        run = Run(root)
        group = "two_tone_samples" if run.bench == "two_tone" and run.sample is not None else run.bench
        if run.values.get("low_setting", 0) and group in ("compression", "two_tone"):
            group += "_low"
        if group in kinds:
            runs[group].append(run.measure(kinds[group]))
    for group in runs:
        runs[group].sort(key=lambda run: (run.sample or 0, sorted(run.values.items())))
    return runs


def compression_summary(runs):
    good = [run for run in runs if run.figures]
    if len(good) < 2:
        return None
    powers = [incident_dbm(run.values["incident"]) for run in good]
    gains = [run.figures["gain_db"] for run in good]
    small, point = one_db_point(powers, gains)
    levels = [{"incident_mv": run.values["incident"] * 1e3, "p_in_dbm": power, **run.figures}
              for run, power in sorted(zip(good, powers), key=lambda pair: pair[1])]
    return {"small_signal_gain_db": small, "p1db_dbm": point,
            "p1db_mv": None if point is None else dbm_incident(point) * 1e3, "levels": levels}


def two_tone_summary(runs):
    """Intercepts and floors of each product on each channel over the levels of one sample."""
    good = sorted((run for run in runs if run.figures), key=lambda run: run.values["incident"])
    if not good:
        return None
    powers = [incident_dbm(run.values["incident"]) for run in good]
    products = {}
    for channel in ("i", "q"):
        for name, order in ORDERS.items():
            if name == "im2":
                fundamentals = [(run.figures[f"one_{channel}_dbv"] + run.figures[f"two_{channel}_dbv"]) / 2
                                for run in good]
            else:
                nearer = "one" if name == "im3_low" else "two"
                fundamentals = [run.figures[f"{nearer}_{channel}_dbv"] for run in good]
            levels = [run.figures[f"{name}_{channel}_dbv"] for run in good]
            products[f"{name}_{channel}"] = intercepts(powers, levels, fundamentals, order)
    return {"incident_mv": [run.values["incident"] * 1e3 for run in good], "p_in_dbm": powers,
            "products": products, "iip3_dbm": lowest(products, "im3"), "iip2_dbm": lowest(products, "im2")}


def lowest(products, prefix):
    """Lowest intercept over the levels at which every product of the order, on both channels, has one."""
    tables = [rows for name, rows in products.items() if name.startswith(prefix)]
    found = [min(rows[index]["intercept_dbm"] for rows in tables) for index in range(len(tables[0]))
             if all("intercept_dbm" in rows[index] for rows in tables)]
    return min(found) if found else None


def trtol_summary(reference, strict):
    if not reference or not strict:
        return None
    rows = []
    for run in strict:
        if not run.figures:
            continue
        same = [other for other in reference if other.figures and other.values["incident"] == run.values["incident"]]
        if not same:
            continue
        rows.append({"incident_mv": run.values["incident"] * 1e3,
                     "trtol_7": {name: value for name, value in same[0].figures.items() if name.endswith("_dbc")},
                     "trtol_1": {name: value for name, value in run.figures.items() if name.endswith("_dbc")},
                     "seconds": {"trtol_7": same[0].seconds, "trtol_1": run.seconds}})
    return rows


def samples_summary(runs):
    by_sample = {}
    for run in runs:
        by_sample.setdefault(run.sample, []).append(run)
    samples = {}
    for sample, group in sorted(by_sample.items(), key=lambda item: item[0] or 0):
        found = two_tone_summary(group)
        if found is None:
            continue
        samples[sample] = {"iip2_dbm": found["iip2_dbm"], "incident_mv": found["incident_mv"],
                           "im2": {name: rows for name, rows in found["products"].items() if name.startswith("im2")}}
    values = [entry["iip2_dbm"] for entry in samples.values() if entry["iip2_dbm"] is not None]
    return {"samples": samples, "lowest_iip2_dbm": min(values) if values else None,
            "median_iip2_dbm": float(np.median(values)) if values else None,
            "with_intercept": len(values)}


def channel_summary(runs):
    by_lo = {}
    for run in runs:
        if run.figures:
            by_lo.setdefault(run.values["f_lo"], []).append(run)
    shapes = {}
    for lo, group in sorted(by_lo.items()):
        tones, settled = {}, []
        for run in group:
            settled.append(channel_settling(run.figures))
            for offset, readings in run.figures["tones"].items():
                tones[offset] = {"i_db": readings["i"][-1], "q_db": readings["q"][-1],
                                 "channel_db": min(readings["i"][-1], readings["q"][-1]),
                                 "iq_db": readings["iq"][-1], "image_dbc": readings["image_dbc"][-1]}
        tones = dict(sorted(tones.items()))
        shapes[lo] = {"tones": tones, "settled_ns": None if None in settled else max(settled) * 1e9,
                      "complete": len(tones) == 2 * len(OFFSETS)}
        for name in ("channel_db", "iq_db"):
            gains = [tone[name] for tone in tones.values()]
            shapes[lo][f"spread_{name}"] = max(gains) - min(gains)
    return shapes


# table and plots

def number(value, form="{:.2f}"):
    return "-" if value is None else form.format(value)


def print_summary(summary):
    print(f"linearity of the receiver at tt, commit {summary['commit']}")
    if summary["changed"]:
        print(f"files changed from the commit: {', '.join(summary['changed'])}")
    for setting, key in (("", "compression"), (", low_gain high", "compression_low")):
        compressed = summary[key]
        if not compressed:
            continue
        print(f"\ncompression, one tone at 5 MHz if{setting}: small-signal gain "
              f"{compressed['small_signal_gain_db']:.2f} dB, input P1dB {number(compressed['p1db_dbm'])} dBm "
              f"({number(compressed['p1db_mv'], '{:.1f}')} mV)")
        print(f"{'incident mV':>12} {'P_in dBm':>9} {'I dB':>7} {'Q dB':>7}")
        for level in compressed["levels"]:
            print(f"{level['incident_mv']:12.1f} {level['p_in_dbm']:9.2f} {level['gain_i_db']:7.2f} "
                  f"{level['gain_q_db']:7.2f}")

    for title, key in (("intermodulation, tones at 7.5 and 10 MHz if", "two_tone"),
                       ("intermodulation at trtol 1", "two_tone_trtol"),
                       ("intermodulation with low_gain high", "two_tone_low")):
        found = summary[key]
        if not found:
            continue
        print(f"\n{title}: IIP3 {number(found['iip3_dbm'])} dBm, IIP2 {number(found['iip2_dbm'])} dBm")
        print(f"{'product':>12} {'incident mV':>12} {'P_in dBm':>9} {'compressed':>10} {'dBc':>8} {'slope':>6} "
              f"{'intercept dBm':>14}")
        for name, rows in found["products"].items():
            for mv, row in zip(found["incident_mv"], rows):
                intercept = number(row.get("intercept_dbm")) if "intercept_dbm" in row else "floor"
                print(f"{name:>12} {mv:12.1f} {row['p_in_dbm']:9.2f} {row['compressed_db']:10.2f} {row['dbc']:8.2f} "
                      f"{number(row['slope_db_per_db']):>6} {intercept:>14}")

    if summary["trtol"]:
        print("\nproducts at trtol 7 and trtol 1, dBc")
        for row in summary["trtol"]:
            for name in sorted(row["trtol_1"]):
                print(f"{name:>16} {row['incident_mv']:6.1f} mV {row['trtol_7'][name]:8.2f} {row['trtol_1'][name]:8.2f}")

    samples = summary["samples"]
    if samples:
        print(f"\nIIP2 of the mismatch samples: lowest {number(samples['lowest_iip2_dbm'])} dBm, median "
              f"{number(samples['median_iip2_dbm'])} dBm over {samples['with_intercept']} with an intercept")
        for sample, entry in samples["samples"].items():
            cells = []
            for name, rows in entry["im2"].items():
                cells.append(f"{name} " + " ".join(
                    f"{row['dbc']:.1f}dBc/{number(row['slope_db_per_db'], '{:.2f}')}" for row in rows))
            print(f"  sample {sample}: IIP2 {number(entry['iip2_dbm'])} dBm; " + "; ".join(cells))

    if summary["channel"]:
        print("\nchannel shape, gain in dB of each tone, 2 mV incident")
        print(f"{'lo GHz':>7} {'offset MHz':>10} {'I':>7} {'Q':>7} {'I+jQ':>7} {'image dBc':>10}")
        for lo, shape in summary["channel"].items():
            for offset, tone in shape["tones"].items():
                print(f"{lo / 1e9:7.3f} {offset / 1e6:10.1f} {tone['i_db']:7.2f} {tone['q_db']:7.2f} "
                      f"{tone['iq_db']:7.2f} {tone['image_dbc']:10.1f}")
            print(f"{'':7} {'spread':>10} {shape['spread_channel_db']:15.2f} {shape['spread_iq_db']:7.2f}   "
                  f"settled after {number(shape['settled_ns'], '{:.0f}')} ns")

    print("\nanalysis seconds of each run")
    for row in summary["seconds"]:
        print(f"  {row['group']:>17} {row['run']:<50} {number(row['seconds'], '{:.0f}')}")
    for failure in summary["failures"]:
        print(f"failed: {failure['group']} {failure['run']}: {failure['reason']}")


def plot_gain(compressed, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    levels = compressed["levels"]
    powers = [level["p_in_dbm"] for level in levels]
    for name, colour, label in (("gain_i_db", "tab:blue", "I"), ("gain_q_db", "tab:orange", "Q")):
        axis.plot(powers, [level[name] for level in levels], "o-", color=colour, markersize=3, label=label)
    small = compressed["small_signal_gain_db"]
    axis.axhline(small - COMPRESSION_DB, color="0.5", linestyle="--", linewidth=0.8, label="1 dB under small signal")
    if compressed["p1db_dbm"] is not None:
        axis.plot([compressed["p1db_dbm"]], [small - COMPRESSION_DB], "kx", markersize=8,
                  label=f"P1dB {compressed['p1db_dbm']:.1f} dBm")
    axis.set_xlabel("incident power (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_channel(shapes, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for lo, shape in shapes.items():
        offsets = [offset / 1e6 for offset in shape["tones"]]
        line, = axis.plot(offsets, [tone["channel_db"] for tone in shape["tones"].values()], "o-", markersize=3,
                          label=f"lo {lo / 1e9:g} GHz")
        axis.plot(offsets, [tone["iq_db"] for tone in shape["tones"].values()], ":", color=line.get_color())
    axis.set_xlabel("offset from the lo (MHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("lower of I and Q solid, I + jQ dotted", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def summarise(base, *more):
    commit_file = os.path.join(base, "commit")
    lines = open(commit_file).read().split("\n") if os.path.isfile(commit_file) else ["unknown"]
    commit, changed = lines[0].strip(), [line.strip() for line in lines[1:] if line.strip()]
    runs = find_runs(base)
    for folder in more:
        for group, found in find_runs(folder).items():
            runs[group] += found
    summary = {
        "commit": commit,
        "changed": changed,
        "compression": compression_summary(runs["compression"]),
        "compression_low": compression_summary(runs["compression_low"]),
        "two_tone": two_tone_summary(runs["two_tone"]),
        "two_tone_low": two_tone_summary(runs["two_tone_low"]),
        "two_tone_trtol": two_tone_summary(runs["two_tone_trtol"]),
        "trtol": trtol_summary(runs["two_tone"], runs["two_tone_trtol"]),
        "samples": samples_summary(runs["two_tone_samples"]) if runs["two_tone_samples"] else None,
        "channel": channel_summary(runs["channel"]),
        "seconds": [{"group": group, "run": run.name(), "seconds": run.seconds}
                    for group, found in runs.items() for run in found],
        "failures": [{"group": group, "run": run.name(), "reason": run.failure}
                     for group, found in runs.items() for run in found if run.failure],
    }
    summary["failures"] += [{"group": group, "run": "", "reason": f"no run folder of {group}"}
                            for group, found in runs.items() if not found]
    summary["cpu_seconds"] = sum(row["seconds"] or 0 for row in summary["seconds"])

    with open(os.path.join(base, "summary.json"), "w") as handle:
        json.dump(summary, handle, indent=1, default=float)
    if summary["compression"]:
        plot_gain(summary["compression"], os.path.join(base, "gain_level.png"))
    if summary["compression_low"]:
        plot_gain(summary["compression_low"], os.path.join(base, "gain_level_low.png"))
    if summary["channel"]:
        plot_channel(summary["channel"], os.path.join(base, "channel_shape.png"))
    print_summary(summary)
    return summary


def main(arguments):
    if len(arguments) == 1 and arguments[0] in RECORDS:
        kind = arguments[0]
        post({"compression": compression, "two_tone": two_tone, "channel": channel}[kind], RECORDS[kind])
    elif arguments and all(os.path.isdir(folder) for folder in arguments):
        summarise(*arguments)
    else:
        raise MeasurementError(f"usage: python3 -m olarx.linearity {'|'.join(RECORDS)}|FOLDER [MORE FOLDERS]")


if __name__ == "__main__":
    main_guard(lambda: main(sys.argv[1:]))
