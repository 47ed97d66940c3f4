# ==============================================================================
# vco_figures.py  Print the VCO bench figures from one ngspice table
# ==============================================================================

from __future__ import annotations

import argparse
import sys

import numpy as np

from measure import waveform
from measure.waveform import InputError, WaveformError

FIGURES = ("freq", "divide_ratio", "startup", "duty", "quadrature", "low_level",
           "restarts")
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


def _time(text: str) -> float:
    value = float(text)
    if not value >= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a time in s")
    return value


def _periods(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("at least 1 divided period is needed")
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
    parser.add_argument("--restarted", default="v(restarted)")
    parser.add_argument("--start", type=_time,
                        help="measure the start-up from this time in s, not from en")
    parser.add_argument("--stop", type=_time,
                        help="measure only the run up to this time in s")
    parser.add_argument("--divided-periods", type=_periods,
                        default=waveform.DIVIDED_PERIODS,
                        help="ckdiv periods in the divide-ratio window (default 2)")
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
    arguments = parser.parse_args(argv)
    if arguments.stop is not None and arguments.start is not None \
            and not arguments.stop > arguments.start:
        parser.error("--stop must lie after --start")
    return arguments


def _report(figure: str, message: str) -> None:
    # Every 'name = number' line is read as a figure, so no diagnostic may
    # carry an equals sign, even one copied from a garbled table.
    text = f"vco_figures: {figure}: {message}".replace("=", ":")
    print(text, file=sys.stderr)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

class Run:
    """One table with its arguments; the start-up is measured once."""

    def __init__(self, table, arguments):
        if arguments.stop is not None:
            kept = waveform.column(table, "time") <= arguments.stop
            if np.count_nonzero(kept) < 2:
                raise InputError(f"the run has no time points before {arguments.stop:g} s")
            table = {name: values[kept] for name, values in table.items()}
        self.table = table
        self.arguments = arguments
        self.time = waveform.column(table, "time")
        self._startup = None

    def signal(self, name):
        return waveform.column(self.table, name)

    def phases(self):
        return [self.signal(getattr(self.arguments, phase)) for phase in PHASES]

    def startup(self) -> waveform.Startup:
        if self._startup is None:
            ring = None
            if self.arguments.ring:
                ring = [self.signal(name) for name in self.arguments.ring]
            self._startup = waveform.startup(
                self.time, self.signal(self.arguments.en), self.phases(),
                self.arguments.vdd, ring, self.arguments.cm_band_mv,
                self.arguments.cm_agree_mv, self.arguments.start)
        return self._startup


def _freq(run):
    hertz = waveform.frequency_hz(run.time, run.signal(run.arguments.ck0),
                                  run.arguments.vdd, run.arguments.cycles, "ck0")
    yield "freq_ghz", 1e-9 * hertz, 4


def _divide_ratio(run):
    vdd = run.arguments.vdd
    ck0 = run.signal(run.arguments.ck0)
    ckdiv = run.signal(run.arguments.ckdiv)

    # A ring that never runs divides nothing: the ratio reads 0 so that the
    # function row fails on a figure rather than on a missing one.
    if len(waveform.crossings(run.time, ck0, waveform.MID_FRACTION * vdd)) < 2:
        _report("divide_ratio", "ck0 does not oscillate, the ratio reads 0")
        yield "divide_ratio", 0.0, 4
        return

    # The window opens only once the ring has started, so a ckdiv edge made
    # while the prescaler settles with en low is never counted.
    result = run.startup()
    started = result.enable_s + 1e-9 * result.startup_ns
    yield "divide_ratio", waveform.divide_ratio(
        run.time, ck0, ckdiv, vdd, started, run.arguments.divided_periods), 4


def _startup(run):
    if not run.arguments.ring:
        _report("startup", "no ring nodes given, common-mode check skipped")
    result = run.startup()
    if run.arguments.ring:
        yield "cm_band_mv", result.cm_band_mv, 2
        yield "cm_spread_mv", result.cm_spread_mv, 2
    yield "startup_ns", result.startup_ns, 2


def _duty(run):
    # The four lines share one name and are read by position, so they are
    # printed together or not at all.
    values = [waveform.duty_pct(run.time, signal, run.arguments.vdd,
                                run.arguments.cycles, label)
              for label, signal in zip(PHASES, run.phases())]
    for value in values:
        yield "duty_pct", value, 2


def _quadrature(run):
    error = waveform.quadrature_error_deg(run.time, run.phases(),
                                          run.arguments.vdd, run.arguments.cycles)
    yield "quadrature_error_deg", error, 2


def _low_level(run):
    arguments = run.arguments
    if not arguments.ring:
        raise InputError("the low level needs the ring nodes (--ring)")
    nodes = [run.signal(name) for name in arguments.ring]
    low = float(np.mean(run.signal(arguments.vbp)[-len(run.time) // 4:]))
    period = 1 / waveform.frequency_hz(run.time, run.signal(arguments.ck0),
                                       arguments.vdd, arguments.cycles, "ck0")
    yield "fall_residual_pct", waveform.fall_residual_pct(
        run.time, nodes, low, arguments.vdd, period, cycles=arguments.cycles), 2


def _restarts(run):
    yield "restarts", waveform.pulse_count(
        run.time, run.signal(run.arguments.restarted), run.arguments.vdd), 0


MEASURES = {
    "freq":         _freq,
    "divide_ratio": _divide_ratio,
    "startup":      _startup,
    "duty":         _duty,
    "quadrature":   _quadrature,
    "low_level":    _low_level,
    "restarts":     _restarts,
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
    failed = False
    try:
        run = Run(table, arguments)
    except InputError as error:
        _report("table", str(error))
        return 1
    for figure in arguments.figures:
        try:
            for name, value, digits in MEASURES[figure](run):
                print(f"{name} = {value:.{digits}f}", flush=True)
        except InputError as error:
            _report(figure, str(error))
            failed = True
        except WaveformError as error:
            _report(figure, str(error))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
