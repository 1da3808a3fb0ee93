"""Draw the README's curves from the folders of a signoff run."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from olarx.waves import read_table  # noqa: E402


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


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/olarx/spec")
    wake_plot(run / "wake" / "tt" / "wake.txt", "doc/wake_tt.png")
    chain_plot(run / "chain" / "tt" / "chain.txt", "doc/chain_tt.png")
