# ==============================================================================
# waveform.py  Crossing, frequency, phase and start-up measures
# ==============================================================================

from __future__ import annotations

import os
from array import array
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np

MID_FRACTION      = 0.5
LOW_FRACTION      = 0.1
HIGH_FRACTION     = 0.9
MIN_PERIODS       = 3
DIVIDED_PERIODS   = 2
MIN_STEADY_CYCLES = 4
SPACING_LIMIT_DEG = 20.0
TAIL_LIMIT        = 1.5
CM_BAND_LIMIT_MV  = 30.0
CM_AGREE_LIMIT_MV = 50.0

PHASE_LABELS = ("ck0", "ck90", "ck180", "ck270")


class WaveformError(Exception):
    """A table cannot be read or a figure cannot be measured from it."""


class InputError(WaveformError):
    """The table itself is missing, garbled or lacks a named signal."""


# ------------------------------------------------------------------------------
# Table input
# ------------------------------------------------------------------------------

def read_table(path: str | os.PathLike) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames).

    The first line names the columns and must start with time. Every row holds
    one finite number per column, and time must not decrease. Repeated time
    points, which ngspice writes at breakpoints, are dropped (the first is
    kept). At least two distinct time points are required.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            names = None
            width = 0
            values = array("d")
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if names is None:
                    names = fields
                    width = len(names)
                    continue
                if len(fields) != width:
                    raise InputError(
                        f"{path} line {number}: {len(fields)} fields, "
                        f"the header names {width}")
                try:
                    values.extend(map(float, fields))
                except ValueError:
                    raise InputError(
                        f"{path} line {number}: non-numeric field") from None
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    # header
    if names is None:
        raise InputError(f"{path} is empty")
    if names[0].lower() != "time":
        raise InputError(f"{path}: the header does not start with time")
    if len({name.lower() for name in names}) != width:
        raise InputError(f"{path}: a column name is repeated")

    # rows
    data = np.frombuffer(values, dtype=np.float64).reshape(-1, width)
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise InputError(f"{path}: data row {row + 1} is not finite")
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0])
        raise InputError(f"{path}: time decreases after data row {row + 1}")
    keep = np.concatenate(([True], step > 0))
    if np.count_nonzero(keep) < 2:
        raise InputError(f"{path}: fewer than two time points")

    return {name: np.ascontiguousarray(data[keep, column])
            for column, name in enumerate(names)}


def as_table(table: Mapping[str, np.ndarray] | str | os.PathLike):
    """Return the table itself, or read it when given a path."""
    if isinstance(table, Mapping):
        return table
    return read_table(table)


def column(table: Mapping[str, np.ndarray], name: str) -> np.ndarray:
    """One column by name. ngspice lowercases vector names, so case is ignored."""
    if name in table:
        return table[name]
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise InputError(f"signal {name} is not in the table")


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time: np.ndarray, values: np.ndarray, level: float,
              edge: str = "rise") -> np.ndarray:
    """Linearly interpolated times at which values cross level.

    edge is rise, fall or both. A sample equal to the level counts as high, so
    a crossing that lands exactly on a sample is counted once, at that sample.
    """
    high = values >= level
    if edge == "rise":
        turn = ~high[:-1] & high[1:]
    elif edge == "fall":
        turn = high[:-1] & ~high[1:]
    elif edge == "both":
        turn = high[:-1] != high[1:]
    else:
        raise ValueError(f"edge must be rise, fall or both, not {edge}")

    index = np.flatnonzero(turn)
    before, after = values[index], values[index + 1]
    start, stop = time[index], time[index + 1]
    return start + (level - before) * (stop - start) / (after - before)


def _last_periods(rises: np.ndarray, cycles: int, minimum: int, label: str):
    """Index of the first of the last whole periods and their count."""
    count = min(cycles, len(rises) - 1)
    if count < minimum:
        raise WaveformError(
            f"{label} has {max(len(rises) - 1, 0)} whole periods, "
            f"at least {minimum} needed")
    return len(rises) - 1 - count, count


# ------------------------------------------------------------------------------
# Frequency and divide ratio
# ------------------------------------------------------------------------------

def frequency_hz(time: np.ndarray, values: np.ndarray, vdd: float,
                 cycles: int = 8, label: str = "signal") -> float:
    """Frequency from the rising VDD/2 crossings over the last periods.

    f = n / (t_last - t_first) over the last n = cycles whole periods, or all
    whole periods when the run holds fewer, at least 3.
    """
    rises = crossings(time, values, MID_FRACTION * vdd)
    first, count = _last_periods(rises, cycles, MIN_PERIODS, label)
    return count / (rises[-1] - rises[first])


def frequency_ghz(table, vdd: float, name: str = "v(ck0)",
                  cycles: int = 8) -> float:
    """frequency_hz of one named signal of a table (or table file), in GHz."""
    table = as_table(table)
    time = column(table, "time")
    return frequency_hz(time, column(table, name), vdd, cycles, name) * 1e-9


def divide_ratio(time: np.ndarray, fast: np.ndarray, slow: np.ndarray,
                 vdd: float, after: float,
                 periods: int = DIVIDED_PERIODS) -> float:
    """Rising edges of fast per period of slow, over one final window.

    The window spans the last periods whole periods of the slow signal and
    must begin at or after the time after, when the ring has started, so an
    edge that the slow signal makes while it settles never opens it. A run
    that does not hold that many periods after it is an error; the window is
    never shortened. The fast edges are counted from just after the first
    slow rise up to the last one, so a constant delay between the two signals
    cancels and a drift of frequency does not enter.
    """
    level = MID_FRACTION * vdd
    slow_rises = crossings(time, slow, level)
    if len(slow_rises) < periods + 1:
        raise WaveformError(f"ckdiv has {max(len(slow_rises) - 1, 0)} whole "
                            f"periods, {periods} needed")
    start, stop = slow_rises[-periods - 1], slow_rises[-1]
    if start < after:
        raise WaveformError(
            f"the last {periods} ckdiv periods begin {1e9 * (after - start):.2f} ns "
            f"before the ring has started; the run is too short")

    fast_rises = crossings(time, fast, level)
    inside = np.count_nonzero((fast_rises > start) & (fast_rises <= stop))
    if inside < periods:
        raise WaveformError("ck0 has fewer edges than ckdiv inside the window")
    return inside / periods


def duty_pct(time: np.ndarray, values: np.ndarray, vdd: float,
             cycles: int = 8, label: str = "signal") -> float:
    """High time over period at VDD/2, in percent, averaged over the last cycles.

    A cycle runs from one rising crossing to the next and its high time ends at
    the falling crossing between them. The count of cycles follows the same
    rule as frequency_hz.
    """
    level = MID_FRACTION * vdd
    rises = crossings(time, values, level)
    falls = crossings(time, values, level, "fall")
    first, count = _last_periods(rises, cycles, MIN_PERIODS, label)

    ratios = []
    for index in range(first, first + count):
        start, stop = rises[index], rises[index + 1]
        fall = np.searchsorted(falls, start, side="right")
        if fall == len(falls) or falls[fall] >= stop:
            raise WaveformError(f"{label} has no falling edge in a cycle")
        ratios.append((falls[fall] - start) / (stop - start))
    return 100.0 * float(np.mean(ratios))


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------

def phase_spacings_deg(rises: Sequence[np.ndarray], starts: np.ndarray,
                       ends: np.ndarray) -> np.ndarray:
    """Adjacent-phase spacings of each ck0 cycle, in degrees.

    rises holds the rising crossings of ck0, ck90, ck180 and ck270. For a cycle
    from t0 to the next ck0 rise t0 + T, the first rise of each other phase
    strictly after t0 is taken, and the spacings are 360 (t90 - t0) / T,
    360 (t180 - t90) / T, 360 (t270 - t180) / T and 360 (t0 + T - t270) / T.
    A row is NaN where a phase has no rise after t0. The spacings sum to 360,
    so a phase out of order gives a negative spacing or one near 180.
    """
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    edges = [starts]
    for phase in rises[1:]:
        index = np.searchsorted(phase, starts, side="right")
        found = index < len(phase)
        edge = np.full(len(starts), np.nan)
        edge[found] = phase[index[found]]
        edges.append(edge)
    edges.append(ends)

    period = ends - starts
    return np.column_stack([360.0 * (edges[k + 1] - edges[k]) / period
                            for k in range(4)])


def quadrature_error_deg(time: np.ndarray, phases: Sequence[np.ndarray],
                         vdd: float, cycles: int = 8) -> float:
    """Worst adjacent-phase error, max |spacing - 90|, over the last ck0 cycles.

    phases holds ck0, ck90, ck180 and ck270. Spacings are those of
    phase_spacings_deg, and the count of cycles follows frequency_hz. A phase
    with no rise after a cycle start is an error.
    """
    level = MID_FRACTION * vdd
    rises = [crossings(time, values, level) for values in phases]
    first, count = _last_periods(rises[0], cycles, MIN_PERIODS, "ck0")
    starts = rises[0][first:first + count]
    ends = rises[0][first + 1:first + count + 1]

    spacings = phase_spacings_deg(rises, starts, ends)
    for label, spacing in zip(PHASE_LABELS[1:], spacings.T[:3]):
        if np.any(np.isnan(spacing)):
            raise WaveformError(f"{label} has no rising edge after a ck0 rise")
    return float(np.max(np.abs(spacings - 90.0)))


# ------------------------------------------------------------------------------
# Start-up and ring common mode
# ------------------------------------------------------------------------------

def cycle_means(time: np.ndarray, values: np.ndarray, starts: np.ndarray,
                ends: np.ndarray) -> np.ndarray:
    """Trapezoidal integral of values over each cycle, divided by its length.

    The cycle ends are interpolated between samples, so the integral of the
    piecewise-linear waveform is exact.
    """
    step = np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(step * (values[1:] + values[:-1]) / 2)))

    def integral(at):
        segment = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        value = np.interp(at, time, values)
        return running[segment] + (at - time[segment]) * (values[segment] + value) / 2

    return (integral(ends) - integral(starts)) / (ends - starts)


def common_mode_mv(time: np.ndarray, ring: Sequence[np.ndarray],
                   starts: np.ndarray, ends: np.ndarray) -> tuple[float, float]:
    """Band and spread of the ring common mode over the given cycles, in mV.

    ring holds the eight nodes in the order cell 0 p, cell 0 n, cell 1 p and so
    on. For each cell k, cm_k = (v(kp) + v(kn)) / 2 is averaged over each
    cycle (cycle_means). The band is the largest peak-to-peak range of the
    cycle averages of any cell. The spread is the largest minus the smallest
    of the four cells' mean values.
    """
    return _band_spread_mv(_cell_means(time, ring, starts, ends))


def _cell_means(time, ring, starts, ends) -> np.ndarray:
    """Cycle averages of each cell's common mode, one row a cell."""
    if len(ring) != 8:
        raise InputError(f"the ring needs 8 nodes, {len(ring)} given")
    return np.array([cycle_means(time, (ring[2 * k] + ring[2 * k + 1]) / 2,
                                 starts, ends)
                     for k in range(4)])


def _band_spread_mv(means: np.ndarray) -> tuple[float, float]:
    band = np.max(np.ptp(means, axis=1))
    cell_means = means.mean(axis=1)
    spread = np.max(cell_means) - np.min(cell_means)
    return 1e3 * float(band), 1e3 * float(spread)


@dataclass
class Startup:
    """Outcome of a start-up measure.

    startup_ns raises WaveformError when the common-mode check failed, because
    the ring then has no valid start-up figure.
    """

    enable_s:      float
    start_s:       float
    steady_cycles: int
    cm_band_mv:    float | None = None
    cm_spread_mv:  float | None = None
    fault:         str = ""

    @property
    def startup_ns(self) -> float:
        if self.fault:
            raise WaveformError(self.fault)
        return 1e9 * (self.start_s - self.enable_s)


def startup(time: np.ndarray, enable: np.ndarray, phases: Sequence[np.ndarray],
            vdd: float, ring: Sequence[np.ndarray] | None = None,
            cm_band_limit_mv: float = CM_BAND_LIMIT_MV,
            cm_agree_limit_mv: float = CM_AGREE_LIMIT_MV,
            event: float | None = None) -> Startup:
    """Time from enable, or from a given event, to steady quadrature output.

    Cycles are those of ck0 between rising VDD/2 crossings, beginning at or
    after the last rising VDD/2 crossing of en, or at or after event (in s)
    when it is given, for a run in which en stays high. A cycle is good when each of
    the four phases goes below 10 % and above 90 % of VDD inside it and every
    spacing of phase_spacings_deg lies within 90 +/- 20 degrees (which also
    puts the rises in the order 0, 90, 180, 270). The start-up cycle is the
    first from which every cycle to the end of the run is good, and at least 4
    such cycles are required. A run that ends more than 1.5 periods after the
    last ck0 rise has a stopped ring. Either case raises WaveformError.

    With the ring nodes given, the common mode must have settled too. Each
    cell's cycle-average common mode (cycle_means of (v(kp) + v(kn)) / 2) is
    taken against its final value, the mean of the last 4 cycles, and a cycle
    is good only while every cell lies within half of cm_band_limit_mv of its
    own final value. A common mode that rings never settles, so no cycle
    qualifies. The four final values must then agree within cm_agree_limit_mv,
    else Startup.fault is set. cm_band_mv and cm_spread_mv are measured from
    the start-up cycle to the end of the run (common_mode_mv).
    """
    level = MID_FRACTION * vdd

    # enable edge, or the given event
    if event is None:
        enable_rises = crossings(time, enable, level)
        if len(enable_rises) == 0:
            raise WaveformError("en never rises through VDD/2")
        enable_s = enable_rises[-1]
    else:
        if not time[0] <= event < time[-1]:
            raise InputError(f"the event at {1e9 * event:.2f} ns lies outside the run")
        enable_s = event

    # ck0 cycles after enable
    rises = [crossings(time, values, level) for values in phases]
    ck0 = rises[0][rises[0] >= enable_s]
    if len(ck0) < 2:
        raise WaveformError("ck0 has no whole cycle after en rises")
    starts, ends = ck0[:-1], ck0[1:]
    tail = time[-1] - ends[-1]
    if tail > TAIL_LIMIT * (ends[-1] - starts[-1]):
        raise WaveformError(
            f"ck0 stops {1e9 * tail:.2f} ns before the end of the run")

    # good cycles
    spacings = phase_spacings_deg(rises, starts, ends)
    with np.errstate(invalid="ignore"):
        good = np.all(np.abs(spacings - 90.0) <= SPACING_LIMIT_DEG, axis=1)
    low, high = LOW_FRACTION * vdd, HIGH_FRACTION * vdd
    for index, (start, stop) in enumerate(zip(starts, ends)):
        if not good[index]:
            continue
        first = np.searchsorted(time, start, side="left")
        last = np.searchsorted(time, stop, side="right")
        for values in phases:
            inside = values[first:last]
            if inside.size == 0 or inside.min() >= low or inside.max() <= high:
                good[index] = False
                break

    # settled common mode
    if ring is not None:
        means = _cell_means(time, ring, starts, ends)
        final = means[:, -MIN_STEADY_CYCLES:].mean(axis=1, keepdims=True)
        settled = np.all(np.abs(means - final) <= cm_band_limit_mv / 2e3, axis=0)
        good &= settled

    # steady run to the end
    bad = np.flatnonzero(~good)
    first_good = bad[-1] + 1 if len(bad) else 0
    steady = len(good) - first_good
    if steady < MIN_STEADY_CYCLES:
        raise WaveformError(
            f"{steady} good ck0 cycles at the end of the run, "
            f"at least {MIN_STEADY_CYCLES} needed")
    result = Startup(float(enable_s), float(starts[first_good]), int(steady))

    # common mode
    if ring is not None:
        band, spread = _band_spread_mv(means[:, first_good:])
        result.cm_band_mv, result.cm_spread_mv = band, spread
        if spread > cm_agree_limit_mv:
            result.fault = (f"ring cell common modes differ by {spread:.1f} mV, "
                            f"limit {cm_agree_limit_mv:g} mV")
    return result


def pulse_count(time: np.ndarray, values: np.ndarray, vdd: float) -> int:
    """Rising VDD/2 crossings of a pulse output; one that starts high counts too."""
    level = MID_FRACTION * vdd
    return len(crossings(time, values, level)) + int(values[0] >= level)


def fall_residual_pct(time: np.ndarray, nodes: Sequence[np.ndarray],
                      low: float, vdd: float, period: float,
                      stages: int = 4, cycles: int = 8) -> float:
    """Worst distance of a falling ring node from its low level, one stage on.

    For each node and each of its last falling crossings of (vdd + low) / 2,
    the node is read one stage delay later (period / (2 * stages)) and its
    height above low is taken as a share of the swing vdd - low, in percent.
    low is the designed low level (Vbp). A node that falls fewer than cycles
    times, or is read past the end of the run, is an error.
    """
    if not vdd > low:
        raise WaveformError("the low level is not below the supply")
    level = (vdd + low) / 2
    delay = period / (2 * stages)
    worst = -np.inf
    for values in nodes:
        falls = crossings(time, values, level, "fall")
        falls = falls[falls + delay <= time[-1]]
        if len(falls) < cycles:
            raise WaveformError(f"a ring node falls {len(falls)} times, "
                                f"{cycles} needed")
        later = np.interp(falls[-cycles:] + delay, time, values)
        worst = max(worst, float(np.max(later - low)))
    return 100.0 * worst / (vdd - low)
