# ==============================================================================
# model_blocks.py  Block benches that fit the real-number model
# ==============================================================================
"""Block benches of the model, none of which oscillates.

The bias bench is the extracted core with its ring held off. Its Vbp and Vbn
feed a row of switched delay cells with the ring's loads (a converter, the top
cell's estimated wire and the core's extracted wiring), which gives the swing,
the switched tail current and one node's capacitance. The chain bench drives
eight delay cells with the same loads and the core's tail capacitors, as two
unrolled rings of four, at a period that it sets to eight of its own stage
delays. The start bench is the enable block switching the tail line of four
held cells, and the restart bench the enable block alone with its phases
stopped.
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bench, model, waveform  # noqa: E402

FIT_CURRENTS  = (25e-6, 60e-6, 150e-6)
PROBE_HZ      = 1e9
GUESS_K       = 6.5
TOP_CELL      = ROOT / "cells" / "qvco.spice"
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# driven chain
CHAIN_CELLS   = 2 * model.STAGES
SETTLE_CYCLES = 2
MEASURED      = 2
MAX_PASSES    = 4
CONVERGED     = 0.025
SPAN          = 0.1
SLOPE_GUESS   = 0.3
STEP_LIMITS   = (10e-12, 40e-12)

# start path and restart timer. The start run holds the phases low, so it
# ends before the first time-out after en (40 ns at the fastest corner),
# whose restart pulse would open the tail line again.
EN_AT         = 2e-9
START_STOP    = 35e-9
CLOCK_PERIOD  = 2e-9
CLOCK_EDGE    = 50e-12
BURSTS        = ((5e-9, 25e-9, 0), (150e-9, 171e-9, 1))
RESTART_STOP  = 300e-9
VBN_HELD      = 0.6


# ------------------------------------------------------------------------------
# Top-cell instances and wire
# ------------------------------------------------------------------------------

def top_instance(name: str) -> list[str]:
    """Nets and subcircuit of one instance of the top cell, continuations joined."""
    joined = []
    for line in TOP_CELL.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    for line in joined:
        words = line.split()
        if words[0] == name:
            return words[1:]
    raise bench.BenchError(f"{TOP_CELL} has no instance {name}")


def instance_line(name: str, top: str, nets: dict[str, str]) -> str:
    """One top-cell instance renamed for a bench.

    Nets in nets are mapped, vss goes to ground, and every other net gets a
    name of its own, so a port added to the block needs no edit here.
    """
    words = top_instance(top)
    mapped = [nets.get(net, "0" if net == "vss" else f"{name.lower()}_{net}")
              for net in words[:-1]]
    return f"{name} {' '.join(mapped)} {words[-1]}"


def enable_lines(nets: dict[str, str]) -> list[str]:
    """The enable block and its restart gate, which the top cell places apart.

    The two share enb, its pull-down node and fireb, so a bench that takes
    the block takes the gate with it.
    """
    shared = {net: net for net in ("enb", "enx", "fireb", "vdd")}
    return [instance_line("XEN", "XEN", {**nets, **shared}),
            instance_line("XRG", "XRG", shared)]


def converter_line(name: str, inp: str, inn: str, vbn: str, en: str = "vdd") -> str:
    """A converter as the dummy on cell 1 is placed, on the given nodes."""
    return instance_line(name, "XDM1", {"o1p": inp, "o1n": inn, "en": en, "enb": "0",
                                        "vbn_ring": vbn, "vbn": vbn, "itune": "vbp",
                                        "vdd": "vdd"})


def wire_lines(nets: dict[str, str]) -> list[str]:
    """The top cell's estimated wire loads on the given nets, renamed."""
    lines = []
    for line in TOP_CELL.read_text().splitlines():
        words = line.split()
        if (len(words) == 4 and words[0].upper().startswith("C")
                and words[1] in nets and words[2] == "vss"):
            lines.append(f"{words[0]}_{nets[words[1]]} {nets[words[1]]} 0 {words[3]}")
    if len(lines) != len(nets):
        raise bench.BenchError(f"{TOP_CELL}: wire loads on {len(lines)} of "
                               f"{len(nets)} nets")
    return lines


def ring_nodes(stage: int) -> tuple[str, str]:
    return f"o{stage}p", f"o{stage}n"


def wiring_lines(wiring, rename: dict[str, str], prefix: str) -> list[str]:
    """The core's extracted wiring on renamed ring nodes and tails."""
    lines = []
    for index, (first, second, value) in enumerate(wiring):
        first, second = rename.get(first, "0"), rename.get(second, "0")
        if first != second:
            lines.append(f"C{prefix}{index} {first} {second} {value:.6e}")
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def transient_lines(step: str, stop: float, saved: str) -> list[str]:
    """A transient to stop, its saved vectors written to waves.txt, and the deck's end."""
    return [
        f".tran {step} {stop:.6e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata waves.txt {saved}",
        ".endc",
        ".end",
    ]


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
        "* extracted core as the bias, its own ring held off",
        "XCORE r0p r0n r1p r1n r2p r2n r3p r3n vbp vbn 0 vrep vrep 0 vdd 0 qvco_core",
        "",
    ]


def bias_deck(corner: bench.Corner, itune: float, wiring) -> str:
    """Swing, switched tail current and node capacitance at one current."""
    lines = supply_lines(corner, "model_blocks: bias and switched delay cell", itune) + [
        "* switched cells in a row; cell 1's vss carries its tail alone",
        "XC0 vdd 0   o0p o0n 0 0 tail0 vbp vbn vdd 0   qvco_delay_cell",
        "XC1 o0p o0n o1p o1n 0 0 tail1 vbp vbn vdd vs1 qvco_delay_cell",
        "XC2 o1p o1n o2p o2n 0 0 tail2 vbp vbn vdd 0   qvco_delay_cell",
        "Vs1 vs1 0 0",
        "",
        "* converters and the top cell's estimated wire, as on every ring node",
        *[converter_line(f"XV{stage}", *ring_nodes(stage), "vbn") for stage in range(3)],
        *wire_lines({node: node for stage in range(3) for node in ring_nodes(stage)}),
        "",
        "* the core's extracted wiring on cell 1's outputs",
    ]
    present = {"o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "tail0", "tail1", "tail2",
               "vdd", "vbp", "vbn"}
    own = [(first, second, value) for first, second, value in wiring
           if {"o1p", "o1n"} & {first, second}]
    lines += wiring_lines(own, {node: node for node in present}, "X")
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


def chain_output(cell: int) -> str:
    return f"v(c{cell}p)-v(c{cell}n)"


def chain_sign(cell: int) -> int:
    """+1 or -1, so that every group's outputs are in phase with group 0's."""
    return -1 if (cell // model.STAGES) % 2 else 1


def chain_deck(corner: bench.Corner, itune: float, period: float, swing: float,
               wiring, tails) -> str:
    """Eight delay cells driven at one period, as two unrolled rings of four.

    Cell k of each group stands for ring cell k, with its node wiring, its
    converter, its wire and its tail capacitor to cell k + 2 of the same group,
    which the chain itself drives, so at T = 8 td every node and tail sees the
    ring's own waveforms. Each group takes its input crossed, as cell 0 does
    in the ring, so the small p-n imbalance of the wiring does not add up
    along the chain. Cell 8 is the last one's input load.
    """
    middle = f"{{vdd - {swing / 2:.6e}}}"
    lines = supply_lines(corner, "model_blocks: driven chain of delay cells", itune) + [
        "* drive between the ring's levels, Vbp to vdd; group 0 shapes it",
        f"Vinp inp 0 sin({middle} {swing / 2:.6e} {1 / period:.6e})",
        f"Vinn inn 0 sin({middle} {-swing / 2:.6e} {1 / period:.6e})",
        "",
        "* chain",
    ]
    source = ("inp", "inn")
    for cell in range(CHAIN_CELLS + 1):
        lines.append(f"XC{cell} {source[0]} {source[1]} c{cell}p c{cell}n 0 0 t{cell} "
                     f"vbp vbn vdd 0 qvco_delay_cell")
        source = (f"c{cell}p", f"c{cell}n")
        if cell % model.STAGES == model.STAGES - 1:
            source = source[::-1]
    lines += ["", "* tail capacitors, each to the cell two stages on"]
    for group in range(CHAIN_CELLS // model.STAGES):
        base = group * model.STAGES
        for first, second, sizes in tails:
            a, b = int(first[-1]) + base, int(second[-1]) + base
            lines.append(f"XCT{a}{b} t{a} t{b} {model.TAIL_CAPACITOR} {sizes}")
    lines += ["", "* converters and the top cell's estimated wire on every node"]
    for cell in range(CHAIN_CELLS):
        lines.append(converter_line(f"XV{cell}", f"c{cell}p", f"c{cell}n", "vbn"))
        stage = cell % model.STAGES
        lines += wire_lines({f"o{stage}p": f"c{cell}p", f"o{stage}n": f"c{cell}n"})
    lines += ["", "* the core's extracted wiring, group by group"]
    for group in range(CHAIN_CELLS // model.STAGES):
        rename = {"vdd": "vdd", "vbp": "vbp", "vbn": "vbn"}
        for stage in range(model.STAGES):
            cell = group * model.STAGES + stage
            rename.update({f"o{stage}p": f"c{cell}p", f"o{stage}n": f"c{cell}n",
                           f"tail{stage}": f"t{cell}"})
        lines += wiring_lines(wiring, rename, f"G{group}_")
    saved = " ".join(chain_output(cell) for cell in range(model.STAGES - 1, CHAIN_CELLS))
    step = min(max(period / 100, STEP_LIMITS[0]), STEP_LIMITS[1])
    lines += [
        "",
        ".option trtol=1",
        *transient_lines(f"{step:.3e}", (SETTLE_CYCLES + MEASURED) * period, saved),
    ]
    return "\n".join(lines) + "\n"


def held_cells(wiring, tails) -> list[str]:
    """Four delay cells on the tail line, each in unity negative feedback.

    Every cell's outputs feed back to its own inputs crossed, so the cells
    sit at the ring's balanced point with no loop that could oscillate, and
    the tail line carries the ring's tails, tail capacitors and converter
    tails.
    """
    lines = []
    rename = {"vdd": "vdd", "vbp": "vbp", "vbn": "vbn", "vbn_ring": "vbn_ring"}
    for stage in range(model.STAGES):
        positive, negative = f"h{stage}p", f"h{stage}n"
        kick = "kick" if stage == 0 else "0"
        lines.append(f"XH{stage} {negative} {positive} {positive} {negative} 0 {kick} "
                     f"ht{stage} vbp vbn_ring vdd 0 qvco_delay_cell")
        lines.append(converter_line(f"XV{stage}", positive, negative, "vbn_ring", en="en"))
        rename.update({f"o{stage}p": positive, f"o{stage}n": negative,
                       f"tail{stage}": f"ht{stage}"})
    for first, second, sizes in tails:
        lines.append(f"XCT{first[-1]}{second[-1]} ht{first[-1]} ht{second[-1]} "
                     f"{model.TAIL_CAPACITOR} {sizes}")
    lines += wire_lines({f"o{stage}{side}": f"h{stage}{side}"
                         for stage in range(model.STAGES) for side in "pn"})
    lines += wiring_lines(wiring, rename, "X")
    return lines


def start_deck(corner: bench.Corner, itune: float, wiring, tails) -> str:
    """The enable block switching the tail line on, phases held low."""
    lines = supply_lines(corner, "model_blocks: start path from enable", itune) + [
        f"Ven en 0 pwl(0 0 {EN_AT:.3e} 0 {EN_AT + 100e-12:.3e} {{vdd}})",
        *enable_lines({"en": "en", "ck0": "0", "ck90": "0", "ck180": "0", "ck270": "0",
                       "vbn": "vbn", "vbn_ring": "vbn_ring", "kick": "kick"}),
        "",
        "* the ring's tail line",
        *held_cells(wiring, tails),
        *wire_lines({"vbn": "vbn", "vbn_ring": "vbn_ring", "itune": "vbp",
                     "kick": "kick", "enb": "enb", "en": "en"}),
        "",
        *transient_lines("50p", START_STOP, "v(en) v(vbn_ring)"),
    ]
    return "\n".join(lines) + "\n"


def clock_source(phase: int) -> str:
    """One phase in each burst, stopped with ck0 low after the first burst and
    high after the second."""
    delay = (phase % 2) * CLOCK_PERIOD / 4
    invert = phase // 2
    points = [(0.0, invert)]
    for begin, end, final in BURSTS:
        toggles = int((end - begin) / (CLOCK_PERIOD / 2))
        toggles += (toggles % 2) != final
        for index in range(toggles):
            moment = begin + delay + index * CLOCK_PERIOD / 2
            level = index % 2
            points += [(moment, level ^ invert), (moment + CLOCK_EDGE, (1 - level) ^ invert)]
    text = " ".join(f"{moment:.6e} {'{vdd}' if level else 0}" for moment, level in points)
    return f"Vck{90 * phase} ck{90 * phase} 0 pwl({text})"


def restart_deck(corner: bench.Corner) -> str:
    """The enable block alone, its phases stopped twice after en rises."""
    lines = [
        "model_blocks: restart timer of the enable block",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        f"Vbn vbn 0 {VBN_HELD}",
        f"Ven en 0 pwl(0 0 {EN_AT:.3e} 0 {EN_AT + 100e-12:.3e} {{vdd}})",
        *[clock_source(phase) for phase in range(4)],
        *enable_lines({net: net for net in (
            "en", "ck0", "ck90", "ck180", "ck270", "vbn", "vbn_ring", "kick", "restarted")}),
        "",
        "* wire on the block's outputs",
        *wire_lines({"vbn_ring": "vbn_ring", "kick": "kick", "enb": "enb",
                     "restarted": "restarted"}),
        "",
        *transient_lines("50p", RESTART_STOP, "v(ck0) v(restarted) v(kick)"),
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def label(itune: float) -> str:
    return f"{itune * 1e6:.0f}u"


def table_of(folder: Path) -> dict:
    try:
        return waveform.read_table(folder / "waves.txt")
    except (waveform.WaveformError, OSError) as error:
        raise bench.BenchError(f"no waveform from {folder}: {error}") from error


def run_bias(corner: bench.Corner, itune: float, wiring) -> dict:
    name = f"bias_{label(itune)}"
    text = bench.simulate(corner.folder / name, bias_deck(corner, itune, wiring))
    printed = {key: float(value) for key, value in
               re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE)}
    for key in ("swing_v", "tail_a", "node_fp", "node_fn"):
        if key not in printed or not math.isfinite(printed[key]):
            raise bench.BenchError(f"{name}: {key} not printed")
    return {"itune": itune, "swing": printed["swing_v"], "tail": printed["tail_a"],
            "node": (printed["node_fp"] + printed["node_fn"]) / 2}


def run_chain(corner: bench.Corner, point: dict, guess: float, wiring, tails) -> tuple[float, int]:
    """Ring period of the chain, the period T at which it gives T = 8 td.

    The stage delay shortens as the drive period does, by about SLOPE_GUESS
    of it, so the second pass drives where a line of that slope through the
    first crosses T = 8 td, and every later pass where the line through the
    last two does. Once a pass's 8 td lies within CONVERGED of its drive,
    and the two drives within SPAN of each other, that crossing is the
    period; the line's own error then stays within about 0.1 %.
    """
    period = guess
    passes = []
    for attempt in range(1, MAX_PASSES + 1):
        folder = corner.folder / f"chain_{label(point['itune'])}_{attempt}"
        bench.simulate(folder, chain_deck(corner, point["itune"], period,
                                          point["swing"], wiring, tails))
        table = table_of(folder)
        time = waveform.column(table, "time")
        outputs = [chain_sign(cell) * waveform.column(table, chain_output(cell))
                   for cell in range(model.STAGES - 1, CHAIN_CELLS)]
        ring = 2 * model.STAGES * model.stage_delay(time, outputs, SETTLE_CYCLES * period)
        passes.append((period, ring))
        if len(passes) >= 2:
            (drive1, _), (drive2, _) = passes[-2:]
            period = model.fixed_period(passes[-2:])
            if abs(ring / drive2 - 1) <= CONVERGED and abs(drive1 / drive2 - 1) <= SPAN:
                return period, attempt
        else:
            period = ring + SLOPE_GUESS / (1 - SLOPE_GUESS) * (ring - period)
    raise bench.BenchError(f"chain at {label(point['itune'])}: period not settled "
                           f"after {MAX_PASSES} runs ({period:.4e} s)")


def run_start(corner: bench.Corner, itune: float, wiring, tails) -> float:
    folder = corner.folder / f"start_{label(itune)}"
    bench.simulate(folder, start_deck(corner, itune, wiring, tails))
    table = table_of(folder)
    time = waveform.column(table, "time")
    rises = waveform.crossings(time, waveform.column(table, "v(en)"), corner.vdd / 2)
    if rises.size != 1:
        raise bench.BenchError(f"{folder}: en rises {rises.size} times")
    return model.settle_time(time, waveform.column(table, "v(vbn_ring)"), float(rises[0]))


def run_restart(corner: bench.Corner) -> list[tuple[float, float]]:
    folder = corner.folder / "restart"
    bench.simulate(folder, restart_deck(corner))
    table = table_of(folder)
    found = model.restart_times(waveform.column(table, "time"),
                                waveform.column(table, "v(ck0)"),
                                waveform.column(table, "v(restarted)"),
                                waveform.column(table, "v(kick)"), corner.vdd / 2)
    if len(found) != len(BURSTS):
        raise bench.BenchError(f"{folder}: {len(found)} restarts after a stopped "
                               f"ck0, {len(BURSTS)} expected")
    return found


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
                                  K_SLOPE=0.0, T_START=0.0, T_RESTART=0.0, T_PULSE=0.0)
    return parameters, points


def fit(corner: bench.Corner, currents=FIT_CURRENTS) -> tuple[model.Parameters, list[dict], dict]:
    """The model's whole parameter set from the block benches at this corner."""
    parameters, points = fit_bias(corner, currents)
    capacitors = model.core_capacitors(corner.netlist)
    tails = model.tail_capacitors(corner.netlist)
    chain_wiring = model.ring_wiring(capacitors, {"vdd": "vdd", "vbp": "vbp",
                                                  "vbn": "vbn", "vbn_ring": "vbn"})
    start_wiring = model.ring_wiring(capacitors, {"vdd": "vdd", "vbp": "vbp",
                                                  "vbn": "vbn", "vbn_ring": "vbn_ring"})
    # each current's first drive from the delay constants of those before it
    done = []
    for point in points:
        if len(done) >= 2:
            parameters.K_DELAY, parameters.K_SLOPE = model.fit_delay(
                [old["itune"] for old in done], [old["period"] for old in done], parameters)
        elif done:
            parameters.K_DELAY = model.delay_constant(done[0]["itune"], done[0]["period"],
                                                      parameters)
        guess = 1 / parameters.frequency(point["itune"])
        point["period"], point["runs"] = run_chain(corner, point, guess, chain_wiring, tails)
        done.append(point)
    parameters.K_DELAY, parameters.K_SLOPE = model.fit_delay(
        [point["itune"] for point in points], [point["period"] for point in points],
        parameters)

    # the tail line settles slowest at the lowest current
    lowest = min(points, key=lambda point: point["itune"])
    parameters.T_START = run_start(corner, lowest["itune"], start_wiring, tails)
    lowest["start"] = parameters.T_START
    restarts = run_restart(corner)
    parameters.T_RESTART = sum(timeout for timeout, _ in restarts) / len(restarts)
    parameters.T_PULSE = sum(pulse for _, pulse in restarts) / len(restarts)
    return parameters, points, {"restarts": restarts}


def print_fit(parameters: model.Parameters, points: list[dict], extra: dict | None = None) -> None:
    whole = extra is not None
    names = [name for name, _ in parameters.items()
             if whole or name not in ("K_DELAY", "K_SLOPE", "T_START", "T_RESTART", "T_PULSE")]
    for name in names:
        print(f"{name.lower()} = {getattr(parameters, name):.6e}")
    for point in points:
        name = label(point["itune"])
        print(f"swing_v_{name} = {point['swing']:.4f}")
        print(f"tail_gain_{name} = {point['tail'] / point['itune']:.4f}")
        print(f"node_ff_{name} = {point['node'] * 1e15:.2f}")
        if whole:
            print(f"chain_ghz_{name} = {1e-9 / point['period']:.4f}")
            print(f"chain_k_{name} = {model.delay_constant(point['itune'], point['period'], parameters):.4f}")
            print(f"chain_runs_{name} = {point['runs']}")
    if whole:
        print(f"start_ns = {1e9 * parameters.T_START:.2f}")
        for level, (timeout, pulse) in zip(("low", "high"), extra["restarts"]):
            print(f"restart_ns_{level} = {1e9 * timeout:.2f}")
            print(f"kick_after_ns_{level} = {1e9 * pulse:.2f}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main() -> int:
    # the bias benches alone by default, for the rows and the faults that
    # rerun them; --all adds the chain, start and restart benches and writes
    # the header
    whole = "--all" in sys.argv[1:]
    try:
        corner = bench.Corner.from_environment()
        if whole:
            parameters, points, extra = fit(corner)
        else:
            (parameters, points), extra = fit_bias(corner), None
    except (bench.BenchError, model.ModelError, waveform.WaveformError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1

    if whole:
        # each corner's set, as a header; make model-params copies the tt one
        name = os.environ.get("SIGNOFF_CORNER", "tt")
        header = model.header_text(parameters, "benches/model_blocks.py --all",
                                   f"QVCO_MODEL_{name.upper()}")
        (corner.folder / f"qvco_model_{name}.svh").write_text(header)

    print_fit(parameters, points, extra)
    print(f"swing_150u_v = {parameters.swing(150e-6):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
