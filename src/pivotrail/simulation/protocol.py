"""Three-phase protocol testbench for TDPL dual-rail cells."""

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

PDK = "ihp-sg13g2"

# supply and temperature per .lib section of cornerMOSlv.lib
CORNERS = {
    "mos_tt": (1.20, 25.0),
    "mos_ss": (1.08, 125.0),
}

# control pins per step of one data cycle: charge, evaluate, discharge, release
EVAL_STEPS = (0, 1, 1, 0)
DISCHARGE_STEPS = (0, 0, 1, 1)

# SABL clock per step of one data cycle: precharge, evaluate
CLK_STEPS = (0, 1)

# true-rail function of each output pair per cell family, by the name part after pvr_tdpl_ or pvr_sabl_
FUNCTIONS = {
    "inv": {"Y": lambda value: 1 - value["A"]},
    "and2": {"Y": lambda value: value["A"] & value["B"]},
    "xor2": {"Y": lambda value: value["A"] ^ value["B"]},
    "fa": {
        "S": lambda value: value["A"] ^ value["B"] ^ value["CI"],
        "CO": lambda value: (value["A"] & value["B"]) | (value["CI"] & (value["A"] | value["B"])),
    },
}

# The ports alone do not say which rail pairs are outputs, and a bench rebuilt from a deck has no
# Verilog model at hand, so the outputs are the pairs that some function above names.
OUTPUT_PAIRS = tuple(dict.fromkeys(pair for outputs in FUNCTIONS.values() for pair in outputs))

# signal wire per um, the value of OpenROAD-flow-scripts' setRC.tcl for this kit (fF)
WIRE_FF_PER_UM = 0.173

DECK_NAME = "protocol.cir"
LOG_NAME = "protocol.log"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ProtocolError(Exception):
    """A protocol run or its result that cannot be trusted."""


@dataclass(frozen=True)
class Style:
    """Control pins of a logic style, each with its levels per step of one data cycle.

    The first pin rises at the start of evaluate, the second step of every cycle."""
    name: str
    controls: tuple

    @property
    def clock(self):
        return self.controls[0][0]

    @property
    def pins(self):
        return tuple(pin for pin, _ in self.controls)

    @property
    def steps(self):
        return len(self.controls[0][1])


TDPL = Style("tdpl", (("EVAL", EVAL_STEPS), ("DISCHARGE", DISCHARGE_STEPS)))
SABL = Style("sabl", (("CLK", CLK_STEPS),))
STYLES = {style.name: style for style in (TDPL, SABL)}


@dataclass
class Deck:
    path: Path
    subckt: str
    corner: str
    vdd: float
    temp: float
    step: float
    edge: float
    load_ff: float
    tmax: float
    tstop: float
    max_points: int
    warmup: dict
    values: list
    outputs: tuple
    measure_times: list
    measure_names: list
    peak_names: list
    input_delay: float = 0.0
    input_edge: float = 0.0


def read_ports(netlist, subckt):
    """Port order of `subckt` as given on its .subckt line."""
    lines = Path(netlist).read_text().splitlines()

    # join continuation lines
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    for card in cards:
        words = card.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise ProtocolError(f"no .subckt {subckt} in {netlist}")


def step_start(index, step, lengths=None):
    """Start time of step `index`, where every step lasts `step`, or each cycle's steps last
    `lengths` in turn."""
    if lengths is None:
        return index * step
    cycle, place = divmod(index, len(lengths))
    return cycle * sum(lengths) + sum(lengths[:place])


def pwl(levels, step, edge, high, delay=0.0, late_edge=None, lengths=None):
    """PWL pairs for a signal that holds levels[k] during step k.

    With `delay`, a change into an evaluate step (the second of each cycle) starts that much
    later and takes `late_edge`, as an input from a slow upstream gate would. With `lengths`, the
    steps of each cycle last those times in turn.
    """
    points = [(0.0, levels[0] * high)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            late = index % 4 == 1
            start = step_start(index, step, lengths) + (delay if late else 0.0)
            points.append((start, levels[index - 1] * high))
            points.append((start + (late_edge if late and late_edge else edge), levels[index] * high))
    return " ".join(f"{time:.9g} {volt:.6g}" for time, volt in points)


def rail_steps(values, name, style=TDPL):
    """Step levels of both rails of input `name` over all cycles.

    The rails hold the spacer in the first step of a cycle and the value in evaluate. Any
    later steps (discharge and release in TDPL) hold both rails high."""
    true_rail = []
    complement = []
    after = [1] * (style.steps - 2)
    for value in values:
        bit = value[name]
        if bit not in (0, 1):
            raise ProtocolError(f"input {name} = {bit!r} is not 0 or 1")
        true_rail += [0, bit, *after]
        complement += [0, 1 - bit, *after]
    return true_rail, complement


def write_deck(run_dir, netlist, subckt, values, *, warmup=None, step=1e-9, edge=50e-12,
               load_ff=5.0, corner="mos_tt", vdd=None, temp=None, tmax=2e-12,
               output="Y", max_points=None, input_delay=0.0, input_edge=None):
    """Write the protocol deck into run_dir and return its description.

    The warm-up cycle uses `warmup` (the first value when None) and is not
    measured. Every cycle has four steps of length `step`. The transient stops
    after `max_points` timepoints, ten times the nominal count when None.
    """
    if not values:
        raise ProtocolError("no input values")
    if corner not in CORNERS:
        raise ProtocolError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    vdd = CORNERS[corner][0] if vdd is None else vdd
    temp = CORNERS[corner][1] if temp is None else temp
    if not 0 < edge < step:
        raise ProtocolError("edge time must be positive and shorter than a step")
    if input_delay < 0 or input_delay + (input_edge or edge) >= step:
        raise ProtocolError("a late input must still settle within the evaluate step")

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    ports = read_ports(netlist, subckt)

    names = list(values[0])
    for value in values:
        if sorted(value) != sorted(names):
            raise ProtocolError(f"input value {value} does not name exactly {names}")
    cycles = [values[0] if warmup is None else warmup] + list(values)
    rails = {}
    for name in names:
        rails[name], rails[name + "_N"] = rail_steps(cycles, name)
    rails["EVAL"] = list(EVAL_STEPS) * len(cycles)
    rails["DISCHARGE"] = list(DISCHARGE_STEPS) * len(cycles)
    outputs = (output, output + "_N")

    # every port must be driven, loaded or tied
    known = set(rails) | set(outputs) | {"VDD", "VSS"}
    by_name = {port.upper(): port for port in ports}
    missing = sorted(port for port in known if port not in by_name)
    unknown = [port for port in ports if port.upper() not in known]
    if missing or unknown:
        raise ProtocolError(f"{subckt} ports {ports} do not match the protocol "
                            f"(missing {missing}, unknown {unknown})")

    tstop = 4 * len(cycles) * step
    if max_points is None:
        max_points = 10 * math.ceil(tstop / tmax)
    measure_times = [(4 * cycle + 2) * step for cycle in range(1, len(cycles))]

    lines = [
        f"* {subckt} three-phase protocol, {corner}, {vdd:.2f} V, {temp:g} C",
        f".lib cornerMOSlv.lib {corner}",
        f".include {os.path.relpath(netlist, run_dir.resolve())}",
        f".temp {temp:g}",
        "",
        "* supply, the only source that feeds the cell",
        f"Vvdd vdd 0 {vdd:.4g}",
        "",
        "* control and inputs",
    ]
    for name, levels in rails.items():
        late = (input_delay, input_edge) if name not in ("EVAL", "DISCHARGE") else (0.0, None)
        lines.append(f"V{name.lower()} {name.lower()} 0 PWL({pwl(levels, step, edge, vdd, *late)})")

    lines += ["", "* output loads"]
    for name in outputs:
        lines.append(f"C{name.lower()} {name.lower()} 0 {load_ff:g}f")

    nets = ["0" if port.upper() == "VSS" else port.lower() for port in ports]
    lines += ["", f"Xdut {' '.join(nets)} {subckt}", ""]

    lines.append(f".tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}")
    measure_names, peak_names = [], []
    for cycle, time in enumerate(measure_times, start=1):
        pair, peaks = [], []
        for name in outputs:
            measure = f"lvl_{name.lower()}_{cycle}"
            lines.append(f".measure tran {measure} find v({name.lower()}) at={time:.9g}")
            pair.append(measure)

            # highest level over the whole evaluate step, for the false-rail check
            peak = f"peak_{name.lower()}_{cycle}"
            lines.append(f".measure tran {peak} max v({name.lower()}) from={time - step:.9g} to={time:.9g}")
            peaks.append(peak)
        measure_names.append(tuple(pair))
        peak_names.append(tuple(peaks))

    # stop on a timepoint count, so a run that creeps along cannot hang the flow
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"stop after {max_points}",
        "run",
        "let tend = time[length(time) - 1]",
        "print tend",
        "quit",
        ".endc",
        ".end",
        "",
    ]

    path = run_dir / DECK_NAME
    path.write_text("\n".join(lines))
    return Deck(path=path, subckt=subckt, corner=corner, vdd=vdd, temp=temp, step=step,
                edge=edge, load_ff=load_ff, tmax=tmax, tstop=tstop, max_points=max_points,
                warmup=cycles[0], values=list(values), outputs=outputs, measure_times=measure_times,
                measure_names=measure_names, peak_names=peak_names, input_delay=input_delay,
                input_edge=input_edge or edge)


def parse_measures(text, names):
    """Values of the named measurements from ngspice output."""
    found = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip().lower()
        if len(words) != 2 or name not in names:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*", words[1])
        if not match:
            raise ProtocolError(f"unparsed measurement line: {line.strip()}")
        if name in found:
            raise ProtocolError(f"measurement {name} reported twice")
        found[name] = float(match.group(1))

    missing = [name for name in names if name not in found]
    if missing:
        raise ProtocolError(f"missing measurements: {', '.join(missing)}")
    return found


def parse_log(text, deck):
    """Levels per cycle from the ngspice output of a protocol deck."""
    problems = [line.strip() for line in text.splitlines()
                if re.search(r"\berror\b|interrupted|too small|failed", line, re.IGNORECASE)]
    if problems:
        raise ProtocolError(f"ngspice reported: {problems[0]}")

    # the timepoint limit stops a run early, which must not pass
    end = parse_measures(text, {"tend"})["tend"]
    if end < deck.tstop - deck.tmax:
        raise ProtocolError(f"transient stopped at {end:.4g} s before {deck.tstop:.4g} s")

    names = [name for pair in deck.measure_names for name in pair]
    found = parse_measures(text, set(names))
    return [tuple(found[name] for name in pair) for pair in deck.measure_names]


def parse_peaks(text, deck):
    """Highest level of each output over each evaluate step."""
    names = [name for pair in deck.peak_names for name in pair]
    found = parse_measures(text, set(names))
    return [tuple(found[name] for name in pair) for pair in deck.peak_names]


def read_peaks(deck):
    """The peaks from the log that run_deck left beside the deck."""
    log = deck.path.parent / LOG_NAME
    if not log.is_file():
        raise ProtocolError(f"no ngspice log at {log}")
    return parse_peaks(log.read_text(), deck)


def run_batch(run_dir, deck_name, log_name=LOG_NAME):
    """Run one deck with ngspice in batch in its own folder, beside the kit's .spiceinit, and
    return the log text. A missing tool or kit file, or a failed run, raises."""
    run_dir = Path(run_dir)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ProtocolError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise ProtocolError(f"no .spiceinit in the kit at {spiceinit.parent}")
    shutil.copyfile(spiceinit, run_dir / ".spiceinit")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ProtocolError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", deck_name], cwd=run_dir, env=dict(os.environ, PDK=PDK),
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    log = run_dir / log_name
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise ProtocolError(f"ngspice exited with {result.returncode}, see {log}")
    return result.stdout


def run_deck(deck):
    """Run the deck with ngspice in its own folder and return the levels per cycle."""
    text = run_batch(deck.path.parent, deck.path.name)
    try:
        return parse_log(text, deck)
    except ProtocolError as error:
        raise ProtocolError(f"{error} (see {deck.path.parent / LOG_NAME})") from None


def ngspice_version(run_dir):
    """ngspice release named in a run log, such as ngspice-45."""
    match = re.search(r"ngspice-\d+", (Path(run_dir) / LOG_NAME).read_text())
    return match.group(0) if match else "ngspice"


def level_value(level):
    if isinstance(level, bool) or not isinstance(level, (int, float)):
        raise ProtocolError(f"level {level!r} is not a number")
    if not math.isfinite(level):
        raise ProtocolError(f"level {level!r} is not finite")
    return float(level)


def expected_pairs(bits, cycle):
    """The expected true-rail levels of a cycle as a tuple, one per output pair."""
    found = (bits,) if isinstance(bits, int) else bits
    if not isinstance(found, (tuple, list)) or not found:
        raise ProtocolError(f"cycle {cycle} expects {bits!r}, not 0 or 1 per output pair")
    for bit in found:
        if bit not in (0, 1):
            raise ProtocolError(f"cycle {cycle} expects {bit!r}, not 0 or 1")
    return tuple(found)


def eval_flags(levels, expected, vdd, peaks=None):
    """Per cycle, whether the cycle is an evaluation error.

    levels holds the output levels of each cycle at the end of evaluate, the true rail and then
    the complement of each output pair in turn. expected holds the true-rail value of each pair,
    a bare 0 or 1 for a cell with one pair. In every pair the correct rail must be above 0.9 vdd
    and the other below 0.1 vdd. With peaks, the highest level of each rail over the evaluate
    step, the other rail must also have stayed below 0.1 vdd the whole time, because a downstream
    gate already evaluating would act on a pulse. A cycle fails when any of its pairs fails.
    """
    if not levels or not expected:
        raise ProtocolError("no cycles to check")
    if len(levels) != len(expected):
        raise ProtocolError(f"{len(levels)} level pairs for {len(expected)} cycles")
    if peaks is not None and len(peaks) != len(levels):
        raise ProtocolError(f"{len(peaks)} peak pairs for {len(levels)} cycles")
    if not vdd > 0:
        raise ProtocolError(f"supply {vdd!r} is not positive")

    flags = []
    for cycle, (found, bits) in enumerate(zip(levels, expected), start=1):
        bits = expected_pairs(bits, cycle)
        width = 2 * len(bits)
        if found is None or len(found) != width:
            raise ProtocolError(f"cycle {cycle} has no level pair for each output pair: {found!r}")
        rails = [level_value(level) for level in found]
        if peaks is not None:
            top = peaks[cycle - 1]
            if top is None or len(top) != width:
                raise ProtocolError(f"cycle {cycle} has no peak pair for each output pair: {top!r}")
            tops = [level_value(level) for level in top]

        bad = False
        for index, bit in enumerate(bits):
            true_rail, complement = rails[2 * index:2 * index + 2]
            high, low = (true_rail, complement) if bit else (complement, true_rail)
            bad = bad or not (high > 0.9 * vdd and low < 0.1 * vdd)
            if peaks is not None:
                false_peak = tops[2 * index + 1] if bit else tops[2 * index]
                bad = bad or not false_peak < 0.1 * vdd
        flags.append(bad)
    return flags


def eval_errors(levels, expected, vdd, peaks=None):
    """Number of cycles with an evaluation error."""
    return sum(eval_flags(levels, expected, vdd, peaks))


def cell_functions(subckt):
    """True-rail function of each output pair, from the cell name."""
    match = re.fullmatch(r"pvr_(?:tdpl|sabl)_([a-z0-9]+)_\d+", subckt)
    if not match or match.group(1) not in FUNCTIONS:
        raise ProtocolError(f"no protocol function known for {subckt}")
    return FUNCTIONS[match.group(1)]


def expected_values(subckt, values, pairs=None):
    """True-rail output per cycle, from the cell name.

    A cell with one output pair gets one level per cycle. A cell with several, or a call that
    names the pairs, gets a tuple per cycle with one level per pair, in the order of `pairs`.
    """
    functions = cell_functions(subckt)
    if pairs is None:
        if len(functions) == 1:
            (function,) = functions.values()
            return [function(value) for value in values]
        pairs = tuple(functions)
    if sorted(pairs) != sorted(functions):
        raise ProtocolError(f"{subckt} has the output pairs {', '.join(functions)}, not {', '.join(pairs)}")
    return [tuple(functions[pair](value) for pair in pairs) for value in values]


def simulate(run_dir, netlist, subckt, values, **options):
    """Write, run and check one protocol deck, returning the deck and levels."""
    deck = write_deck(run_dir, netlist, subckt, values, **options)
    return deck, run_deck(deck)


def listing(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


TIMINGS = {
    "aligned": (0.0, None),
    "late": (300e-12, 200e-12),
}


def format_report(command, netlist, results):
    """Markdown run report for one netlist over several corners and input timings."""
    first = results[0][0]
    inputs = list(first.values[0])
    true_rail, complement = first.outputs
    total = sum(count for *_, count in results)
    codes = ["".join(str(value[name]) for name in inputs) for value in first.values]
    warmup = "".join(str(first.warmup[name]) for name in inputs)
    run_dirs = sorted({f"`{deck.path.parent.parent.as_posix()}`" for deck, *_ in results})

    lines = [
        f"Generated by `{command}`, do not edit by hand.",
        "",
        f"# {first.subckt} protocol run (schematic)",
        "",
        f"We drove the hand-written schematic `{netlist}` (no parasitics) through the "
        f"three-phase protocol with {ngspice_version(first.path.parent)}. Each run starts "
        f"with one warm-up cycle ({''.join(inputs)} = {warmup}), which is not checked, and "
        f"then has one data cycle for each value ({', '.join(codes)}). Every step lasts "
        f"{first.step * 1e9:g} ns, edges take {first.edge * 1e12:g} ps, each output "
        f"carries {first.load_ff:g} fF and the maximum time step is "
        f"{first.tmax * 1e12:g} ps. The decks and logs are placed under {listing(run_dirs)}.",
        "",
        "The inputs and control pins come from ideal PWL sources, so the cell draws "
        "its supply current only from the VDD source. Inputs hold the spacer during "
        "charge, the valid rail rises in evaluate and the other rail rises with "
        "DISCHARGE. All rails fall back to the spacer when the next charge step starts. "
        "In the aligned runs the valid rail rises with EVAL; in the late runs it starts "
        "300 ps after EVAL and takes 200 ps, as from a slow upstream gate.",
        "",
        f"The levels of {true_rail} and {complement} are taken at the instant DISCHARGE "
        f"starts to rise, which is the end of evaluate. A cycle is an evaluation error "
        f"when the correct output is not above 0.9 VDD or the other output is not "
        f"below 0.1 VDD there, or when the other output rose to 0.1 VDD or more at any "
        f"time during the evaluate step.",
        "",
        "## Results",
        "",
        "No run shows an evaluation error." if total == 0 else
        f"We found {total} evaluation error{'s' if total != 1 else ''} in total.",
    ]

    for deck, timing, expected, levels, peaks, count in results:
        flags = eval_flags(levels, expected, deck.vdd, peaks)
        lines += [
            "",
            f"### {deck.corner}, {deck.vdd:.2f} V, {deck.temp:g} °C, {timing} inputs",
            "",
            f"| cycle | {' | '.join(inputs)} | expected {true_rail} | {true_rail} (V) "
            f"| {complement} (V) | other rail's peak (V) | error |",
            "|" + "---|" * (len(inputs) + 6),
        ]
        for cycle, (value, bit, pair, peak, flag) in enumerate(
                zip(deck.values, expected, levels, peaks, flags), start=1):
            bits = " | ".join(str(value[name]) for name in inputs)
            other = peak[1] if bit else peak[0]
            lines.append(f"| {cycle} | {bits} | {bit} | {pair[0]:.3f} | {pair[1]:.3f} "
                         f"| {other:.3f} | {'yes' if flag else 'no'} |")
        lines += ["", f"eval_errors = {count}"]

    return "\n".join(lines) + "\n"


def main(argv=None, prog="python -m pivotrail.simulation.protocol"):
    parser = argparse.ArgumentParser(prog=prog, description="Run a TDPL cell through the "
                                     "three-phase protocol and write a run report.")
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("--out", required=True, help="report file (Markdown)")
    parser.add_argument("--run-dir", help="parent of the run folders, by default "
                        "build/ and the report name without its suffix")
    parser.add_argument("--corners", nargs="+", default=["mos_tt", "mos_ss"],
                        choices=sorted(CORNERS))
    parser.add_argument("--step", type=float, default=1.0, help="step length (ns)")
    parser.add_argument("--edge", type=float, default=50.0, help="edge time (ps)")
    parser.add_argument("--load", type=float, default=5.0, help="load per output (fF)")
    parser.add_argument("--tmax", type=float, default=2.0, help="maximum time step (ps)")
    args = parser.parse_args(argv)

    command = " ".join([prog, shlex.join(sys.argv[1:] if argv is None else argv)])
    out = Path(args.out)
    run_root = Path(args.run_dir) if args.run_dir else Path("build") / out.stem

    # all two-input values, in counting order
    values = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    expected = expected_values(args.subckt, values)

    results = []
    for corner in args.corners:
        for timing, (delay, slope) in TIMINGS.items():
            deck, levels = simulate(run_root / f"{corner}-{timing}", args.netlist, args.subckt, values,
                                    step=args.step * 1e-9, edge=args.edge * 1e-12,
                                    load_ff=args.load, corner=corner, tmax=args.tmax * 1e-12,
                                    input_delay=delay, input_edge=slope)
            peaks = read_peaks(deck)
            count = eval_errors(levels, expected, deck.vdd, peaks)
            results.append((deck, timing, expected, levels, peaks, count))
            print(f"{corner}, {timing} inputs: eval_errors = {count}")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(format_report(command, args.netlist, results))
    return 1 if any(count for *_, count in results) else 0


if __name__ == "__main__":
    sys.exit(main())
