"""Timing, energy, pin capacitance and leakage of the characterised cells from ngspice, for the
Liberty views. The TDPL and SABL gates and their protocols are set up here, the sequential cells
in the sequential module."""

import itertools
import os
import re
import shutil
import subprocess
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from queue import Queue

from .protocol import NUMBER, PDK, read_ports
from .tables import DELAY_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT, CharacteriseError, Grid, Table

ROOT = Path.cwd()
BUILD = ROOT / "build"

# the pins of a two-input TDPL gate
PINS = ("A", "A_N", "B", "B_N", "EVAL", "DISCHARGE")
OUTPUTS = ("Y", "Y_N")
RAILS = ("A", "A_N", "B", "B_N")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @property
    def library(self):
        return self.library_of("pivotrail")

    def library_of(self, name):
        """The name of library `name` at this corner, which is also its file's stem."""
        return f"{name}_{self.name}_{self.vdd:.2f}V_{self.temp:g}C".replace(".", "p")


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0),
}

# Each vector of a history is held as long as the sign-off tool holds it (2 ns), and is reached by
# an edge of 50 ps (20-80 %) whose midpoint lies on the step boundary.
STEP = 2e-9
QUICK_SLEW = 50e-12
HISTORY_TMAX = 50e-12

# reltol 1e-3 moved no delay of the TDPL gates by more than 0.3 % against 1e-4, and saves an eighth
# of their ngspice time
OPTIONS = ".option method=gear reltol=1e-3"

# Table runs end when the output and the supply current have settled after the event, which
# takes longer for heavier loads and at ss. The time step grows with the load, since the output
# edges slow down with it.
EVENT_START = 20e-12
SETTLE = {"tt": (0.8e-9, 25e-9), "ss": (1.2e-9, 40e-9)}
TMAX = ((0.003, 5e-12), (0.006, 7.5e-12), (float("inf"), 10e-12))

# the standing current is the mean over the end of the window
STANDING = 100e-12

# ngspice stops a transient after ten times its nominal count of time points
POINTS_FACTOR = 10

# a small evaluator for Liberty's Boolean expressions, enough for the functions and whens here
TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def parse_expression(text):
    """A tree of ("!", a), ("&", a, b), ("|", a, b), ("^", a, b), pin names, 0 and 1."""
    tokens = [name or symbol for name, symbol in TOKEN.findall(text) if name or symbol.strip()]
    tokens.reverse()

    def peek():
        return tokens[-1] if tokens else ""

    def atom():
        if not tokens:
            raise CharacteriseError(f"cannot read the expression {text!r}")
        token = tokens.pop()
        if token == "!":
            return ("!", atom())
        if token == "(":
            tree = either()
            if peek() != ")":
                raise CharacteriseError(f"cannot read the expression {text!r}")
            tokens.pop()
            return tree
        if re.fullmatch(r"\w+", token):
            return int(token) if token in ("0", "1") else token
        raise CharacteriseError(f"cannot read the expression {text!r}")

    def unequal():
        tree = atom()
        while peek() == "^":
            tokens.pop()
            tree = ("^", tree, atom())
        return tree

    def both():
        tree = unequal()
        while peek() in ("&", "*"):
            tokens.pop()
            tree = ("&", tree, unequal())
        return tree

    def either():
        tree = both()
        while peek() in ("|", "+"):
            tokens.pop()
            tree = ("|", tree, both())
        return tree

    tree = either()
    if tokens:
        raise CharacteriseError(f"cannot read the expression {text!r}")
    return tree


def evaluate(tree, levels):
    if isinstance(tree, tuple):
        parts = [evaluate(part, levels) for part in tree[1:]]
        if tree[0] == "!":
            return 1 - parts[0]
        return {"&": min(parts), "|": max(parts), "^": sum(parts) % 2}[tree[0]]
    if isinstance(tree, int):
        return tree
    if tree not in levels:
        raise CharacteriseError(f"{tree} is no pin of the cell")
    return levels[tree]


# cells and their protocol sequences

def valid_rails(inputs, value, first, last=None):
    """The valid rail of each input for this value, the one of input `first` leading, or the one
    of input `last` trailing the others in their own order."""
    if len(value) != len(inputs):
        raise CharacteriseError(f"the value {value} does not fit the inputs {' '.join(inputs)}")
    for name in (first, last):
        if name is not None and name not in inputs:
            raise CharacteriseError(f"a cycle must name one of {' '.join(inputs)}, not {name}")
    valid = [name if bit else name + "_N" for name, bit in zip(inputs, value)]
    if last is not None:
        trail = inputs.index(last)
        return valid[:trail] + valid[trail + 1:] + [valid[trail]]
    lead = inputs.index(first)
    return [valid[lead]] + valid[:lead] + valid[lead + 1:]


@dataclass(frozen=True)
class Cycle:
    """One TDPL data cycle: the value of the inputs, whether the rails arrive before EVAL (early)
    or after it (late), the input whose valid rail arrives first (or last), and whether all rails
    are still high when DISCHARGE falls. A recharge cycle leaves the protocol. EVAL falls straight after the
    evaluation, while DISCHARGE is still low, and the cycle that follows, if any, starts with the
    rails' return to the spacer."""

    value: tuple
    early: bool
    first: str = None
    held: bool = False
    recharge: bool = False
    last: str = None

    def rails(self, inputs=("A", "B")):
        return valid_rails(inputs, self.value, self.first or inputs[0], self.last)


@dataclass(frozen=True)
class ClockCycle:
    """One SABL data cycle: the value of the inputs, the input whose valid rail arrives first, and
    how many valid rails arrive before CLK rises. The rest arrive while CLK is high. CLK falls
    after the evaluation, and the rails return to the spacer after it."""

    value: tuple
    first: str
    before: int

    def rails(self, inputs):
        if not 0 <= self.before <= len(inputs):
            raise CharacteriseError(f"{self.before} rails cannot arrive before CLK in a cycle of "
                                    f"{len(inputs)} inputs")
        return valid_rails(inputs, self.value, self.first)


@dataclass(frozen=True)
class Gate:
    """A dual-rail gate: each input is a rail pair X, X_N. A TDPL gate has the controls EVAL and
    DISCHARGE, a SABL gate the clock CLK."""

    name: str
    functions: dict
    cycles: tuple
    inputs: tuple = ("A", "B")
    clock: str = None
    outputs: tuple = OUTPUTS
    grid: Grid = None

    @property
    def rails(self):
        return tuple(rail for name in self.inputs for rail in (name, name + "_N"))

    @property
    def controls(self):
        return (self.clock,) if self.clock else ("EVAL", "DISCHARGE")

    @property
    def pins(self):
        return self.rails + self.controls

    @property
    def legal(self):
        """The sign-off tool's own walk through the inputs keeps to these. A TDPL pair's rails are
        both high only while DISCHARGE is high or EVAL is low, and a SABL pair's never."""
        spacer = " & ".join(f"!({name} & {name}_N)" for name in self.inputs)
        return spacer if self.clock else f"DISCHARGE | !EVAL | {spacer}"

    @property
    def precharge(self):
        return f"!{self.clock}" if self.clock else "!EVAL"


def clock_cycles(inputs):
    """Every value with every lead input and every count of rails before CLK. Where all rails
    arrive before CLK, or the gate has one input, the order of the rails changes no state that an
    arc starts from, because no output moves while CLK is low, so the first input leads."""
    cycles = []
    for value in itertools.product((0, 1), repeat=len(inputs)):
        for before in range(len(inputs) + 1):
            leads = inputs if before < len(inputs) else inputs[:1]
            cycles += [ClockCycle(value, first, before) for first in leads]
    return tuple(cycles)


# The AND gate's false-rail network is B_N | (A_N & B), so a lone A_N must never arrive while B is
# still a spacer, or the gate would disagree with its function A_N | B_N until B arrives. Every
# cycle below brings B in before A_N.
#
# The recharge cycles come last and repeat the early evaluations, so that each of their protocol
# moves has occurred before and only EVAL falling adds side states. Each value of AB is recharged
# once.
GATES = {
    "pvr_tdpl_and2_1": Gate(
        "pvr_tdpl_and2_1",
        {"Y": "DISCHARGE | (EVAL & A & B)", "Y_N": "DISCHARGE | (EVAL & (A_N | B_N))"},
        (
            Cycle((1, 1), False, "B"),
            Cycle((1, 1), False, "B"),
            Cycle((1, 1), False, "A"),
            Cycle((0, 1), False, "B"),
            Cycle((1, 0), False, "A", held=True),
            Cycle((1, 1), True, "A"),
            Cycle((0, 0), True, "B"),
            Cycle((0, 1), True, "B"),
            Cycle((1, 0), True, "A"),
            Cycle((1, 1), True, "A", recharge=True),
            Cycle((0, 0), True, "B", recharge=True),
            Cycle((0, 1), True, "B", recharge=True),
            Cycle((1, 0), True, "A", recharge=True),
        ),
    ),
    "pvr_tdpl_xor2_1": Gate(
        "pvr_tdpl_xor2_1",
        {"Y": "DISCHARGE | (EVAL & ((A & B_N) | (A_N & B)))",
         "Y_N": "DISCHARGE | (EVAL & ((A & B) | (A_N & B_N)))"},
        (
            Cycle((1, 1), False, "A"),
            Cycle((0, 0), False, "A"),
            Cycle((0, 1), False, "A"),
            Cycle((1, 0), False, "A"),
            Cycle((1, 1), False, "A"),
            Cycle((0, 0), False, "B"),
            Cycle((0, 1), False, "B"),
            Cycle((1, 0), False, "B", held=True),
            Cycle((1, 1), False, "B"),
            Cycle((0, 0), True, "A"),
            Cycle((0, 1), True, "B"),
            Cycle((1, 0), True, "A"),
            Cycle((1, 1), True, "B"),
            Cycle((0, 0), True, "A", recharge=True),
            Cycle((0, 1), True, "B", recharge=True),
            Cycle((1, 0), True, "A", recharge=True),
            Cycle((1, 1), True, "B", recharge=True),
        ),
    ),
    "pvr_tdpl_inv_1": Gate(
        "pvr_tdpl_inv_1",
        {"Y": "DISCHARGE | (EVAL & A_N)", "Y_N": "DISCHARGE | (EVAL & A)"},
        (
            Cycle((1,), False, "A"),
            Cycle((1,), False, "A"),
            Cycle((0,), False, "A"),
            Cycle((1,), False, "A", held=True),
            Cycle((0,), True, "A"),
            Cycle((1,), True, "A"),
            Cycle((0,), True, "A", recharge=True),
            Cycle((1,), True, "A", recharge=True),
        ),
        inputs=("A",),
    ),
}

# The full adder's outputs follow its stages' networks on the rails (P = A ^ B, G = A & B,
# T = P & CI, CO = T | (G & T_N)), which equal A ^ B ^ CI and maj(A, B, CI) for valid inputs, so
# every arc is positive unate whatever order the rails arrive in.
#
# Its tables cost five gates' worth of simulation per state, so the late cycles are the 14 of the
# 24 (each value with each input last) that a greedy cover picked to time every arc that the 24
# time; one of them keeps its rails high into the next cycle. Every value then arrives early, to
# time EVAL against all eight. Four values whose fired rails include each output twice are
# recharged, each after an early cycle of its own value, so that no recharge history runs back
# through the other recharges.
FA_P = "((A & B_N) | (A_N & B))"
FA_P_N = "((A & B) | (A_N & B_N))"
FA_T_N = f"(CI_N | ({FA_P_N} & CI))"
FA_VALUES = tuple(itertools.product((0, 1), repeat=3))
FA_LATE = (((0, 0, 0), "CI"), ((0, 0, 0), "B"), ((0, 0, 1), "CI"), ((0, 0, 1), "A"), ((0, 1, 0), "B"),
           ((0, 1, 1), "CI"), ((0, 1, 1), "A"), ((0, 1, 1), "B"), ((1, 0, 1), "A"), ((0, 0, 1), "B"),
           ((0, 1, 0), "CI"), ((1, 0, 0), "A"), ((1, 0, 1), "B"), ((1, 1, 0), "CI"))
FA_RECHARGED = ((0, 0, 0), (1, 1, 1), (1, 0, 0), (0, 1, 1))
GATES["pvr_tdpl_fa_1"] = Gate(
    "pvr_tdpl_fa_1",
    {"S": f"DISCHARGE | (EVAL & (({FA_P} & CI_N) | ({FA_P_N} & CI)))",
     "S_N": f"DISCHARGE | (EVAL & (({FA_P} & CI) | ({FA_P_N} & CI_N)))",
     "CO": f"DISCHARGE | (EVAL & (({FA_P} & CI) | ((A & B) & {FA_T_N})))",
     "CO_N": f"DISCHARGE | (EVAL & ((B_N | (A_N & B)) & {FA_T_N}))"},
    (
        Cycle((1, 1, 1), False, last="CI"),
        *(Cycle(value, False, last=last, held=(value, last) == ((1, 0, 1), "A")) for value, last in FA_LATE),
        *(cycle for value in FA_VALUES
          for cycle in (Cycle(value, True), *([Cycle(value, True, recharge=True)] * (value in FA_RECHARGED)))),
    ),
    inputs=("A", "B", "CI"),
    outputs=("S", "S_N", "CO", "CO_N"),
)

# The SABL gates' outputs are low while CLK is low and follow the pull-down network while it is
# high. The AND gate's false rail is B_N | (A_N & B), so a lone A_N waits for B. The first cycle,
# which only warms the gate up, repeats the last one.
SABL = {
    "pvr_sabl_inv_1": ({"Y": "CLK & A_N", "Y_N": "CLK & A"}, ("A",)),
    "pvr_sabl_and2_1": ({"Y": "CLK & A & B", "Y_N": "CLK & (B_N | (A_N & B))"}, ("A", "B")),
    "pvr_sabl_xor2_1": ({"Y": "CLK & ((A & B_N) | (A_N & B))", "Y_N": "CLK & ((A & B) | (A_N & B_N))"}, ("A", "B")),
}
for name, (functions, inputs) in SABL.items():
    every = clock_cycles(inputs)
    GATES[name] = Gate(name, functions, every[-1:] + every, inputs, clock="CLK")


@dataclass(frozen=True)
class Step:
    levels: tuple
    judged: bool
    cycle: int
    protocol: bool = True  # False where the move into this step leaves the protocol
    pins: tuple = PINS

    def __getitem__(self, pin):
        return self.levels[self.pins.index(pin)]

    @property
    def values(self):
        return dict(zip(self.pins, self.levels))


# The sign-off tool walks the same sequence as its vectors, and each arc's when lists exactly the
# states before the arc's edges in it, so the tool and the characteriser time the same side states.
def sequence(gate):
    """The vectors of a gate. The first cycle only warms the cell up and is not judged."""
    return clock_sequence(gate) if gate.clock else phase_sequence(gate)


def recorder(gate):
    levels = dict.fromkeys(gate.pins, 0)
    steps = []

    def put(cycle, protocol=True, **changes):
        levels.update(changes)
        steps.append(Step(tuple(levels[pin] for pin in gate.pins), cycle > 0, cycle, protocol, gate.pins))

    return levels, steps, put


def phase_sequence(gate):
    """A TDPL gate's cycles. A cycle starts at its charge step, where DISCHARGE falls, and the
    sequence ends with the charge step that follows its last cycle. A recharge cycle is already in
    that state when EVAL has fallen, so the cycle after it starts by returning the rails to the
    spacer."""
    levels, steps, put = recorder(gate)
    rails = gate.rails
    put(0)
    for number, cycle in enumerate(gate.cycles):
        if number and levels["DISCHARGE"]:
            put(number, DISCHARGE=0)
        if any(levels[rail] for rail in rails):
            put(number, **dict.fromkeys(rails, 0))
        valid = cycle.rails(gate.inputs)
        if cycle.early:
            for rail in valid:
                put(number, **{rail: 1})
            put(number, EVAL=1)
        else:
            put(number, EVAL=1)
            for rail in valid:
                put(number, **{rail: 1})
        if cycle.recharge:
            put(number, protocol=False, EVAL=0)
            continue
        put(number, DISCHARGE=1)
        put(number, **dict.fromkeys(rails, 1))
        put(number, EVAL=0)
        if not cycle.held:
            put(number, **dict.fromkeys(rails, 0))
    if levels["DISCHARGE"]:
        put(len(gate.cycles), DISCHARGE=0)
    return steps


def clock_sequence(gate):
    """A SABL gate's cycles. Each starts from the spacer with CLK low and ends when CLK has fallen
    and the rails have returned to the spacer."""
    levels, steps, put = recorder(gate)
    clock = gate.clock
    put(0)
    for number, cycle in enumerate(gate.cycles):
        valid = cycle.rails(gate.inputs)
        for rail in valid[:cycle.before]:
            put(number, **{rail: 1})
        put(number, **{clock: 1})
        for rail in valid[cycle.before:]:
            put(number, **{rail: 1})
        put(number, **{clock: 0})
        put(number, **dict.fromkeys(gate.rails, 0))
    return steps


def outputs(gate, step):
    trees = {pin: parse_expression(text) for pin, text in gate.functions.items()}
    return {pin: evaluate(tree, step.values) for pin, tree in trees.items()}


@dataclass
class Change:
    """The move from steps[index - 1] to steps[index]."""

    index: int
    before: Step
    after: Step
    moved: tuple
    levels: tuple  # output levels before and after, as ({pin: level}, {pin: level})

    def switched(self):
        return [pin for pin in self.levels[0] if self.levels[0][pin] != self.levels[1][pin]]

    @property
    def protocol(self):
        return self.after.protocol


def changes(gate, steps):
    """Each judged move once, where it first occurs, as the sign-off tool takes them."""
    found, seen = [], set()
    for index in range(1, len(steps)):
        before, after = steps[index - 1], steps[index]
        if not before.judged or (before.levels, after.levels) in seen:
            continue
        seen.add((before.levels, after.levels))
        moved = tuple(pin for pin in gate.pins if before[pin] != after[pin])
        found.append(Change(index, before, after, moved, (outputs(gate, before), outputs(gate, after))))
    return found


@dataclass
class Arc:
    """A timing arc: output pin, related pin, output edge (1 rise, 0 fall) and its side states."""

    pin: str
    related: str
    edge: int
    states: list = field(default_factory=list)

    @property
    def when(self):
        return when_of([change.before for change in self.states], self.related)


def literal(pin, level):
    return pin if level else "!" + pin


def when_of(states, related, pins=None):
    """The side states as a sum of products over every pin but the related one, with the literals
    that all products share written once in front."""
    pins = pins or states[0].pins
    terms = []
    for state in states:
        term = tuple(literal(pin, state[pin]) for pin in pins if pin != related)
        if term not in terms:
            terms.append(term)
    common = [word for word in terms[0] if all(word in term for term in terms)]
    rest = [[word for word in term if word not in common] for term in terms]
    if len(terms) == 1:
        return " & ".join(common)
    either = " | ".join(f"({' & '.join(term)})" for term in rest)
    return " & ".join(common + [f"({either})"]) if common else either


def arcs(gate, steps=None):
    """The arcs that the protocol sequence shows, each with the changes that make its edge."""
    found = {}
    for change in changes(gate, steps or sequence(gate)):
        switched = change.switched()
        if switched and len(change.moved) != 1:
            raise CharacteriseError(f"{gate.name}: step {change.index} moves {' '.join(change.moved)} "
                                    f"together and switches {' '.join(switched)}; an arc has one related pin")
        for pin in switched:
            related, edge = change.moved[0], change.levels[1][pin]
            if change.after[related] != edge:
                raise CharacteriseError(f"{gate.name}: {pin} {'rises' if edge else 'falls'} as {related} "
                                        f"{'falls' if edge else 'rises'} at step {change.index}, "
                                        "which a positive-unate arc cannot describe")
            found.setdefault((pin, related, edge), Arc(pin, related, edge)).states.append(change)
    return sorted(found.values(), key=lambda arc: (gate.outputs.index(arc.pin), gate.pins.index(arc.related), -arc.edge))


def emptying(step, rails=RAILS):
    """A discharge step with every rail high, which empties the pull-down network."""
    return step["EVAL"] and step["DISCHARGE"] and all(step[rail] for rail in rails)


def history(steps, change, gate=None):
    """The vectors from the start of an earlier cycle up to the change's state before. For a TDPL
    gate that is the last cycle that empties the pull-down network, which is the cycle before the
    change's unless recharge cycles lie between them. A SABL gate's network is emptied in every
    evaluation, so its history starts with the cycle before the change's."""
    cycle = change.before.cycle
    if gate is not None and gate.clock:
        start_cycle = max(cycle - 1, 0)
    else:
        rails = gate.rails if gate is not None else RAILS
        emptied = [step.cycle for step in steps[:change.index] if step.cycle < cycle and emptying(step, rails)]
        start_cycle = max(emptied, default=0)
    start = next(index for index, step in enumerate(steps) if step.cycle == start_cycle)
    return steps[start:change.index]


# the legal inputs and precharge condition of a two-input TDPL gate
LEGAL = "DISCHARGE | !EVAL | !(A & A_N) & !(B & B_N)"
PRECHARGE = "!EVAL"


def vectors_toml(gate, verilog=None):
    """The [[cell]] settings that let the sign-off tool walk the protocol sequence."""
    rows = []
    for step in sequence(gate):
        words = " ".join(f"{pin}={step[pin]}" for pin in gate.pins)
        rows.append(f'  "{"" if step.judged else "? "}{words}",')
    return "\n".join([
        "[[cell]]",
        f'name = "{gate.name}"',
        *([f'verilog = "{verilog}"'] if verilog else []),
        f'legal = "{gate.legal}"',
        f'precharge = "{gate.precharge}"',
        "vectors = [",
        *rows,
        "]",
    ])


def leakage_tests(gate, steps):
    """Tests of the resting states whose leakage is given. A TDPL gate: charge with spacer inputs,
    evaluated, discharge with every rail high, release. A SABL gate: precharge with spacer inputs,
    and evaluated to each output."""
    rails = gate.rails
    if gate.clock:
        clock = gate.clock

        def evaluated(pin):
            return lambda step: step[clock] and outputs(gate, step)[pin] and all(
                step[name] or step[name + "_N"] for name in gate.inputs)

        return [lambda step: not step[clock] and not any(step[rail] for rail in rails),
                evaluated("Y"), evaluated("Y_N")]
    evaluated = next(change for change in changes(gate, steps)
                     if change.moved == ("DISCHARGE",) and change.after["DISCHARGE"]
                     and gate.outputs[0] not in change.switched())
    return [
        lambda step: not step["EVAL"] and not step["DISCHARGE"] and not any(step[rail] for rail in rails),
        lambda step: step.levels == evaluated.before.levels,
        lambda step: step["EVAL"] and step["DISCHARGE"] and all(step[rail] for rail in rails),
        lambda step: not step["EVAL"] and step["DISCHARGE"] and not any(step[rail] for rail in rails),
    ]


def leakage_states(gate, steps):
    wanted = leakage_tests(gate, steps)
    found = []
    for test in wanted:
        change = next((change for change in changes(gate, steps) if test(change.before)), None)
        if change is None:
            raise CharacteriseError(f"{gate.name}: the protocol sequence never rests in a leakage state")
        found.append(change)
    return found


# grid

def stop_time(corner, slew, load):
    """End (s) of a table run whose event starts at EVENT_START, for a slew (ns) and load (pF)."""
    base, per_pf = SETTLE[corner.name]
    return EVENT_START + ramp(slew) + base + per_pf * load


def time_step(load):
    """Largest time step (s) of a table run at this load (pF)."""
    return next(step for heaviest, step in TMAX if load <= heaviest)


def ramp(slew_ns):
    """Full-swing time (s) of a straight ramp with this 20-80 % slew (ns)."""
    return slew_ns * 1e-9 * 100 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


# decks

@dataclass
class Bench:
    """Simulations of one cell at one corner that share their sessions: the states of one event
    (a related pin's edge), or the leakage states."""

    gate: Gate
    corner: Corner
    netlist: Path
    name: str
    states: list
    event: tuple = None  # (related pin, edge), None for leakage
    grid: Grid = field(default_factory=Grid)

    options = OPTIONS
    history_tmax = HISTORY_TMAX

    @property
    def pins(self):
        return self.gate.pins

    @property
    def outputs(self):
        return self.gate.outputs

    @property
    def stem(self):
        return f"{self.gate.name}.{self.corner.name}.{self.name}"

    @property
    def points(self):
        return self.grid.points

    def paths(self):
        """The input levels of each step of each state's history."""
        steps = sequence(self.gate)
        return [[step.values for step in history(steps, change, self.gate)] for change in self.states]

    def stop(self, slew, load):
        return stop_time(self.corner, slew, load)

    def tmax(self, load):
        return time_step(load)

    def run(self, folder):
        return run_bench(self, folder)

    def standing(self, stop):
        """The span over which the supply's standing current is taken."""
        return stop - STANDING, stop

    def ports(self):
        return read_ports(self.netlist, self.gate.name)

    def header(self, folder, title):
        include = os.path.relpath(self.netlist.resolve(), Path(folder).resolve())
        return [
            f"* {self.gate.name} {title}, {self.corner.name}, {self.corner.vdd:.2f} V, {self.corner.temp:g} C",
            f".lib cornerMOSlv.lib {self.corner.section}",
            f".include {include}",
            f".temp {self.corner.temp:g}",
            self.options,
            "",
        ]

    def instance(self, at, sources, load):
        """One copy of the cell with its own sources, supply and loads."""
        vdd = self.corner.vdd
        nodes = {"VSS": "0"} | {port: f"s{at}_{port.lower()}" for port in self.ports() if port != "VSS"}
        lines = [f"v{at}_vdd {nodes['VDD']} 0 {vdd:g}"]
        for pin in self.pins:
            lines.append(f"v{at}_{pin.lower()} {nodes[pin]} 0 {sources[pin]}")
        for pin in self.outputs:
            lines.append(f"c{at}_{pin.lower()} {nodes[pin]} 0 {load:g}p")
        lines.append(f"x{at} {' '.join(nodes[port] for port in self.ports())} {self.gate.name}")
        return lines

    def history_deck(self, folder):
        """Walk each state's history on a copy of its own, and write every node's voltage at the end."""
        paths = self.paths()
        length = max(len(path) for path in paths)
        tstop = length * STEP
        lines = self.header(folder, f"{self.name} history")
        for at, path in enumerate(paths):
            # shorter histories hold their first vector longer, so that all end together
            path = [path[0]] * (length - len(path)) + path
            sources = {pin: pwl([vector[pin] for vector in path], self.corner.vdd) for pin in self.pins}
            lines += [f"* state {at}", *self.instance(at, sources, self.grid.loads[0]), ""]
        lines += control([
            *transient(tstop, self.history_tmax, "tend"),
            f"wrnodev {self.stem}.ic",
        ])
        return "\n".join(lines)

    def table_deck(self, folder, start):
        """From each state, the event at every table point. start holds the .ic lines of the history."""
        vdd = self.corner.vdd
        related, edge = self.event
        lines = self.header(folder, f"{related} {'rise' if edge else 'fall'} over the table")
        for at, change in enumerate(self.states):
            sources = {pin: f"{change.before[pin] * vdd:g}" for pin in self.pins}
            sources[related] = f"pwl(0 {(1 - edge) * vdd:g} 1 {(1 - edge) * vdd:g})"
            lines += [f"* state {at}", *self.instance(at, sources, self.grid.loads[0]), ""]
        lines += start + [""]

        body = []
        for number, (slew, load) in enumerate(self.points):
            stop = self.stop(slew, load)
            for at in range(len(self.states)):
                low, high = (1 - edge) * vdd, edge * vdd
                points = f"0 {low:g} {EVENT_START:.6g} {low:g} {EVENT_START + ramp(slew):.6g} {high:g}"
                body.append(f"alter @v{at}_{related.lower()}[pwl] = [ {points} ]")
                body += [f"alter c{at}_{pin.lower()} = {load * 1e-12:.6g}" for pin in self.outputs]
            body += transient(stop, self.tmax(load), f"tend_{number}")
            for at, change in enumerate(self.states):
                body += self.measures(at, change, number, stop)
            body.append("destroy all")
        lines += control(body)
        return "\n".join(lines)

    def measures(self, at, change, number, stop):
        vdd, (related, edge) = self.corner.vdd, self.event
        source = f"v(s{at}_{related.lower()})"
        way = "rise" if edge else "fall"
        lines = []
        for pin in change.switched():
            node = f"v(s{at}_{pin.lower()})"
            turn = "rise" if change.levels[1][pin] else "fall"
            first, last = (SLEW_LOWER_PCT, SLEW_UPPER_PCT) if turn == "rise" else (SLEW_UPPER_PCT, SLEW_LOWER_PCT)
            name = f"{at}_{pin.lower()}_{number}"
            lines += [
                f"meas tran d_{name} trig {source} val={vdd * DELAY_PCT / 100:.6g} {way}=1 "
                f"targ {node} val={vdd * DELAY_PCT / 100:.6g} {turn}=1 td={EVENT_START:.6g}",
                f"meas tran t_{name} trig {node} val={vdd * first / 100:.6g} {turn}=1 td={EVENT_START:.6g} "
                f"targ {node} val={vdd * last / 100:.6g} {turn}=1 td={EVENT_START:.6g}",
            ]
        name = f"{at}_{number}"
        lines += [
            f"meas tran q_{name} integ i(v{at}_vdd) from={EVENT_START:.6g} to={stop:.6g}",
            f"meas tran i_{name} avg i(v{at}_vdd) from={self.standing(stop)[0]:.6g} to={self.standing(stop)[1]:.6g}",
            f"meas tran c_{name} integ i(v{at}_{related.lower()}) from={EVENT_START:.6g} to={stop:.6g}",
        ]
        return lines

    def wanted(self):
        names = []
        for number in range(len(self.points)):
            names.append(f"tend_{number}")
            for at, change in enumerate(self.states):
                names += [f"{kind}_{at}_{pin.lower()}_{number}" for pin in change.switched() for kind in "dt"]
                names += [f"{kind}_{at}_{number}" for kind in "qic"]
        return names

    def leakage_deck(self, folder, start):
        """The DC operating point of each state, starting from its node voltages after the history."""
        lines = self.header(folder, "leakage")
        for at, change in enumerate(self.states):
            sources = {pin: f"{change.before[pin] * self.corner.vdd:g}" for pin in self.pins}
            lines += [f"* state {at}", *self.instance(at, sources, self.grid.loads[0]), ""]
        lines += [ic.replace(".ic ", ".nodeset ", 1) for ic in start] + [""]
        body = ["op"]
        for at in range(len(self.states)):
            body += [f"let leak_{at} = -i(v{at}_vdd)", f"print leak_{at}", *self.leakage_prints(at)]
        lines += control(body)
        return "\n".join(lines)

    def leakage_prints(self, at):
        return []


def pwl(levels, vdd):
    """PWL source text for a pin that holds levels[k] during step k, each change crossing the
    midpoint on the step boundary."""
    width = ramp(QUICK_SLEW * 1e9)
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(index * STEP - width / 2, levels[index - 1]), (index * STEP + width / 2, levels[index])]
    return "pwl(" + " ".join(f"{time:.6g} {level * vdd:g}" for time, level in points) + ")"


def transient(stop, tmax, name):
    """A transient that stops after ten times its nominal count of time points, then says where it ended."""
    return [
        f"stop after {POINTS_FACTOR * round(stop / tmax)}",
        f"tran {tmax / 10:.6g} {stop:.6g} 0 {tmax:.6g}",
        f"let {name} = time[length(time) - 1]",
        f"print {name}",
        "delete all",
    ]


def control(body):
    return [".control", "set num_threads=1", *body, "quit", ".endc", ".end", ""]


# running and reading ngspice

# ngspice CPU and wall time (s) of each cell's decks, by the first word of the deck's name, and
# the CPU time of each deck
CPU, WALL, DECKS = Counter(), Counter(), Counter()
USAGE_LOCK = threading.Lock()

PROBLEM = re.compile(r"\berror\b|interrupted|too small|failed|singular|aborted|no convergence", re.I)
VALUE = re.compile(rf"(\w+)\s*=\s*({NUMBER})((?:\s+(?:targ|trig|from|to|at)=\s*{NUMBER})*)\s*")
IC_LINE = re.compile(rf"\.ic\s+v\(([\w.#]+)\)\s*=\s*({NUMBER})\s*")


def parse_values(text, names):
    """{name: value} of the listed names from an ngspice log. A problem line, an unparsed line of
    a listed name, a name given twice or a missing name fails."""
    problems = [line.strip() for line in text.splitlines() if PROBLEM.search(line)]
    if problems:
        raise CharacteriseError(f"ngspice reported: {problems[0]}")
    wanted, found = set(names), {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in wanted:
            continue
        match = VALUE.fullmatch(line.strip())
        if not match:
            raise CharacteriseError(f"unparsed line: {line.strip()}")
        if name in found:
            raise CharacteriseError(f"{name} reported twice")
        found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise CharacteriseError(f"ngspice gave no {missing[0]}{more}")
    return found


def parse_ic(text):
    """The .ic lines that wrnodev writes, checked line by line."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if not IC_LINE.fullmatch(line.strip()):
            raise CharacteriseError(f"unparsed node voltage: {line.strip()}")
        lines.append(line.strip())
    if not lines:
        raise CharacteriseError("ngspice wrote no node voltages")
    return lines


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    path = Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharacteriseError(f"no .spiceinit in the kit at {path.parent}")
    return path


def run_ngspice(folder, name, deck):
    """Run one deck in a worker's folder and return its log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on PATH")
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        shutil.copyfile(spiceinit(), folder / ".spiceinit")
    (folder / f"{name}.cir").write_text(deck)
    log = folder / f"{name}.log"
    start = time.time()
    with open(log, "w") as stream:
        process = subprocess.Popen([ngspice, "-b", f"{name}.cir"], cwd=folder, env=dict(os.environ, PDK=PDK),
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 reaps the child itself, so that its own CPU time can be booked to the cell
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with USAGE_LOCK:
        cell = name.split(".")[0]
        CPU[cell] += usage.ru_utime + usage.ru_stime
        WALL[cell] += time.time() - start
        DECKS[name] = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {process.returncode}, see {log}")
    return log.read_text(errors="replace")


def check_ends(found, stops):
    for name, stop in stops.items():
        if found[name] < stop * (1 - 1e-6):
            raise CharacteriseError(f"a transient ended at {found[name]:.4g} s, before {stop:.4g} s")


def run_history(bench, folder):
    stop = max(len(path) for path in bench.paths()) * STEP
    log = run_ngspice(folder, f"{bench.stem}.history", bench.history_deck(folder))
    try:
        check_ends(parse_values(log, ["tend"]), {"tend": stop})
        ic = Path(folder) / f"{bench.stem}.ic"
        if not ic.is_file():
            raise CharacteriseError("ngspice wrote no node voltages")
        return parse_ic(ic.read_text())
    except CharacteriseError as error:
        raise CharacteriseError(f"{error} (see {Path(folder) / bench.stem}.history.log)") from None


def run_bench(bench, folder):
    """The parsed figures of a bench: {name: value}."""
    start = run_history(bench, folder)
    if bench.event is None:
        log = run_ngspice(folder, f"{bench.stem}.op", bench.leakage_deck(folder, start))
        names = [f"leak_{at}" for at in range(len(bench.states))]
        try:
            return parse_values(log, names)
        except CharacteriseError as error:
            raise CharacteriseError(f"{error} (see {Path(folder) / bench.stem}.op.log)") from None
    log = run_ngspice(folder, f"{bench.stem}.table", bench.table_deck(folder, start))
    try:
        found = parse_values(log, bench.wanted())
        check_ends(found, {f"tend_{number}": bench.stop(slew, load)
                           for number, (slew, load) in enumerate(bench.points)})
    except CharacteriseError as error:
        raise CharacteriseError(f"{error} (see {Path(folder) / bench.stem}.table.log)") from None
    return found


def run_all(benches, workers, root):
    """Run the benches side by side, each worker in a run folder of its own."""
    folders = Queue()
    for number in range(workers):
        folder = Path(root) / f"worker{number}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)

    def one(bench):
        folder = folders.get()
        try:
            return bench.run(folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, benches))


# from figures to Liberty data

@dataclass
class ArcResult:
    arc: Arc
    delay: Table
    transition: Table
    energy: Table


def slowest_state(delays):
    """Index of the largest delay. Equal delays keep the first."""
    if not delays:
        raise CharacteriseError("no side state to choose from")
    return max(range(len(delays)), key=lambda at: (delays[at], -at))


def arc_results(gate, bench, found):
    """Delay, transition and energy tables of the arcs of one event bench."""
    related, edge = bench.event
    grid = bench.grid
    results = []
    for arc in arcs(gate):
        if (arc.related, arc.states[0].after[arc.related]) != (related, edge):
            continue
        positions = [bench.states.index(change) for change in arc.states]
        delay, transition, energy = [], [], []
        for row, slew in enumerate(grid.slews):
            delay.append([])
            transition.append([])
            energy.append([])
            for column, load in enumerate(grid.loads):
                number = row * len(grid.loads) + column
                times = [found[f"d_{at}_{arc.pin.lower()}_{number}"] for at in positions]
                pick = slowest_state(times)
                at = positions[pick]
                delay[-1].append(times[pick] * 1e9)
                transition[-1].append(found[f"t_{at}_{arc.pin.lower()}_{number}"] * 1e9)
                shares = [internal_energy(bench, found, position, number, load) for position in positions]
                energy[-1].append(sum(shares) / len(shares) * 1e12)
        results.append(ArcResult(arc, Table(grid, delay), Table(grid, transition), Table(grid, energy)))
    return results


def event_energy(bench, found, at, number):
    """Energy (J) that the supply gives over the event window, less the standing current's."""
    slew, load = bench.points[number]
    window = bench.stop(slew, load) - EVENT_START
    charge = -found[f"q_{at}_{number}"] + found[f"i_{at}_{number}"] * window
    return bench.corner.vdd * charge


def internal_energy(bench, found, at, number, load):
    """The event's energy less the CV^2 that the supply puts into each rising output's load.

    An event that switches both outputs (DISCHARGE falling) is shared between them, so that a power
    tool that adds up the outputs' tables counts it once.
    """
    change = bench.states[at]
    switched = change.switched()
    rising = [pin for pin in switched if change.levels[1][pin]]
    load_energy = len(rising) * load * 1e-12 * bench.corner.vdd ** 2
    return (event_energy(bench, found, at, number) - load_energy) / len(switched)


def pin_charge(bench, found, slew, load):
    """Charge (C) that the related pin's source gives over its edge, as the mean over the states."""
    number = bench.points.index((slew, load))
    return sum(abs(found[f"c_{at}_{number}"]) for at in range(len(bench.states))) / len(bench.states)


@dataclass
class CellResult:
    gate: Gate
    corner: Corner
    area: float
    arcs: list
    capacitance: dict  # pF
    leakage: list  # [(when, nW)]


def capacitance_point(grid):
    """The table point at which pin capacitance is taken: the slew nearest 50 ps, the lightest load."""
    return min(grid.slews, key=lambda slew: abs(slew - QUICK_SLEW * 1e9)), grid.loads[0]


def cell_area(name, lef):
    pattern = rf"MACRO\s+{re.escape(name)}\b.*?\bSIZE\s+({NUMBER})\s+BY\s+({NUMBER})"
    match = re.search(pattern, lef.read_text(), re.S)
    if not match:
        raise CharacteriseError(f"{lef} gives no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


def netlist_path(name):
    path = BUILD / "extracted" / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist at {path.relative_to(ROOT)}; "
                                f"run `signoff extract <config> {name}` first")
    return path


def benches(gate, corner, netlist, grid=None):
    """The event benches of a cell, then its leakage bench, on its own grid where it has one."""
    grid = grid or gate.grid or Grid()
    steps = sequence(gate)
    events = {}
    for arc in arcs(gate, steps):
        key = (arc.related, arc.states[0].after[arc.related])
        events.setdefault(key, [])
        events[key] += [change for change in arc.states if change not in events[key]]
    found = []
    for (related, edge), states in events.items():
        name = f"{related.lower()}_{'rise' if edge else 'fall'}"
        found.append(Bench(gate, corner, netlist, name, states, (related, edge), grid))
    found.append(Bench(gate, corner, netlist, "leakage", leakage_states(gate, steps), None, grid))
    return found


def gate_result(gate, corner, area, mine):
    """A TDPL or SABL gate's result from its benches and their figures."""
    arc_list, capacitance, leakage = [], {}, []
    for bench, found in mine:
        if bench.event is None:
            for at, change in enumerate(bench.states):
                leakage.append((when_of([change.before], None), found[f"leak_{at}"] * corner.vdd * 1e9))
            continue
        arc_list += arc_results(gate, bench, found)
        point = capacitance_point(bench.grid)
        farads = pin_charge(bench, found, *point) / corner.vdd
        capacitance.setdefault(bench.event[0], []).append(farads * 1e12)
    capacitance = {pin: sum(values) / len(values) for pin, values in capacitance.items()}
    missing = [pin for pin in gate.pins if pin not in capacitance]
    if missing:
        raise CharacteriseError(f"{gate.name}: no event moves {', '.join(missing)}, so it has no capacitance")
    return CellResult(gate, corner, area, arc_list, capacitance, leakage)
