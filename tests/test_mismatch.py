# ==============================================================================
# test_mismatch.py  Known-answer tests of the mismatch statistics
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY))

from measure import mismatch  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

VDD    = 1.8
STEP   = 5e-12
PERIOD = 1e-9


def sample(quadrature, duty, spacing=(90.0, 90.0, 90.0, 90.0), ring=(90.0, 90.0, 90.0, 90.0)):
    return {"quadrature": quadrature, "duty": list(duty), "spacing": np.array(spacing),
            "ring": np.array(ring)}


def values(lines, label):
    line = next(line for line in lines if line.startswith(label))
    words = line[len(label):].split()
    return {words[k].rstrip(":"): float(words[k + 1]) for k in range(0, len(words) - 1, 2)
            if words[k] in ("mean", "sigma", "worst")} | {"within": float(words[-1])}


def test_quadrature_statistics():
    lines = mismatch.summary([sample(2.0, [50] * 4), sample(6.0, [50] * 4),
                              sample(4.0, [50] * 4)])
    assert values(lines, "quadrature error (deg)") == pytest.approx(
        {"mean": 4.0, "sigma": 2.0, "worst": 6.0, "within": 2})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_duty_worst_is_furthest_from_half(order):
    duties = [[50, 52, 50, 50], [43, 50, 50, 56]]
    lines = mismatch.summary([sample(1.0, duties[k]) for k in order])
    assert values(lines, "duty (%)")["worst"] == 43.0
    assert values(lines, "duty (%)")["within"] == 1


def test_spacing_sigma_of_each_pair():
    lines = mismatch.summary([sample(1.0, [50] * 4, (88, 90, 92, 90)),
                              sample(1.0, [50] * 4, (92, 90, 88, 90))])
    first = values(lines, "spacing ck0 to ck90")
    assert first["mean"] == 90.0 and first["sigma"] == pytest.approx(2.83, abs=0.01)
    assert values(lines, "spacing ck270 to ck0")["sigma"] == 0.0


def test_split_of_ring_and_converter():
    lines = mismatch.summary([sample(1.0, [50] * 4, (88, 90, 92, 90), (89, 90, 91, 90)),
                              sample(1.0, [50] * 4, (92, 90, 88, 90), (91, 90, 89, 90))])
    assert values(lines, "ring ck0 to ck90")["sigma"] == pytest.approx(1.41, abs=0.01)
    converter = values(lines, "converter ck0 to ck90")
    assert converter["mean"] == 0.0 and converter["sigma"] == pytest.approx(1.41, abs=0.01)
    assert values(lines, "converter ck90 to ck180")["sigma"] == 0.0


def write_sample(folder, log, offsets=(0.0, 90.0, 180.0, 270.0), run="itune_120.00u",
                 ring=(-30.0, 60.0), columns_written=None):
    """A sample's log and converged run: four phases at their offsets, and the
    differential outputs of ring cells 0 and 2 crossing zero at theirs."""
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    run = folder / run
    run.mkdir()
    time = np.arange(0.0, 20e-9, STEP)
    columns = [time]
    for offset in offsets:
        phase = 2 * np.pi * (time / PERIOD - offset / 360.0)
        columns.append(VDD / 2 * (1 + np.sin(phase)))
    for offset in ring:
        phase = 2 * np.pi * (time / PERIOD - offset / 360.0)
        columns += [1.3 + 0.2 * np.sin(phase), 1.3 - 0.2 * np.sin(phase)]
    header = ("time v(ck0) v(ck90) v(ck180) v(ck270) "
              "v(xdut.o0p) v(xdut.o0n) v(xdut.o2p) v(xdut.o2n)\n")
    if columns_written is not None:
        header = " ".join(header.split()[:columns_written]) + "\n"
        columns = columns[:columns_written]
    (run / "waves.txt").write_text(header + "\n".join(
        " ".join(f"{value:.7e}" for value in row) for row in np.column_stack(columns)))


LOG = ("itune_ua = 120.000\nfreq_ghz = 1.0\nduty_pct = 50.0\nduty_pct = 50.0\n"
       "duty_pct = 50.0\nduty_pct = 50.0\nquadrature_error_deg = 3.0\n")


def test_read_sample_spacings(tmp_path):
    write_sample(tmp_path / "tt_sample_1", LOG, (0.0, 80.0, 180.0, 270.0), ring=(-30.0, 55.0))
    result = mismatch.read_sample(tmp_path / "tt_sample_1", VDD)
    assert result["quadrature"] == 3.0
    assert result["spacing"] == pytest.approx([80.0, 100.0, 90.0, 90.0], abs=0.01)
    assert result["ring"] == pytest.approx([85.0, 95.0, 85.0, 95.0], abs=0.01)


def test_read_sample_needs_the_ring(tmp_path):
    write_sample(tmp_path / "tt_sample_1", LOG, columns_written=5)
    with pytest.raises(WaveformError, match="xdut.o0p"):
        mismatch.read_sample(tmp_path / "tt_sample_1", VDD)


def test_read_sample_rejects_a_missing_figure(tmp_path):
    write_sample(tmp_path / "tt_sample_1", LOG.replace("duty_pct = 50.0\n", "", 1))
    with pytest.raises(WaveformError, match="duty_pct printed 3 times"):
        mismatch.read_sample(tmp_path / "tt_sample_1", VDD)


def test_main_fails_on_a_failed_sample(tmp_path, capsys):
    for number in (1, 2):
        write_sample(tmp_path / f"tt_sample_{number}", LOG)
    write_sample(tmp_path / "tt_sample_3", "ngspice failed\n")
    assert mismatch.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "samples                  2" in captured.out
    assert "tt_sample_3" in captured.err


def test_read_sample_finds_a_run_rounded_down(tmp_path):
    log = LOG.replace("itune_ua = 120.000", "itune_ua = 129.455")
    write_sample(tmp_path / "tt_sample_1", log, run="itune_129.45u")
    result = mismatch.read_sample(tmp_path / "tt_sample_1", VDD)
    assert result["spacing"] == pytest.approx([90.0, 90.0, 90.0, 90.0], abs=0.01)


def test_read_sample_without_its_run(tmp_path):
    log = LOG.replace("itune_ua = 120.000", "itune_ua = 131.000")
    write_sample(tmp_path / "tt_sample_1", log)
    with pytest.raises(WaveformError, match="no run folder for itune 131.000"):
        mismatch.read_sample(tmp_path / "tt_sample_1", VDD)
