"""Tests of the characteriser and of the Liberty and Verilog views that it writes."""

import itertools
import re
import shutil
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from pivotrail.simulation import characterise as char
from pivotrail.simulation import libraries as library_sets
from pivotrail.simulation.characterise import CORNERS, GATES, OUTPUTS, PINS
from pivotrail.simulation.tables import LOAD_RANGE, LOADS, SLEW_RANGE, SLEWS, CharacteriseError, Grid, Table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIBS = {name: ROOT / "views" / "lib" / f"{corner.library}.lib" for name, corner in CORNERS.items()}
SCHEMATIC = ROOT / "cells" / "pvr_tdpl_and2_1" / "pvr_tdpl_and2_1.spice"
AND2 = GATES["pvr_tdpl_and2_1"]
# the gates of the libraries, which have committed views
CHARACTERISED = [name for name in library_sets.known_cells() if name in GATES]
TDPL = [name for name, gate in GATES.items() if not gate.clock]
SABL = [name for name, gate in GATES.items() if gate.clock]


def library_path(corner, cell):
    return ROOT / "views" / "lib" / f"{CORNERS[corner].library_of(library_sets.library_of(cell))}.lib"


@pytest.fixture(scope="module")
def libraries():
    """{corner: {cell: library}} of the committed Liberty files."""
    from pivotrail.views import liberty

    paths = {(corner, name): library_path(corner, name) for corner in CORNERS for name in CHARACTERISED}
    missing = sorted({str(path.relative_to(ROOT)) for path in paths.values() if not path.is_file()})
    assert not missing, f"no committed Liberty at {', '.join(missing)}"
    read = {path: liberty.read(path) for path in set(paths.values())}
    return {corner: {name: read[paths[corner, name]] for name in CHARACTERISED} for corner in CORNERS}


def level(text, step):
    return char.evaluate(char.parse_expression(text), step.values)


# grid and tables

@pytest.mark.parametrize("axis, index, limits", [("slews", SLEWS, SLEW_RANGE), ("loads", LOADS, LOAD_RANGE)])
def test_index_just_past_its_range_is_refused(axis, index, limits):
    low, high = limits
    Grid(**{axis: (low, *index[1:-1], high)})
    with pytest.raises(CharacteriseError, match="outside"):
        Grid(**{axis: (*index[:-1], high * 1.001)})
    with pytest.raises(CharacteriseError, match="outside"):
        Grid(**{axis: (low * 0.999, *index[1:])})


def test_index_must_rise():
    with pytest.raises(CharacteriseError, match="must rise"):
        Grid(slews=(0.01, 0.03, 0.03, 0.12, 0.24))


def plane(grid):
    """Values that a bilinear lookup reproduces exactly: 1 + 2 slew + 300 load + 4000 slew load."""
    return [[1 + 2 * slew + 300 * load + 4000 * slew * load for load in grid.loads] for slew in grid.slews]


def test_table_lookup_between_points():
    grid = Grid()
    table = Table(grid, plane(grid))
    slew, load = 0.09, 0.0075
    assert table.at(slew, load) == pytest.approx(1 + 2 * slew + 300 * load + 4000 * slew * load)
    assert table.at(SLEWS[-1], LOADS[-1]) == plane(grid)[-1][-1]
    assert table.at(SLEWS[0], LOADS[0]) == plane(grid)[0][0]


@pytest.mark.parametrize("slew, load", [
    (SLEWS[-1] * 1.001, LOADS[0]),
    (SLEWS[0] * 0.999, LOADS[0]),
    (SLEWS[0], LOADS[-1] * 1.001),
    (SLEWS[0], LOADS[0] * 0.999),
])
def test_table_point_just_past_the_index_is_refused(slew, load):
    grid = Grid()
    with pytest.raises(CharacteriseError, match="outside"):
        Table(grid, plane(grid)).at(slew, load)


# reading ngspice

def table_names():
    return ["tend_0", "d_0_y_0", "t_0_y_0", "q_0_0", "i_0_0", "c_0_0"]


def test_good_log_is_read():
    found = char.parse_values((CASES / "char-table-good.txt").read_text(), table_names())
    assert found["d_0_y_0"] == pytest.approx(2.219738e-10, rel=1e-6, abs=0)
    assert found["q_0_0"] == pytest.approx(-8.71729e-15, rel=1e-6, abs=0)
    assert found["tend_0"] == pytest.approx(1.005667e-09, rel=1e-6, abs=0)


@pytest.mark.parametrize("case, message", [
    ("char-table-missing.txt", "no q_0_0"),
    ("char-table-garbled.txt", "unparsed line"),
    ("char-table-failed.txt", "ngspice reported"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        char.parse_values((CASES / case).read_text(), table_names())


def test_value_given_twice_fails():
    text = (CASES / "char-table-good.txt").read_text()
    with pytest.raises(CharacteriseError, match="twice"):
        char.parse_values(text + "d_0_y_0 = 2.3e-10 targ= 2.5e-10 trig= 2.8e-11\n", table_names())


def test_node_voltages_are_read_strictly():
    assert len(char.parse_ic((CASES / "char-history-good.ic").read_text())) == 4
    with pytest.raises(CharacteriseError, match="unparsed node voltage"):
        char.parse_ic((CASES / "char-history-garbled.ic").read_text())
    with pytest.raises(CharacteriseError, match="no node voltages"):
        char.parse_ic("* Intermediate Transient Solution\n")


def test_transient_that_stopped_early_fails():
    char.check_ends({"tend_0": 1.5e-9}, {"tend_0": 1.5e-9})
    with pytest.raises(CharacteriseError, match="ended at"):
        char.check_ends({"tend_0": 1.2e-9}, {"tend_0": 1.5e-9})


def test_missing_netlist_fails_clearly():
    with pytest.raises(CharacteriseError, match="signoff extract"):
        char.netlist_path("pvr_tdpl_none_1")


# the slowest side state

@pytest.mark.parametrize("delays, slowest", [
    ([0.21, 0.25, 0.23], 1),
    ([0.25, 0.21, 0.23], 0),
    ([0.21, 0.23, 0.25], 2),
])
def test_slowest_state_index(delays, slowest):
    assert char.slowest_state(delays) == slowest


def test_no_state_fails():
    with pytest.raises(CharacteriseError):
        char.slowest_state([])


def eval_rise_bench():
    bench = next(bench for bench in char.benches(AND2, CORNERS["tt"], SCHEMATIC) if bench.event == ("EVAL", 1))
    arc = next(arc for arc in char.arcs(AND2) if (arc.pin, arc.related) == ("Y_N", "EVAL"))
    return bench, [bench.states.index(change) for change in arc.states]


@pytest.mark.parametrize("order", [(0.20, 0.26), (0.26, 0.20)])
def test_tables_keep_the_slowest_state(order):
    bench, (first, second, *rest) = eval_rise_bench()
    found = dict.fromkeys(bench.wanted(), 1e-12)
    for number in range(len(bench.grid.points)):
        for at in [first, second, *rest]:
            found[f"d_{at}_y_n_{number}"] = 0.10e-9
            found[f"t_{at}_y_n_{number}"] = 0.05e-9
        found[f"d_{first}_y_n_{number}"], found[f"d_{second}_y_n_{number}"] = (value * 1e-9 for value in order)
        found[f"t_{first}_y_n_{number}"], found[f"t_{second}_y_n_{number}"] = 0.07e-9, 0.09e-9

    (result,) = [result for result in char.arc_results(AND2, bench, found) if result.arc.pin == "Y_N"]
    slow = max(order)
    assert all(value == pytest.approx(slow) for row in result.delay.values for value in row)
    transition = 0.07 if order[0] > order[1] else 0.09
    assert all(value == pytest.approx(transition) for row in result.transition.values for value in row)


# pin capacitance

def test_pin_charge_is_the_mean_of_the_magnitudes():
    bench = SimpleNamespace(points=[(0.06, 0.001)], states=[None, None])
    found = {"c_0_0": -2e-15, "c_1_0": -4e-15}
    assert char.pin_charge(bench, found, 0.06, 0.001) * 1e15 == pytest.approx(3.0)


def test_capacitance_is_taken_at_the_slew_nearest_50_ps():
    assert char.capacitance_point(Grid()) == (0.06, 0.001)


# decks

def test_every_deck_sets_one_thread():
    for bench in char.benches(AND2, CORNERS["tt"], SCHEMATIC):
        start = [".ic v(s0_vdd) = 1.2"]
        decks = [bench.history_deck(ROOT)]
        decks.append(bench.leakage_deck(ROOT, start) if bench.event is None else bench.table_deck(ROOT, start))
        for deck in decks:
            control = deck[deck.index(".control"):]
            first_run = min(control.index(word) for word in ("\ntran ", "\nop") if word in control)
            assert "set num_threads=1" in control[:first_run], bench.name


def test_table_deck_runs_every_point():
    bench = next(bench for bench in char.benches(AND2, CORNERS["ss"], SCHEMATIC) if bench.event == ("A", 1))
    deck = bench.table_deck(ROOT, [".ic v(s0_vdd) = 1.08"])
    assert deck.count("\ntran ") == len(SLEWS) * len(LOADS)
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck


# the protocol sequence

@pytest.mark.parametrize("name", TDPL)
def test_sequence_keeps_the_protocol(name):
    gate = GATES[name]
    steps = char.sequence(gate)
    for before, after in zip(steps, steps[1:]):
        moved = [pin for pin in gate.pins if before[pin] != after[pin]]
        if not after.protocol:
            assert moved == ["EVAL"] and not after["EVAL"] and not after["DISCHARGE"], \
                "the only move off the protocol is EVAL falling while DISCHARGE is low"
            continue
        if before["EVAL"] and not after["EVAL"]:
            assert after["DISCHARGE"], "EVAL fell while DISCHARGE was low"
        if before["EVAL"] and after["EVAL"]:
            assert not (before["DISCHARGE"] and not after["DISCHARGE"]), "DISCHARGE fell while EVAL was high"
            assert not any(before[rail] and not after[rail] for rail in gate.rails), "a rail fell while EVAL was high"
        if before["DISCHARGE"] != after["DISCHARGE"] and before["EVAL"] != after["EVAL"]:
            pytest.fail("EVAL and DISCHARGE moved together")
    for step in steps:
        if step["EVAL"] and not step["DISCHARGE"]:
            assert not any(step[name] and step[name + "_N"] for name in gate.inputs)
        assert level(gate.legal, step) == 1


def test_two_input_legal_is_the_gates():
    assert AND2.legal == char.LEGAL and AND2.precharge == char.PRECHARGE


@pytest.mark.parametrize("name", SABL)
def test_clock_sequence_keeps_the_protocol(name):
    gate = GATES[name]
    steps = char.sequence(gate)
    for before, after in zip(steps, steps[1:]):
        moved = [pin for pin in gate.pins if before[pin] != after[pin]]
        if before["CLK"] and after["CLK"]:
            assert len(moved) == 1 and after[moved[0]], "an input fell, or two moved, while CLK was high"
        if before["CLK"] != after["CLK"]:
            assert moved == ["CLK"], "CLK moved with an input"
    for step in steps:
        assert level(gate.legal, step) == 1 and level(gate.precharge, step) == (not step["CLK"])


@pytest.mark.parametrize("name", SABL)
def test_clock_sequence_brings_every_rail_before_and_after_clk(name):
    """Each valid rail arrives once before CLK rises and once after it, in every value."""
    gate = GATES[name]
    seen = set()
    for change in char.changes(gate, char.sequence(gate)):
        if len(change.moved) == 1 and change.moved[0] in gate.rails and change.after[change.moved[0]]:
            seen.add((change.moved[0], change.before["CLK"]))
    assert seen == {(rail, clock) for rail in gate.rails for clock in (0, 1)}


@pytest.mark.parametrize("name", SABL)
def test_clock_outputs_follow_the_clock(name):
    gate = GATES[name]
    for step in char.sequence(gate):
        levels = char.outputs(gate, step)
        if not step["CLK"]:
            assert levels == {"Y": 0, "Y_N": 0}
        elif all(step[name] or step[name + "_N"] for name in gate.inputs):
            assert sorted(levels.values()) == [0, 1]


@pytest.mark.parametrize("value, before", [((1,), 2), ((1,), -1), ((1, 0, 1), 1)])
def test_clock_cycle_that_does_not_fit_fails(value, before):
    with pytest.raises(CharacteriseError):
        char.ClockCycle(value, "A", before).rails(("A",) if len(value) != 3 else ("A", "B"))


@pytest.mark.parametrize("name", TDPL)
def test_outputs_follow_the_protocol(name):
    gate = GATES[name]
    for step in char.sequence(gate):
        levels = char.outputs(gate, step)
        if not step["EVAL"] and not step["DISCHARGE"]:
            assert levels == dict.fromkeys(gate.outputs, 0)
        if step["DISCHARGE"]:
            assert levels == dict.fromkeys(gate.outputs, 1)


@pytest.mark.parametrize("name", GATES)
def test_when_holds_in_exactly_the_arc_states(name):
    gate = GATES[name]
    steps = char.sequence(gate)
    every = char.changes(gate, steps)
    for arc in char.arcs(gate, steps):
        making = [change for change in every if change.moved == (arc.related,)
                  and change.levels[0][arc.pin] != arc.edge and change.levels[1][arc.pin] == arc.edge]
        assert [change for change in making if level(arc.when, change.before)] == arc.states
        assert not re.search(rf"\b{arc.related}\b", arc.when)


def test_and_gate_arcs():
    found = {(arc.related, arc.pin, arc.edge): len(arc.states) for arc in char.arcs(AND2)}
    assert found == {
        ("A", "Y", 1): 1, ("B", "Y", 1): 1, ("EVAL", "Y", 1): 1, ("EVAL", "Y", 0): 1,
        ("DISCHARGE", "Y", 1): 3, ("DISCHARGE", "Y", 0): 2,
        ("A_N", "Y_N", 1): 1, ("B_N", "Y_N", 1): 1, ("EVAL", "Y_N", 1): 3, ("EVAL", "Y_N", 0): 3,
        ("DISCHARGE", "Y_N", 1): 1, ("DISCHARGE", "Y_N", 0): 2,
    }


def gate_step(gate, values, **controls):
    """A step of this gate with its inputs at values on valid rails and the controls low unless given."""
    levels = dict.fromkeys(gate.pins, 0) | controls
    for name, bit in zip(gate.inputs, values):
        levels[name if bit else name + "_N"] = 1
    return char.Step(tuple(levels[pin] for pin in gate.pins), True, 0, pins=gate.pins)


@pytest.mark.parametrize("name", TDPL)
def test_recharge_arcs_start_from_every_fired_rail(name):
    """EVAL falling times each recharged value that fires the output, and some recharged value
    fires every output."""
    gate = GATES[name]
    recharged = {cycle.value for cycle in gate.cycles if cycle.recharge}
    for pin in gate.outputs:
        (arc,) = [arc for arc in char.arcs(gate) if (arc.related, arc.pin, arc.edge) == ("EVAL", pin, 0)]
        assert all(not change.protocol for change in arc.states)
        fired = {gate_step(gate, values, EVAL=1).levels for values in recharged
                 if level(gate.functions[pin], gate_step(gate, values, EVAL=1))}
        assert fired
        assert {change.before.levels for change in arc.states} == fired

        # the when holds with DISCHARGE low in exactly the fired states, whatever EVAL is
        for levels in itertools.product((0, 1), repeat=len(gate.pins)):
            step = char.Step(levels, True, 0, pins=gate.pins)
            state = char.Step(tuple(1 if pin == "EVAL" else step[pin] for pin in gate.pins), True, 0, pins=gate.pins)
            assert level(arc.when, step) == (state.levels in fired), step.values


@pytest.mark.parametrize("name", SABL)
def test_clock_arcs_start_from_every_valid_value(name):
    """CLK rising times each valid value whose output fires, and CLK falling each output that fired."""
    gate = GATES[name]
    found = {(arc.pin, arc.edge): arc for arc in char.arcs(gate) if arc.related == "CLK"}
    for pin in OUTPUTS:
        fired = {gate_step(gate, values).levels for values in itertools.product((0, 1), repeat=len(gate.inputs))
                 if level(gate.functions[pin], gate_step(gate, values, CLK=1))}
        rising = {change.before.levels for change in found[pin, 1].states}
        assert fired <= rising
        evaluated = {gate_step(gate, values, CLK=1).levels for values in itertools.product((0, 1), repeat=len(gate.inputs))
                     if level(gate.functions[pin], gate_step(gate, values, CLK=1))}
        assert {change.before.levels for change in found[pin, 0].states} == evaluated


def test_history_starts_after_an_emptying_discharge():
    steps = char.sequence(AND2)
    for change in char.changes(AND2, steps):
        path = char.history(steps, change)
        assert path[0].cycle < change.before.cycle
        assert any(char.emptying(step) for step in path if step.cycle < change.before.cycle)


@pytest.mark.parametrize("name", SABL)
def test_clock_history_holds_the_previous_evaluation(name):
    gate = GATES[name]
    steps = char.sequence(gate)
    for change in char.changes(gate, steps):
        path = char.history(steps, change, gate)
        assert path[0].cycle == change.before.cycle - 1 and path[-1] == change.before
        assert any(step["CLK"] for step in path if step.cycle < change.before.cycle)


@pytest.mark.parametrize("text", ["A & (B", "A & & B", "A B", "(A))"])
def test_garbled_expression_fails(text):
    with pytest.raises(CharacteriseError):
        char.parse_expression(text)


def test_leakage_states():
    states = char.leakage_states(AND2, char.sequence(AND2))
    assert len({change.before.levels for change in states}) == 4


@pytest.mark.parametrize("name", SABL)
def test_clock_leakage_states(name):
    gate = GATES[name]
    states = [change.before for change in char.leakage_states(gate, char.sequence(gate))]
    assert [step["CLK"] for step in states] == [0, 1, 1]
    assert [char.outputs(gate, step) for step in states] == [{"Y": 0, "Y_N": 0}, {"Y": 1, "Y_N": 0},
                                                            {"Y": 0, "Y_N": 1}]


# the sign-off settings

@pytest.mark.parametrize("name", CHARACTERISED)
def test_signoff_walks_the_protocol_sequence(name):
    entries = []
    for config in ("central", "core"):
        found = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
        entries += [entry for entry in found.get("cell", []) if entry.get("name") == name]
    assert len(entries) == 1, f"the sign-off configurations hold {len(entries)} [[cell]] of {name}; " \
                              "`pivotrail vectors` prints it"
    wanted = tomllib.loads(char.vectors_toml(GATES[name], f"build/verilog/{name}.v"))["cell"][0]
    for key in ("verilog", "legal", "precharge", "vectors"):
        assert entries[0].get(key) == wanted[key], key


# the committed views

# EVAL falling while DISCHARGE is low, the one edge of the sequence off the protocol
RECHARGE_ARCS = [("EVAL", "Y", 0), ("EVAL", "Y_N", 0)]


def sequence_edges(gate, protocol=True):
    """(related pin, output pin, edge, state before) of each output edge that the sequence makes,
    on the protocol or off it."""
    found = []
    for change in char.changes(gate, char.sequence(gate)):
        if change.protocol != protocol:
            continue
        for pin in change.switched():
            found.append((change.moved, pin, change.levels[1][pin], change.before))
    return found


def timed_edges(library, name):
    from pivotrail.views import liberty

    return {edge: liberty.tables(library, name, kind) for edge, kind in ((1, "cell_rise"), (0, "cell_fall"))}


def describes(edges, output, related, edge, when):
    return any(pin == output and moved == (related,) and turn == edge and level(when, before)
               for moved, pin, turn, before in edges)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CHARACTERISED)
def test_liberty_times_every_protocol_edge(libraries, corner, name):
    arcs = timed_edges(libraries[corner][name], name)
    edges, recharges = sequence_edges(GATES[name]), sequence_edges(GATES[name], protocol=False)
    for moved, pin, edge, before in edges + recharges:
        timed = [when for output, related, when, _ in arcs[edge]
                 if output == pin and (related,) == moved and level(when, before)]
        assert len(timed) == 1, f"{' '.join(moved)} to {pin} {edge} from {before.values}"
    for edge, found in arcs.items():
        for output, related, when, _ in found:
            if (related, output, edge) in RECHARGE_ARCS:
                assert describes(recharges, output, related, edge, when), \
                    f"{related} to {output} describes no recharge edge"
            else:
                assert describes(edges, output, related, edge, when), \
                    f"{related} to {output} describes no protocol edge"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CHARACTERISED)
def test_only_the_recharge_arcs_leave_the_protocol(libraries, corner, name):
    edges = sequence_edges(GATES[name])
    off = [(related, output, edge) for edge, found in timed_edges(libraries[corner][name], name).items()
           for output, related, when, _ in found if not describes(edges, output, related, edge, when)]
    wanted = [] if GATES[name].clock else RECHARGE_ARCS
    assert sorted(off) == wanted
    recharges = {(*moved, pin, edge) for moved, pin, edge, _ in sequence_edges(GATES[name], protocol=False)}
    assert recharges == set(wanted)


@pytest.mark.parametrize("library", library_sets.LIBRARIES)
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_liberty_without_warnings(tmp_path, corner, library):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    path = ROOT / "views" / "lib" / f"{CORNERS[corner].library_of(library)}.lib"
    script.write_text(f'read_liberty {{{path}}}\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    complaints = [line for line in said.splitlines() if re.search(r"warning|error", line, re.I)]
    assert not complaints, complaints
    assert f"CELLS {len(library_sets.LIBRARIES[library])}" in said


def assignments(path):
    """{output: expression} of the continuous assignments of a Verilog view, in Liberty's syntax."""
    found = dict(re.findall(r"^\s*assign\s+(\w+)\s*=\s*([^;]+);", path.read_text(), re.M))
    return {pin: text.replace("~", "!") for pin, text in found.items()}


@pytest.mark.parametrize("name, view", [(name, "cells") for name in GATES]
                         + [(name, "views") for name in CHARACTERISED])
def test_verilog_model_agrees_with_the_functions(name, view):
    gate = GATES[name]
    paths = {"cells": ROOT / "cells" / name / f"{name}.v", "views": ROOT / "views" / "verilog" / f"{name}.v"}
    model = assignments(paths[view])
    assert set(model) == set(gate.outputs)
    every = [char.Step(levels, True, 0, pins=gate.pins) for levels in itertools.product((0, 1), repeat=len(gate.pins))]
    for step in every + char.sequence(gate):
        for pin in gate.outputs:
            assert level(model[pin], step) == level(gate.functions[pin], step), (pin, step.values)


@pytest.mark.parametrize("name", CHARACTERISED)
def test_specify_delays_are_the_nominal_table_entries(libraries, name):
    from pivotrail.views import verilog

    text = (ROOT / "views" / "verilog" / f"{name}.v").read_text()
    assert text.startswith("// Generated by `pivotrail specify`")
    paths = re.findall(r"\((\w+) => (\w+)\) = \(?([\d.]+)(?:, ([\d.]+))?\)?;", text)
    wanted = verilog.path_delays(libraries["tt"][name], name)
    assert {(related, pin) for related, pin, *_ in paths} == set(wanted)
    for related, pin, first, second in paths:
        edges = wanted[related, pin]
        expected = [edges[1], edges[0]] if second else list(edges.values())
        assert [float(value) for value in (first, second) if value] == pytest.approx(expected, abs=0.0005)


# a second simulation, written by hand

HAND = {
    "pvr_tdpl_and2_1": "char-and2-tt.cir",
    "pvr_tdpl_xor2_1": "char-xor2-tt.cir",
}
HAND_NAMES = ["delay_a_y", "slew_y", "delay_discharge_y_n", "q_rise", "i_rise", "delay_discharge_y", "q_fall",
              "i_fall", "delay_discharge_y_held", "q_held", "i_held"]
HAND_WINDOW = 0.925e-9
HAND_LOAD = 0.0026
VDD = CORNERS["tt"].vdd


def run_hand_deck(name):
    folder = ROOT / "build" / "char" / "hand"
    folder.mkdir(parents=True, exist_ok=True)
    deck = CASES / HAND[name]
    log = char.run_ngspice(folder, deck.stem, deck.read_text())
    return char.parse_values(log, HAND_NAMES)


def entry(library, name, kind, pin, related, slew):
    from pivotrail.views import liberty

    found = [table for output, source, _, table in liberty.tables(library, name, kind)
             if (output, source) == (pin, related)]
    assert len(found) == 1, f"{kind} of {related} to {pin}"
    return found[0].at(slew, HAND_LOAD)


@pytest.mark.slow
@pytest.mark.parametrize("name", HAND)
def test_hand_deck_agrees_with_liberty(libraries, name):
    library, hand = libraries["tt"][name], run_hand_deck(name)

    # delays and slew (ns), to 2 % or 2 ps
    pairs = [
        (entry(library, name, "cell_rise", "Y", "A", 0.06), hand["delay_a_y"] * 1e9),
        (entry(library, name, "rise_transition", "Y", "A", 0.06), hand["slew_y"] * 1e9),
        (entry(library, name, "cell_rise", "Y_N", "DISCHARGE", 0.03), hand["delay_discharge_y_n"] * 1e9),
    ]
    for table, simulated in pairs:
        assert abs(table - simulated) <= max(0.02 * simulated, 0.002), (table, simulated)

    # the charge step, whose table is the slower of the spacer and the held rails
    table = entry(library, name, "cell_fall", "Y", "DISCHARGE", 0.03)
    simulated = max(hand["delay_discharge_y"], hand["delay_discharge_y_held"]) * 1e9
    assert abs(table - simulated) <= max(0.02 * simulated, 0.002), (table, simulated)

    # Energy (pJ) is the supply's over each window, less its standing current. The charge step's
    # is shared between the two outputs, and is the mean of the spacer and the held rails.
    def energy(kind):
        return -VDD * (hand[f"q_{kind}"] - hand[f"i_{kind}"] * HAND_WINDOW) * 1e12

    rising = energy("rise") - HAND_LOAD * VDD ** 2
    assert entry(library, name, "rise_power", "Y_N", "DISCHARGE", 0.03) == pytest.approx(rising, rel=0.03)
    shared = sum(entry(library, name, "fall_power", pin, "DISCHARGE", 0.03) for pin in OUTPUTS)
    assert shared == pytest.approx((energy("fall") + energy("held")) / 2, rel=0.03)


# a second simulation of a SABL gate, written by hand

SABL_HAND = CASES / "char-sabl-and2-tt.cir"
SABL_HAND_CELL = "pvr_sabl_and2_1"
SABL_HAND_NAMES = ["delay_clk_y_rise", "slew_y", "delay_clk_y_fall", "delay_a_y"]


def sabl_entry(library, kind, pin, related, levels):
    """The entry at 60 ps and the hand load of the one arc whose when holds for these levels."""
    from pivotrail.views import liberty

    found = [table for output, source, when, table in liberty.tables(library, SABL_HAND_CELL, kind)
             if (output, source) == (pin, related) and char.evaluate(char.parse_expression(when), levels)]
    assert len(found) == 1, f"{len(found)} {kind} tables of {related} to {pin} hold for {levels}"
    return found[0].at(0.06, HAND_LOAD)


@pytest.mark.slow
def test_sabl_hand_deck_agrees_with_liberty():
    from pivotrail.views import liberty

    path = ROOT / "views" / "lib" / f"{CORNERS['tt'].library_of(library_sets.library_of(SABL_HAND_CELL))}.lib"
    assert path.is_file(), f"no committed Liberty at {path.relative_to(ROOT)}"
    library = liberty.read(path)

    folder = ROOT / "build" / "char" / "hand"
    folder.mkdir(parents=True, exist_ok=True)
    log = char.run_ngspice(folder, SABL_HAND.stem, SABL_HAND.read_text())
    hand = char.parse_values(log, SABL_HAND_NAMES)

    # CLK with both valid rails in place, and A arriving last while CLK is high
    valid = {"A": 1, "A_N": 0, "B": 1, "B_N": 0}
    waiting = {"A_N": 0, "B": 1, "B_N": 0, "CLK": 1}

    # delays and slew (ns), to 2 % or 2 ps
    pairs = [
        (sabl_entry(library, "cell_rise", "Y", "CLK", valid), hand["delay_clk_y_rise"] * 1e9),
        (sabl_entry(library, "rise_transition", "Y", "CLK", valid), hand["slew_y"] * 1e9),
        (sabl_entry(library, "cell_fall", "Y", "CLK", valid), hand["delay_clk_y_fall"] * 1e9),
        (sabl_entry(library, "cell_rise", "Y", "A", waiting), hand["delay_a_y"] * 1e9),
    ]
    for table, simulated in pairs:
        assert abs(table - simulated) <= max(0.02 * simulated, 0.002), (table, simulated)


def test_every_library_cell_has_a_model():
    from pivotrail.simulation.sequential import CELLS

    cells = library_sets.known_cells()
    assert len(cells) == len(set(cells)), "a cell stands in two libraries"
    assert [cell for cell in cells if cell not in GATES and cell not in CELLS] == []
