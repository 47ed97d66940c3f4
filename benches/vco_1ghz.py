# ==============================================================================
# vco_1ghz.py  Duty, power and quadrature at 1 GHz
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, waveform  # noqa: E402

TARGET_GHZ = 1.0
TSTOP      = 45e-9
PHASES     = ("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")


def main() -> int:
    corner = bench.Corner.from_environment()
    try:
        itune, frequency, trials, table = bench.search_run(corner, TARGET_GHZ, TSTOP)
        time = waveform.column(table, "time")
        phases = [waveform.column(table, name) for name in PHASES]
        duties = [waveform.duty_pct(time, values, corner.vdd) for values in phases]
        quadrature = waveform.quadrature_error_deg(time, phases, corner.vdd)
        power = bench.power_mw(table, corner.vdd)
    except (bench.BenchError, waveform.WaveformError) as error:
        print(f"vco_1ghz: {error}", file=sys.stderr)
        return 1

    print(f"itune_ua = {itune * 1e6:.3f}")
    print(f"freq_ghz = {frequency:.4f}")
    for duty in duties:
        print(f"duty_pct = {duty:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"quadrature_error_deg = {quadrature:.3f}")
    print(f"search_runs = {trials}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
