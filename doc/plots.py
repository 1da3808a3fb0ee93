"""Draw the datasheet's curves from the folders of a signoff run."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from olarx.sparam import read_ac_table, two_port  # noqa: E402
from olarx.receive import receive  # noqa: E402
from olarx.waves import deck_parameters, read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "k", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


def wake_plot(record, target):
    table = read_table(record)
    time = table["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for channel, colour in (("i", "tab:blue"), ("q", "tab:orange")):
        output = (table[f"{channel}p"] - table[f"{channel}n"]) * 1e3
        upper.plot(time, output, colour, linewidth=0.8, label=f"{channel.upper()} output")
    upper.axhspan(-12, 12, color="0.9")
    upper.set_ylim(-100, 100)
    upper.set_ylabel("differential output (mV)")
    upper.legend(loc="upper right", fontsize=8)
    lower.plot(time, table["strobe"], "0.5", linewidth=0.5, label="strobe")
    lower.plot(time, table["ready"], "k", linewidth=1.0, label="ready")
    lower.set_ylabel("V")
    lower.set_xlabel("time after the start of the run (us)")
    lower.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def chain_plot(record, target):
    table = read_table(record)
    time = table["time"] * 1e6
    inside = time >= 1.95
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for channel, colour in (("i", "tab:blue"), ("q", "tab:orange")):
        output = (table[f"{channel}p"] - table[f"{channel}n"]) * 1e3
        axis.plot(time[inside], output[inside], colour, linewidth=0.6, label=f"{channel.upper()} output")
    axis.axvspan(2.1, 2.3, color="0.92")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential output (mV)")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def front_end_plot(run, target):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for corner in CORNERS:
        folder = run / "sparam" / corner
        tables = [read_ac_table(folder / name) for name in ("sparam_port1.txt", "sparam_port2.txt")]
        network = two_port(*tables)
        network.se2gmm(p=1)
        frequency = network.frequency.f / 1e9
        upper.plot(frequency, 20 * np.log10(np.abs(network.s[:, 0, 0])), COLOURS[corner], linewidth=1.0,
                   label=corner)
        noise = read_table(run / "noise" / corner / "noise.txt", "frequency")
        lower.plot(noise["frequency"] / 1e9, noise["figure_db"], COLOURS[corner], linewidth=1.0, label=corner)
    for axis in (upper, lower):
        axis.axvspan(5.15, 5.35, color="0.92")
    upper.axhline(-8, color="0.5", linewidth=0.8, linestyle="--")
    upper.set_ylabel("S11, differential (dB)")
    upper.legend(loc="lower left", fontsize=8, ncol=2)
    lower.axhline(5, color="0.5", linewidth=0.8, linestyle="--")
    lower.set_ylabel("LNA noise figure (dB)")
    lower.set_xlabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(target)


def model_gain_plot(run, target):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for corner in CORNERS:
        record = json.load(open(run / "model" / corner / "model.json"))
        left.plot(np.array(record["frequency_hz"]) / 1e9, record["gain_db"], COLOURS[corner], linewidth=1.0,
                  label=corner)
        right.semilogx(np.array(record["intermediate_hz"]) / 1e6, record["response_db"], COLOURS[corner],
                       linewidth=1.0, label=corner)
    left.axvspan(5.15, 5.35, color="0.92")
    left.set_xlabel("tone, 5 MHz above the LO (GHz)")
    left.set_ylabel("conversion gain (dB)")
    left.legend(loc="lower center", fontsize=8, ncol=2)
    right.set_xlabel("intermediate frequency (MHz)")
    right.set_ylabel("conversion gain at 5.2 GHz (dB)")
    right.set_ylim(0, 35)
    for axis in (left, right):
        axis.axhline(20, color="0.5", linewidth=0.8, linestyle="--")
    figure.tight_layout()
    figure.savefig(target)


def residual_plot(run, target):
    record = json.load(open(run / "model" / "tt" / "model.json"))
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    bins = np.arange(-14, 14.5, 0.5)
    axis.hist(record["before_mv"], bins=bins, color="0.75", label="before trim")
    axis.hist(record["residual_mv"], bins=bins, histtype="step", color="k", label="after trim")
    for edge in (-12, 12):
        axis.axvline(edge, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("differential output offset (mV)")
    axis.set_ylabel(f"draws of {len(record['residual_mv'])}")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def receive_plot(run, target, samples=16):
    """Each sample's mean output parked and while receiving, both channels, against the model's spread."""
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for sample in range(1, samples + 1):
        folder = run / "receive" / f"tt_sample_{sample}"
        values = deck_parameters(folder / "run.sp")
        figures = receive(read_table(folder / "receive.txt"), values)
        for channel, marker in (("i", "o"), ("q", "s")):
            axis.plot([sample - 0.15, sample + 0.15],
                      [figures[f"parked_{channel}_mv"], figures[f"offset_{channel}_mv"]], "0.6", linewidth=0.8)
            axis.plot(sample + 0.15, figures[f"offset_{channel}_mv"], marker, color="k", markersize=4,
                      label=f"{channel.upper()} receiving" if sample == 1 else None)
            axis.plot(sample - 0.15, figures[f"parked_{channel}_mv"], marker, color="0.6", markersize=3,
                      label=f"{channel.upper()} parked" if sample == 1 else None)
    record = json.load(open(run / "model_receiving" / "tt" / "model.json"))
    sigma = max(np.std(np.asarray(record["receive_mv"]), axis=0))
    axis.axhspan(-3 * sigma, 3 * sigma, color="0.92", label="model, 3 sigma")
    for edge in (-12, 12):
        axis.axhline(edge, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("mismatch sample at tt")
    axis.set_ylabel("mean differential output (mV)")
    axis.set_ylim(-14, 14)
    axis.legend(loc="lower left", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/olarx/spec")
    wake_plot(run / "wake" / "tt" / "wake.txt", "doc/wake_tt.png")
    chain_plot(run / "chain" / "tt" / "chain.txt", "doc/chain_tt.png")
    front_end_plot(run, "doc/front_end.png")
    model_gain_plot(run, "doc/model_gain.png")
    residual_plot(run, "doc/residual_model.png")
    receive_plot(run, "doc/receive_tt.png")
