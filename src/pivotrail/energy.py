"""Energy per data cycle of TDPL cells, over a de Bruijn sequence of input values."""

import argparse
import math
import os
import re
import shlex
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import protocol
from .protocol import NUMBER, ProtocolError

STEP = 1e-9
EDGE = 50e-12
TMAX = 2e-12

# one TDPL input pin and 5 um of wire
LOAD_FF = 2.6

# capacitor bench
KNOWN_FF = 10.0
SWITCH_OHMS = 5e3
CHARGE_STEPS = (0, 1, 0, 0)
DUMP_STEPS = (0, 0, 0, 1)

SUPPLY = "vcell"
OUTPUT = "Y"
DATA_NAME = "energy.dat"
DECK_NAME = "energy.sp"
CAPACITOR = "capacitor"

LOAD_NOTE = """\
* Each output carries {load:g} fF, one TDPL input pin and a short wire. The heaviest input pin
* of the extracted pvr_tdpl_and2_1 (B_N) draws 2.10 fC from its source as it rises in
* evaluate at tt, which is 1.75 fF at 1.2 V. 5 um of signal wire at 0.173 fF/um, the
* wire value of OpenROAD-flow-scripts' setRC.tcl for this kit, adds 0.87 fF."""

CAPACITOR_NOTE = """\
* A {known:g} fF capacitor is charged from the supply in evaluate and emptied in release, so
* the supply delivers C VDD^2 in every cycle. Each switch is a conductance of 1/{ohms:g} Ohm
* that ramps with its control over the edge. An ideal switch would step the current between
* two timepoints, and the integral would lose a few per cent of the charge. The two switches
* are never on together, because the current through both would be counted too."""


class EnergyError(ProtocolError):
    """An energy run or figure that cannot be trusted."""


# input sequence

def de_bruijn(symbols, order=2):
    """Cyclic de Bruijn sequence of `symbols` symbols, by joining Lyndon words."""
    sequence = []
    word = [0] * (order + 1)

    def extend(length, period):
        if length > order:
            if order % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[length] = word[length - period]
        extend(length + 1, period)
        for symbol in range(word[length - period] + 1, symbols):
            word[length] = symbol
            extend(length + 1, length)

    extend(1, 1)
    return sequence


def linear_sequence(symbols):
    """Every ordered pair of symbols exactly once, as a sequence of symbols**2 + 1."""
    cyclic = de_bruijn(symbols)
    return cyclic + cyclic[:1]


def input_values(names):
    """Warm-up value first, then the value of each measured cycle."""
    width = len(names)
    return [{name: code >> (width - 1 - index) & 1 for index, name in enumerate(names)}
            for code in linear_sequence(2 ** width)]


def cycle_count(inputs):
    return len(linear_sequence(2 ** inputs)) - 1


# deck writer

@dataclass
class Bench:
    subckt: str
    inputs: list
    values: list
    step: float = STEP
    edge: float = EDGE
    tmax: float = TMAX
    load_ff: float = LOAD_FF
    known_ff: float = 0.0

    @property
    def cycles(self):
        return len(self.values) - 1

    @property
    def tstop(self):
        return 4 * len(self.values) * self.step

    @property
    def max_points(self):
        return 10 * math.ceil(self.tstop / self.tmax)

    def window(self, cycle):
        start = 4 * cycle * self.step
        return start, start + 4 * self.step

    def evaluate(self, cycle):
        start = (4 * cycle + 1) * self.step
        return start, start + self.step

    @property
    def outputs(self):
        return (OUTPUT, OUTPUT + "_N")

    @property
    def columns(self):
        if not self.subckt:
            return [f"i({SUPPLY})", "v(charge)", "v(known)"]
        rails = [f"v({name.lower()}{suffix})" for name in self.inputs for suffix in ("", "_n")]
        return [f"i({SUPPLY})", "v(eval)", *rails, *(f"v({name.lower()})" for name in self.outputs)]


def cell_bench(subckt, ports, **options):
    """The bench of a dual-rail cell with these ports."""
    upper = [port.upper() for port in ports]
    outputs = {OUTPUT, OUTPUT + "_N"}
    inputs = [port for port in upper if port + "_N" in upper and port not in outputs]
    known = {*inputs, *(name + "_N" for name in inputs), *outputs, "EVAL", "DISCHARGE", "VDD", "VSS"}
    if not inputs or sorted(known) != sorted(upper):
        raise EnergyError(f"{subckt} ports {ports} are not those of a dual-rail gate")
    return Bench(subckt, inputs, input_values(inputs), **options)


def capacitor_bench(**options):
    """The capacitor bench, with the cycles of a two-input gate."""
    return Bench("", [], [None] * (cycle_count(2) + 1), known_ff=KNOWN_FF, **options)


def follow_supply(points):
    """PWL pairs of 0 and 1 V with the high level written as {vdd}."""
    words = points.split()
    return " ".join(f"{time} {'{vdd}' if float(level) else '0'}"
                    for time, level in zip(words[::2], words[1::2]))


def source_lines(name, node, points):
    words = points.split()
    pairs = [f"{time} {level}" for time, level in zip(words[::2], words[1::2])]
    lines = [f"V{name} {node} 0 PWL({' '.join(pairs[:6])}"]
    lines += [f"+ {' '.join(pairs[start:start + 6])}" for start in range(6, len(pairs), 6)]
    lines[-1] += ")"
    return lines


def body_lines(bench):
    """Everything of a deck below its title, models and cell netlist."""
    cycles = len(bench.values)
    lines = [f"Vcell {SUPPLY} 0 {{vdd}}", ""]

    if bench.subckt:
        rails = {}
        for name in bench.inputs:
            rails[name], rails[name + "_N"] = protocol.rail_steps(bench.values, name)
        rails["EVAL"] = list(protocol.EVAL_STEPS) * cycles
        rails["DISCHARGE"] = list(protocol.DISCHARGE_STEPS) * cycles

        lines.append("* controls and inputs")
        for name, levels in rails.items():
            points = follow_supply(protocol.pwl(levels, bench.step, bench.edge, 1.0))
            lines += source_lines(name.lower(), name.lower(), points)

        lines += ["", "* output loads"]
        for name in bench.outputs:
            lines.append(f"C{name.lower()} {name.lower()} 0 {bench.load_ff:g}f")

        nodes = [rail.lower() for name in bench.inputs for rail in (name, name + "_N")]
        nodes += ["eval", "discharge", *(name.lower() for name in bench.outputs), SUPPLY, "0"]
        lines += ["", f"Xdut {' '.join(nodes)} {bench.subckt}"]
    else:
        lines.append("* switch controls, 0 to 1 V")
        for name, steps in (("charge", CHARGE_STEPS), ("dump", DUMP_STEPS)):
            lines += source_lines(name, name, protocol.pwl(list(steps) * cycles, bench.step, bench.edge, 1.0))
        lines += [
            "",
            f"Bcharge {SUPPLY} known I=v(charge)*v({SUPPLY},known)/{SWITCH_OHMS:g}",
            f"Bdump known 0 I=v(dump)*v(known)/{SWITCH_OHMS:g}",
            f"Cknown known 0 {bench.known_ff:g}f",
            "",
            "* no DC path holds known while both switches are off",
            ".ic v(known)=0",
        ]

    lines += ["", f".tran {bench.tmax:.6g} {bench.tstop:.9g} 0 {bench.tmax:.6g}", "",
              "* charge per measured cycle, over its four steps"]
    for cycle in range(1, bench.cycles + 1):
        start, end = bench.window(cycle)
        lines.append(f".measure tran q_{cycle} integ i({SUPPLY}) from={start:.9g} to={end:.9g}")

    if bench.subckt:
        lines += ["", "* output levels at the end of evaluate, and their peaks over evaluate"]
        for cycle in range(1, bench.cycles + 1):
            start, end = bench.evaluate(cycle)
            for name in (name.lower() for name in bench.outputs):
                lines.append(f".measure tran lvl_{name}_{cycle} find v({name}) at={end:.9g}")
                lines.append(f".measure tran peak_{name}_{cycle} max v({name}) from={start:.9g} to={end:.9g}")

    # stop on a timepoint count, so a run that creeps along cannot hang the flow
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop after {bench.max_points}",
        "run",
        "let tend = time[length(time) - 1]",
        "print tend",
        f"wrdata {DATA_NAME} {' '.join(bench.columns)}",
        "quit",
        ".endc",
    ]
    return lines


def signoff_deck(bench, command):
    """Deck for the sign-off tool, which adds models, temperature, vdd and the cells."""
    if bench.subckt:
        title = f"* {bench.subckt} energy per data cycle, de Bruijn sequence of {''.join(bench.inputs)}"
        note = LOAD_NOTE.format(load=bench.load_ff)
    else:
        title = "* known capacitor, charged from the supply in every cycle"
        note = CAPACITOR_NOTE.format(known=bench.known_ff, ohms=SWITCH_OHMS)
    lines = [title, f"* Generated by `{command}`, do not edit by hand.", "", note, "",
             "* cell supply, the only source whose energy is counted" if bench.subckt else "* supply",
             *body_lines(bench), ".end", ""]
    return "\n".join(lines)


def own_deck(bench, run_dir, netlist, corner):
    """Deck for a run of our own, with the models and netlist that signoff would add."""
    vdd, temp = protocol.CORNERS[corner]
    lines = [f"* {bench.subckt or CAPACITOR} energy bench, {corner}, {vdd:.2f} V, {temp:g} C"]
    if netlist:
        include = os.path.relpath(Path(netlist).resolve(), Path(run_dir).resolve())
        lines += [f".lib cornerMOSlv.lib {corner}", f".include {include}"]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", "", *body_lines(bench), ".end", ""]
    return "\n".join(lines)


def read_deck_bench(text):
    """The bench that a deck describes, from its cell instance and its .tran line."""
    bench = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "xdut":
            ports = [word.upper() for word in words[1:-1]]
            ports = ["VDD" if word == SUPPLY.upper() else "VSS" if word == "0" else word for word in ports]
            bench = cell_bench(words[-1], ports)
    if bench is None:
        match = re.search(rf"(?im)^cknown\s+\S+\s+\S+\s+({NUMBER})f\s*$", text)
        if not match:
            raise EnergyError("the deck has neither a cell instance Xdut nor a known capacitor Cknown")
        bench = capacitor_bench()
        bench.known_ff = float(match.group(1))

    measured = len(re.findall(r"(?im)^\.measure\s+tran\s+q_\d+\s", text))
    if measured != bench.cycles:
        raise EnergyError(f"the deck measures {measured} cycles, and the sequence has {bench.cycles}")

    match = re.search(rf"(?im)^\.tran\s+{NUMBER}\s+({NUMBER})\s+0\s+({NUMBER})\s*$", text)
    if not match:
        raise EnergyError("the deck has no .tran line with a stop time and a maximum step")
    bench.tmax = float(match.group(2))
    if not math.isclose(float(match.group(1)), bench.tstop, rel_tol=1e-9):
        raise EnergyError(f"the deck stops at {match.group(1)} s, and {bench.cycles} cycles "
                          f"need {bench.tstop:.9g} s")
    return bench


# reading a run

def parse_charges(text, bench):
    """The integrated supply current of each measured cycle, checked against its window."""
    names = {f"q_{cycle}": cycle for cycle in range(1, bench.cycles + 1)}
    found = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip().lower()
        if re.fullmatch(r"q_\d+", name) and name not in names:
            raise EnergyError(f"measurement {name} is outside the {bench.cycles} cycles of the sequence")
        if len(words) != 2 or name not in names:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s+from=\s*({NUMBER})\s+to=\s*({NUMBER})\s*", words[1])
        if not match:
            raise EnergyError(f"unparsed measurement line: {line.strip()}")
        if name in found:
            raise EnergyError(f"measurement {name} reported twice")
        window = bench.window(names[name])
        if not all(math.isclose(float(match.group(index)), edge, rel_tol=1e-6)
                   for index, edge in ((2, window[0]), (3, window[1]))):
            raise EnergyError(f"measurement {name} spans {match.group(2)} to {match.group(3)} s, "
                              f"not its cycle {window[0]:.9g} to {window[1]:.9g} s")
        found[name] = float(match.group(1))

    missing = [name for name in names if name not in found]
    if missing:
        raise EnergyError(f"missing measurements: {', '.join(missing)}")
    return [found[f"q_{cycle}"] for cycle in range(1, bench.cycles + 1)]


def read_data(path, bench):
    """Time and the written vectors, as one column each."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["time", *bench.columns]:
        raise EnergyError(f"{path} does not start with the columns time {' '.join(bench.columns)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise EnergyError(f"garbled waveform file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(bench.columns) + 1:
        raise EnergyError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise EnergyError(f"{path} holds a value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise EnergyError(f"time in {path} does not rise at every row")
    if time[0] != 0 or time[-1] < bench.tstop - bench.tmax:
        raise EnergyError(f"{path} covers {time[0]:.4g} to {time[-1]:.4g} s, not 0 to "
                          f"{bench.tstop:.4g} s: the file is truncated")
    return {name: data[:, index] for index, name in enumerate(["time", *bench.columns])}


def integral(time, values, start, end):
    """Trapezoidal integral over [start, end], interpolated at both ends."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    heights = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    return float(np.sum((heights[1:] + heights[:-1]) * np.diff(points)) / 2)


def rising_edge(time, values, level, start, end):
    """Time at which the values first rise through level inside [start, end], or None."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    heights = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    below = heights < level
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    if not len(crossings):
        return None
    index = crossings[0]
    share = (level - heights[index]) / (heights[index + 1] - heights[index])
    return float(points[index] + share * (points[index + 1] - points[index]))


# figures

def checked(energies):
    values = list(energies)
    if not values:
        raise EnergyError("no cycle energies")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EnergyError(f"cycle energy {value!r} is not a finite number")
        if value <= 0:
            raise EnergyError(f"cycle energy {value!r} is not positive, so the supply did not feed the cell")
    return values


def ned(energies):
    """Normalised energy deviation in per cent."""
    values = checked(energies)
    return 100 * (max(values) - min(values)) / max(values)


def nsd(energies):
    """Normalised standard deviation in per cent, with the population sigma."""
    values = checked(energies)
    return 100 * statistics.pstdev(values) / statistics.fmean(values)


def route_mismatch(measured, integrated):
    """Largest difference between the two routes, in per cent of the .measure energy."""
    measured, integrated = checked(measured), checked(integrated)
    if len(measured) != len(integrated):
        raise EnergyError(f"{len(measured)} measured and {len(integrated)} integrated energies")
    return max(100 * abs(one - other) / one for one, other in zip(measured, integrated))


@dataclass
class Result:
    bench: Bench
    vdd: float
    energies: list
    integrated: list
    flags: list
    delays: list

    def figures(self):
        """Name and value of every printed figure."""
        energies = self.energies
        figures = {
            "e_mean_fj": statistics.fmean(checked(energies)) * 1e15,
            "e_min_fj": min(energies) * 1e15,
            "e_max_fj": max(energies) * 1e15,
        }
        if not self.bench.subckt:
            known = self.bench.known_ff * 1e-15 * self.vdd ** 2
            figures["error_pct"] = 100 * abs(statistics.fmean(energies) - known) / known
            figures["route_mismatch_pct"] = route_mismatch(energies, self.integrated)
            return figures

        figures |= {
            "ned_pct": ned(energies),
            "nsd_pct": nsd(energies),
            "route_mismatch_pct": route_mismatch(energies, self.integrated),
            "ned_route_diff_pts": abs(ned(energies) - ned(self.integrated)),
            "eval_errors": sum(self.flags),
        }
        delays = [delay for delay in self.delays if delay is not None]
        if delays:
            figures["delay_ps"] = max(delays) * 1e12
        return figures


def cycle_delays(data, bench, expected, vdd):
    """Per cycle, the 50 % delay of the correct output inside evaluate, or None."""
    time = data["time"]
    delays = []
    for cycle, (value, bit) in enumerate(zip(bench.values[1:], expected), start=1):
        start, end = bench.evaluate(cycle)
        edges = [rising_edge(time, data["v(eval)"], vdd / 2, start, end)]
        if edges[0] is None:
            raise EnergyError(f"EVAL does not rise in the evaluate step of cycle {cycle}")

        # the inputs as driven must be the sequence's
        for name in bench.inputs:
            true_rail, complement = (data[f"v({name.lower()}{suffix})"] for suffix in ("", "_n"))
            high = np.interp(end, time, true_rail) > vdd / 2
            if high == (np.interp(end, time, complement) > vdd / 2) or high != bool(value[name]):
                raise EnergyError(f"input {name} of cycle {cycle} is not {value[name]} as the sequence says")
            rail = true_rail if high else complement
            edges.append(rising_edge(time, rail, vdd / 2, start, end))
            if edges[-1] is None:
                raise EnergyError(f"the valid rail of {name} does not rise in evaluate of cycle {cycle}")

        # an output that rises before its last input did not evaluate them
        output = data[f"v({(OUTPUT if bit else OUTPUT + '_N').lower()})"]
        arrival = rising_edge(time, output, vdd / 2, start, end)
        delays.append(arrival - max(edges) if arrival is not None and arrival > max(edges) else None)
    return delays


def analyse(run_dir, vdd, deck_name, log_name):
    """Energies, evaluation errors and delays of one finished run."""
    run_dir = Path(run_dir)
    if not isinstance(vdd, (int, float)) or not vdd > 0:
        raise EnergyError(f"supply {vdd!r} is not a positive number")
    paths = {name: run_dir / name for name in (deck_name, log_name)}
    for path in paths.values():
        if not path.is_file():
            raise EnergyError(f"no {path.name} in {run_dir}")
    text = paths[log_name].read_text(errors="replace")
    bench = read_deck_bench(paths[deck_name].read_text(errors="replace"))

    deck = protocol_deck(bench, paths[deck_name], vdd)
    levels = protocol.parse_log(text, deck)
    charges = parse_charges(text, bench)
    data = read_data(run_dir / DATA_NAME, bench)

    # the supply source delivers a negative current
    energies = [-vdd * charge for charge in charges]
    integrated = [-vdd * integral(data["time"], data[f"i({SUPPLY})"], *bench.window(cycle))
                  for cycle in range(1, bench.cycles + 1)]
    checked(energies)
    checked(integrated)

    if not bench.subckt:
        return Result(bench, vdd, energies, integrated, [], [])
    expected = protocol.expected_values(bench.subckt, bench.values[1:])
    flags = protocol.eval_flags(levels, expected, vdd, protocol.parse_peaks(text, deck))
    delays = cycle_delays(data, bench, expected, vdd)
    flags = [flag or delay is None for flag, delay in zip(flags, delays)]
    return Result(bench, vdd, energies, integrated, flags, delays)


def protocol_deck(bench, path, vdd):
    """The protocol module's description of this deck, for its log checks."""
    cycles = range(1, bench.cycles + 1) if bench.subckt else []

    def names(kind):
        return [tuple(f"{kind}_{name.lower()}_{cycle}" for name in bench.outputs) for cycle in cycles]

    return protocol.Deck(
        path=Path(path), subckt=bench.subckt, corner="", vdd=vdd, temp=0.0, step=bench.step,
        edge=bench.edge, load_ff=bench.load_ff, tmax=bench.tmax, tstop=bench.tstop,
        max_points=bench.max_points, warmup=bench.values[0], values=bench.values[1:],
        outputs=bench.outputs, measure_times=[bench.evaluate(cycle)[1] for cycle in cycles],
        measure_names=names("lvl"), peak_names=names("peak"))


def simulate(run_dir, netlist, subckt, corner="mos_tt", **options):
    """Write and run the bench of a cell (or the capacitor, with no subckt) in run_dir."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if corner not in protocol.CORNERS:
        raise EnergyError(f"unknown corner {corner}, expected one of {', '.join(protocol.CORNERS)}")
    if subckt:
        bench = cell_bench(subckt, protocol.read_ports(netlist, subckt), **options)
    else:
        bench = capacitor_bench(**options)
    path = run_dir / DECK_NAME
    path.write_text(own_deck(bench, run_dir, netlist if subckt else None, corner))
    vdd = protocol.CORNERS[corner][0]
    protocol.run_deck(protocol_deck(bench, path, vdd))
    return analyse(run_dir, vdd, DECK_NAME, protocol.LOG_NAME)


# command line

def deck_main(argv=None, prog="pivotrail energy-deck"):
    parser = argparse.ArgumentParser(prog=prog, description="Write the energy bench of a "
                                     "TDPL cell, or the capacitor bench, for signoff.")
    parser.add_argument("cell", help=f"cell name, whose schematic is cells/CELL/CELL.spice, "
                        f"or {CAPACITOR} for the capacitor bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--tmax", type=float, default=TMAX * 1e12, help="maximum time step (ps)")
    parser.add_argument("--load", type=float, default=LOAD_FF, help="load per output (fF)")
    args = parser.parse_args(argv)

    options = {"tmax": args.tmax * 1e-12}
    if args.cell == CAPACITOR:
        bench = capacitor_bench(**options)
    else:
        netlist = Path("cells") / args.cell / f"{args.cell}.spice"
        bench = cell_bench(args.cell, protocol.read_ports(netlist, args.cell), load_ff=args.load, **options)
    command = " ".join([prog, shlex.join(sys.argv[1:] if argv is None else argv)])
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(signoff_deck(bench, command))
    print(f"wrote {out}")
    return 0


def main(argv=None, prog="python -m pivotrail.energy"):
    parser = argparse.ArgumentParser(prog=prog, description="Energy benches of TDPL cells.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("post", help="figures of a signoff run, from $SIGNOFF_DIR")
    running = commands.add_parser("run", help="run a bench with ngspice in a folder of its own")
    running.add_argument("netlist", nargs="?")
    running.add_argument("cell", nargs="?", help="omitted for the capacitor bench")
    running.add_argument("--run-dir", required=True)
    running.add_argument("--corner", default="mos_tt", choices=sorted(protocol.CORNERS))
    running.add_argument("--tmax", type=float, default=TMAX * 1e12, help="maximum time step (ps)")
    args = parser.parse_args(argv)

    try:
        if args.command == "post":
            folder = os.environ.get("SIGNOFF_DIR")
            supply = os.environ.get("SIGNOFF_VDD")
            if not folder or not supply:
                raise EnergyError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
            try:
                vdd = float(supply)
            except ValueError:
                raise EnergyError(f"SIGNOFF_VDD = {supply!r} is not a number") from None
            if not math.isfinite(vdd):
                raise EnergyError(f"SIGNOFF_VDD = {supply!r} is not finite")
            result = analyse(folder, vdd, "run.sp", "run.log")
        else:
            if bool(args.netlist) != bool(args.cell):
                parser.error("give both a netlist and a cell, or neither for the capacitor bench")
            result = simulate(args.run_dir, args.netlist, args.cell, args.corner, tmax=args.tmax * 1e-12)
        figures = result.figures()
    except ProtocolError as error:
        print(f"energy {args.command} failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    if result.bench.subckt and "delay_ps" not in figures:
        print("no cycle's correct output rose in evaluate, so there is no delay", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
