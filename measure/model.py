# ==============================================================================
# model.py  Fit of the real-number model's parameters
# ==============================================================================
"""Fit of f = I_tail / (K C_NODE Vsw) to the block benches.

Vsw = VTP + Vov is one load Vsg at the tuning current, Vov = sqrt(2 itune / BETA),
and I_tail = TAIL_GAIN itune (1 + 2 V_OFFSET / Vov) is the tail current that
the replica loop sets, V_OFFSET being its offset referred to the load. The
delay constant K = K_DELAY + K_SLOPE f rises with the ring frequency at the
fast cold corner, so f solves K_SLOPE f^2 + K_DELAY f = I_tail / (C_NODE Vsw).

The swing, tail current and node capacitance come from the bias operating
point. K_DELAY and K_SLOPE come from the stage delay of a driven chain of
delay cells with the ring's loads, run at its own period T = 8 td, so no
bench of the fit oscillates. T_START is the time from en rising to the
ring's tail line settled (start path with the ring held), T_RESTART the
time from the last ck0 edge to the restarted pulse and T_PULSE that pulse up
to the kick (enable block alone). The parameter set is written to and read
from the SystemVerilog header that the model includes.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path
from typing import Sequence

import numpy as np

from .waveform import crossings

STAGES          = 4
ITUNE_LOW       = 20e-6
F_REF           = 1e9
SETTLED         = 0.01
RING_NODE       = re.compile(r"^o[0-3][pn]$")
TAIL_NODE       = re.compile(r"^xring_(tail[0-3])$")
TAIL_CAPACITOR  = "sky130_fd_pr__cap_mim_m3_1"


class ModelError(Exception):
    """A fit or measure that has no sound answer from its input."""


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    VDD:       float
    VTP:       float
    BETA:      float
    TAIL_GAIN: float
    V_OFFSET:  float
    C_NODE:    float
    K_DELAY:   float
    K_SLOPE:   float
    T_START:   float
    T_RESTART: float
    T_PULSE:   float

    def overdrive(self, itune: float) -> float:
        return math.sqrt(2 * itune / self.BETA)

    def swing(self, itune: float) -> float:
        return self.VTP + self.overdrive(itune)

    def tail(self, itune: float) -> float:
        return self.TAIL_GAIN * itune * (1 + 2 * self.V_OFFSET / self.overdrive(itune))

    def frequency(self, itune: float) -> float:
        """Ring frequency in Hz at one tuning current."""
        rate = self.tail(itune) / (self.C_NODE * self.swing(itune))
        square = self.K_DELAY ** 2 + 4 * self.K_SLOPE * rate
        if not square > 0:
            raise ModelError(f"no frequency at {itune * 1e6:.1f} uA (K_SLOPE {self.K_SLOPE:.3g})")
        return 2 * rate / (self.K_DELAY + math.sqrt(square))

    def items(self) -> list[tuple[str, float]]:
        return [(field.name, getattr(self, field.name)) for field in fields(self)]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def _checked(name: str, values: Sequence[float], count: int | None = None) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name}: no values")
    if count is not None and array.size != count:
        raise ModelError(f"{name}: {array.size} values, {count} expected")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: a value is not finite")
    return array


def fit_swing(itune: Sequence[float], swing: Sequence[float]) -> tuple[float, float]:
    """VTP and BETA of Vsw = VTP + sqrt(2 itune / BETA), least squares in sqrt(itune)."""
    current = _checked("itune", itune)
    volts = _checked("swing", swing, current.size)
    if current.size < 2 or np.unique(current).size < 2:
        raise ModelError("swing fit needs two or more distinct tuning currents")
    if np.any(current <= 0) or np.any(volts <= 0):
        raise ModelError("swing fit needs positive currents and swings")

    root = np.sqrt(current)
    slope, threshold = np.polyfit(root, volts, 1)
    if not slope > 0:
        raise ModelError(f"swing falls with tuning current (slope {slope:.3g})")
    return float(threshold), float(2 / slope ** 2)


def fit_tail(itune: Sequence[float], tail: Sequence[float],
             beta: float) -> tuple[float, float]:
    """TAIL_GAIN and V_OFFSET from the tail current per tuning current.

    The ratio is linear in 2 / Vov, so a least-squares line gives TAIL_GAIN as
    its intercept and TAIL_GAIN V_OFFSET as its slope.
    """
    current = _checked("itune", itune)
    amps = _checked("tail current", tail, current.size)
    if np.any(current <= 0) or np.any(amps <= 0) or not beta > 0:
        raise ModelError("tail fit needs positive currents and beta")
    if np.unique(current).size < 2:
        raise ModelError("tail fit needs two or more distinct tuning currents")
    slope, gain = np.polyfit(2 / np.sqrt(2 * current / beta), amps / current, 1)
    if not gain > 0:
        raise ModelError(f"tail gain is not positive ({gain:.3g})")
    return float(gain), float(slope / gain)


def delay_constant(itune: float, period: float, parameters: Parameters) -> float:
    """K = T I_tail / (C_NODE Vsw) at one current and ring period."""
    return period * parameters.tail(itune) / (parameters.C_NODE * parameters.swing(itune))


def fixed_period(passes: Sequence[tuple[float, float]]) -> float:
    """Period T at which the chain's ring period 8 td equals its drive T.

    passes holds two (drive period, measured ring period) pairs, and the
    measured period is taken as a line through them. Raises ModelError when
    the line does not cross T = 8 td with a slope below one.
    """
    if len(passes) != 2:
        raise ModelError(f"{len(passes)} chain passes, 2 needed")
    (drive1, ring1), (drive2, ring2) = passes
    values = [drive1, ring1, drive2, ring2]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError("chain periods must be positive")
    if drive1 == drive2:
        return float(ring2)
    slope = (ring2 - ring1) / (drive2 - drive1)
    if not slope < 1:
        raise ModelError(f"ring period rises faster than the drive (slope {slope:.3g})")
    return float((ring2 - slope * drive2) / (1 - slope))


def fit_delay(itune: Sequence[float], period: Sequence[float],
              parameters: Parameters) -> tuple[float, float]:
    """K_DELAY and K_SLOPE that match the ring periods, least squares.

    At each current K = T I_tail / (C_NODE Vsw), with the tail current and
    swing from the fitted curves, so their own error is carried into K. K is
    then a straight line in the ring frequency 1 / T.
    """
    current = _checked("itune", itune)
    seconds = _checked("period", period, current.size)
    if np.any(current <= 0) or np.any(seconds <= 0):
        raise ModelError("delay fit needs positive currents and periods")
    if np.unique(seconds).size < 2:
        raise ModelError("delay fit needs two or more distinct periods")
    constants = [delay_constant(amps, time, parameters) for amps, time in zip(current, seconds)]
    slope, constant = np.polyfit(1 / seconds, constants, 1)
    if not constant > 0:
        raise ModelError(f"delay constant is not positive ({constant:.3g})")
    return float(constant), float(slope)


# ------------------------------------------------------------------------------
# Driven chain, start path and restart timer
# ------------------------------------------------------------------------------

def stage_delay(time: np.ndarray, outputs: Sequence[np.ndarray], start: float) -> float:
    """Mean delay from each differential output of a chain to the next.

    Every zero crossing of an output after start is paired with the next
    crossing of the same direction at the following output. A delay of a
    quarter period or more means that the following output is inverted or not
    driven, and raises ModelError, as does an output with no whole period
    after start.
    """
    time = np.asarray(time, dtype=float)
    if len(outputs) < 2:
        raise ModelError("stage delay needs two or more outputs")
    columns = [np.asarray(values, dtype=float) for values in outputs]
    if any(values.shape != time.shape for values in columns) or time.size < 2:
        raise ModelError("stage delay needs columns as long as time")
    if not (np.all(np.isfinite(time)) and all(np.all(np.isfinite(v)) for v in columns)):
        raise ModelError("stage delay: a value is not finite")

    delays = []
    for stage, (first, second) in enumerate(zip(columns[:-1], columns[1:])):
        rises = crossings(time, first, 0.0, "rise")
        rises = rises[rises > start]
        if rises.size < 2:
            raise ModelError(f"output {stage} has no whole period after {start:.3e} s")
        period = float(np.mean(np.diff(rises)))
        for edge in ("rise", "fall"):
            before = crossings(time, first, 0.0, edge)
            after = crossings(time, second, 0.0, edge)
            for moment in before[before > start]:
                later = after[after > moment]
                if later.size == 0:
                    continue
                delay = float(later[0] - moment)
                if delay >= period / 4:
                    raise ModelError(f"output {stage + 1} follows output {stage} by "
                                     f"{delay:.3e} s of a {period:.3e} s period")
                delays.append(delay)
    if not delays:
        raise ModelError("no stage delay after the start")
    return float(np.mean(delays))


def settle_time(time: np.ndarray, values: np.ndarray, start: float,
                tolerance: float = SETTLED) -> float:
    """Time from start until values stay within tolerance of their final value.

    The final value is the mean over the last tenth of the run. Raises
    ModelError when the signal is still moving by more than half the
    tolerance in that last tenth, or never leaves the band after start.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 10:
        raise ModelError("settle time needs a time and a value column")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ModelError("settle time: a value is not finite")
    if not time[0] <= start < time[-1]:
        raise ModelError(f"start {start:.3e} s lies outside the run")

    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    final = float(np.mean(values[tail]))
    band = tolerance * abs(final)
    if not band > 0:
        raise ModelError("settle time needs a nonzero final value")
    if np.max(np.abs(values[tail] - final)) > band / 2:
        raise ModelError("not settled by the end of the run")
    outside = np.flatnonzero((time >= start) & (np.abs(values - final) > band))
    if outside.size == 0:
        raise ModelError("already settled at the start")
    index = outside[-1]
    return float(time[min(index + 1, time.size - 1)] - start)


def restart_times(time: np.ndarray, clock: np.ndarray, flag: np.ndarray,
                  kick: np.ndarray, level: float) -> list[tuple[float, float]]:
    """Time-out and kick delay of each restart that follows a stopped clock.

    For every rise of flag that is the first since the clock's last edge,
    gives the time from that edge to the rise and from the rise to the next
    rise of kick. Raises ModelError when there is none.
    """
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(values, dtype=float) for values in (clock, flag, kick)]
    if any(values.shape != time.shape for values in columns) or time.size < 2:
        raise ModelError("restart times need columns as long as time")
    clock, flag, kick = columns
    edges = crossings(time, clock, level, "both")
    flags = crossings(time, flag, level, "rise")
    kicks = crossings(time, kick, level, "rise")

    found = []
    last_used = -math.inf
    for moment in flags:
        before = edges[edges < moment]
        if before.size == 0 or before[-1] <= last_used:
            continue
        last_used = before[-1]
        after = kicks[kicks > moment]
        if after.size == 0:
            raise ModelError(f"no kick after the restart at {moment:.3e} s")
        found.append((float(moment - before[-1]), float(after[0] - moment)))
    if not found:
        raise ModelError("no restart after a clock edge")
    return found


# ------------------------------------------------------------------------------
# Extracted wiring of the ring
# ------------------------------------------------------------------------------

def cell_statements(netlist: str | Path, cell: str = "qvco_core") -> list[list[str]]:
    """The statements inside one subcircuit of a netlist, each as its words."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read {netlist}: {error.strerror}") from None

    statements = []
    inside = found = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            statements.append(words)
    if not found:
        raise ModelError(f"{netlist} holds no subcircuit {cell}")
    return statements


def core_capacitors(netlist: str | Path, cell: str = "qvco_core") -> list[tuple[str, str, float]]:
    """Capacitors inside one subcircuit of a netlist, as (node, node, farads)."""
    capacitors = []
    for words in cell_statements(netlist, cell):
        if words[0].lower().startswith("c") and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                raise ModelError(f"{netlist}: capacitor value {words[3]!r}") from None
            capacitors.append((words[1], words[2], value))
    return capacitors


def tail_capacitors(netlist: str | Path, cell: str = "qvco_core") -> list[tuple[str, str, str]]:
    """The ring's tail capacitors in one subcircuit, as (tail, tail, sizes)."""
    found = []
    for words in cell_statements(netlist, cell):
        if words[0].lower().startswith("x") and TAIL_CAPACITOR in words:
            position = words.index(TAIL_CAPACITOR)
            nets = words[1:position]
            tails = [TAIL_NODE.match(net) for net in nets]
            if len(nets) == 2 and all(tails):
                sizes = " ".join(words[position + 1:])
                found.append((tails[0].group(1), tails[1].group(1), sizes))
    if len(found) != STAGES // 2:
        raise ModelError(f"{netlist}: {len(found)} tail capacitors in {cell}, "
                         f"{STAGES // 2} expected")
    return found


def ring_wiring(capacitors: Sequence[tuple[str, str, float]],
                others: dict[str, str], ground: str = "0") -> list[tuple[str, str, float]]:
    """The capacitors that touch a ring node or a ring tail, renamed for a chain.

    Ring nodes keep their names, xring_tailN becomes tailN, the nets in
    others are mapped as given and any other net goes to ground.
    """
    def rename(node: str) -> str:
        if RING_NODE.match(node):
            return node
        tail = TAIL_NODE.match(node)
        if tail:
            return tail.group(1)
        return others.get(node, ground)

    wiring = []
    for first, second, value in capacitors:
        touches = any(RING_NODE.match(node) or TAIL_NODE.match(node)
                      for node in (first, second))
        if touches and value > 0:
            wiring.append((rename(first), rename(second), value))
    nodes = {node for pair in wiring for node in pair[:2]}
    missing = [f"o{stage}{side}" for stage in range(STAGES) for side in "pn"
               if f"o{stage}{side}" not in nodes]
    if missing:
        raise ModelError(f"no wiring capacitance on {', '.join(missing)}")
    return wiring


def node_wiring(wiring: Sequence[tuple[str, str, float]], node: str) -> float:
    """Total wiring capacitance on one node, farads."""
    return sum(value for first, second, value in wiring if node in (first, second))


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def error_pct(model: Sequence[float], transistor: Sequence[float]) -> float:
    """Worst |f_model / f_transistor - 1| in percent."""
    fitted = _checked("model frequency", model)
    measured = _checked("transistor frequency", transistor, fitted.size)
    if np.any(measured <= 0) or np.any(fitted <= 0):
        raise ModelError("a frequency is not positive")
    return float(100 * np.max(np.abs(fitted / measured - 1)))


def param_diff_pct(fresh: Parameters, committed: Parameters) -> float:
    """Largest relative difference between two parameter sets, percent.

    V_OFFSET and K_SLOPE may sit near zero, so they are compared by their
    effect: on the tail current at the lowest tuning current (2 dV / Vov),
    and on the delay constant at 1 GHz (dK_SLOPE 1 GHz / K_DELAY).
    """
    worst = 0.0
    for name, value in fresh.items():
        other = getattr(committed, name)
        if not (math.isfinite(value) and math.isfinite(other)):
            raise ModelError(f"{name} cannot be compared ({value} against {other})")
        if name == "V_OFFSET":
            worst = max(worst, 2 * abs(value - other) / committed.overdrive(ITUNE_LOW))
        elif name == "K_SLOPE":
            worst = max(worst, abs(value - other) * F_REF / committed.K_DELAY)
        elif other == 0:
            raise ModelError(f"{name} of the committed set is zero")
        else:
            worst = max(worst, abs(value / other - 1))
    return 100 * worst


# ------------------------------------------------------------------------------
# SystemVerilog header
# ------------------------------------------------------------------------------

MACRO = "QVCO_MODEL_TT"


def header_text(parameters: Parameters, script: str, macro: str = MACRO,
                generated: str = "`make model-params`") -> str:
    """One macro holding the parameter set, as the model's instances take it."""
    items = parameters.items()
    width = max(len(name) for name, _ in items)
    pairs = [f".{name:<{width}} ({value:.6e})" for name, value in items]
    body = ", \\\n    ".join(pairs)
    return (f"// Generated by {generated} with {script}; do not edit.\n"
            f"`define {macro} \\\n    {body}\n")


def read_header(path: str | Path, macro: str = MACRO) -> Parameters:
    """The parameter set of one macro in a header written by header_text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"`define\s+{macro}\b((?:.*\\\n)*.*)", text)
    if not match:
        raise ModelError(f"{path} defines no {macro}")
    values = dict(re.findall(r"\.(\w+)\s*\(\s*([-+0-9.eE]+)\s*\)", match.group(1)))
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: {macro} lacks {', '.join(missing)}")
    try:
        return Parameters(**{name: float(values[name]) for name in names})
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
