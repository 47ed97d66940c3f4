# ==============================================================================
# test_bench.py  Known-answer tests of the tuning search and deck builder
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from measure import bench, model  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

CASES = REPOSITORY / "tests" / "cases" / "bench"


# ------------------------------------------------------------------------------
# Tuning search
# ------------------------------------------------------------------------------

def power_law(scale, exponent):
    return lambda itune: scale * (itune / 100e-6) ** exponent


@pytest.mark.parametrize("exponent", [0.6, 0.8, 1.1])
@pytest.mark.parametrize("target", [0.8, 1.0])
def test_search_finds_the_current(exponent, target):
    model = power_law(0.9, exponent)
    itune, frequency, trials = bench.search(model, target)
    expected = 100e-6 * (target / 0.9) ** (1 / exponent)
    assert abs(frequency / target - 1) <= bench.TOLERANCE
    assert itune == pytest.approx(expected, rel=0.01)
    assert trials <= 4


def test_search_moves_upward_for_a_slow_ring():
    # 0.5 GHz at the first guess: the answer lies above 100 uA.
    model = power_law(0.5, 0.8)
    itune, _, _ = bench.search(model, 1.0)
    assert itune > 100e-6


def test_search_target_out_of_range():
    with pytest.raises(bench.BenchError, match="outside the tuning range"):
        bench.search(power_law(0.1, 0.8), 1.0)


def test_search_dead_ring():
    with pytest.raises(bench.BenchError, match="no oscillation"):
        bench.search(lambda itune: 0.0, 1.0)


def test_search_gives_up():
    calls = iter([0.5, 2.0] * 10)
    with pytest.raises(bench.BenchError, match="no convergence"):
        bench.search(lambda itune: next(calls), 1.0)


def test_start_current_inverts_the_typical_model(tmp_path):
    header = tmp_path / "typical.svh"
    parameters = model.Parameters(VDD=1.8, VTP=0.67, BETA=3.3e-3, TAIL_GAIN=2.0, V_OFFSET=0.0,
                                  C_NODE=41e-15, K_DELAY=6.5, K_SLOPE=0.0, T_START=5e-9,
                                  T_RESTART=57e-9, T_PULSE=3e-9)
    header.write_text(model.header_text(parameters, "a test"))
    for target in (0.5, 1.0):
        itune = bench.start_current(target, header)
        assert parameters.frequency(itune) == pytest.approx(target * 1e9, rel=1e-6)
    assert bench.start_current(1.0, header) > bench.start_current(0.5, header) * 1.5


def test_start_current_needs_a_readable_model(tmp_path):
    header = tmp_path / "typical.svh"
    header.write_text("`define QVCO_MODEL_TT \\\n    .VDD (1.8)\n")
    with pytest.raises(bench.BenchError, match="typical model"):
        bench.start_current(1.0, header)
    with pytest.raises(bench.BenchError, match="typical model"):
        bench.start_current(1.0, tmp_path / "none.svh")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def corner(tmp_path):
    return bench.Corner(Path("/models/header.spice"), Path("/run/cells.spice"),
                        tmp_path, 1.8)


def test_deck_sets_itune_tstop_and_paths(tmp_path):
    text = bench.deck_text(corner(tmp_path), 87.5e-6, 45e-9)
    lines = text.splitlines()
    assert lines[1] == ".include /models/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".param itune = 8.750000e-05" in lines
    assert ".param tstop = 4.500000e-08" in lines
    assert f".include {REPOSITORY}/cells/qvco.spice" in lines
    assert "{vsupply}" not in text


def test_deck_moves_the_supply(tmp_path):
    text = bench.deck_text(corner(tmp_path), 80e-6, 45e-9, vdd=1.72)
    assert ".param vsupply = 1.7200" in text
    assert "{vdd}" not in text
    assert "Vdd  vdd  0 {vsupply}" in text


def test_deck_template_without_parameters(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.deck_text(corner(tmp_path), 80e-6, 45e-9,
                        template=CASES / "no_itune.sp")


def test_environment_incomplete(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.Corner.from_environment()


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def clocked_table(current):
    time = np.arange(0.0, 20e-9, 5e-12)
    phase = (time % 1e-9) / 1e-9
    clock = np.where(phase < 0.5, 1.8, 0.0)
    return {"time": time, "v(ck0)": clock, "i(vdd)": current(time, phase)}


def test_power_of_a_steady_current():
    table = clocked_table(lambda time, phase: np.full_like(time, -2e-3))
    assert bench.power_mw(table, 1.8) == pytest.approx(3.6, rel=1e-6)


def test_power_averages_whole_cycles():
    # 4 mA in the first half of each cycle and 0 in the second average to 2 mA.
    table = clocked_table(lambda time, phase: np.where(phase < 0.5, -4e-3, 0.0))
    assert bench.power_mw(table, 1.8) == pytest.approx(3.6, rel=0.01)


def test_power_needs_the_supply_current():
    table = clocked_table(lambda time, phase: np.zeros_like(time))
    del table["i(vdd)"]
    with pytest.raises(WaveformError):
        bench.power_mw(table, 1.8)
