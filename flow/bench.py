import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
RUN = "ihp-sg13g2/trim_logic/base"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def fail(message):
    print(f"flow bench: {message}")
    sys.exit(1)


def run(command, log, settings):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env={**os.environ, **settings},
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    errors = [line for line in text.splitlines() if re.match(r"(\[)?ERROR|Error", line)]
    if errors:
        fail(f"{command[0]} reported '{errors[0]}', see {log}")
    return text


# OpenSTA reports a slack of 1e30 where nothing is constrained, which must not pass as a figure.
def figure(text, name, log):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not found:
        fail(f"no {name} in {log}")
    try:
        value = float(found[-1])
    except ValueError:
        fail(f"{name} '{found[-1]}' in {log} is not a number")
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{name} {value} in {log}: no constrained path")
    return value


def main(work, logs):
    results = Path(work).resolve() / "results" / RUN
    route_log = Path(work).resolve() / "logs" / RUN / "5_2_route.log"
    logs = Path(logs).resolve()
    logs.mkdir(parents=True, exist_ok=True)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {name} in {results}")

    if not route_log.is_file():
        fail(f"no detailed routing log {route_log}")
    routing = re.findall(r"Number of violations = (\d+)", route_log.read_text())
    if not routing:
        fail(f"no violation count in {route_log}")

    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "flow/routed.tcl"],
               logs / "routed.log", {"ROUTED_DATABASE": str(results / "6_final.odb")})
    antenna = figure(text, "antenna_nets", logs / "routed.log")
    unrouted = figure(text, "unrouted_nets", logs / "routed.log")

    setup = {}
    hold = {}
    for corner, liberty in CORNERS.items():
        log = logs / f"timing_{corner}.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", "flow/timing.tcl"], log, {
            "TIMING_LIBERTY": str(LIBERTY / liberty),
            "TIMING_NETLIST": str(results / "6_final.v"),
            "TIMING_SPEF": str(results / "6_final.spef"),
            "TIMING_SDC": str(ROOT / "flow/constraint.sdc"),
        })
        setup[corner] = figure(text, "setup_slack_ns", log)
        hold[corner] = figure(text, "hold_slack_ns", log)
        print(f"{corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")

    print(f"routing violations {routing[-1]}, antenna nets {antenna:.0f}, unrouted nets {unrouted:.0f}")
    print(f"violations = {int(routing[-1]) + int(antenna) + int(unrouted)}")
    print(f"setup_slack_ns = {min(setup.values()):.3f}")
    print(f"hold_slack_ns = {min(hold.values()):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 flow/bench.py FLOW_WORK_FOLDER LOG_FOLDER")
    main(sys.argv[1], sys.argv[2])
