# ==============================================================================
# test_measure.py  Known-answer tests of the VCO waveform measures
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from measure import main_job, vco_figures, waveform  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

CASES  = REPOSITORY / "tests" / "cases" / "measure"
VDD    = 1.8
STEP   = 5e-12
EDGE   = 40e-12
PERIOD = 1e-9
DELAY  = 0.3e-9
ENABLE = 5e-9
START  = 12.3e-9
CM     = 1.3

FIGURE_LINE = re.compile(r"^[a-z_]+ = -?\d+(\.\d+)?$")
QUADRATURE  = (0.0, 90.0, 180.0, 270.0)
PHASE_NAMES = ("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")
RING_NAMES  = tuple(f"v(a{cell}{side})" for cell in range(4) for side in "pn")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def grid(end):
    return np.arange(0.0, end, STEP)


def pulses(time, rises, falls, edge=EDGE):
    """Trapezoid that crosses VDD/2 exactly at each given rise and fall."""
    knots = [(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, VDD) for t in rises]
    knots += [(t - edge / 2, VDD) for t in falls] + [(t + edge / 2, 0.0) for t in falls]
    if not knots:
        return np.zeros_like(time)
    knots.sort()
    return np.interp(time, [t for t, _ in knots], [v for _, v in knots])


def clock(time, period, delay=DELAY, duty=0.5):
    rises = np.arange(delay, time[-1], period)
    return pulses(time, rises, rises + duty * period)


def quadrature(time, offset=lambda cycle: QUADRATURE, stop=np.inf):
    """ck0 to ck270 at 1 GHz, each rise placed at offset(cycle) degrees."""
    cycles = [k for k in range(int(time[-1] / PERIOD) + 1) if DELAY + k * PERIOD < stop]
    waves = []
    for phase in range(4):
        rises = np.array([DELAY + (k + offset(k)[phase] / 360.0) * PERIOD for k in cycles])
        waves.append(pulses(time, rises, rises + PERIOD / 2))
    return waves


def offsets_at(changes):
    """Rise offsets in degrees, in quadrature except for the listed cycles."""
    return lambda cycle: changes.get(cycle, QUADRATURE)


def ring(time, common=(CM, CM, CM, CM)):
    """Eight ring nodes, 0.4 V differential, with the given cell common modes."""
    nodes = []
    for cell, level in enumerate(common):
        swing = 0.2 * np.sin(2 * np.pi * (time - DELAY) / PERIOD - cell * np.pi / 4)
        nodes += [level + swing, level - swing]
    return nodes


def vco_table(end=40e-9, start=START, offset=lambda cycle: QUADRATURE,
              stop=np.inf, common=(CM, CM, CM, CM)):
    """A run whose phases swing only 30 % of VDD before start."""
    time = grid(end)
    scale = np.where(time < start - STEP / 2, 0.3, 1.0)
    phases = [VDD / 2 + (wave - VDD / 2) * scale
              for wave in quadrature(time, offset, stop)]
    table = {"time": time}
    table.update(zip(PHASE_NAMES, phases))
    table["v(ckdiv)"] = clock(time, 16 * PERIOD, DELAY + 50e-12)
    table["v(en)"] = pulses(time, [ENABLE], [], edge=100e-12)
    table.update(zip(RING_NAMES, ring(time, common)))
    return table


def measure_startup(table, with_ring=True):
    ring_nodes = [table[name] for name in RING_NAMES] if with_ring else None
    return waveform.startup(table["time"], table["v(en)"],
                            [table[name] for name in PHASE_NAMES], VDD, ring_nodes)


def write_table(path, table):
    """Write a table the way ngspice wrdata does with numdgt=7."""
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<17}" for name in names).rstrip() + "\n")
        np.savetxt(handle, data, fmt=" %.7e", delimiter=" ")
    return path


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.vco_figures", *arguments],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=60)


def figures(stdout):
    lines = stdout.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines), lines
    return [(name, float(value)) for name, value in (line.split(" = ") for line in lines)]


# ------------------------------------------------------------------------------
# Table input
# ------------------------------------------------------------------------------

def test_read_table_drops_repeated_time(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time           v(ck0)           v(ck90)\n"
                    " 0.0000000e+00  0.0000000e+00  1.8000000e+00\n"
                    " 1.0000000e-13  6.2831849e-04  6.2825566e-08\n"
                    " 1.0000000e-13  6.2831849e-04  6.2825566e-08\n"
                    " 2.0000000e-13  1.2566370e-03  1.2565113e-07\n")
    table = waveform.read_table(path)
    assert list(table) == ["time", "v(ck0)", "v(ck90)"]
    assert np.allclose(table["time"], [0.0, 1e-13, 2e-13], rtol=0, atol=1e-20)
    assert table["v(ck90)"][0] == 1.8
    assert waveform.column(table, "V(CK0)") is table["v(ck0)"]


BAD_TABLES = sorted(path.name for path in CASES.glob("*.txt")) + ["missing.txt"]


@pytest.mark.parametrize("name", BAD_TABLES)
def test_read_table_rejects_bad_input(name):
    with pytest.raises(WaveformError):
        waveform.read_table(CASES / name)


@pytest.mark.parametrize("name", BAD_TABLES)
def test_cli_exits_on_bad_input(name, capsys):
    code = vco_figures.main(["--table", str(CASES / name), "--vdd", "1.8",
                             "--figures", "freq"])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    assert "vco_figures: table:" in output.err


def test_module_exits_on_missing_table(tmp_path):
    result = run_module("--table", str(tmp_path / "waves=1.txt"), "--vdd", "1.8",
                        "--figures", "freq")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr and "=" not in result.stderr


def test_signal_missing_from_table():
    with pytest.raises(WaveformError):
        waveform.column({"time": np.zeros(2)}, "v(ck0)")


# ------------------------------------------------------------------------------
# Crossings, frequency, divide ratio, duty
# ------------------------------------------------------------------------------

def test_crossings_interpolate_and_count_a_touching_sample_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert np.allclose(waveform.crossings(time, values, 0.5), [0.5])
    assert np.allclose(waveform.crossings(time, values, 0.5, "fall"), [3.5])
    assert np.allclose(waveform.crossings(time, values, 1.0), [1.0])
    assert np.allclose(waveform.crossings(time, values, 1.0, "fall"), [3.0])
    assert np.allclose(waveform.crossings(time, values, 1.5, "both"), [1.5, 2.5])


def test_frequency_1p25_ghz():
    time = grid(20e-9)
    hertz = waveform.frequency_hz(time, clock(time, 0.8e-9), VDD)
    assert hertz == pytest.approx(1.25e9, rel=1e-6)


def test_frequency_uses_the_last_periods():
    time = grid(40e-9)
    slow = DELAY + np.arange(20) * 1e-9
    fast = slow[-1] + np.arange(1, 21) * 0.8e-9
    rises = np.concatenate((slow, fast))
    periods = np.diff(rises, append=rises[-1] + 0.8e-9)
    wave = pulses(time, rises, rises + periods / 2)
    assert waveform.frequency_hz(time, wave, VDD, cycles=8) == pytest.approx(1.25e9, rel=1e-6)


def test_frequency_needs_three_periods():
    time = grid(3.0e-9)
    wave = clock(time, 0.9e-9)
    with pytest.raises(WaveformError):
        waveform.frequency_hz(time, wave, VDD)
    time = grid(3.3e-9)
    assert waveform.frequency_hz(time, clock(time, 0.9e-9), VDD) == pytest.approx(1e9 / 0.9, rel=1e-6)


def test_frequency_ghz_of_a_table_file(tmp_path):
    time = grid(20e-9)
    path = write_table(tmp_path / "waves.txt", {"time": time, "v(ck0)": clock(time, 0.8e-9)})
    assert waveform.frequency_ghz(path, VDD) == pytest.approx(1.25, abs=1e-5)


@pytest.mark.parametrize("ratio", [8, 16, 32])
def test_divide_ratio(ratio):
    time = grid(3 * ratio * PERIOD + 2e-9)
    fast = clock(time, PERIOD)
    slow = clock(time, ratio * PERIOD, DELAY + 50e-12)
    assert waveform.divide_ratio(time, fast, slow, VDD, 0.0) == pytest.approx(ratio, abs=1e-6)


def test_divide_ratio_ignores_ck0_outside_the_window():
    time = grid(70e-9)
    rises = np.concatenate((DELAY + 2e-9 * np.arange(10), 19.3e-9 + 1e-9 * np.arange(51)))
    fast = pulses(time, rises, rises + 0.5e-9)
    slow_rises = rises[10::16] + 50e-12
    slow = pulses(time, slow_rises, slow_rises + 8e-9)
    assert waveform.divide_ratio(time, fast, slow, VDD, 0.0) == pytest.approx(16.0, abs=1e-6)


def test_divide_ratio_needs_two_divided_periods():
    time = grid(30e-9)
    with pytest.raises(WaveformError):
        waveform.divide_ratio(time, clock(time, PERIOD), clock(time, 16 * PERIOD), VDD, 0.0)


def stray_edge_run(end):
    """ck0 from enable on, ckdiv with one stray rise at 1.2 ns while en is low.

    Counted from the stray edge, 7 ckdiv periods would hold 104 ck0 rises and
    read 14.86.
    """
    time = grid(end)
    rises = ENABLE + DELAY + PERIOD * np.arange(int((end - ENABLE) / PERIOD))
    fast = pulses(time, rises, rises + PERIOD / 2)
    divided = rises[8::16] + 50e-12
    slow_rises = np.concatenate(([1.2e-9], divided))
    slow = pulses(time, slow_rises, np.concatenate(([2.0e-9], divided + 8 * PERIOD)))
    return time, fast, slow


def test_divide_ratio_skips_a_stray_edge_before_enable():
    time, fast, slow = stray_edge_run(60e-9)
    started = ENABLE + 2e-9
    assert waveform.divide_ratio(time, fast, slow, VDD, started) == pytest.approx(16.0, abs=1e-6)


def test_divide_ratio_fails_when_the_run_is_too_short():
    # Two whole periods after the stray edge, but not after the start-up.
    time, fast, slow = stray_edge_run(32e-9)
    with pytest.raises(WaveformError, match="too short"):
        waveform.divide_ratio(time, fast, slow, VDD, ENABLE + 2e-9)


def test_cli_divide_ratio_window_opens_after_startup(tmp_path, capsys):
    table = vco_table(end=60e-9)
    time = table["time"]
    divided = DELAY + 50e-12 + 16 * PERIOD * np.arange(1, 4)
    table["v(ckdiv)"] = pulses(time, np.concatenate(([1.2e-9], divided)),
                               np.concatenate(([2.0e-9], divided + 8 * PERIOD)))
    path = write_table(tmp_path / "waves.txt", table)
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8", "--ring", RING_OPTION,
                             "--figures", "divide_ratio"])
    assert code == 0
    assert figures(capsys.readouterr().out) == [("divide_ratio", 16.0)]


@pytest.mark.parametrize("duty", [40.0, 60.0])
def test_duty(duty):
    time = grid(20e-9)
    wave = clock(time, PERIOD, duty=duty / 100)
    assert waveform.duty_pct(time, wave, VDD) == pytest.approx(duty, abs=1e-3)


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------

def quadrature_error(offset, end=13e-9, stop=np.inf):
    time = grid(end)
    return waveform.quadrature_error_deg(time, quadrature(time, offset, stop), VDD)


def test_quadrature_ideal():
    assert quadrature_error(lambda cycle: QUADRATURE) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("offsets", [(0, 80, 180, 270), (0, 80, 175, 270)])
def test_quadrature_one_spacing_at_80_degrees(offsets):
    assert quadrature_error(lambda cycle: offsets) == pytest.approx(10.0, abs=1e-3)


def test_quadrature_swapped_90_and_270():
    assert quadrature_error(lambda cycle: (0, 270, 180, 90)) == pytest.approx(180.0, abs=1e-3)


@pytest.mark.parametrize("errors", [(3.0, 7.0), (7.0, 3.0)])
def test_quadrature_worst_of_two_cycles(errors):
    offset = offsets_at({6: (0, 90 + errors[0], 180, 270), 9: (0, 90 + errors[1], 180, 270)})
    assert quadrature_error(offset) == pytest.approx(7.0, abs=1e-3)


def test_quadrature_ignores_cycles_before_the_last():
    assert quadrature_error(offsets_at({1: (0, 120, 180, 270)})) == pytest.approx(0.0, abs=1e-3)


def test_quadrature_missing_edge():
    time = grid(13e-9)
    waves = quadrature(time)
    waves[3] = quadrature(time, stop=6e-9)[3]
    with pytest.raises(WaveformError):
        waveform.quadrature_error_deg(time, waves, VDD)


# ------------------------------------------------------------------------------
# Start-up and ring common mode
# ------------------------------------------------------------------------------

def test_startup_after_weak_swing():
    result = measure_startup(vco_table())
    assert result.startup_ns == pytest.approx(7.3, abs=1e-3)
    assert result.cm_band_mv == pytest.approx(0.0, abs=0.01)
    assert result.cm_spread_mv == pytest.approx(0.0, abs=0.01)


def test_startup_after_bad_spacing():
    offset = offsets_at({cycle: (0, 130, 180, 270) for cycle in range(12)})
    result = measure_startup(vco_table(start=0.0, offset=offset))
    assert result.startup_ns == pytest.approx(7.3, abs=1e-3)


def test_startup_counts_cycles_from_enable_only():
    result = measure_startup(vco_table(start=0.0))
    assert result.startup_ns == pytest.approx(0.3, abs=1e-3)


def test_startup_moves_past_a_late_bad_cycle():
    result = measure_startup(vco_table(offset=offsets_at({30: (0, 115, 180, 270)})))
    assert result.startup_ns == pytest.approx(26.3, abs=1e-3)


@pytest.mark.parametrize("end, good", [(16e-9, False), (17e-9, True)])
def test_startup_needs_four_good_cycles(end, good):
    if good:
        assert measure_startup(vco_table(end=end)).startup_ns == pytest.approx(7.3, abs=1e-3)
    else:
        with pytest.raises(WaveformError):
            measure_startup(vco_table(end=end))


def test_startup_ring_stops_halfway():
    with pytest.raises(WaveformError):
        measure_startup(vco_table(stop=25e-9))


@pytest.mark.parametrize("state", ["latched", "small"])
def test_startup_dead_ring(state):
    table = vco_table(start=np.inf)
    if state == "latched":
        for name, level in zip(PHASE_NAMES, (VDD, VDD, 0.0, 0.0)):
            table[name] = np.full_like(table["time"], level)
    with pytest.raises(WaveformError):
        measure_startup(table)


def test_startup_ringing_common_mode():
    time = grid(40e-9)
    ringing = CM + 0.2 * np.sin(2 * np.pi * time / 7.3e-9)
    with pytest.raises(WaveformError):
        measure_startup(vco_table(common=(ringing,) * 4))


@pytest.mark.parametrize("cell", [0, 2])
def test_startup_waits_for_common_mode_to_settle(cell):
    # A 100 mV step at 20 ns spoils the cycle from 19.3 to 20.3 ns, so the
    # steady run begins with the ck0 rise at 20.3 ns, 15.3 ns after en.
    time = grid(40e-9)
    common = [np.full_like(time, CM) for _ in range(4)]
    common[cell] = np.where(time < 20e-9, CM + 0.1, CM)
    result = measure_startup(vco_table(common=common))
    assert result.startup_ns == pytest.approx(15.3, abs=0.01)


@pytest.mark.parametrize("shifted", [(1, 3), (0, 2)])
def test_startup_shifted_odd_even_common_mode(shifted):
    common = [CM + (0.1 if cell in shifted else 0.0) for cell in range(4)]
    result = measure_startup(vco_table(common=common))
    assert result.cm_spread_mv == pytest.approx(100.0, abs=0.01)
    assert result.cm_band_mv == pytest.approx(0.0, abs=0.01)
    assert "differ" in result.fault
    with pytest.raises(WaveformError):
        result.startup_ns


@pytest.mark.parametrize("bands", [(10.0, 20.0), (20.0, 10.0)])
def test_common_mode_band_worst_cell(bands):
    # Steady cycles run from 12.3 to 39.3 ns, so their midpoints span 26 ns
    # around 25.8 ns, and a linear drift gives an exact band and no spread.
    time = grid(40e-9)
    drift = [1e-3 * band / 26e-9 * (time - 25.8e-9) for band in bands]
    common = (CM + drift[0], CM, CM + drift[1], CM)
    table = vco_table(common=common)
    result = waveform.startup(table["time"], table["v(en)"],
                              [table[name] for name in PHASE_NAMES], VDD,
                              [table[name] for name in RING_NAMES],
                              cm_band_limit_mv=60.0)
    assert result.cm_band_mv == pytest.approx(20.0, abs=0.01)
    assert result.cm_spread_mv == pytest.approx(0.0, abs=0.01)
    assert result.startup_ns == pytest.approx(7.3, abs=1e-3)


@pytest.mark.parametrize("event, expected", [(10e-9, 2.3), (20e-9, 0.3)])
def test_startup_from_an_event(event, expected):
    # en rises at 5 ns and the steady run begins with the ck0 rise at 12.3 ns.
    # From an event at 10 ns the first cycle counted is the one at 10.3 ns.
    table = vco_table()
    result = waveform.startup(table["time"], table["v(en)"],
                              [table[name] for name in PHASE_NAMES], VDD,
                              event=event)
    assert result.startup_ns == pytest.approx(expected, abs=1e-3)
    assert result.enable_s == event


@pytest.mark.parametrize("event", [-1e-9, 40e-9])
def test_startup_event_outside_the_run(event):
    table = vco_table()
    with pytest.raises(waveform.InputError, match="outside the run"):
        waveform.startup(table["time"], table["v(en)"],
                         [table[name] for name in PHASE_NAMES], VDD, event=event)


@pytest.mark.parametrize("rises, expected", [([], 0), ([3e-9], 1), ([3e-9, 9e-9, 21e-9], 3)])
def test_pulse_count(rises, expected):
    time = grid(30e-9)
    wave = pulses(time, np.array(rises), np.array(rises) + 2e-9)
    assert waveform.pulse_count(time, wave, VDD) == expected


def test_pulse_count_of_an_output_that_starts_high():
    time = grid(30e-9)
    wave = pulses(time, np.array([10e-9]), np.array([2e-9, 12e-9]))
    wave[:np.searchsorted(time, 2e-9 - EDGE)] = VDD
    assert waveform.pulse_count(time, wave, VDD) == 2


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

RING_OPTION = ",".join(RING_NAMES)


def test_module_prints_every_figure(tmp_path):
    path = write_table(tmp_path / "waves.txt", vco_table(end=60e-9))
    result = run_module("--table", str(path), "--vdd", "1.8", "--ring", RING_OPTION,
                        "--figures", "freq,divide_ratio,startup,duty,quadrature")
    assert result.returncode == 0, result.stderr
    expected = [("freq_ghz", 1.0), ("divide_ratio", 16.0), ("cm_band_mv", 0.0),
                ("cm_spread_mv", 0.0), ("startup_ns", 7.3)]
    expected += [("duty_pct", 50.0)] * 4 + [("quadrature_error_deg", 0.0)]
    assert figures(result.stdout) == expected
    assert "vco_figures" not in result.stderr


def test_cli_withholds_startup_on_common_mode_fault(tmp_path, capsys):
    table = vco_table(common=(CM, CM + 0.1, CM, CM + 0.1))
    path = write_table(tmp_path / "waves.txt", table)
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8", "--ring", RING_OPTION,
                             "--figures", "startup,quadrature"])
    output = capsys.readouterr()
    assert code == 0
    assert figures(output.out) == [("cm_band_mv", 0.0), ("cm_spread_mv", 100.0),
                                   ("quadrature_error_deg", 0.0)]
    assert "differ by 100.0 mV" in output.err
    assert "=" not in output.err


def test_cli_missing_signals(tmp_path, capsys):
    table = vco_table()
    del table["v(ckdiv)"], table["v(ck90)"]
    path = write_table(tmp_path / "waves.txt", table)
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8",
                             "--figures", "freq,divide_ratio,duty"])
    output = capsys.readouterr()
    assert code == 1
    assert figures(output.out) == [("freq_ghz", 1.0)]
    assert "v(ckdiv)" in output.err and "v(ck90)" in output.err


def test_cli_dead_ring_reads_zero_ratio(tmp_path, capsys):
    # No ck0 edge at all: the ratio reads 0 and fails the function row on a
    # figure; frequency and start-up are left out and fail as unmeasured.
    table = vco_table(stop=0.0)
    path = write_table(tmp_path / "waves.txt", table)
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8",
                             "--figures", "freq,divide_ratio,startup"])
    output = capsys.readouterr()
    assert code == 0
    assert figures(output.out) == [("divide_ratio", 0.0)]
    assert "freq" in output.err and "startup" in output.err


# ------------------------------------------------------------------------------
# Low level of the falling ring nodes
# ------------------------------------------------------------------------------

LOW = 0.9


def falling_node(time, fall):
    """1 GHz node that ramps linearly from VDD to LOW in fall seconds."""
    knots = []
    for start in np.arange(0.2e-9, time[-1], PERIOD):
        knots += [(start, VDD), (start + fall, LOW),
                  (start + PERIOD / 2, LOW), (start + PERIOD / 2 + fall, VDD)]
    return np.interp(time, *zip(*knots))


@pytest.mark.parametrize("order", [(400e-12, 300e-12), (300e-12, 400e-12)])
def test_fall_residual_worst_node(order):
    # Read 125 ps after the mid crossing: a 400 ps ramp still has 75 ps, or
    # 18.75 % of the swing, to go; a 300 ps ramp 8.33 %.
    time = grid(20e-9)
    nodes = [falling_node(time, fall) for fall in order]
    residual = waveform.fall_residual_pct(time, nodes, LOW, VDD, PERIOD)
    assert residual == pytest.approx(18.75, abs=0.05)


def test_fall_residual_settled_node():
    time = grid(20e-9)
    residual = waveform.fall_residual_pct(time, [falling_node(time, 200e-12)],
                                          LOW, VDD, PERIOD)
    assert residual == pytest.approx(0.0, abs=0.05)


def test_fall_residual_needs_falls():
    time = grid(5e-9)
    with pytest.raises(WaveformError):
        waveform.fall_residual_pct(time, [falling_node(time, 300e-12)], LOW, VDD, PERIOD)


def test_fall_residual_low_above_supply():
    time = grid(20e-9)
    with pytest.raises(WaveformError):
        waveform.fall_residual_pct(time, [falling_node(time, 300e-12)], VDD, LOW, PERIOD)


# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

BLOCK_LINE = re.compile(r"^  (\S.*?)\s+(-?\d+\.\d+)(?: \S+)?$")


def run_folder(path, log="Note: Simulation executed from .control section\n"):
    table = vco_table(end=60e-9)
    table = {("v(xdut.o" + name[3:] if name.startswith("v(a") else name): values
             for name, values in table.items()}
    table["i(vdd)"] = np.full_like(table["time"], -2e-3)
    path.mkdir()
    write_table(path / "waves.txt", table)
    (path / "run.sp").write_text("* run at tt\n.param vdd=1.8\n.param itune=200u\n")
    (path / "run.log").write_text(log)
    return path


def test_main_job_prints_one_block(tmp_path, capsys):
    run_folder(tmp_path / "tt_itune_0.0002")
    assert main_job.main([str(tmp_path), "--corner", "tt", "--itune", "200u"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("qvco at tt, 1.80 V, itune 200u")
    assert [line.split()[1] for line in lines[2:6]] == ["ck0", "ck90", "ck180", "ck270"]
    values = dict((name, float(value)) for name, value in
                  (BLOCK_LINE.match(line).groups() for line in lines[1:]))
    assert values["frequency"] == pytest.approx(1.0, abs=1e-4)
    assert values["divide ratio"] == pytest.approx(16.0)
    assert values["start-up"] == pytest.approx(7.3, abs=0.01)
    assert values["power"] == pytest.approx(3.6, abs=1e-3)


def test_main_job_fails_on_a_simulation_error(tmp_path, capsys):
    run_folder(tmp_path / "tt_itune_0.0002", log="Error: no such vector\n")
    assert main_job.main([str(tmp_path), "--corner", "tt", "--itune", "200u"]) == 1
    assert "ngspice reported an error" in capsys.readouterr().err


def test_main_job_fails_without_a_run(tmp_path, capsys):
    run_folder(tmp_path / "ss_cold_itune_2e-05")
    assert main_job.main([str(tmp_path), "--corner", "tt", "--itune", "20u"]) == 1
    assert "0 runs of tt" in capsys.readouterr().err
    assert main_job.main([str(tmp_path / "none"), "--corner", "tt", "--itune", "20u"]) == 1


def test_main_job_fails_on_two_runs_of_the_corner(tmp_path, capsys):
    run_folder(tmp_path / "tt_itune_0.0002")
    run_folder(tmp_path / "tt_itune_2e-05")
    assert main_job.main([str(tmp_path), "--corner", "tt", "--itune", "200u"]) == 1
    assert "2 runs of tt" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Restart runs: event, window end, restart pulses
# ------------------------------------------------------------------------------

def restart_table(end=40e-9, restarts=()):
    table = vco_table(end=end)
    time = table["time"]
    rises = np.array(restarts, dtype=float)
    table["v(restarted)"] = pulses(time, rises, rises + 3e-9)
    return table


def test_cli_startup_from_start_option(tmp_path, capsys):
    path = write_table(tmp_path / "waves.txt", restart_table())
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8", "--start", "10e-9",
                             "--figures", "startup"])
    assert code == 0
    assert figures(capsys.readouterr().out) == [("startup_ns", 2.3)]


def test_cli_stop_cuts_the_run(tmp_path, capsys):
    # The ring stops at 25 ns; measured only up to 25 ns it runs to the end.
    table = vco_table(stop=25e-9)
    path = write_table(tmp_path / "waves.txt", table)
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8", "--figures", "startup"])
    assert code == 0 and figures(capsys.readouterr().out) == []
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8", "--stop", "25e-9",
                             "--figures", "startup"])
    assert code == 0
    assert figures(capsys.readouterr().out) == [("startup_ns", 7.3)]


def test_cli_stop_before_start_fails(tmp_path):
    path = write_table(tmp_path / "waves.txt", restart_table())
    with pytest.raises(SystemExit) as exit_status:
        vco_figures.main(["--table", str(path), "--vdd", "1.8", "--start", "20e-9",
                          "--stop", "10e-9", "--figures", "startup"])
    assert exit_status.value.code == 2


def test_cli_start_outside_the_run_fails(tmp_path, capsys):
    path = write_table(tmp_path / "waves.txt", restart_table())
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8", "--start", "50e-9",
                             "--figures", "startup"])
    output = capsys.readouterr()
    assert code == 1
    assert figures(output.out) == []
    assert "outside the run" in output.err


@pytest.mark.parametrize("restarts", [(), (8e-9,), (8e-9, 20e-9, 31e-9)])
def test_cli_counts_restarts(tmp_path, capsys, restarts):
    path = write_table(tmp_path / "waves.txt", restart_table(restarts=restarts))
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8", "--figures", "restarts"])
    assert code == 0
    assert figures(capsys.readouterr().out) == [("restarts", len(restarts))]


def test_cli_restarts_without_the_signal_fails(tmp_path, capsys):
    path = write_table(tmp_path / "waves.txt", vco_table())
    code = vco_figures.main(["--table", str(path), "--vdd", "1.8", "--figures", "restarts"])
    output = capsys.readouterr()
    assert code == 1
    assert figures(output.out) == []
    assert "v(restarted)" in output.err


def test_cli_divide_ratio_over_one_period(tmp_path, capsys):
    # One ckdiv period after the start-up at 12.3 ns, not two.
    table = vco_table(end=33e-9)
    table["v(ckdiv)"] = clock(table["time"], 16 * PERIOD, DELAY + 50e-12 - 2 * PERIOD)
    path = write_table(tmp_path / "waves.txt", table)
    arguments = ["--table", str(path), "--vdd", "1.8", "--figures", "divide_ratio"]
    assert vco_figures.main(arguments) == 0
    assert figures(capsys.readouterr().out) == []
    assert vco_figures.main(arguments + ["--divided-periods", "1"]) == 0
    assert figures(capsys.readouterr().out) == [("divide_ratio", 16.0)]


def test_cli_divided_periods_must_be_positive(tmp_path):
    path = write_table(tmp_path / "waves.txt", vco_table())
    with pytest.raises(SystemExit):
        vco_figures.main(["--table", str(path), "--vdd", "1.8", "--divided-periods", "0",
                          "--figures", "divide_ratio"])
