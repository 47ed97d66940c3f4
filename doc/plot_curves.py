#!/usr/bin/env python3
# ==============================================================================
# plot_curves.py  Datasheet curves from one sign-off run
# ==============================================================================

import argparse
import sys
from dataclasses import fields
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model, waveform  # noqa: E402
from measure.mismatch import converged_run, printed_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
VDD     = {"tt": 1.80, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}
PHASES  = ("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")
RING    = [f"v(xdut.o{stage}{side})" for stage in range(4) for side in "pn"]
SIZE    = (6.0, 3.6)
DPI     = 110


def save(figure, name: str) -> None:
    path = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# ------------------------------------------------------------------------------
# Tuning curve: transistors at the compared currents, the model between them
# ------------------------------------------------------------------------------

def fitted_set(values: dict) -> model.Parameters:
    """The model's parameter set as model_fit printed it."""
    return model.Parameters(**{field.name: values[field.name.lower()][0]
                               for field in fields(model.Parameters)})


def plot_tuning(run: Path) -> None:
    figure, axes = plt.subplots(figsize=SIZE)
    currents = np.linspace(15e-6, 210e-6, 120)
    for corner in CORNERS:
        values = printed_figures(run / "model_fit" / corner / "command.log")
        parameters = fitted_set(values)
        curve = [parameters.frequency(current) for current in currents]
        line, = axes.plot(1e6 * currents, 1e-9 * np.array(curve), lw=1.2, label=corner)
        points = [(current, values[f"transistor_ghz_{current}u"][0])
                  for current in (20, 110, 200)]
        axes.plot([p[0] for p in points], [p[1] for p in points], "o",
                  color=line.get_color(), ms=4)
    axes.axhline(1.0, color="k", lw=0.6, ls=":")
    axes.axhline(0.5, color="k", lw=0.6, ls=":")
    axes.set_xlabel("tuning current (uA)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning: extracted core (points), model (lines)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, "qvco_tuning.png")


# ------------------------------------------------------------------------------
# Four phases at 1 GHz, typical
# ------------------------------------------------------------------------------

def plot_phases(run: Path) -> None:
    folder = run / "vco_1ghz" / "tt"
    itune_ua = printed_figures(folder / "command.log")["itune_ua"][0]
    table = waveform.read_table(converged_run(folder, itune_ua) / "waves.txt")
    time = waveform.column(table, "time")
    window = time > time[-1] - 3e-9
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, name in enumerate(PHASES):
        axes.plot(1e9 * time[window], waveform.column(table, name)[window]
                  + 2.2 * (3 - offset), lw=1.0, label=name[2:-1])
    axes.set_yticks([2.2 * (3 - k) + 0.9 for k in range(4)],
                    [name[2:-1] for name in PHASES])
    axes.set_xlabel("time (ns)")
    axes.set_title(f"Phases at 1 GHz, tt, itune {itune_ua:.1f} uA, extracted core",
                   fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, "qvco_phases.png")


# ------------------------------------------------------------------------------
# Start-up from enable with the ring common mode
# ------------------------------------------------------------------------------

def plot_startup(run: Path) -> None:
    table = waveform.read_table(run / "vco" / "tt_itune_2e-05" / "waves.txt")
    time = waveform.column(table, "time")
    window = time < 45e-9
    ring = np.array([waveform.column(table, name) for name in RING])
    common = ring.mean(axis=0)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    top.plot(1e9 * time[window], waveform.column(table, "v(en)")[window], "k", lw=0.8,
             label="en")
    for name in PHASES[:2]:
        top.plot(1e9 * time[window], waveform.column(table, name)[window], lw=0.9,
                 label=name[2:-1])
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="right")
    for name in RING[:2]:
        bottom.plot(1e9 * time[window], waveform.column(table, name)[window], lw=0.7,
                    label=name[7:-1])
    bottom.plot(1e9 * time[window], common[window], "k", lw=1.2, label="ring mean")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, loc="right")
    top.set_title("Start-up from enable, tt, 20 uA, extracted core", fontsize=9)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, "qvco_startup.png")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run")
    arguments = parser.parse_args()
    try:
        plot_tuning(arguments.run)
        plot_phases(arguments.run)
        plot_startup(arguments.run)
    except (OSError, KeyError, IndexError, model.ModelError, waveform.WaveformError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
