# ==============================================================================
# main_job.py  Figures of one whole-VCO run as a single block
# ==============================================================================

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from measure import bench, vco_figures, waveform
from measure.waveform import WaveformError

RING    = ",".join(f"v(xdut.o{cell}{side})" for cell in range(4) for side in "pn")
FIGURES = ("freq", "divide_ratio", "startup", "duty", "quadrature")


def parse_arguments(argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.main_job",
        description="Print the figures of one vco bench run left by signoff sim.")
    parser.add_argument("bench", type=Path,
                        help="the vco bench's folder, holding one run of the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--itune", required=True, help="as given to signoff sim")
    return parser.parse_args(argv)


def run_folder(bench_folder: Path, corner: str) -> Path:
    """The one run of the corner in the bench's folder.

    signoff names a run after the corner and the tuning current in its own
    number form (tt_itune_0.00015 for 150u or 1.5e-4), so the folder is found
    by the corner alone.
    """
    runs = sorted(path for path in bench_folder.glob(f"{corner}_*") if path.is_dir())
    if len(runs) != 1:
        found = ", ".join(path.name for path in runs) or "none"
        raise FileNotFoundError(f"{len(runs)} runs of {corner} in {bench_folder} ({found})")
    return runs[0]


def main(argv=None) -> int:
    arguments = parse_arguments(argv)
    try:
        folder = run_folder(arguments.bench, arguments.corner)
    except FileNotFoundError as error:
        print(f"main_job: {error}", file=sys.stderr)
        return 1

    # simulation
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        print(f"main_job: no run in {folder}: {error.strerror}", file=sys.stderr)
        return 1
    if re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        print(f"main_job: ngspice reported an error, see {folder / 'run.log'}",
              file=sys.stderr)
        return 1

    # figures
    supply = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", deck, re.MULTILINE)
    if not supply:
        print("main_job: run.sp sets no supply", file=sys.stderr)
        return 1
    vdd = float(supply.group(1))
    values = {}
    try:
        table = waveform.read_table(folder / "waves.txt")
        options = vco_figures.parse_arguments(
            ["--table", str(folder / "waves.txt"), "--vdd", str(vdd),
             "--ring", RING, "--figures", ",".join(FIGURES)])
        run = vco_figures.Run(table, options)
        for figure in FIGURES:
            for name, value, _ in vco_figures.MEASURES[figure](run):
                values.setdefault(name, []).append(value)
        power = bench.power_mw(table, vdd)
    except WaveformError as error:
        print(f"main_job: {error}", file=sys.stderr)
        return 1

    # block
    print(f"qvco at {arguments.corner}, {vdd:.2f} V, itune {arguments.itune} "
          f"(extracted core, other blocks schematic, signoff sim)")
    print(f"  frequency         {values['freq_ghz'][0]:8.4f} GHz")
    for phase, duty in zip(vco_figures.PHASES, values["duty_pct"]):
        print(f"  duty {phase:<12} {duty:8.2f} %")
    print(f"  quadrature error  {values['quadrature_error_deg'][0]:8.2f} deg")
    print(f"  divide ratio      {values['divide_ratio'][0]:8.2f}")
    print(f"  start-up          {values['startup_ns'][0]:8.2f} ns")
    print(f"  power             {power:8.3f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
