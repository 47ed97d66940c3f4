# ==============================================================================
# test_model.py  Known-answer tests of the model fit
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from measure import model  # noqa: E402
from measure.model import ModelError, Parameters  # noqa: E402

CASES = REPOSITORY / "tests" / "cases" / "model"


def typical():
    return Parameters(VDD=1.8, VTP=0.7, BETA=4e-4, TAIL_GAIN=2.0, V_OFFSET=0.0,
                      C_NODE=40e-15, K_DELAY=5.5, K_SLOPE=0.0, T_START=20e-9,
                      T_RESTART=57e-9, T_PULSE=3e-9)


# ------------------------------------------------------------------------------
# Equation
# ------------------------------------------------------------------------------

def test_frequency_known_answer():
    # 40 uA / (5.5 x 40 fF x (0.7 + 0.3162) V) = 178.9 MHz
    assert typical().frequency(20e-6) == pytest.approx(178.93e6, rel=1e-3)


def test_frequency_follows_tail_and_capacitance():
    base = typical()
    double = typical()
    double.TAIL_GAIN = 4.0
    assert double.frequency(1e-4) == pytest.approx(2 * base.frequency(1e-4))
    double.C_NODE = 80e-15
    assert double.frequency(1e-4) == pytest.approx(base.frequency(1e-4))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_swing_fit_recovers_threshold_and_beta():
    currents = [30e-6, 60e-6, 150e-6]
    swings = [0.62 + math.sqrt(2 * i / 3e-4) for i in currents]
    threshold, beta = model.fit_swing(currents, swings)
    assert threshold == pytest.approx(0.62, abs=1e-9)
    assert beta == pytest.approx(3e-4, rel=1e-6)


def test_swing_fit_order_does_not_matter():
    currents = [150e-6, 30e-6, 60e-6]
    swings = [0.62 + math.sqrt(2 * i / 3e-4) for i in currents]
    assert model.fit_swing(currents, swings)[1] == pytest.approx(3e-4, rel=1e-6)


@pytest.mark.parametrize("currents, swings", [
    ([30e-6], [0.8]),                          # one point
    ([30e-6, 30e-6], [0.8, 0.8]),              # one distinct current
    ([30e-6, 60e-6], [0.9, 0.8]),              # swing falls with current
    ([30e-6, 60e-6], [0.8, float("nan")]),     # garbled value
    ([30e-6, 60e-6], [0.8]),                   # lengths differ
    ([-30e-6, 60e-6], [0.8, 0.9]),             # sign of the current
    ([], []),
])
def test_swing_fit_refuses(currents, swings):
    with pytest.raises(ModelError):
        model.fit_swing(currents, swings)


def test_tail_offset_raises_low_current_gain():
    offset = typical()
    offset.V_OFFSET = 0.01
    # Vov = sqrt(2 x 20 uA / 0.4 mA/V2) = 0.316 V, so the tail rises 6.3 %
    assert offset.tail(20e-6) == pytest.approx(40e-6 * (1 + 0.02 / 0.3162), rel=1e-3)
    assert typical().tail(20e-6) == pytest.approx(40e-6)


def test_tail_fit_recovers_gain_and_offset():
    truth = typical()
    truth.V_OFFSET = -0.004
    currents = [25e-6, 60e-6, 150e-6]
    gain, offset = model.fit_tail(currents, [truth.tail(i) for i in currents], truth.BETA)
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert offset == pytest.approx(-0.004, rel=1e-5)


def test_tail_fit_flat_ratio_has_no_offset():
    gain, offset = model.fit_tail([30e-6, 150e-6, 60e-6], [57e-6, 285e-6, 114e-6], 3e-3)
    assert gain == pytest.approx(1.9)
    assert offset == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("currents, tail", [
    ([30e-6, 60e-6], [57e-6, -123e-6]),
    ([30e-6, 60e-6], [57e-6, float("inf")]),
    ([30e-6, 60e-6], [57e-6]),
    ([30e-6, 30e-6], [57e-6, 57e-6]),
])
def test_tail_fit_refuses(currents, tail):
    with pytest.raises(ModelError):
        model.fit_tail(currents, tail, 3e-3)


def test_frequency_with_a_rising_delay_constant():
    # K = 5.5 + 1 ns x f: f solves 1e-9 f^2 + 5.5 f = 178.93 MHz x 5.5
    rising = typical()
    rising.K_SLOPE = 1e-9
    rate = typical().frequency(20e-6) * 5.5
    frequency = rising.frequency(20e-6)
    assert frequency * (5.5 + 1e-9 * frequency) == pytest.approx(rate, rel=1e-9)
    assert frequency < typical().frequency(20e-6)


def test_frequency_refuses_an_impossible_slope():
    falling = typical()
    falling.K_SLOPE = -1e-6
    with pytest.raises(ModelError):
        falling.frequency(200e-6)


def test_delay_fit_reproduces_periods():
    truth = typical()
    truth.K_SLOPE = 2e-10
    currents = [25e-6, 60e-6, 150e-6]
    periods = [1 / truth.frequency(i) for i in currents]
    guess = typical()
    constant, slope = model.fit_delay(currents, periods, guess)
    assert constant == pytest.approx(5.5, rel=1e-6)
    assert slope == pytest.approx(2e-10, rel=1e-4)


def test_delay_fit_doubles_with_period():
    guess = typical()
    one, _ = model.fit_delay([60e-6, 150e-6], [2e-9, 0.8e-9], guess)
    two, _ = model.fit_delay([60e-6, 150e-6], [4e-9, 1.6e-9], guess)
    assert two == pytest.approx(2 * one)


@pytest.mark.parametrize("periods", [[2e-9], [2e-9, 2e-9], [2e-9, -1e-9], [2e-9, float("nan")]])
def test_delay_fit_refuses(periods):
    with pytest.raises(ModelError):
        model.fit_delay([60e-6, 150e-6][:len(periods)], periods, typical())


# ------------------------------------------------------------------------------
# Driven chain
# ------------------------------------------------------------------------------

def chain(delay=100e-12, period=0.8e-9, stages=4, stop=6e-9, sign=1.0):
    time = np.arange(0, stop, 1e-12)
    outputs = [np.sin(2 * np.pi * (time - stage * delay) / period) for stage in range(stages)]
    outputs[-1] = sign * outputs[-1]
    return time, outputs


def test_stage_delay_known_answer():
    time, outputs = chain()
    assert model.stage_delay(time, outputs, 1.6e-9) == pytest.approx(100e-12, rel=1e-3)


def test_stage_delay_doubles():
    time, outputs = chain(delay=50e-12)
    short = model.stage_delay(time, outputs, 1.6e-9)
    time, outputs = chain(delay=100e-12)
    assert model.stage_delay(time, outputs, 1.6e-9) == pytest.approx(2 * short, rel=1e-3)


def test_stage_delay_refuses_an_inverted_stage():
    time, outputs = chain(sign=-1.0)
    with pytest.raises(ModelError, match="follows"):
        model.stage_delay(time, outputs, 1.6e-9)


def test_stage_delay_refuses_short_or_garbled_runs():
    time, outputs = chain()
    with pytest.raises(ModelError, match="whole period"):
        model.stage_delay(time, outputs, 5.5e-9)
    with pytest.raises(ModelError):
        model.stage_delay(time, outputs[:1], 1.6e-9)
    with pytest.raises(ModelError):
        model.stage_delay(time, [outputs[0], outputs[1][:-5]], 1.6e-9)
    broken = [values.copy() for values in outputs]
    broken[2][3000] = float("nan")
    with pytest.raises(ModelError):
        model.stage_delay(time, broken, 1.6e-9)


def test_fixed_period_known_answer():
    # ring = 3 ns + 0.25 T crosses T at 4 ns
    passes = [(3.6e-9, 3e-9 + 0.25 * 3.6e-9), (4.2e-9, 3e-9 + 0.25 * 4.2e-9)]
    assert model.fixed_period(passes) == pytest.approx(4e-9, rel=1e-9)


@pytest.mark.parametrize("passes", [
    [(4e-9, 4.1e-9)],
    [(3e-9, 3e-9), (4e-9, 4.5e-9)],
    [(3e-9, -3e-9), (4e-9, 4e-9)],
    [(3e-9, float("nan")), (4e-9, 4e-9)],
])
def test_fixed_period_refuses(passes):
    with pytest.raises(ModelError):
        model.fixed_period(passes)


def test_delay_constant_known_answer():
    # 40 uA x 5.5885 ns / (40 fF x 1.0162 V) = 5.5
    period = 1 / typical().frequency(20e-6)
    assert model.delay_constant(20e-6, period, typical()) == pytest.approx(5.5, rel=1e-9)


# ------------------------------------------------------------------------------
# Start path and restart timer
# ------------------------------------------------------------------------------

def tail_line(tau=4e-9, start=2e-9, stop=80e-9, final=0.6):
    time = np.linspace(0, stop, 8001)
    values = final * (1 - np.exp(-np.maximum(time - start, 0) / tau))
    return time, values


def test_settle_time_known_answer():
    # within 1 % of the final value after ln(100) time constants
    time, values = tail_line()
    assert model.settle_time(time, values, 2e-9) == pytest.approx(4e-9 * math.log(100), rel=0.01)


def test_settle_time_doubles_with_the_time_constant():
    time, fast = tail_line(tau=3e-9, stop=100e-9)
    _, slow = tail_line(tau=6e-9, stop=100e-9)
    ratio = model.settle_time(time, slow, 2e-9) / model.settle_time(time, fast, 2e-9)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_settle_time_follows_a_falling_line():
    # from 1.0 to 0.4, the 0.6 V step falls to 1 % of 0.4 V after ln(150) tau
    time, values = tail_line()
    assert model.settle_time(time, 1.0 - values, 2e-9) == pytest.approx(
        4e-9 * math.log(150), rel=0.01)


def test_settle_time_refuses():
    time, values = tail_line(tau=30e-9)
    with pytest.raises(ModelError, match="not settled"):
        model.settle_time(time, values, 2e-9)
    time, values = tail_line()
    with pytest.raises(ModelError):
        model.settle_time(time, values[:-1], 2e-9)
    with pytest.raises(ModelError):
        model.settle_time(time, values, 90e-9)
    with pytest.raises(ModelError):
        model.settle_time(time, np.zeros_like(time), 2e-9)


def restart_run(timeout=57e-9, pulse=3e-9):
    # clock at 1 GHz to 20 ns, then restarted and kick as the enable block gives
    time = np.arange(0, 200e-9, 10e-12)
    clock = np.where(time < 20e-9, (np.sin(2 * np.pi * 1e9 * time) > 0) * 1.8, 0.0)
    stop = 19.5e-9
    flag = np.where((time >= stop + timeout) & (time < stop + timeout + pulse), 1.8, 0.0)
    kick = np.where((time >= stop + timeout + pulse) & (time < stop + timeout + pulse + 0.2e-9),
                    1.8, 0.0)
    # a second time-out with no clock edge before it is not counted
    flag = np.where((time >= stop + 2 * timeout + pulse) & (time < stop + 2 * timeout + 2 * pulse),
                    1.8, flag)
    kick = np.where((time >= stop + 2 * timeout + 2 * pulse)
                    & (time < stop + 2 * timeout + 2 * pulse + 0.2e-9), 1.8, kick)
    return time, clock, flag, kick


def test_restart_times_known_answer():
    found = model.restart_times(*restart_run(), 0.9)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(57e-9, abs=0.05e-9)
    assert found[0][1] == pytest.approx(3e-9, abs=0.05e-9)


def test_restart_times_double():
    single = model.restart_times(*restart_run(timeout=30e-9), 0.9)[0][0]
    double = model.restart_times(*restart_run(timeout=60e-9), 0.9)[0][0]
    assert double == pytest.approx(2 * single, rel=0.01)


def test_restart_times_refuse():
    time, clock, flag, kick = restart_run()
    with pytest.raises(ModelError, match="no kick"):
        model.restart_times(time, clock, flag, np.zeros_like(time), 0.9)
    with pytest.raises(ModelError, match="no restart"):
        model.restart_times(time, clock, np.zeros_like(time), kick, 0.9)
    with pytest.raises(ModelError):
        model.restart_times(time, clock[:-1], flag, kick, 0.9)


# ------------------------------------------------------------------------------
# Extracted wiring
# ------------------------------------------------------------------------------

def test_core_capacitors_reads_only_the_core():
    capacitors = model.core_capacitors(CASES / "core.spice")
    assert len(capacitors) == 12
    assert ("o0n", "o0p", 5e-16) in capacitors


def test_ring_wiring_renames_and_totals():
    capacitors = model.core_capacitors(CASES / "core.spice")
    wiring = model.ring_wiring(capacitors, {"vdd": "vdd", "vbn_ring": "vbn"})
    assert ("o0p", "vdd", 1.5e-15) in wiring
    assert ("o0p", "tail0", 2e-16) in wiring
    assert ("o0n", "0", 1e-16) in wiring
    assert ("o1p", "vbn", 3e-16) in wiring
    assert ("tail1", "0", 4e-15) in wiring
    assert all("xbias" not in first + second for first, second, _ in wiring)
    assert model.node_wiring(wiring, "o0p") == pytest.approx(2.2e-15)


def test_ring_wiring_missing_node():
    capacitors = [(first, second, value) for first, second, value
                  in model.core_capacitors(CASES / "core.spice") if "o3n" not in (first, second)]
    with pytest.raises(ModelError, match="o3n"):
        model.ring_wiring(capacitors, {})


def test_tail_capacitors_reads_the_ring_pairs():
    found = model.tail_capacitors(CASES / "core_tails.spice")
    assert sorted(found) == [("tail0", "tail2", "l=5 w=6"), ("tail1", "tail3", "l=5 w=5")]


def test_tail_capacitors_refuses():
    with pytest.raises(ModelError, match="0 tail capacitors"):
        model.tail_capacitors(CASES / "core.spice")
    with pytest.raises(ModelError, match="cannot read"):
        model.tail_capacitors(CASES / "absent.spice")


def test_core_capacitors_refuses():
    with pytest.raises(ModelError, match="capacitor value"):
        model.core_capacitors(CASES / "garbled_value.spice")
    with pytest.raises(ModelError, match="no subcircuit"):
        model.core_capacitors(CASES / "core.spice", cell="nocell")
    with pytest.raises(ModelError, match="cannot read"):
        model.core_capacitors(CASES / "absent.spice")


# ------------------------------------------------------------------------------
# Agreement and parameter sets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fitted", [[1.03, 0.95, 1.0], [0.95, 1.03, 1.0], [1.0, 1.03, 0.95]])
def test_error_is_the_worst_either_sign(fitted):
    assert model.error_pct(fitted, [1.0, 1.0, 1.0]) == pytest.approx(5.0)


def test_error_is_relative_to_the_transistors():
    assert model.error_pct([2.0], [1.0]) == pytest.approx(100.0)
    assert model.error_pct([1.0], [2.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("fitted, measured", [
    ([1.0, 1.0], [1.0]), ([1.0], [0.0]), ([float("nan")], [1.0]), ([], []),
])
def test_error_refuses(fitted, measured):
    with pytest.raises(ModelError):
        model.error_pct(fitted, measured)


def test_param_diff_worst_parameter():
    fresh = typical()
    fresh.BETA = 4.04e-4
    fresh.C_NODE = 39e-15
    assert model.param_diff_pct(fresh, typical()) == pytest.approx(2.5)
    assert model.param_diff_pct(typical(), fresh) == pytest.approx(100 / 39, rel=1e-6)
    assert model.param_diff_pct(typical(), typical()) == 0.0


def test_param_diff_slope_by_its_effect_at_1ghz():
    fresh = typical()
    fresh.K_SLOPE = 1.1e-11
    assert model.param_diff_pct(fresh, typical()) == pytest.approx(0.2, rel=1e-6)


def test_param_diff_offset_by_its_tail_effect():
    fresh = typical()
    fresh.V_OFFSET = 0.001
    # 2 mV over Vov of 0.316 V at 20 uA
    assert model.param_diff_pct(fresh, typical()) == pytest.approx(0.632, rel=1e-3)


def test_header_round_trip(tmp_path):
    path = tmp_path / "qvco_model_tt.svh"
    path.write_text(model.header_text(typical(), "benches/model_blocks.py"))
    assert path.read_text().splitlines()[0].startswith("// Generated by `make model-params`")
    assert model.read_header(path) == typical()


@pytest.mark.parametrize("name", ["no_tt_macro.svh", "short_macro.svh", "absent.svh"])
def test_header_refuses(name):
    with pytest.raises(ModelError):
        model.read_header(CASES / name)
