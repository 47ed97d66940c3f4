#!/usr/bin/env python3
# ==============================================================================
# counter_sim.py  Icarus runs of the counter's testbenches
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Testbenches, their sources and the figures each must print
# ------------------------------------------------------------------------------

BENCHES = {
    "counter_tb": {
        "sources": ["tests/counter_tb.sv", "rtl/qvco_counter.sv", "model/qvco_model.sv"],
        "figures": ["failures", "count_error"],
    },
    "counter_reset": {
        "sources": ["tests/counter_reset.sv", "rtl/qvco_counter.sv"],
        "figures": ["unknown_outputs"],
    },
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: counter_sim.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = sys.argv[1]
    bench = BENCHES[name]
    output = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "counter")).resolve()
    output.mkdir(parents=True, exist_ok=True)
    image = output / f"{name}.vvp"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", name, "-o", str(image)]
        + [str(ROOT / source) for source in bench["sources"]],
        capture_output=True, text=True)
    (output / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        print(f"{name}: iverilog exited with {compiled.returncode}", file=sys.stderr)
        return 1

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=output)
    (output / f"{name}.log").write_text(simulated.stdout + simulated.stderr)
    sys.stdout.write(simulated.stdout)
    sys.stderr.write(simulated.stderr)
    if simulated.returncode != 0:
        print(f"{name}: vvp exited with {simulated.returncode}", file=sys.stderr)
        return 1

    printed = {}
    for line in simulated.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            printed.setdefault(found[1], []).append(found[2])
    missing = [figure for figure in bench["figures"] if len(printed.get(figure, [])) != 1]
    if missing:
        print(f"{name}: {', '.join(missing)} not printed exactly once", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
