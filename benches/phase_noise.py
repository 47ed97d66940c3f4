# ==============================================================================
# phase_noise.py  Thermal phase-noise estimate at 1 GHz from .noise
# ==============================================================================
"""An estimate, not a simulation of phase noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient. The tuning current for 1 GHz is found on the whole VCO, then
.noise gives the noise current S_i at the falling node of a switched delay
cell on the same bias. Each of the 2N = 8 transitions in a period gets the
thermal timing variance of the ring-oscillator jitter expression (Lecture 27,
Ring oscillator, section Phase Noise in Ring Oscillator),

    sigma_td^2 = S_i t_d / (2 I^2) + k T C / I^2,   t_d = 1 / (2 N f0),

with I the tail current and C = I t_d / (0.69 Vsw). The period variance is
sigma_T^2 = 2N sigma_td^2 and L(df) = sigma_T^2 f0^3 / (2 df^2).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, waveform  # noqa: E402

TARGET_GHZ = 1.0
OFFSET_HZ  = 1e6
SPOT_HZ    = 1e8
STAGES     = 4
BOLTZMANN  = 1.380649e-23
TSTOP      = 45e-9

NOISE_DECK = """phase_noise: noise current at the falling node of a switched cell
.include {header}
.include {netlist}
.include {root}/cells/qvco_bias.spice
.include {root}/cells/qvco_replica.spice
.include {root}/cells/qvco_ota.spice
.include {root}/cells/qvco_bias_diode.spice
.include {root}/cells/qvco_delay_cell.spice
Vdd vdd 0 {{vdd}}
Iitune itune 0 {itune:.6e}
Ritune itune 0 1meg
Citune itune 0 1p
XBIAS itune vbn vrep vrep vdd 0 qvco_bias
XC vdd itune outp outn 0 0 tail itune vbn vdd 0 qvco_delay_cell
Iprobe 0 outn dc 0 ac 1
Vnoise nref 0 dc 0 ac 1
Rnoise nref 0 1k
.control
noise v(outn) Vnoise dec 20 1e6 1e9
setplot noise1
print onoise_spectrum[{index}]
ac dec 20 1e6 1e9
let zmag = abs(v(outn))
print zmag[{index}]
print @m.xc.xmtail.msky130_fd_pr__nfet_01v8[id]
.endc
.end
"""


def number(text, name):
    match = re.search(rf"^{re.escape(name)}\S*\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise bench.BenchError(f"{name} missing from the noise run")
    return float(match.group(1))


def main() -> int:
    corner = bench.Corner.from_environment()
    try:
        itune, frequency, _, table = bench.search_run(corner, TARGET_GHZ, TSTOP)
        time = waveform.column(table, "time")
        late = time > time[-1] - 10e-9
        node = waveform.column(table, "v(xdut.o0p)")[late]
        swing = float(node.max() - node.min())

        # noise run; index of SPOT_HZ on a 20-point-per-decade grid from 1 MHz
        index = round(20 * math.log10(SPOT_HZ / 1e6))
        folder = corner.folder / "noise"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(bench.SPICEINIT)
        (folder / "run.sp").write_text(NOISE_DECK.format(
            header=corner.header, netlist=corner.netlist, root=bench.ROOT,
            itune=itune, index=index))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise bench.BenchError(f"ngspice failed in {folder}")
        noise_v = number(result.stdout, "onoise_spectrum")
        impedance = number(result.stdout, "zmag")
        tail = abs(number(result.stdout, "@m.xc.xmtail.msky130_fd_pr__nfet_01v8[id]"))
    except (bench.BenchError, waveform.WaveformError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    f0 = frequency * 1e9
    temperature = 273.15 + float(os.environ["SIGNOFF_TEMP"])
    s_i = (noise_v / impedance) ** 2
    t_d = 1 / (2 * STAGES * f0)
    capacitance = tail * t_d / (0.69 * swing)
    sigma_td2 = s_i * t_d / (2 * tail ** 2) + BOLTZMANN * temperature * capacitance / tail ** 2
    sigma_t2 = 2 * STAGES * sigma_td2
    phase_noise = 10 * math.log10(sigma_t2 * f0 ** 3 / (2 * OFFSET_HZ ** 2))

    print(f"itune_ua = {itune * 1e6:.3f}")
    print(f"noise_current_pa_rthz = {1e12 * math.sqrt(s_i):.3f}")
    print(f"period_jitter_fs = {1e15 * math.sqrt(sigma_t2):.2f}")
    print(f"pn_dbc_hz = {phase_noise:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
