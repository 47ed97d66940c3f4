# ==============================================================================
# mismatch.py  Statistics of the 1 GHz mismatch samples
# ==============================================================================

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import WaveformError

QUADRATURE_MAX = 5.0
DUTY_RANGE     = (45.0, 55.0)
PHASES         = ("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")
SPACINGS       = ("ck0 to ck90", "ck90 to ck180", "ck180 to ck270", "ck270 to ck0")
RING_CELLS     = (("v(xdut.o0p)", "v(xdut.o0n)"), ("v(xdut.o2p)", "v(xdut.o2n)"))
FIGURE         = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def converged_run(folder: Path, itune_ua: float) -> Path:
    """The run folder of the search's last current.

    The folders carry the current to 0.01 uA and the log to 0.001 uA, so
    rounding the logged value again can miss by one digit. The nearest
    folder within 0.01 uA is taken instead.
    """
    runs = {}
    for run in folder.glob("itune_*u"):
        try:
            runs[run] = abs(float(run.name[6:-1]) - itune_ua)
        except ValueError:
            continue
    if not runs or min(runs.values()) > 0.01:
        raise WaveformError(f"{folder.name}: no run folder for itune {itune_ua:.3f} uA")
    return min(runs, key=runs.get)


def printed_figures(log: Path) -> dict[str, list[float]]:
    """Every 'name = number' line of a command bench's log, in order."""
    figures: dict[str, list[float]] = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def mean_spacings_deg(rises: list[np.ndarray], cycles: int,
                      reference: str, follower: str) -> np.ndarray:
    """Mean adjacent spacings of four rising-edge lists over the last cycles
    of the first, which is named reference; follower names the others."""
    if len(rises[0]) < cycles + 1:
        raise WaveformError(f"{reference} has too few cycles")
    spacings = waveform.phase_spacings_deg(rises, rises[0][-cycles - 1:-1], rises[0][-cycles:])
    if np.any(np.isnan(spacings)):
        raise WaveformError(f"{follower} is missing after a {reference} rise")
    return spacings.mean(axis=0)


def ring_spacings_deg(table: dict, cycles: int = 8) -> np.ndarray:
    """Mean spacings of the ring's own crossings behind the four phases.

    ck0 and ck180 come from cell 0, ck90 and ck270 from cell 2, so the
    ring's phases are the rising and falling zero crossings of those cells'
    differential outputs, taken over the last cycles of cell 0.
    """
    time = waveform.column(table, "time")
    differential = [waveform.column(table, positive) - waveform.column(table, negative)
                    for positive, negative in RING_CELLS]
    rises = [waveform.crossings(time, differential[0], 0.0),
             waveform.crossings(time, differential[1], 0.0),
             waveform.crossings(time, -differential[0], 0.0),
             waveform.crossings(time, -differential[1], 0.0)]
    return mean_spacings_deg(rises, cycles, "ring cell 0", "a ring crossing")


def read_sample(folder: Path, vdd: float, cycles: int = 8) -> dict:
    """Figures and mean adjacent-phase spacings of one sample's run.

    The command log must hold itune_ua, quadrature_error_deg and four
    duty_pct lines. The spacings are taken from the converged run, the one
    whose folder is named by itune_ua, over its last cycles of ck0, and so
    are the ring's own spacings behind them.
    """
    figures = printed_figures(folder / "command.log")
    for name, count in (("itune_ua", 1), ("quadrature_error_deg", 1), ("duty_pct", 4)):
        if len(figures.get(name, [])) != count:
            raise WaveformError(f"{folder.name}: {name} printed "
                                f"{len(figures.get(name, []))} times, {count} expected")

    table = waveform.read_table(converged_run(folder, figures["itune_ua"][0]) / "waves.txt")
    time = waveform.column(table, "time")
    rises = [waveform.crossings(time, waveform.column(table, name),
                                waveform.MID_FRACTION * vdd) for name in PHASES]
    try:
        spacing = mean_spacings_deg(rises, cycles, "ck0", "a phase's rise")
        ring = ring_spacings_deg(table, cycles)
    except WaveformError as error:
        raise WaveformError(f"{folder.name}: {error}") from None
    return {"quadrature": figures["quadrature_error_deg"][0],
            "duty": figures["duty_pct"],
            "spacing": spacing,
            "ring": ring}


def summary(samples: list[dict]) -> list[str]:
    """Lines of mean, standard deviation, worst and count within the limits."""
    quadrature = np.array([sample["quadrature"] for sample in samples])
    duty = np.array([sample["duty"] for sample in samples])
    spacing = np.array([sample["spacing"] for sample in samples])
    duty_ok = np.all((duty >= DUTY_RANGE[0]) & (duty <= DUTY_RANGE[1]), axis=1)
    duty_worst = duty.flat[np.argmax(np.abs(duty - 50.0))]

    lines = [f"samples                  {len(samples)}",
             f"quadrature error (deg)   mean {quadrature.mean():6.2f}  "
             f"sigma {quadrature.std(ddof=1):5.2f}  worst {quadrature.max():6.2f}  "
             f"within {QUADRATURE_MAX:g}: {np.count_nonzero(quadrature <= QUADRATURE_MAX)}",
             f"duty (%)                 mean {duty.mean():6.2f}  "
             f"sigma {duty.std(ddof=1):5.2f}  worst {duty_worst:6.2f}  "
             f"within {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g}: {np.count_nonzero(duty_ok)}"]
    for name, values in zip(SPACINGS, spacing.T):
        lines.append(f"spacing {name:<16} mean {values.mean():6.2f}  "
                     f"sigma {values.std(ddof=1):5.2f}")

    # split: the ring's own spacings, and what the converters add to them
    ring = np.array([sample["ring"] for sample in samples])
    for label, part in (("ring", ring), ("converter", spacing - ring)):
        for name, values in zip(SPACINGS, part.T):
            lines.append(f"{label} {name:<{23 - len(label)}} mean {values.mean():6.2f}  "
                         f"sigma {values.std(ddof=1):5.2f}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.mismatch")
    parser.add_argument("folder", type=Path, help="the vco_1ghz bench folder of a run")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)

    folders = sorted(arguments.folder.glob("*_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    samples, failed = [], []
    for folder in folders:
        try:
            samples.append(read_sample(folder, arguments.vdd))
        except (WaveformError, OSError) as error:
            failed.append(f"{folder.name}: {error}")
    if len(samples) < 2:
        print(f"mismatch: {len(samples)} usable samples in {arguments.folder}",
              file=sys.stderr)
        return 1

    print("\n".join(summary(samples)))
    for line in failed:
        print(f"mismatch: failed sample, {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
