# ==============================================================================
# vco_figures.py  Print the VCO bench figures from one ngspice table
# ==============================================================================

from __future__ import annotations

import argparse
import sys

import numpy as np

from measure import waveform
from measure.waveform import InputError, WaveformError

FIGURES = ("freq", "divide_ratio", "startup", "duty", "quadrature", "low_level")
PHASES  = ("ck0", "ck90", "ck180", "ck270")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _positive(text: str) -> float:
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def _cycles(text: str) -> int:
    value = int(text)
    if value < waveform.MIN_PERIODS:
        raise argparse.ArgumentTypeError(
            f"at least {waveform.MIN_PERIODS} cycles are needed")
    return value


def _figures(text: str) -> list[str]:
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in FIGURES]
    if unknown or not names:
        raise argparse.ArgumentTypeError(
            f"figures are taken from {', '.join(FIGURES)}")
    return list(dict.fromkeys(names))


def _ring(text: str) -> list[str]:
    names = [name.strip() for name in text.split(",")]
    if len(names) != 8 or not all(names):
        raise argparse.ArgumentTypeError(
            "the ring takes 8 comma-separated nodes, p and n of cells 0 to 3")
    return names


def parse_arguments(argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.vco_figures",
        description="Print VCO figures, one 'name = number' line each, "
                    "from an ngspice wrdata table.")
    parser.add_argument("--table", required=True, help="wrdata table file")
    parser.add_argument("--vdd", type=_positive, required=True, help="supply in V")
    parser.add_argument("--cycles", type=_cycles, default=8,
                        help="last periods measured (default 8)")
    for phase in PHASES:
        parser.add_argument(f"--{phase}", default=f"v({phase})")
    parser.add_argument("--ckdiv", default="v(ckdiv)")
    parser.add_argument("--en", default="v(en)")
    parser.add_argument("--vbp", default="v(itune)",
                        help="the designed low level of the ring nodes")
    parser.add_argument("--ring", type=_ring,
                        help="ring nodes a0p,a0n,a1p,...,a3n for the common-mode check")
    parser.add_argument("--cm-band-mv", type=_positive,
                        default=waveform.CM_BAND_LIMIT_MV)
    parser.add_argument("--cm-agree-mv", type=_positive,
                        default=waveform.CM_AGREE_LIMIT_MV)
    parser.add_argument("--figures", type=_figures, required=True,
                        help=",".join(FIGURES))
    return parser.parse_args(argv)


def _report(figure: str, message: str) -> None:
    # Every 'name = number' line is read as a figure, so no diagnostic may
    # carry an equals sign, even one copied from a garbled table.
    text = f"vco_figures: {figure}: {message}".replace("=", ":")
    print(text, file=sys.stderr)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _phases(table, arguments):
    return [waveform.column(table, getattr(arguments, phase)) for phase in PHASES]


def _freq(table, time, arguments):
    ck0 = waveform.column(table, arguments.ck0)
    hertz = waveform.frequency_hz(time, ck0, arguments.vdd, arguments.cycles, "ck0")
    yield "freq_ghz", 1e-9 * hertz, 4


def _divide_ratio(table, time, arguments):
    ck0 = waveform.column(table, arguments.ck0)
    ckdiv = waveform.column(table, arguments.ckdiv)

    # A ring that never runs divides nothing: the ratio reads 0 so that the
    # function row fails on a figure rather than on a missing one.
    if len(waveform.crossings(time, ck0, waveform.MID_FRACTION * arguments.vdd)) < 2:
        _report("divide_ratio", "ck0 does not oscillate, the ratio reads 0")
        yield "divide_ratio", 0.0, 4
        return
    yield "divide_ratio", waveform.divide_ratio(
        time, ck0, ckdiv, arguments.vdd, arguments.cycles), 4


def _startup(table, time, arguments):
    enable = waveform.column(table, arguments.en)
    phases = _phases(table, arguments)
    ring = None
    if arguments.ring:
        ring = [waveform.column(table, name) for name in arguments.ring]
    else:
        _report("startup", "no ring nodes given, common-mode check skipped")

    result = waveform.startup(time, enable, phases, arguments.vdd, ring,
                              arguments.cm_band_mv, arguments.cm_agree_mv)
    if ring is not None:
        yield "cm_band_mv", result.cm_band_mv, 2
        yield "cm_spread_mv", result.cm_spread_mv, 2
    yield "startup_ns", result.startup_ns, 2


def _duty(table, time, arguments):
    # The four lines share one name and are read by position, so they are
    # printed together or not at all.
    values = [waveform.duty_pct(time, signal, arguments.vdd, arguments.cycles, label)
              for label, signal in zip(PHASES, _phases(table, arguments))]
    for value in values:
        yield "duty_pct", value, 2


def _quadrature(table, time, arguments):
    error = waveform.quadrature_error_deg(time, _phases(table, arguments),
                                          arguments.vdd, arguments.cycles)
    yield "quadrature_error_deg", error, 2


def _low_level(table, time, arguments):
    if not arguments.ring:
        raise InputError("the low level needs the ring nodes (--ring)")
    nodes = [waveform.column(table, name) for name in arguments.ring]
    low = float(np.mean(waveform.column(table, arguments.vbp)[-len(time) // 4:]))
    ck0 = waveform.column(table, arguments.ck0)
    period = 1 / waveform.frequency_hz(time, ck0, arguments.vdd, arguments.cycles, "ck0")
    yield "fall_residual_pct", waveform.fall_residual_pct(
        time, nodes, low, arguments.vdd, period, cycles=arguments.cycles), 2


MEASURES = {
    "freq":         _freq,
    "divide_ratio": _divide_ratio,
    "startup":      _startup,
    "duty":         _duty,
    "quadrature":   _quadrature,
    "low_level":    _low_level,
}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None) -> int:
    arguments = parse_arguments(argv)
    try:
        table = waveform.read_table(arguments.table)
    except WaveformError as error:
        _report("table", str(error))
        return 1

    # A figure that the circuit does not produce is left out, and its row
    # fails as unmeasured. A table that lacks a signal is a broken input.
    time = waveform.column(table, "time")
    failed = False
    for figure in arguments.figures:
        try:
            for name, value, digits in MEASURES[figure](table, time, arguments):
                print(f"{name} = {value:.{digits}f}", flush=True)
        except InputError as error:
            _report(figure, str(error))
            failed = True
        except WaveformError as error:
            _report(figure, str(error))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
