# ==============================================================================
# bench.py  Whole-VCO runs for the command benches
# ==============================================================================
"""Decks built from benches/vco.sp, ngspice runs and the tuning search.

A command bench gets the corner's model header and the cells' netlist from
signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and works in $SIGNOFF_DIR. The
stimulus, loads and saved nodes are those of the vco deck, so every bench sees
the same circuit around the IP.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from . import model, waveform
from .waveform import WaveformError

ROOT     = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "vco.sp"
TYPICAL  = ROOT / "model" / "qvco_model_tt.svh"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

ITUNE_MIN  = 15e-6
ITUNE_MAX  = 260e-6
TOLERANCE  = 0.003
MAX_TRIALS = 8


class BenchError(Exception):
    """A run or a search that gave no usable result."""


@dataclass
class Corner:
    header:  Path
    netlist: Path
    folder:  Path
    vdd:     float

    @classmethod
    def from_environment(cls) -> "Corner":
        try:
            return cls(Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]),
                       float(os.environ["SIGNOFF_VDD"]))
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from error


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_text(corner: Corner, itune: float, tstop: float,
              vdd: float | None = None, template: Path = TEMPLATE) -> str:
    """The vco deck at one tuning current, run length and supply.

    The template's itune and tstop parameters are replaced, its cell includes
    are made absolute, and the corner's header and netlist come first. A
    supply other than the corner's replaces {vdd} in every source.
    """
    lines = template.read_text().splitlines()
    body = []
    found = set()
    for line in lines[1:]:
        if re.match(r"^\.param\s+itune\s*=", line):
            line = f".param itune = {itune:.6e}"
            found.add("itune")
        elif re.match(r"^\.param\s+tstop\s*=", line):
            line = f".param tstop = {tstop:.6e}"
            found.add("tstop")
        elif line.startswith(".include cells/"):
            line = f".include {ROOT / line.split(None, 1)[1]}"
        body.append(line)
    if found != {"itune", "tstop"}:
        raise BenchError(f"{template} lacks the itune or tstop parameter")

    supply = []
    if vdd is not None:
        supply = [f".param vsupply = {vdd:.4f}"]
        body = [line.replace("{vdd}", "{vsupply}") for line in body]
    return "\n".join([lines[0], f".include {corner.header}",
                      f".include {corner.netlist}", *supply, *body]) + "\n"


def simulate(folder: Path, deck: str) -> str:
    """Run one deck with ngspice in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode})")
    text = (folder / "run.log").read_text(errors="replace")
    if re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice reported an error in {folder}")
    return text


def run(corner: Corner, name: str, itune: float, tstop: float,
        vdd: float | None = None) -> dict:
    """Simulate one vco deck in its own folder and return its waveform table."""
    folder = corner.folder / name
    simulate(folder, deck_text(corner, itune, tstop, vdd))
    try:
        return waveform.read_table(folder / "waves.txt")
    except (WaveformError, OSError) as error:
        raise BenchError(f"no waveform from {folder}: {error}") from error


# ------------------------------------------------------------------------------
# Tuning search
# ------------------------------------------------------------------------------

def search(frequency_of: Callable[[float], float], target_ghz: float,
           start: float = 100e-6) -> tuple[float, float, int]:
    """Tuning current that gives target_ghz, within TOLERANCE.

    Each step fits f = k * itune^a through the last two points (a = 0.8 for
    the first step) and solves for the target, clamped to the tuning range.
    Returns (itune, frequency, trials). Raises BenchError when MAX_TRIALS
    runs do not converge or the target lies outside the range.
    """
    points = []
    itune = start
    for trial in range(1, MAX_TRIALS + 1):
        frequency = frequency_of(itune)
        if not frequency > 0:
            raise BenchError(f"no oscillation at {itune * 1e6:.1f} uA")
        points.append((itune, frequency))
        if abs(frequency / target_ghz - 1) <= TOLERANCE:
            return itune, frequency, trial

        exponent = 0.8
        if len(points) >= 2:
            (i0, f0), (i1, f1) = points[-2], points[-1]
            if i0 != i1 and f0 != f1:
                exponent = math.log(f1 / f0) / math.log(i1 / i0)
            if not 0.2 < exponent < 2.0:
                exponent = 0.8
        wanted = itune * (target_ghz / frequency) ** (1 / exponent)
        clamped = min(max(wanted, ITUNE_MIN), ITUNE_MAX)
        if clamped == itune:
            raise BenchError(f"{target_ghz} GHz lies outside the tuning range "
                             f"({frequency:.3f} GHz at {itune * 1e6:.1f} uA)")
        itune = clamped
    raise BenchError(f"no convergence on {target_ghz} GHz in {MAX_TRIALS} runs")


def start_current(target_ghz: float, header: Path = TYPICAL) -> float:
    """The tuning current at which the committed typical model gives target_ghz.

    Only a first guess for the search, which then runs on transistors: at tt
    it saves one or two runs, at the other corners it is off by their spread.
    """
    try:
        parameters = model.read_header(header)
        low, high = ITUNE_MIN, ITUNE_MAX
        if not parameters.frequency(low) < target_ghz * 1e9 < parameters.frequency(high):
            return 100e-6
        for _ in range(40):
            middle = math.sqrt(low * high)
            if parameters.frequency(middle) < target_ghz * 1e9:
                low = middle
            else:
                high = middle
    except model.ModelError as error:
        raise BenchError(f"no start current from the typical model: {error}") from error
    return math.sqrt(low * high)


def search_run(corner: Corner, target_ghz: float, tstop: float,
               start: float | None = None) -> tuple[float, float, int, dict]:
    """search() on whole-VCO runs of tstop, from the typical model's current
    unless a start is given; also returns the converged table."""
    tables = {}
    if start is None:
        start = start_current(target_ghz)

    def frequency_of(itune):
        table = run(corner, f"itune_{itune * 1e6:.2f}u", itune, tstop)
        tables[itune] = table
        return waveform.frequency_ghz(table, corner.vdd)

    itune, frequency, trials = search(frequency_of, target_ghz, start)
    return itune, frequency, trials, tables[itune]


def power_mw(table: dict, vdd: float, cycles: int = 8) -> float:
    """Mean power drawn from the IP's supply over the last whole ck0 cycles."""
    time = waveform.column(table, "time")
    current = waveform.column(table, "i(vdd)")
    rises = waveform.crossings(time, waveform.column(table, "v(ck0)"), vdd / 2)
    if len(rises) < cycles + 1:
        raise WaveformError(f"ck0 has {len(rises) - 1} whole cycles, "
                            f"{cycles} needed for power")
    start, stop = rises[-cycles - 1], rises[-1]
    mean = waveform.cycle_means(time, current, np.array([start]), np.array([stop]))[0]
    return -1e3 * vdd * float(mean)
