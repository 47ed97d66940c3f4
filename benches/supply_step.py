# ==============================================================================
# supply_step.py  Frequency shift for a static 100 mV supply step
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, waveform  # noqa: E402

TARGET_GHZ = 0.8
STEP_V     = 0.1
VDD_RANGE  = (1.62, 1.98)
TSTOP      = 50e-9


def main() -> int:
    corner = bench.Corner.from_environment()

    def frequency(itune, vdd):
        table = bench.run(corner, f"vdd_{vdd:.2f}", itune, TSTOP, vdd)
        return waveform.frequency_ghz(table, vdd)

    # steps that stay inside the supply range
    steps = [corner.vdd + sign * STEP_V for sign in (-1, 1)]
    steps = [vdd for vdd in steps
             if VDD_RANGE[0] - 1e-6 <= vdd <= VDD_RANGE[1] + 1e-6]

    try:
        itune, nominal, _, _ = bench.search_run(corner, TARGET_GHZ, TSTOP)
        shifts = [(vdd, 100 * (frequency(itune, vdd) / nominal - 1)) for vdd in steps]
    except (bench.BenchError, waveform.WaveformError) as error:
        print(f"supply_step: {error}", file=sys.stderr)
        return 1

    print(f"itune_ua = {itune * 1e6:.3f}")
    print(f"freq_ghz = {nominal:.4f}")
    for vdd, shift in shifts:
        print(f"supply step to {vdd:.2f} V: {shift:+.3f} %", file=sys.stderr)
        print(f"shift_pct = {abs(shift):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
