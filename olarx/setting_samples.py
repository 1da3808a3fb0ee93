import glob
import os
import re
import sys

from olarx.waves import MeasurementError, main_guard

COLUMNS = [("offset_high_mv", "high, worse channel (mV)"), ("low_i_mv", "low, I (mV)"), ("low_q_mv", "low, Q (mV)"),
           ("offset_low_mv", "low, worse channel (mV)"), ("offset_return_mv", "high again, worse channel (mV)"),
           ("settling_low_ns", "settling into low (ns)"), ("settling_return_ns", "settling into high (ns)"),
           ("analysis_s", "analysis (s)")]


def sample_number(path):
    return int(re.search(r"_sample_(\d+)$", path).group(1))


def read_figures(folder):
    """A run's printed figures, or the reason that it has none."""
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        return None, "no post log, see run.log"
    figures, lines = {}, open(log).read().splitlines()
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    missing = [name for name, _ in COLUMNS if name not in figures]
    if missing:
        return None, lines[-1] if lines else "empty post log"
    return figures, None


def summary(folder):
    runs = sorted(glob.glob(os.path.join(folder, "spec", "setting", "*_sample_*")), key=sample_number)
    if not runs:
        raise MeasurementError(f"no sample runs of the setting bench under {folder}")

    lines = ["| sample | " + " | ".join(title for _, title in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    failed = 0
    for run in runs:
        figures, reason = read_figures(run)
        if figures is None:
            failed += 1
            lines.append(f"| {sample_number(run)} | failed: {reason} |" + " |" * (len(COLUMNS) - 1))
            continue
        lines.append(f"| {sample_number(run)} | " + " | ".join(f"{figures[name]:.3g}" for name, _ in COLUMNS) + " |")
    lines.append("")
    lines.append(f"{len(runs) - failed} of {len(runs)} samples gave figures.")

    with open(os.path.join(folder, "summary.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return failed


if __name__ == "__main__":
    main_guard(lambda: sys.exit(1 if summary(sys.argv[1]) else 0))
