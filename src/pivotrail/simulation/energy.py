"""Energy per data cycle of TDPL and SABL cells, over a de Bruijn sequence of input values.

A cell's bench holds three copies of the cell that see the same inputs and controls, each fed
from a supply source of its own: one with equal loads on its output rails, one with heavy true
rails and one with heavy complement rails, as routed wiring may leave them. The post script
takes each copy's charge per cycle from ngspice's .measure lines and again from the written
supply currents, and prints the spread of the equal copy and the worst spread of the unequal ones.
"""

import argparse
import math
import os
import re
import shlex
import statistics
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

# One BLAS thread. The post script does no linear algebra, and OpenBLAS's idle threads
# otherwise burn about 0.7 s of CPU in every run from the moment numpy is imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from . import protocol
from .protocol import NUMBER, WIRE_FF_PER_UM, ProtocolError

STEP = 1e-9
EDGE = 50e-12
TMAX = 2e-12

# ngspice's least distance between two breakpoints that it keeps apart, per second of maximum step
MIN_BREAK = 5e-5

# one TDPL input pin and 5 um of wire
LOAD_FF = 2.6

# the same and 10 fF of routed wire
HEAVY_FF = 12.6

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

# cell copies, the equal one first
EQUAL = "equal"
Y_HEAVY = "y_heavy"
Y_N_HEAVY = "y_n_heavy"
COPY_NAMES = (EQUAL, Y_HEAVY, Y_N_HEAVY)

# steps per cycle, as the deck comments spell them
COUNT_WORDS = {2: "two", 4: "four"}

LOAD_NOTE = (
    "Three copies of the cell see the same inputs and controls, and each has a supply source of its "
    "own. A light output carries {light:g} fF, one TDPL input pin and a short wire. The heaviest input "
    "pin of the extracted pvr_tdpl_and2_1 (B_N) draws 2.10 fC from its source as it rises in "
    "evaluate at tt, which is 1.75 fF at 1.2 V. 5 um of signal wire at {wire:g} fF/um, the wire value "
    "of OpenROAD-flow-scripts' setRC.tcl for this kit, adds 0.87 fF. A heavy output carries "
    "{heavy:g} fF, as if its route were {extra:.0f} um longer. {copies}")

# the unequal copies, for a gate with the one output pair Y and Y_N
ONE_PAIR_NOTE = ("Copy {equal} has light loads on both rails, copy {y_heavy} a heavy Y and copy "
                 "{y_n_heavy} a heavy Y_N.")

# the unequal copies keep the gates' names, so that the figures keep theirs
PAIRS_NOTE = (
    "Copy {equal} has light loads on every rail. Copy {y_heavy} has a heavy true rail in every "
    "output pair ({true_rails}) and copy {y_n_heavy} a heavy complement rail in every pair "
    "({complements}). The two names are those of the one-output gates, where the true rail is Y.")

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

@dataclass(frozen=True)
class Copy:
    """One instance of the cell, with its own supply and the loads on its outputs."""
    name: str
    loads: tuple

    @property
    def source(self):
        return f"V{self.name}"

    @property
    def supply(self):
        return f"{self.name}_vdd"

    @property
    def current(self):
        return f"i(v{self.name})"

    def output(self, pin):
        return f"{self.name}_{pin.lower()}"


@dataclass
class Bench:
    subckt: str
    inputs: list
    values: list
    step: float = STEP
    edge: float = EDGE
    tmax: float = TMAX
    load_ff: float = LOAD_FF
    heavy_ff: float = HEAVY_FF
    known_ff: float = 0.0
    ports: tuple = ()
    style: protocol.Style = protocol.TDPL
    pairs: tuple = (OUTPUT,)
    evaluate_step: float = None

    @property
    def cycles(self):
        return len(self.values) - 1

    @property
    def lengths(self):
        """Length of each step of a cycle. Evaluate, the second, may be longer than the others,
        so that a cell of several stages settles in it without lengthening the rest."""
        lengths = [self.step] * self.style.steps
        if self.evaluate_step is not None:
            lengths[1] = self.evaluate_step
        return tuple(lengths)

    @property
    def cycle_length(self):
        return sum(self.lengths)

    @property
    def tstop(self):
        if self.evaluate_step is None:
            return self.style.steps * len(self.values) * self.step
        return len(self.values) * self.cycle_length

    @property
    def max_points(self):
        return 10 * math.ceil(self.tstop / self.tmax)

    def window(self, cycle):
        if self.evaluate_step is None:
            start = self.style.steps * cycle * self.step
            return start, start + self.style.steps * self.step
        return cycle * self.cycle_length, (cycle + 1) * self.cycle_length

    def evaluate(self, cycle):
        if self.evaluate_step is None:
            start = (self.style.steps * cycle + 1) * self.step
            return start, start + self.step
        start = cycle * self.cycle_length + self.step
        return start, start + self.evaluate_step

    @property
    def outputs(self):
        """Output pins, the true rail and then the complement of each pair."""
        return tuple(pin for pair in self.pairs for pin in (pair, pair + "_N"))

    @property
    def copies(self):
        if not self.subckt:
            return ()
        heavy_pins = {EQUAL: (), Y_HEAVY: self.pairs, Y_N_HEAVY: tuple(pair + "_N" for pair in self.pairs)}
        return tuple(Copy(name, tuple(self.heavy_ff if pin in heavy_pins[name] else self.load_ff
                                      for pin in self.outputs))
                     for name in COPY_NAMES)

    @property
    def columns(self):
        if not self.subckt:
            return [f"i({SUPPLY})", "v(charge)", "v(known)"]
        rails = [f"v({name.lower()}{suffix})" for name in self.inputs for suffix in ("", "_n")]
        outputs = [f"v({copy.output(pin)})" for copy in self.copies for pin in self.outputs]
        clock = f"v({self.style.clock.lower()})"
        return [*(copy.current for copy in self.copies), clock, *rails, *outputs]


def cell_bench(subckt, ports, **options):
    """The bench of a dual-rail cell with these ports, in the style that its control pins name.

    Every rail pair that protocol.OUTPUT_PAIRS names is an output, and every other is an input."""
    upper = [port.upper() for port in ports]
    pairs = [port for port in upper if port in protocol.OUTPUT_PAIRS and port + "_N" in upper]
    outputs = {pin for pair in pairs for pin in (pair, pair + "_N")}
    inputs = [port for port in upper if port + "_N" in upper and port not in outputs]
    for style in protocol.STYLES.values():
        known = {*inputs, *(name + "_N" for name in inputs), *outputs, *style.pins, "VDD", "VSS"}
        if inputs and pairs and sorted(known) == sorted(upper):
            return Bench(subckt, inputs, input_values(inputs), ports=tuple(upper), style=style,
                         pairs=tuple(pairs), **options)
    raise EnergyError(f"{subckt} ports {ports} are not those of a dual-rail gate")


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


def instance_nodes(bench, copy):
    """Nodes of a copy's instance, in the order of the cell's ports."""
    nodes = {"VDD": copy.supply, "VSS": "0", **{pin: copy.output(pin) for pin in bench.outputs}}
    return [nodes.get(port, port.lower()) for port in bench.ports]


def cell_lines(bench):
    cycles = len(bench.values)
    lines = [f"{copy.source} {copy.supply} 0 {{vdd}}" for copy in bench.copies]

    rails = {}
    for name in bench.inputs:
        rails[name], rails[name + "_N"] = protocol.rail_steps(bench.values, name, bench.style)
    for pin, levels in bench.style.controls:
        rails[pin] = list(levels) * cycles

    lines += ["", "* controls and inputs, shared by the copies"]
    for name, levels in rails.items():
        lengths = bench.lengths if bench.evaluate_step is not None else None
        points = follow_supply(protocol.pwl(levels, bench.step, bench.edge, 1.0, lengths=lengths))
        lines += source_lines(name.lower(), name.lower(), points)

    lines += ["", "* output loads"]
    for copy in bench.copies:
        for pin, load in zip(bench.outputs, copy.loads):
            node = copy.output(pin)
            lines.append(f"C{node} {node} 0 {load:g}f")

    lines += ["", "* copies"]
    lines += [f"X{copy.name} {' '.join(instance_nodes(bench, copy))} {bench.subckt}" for copy in bench.copies]
    return lines


def capacitor_lines(bench):
    cycles = len(bench.values)
    lines = [f"Vcell {SUPPLY} 0 {{vdd}}", "", "* switch controls, 0 to 1 V"]
    for name, steps in (("charge", CHARGE_STEPS), ("dump", DUMP_STEPS)):
        lines += source_lines(name, name, protocol.pwl(list(steps) * cycles, bench.step, bench.edge, 1.0))
    return lines + [
        "",
        f"Bcharge {SUPPLY} known I=v(charge)*v({SUPPLY},known)/{SWITCH_OHMS:g}",
        f"Bdump known 0 I=v(dump)*v(known)/{SWITCH_OHMS:g}",
        f"Cknown known 0 {bench.known_ff:g}f",
        "",
        "* no DC path holds known while both switches are off",
        ".ic v(known)=0",
    ]


def body_lines(bench):
    """Everything of a deck below its title, models and cell netlist."""
    lines = cell_lines(bench) if bench.subckt else capacitor_lines(bench)

    # Two PWL sources can ask for one corner at times an ulp apart. ngspice-45 keeps both when they
    # lie more than minbreak apart, and its default (1e-10 of the maximum step) is under two ulps
    # past 2**-21 s at a 2 ps step. It then steps a tenth of the gap, below its least time step, and
    # stops with "timestep too small". 5e-5 of the maximum step is its default in builds without
    # XSPICE and still far below any edge of the bench.
    lines += ["", "* breakpoints closer than this are merged; ngspice's own value is too small past 2**-21 s",
              f".options minbreak={MIN_BREAK * bench.tmax:.3g}",
              f".tran {bench.tmax:.6g} {bench.tstop:.9g} 0 {bench.tmax:.6g}"]

    count = COUNT_WORDS[bench.style.steps]
    if bench.subckt:
        lines += ["", f"* charge per measured cycle of each copy, over its {count} steps"]
        for copy in bench.copies:
            for cycle in range(1, bench.cycles + 1):
                start, end = bench.window(cycle)
                lines.append(f".measure tran q_{copy.name}_{cycle} integ {copy.current} "
                             f"from={start:.9g} to={end:.9g}")

        lines += ["", "* output levels at the end of evaluate, and their peaks over evaluate"]
        for copy in bench.copies:
            for cycle in range(1, bench.cycles + 1):
                start, end = bench.evaluate(cycle)
                for node in (copy.output(pin) for pin in bench.outputs):
                    lines.append(f".measure tran lvl_{node}_{cycle} find v({node}) at={end:.9g}")
                    lines.append(f".measure tran peak_{node}_{cycle} max v({node}) "
                                 f"from={start:.9g} to={end:.9g}")
    else:
        lines += ["", f"* charge per measured cycle, over its {count} steps"]
        for cycle in range(1, bench.cycles + 1):
            start, end = bench.window(cycle)
            lines.append(f".measure tran q_{cycle} integ i({SUPPLY}) from={start:.9g} to={end:.9g}")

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
        names = bench.inputs
        sequence = "".join(names) if all(len(name) == 1 for name in names) else protocol.listing(names)
        title = f"* {bench.subckt} energy per data cycle, de Bruijn sequence of {sequence}"
        copies = ONE_PAIR_NOTE if bench.pairs == (OUTPUT,) else PAIRS_NOTE
        copies = copies.format(equal=EQUAL, y_heavy=Y_HEAVY, y_n_heavy=Y_N_HEAVY,
                               true_rails=protocol.listing(list(bench.pairs)),
                               complements=protocol.listing([pair + "_N" for pair in bench.pairs]))
        note = LOAD_NOTE.format(light=bench.load_ff, heavy=bench.heavy_ff, wire=WIRE_FF_PER_UM,
                                extra=(bench.heavy_ff - bench.load_ff) / WIRE_FF_PER_UM, copies=copies)
        if bench.evaluate_step is not None:
            note += (f" Each cycle's steps last {' , '.join(f'{length * 1e9:g}' for length in bench.lengths)} ns"
                     f", evaluate being the second.").replace(" , ", ", ")
        note = "\n".join(f"* {line}" for line in textwrap.wrap(note, 92))
        supply = "* one supply per copy, the only sources whose energy is counted"
    else:
        title = "* known capacitor, charged from the supply in every cycle"
        note = CAPACITOR_NOTE.format(known=bench.known_ff, ohms=SWITCH_OHMS)
        supply = "* supply"
    lines = [title, f"* Generated by `{command}`, do not edit by hand.", "", note, "", supply,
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


def read_copies(text):
    """Cell name, ports and output loads of each copy that a deck instantiates.

    A node named after the copy is one of its outputs, or its supply."""
    names = "|".join(COPY_NAMES)
    found = {}
    for line in text.splitlines():
        words = line.split()
        match = re.fullmatch(rf"x({names})", words[0], re.I) if words else None
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise EnergyError(f"the deck instantiates copy {name} twice")
        ports, loads = [], {}
        for word in (word.lower() for word in words[1:-1]):
            if word == "0":
                ports.append("VSS")
            elif word.startswith(f"{name}_"):
                ports.append(word.removeprefix(f"{name}_").upper())
                if word == f"{name}_vdd":
                    continue
                load = re.search(rf"(?im)^c{word}\s+{word}\s+0\s+({NUMBER})f\s*$", text)
                if not load:
                    raise EnergyError(f"the deck has no load capacitor on {word} of copy {name}")
                loads[ports[-1]] = float(load.group(1))
            else:
                ports.append(word.upper())
        found[name] = (words[-1], ports, loads)
    return found


def read_deck_bench(text):
    """The bench that a deck describes, from its cell copies and its .tran line."""
    copies = read_copies(text)
    if copies:
        missing = [name for name in COPY_NAMES if name not in copies]
        if missing:
            raise EnergyError(f"the deck lacks the cell copies {', '.join(missing)} "
                              f"(it has {', '.join(copies)})")
        cells = {cell for cell, *_ in copies.values()}
        if len(cells) != 1:
            raise EnergyError(f"the copies instantiate different cells: {', '.join(sorted(cells))}")
        subckt, ports, loads = copies[EQUAL]
        first = cell_bench(subckt, ports).pairs[0]
        for name in (EQUAL, Y_HEAVY):
            if first not in copies[name][2]:
                raise EnergyError(f"copy {name} has no output node {name}_{first.lower()}")
        bench = cell_bench(subckt, ports, load_ff=loads[first], heavy_ff=copies[Y_HEAVY][2][first])
        for copy in bench.copies:
            found = copies[copy.name][2]
            if copies[copy.name][1] != ports or found != dict(zip(bench.outputs, copy.loads)):
                shown = tuple(found.get(pin) for pin in bench.outputs)
                raise EnergyError(f"copy {copy.name} has loads {shown} fF or ports "
                                  f"that do not match a bench of {bench.load_ff:g} and "
                                  f"{bench.heavy_ff:g} fF")
        measured = len(re.findall(rf"(?im)^\.measure\s+tran\s+q_{EQUAL}_\d+\s", text))
    else:
        match = re.search(rf"(?im)^cknown\s+\S+\s+\S+\s+({NUMBER})f\s*$", text)
        if not match:
            raise EnergyError("the deck has neither cell copies nor a known capacitor Cknown")
        bench = capacitor_bench()
        bench.known_ff = float(match.group(1))
        measured = len(re.findall(r"(?im)^\.measure\s+tran\s+q_\d+\s", text))
    if measured != bench.cycles:
        raise EnergyError(f"the deck measures {measured} cycles, and the sequence has {bench.cycles}")

    # the step follows from the stop time, and every window is checked against it later
    match = re.search(rf"(?im)^\.tran\s+{NUMBER}\s+({NUMBER})\s+0\s+({NUMBER})\s*$", text)
    if not match:
        raise EnergyError("the deck has no .tran line with a stop time and a maximum step")
    bench.tmax = float(match.group(2))
    bench.step = float(match.group(1)) / (bench.style.steps * len(bench.values))

    # A longer evaluate step shows in the first peak window, which spans cycle 1's evaluate.
    peak = re.search(rf"(?im)^\.measure\s+tran\s+peak_{EQUAL}_\w+_1\s+max\s+\S+\s+from=({NUMBER})\s+to=({NUMBER})\s*$",
                     text)
    if peak:
        cycle = float(match.group(1)) / len(bench.values)
        start, end = float(peak.group(1)), float(peak.group(2))
        step, evaluate_step = start - cycle, end - start
        if not math.isclose(step, evaluate_step, rel_tol=1e-6):
            if not 0 < step < evaluate_step or not math.isclose((bench.style.steps - 1) * step + evaluate_step,
                                                                cycle, rel_tol=1e-6):
                raise EnergyError(f"the first evaluate window {start:.9g} to {end:.9g} s does not fit "
                                  f"cycles of {cycle:.9g} s")
            bench.step, bench.evaluate_step = step, evaluate_step
    return bench


# reading a run

def parse_charges(text, bench, copy=None):
    """The integrated supply current of each measured cycle of a copy, checked against its window."""
    prefix = f"q_{copy.name}_" if copy else "q_"
    names = {f"{prefix}{cycle}": cycle for cycle in range(1, bench.cycles + 1)}
    found = {}
    for line in text.splitlines():
        words = line.split("=", 1)
        name = words[0].strip().lower()
        if re.fullmatch(rf"{prefix}\d+", name) and name not in names:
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

    if copy and not found:
        raise EnergyError(f"the log has no charge measurements of copy {copy.name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise EnergyError(f"missing measurements: {', '.join(missing)}")
    return [found[f"{prefix}{cycle}"] for cycle in range(1, bench.cycles + 1)]


def read_data(path, bench):
    """Time and the written vectors, as one column each."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    missing = [name for name in bench.columns if name not in header]
    if missing:
        raise EnergyError(f"{path} lacks the columns {' '.join(missing)}")
    if header != ["time", *bench.columns]:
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


def spread(energies, reference):
    """Highest less lowest energy, in per cent of the mean of the reference energies."""
    values = checked(energies)
    return 100 * (max(values) - min(values)) / statistics.fmean(checked(reference))


def ned_unequal(equal, unequal):
    """Worst spread of the unequal copies, in per cent of the equal copy's mean energy."""
    if not unequal:
        raise EnergyError("no unequal copies to judge")
    return max(spread(energies, equal) for energies in unequal)


def worst_delay(delays):
    found = [delay for delay in delays if delay is not None]
    return max(found) if found else None


@dataclass
class CopyResult:
    """One copy's figures per cycle. A cycle's delay is the worst of its output pairs, whose own
    delays pair_delays holds by true-rail name."""
    name: str
    energies: list
    integrated: list
    flags: list
    delays: list
    pair_delays: dict = field(default_factory=dict)


@dataclass
class Result:
    bench: Bench
    vdd: float
    copies: list

    def figures(self):
        """Name and value of every printed figure."""
        equal, *unequal = self.copies
        energies = equal.energies
        figures = {
            "e_mean_fj": statistics.fmean(checked(energies)) * 1e15,
            "e_min_fj": min(energies) * 1e15,
            "e_max_fj": max(energies) * 1e15,
        }

        # the capacitor bench has a single copy
        if not self.bench.subckt:
            known = self.bench.known_ff * 1e-15 * self.vdd ** 2
            figures["error_pct"] = 100 * abs(statistics.fmean(energies) - known) / known
            figures["route_mismatch_pct"] = route_mismatch(energies, equal.integrated)
            return figures

        names = [copy.name for copy in self.copies]
        if names != list(COPY_NAMES):
            raise EnergyError(f"the run has the copies {', '.join(names)}, not {', '.join(COPY_NAMES)}")

        # each copy's spread figure by both routes, NED for the equal copy
        route_differences = [abs(ned(energies) - ned(equal.integrated))]
        route_differences += [abs(spread(copy.energies, energies) - spread(copy.integrated, equal.integrated))
                              for copy in unequal]

        # the route and evaluation checks take the worst copy
        figures |= {
            "ned_pct": ned(energies),
            "nsd_pct": nsd(energies),
            "route_mismatch_pct": max(route_mismatch(copy.energies, copy.integrated) for copy in self.copies),
            "ned_route_diff_pts": max(route_differences),
            "eval_errors": max(sum(copy.flags) for copy in self.copies),
        }
        if worst_delay(equal.delays) is not None:
            figures["delay_ps"] = worst_delay(equal.delays) * 1e12

        # each pair's worst delay, for a cell with several
        if len(self.bench.pairs) > 1:
            for pair in self.bench.pairs:
                if pair not in equal.pair_delays:
                    raise EnergyError(f"the run has no delays of output pair {pair}")
                if worst_delay(equal.pair_delays[pair]) is not None:
                    figures[f"delay_{pair.lower()}_ps"] = worst_delay(equal.pair_delays[pair]) * 1e12

        figures["ned_unequal_pct"] = ned_unequal(energies, [copy.energies for copy in unequal])
        for copy in unequal:
            figures |= {
                f"spread_{copy.name}_pct": spread(copy.energies, energies),
                f"e_mean_{copy.name}_fj": statistics.fmean(checked(copy.energies)) * 1e15,
                f"e_min_{copy.name}_fj": min(copy.energies) * 1e15,
                f"e_max_{copy.name}_fj": max(copy.energies) * 1e15,
            }
            if worst_delay(copy.delays) is not None:
                figures[f"delay_{copy.name}_ps"] = worst_delay(copy.delays) * 1e12
        return figures


def cycle_delays(data, bench, expected, vdd, copy):
    """Per output pair and cycle, the 50 % delay of the copy's correct rail inside evaluate, or None."""
    time = data["time"]
    clock = bench.style.clock
    delays = {pair: [] for pair in bench.pairs}
    for cycle, (value, bits) in enumerate(zip(bench.values[1:], expected), start=1):
        start, end = bench.evaluate(cycle)
        edges = [rising_edge(time, data[f"v({clock.lower()})"], vdd / 2, start, end)]
        if edges[0] is None:
            raise EnergyError(f"{clock} does not rise in the evaluate step of cycle {cycle}")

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
        last = max(edges)
        for pair, bit in zip(bench.pairs, protocol.expected_pairs(bits, cycle)):
            output = data[f"v({copy.output(pair if bit else pair + '_N')})"]
            arrival = rising_edge(time, output, vdd / 2, start, end)
            delays[pair].append(arrival - last if arrival is not None and arrival > last else None)
    return delays


def cycle_energies(charges, data, bench, vdd, current):
    """Cycle energies by .measure and by numpy integration of the current column."""

    # the supply source delivers a negative current
    energies = [-vdd * charge for charge in charges]
    integrated = [-vdd * integral(data["time"], data[current], *bench.window(cycle))
                  for cycle in range(1, bench.cycles + 1)]
    return checked(energies), checked(integrated)


def analyse(run_dir, vdd, deck_name, log_name):
    """Energies, evaluation errors and delays of every copy in one finished run."""
    run_dir = Path(run_dir)
    if not isinstance(vdd, (int, float)) or not vdd > 0:
        raise EnergyError(f"supply {vdd!r} is not a positive number")
    paths = {name: run_dir / name for name in (deck_name, log_name)}
    for path in paths.values():
        if not path.is_file():
            raise EnergyError(f"no {path.name} in {run_dir}")
    text = paths[log_name].read_text(errors="replace")
    bench = read_deck_bench(paths[deck_name].read_text(errors="replace"))

    copies = bench.copies or (None,)
    decks = [protocol_deck(bench, paths[deck_name], vdd, copy) for copy in copies]
    levels = [protocol.parse_log(text, deck) for deck in decks]
    charges = [parse_charges(text, bench, copy) for copy in copies]
    data = read_data(run_dir / DATA_NAME, bench)

    if not bench.subckt:
        energies, integrated = cycle_energies(charges[0], data, bench, vdd, f"i({SUPPLY})")
        return Result(bench, vdd, [CopyResult(CAPACITOR, energies, integrated, [], [])])

    expected = protocol.expected_values(bench.subckt, bench.values[1:], bench.pairs)
    results = []
    for copy, deck, found, charge in zip(copies, decks, levels, charges):
        energies, integrated = cycle_energies(charge, data, bench, vdd, copy.current)
        flags = protocol.eval_flags(found, expected, vdd, protocol.parse_peaks(text, deck))
        pair_delays = cycle_delays(data, bench, expected, vdd, copy)
        cycles = list(zip(*pair_delays.values()))
        flags = [flag or None in delays for flag, delays in zip(flags, cycles)]
        delays = [worst_delay(delays) for delays in cycles]
        results.append(CopyResult(copy.name, energies, integrated, flags, delays, pair_delays))
    return Result(bench, vdd, results)


def protocol_deck(bench, path, vdd, copy=None):
    """The protocol module's description of one copy of this deck, for its log checks."""
    cycles = range(1, bench.cycles + 1) if copy else []
    outputs = tuple(copy.output(pin) for pin in bench.outputs) if copy else bench.outputs

    def names(kind):
        return [tuple(f"{kind}_{output}_{cycle}" for output in outputs) for cycle in cycles]

    return protocol.Deck(
        path=Path(path), subckt=bench.subckt, corner="", vdd=vdd, temp=0.0, step=bench.step,
        edge=bench.edge, load_ff=max(copy.loads) if copy else bench.load_ff, tmax=bench.tmax,
        tstop=bench.tstop, max_points=bench.max_points, warmup=bench.values[0], values=bench.values[1:],
        outputs=outputs, measure_times=[bench.evaluate(cycle)[1] for cycle in cycles],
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
    protocol.run_deck(protocol_deck(bench, path, vdd, (bench.copies or (None,))[0]))
    return analyse(run_dir, vdd, DECK_NAME, protocol.LOG_NAME)


# command line

def deck_main(argv=None, prog="pivotrail energy-deck"):
    parser = argparse.ArgumentParser(prog=prog, description="Write the energy bench of a "
                                     "TDPL or SABL cell, or the capacitor bench, for signoff.")
    parser.add_argument("cell", help=f"cell name, whose schematic is cells/CELL/CELL.spice, "
                        f"or {CAPACITOR} for the capacitor bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--tmax", type=float, default=TMAX * 1e12, help="maximum time step (ps)")
    parser.add_argument("--step", type=float, default=STEP * 1e9, help="length of each protocol step (ns)")
    parser.add_argument("--evaluate-step", type=float, help="length of the evaluate step, if longer (ns)")
    parser.add_argument("--load", type=float, default=LOAD_FF, help="light load of an output (fF)")
    parser.add_argument("--heavy", type=float, default=HEAVY_FF, help="heavy load of an output (fF)")
    args = parser.parse_args(argv)

    options = {"tmax": args.tmax * 1e-12, "step": args.step * 1e-9}
    if args.evaluate_step is not None:
        options["evaluate_step"] = args.evaluate_step * 1e-9
    if args.cell == CAPACITOR:
        bench = capacitor_bench(**options)
    else:
        netlist = Path("cells") / args.cell / f"{args.cell}.spice"
        bench = cell_bench(args.cell, protocol.read_ports(netlist, args.cell), load_ff=args.load,
                           heavy_ff=args.heavy, **options)
    command = " ".join([prog, shlex.join(sys.argv[1:] if argv is None else argv)])
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(signoff_deck(bench, command))
    print(f"wrote {out}")
    return 0


def main(argv=None, prog="python -m pivotrail.simulation.energy"):
    parser = argparse.ArgumentParser(prog=prog, description="Energy benches of TDPL and SABL cells.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("post", help="figures of a signoff run, from $SIGNOFF_DIR")
    running = commands.add_parser("run", help="run a bench with ngspice in a folder of its own")
    running.add_argument("netlist", nargs="?")
    running.add_argument("cell", nargs="?", help="omitted for the capacitor bench")
    running.add_argument("--run-dir", required=True)
    running.add_argument("--corner", default="mos_tt", choices=sorted(protocol.CORNERS))
    running.add_argument("--tmax", type=float, default=TMAX * 1e12, help="maximum time step (ps)")
    running.add_argument("--step", type=float, default=STEP * 1e9, help="length of each protocol step (ns)")
    running.add_argument("--evaluate-step", type=float, help="length of the evaluate step, if longer (ns)")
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
            options = {"tmax": args.tmax * 1e-12, "step": args.step * 1e-9}
            if args.evaluate_step is not None:
                options["evaluate_step"] = args.evaluate_step * 1e-9
            result = simulate(args.run_dir, args.netlist, args.cell, args.corner, **options)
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
