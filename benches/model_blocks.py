# ==============================================================================
# model_blocks.py  Block benches that fit the real-number model
# ==============================================================================
"""Bias operating point and ring period of the drawn core, per tuning current.

The bias bench is the extracted core with its ring held off. Its Vbp and Vbn
feed a row of switched delay cells with the ring's loads (a converter, the top
cell's estimated wire and the core's extracted wiring), which gives the swing,
the switched tail current and one node's capacitance. The ring bench is the
extracted core's own ring with its converter loads, started by its kick and
run until its period is steady.
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bench, model, waveform  # noqa: E402

FIT_CURRENTS = (25e-6, 60e-6, 150e-6)
PROBE_HZ     = 1e9
GUESS_K      = 6.0
GUESS_START  = 20e-9
KICK_S       = 0.2e-9
SETTLE       = 5
MEASURED     = 5
TOP_CELL     = ROOT / "cells" / "qvco.spice"
NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def top_wire_lines() -> list[str]:
    """The top cell's estimated wire loads on the ring nodes."""
    lines = []
    for line in TOP_CELL.read_text().splitlines():
        words = line.split()
        if (len(words) == 4 and words[0].upper().startswith("C")
                and model.RING_NODE.match(words[1]) and words[2] == "vss"):
            lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    if len(lines) != 2 * model.STAGES:
        raise bench.BenchError(f"{TOP_CELL}: {len(lines)} ring-node wire loads, "
                               f"{2 * model.STAGES} expected")
    return lines


def supply_lines(corner: bench.Corner, title: str, itune: float) -> list[str]:
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".param itune = {itune:.6e}",
        "",
        "* supply and tuning current behind 1 Mohm and 1 pF",
        "Vdd vdd 0 {vdd}",
        "Iitune vbp 0 {itune}",
        "Ritune vbp 0 1meg",
        "Citune vbp 0 1p",
        "",
    ]


def bias_deck(corner: bench.Corner, itune: float,
              wiring: list[tuple[str, str, float]]) -> str:
    """Swing, switched tail current and node capacitance at one current."""
    lines = supply_lines(corner, "model_blocks: bias and switched delay cell", itune) + [
        "* extracted core as the bias, its own ring held off",
        "XCORE r0p r0n r1p r1n r2p r2n r3p r3n vbp vbn 0 vrep vrep 0 vdd 0 qvco_core",
        "",
        "* switched cells in a row; cell 1's vss carries its tail alone",
        "XC0 vdd 0   o0p o0n 0 0 tail0 vbp vbn vdd 0   qvco_delay_cell",
        "XC1 o0p o0n o1p o1n 0 0 tail1 vbp vbn vdd vs1 qvco_delay_cell",
        "XC2 o1p o1n o2p o2n 0 0 tail2 vbp vbn vdd 0   qvco_delay_cell",
        "Vs1 vs1 0 0",
        "",
        "* converters and the top cell's estimated wire, as on every ring node",
        "XV0 o0p o0n v0p v0n vdd vbn vdd 0 qvco_converter",
        "XV1 o1p o1n v1p v1n vdd vbn vdd 0 qvco_converter",
        "XV2 o2p o2n v2p v2n vdd vbn vdd 0 qvco_converter",
        *[line for line in top_wire_lines() if line.split()[1][:2] in ("o0", "o1", "o2")],
        "",
        "* the core's extracted wiring on cell 1's outputs",
    ]
    present = {"o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "tail0", "tail1", "tail2",
               "vdd", "vbp", "vbn", "0"}
    own = [(first if first in present else "0", second if second in present else "0", value)
           for first, second, value in wiring if {"o1p", "o1n"} & {first, second}]
    lines += [f"CX{index} {first} {second} {value:.6e}"
              for index, (first, second, value) in enumerate(own)]
    lines += [
        "",
        "* AC probes of cell 1's outputs",
        "Ipp 0 o1p dc 0 ac 0",
        "Ipn 0 o1n dc 0 ac 0",
        "",
        ".control",
        "op",
        "let swing_v = {vdd} - v(vbp)",
        "let tail_a = i(vs1)",
        'echo "swing_v = $&swing_v"',
        'echo "tail_a = $&tail_a"',
        "alter ipp acmag=1",
        f"ac lin 1 {PROBE_HZ:.3e} {PROBE_HZ:.3e}",
        f"let node_fp = imag(1 / v(o1p)) / (2 * pi * {PROBE_HZ:.3e})",
        'echo "node_fp = $&node_fp"',
        "alter ipp acmag=0",
        "alter ipn acmag=1",
        f"ac lin 1 {PROBE_HZ:.3e} {PROBE_HZ:.3e}",
        f"let node_fn = imag(1 / v(o1n)) / (2 * pi * {PROBE_HZ:.3e})",
        'echo "node_fn = $&node_fn"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_deck(corner: bench.Corner, itune: float, tstop: float) -> str:
    """The extracted core's ring with its converter loads, started by its kick."""
    lines = supply_lines(corner, "model_blocks: extracted ring with its loads", itune) + [
        "* extracted core, its ring tails on the bias line itself",
        "XCORE o0p o0n o1p o1n o2p o2n o3p o3n vbp vbn vbn vrep vrep kick vdd 0 qvco_core",
        "",
        "* one kick of 200 ps with 50 ps edges, as the enable one-shot gives",
        "Vkick kick 0 pwl(0 0 0.2n 0 0.25n {vdd} 0.45n {vdd} 0.5n 0)",
        "",
        "* converters and the top cell's estimated wire",
        "XV0 o0p o0n v0p v0n vdd vbn vdd 0 qvco_converter",
        "XV1 o1p o1n v1p v1n vdd vbn vdd 0 qvco_converter",
        "XV2 o2p o2n v2p v2n vdd vbn vdd 0 qvco_converter",
        "XV3 o3p o3n v3p v3n vdd vbn vdd 0 qvco_converter",
        *top_wire_lines(),
        "",
        ".option trtol=1",
        f".tran 10p {tstop:.6e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata waves.txt v(o0p)-v(o0n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_bias(corner: bench.Corner, itune: float, wiring) -> dict:
    name = f"bias_{itune * 1e6:.0f}u"
    text = bench.simulate(corner.folder / name, bias_deck(corner, itune, wiring))
    printed = {key: float(value) for key, value in
               re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE)}
    for key in ("swing_v", "tail_a", "node_fp", "node_fn"):
        if key not in printed or not math.isfinite(printed[key]):
            raise bench.BenchError(f"{name}: {key} not printed")
    return {"itune": itune, "swing": printed["swing_v"], "tail": printed["tail_a"],
            "node": (printed["node_fp"] + printed["node_fn"]) / 2}


def run_ring(corner: bench.Corner, itune: float, guess: float) -> tuple[float, float, int]:
    """Ring period and start time at one current; a run that is not yet steady
    is run again twice as long."""
    length = SETTLE + MEASURED
    for attempt in (1, 2):
        name = f"ring_{itune * 1e6:.0f}u_{attempt}"
        bench.simulate(corner.folder / name, ring_deck(corner, itune, length * guess))
        table = waveform.read_table(corner.folder / name / "waves.txt")
        time = waveform.column(table, "time")
        differential = waveform.column(table, "v(o0p)-v(o0n)")
        try:
            return (model.steady_period(time, differential),
                    model.start_time(time, differential, KICK_S), attempt)
        except model.ModelError as error:
            reason = error
        length *= 2
    raise bench.BenchError(f"ring at {itune * 1e6:.0f} uA: {reason}")


def fit_bias(corner: bench.Corner, currents=FIT_CURRENTS) -> tuple[model.Parameters, list[dict]]:
    """Swing, tail and node capacitance of the model from the bias benches alone."""
    capacitors = model.core_capacitors(corner.netlist)
    wiring = model.ring_wiring(capacitors, {"vdd": "vdd", "vbp": "vbp",
                                            "vbn": "vbn", "vbn_ring": "vbn"})
    points = [run_bias(corner, itune, wiring) for itune in currents]

    itune = [point["itune"] for point in points]
    vtp, beta = model.fit_swing(itune, [point["swing"] for point in points])
    gain, offset = model.fit_tail(itune, [point["tail"] for point in points], beta)
    node = sum(point["node"] for point in points) / len(points)
    parameters = model.Parameters(VDD=corner.vdd, VTP=vtp, BETA=beta, TAIL_GAIN=gain,
                                  V_OFFSET=offset, C_NODE=node, K_DELAY=GUESS_K,
                                  K_SLOPE=0.0, T_START=GUESS_START)
    return parameters, points


def fit(corner: bench.Corner, currents=FIT_CURRENTS) -> tuple[model.Parameters, list[dict]]:
    """The model's whole parameter set from the block benches at this corner."""
    parameters, points = fit_bias(corner, currents)
    for point in points:
        guess = 1 / parameters.frequency(point["itune"])
        point["period"], point["start"], point["runs"] = run_ring(
            corner, point["itune"], guess)
    parameters.K_DELAY, parameters.K_SLOPE = model.fit_delay(
        [point["itune"] for point in points], [point["period"] for point in points],
        parameters)

    # the slowest start, at the lowest fit current, is the enable latency
    parameters.T_START = max(point["start"] for point in points)
    return parameters, points


def print_fit(parameters: model.Parameters, points: list[dict],
              ring: bool = True) -> None:
    names = [name for name, _ in parameters.items()
             if ring or name not in ("K_DELAY", "K_SLOPE", "T_START")]
    for name in names:
        print(f"{name.lower()} = {getattr(parameters, name):.6e}")
    for point in points:
        label = f"{point['itune'] * 1e6:.0f}u"
        print(f"swing_v_{label} = {point['swing']:.4f}")
        print(f"tail_gain_{label} = {point['tail'] / point['itune']:.4f}")
        print(f"node_ff_{label} = {point['node'] * 1e15:.2f}")
        if ring:
            print(f"ring_ghz_{label} = {1e-9 / point['period']:.4f}")
            print(f"start_ns_{label} = {1e9 * point['start']:.2f}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main() -> int:
    # the bias benches alone by default, for the rows and the faults that
    # rerun them; --ring adds the ring benches and writes the header
    ring = "--ring" in sys.argv[1:]
    try:
        corner = bench.Corner.from_environment()
        parameters, points = fit(corner) if ring else fit_bias(corner)
    except (bench.BenchError, model.ModelError, waveform.WaveformError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1

    if ring:
        # each corner's set, as a header; make model-params copies the tt one
        name = os.environ.get("SIGNOFF_CORNER", "tt")
        header = model.header_text(parameters, "benches/model_blocks.py --ring",
                                   f"QVCO_MODEL_{name.upper()}")
        (corner.folder / f"qvco_model_{name}.svh").write_text(header)

    print_fit(parameters, points, ring)
    print(f"swing_150u_v = {parameters.swing(150e-6):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
