#!/usr/bin/env python3
# ==============================================================================
# counter_flow.py  Stock OpenROAD flow of the test-mode counter
# ==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
JOBS    = "2"

# ------------------------------------------------------------------------------
# Sign-off timing of the routed block, one scene a corner
# ------------------------------------------------------------------------------

STA = """
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "sta $corner setup [sta::worst_slack_scene $scene max]"
  puts "sta $corner hold [sta::worst_slack_scene $scene min]"
}
puts "sta slew [sta::max_slew_violation_count]"
puts "sta capacitance [sta::max_capacitance_violation_count]"
report_check_types -max_slew -max_capacitance -violators
"""


class FlowError(Exception):
    pass


def run(command, log, environment):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def flow_variables(make, environment, names):
    printed = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True,
                             text=True, env=environment)
    if printed.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {printed.stderr.strip()}")
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", printed.stdout))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow left {', '.join(missing)} empty")
    return found


def route_metric(report, key):
    report = Path(report)
    if not report.is_file():
        raise FlowError(f"no routing report {report}")
    metrics = json.loads(report.read_text())
    if key not in metrics:
        raise FlowError(f"{report} has no {key}")
    return int(metrics[key])


def sta_figures(text):
    figures = {}
    for name, value in re.findall(r"(?m)^sta (\w+(?: \w+)?) (\S+)$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"timing report gives {name} as {value}") from None
    wanted = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")]
    wanted += ["slew", "capacitance"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    unconstrained = [name for name in wanted[:-2] if abs(figures[name]) > 1e-3]
    if unconstrained:
        raise FlowError(f"no constrained path for {', '.join(unconstrained)}")
    return figures


def worst(figures, check):
    return min(figures[f"{corner} {check}"] for corner in CORNERS)


def main() -> int:
    output = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("counter_flow: FLOW_HOME holds no stock flow", file=sys.stderr)
        return 1

    work = output / "flow"
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=JOBS, COUNTER_ROOT=str(ROOT))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"COUNTER_ROOT={ROOT}", f"NUM_CORES={JOBS}"]

    try:
        run(make + ["finish"], output / "flow.log", environment)
        found = flow_variables(make, environment, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not Path(found["RESULTS_DIR"], name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        script = output / "counter_sta.tcl"
        script.write_text(STA)
        timing = dict(environment, **{name: found[name] for name in ("RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")})
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], output / "sta.log", timing)
        figures = sta_figures((output / "sta.log").read_text())

        route = Path(found["LOG_DIR"]) / "5_2_route.json"
        drc = route_metric(route, "detailedroute__route__drc_errors")
        antenna = route_metric(route, "detailedroute__antenna__violating__nets")
    except (FlowError, OSError, ValueError) as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1

    setup = worst(figures, "setup")
    hold = worst(figures, "hold")
    for corner in CORNERS:
        print(f"{corner}: setup {figures[corner + ' setup'] * 1e9:.3f} ns, hold {figures[corner + ' hold'] * 1e9:.3f} ns")
    print(f"routing: {drc} DRC errors, {antenna} antenna nets; "
          f"{int(figures['slew'])} slew and {int(figures['capacitance'])} capacitance violations")
    print(f"setup_slack_ns = {setup * 1e9:.3f}")
    print(f"hold_slack_ns = {hold * 1e9:.3f}")
    print(f"violations = {drc + antenna + int(figures['slew']) + int(figures['capacitance'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
