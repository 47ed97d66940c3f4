# ==============================================================================
# model_fit.py  Real-number model against the whole VCO
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
from measure import bench, model, waveform  # noqa: E402

COMPARED  = (20e-6, 110e-6, 200e-6)
COMMITTED = ROOT / "model" / "qvco_model_tt.svh"
MODEL     = ROOT / "model" / "qvco_model.sv"
TESTBENCH = ROOT / "tests" / "qvco_model_fit_tb.sv"

# Run lengths from time zero (en rises at 5 ns). The ring starts within about
# 10 ns and its gate line settles within about 45 ns at 20 uA, so the last
# cycles of each run are steady.
TSTOP  = {20e-6: 95e-9, 110e-6: 45e-9, 200e-6: 40e-9}
CYCLES = 6


def label(itune: float) -> str:
    return f"{itune * 1e6:.0f}u"


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

def model_frequencies(parameters: model.Parameters, folder: Path) -> dict[float, float]:
    """Frequency of ck0 in GHz, timed from the model's own edges."""
    folder.mkdir(parents=True, exist_ok=True)
    header = model.header_text(parameters, "benches/model_fit.py", "QVCO_MODEL_FIT",
                               generated="the model_fit bench")
    (folder / "qvco_model_fit.svh").write_text(header)
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o",
                               str(folder / "model_fit.vvp"), str(MODEL), str(TESTBENCH)],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise bench.BenchError(f"iverilog failed: {compile_.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(folder / "model_fit.vvp")],
                            capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise bench.BenchError(f"vvp failed: {result.stdout.strip()} {result.stderr.strip()}")

    printed = dict(re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE))
    if printed.get("model_fit_tb_failures") != "0":
        raise bench.BenchError(f"model bench failed: {result.stdout.strip()}")
    frequencies = {}
    for itune in COMPARED:
        key = f"model_ghz_{label(itune)}"
        if key not in printed:
            raise bench.BenchError(f"model bench printed no {key}")
        frequencies[itune] = float(printed[key])
    return frequencies


# ------------------------------------------------------------------------------
# Whole VCO
# ------------------------------------------------------------------------------

def transistor_frequencies(corner: bench.Corner) -> dict[float, float]:
    frequencies = {}
    for itune in COMPARED:
        table = bench.run(corner, f"vco_{label(itune)}", itune, TSTOP[itune])
        frequencies[itune] = waveform.frequency_ghz(table, corner.vdd, cycles=CYCLES)
    return frequencies


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main() -> int:
    try:
        corner = bench.Corner.from_environment()
        parameters, points, extra = model_blocks.fit(corner)
        fitted = model_frequencies(parameters, corner.folder / "model")
        measured = transistor_frequencies(corner)
        error = model.error_pct([fitted[itune] for itune in COMPARED],
                                [measured[itune] for itune in COMPARED])
    except (bench.BenchError, model.ModelError, waveform.WaveformError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1

    model_blocks.print_fit(parameters, points, extra)
    for itune in COMPARED:
        print(f"model_ghz_{label(itune)} = {fitted[itune]:.4f}")
        print(f"transistor_ghz_{label(itune)} = {measured[itune]:.4f}")
        print(f"error_pct_{label(itune)} = {100 * (fitted[itune] / measured[itune] - 1):.3f}")
    print(f"error_pct = {error:.3f}")

    # a committed set that cannot be read leaves model_params unmeasured,
    # and the comparison above still stands
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        try:
            difference = model.param_diff_pct(parameters, model.read_header(COMMITTED))
        except model.ModelError as error:
            print(f"model_fit: {error}", file=sys.stderr)
            return 1
        print(f"param_diff_pct = {difference:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
