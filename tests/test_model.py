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
                      C_NODE=40e-15, K_DELAY=5.5, K_SLOPE=0.0, T_START=20e-9)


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
# Ring period
# ------------------------------------------------------------------------------

def test_steady_period_known_answer():
    time = np.arange(0, 20e-9, 1e-12)
    assert model.steady_period(time, np.sin(2 * np.pi * 0.8e9 * time)) == pytest.approx(1.25e-9, rel=1e-4)


def test_steady_period_rejects_a_drifting_ring():
    time = np.arange(0, 20e-9, 1e-12)
    chirp = np.sin(2 * np.pi * (0.5e9 * time + 0.5 * 5e16 * time ** 2))
    with pytest.raises(ModelError, match="not steady"):
        model.steady_period(time, chirp)


def test_steady_period_needs_two_windows():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ModelError, match="needed"):
        model.steady_period(time, np.sin(2 * np.pi * 0.8e9 * time))
    with pytest.raises(ModelError):
        model.steady_period(time, np.ones_like(time))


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


# ------------------------------------------------------------------------------
# Start-up from the kick
# ------------------------------------------------------------------------------

def growing_ring(rate=2e8, period=4e-9, kick=0.2e-9, stop=60e-9):
    time = np.linspace(0, stop, 60001)
    envelope = np.minimum(0.01 * np.exp(rate * np.maximum(time - kick, 0)), 1.0)
    return time, envelope * np.sin(2 * np.pi * (time - kick) / period)


def test_start_time_known_answer():
    # the envelope reaches 0.9 at ln(90) / rate after the kick; the half-cycle
    # peak that first clears it lies within half a period after that
    time, values = growing_ring()
    expected = math.log(90) / 2e8
    found = model.start_time(time, values, 0.2e-9)
    assert expected - 0.1e-9 <= found <= expected + 2.1e-9


def test_start_time_doubles_with_slower_growth():
    time, fast = growing_ring(rate=2e8, stop=80e-9)
    _, slow = growing_ring(rate=1e8, stop=80e-9)
    ratio = model.start_time(time, slow, 0.2e-9) / model.start_time(time, fast, 0.2e-9)
    assert 1.7 < ratio < 2.3


def test_start_time_refuses_a_dead_ring():
    time = np.linspace(0, 50e-9, 5001)
    with pytest.raises(ModelError):
        model.start_time(time, 1e-3 * np.ones_like(time), 0.2e-9)


def test_start_time_refuses_garbled_columns():
    with pytest.raises(ModelError):
        model.start_time(np.arange(10.0), np.arange(5.0), 0.0)
