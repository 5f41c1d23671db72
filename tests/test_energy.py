"""Tests of the energy benches."""

import math
import re
import shutil
from itertools import pairwise
from pathlib import Path

import numpy as np
import pytest

from pivotrail.simulation import energy
from pivotrail.layout import lef
from pivotrail.simulation import protocol
from pivotrail.simulation.energy import CopyResult, EnergyError, Result, ned, ned_unequal, nsd, route_mismatch

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "benches"
AND2 = ROOT / "cells" / "pvr_tdpl_and2_1" / "pvr_tdpl_and2_1.spice"
PORTS = ["A", "A_N", "B", "B_N", "EVAL", "DISCHARGE", "Y", "Y_N", "VDD", "VSS"]
SABL_PORTS = ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]
VDD = 1.2

# bounds of the spec rows, which judge the printed figures
ROUTE_MISMATCH_MAX = 0.1
NED_ROUTE_DIFF_MAX = 0.05
NED_UNEQUAL_MAX = 3.0
EVAL_ERRORS_MAX = 0
CAPACITOR_ERROR_MAX = 1.0

COPIES = ["equal", "y_heavy", "y_n_heavy"]


# input sequence

@pytest.mark.parametrize("symbols", [2, 4, 8])
def test_every_ordered_pair_once(symbols):
    sequence = energy.linear_sequence(symbols)
    assert len(sequence) == symbols ** 2 + 1
    pairs = list(pairwise(sequence))
    assert sorted(pairs) == [(first, second) for first in range(symbols) for second in range(symbols)]


def test_two_input_values():
    values = energy.input_values(["A", "B"])
    assert len(values) == 17 and energy.cycle_count(2) == 16
    codes = [2 * value["A"] + value["B"] for value in values]
    assert codes == energy.linear_sequence(4)
    transitions = {(2 * first["A"] + first["B"], 2 * second["A"] + second["B"])
                   for first, second in pairwise(values)}
    assert len(transitions) == 16


# NED and NSD

def test_ned_and_nsd_by_hand():
    # E = 10, 12, 11, 9 fJ: NED = 100 (12 - 9) / 12 = 25 %. The mean is 10.5, the squared
    # deviations 0.25, 2.25, 0.25 and 2.25 sum to 5, so sigma = sqrt(5 / 4) = 1.118034 and
    # NSD = 100 * 1.118034 / 10.5 = 10.64794 %.
    energies = [10e-15, 12e-15, 11e-15, 9e-15]
    assert ned(energies) == pytest.approx(25.0, rel=1e-12)
    assert nsd(energies) == pytest.approx(10.647943, rel=1e-6)


@pytest.mark.parametrize("energies", [
    [12e-15, 10e-15, 11e-15, 9e-15],
    [9e-15, 10e-15, 11e-15, 12e-15],
])
def test_extremes_first_and_last(energies):
    assert ned(energies) == pytest.approx(25.0, rel=1e-12)


@pytest.mark.parametrize("energies", [
    [],
    [10e-15, float("nan")],
    [10e-15, math.inf],
    [10e-15, 0.0],
    [10e-15, -1e-15],
    [10e-15, "10e-15"],
    [10e-15, True],
])
def test_bad_energies_raise(energies):
    with pytest.raises(EnergyError):
        ned(energies)
    with pytest.raises(EnergyError):
        nsd(energies)


# route agreement, at the bounds of the spec rows

@pytest.mark.parametrize("where", [0, 3])
def test_route_mismatch_at_bound(where):
    measured = [1000.0, 1010.0, 990.0, 1000.0]
    integrated = list(measured)
    integrated[where] = measured[where] * 1.001
    assert route_mismatch(measured, integrated) == pytest.approx(0.1, rel=1e-9)

    integrated[where] = measured[where] * 1.001001
    assert route_mismatch(measured, integrated) > ROUTE_MISMATCH_MAX
    printed = float(f"{route_mismatch(measured, integrated):.10g}")
    assert printed > ROUTE_MISMATCH_MAX


def test_route_mismatch_exactly_at_bound():
    assert route_mismatch([1000.0], [1001.0]) <= ROUTE_MISMATCH_MAX
    assert route_mismatch([1000.0], [999.0]) <= ROUTE_MISMATCH_MAX
    assert route_mismatch([1000.0], [1001.0001]) > ROUTE_MISMATCH_MAX


def test_route_counts_must_match():
    with pytest.raises(EnergyError, match="integrated"):
        route_mismatch([1.0, 1.0], [1.0])


def copy_result(name, energies, integrated=None, flags=None, delays=None):
    count = len(energies)
    return CopyResult(name, list(energies), list(integrated or energies), flags or [False] * count,
                      delays or [100e-12] * count)


def result(energies, integrated, flags=None, delays=None, **unequal):
    """A run whose equal copy has these figures, and whose unequal copies are route-exact copies
    of its energies unless given by name."""
    bench = energy.cell_bench("pvr_tdpl_and2_1", PORTS)
    copies = [copy_result("equal", energies, integrated, flags, delays)]
    copies += [unequal.get(name) or copy_result(name, energies) for name in COPIES[1:]]
    return Result(bench, VDD, copies)


def test_ned_route_difference_at_bound():
    # NED 10 % by .measure against 9.95 % by numpy
    figures = result([100.0, 90.0], [100.0, 90.05]).figures()
    assert figures["ned_route_diff_pts"] <= NED_ROUTE_DIFF_MAX
    assert figures["ned_route_diff_pts"] == pytest.approx(0.05, rel=1e-9)

    figures = result([100.0, 90.0], [100.0, 90.0501]).figures()
    assert figures["ned_route_diff_pts"] > NED_ROUTE_DIFF_MAX


def test_ned_route_difference_counts_a_higher_numpy_ned():
    # NED 10 % by .measure against 10.05 % by numpy
    figures = result([100.0, 90.0], [100.0, 89.95]).figures()
    assert figures["ned_route_diff_pts"] == pytest.approx(0.05, rel=1e-9)


def test_figures_come_from_the_measure_route():
    figures = result([10e-15, 12e-15, 11e-15, 9e-15], [10e-15] * 4).figures()
    assert figures["ned_pct"] == pytest.approx(25.0)
    assert figures["e_mean_fj"] == pytest.approx(10.5)
    assert figures["route_mismatch_pct"] == pytest.approx(100 * 2 / 12)


# the unequal copies

def test_ned_unequal_by_hand():
    # The equal copy draws 40, 41, 39 and 40 fJ, a mean of 40 fJ. The Y-heavy copy spreads from
    # 50.0 to 51.0 fJ, 1.0 fJ or 2.5 % of 40 fJ. The Y_N-heavy copy spreads from 49.9 to 51.1 fJ,
    # 1.2 fJ or 3.0 %. The worse copy sets ned_unequal_pct at 3.0 %.
    equal = [40e-15, 41e-15, 39e-15, 40e-15]
    y_heavy = [50.0e-15, 51.0e-15, 50.5e-15, 50.2e-15]
    y_n_heavy = [49.9e-15, 50.3e-15, 51.1e-15, 50.0e-15]
    assert ned_unequal(equal, [y_heavy, y_n_heavy]) == pytest.approx(3.0, rel=1e-9)

    figures = result(equal, equal, y_heavy=copy_result("y_heavy", y_heavy),
                     y_n_heavy=copy_result("y_n_heavy", y_n_heavy)).figures()
    assert figures["ned_unequal_pct"] == pytest.approx(3.0, rel=1e-9)
    assert figures["spread_y_heavy_pct"] == pytest.approx(2.5, rel=1e-9)
    assert figures["spread_y_n_heavy_pct"] == pytest.approx(3.0, rel=1e-9)
    assert figures["e_min_fj"] == pytest.approx(39.0) and figures["e_max_fj"] == pytest.approx(41.0)
    assert figures["e_min_y_heavy_fj"] == pytest.approx(50.0)
    assert figures["e_max_y_heavy_fj"] == pytest.approx(51.0)
    assert figures["e_min_y_n_heavy_fj"] == pytest.approx(49.9)
    assert figures["e_max_y_n_heavy_fj"] == pytest.approx(51.1)
    assert figures["e_mean_y_n_heavy_fj"] == pytest.approx(50.325)

    # the equal copy's own figures are those of its energies alone
    assert figures["e_mean_fj"] == pytest.approx(40.0)
    assert figures["ned_pct"] == pytest.approx(100 * 2 / 41)


WORSE = [51.2e-15, 50.0e-15, 50.4e-15, 50.6e-15]
OTHER = [50.2e-15, 50.4e-15, 50.0e-15, 50.3e-15]


@pytest.mark.parametrize("y_heavy, y_n_heavy", [(WORSE, OTHER), (OTHER, WORSE)])
def test_worse_unequal_copy_first_and_last(y_heavy, y_n_heavy):
    # equal copy at 40 fJ; WORSE spreads by 1.2 fJ (3 %), OTHER by 0.4 fJ (1 %)
    equal = [40e-15] * 4
    assert ned_unequal(equal, [y_heavy, y_n_heavy]) == pytest.approx(3.0, rel=1e-9)
    figures = result(equal, equal, y_heavy=copy_result("y_heavy", y_heavy),
                     y_n_heavy=copy_result("y_n_heavy", y_n_heavy)).figures()
    assert figures["ned_unequal_pct"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("energies", [
    [123.0, 120.0, 121.0, 122.0],
    [121.0, 122.0, 120.0, 123.0],
])
def test_unequal_extremes_first_and_last(energies):
    assert ned_unequal([100.0, 100.0], [energies]) == pytest.approx(3.0, rel=1e-12)


def test_ned_unequal_at_bound():
    # a spread of 3 units on an equal mean of 100
    figures = result([100.0, 100.0], [100.0, 100.0], y_heavy=copy_result("y_heavy", [120.0, 123.0])).figures()
    assert figures["ned_unequal_pct"] <= NED_UNEQUAL_MAX

    figures = result([100.0, 100.0], [100.0, 100.0], y_heavy=copy_result("y_heavy", [120.0, 123.0001])).figures()
    assert figures["ned_unequal_pct"] > NED_UNEQUAL_MAX
    assert float(f"{figures['ned_unequal_pct']:.10g}") > NED_UNEQUAL_MAX


def test_ned_unequal_is_relative_to_the_equal_mean():
    # the same spread of 3 units counts twice as much on an equal mean of 50
    assert ned_unequal([50.0, 50.0], [[120.0, 123.0]]) == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("equal, unequal", [
    ([], [[1.0]]),
    ([1.0], []),
    ([1.0], [[1.0, float("nan")]]),
    ([1.0, 0.0], [[1.0]]),
])
def test_bad_unequal_energies_raise(equal, unequal):
    with pytest.raises(EnergyError):
        ned_unequal(equal, unequal)


@pytest.mark.parametrize("name", COPIES[1:])
def test_route_mismatch_covers_unequal_copies(name):
    measured = [1000.0, 1010.0]
    exact = result(measured, measured, **{name: copy_result(name, measured, [1001.0, 1010.0])}).figures()
    assert exact["route_mismatch_pct"] == pytest.approx(0.1, rel=1e-9)
    assert exact["route_mismatch_pct"] <= ROUTE_MISMATCH_MAX

    past = result(measured, measured, **{name: copy_result(name, measured, [1001.0001, 1010.0])}).figures()
    assert past["route_mismatch_pct"] > ROUTE_MISMATCH_MAX


@pytest.mark.parametrize("name", COPIES[1:])
def test_ned_route_difference_covers_unequal_copies(name):
    # The equal copy's mean is 100 by both routes. The unequal copy spreads by 10 units (10 %)
    # by .measure, and by 9.95 units by numpy, 0.05 points apart.
    equal = [100.0, 100.0]
    figures = result(equal, equal, **{name: copy_result(name, [120.0, 130.0], [120.0, 129.95])}).figures()
    assert figures["ned_route_diff_pts"] == pytest.approx(0.05, rel=1e-9)

    figures = result(equal, equal, **{name: copy_result(name, [120.0, 130.0], [120.0, 129.9499])}).figures()
    assert figures["ned_route_diff_pts"] > NED_ROUTE_DIFF_MAX


@pytest.mark.parametrize("name", COPIES)
def test_one_error_in_any_copy_fails(name):
    flags = [False, False, True]
    if name == "equal":
        run = result([1.0] * 3, [1.0] * 3, flags=flags)
    else:
        run = result([1.0] * 3, [1.0] * 3, **{name: copy_result(name, [1.0] * 3, flags=flags)})
    assert run.figures()["eval_errors"] == 1 > EVAL_ERRORS_MAX


def test_eval_errors_take_the_worst_copy():
    figures = result([1.0] * 3, [1.0] * 3, flags=[True, False, False],
                     y_n_heavy=copy_result("y_n_heavy", [1.0] * 3, flags=[True, True, False])).figures()
    assert figures["eval_errors"] == 2


def test_delay_is_the_equal_copy():
    slow = copy_result("y_heavy", [1.0] * 2, delays=[300e-12, 310e-12])
    figures = result([1.0] * 2, [1.0] * 2, delays=[100e-12, 120e-12], y_heavy=slow).figures()
    assert figures["delay_ps"] == pytest.approx(120.0)
    assert figures["delay_y_heavy_ps"] == pytest.approx(310.0)


def test_a_run_needs_every_copy():
    bench = energy.cell_bench("pvr_tdpl_and2_1", PORTS)
    run = Result(bench, VDD, [copy_result("equal", [1.0]), copy_result("y_heavy", [1.0])])
    with pytest.raises(EnergyError, match="copies equal, y_heavy, not equal, y_heavy, y_n_heavy"):
        run.figures()


@pytest.mark.parametrize("delays, worst", [
    ([150e-12, 100e-12, 120e-12], 150.0),
    ([100e-12, 120e-12, 150e-12], 150.0),
    ([None, 120e-12, 100e-12], 120.0),
])
def test_worst_delay(delays, worst):
    figures = result([1.0] * 3, [1.0] * 3, delays=delays).figures()
    assert figures["delay_ps"] == pytest.approx(worst)


def test_no_delay_without_an_evaluation():
    figures = result([1.0] * 2, [1.0] * 2, flags=[True, True], delays=[None, None]).figures()
    assert "delay_ps" not in figures
    assert figures["eval_errors"] == 2


def test_capacitor_error_counts_a_shortfall():
    bench = energy.capacitor_bench()
    known = energy.KNOWN_FF * 1e-15 * VDD ** 2
    energies = [0.98 * known] * bench.cycles
    run = Result(bench, VDD, [CopyResult(energy.CAPACITOR, energies, energies, [], [])])
    figures = run.figures()
    assert figures["error_pct"] == pytest.approx(2.0, rel=1e-9)
    assert figures["error_pct"] > CAPACITOR_ERROR_MAX


# charges read from logs

def case_bench():
    return energy.cell_bench("pvr_tdpl_and2_1", PORTS)


def test_charges_of_every_copy():
    text = (CASES / "energy-log-good.txt").read_text()
    bench = case_bench()
    charges = {copy.name: energy.parse_charges(text, bench, copy) for copy in bench.copies}
    assert list(charges) == COPIES
    assert all(len(values) == 16 for values in charges.values())
    assert charges["equal"][0] == pytest.approx(-3.66174e-14, rel=1e-6, abs=0)
    assert charges["y_n_heavy"][15] == pytest.approx(-4.87648e-14, rel=1e-6, abs=0)


def test_log_without_a_copy():
    text = (CASES / "energy-log-missing-copy.txt").read_text()
    bench = case_bench()
    assert len(energy.parse_charges(text, bench, bench.copies[1])) == 16
    with pytest.raises(EnergyError, match="no charge measurements of copy y_n_heavy"):
        energy.parse_charges(text, bench, bench.copies[2])


def test_garbled_log():
    text = (CASES / "energy-log-garbled.txt").read_text()
    bench = case_bench()
    with pytest.raises(EnergyError, match="unparsed measurement line: q_y_heavy_9"):
        energy.parse_charges(text, bench, bench.copies[1])


# deck writer

def and2_deck():
    bench = energy.cell_bench("pvr_tdpl_and2_1", PORTS)
    return bench, energy.signoff_deck(bench, "pivotrail energy-deck pvr_tdpl_and2_1 --out x.sp")


def test_deck_sets_threads_and_step():
    _, text = and2_deck()
    lines = text.splitlines()

    assert lines[0].startswith("* pvr_tdpl_and2_1")
    assert lines[1].startswith("* Generated by `pivotrail energy-deck")
    assert re.search(r"^\.control\n(.*\n)*?set num_threads=1\n(.*\n)*?\.endc", text, re.M)
    assert re.search(r"^\.tran 2e-12 6\.8e-08 0 2e-12$", text, re.M)
    assert not re.search(r"^\.(lib|temp|include)\b", text, re.M | re.I)


def test_deck_has_three_copies():
    _, text = and2_deck()
    instances = re.findall(r"^(X\S+) (.*) (\S+)$", text, re.M)
    assert [name for name, *_ in instances] == ["Xequal", "Xy_heavy", "Xy_n_heavy"]
    assert {cell for *_, cell in instances} == {"pvr_tdpl_and2_1"}
    for (name, nodes, _), copy in zip(instances, COPIES):
        assert nodes.split() == ["a", "a_n", "b", "b_n", "eval", "discharge",
                                 f"{copy}_y", f"{copy}_y_n", f"{copy}_vdd", "0"]


def test_each_copy_on_its_own_supply():
    _, text = and2_deck()
    supplies = re.findall(r"^V(\S+) (\S+) 0 \{vdd\}$", text, re.M)
    assert supplies == [(copy, f"{copy}_vdd") for copy in COPIES]

    # a supply node reaches its source and its copy's VDD pin, and nothing else
    for copy in COPIES:
        users = [line.split()[0] for line in text.splitlines() if f"{copy}_vdd" in line.split()]
        assert users == [f"V{copy}", f"X{copy}"]

    # each copy's charge comes from its own source, over the same 16 windows
    for copy in COPIES:
        windows = re.findall(rf"^\.measure tran q_{copy}_(\d+) integ i\(v{copy}\) from=(\S+) to=(\S+)$",
                             text, re.M)
        assert [int(cycle) for cycle, *_ in windows] == list(range(1, 17))
        for cycle, start, end in windows:
            assert float(start) == pytest.approx(4e-9 * int(cycle), rel=1e-6, abs=0)
            assert float(end) == pytest.approx(4e-9 * (int(cycle) + 1), rel=1e-6, abs=0)
    assert len(re.findall(r"^\.measure tran q_", text, re.M)) == 48
    assert re.search(r"^wrdata energy\.dat i\(vequal\) i\(vy_heavy\) i\(vy_n_heavy\) ", text, re.M)


def test_deck_loads():
    _, text = and2_deck()
    loads = dict(re.findall(r"^C\S+ (\S+) 0 (\S+)$", text, re.M))
    assert loads == {
        "equal_y": "2.6f", "equal_y_n": "2.6f",
        "y_heavy_y": "12.6f", "y_heavy_y_n": "2.6f",
        "y_n_heavy_y": "2.6f", "y_n_heavy_y_n": "12.6f",
    }


def test_deck_reads_back():
    bench, text = and2_deck()
    read = energy.read_deck_bench(text)
    assert read.subckt == "pvr_tdpl_and2_1" and read.inputs == ["A", "B"]
    assert [(copy.name, copy.loads) for copy in read.copies] == [
        ("equal", (2.6, 2.6)), ("y_heavy", (12.6, 2.6)), ("y_n_heavy", (2.6, 12.6))]
    assert read.step == pytest.approx(1e-9, rel=1e-6, abs=0) and read.tmax == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_step_reads_back(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "energy.sp"
    energy.deck_main(["pvr_tdpl_and2_1", "--step", "0.8", "--heavy", "20", "--out", str(out)])
    bench = energy.read_deck_bench(out.read_text())
    assert bench.step == pytest.approx(0.8e-9, rel=1e-6, abs=0)
    assert bench.window(1) == pytest.approx((3.2e-9, 6.4e-9), rel=1e-6, abs=0)
    assert bench.copies[2].loads == (2.6, 20.0)


@pytest.mark.parametrize("change, match", [
    (("Xy_heavy ", "Xspare "), "lacks the cell copies y_heavy"),
    (("Cy_n_heavy_y_n y_n_heavy_y_n 0 12.6f", "Cy_n_heavy_y_n y_n_heavy_y_n 0 2.6f"), "copy y_n_heavy has loads"),
    (("Cequal_y equal_y 0 2.6f\n", ""), "no load capacitor on equal_y"),
])
def test_deck_with_a_wrong_copy(change, match):
    _, text = and2_deck()
    assert change[0] in text
    with pytest.raises(EnergyError, match=match):
        energy.read_deck_bench(text.replace(*change))


def pwl_points(text, name):
    match = re.search(rf"^V{name} \S+ 0 PWL\(([^)]*)\)", text.replace("\n+ ", " "), re.M)
    words = match.group(1).replace("{vdd}", str(VDD)).split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_deck_drives_the_sequence():
    bench, text = and2_deck()
    rails = {name: pwl_points(text, name) for name in ("a", "a_n", "b", "b_n", "eval", "discharge")}
    for cycle, value in enumerate(bench.values):
        middle = (4 * cycle + 1.5) * energy.STEP
        level = {name: np.interp(middle, *points) / VDD for name, points in rails.items()}
        assert level["eval"] == 1 and level["discharge"] == 0
        for name in ("A", "B"):
            assert level[name.lower()] == value[name]
            assert level[name.lower() + "_n"] == 1 - value[name]


@pytest.mark.parametrize("cell, deck", [
    ("pvr_tdpl_and2_1", "energy_and2.sp"),
    ("pvr_tdpl_xor2_1", "energy_xor2.sp"),
    (energy.CAPACITOR, "energy_cap.sp"),
    ("pvr_tdpl_inv_1", "energy_inv.sp"),
    ("pvr_sabl_inv_1", "energy_sabl_inv.sp"),
    ("pvr_sabl_and2_1", "energy_sabl_and2.sp"),
    ("pvr_sabl_xor2_1", "energy_sabl_xor2.sp"),
])
def test_committed_deck_is_current(cell, deck, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / deck
    energy.deck_main([cell, "--out", str(out)])
    committed = (BENCHES / deck).read_text().splitlines()
    written = out.read_text().splitlines()
    assert committed[2:] == written[2:]
    command = f"pivotrail energy-deck {cell} --out benches/{deck}"
    assert committed[1] == f"* Generated by `{command}`, do not edit by hand."


def test_capacitor_deck_has_one_supply():
    text = energy.signoff_deck(energy.capacitor_bench(), "test")
    assert re.findall(r"^V\S+ \S+ 0 \{vdd\}$", text, re.M) == ["Vcell vcell 0 {vdd}"]
    assert len(re.findall(r"^\.measure tran q_\d+ integ i\(vcell\) ", text, re.M)) == 16


# SABL deck writer

def sabl_deck(**options):
    bench = energy.cell_bench("pvr_sabl_and2_1", SABL_PORTS, **options)
    return bench, energy.signoff_deck(bench, "pivotrail energy-deck pvr_sabl_and2_1 --out x.sp")


def test_sabl_style_from_the_ports():
    bench, text = sabl_deck()
    assert bench.style is protocol.SABL and bench.style.steps == 2
    assert energy.cell_bench("pvr_tdpl_and2_1", PORTS).style is protocol.TDPL
    assert re.search(r"^\.control\n(.*\n)*?set num_threads=1\n(.*\n)*?\.endc", text, re.M)
    assert re.search(r"^\.tran 2e-12 3\.4e-08 0 2e-12$", text, re.M)
    assert not re.search(r"^V(eval|discharge) ", text, re.M)
    assert "over its two steps" in text and "four" not in text
    for copy in COPIES:
        nodes = re.search(rf"^X{copy} (.*) pvr_sabl_and2_1$", text, re.M).group(1).split()
        assert nodes == ["a", "a_n", "b", "b_n", "clk", f"{copy}_y", f"{copy}_y_n", f"{copy}_vdd", "0"]


def test_sabl_deck_with_both_styles_pins_fails():
    with pytest.raises(EnergyError, match="not those of a dual-rail gate"):
        energy.cell_bench("pvr_sabl_and2_1", SABL_PORTS + ["EVAL", "DISCHARGE"])


def test_sabl_clock_and_inputs():
    bench, text = sabl_deck()
    rails = {name: pwl_points(text, name) for name in ("a", "a_n", "b", "b_n", "clk")}

    def level(name, time):
        return np.interp(time, *rails[name]) / VDD

    step, edge = energy.STEP, energy.EDGE
    for cycle, value in enumerate(bench.values):
        rise, fall = (2 * cycle + 1) * step, (2 * cycle + 2) * step
        assert level("clk", rise - step / 2) == 0 and level("clk", rise + step / 2) == 1

        # the valid rail rises and falls with CLK, the other holds the spacer
        for name in ("a", "b"):
            valid, other = (name, name + "_n") if value[name.upper()] else (name + "_n", name)
            for time in (rise - step / 2, rise + edge / 2, rise + step / 2, fall + edge / 2, fall + step / 2):
                assert level(valid, time) == pytest.approx(level("clk", time))
                assert level(other, time) == 0
    assert level("clk", bench.tstop) == 1


def test_sabl_windows_and_measure_times():
    bench, text = sabl_deck()
    assert bench.window(1) == pytest.approx((2e-9, 4e-9), rel=1e-6, abs=0)
    assert bench.evaluate(1) == pytest.approx((3e-9, 4e-9), rel=1e-6, abs=0)
    for copy in COPIES:
        windows = re.findall(rf"^\.measure tran q_{copy}_(\d+) integ i\(v{copy}\) from=(\S+) to=(\S+)$",
                             text, re.M)
        assert [int(cycle) for cycle, *_ in windows] == list(range(1, 17))
        for cycle, start, end in windows:
            assert float(start) == pytest.approx(2e-9 * int(cycle), rel=1e-6, abs=0)
            assert float(end) == pytest.approx(2e-9 * (int(cycle) + 1), rel=1e-6, abs=0)

    # CLK starts to fall at the level measure, and the peak covers evaluate
    for cycle in (1, 16):
        level = re.search(rf"^\.measure tran lvl_equal_y_{cycle} find v\(equal_y\) at=(\S+)$", text, re.M)
        peak = re.search(rf"^\.measure tran peak_equal_y_n_{cycle} max v\(equal_y_n\) "
                         rf"from=(\S+) to=(\S+)$", text, re.M)
        assert float(level.group(1)) == pytest.approx((2 * cycle + 2) * 1e-9, rel=1e-6, abs=0)
        assert [float(time) for time in peak.groups()] == pytest.approx([(2 * cycle + 1) * 1e-9,
                                                                         (2 * cycle + 2) * 1e-9], rel=1e-6, abs=0)
    assert re.search(r"^wrdata energy\.dat i\(vequal\) i\(vy_heavy\) i\(vy_n_heavy\) v\(clk\) v\(a\) ",
                     text, re.M)
    assert "v(eval)" not in text


def test_sabl_deck_reads_back():
    bench, text = sabl_deck(step=0.8e-9)
    read = energy.read_deck_bench(text)
    assert read.style is protocol.SABL and read.subckt == "pvr_sabl_and2_1"
    assert read.step == pytest.approx(0.8e-9, rel=1e-6, abs=0) and read.cycles == bench.cycles == 16
    assert read.values == bench.values and read.ports == bench.ports
    assert [copy.loads for copy in read.copies] == [copy.loads for copy in bench.copies]
    assert read.window(16) == pytest.approx(bench.window(16))


# a written run folder with known waveforms

def step_waveform(levels, bench, high=VDD):
    words = protocol.pwl(levels, bench.step, bench.edge, high).split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def by_copy(value, default):
    """Per copy, the list given for it by name, the list given for all copies, or the default."""
    if isinstance(value, dict):
        return {copy: value.get(copy, default) for copy in COPIES}
    return {copy: value or default for copy in COPIES}


def rails(bit, low=0.0):
    """The (Y, Y_N) pair of a cycle whose correct rail is high and whose other rail is at `low`."""
    return (VDD, low) if bit else (low, VDD)


def write_run(folder, charges=None, delays=None, levels=None, peaks=None, tops=None, dt=10e-12,
              cell="pvr_tdpl_and2_1", ports=PORTS):
    """Deck, log and waveforms of a run of an AND gate, or another cell, that signoff would leave.

    Each keyword holds one list for every copy, or a dict of lists by copy name. A cycle's delay
    is one value for every output pair or a tuple with one per pair, and its levels and peaks
    hold the true rail and the complement of each pair in turn."""
    bench = energy.cell_bench(cell, ports)
    cycles = bench.cycles
    charges = by_copy(charges, [30e-15] * cycles)
    delays = by_copy(delays, [100e-12] * cycles)
    tops = by_copy(tops, [VDD] * cycles)
    levels, peaks = by_copy(levels, None), by_copy(peaks, None)
    expected = protocol.expected_values(bench.subckt, bench.values[1:])
    by_pair = protocol.expected_values(bench.subckt, bench.values[1:], bench.pairs)
    time = np.round(np.arange(0, bench.tstop + dt / 2, dt), 15)

    columns = {}
    clock, pattern = bench.style.controls[0]
    steps = {clock.lower(): list(pattern) * len(bench.values)}
    for name in bench.inputs:
        steps[name.lower()], steps[name.lower() + "_n"] = protocol.rail_steps(bench.values, name, bench.style)
    for name, rail in steps.items():
        columns[f"v({name})"] = np.interp(time, *step_waveform(rail, bench))

    # a triangle of current in evaluate carries each cycle's charge
    for copy in bench.copies:
        current = np.zeros_like(time)
        outputs = {pin.lower(): np.zeros_like(time) for pin in bench.outputs}
        for cycle in range(1, cycles + 1):
            start, end = bench.evaluate(cycle)
            middle = (start + end) / 2
            current -= np.interp(time, [start, middle, end],
                                 [0, 2 * charges[copy.name][cycle - 1] / bench.step, 0])

            given = delays[copy.name][cycle - 1]
            given = given if isinstance(given, tuple) else (given,) * len(bench.pairs)
            top = tops[copy.name][cycle - 1]
            for pair, bit, delay in zip(bench.pairs, by_pair[cycle - 1], given):
                # a missing delay puts the output's rise past the end of evaluate
                arrival = start + bench.edge / 2 + (2 * bench.step if delay is None else delay)
                true_rail, complement = pair.lower(), pair.lower() + "_n"
                rail, other = (true_rail, complement) if bit else (complement, true_rail)

                # SABL precharge pulls the correct output low again as CLK falls
                if bench.style is protocol.SABL:
                    outputs[rail] += np.interp(time, [arrival - 10e-12, arrival + 10e-12, end, end + 20e-12],
                                               [0, top, top, 0])
                    continue
                outputs[rail] += np.interp(time, [arrival - 10e-12, arrival + 10e-12, end, end + 20e-12,
                                                  end + 2 * bench.step, end + 2 * bench.step + 20e-12],
                                           [0, top, top, VDD, VDD, 0])
                outputs[other] += np.interp(time, [end, end + 20e-12, end + 2 * bench.step,
                                                   end + 2 * bench.step + 20e-12], [0, VDD, VDD, 0])
        columns[copy.current] = current
        for name, values in outputs.items():
            columns[f"v({copy.output(name)})"] = values

    header = ["time", *bench.columns]
    rows = np.column_stack([time] + [columns[name] for name in bench.columns])
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / energy.DATA_NAME).write_text("\n".join(lines) + "\n")

    log = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
    for copy in bench.copies:
        for cycle in range(1, cycles + 1):
            start, end = bench.window(cycle)
            log.append(f"q_{copy.name}_{cycle} = {-charges[copy.name][cycle - 1]:.6e} "
                       f"from= {start:.6e} to= {end:.6e}")
    for copy in bench.copies:
        for cycle in range(1, cycles + 1):
            bits = by_pair[cycle - 1]
            given = levels[copy.name], peaks[copy.name]
            pair = given[0][cycle - 1] if given[0] else sum((rails(bit) for bit in bits), ())
            peak = given[1][cycle - 1] if given[1] else sum((rails(bit, 0.003) for bit in bits), ())
            for name, level, top in zip(bench.outputs, pair, peak, strict=True):
                log.append(f"lvl_{copy.output(name)}_{cycle} = {level!r}")
                log.append(f"peak_{copy.output(name)}_{cycle} = {top!r} at= 1e-09")
    log.append(f"tend = {bench.tstop:.6e}")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "run.sp").write_text(energy.signoff_deck(bench, "test"))
    return bench, expected


def analyse(folder):
    return energy.analyse(folder, VDD, "run.sp", "run.log")


def test_written_run(tmp_path):
    # The equal copy has a mean of 30 fC. The Y-heavy copy spreads by 1 fC, 3.33 % of that,
    # and the Y_N-heavy copy by 0.3 fC, 1 %.
    equal = [30e-15] * 16
    equal[0], equal[-1] = 31e-15, 29e-15
    y_heavy = [40e-15] * 16
    y_heavy[7] = 41e-15
    y_n_heavy = [40e-15] * 16
    y_n_heavy[0], y_n_heavy[15] = 40.1e-15, 39.8e-15
    write_run(tmp_path, charges={"equal": equal, "y_heavy": y_heavy, "y_n_heavy": y_n_heavy})
    figures = analyse(tmp_path).figures()
    assert figures["eval_errors"] == 0
    assert figures["e_mean_fj"] == pytest.approx(VDD * 30, rel=1e-6)
    assert figures["ned_pct"] == pytest.approx(100 * 2 / 31, rel=1e-6)
    assert figures["ned_unequal_pct"] == pytest.approx(100 / 30, rel=1e-6)
    assert figures["spread_y_n_heavy_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["e_max_y_heavy_fj"] == pytest.approx(VDD * 41, rel=1e-6)
    assert figures["e_min_y_n_heavy_fj"] == pytest.approx(VDD * 39.8, rel=1e-6)
    assert figures["route_mismatch_pct"] < 1e-4
    assert figures["ned_route_diff_pts"] < 1e-4
    assert figures["delay_ps"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("where", [0, 15])
def test_worst_delay_of_a_run(tmp_path, where):
    delays = [100e-12] * 16
    delays[where] = 160e-12
    write_run(tmp_path, delays=delays)
    assert analyse(tmp_path).figures()["delay_ps"] == pytest.approx(160, abs=0.01)


@pytest.mark.parametrize("where", [0, 15])
def test_late_output_is_an_eval_error(tmp_path, where):
    delays = [100e-12] * 16
    delays[where] = None
    write_run(tmp_path, delays=delays)
    run = analyse(tmp_path)
    for copy in run.copies:
        assert copy.flags == [cycle == where for cycle in range(16)]
    assert run.figures()["eval_errors"] == 1
    assert run.figures()["delay_ps"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("name", COPIES[1:])
def test_late_output_of_an_unequal_copy(tmp_path, name):
    delays = [100e-12] * 16
    delays[9] = None
    write_run(tmp_path, delays={name: delays})
    run = analyse(tmp_path)
    assert [sum(copy.flags) for copy in run.copies] == [int(copy == name) for copy in COPIES]
    figures = run.figures()
    assert figures["eval_errors"] == 1
    assert figures["delay_ps"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("top, flagged", [(VDD / 2, False), (VDD / 2 - 1e-6, True)])
def test_output_crossing_at_half_supply(tmp_path, top, flagged):
    # the ramp reaches its top 10 ps after its middle, on a sample
    tops = [VDD] * 16
    tops[5] = top
    delays = [100e-12] * 16
    delays[5] = 105e-12
    write_run(tmp_path, delays=delays, tops=tops)
    equal = analyse(tmp_path).copies[0]
    assert equal.flags == [cycle == 5 and flagged for cycle in range(16)]
    if not flagged:
        assert equal.delays[5] == pytest.approx(115e-12, abs=1e-15)


def test_output_before_its_inputs_is_an_eval_error(tmp_path):
    delays = [100e-12] * 16
    delays[3] = -5e-12
    write_run(tmp_path, delays=delays)
    equal = analyse(tmp_path).copies[0]
    assert equal.flags == [cycle == 3 for cycle in range(16)]
    assert equal.delays[3] is None


@pytest.mark.parametrize("offset, errors", [(0.0, 1), (1e-6, 0)])
def test_level_at_bound(tmp_path, offset, errors):
    bench = energy.cell_bench("pvr_tdpl_and2_1", PORTS)
    expected = protocol.expected_values(bench.subckt, bench.values[1:])
    levels = [rails(bit) for bit in expected]
    high = 0.9 * VDD + offset
    levels[-1] = (high, 0.0) if expected[-1] else (0.0, high)
    write_run(tmp_path, levels=levels)
    assert analyse(tmp_path).figures()["eval_errors"] == errors


def test_false_rail_peak_is_an_eval_error(tmp_path):
    bench = energy.cell_bench("pvr_tdpl_and2_1", PORTS)
    expected = protocol.expected_values(bench.subckt, bench.values[1:])
    peaks = [rails(bit, 0.003) for bit in expected]
    peaks[0] = rails(expected[0], 0.1 * VDD)
    write_run(tmp_path, peaks={"y_heavy": peaks})
    run = analyse(tmp_path)
    assert [copy.flags[0] for copy in run.copies] == [False, True, False]
    assert run.figures()["eval_errors"] == 1


def test_missing_measure(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^q_y_n_heavy_7 = .*\n", "", log.read_text()))
    with pytest.raises(EnergyError, match="missing measurements: q_y_n_heavy_7$"):
        analyse(tmp_path)


def test_run_log_without_a_copy(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^q_y_heavy_\d+ = .*\n", "", log.read_text()))
    with pytest.raises(EnergyError, match="no charge measurements of copy y_heavy"):
        analyse(tmp_path)


def test_run_log_without_a_copy_s_levels(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^(lvl|peak)_y_n_heavy_\w+ = .*\n", "", log.read_text()))
    with pytest.raises(protocol.ProtocolError, match=r"missing measurements: (\S+, )*lvl_y_n_heavy_y_1(,|$)"):
        analyse(tmp_path)


def test_failed_measure(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^q_equal_7 = .*$", "q_equal_7 = failed", log.read_text()))
    with pytest.raises(protocol.ProtocolError, match="q_equal_7 = failed"):
        analyse(tmp_path)


def test_garbled_measure(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^q_y_heavy_7 = (\S+)", r"q_y_heavy_7 = \1x", log.read_text()))
    with pytest.raises(EnergyError, match="unparsed measurement line: q_y_heavy_7"):
        analyse(tmp_path)


def test_measure_window_must_be_the_cycle(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("from= 8.000000e-09", "from= 9.000000e-09"))
    with pytest.raises(EnergyError, match="q_equal_2 spans"):
        analyse(tmp_path)


@pytest.mark.parametrize("cut", ["half", "line"])
def test_truncated_waveforms(tmp_path, cut):
    write_run(tmp_path)
    data = tmp_path / energy.DATA_NAME
    text = data.read_text()
    if cut == "half":
        data.write_text(text[: len(text) // 2 + 7])
        match = "garbled"
    else:
        data.write_text("\n".join(text.splitlines()[:-50]) + "\n")
        match = "truncated"
    with pytest.raises(EnergyError, match=match):
        analyse(tmp_path)


def test_missing_waveforms(tmp_path):
    write_run(tmp_path)
    (tmp_path / energy.DATA_NAME).unlink()
    with pytest.raises(EnergyError, match="no waveform file"):
        analyse(tmp_path)


def test_waveform_columns_checked(tmp_path):
    write_run(tmp_path)
    data = tmp_path / energy.DATA_NAME
    data.write_text(data.read_text().replace("v(equal_y_n)", "v(equal_y_x)", 1))
    with pytest.raises(EnergyError, match="lacks the columns v\\(equal_y_n\\)$"):
        analyse(tmp_path)


def test_waveforms_without_a_copy(tmp_path):
    write_run(tmp_path)
    data = tmp_path / energy.DATA_NAME
    lines = data.read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if "y_n_heavy" not in name]
    assert len(keep) == len(lines[0].split()) - 3
    data.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    with pytest.raises(EnergyError, match=r"lacks the columns i\(vy_n_heavy\) v\(y_n_heavy_y\) "
                                          r"v\(y_n_heavy_y_n\)"):
        analyse(tmp_path)


def test_deck_without_a_copy(tmp_path):
    write_run(tmp_path)
    deck = tmp_path / "run.sp"
    deck.write_text(re.sub(r"(?m)^Xy_n_heavy .*\n", "", deck.read_text()))
    with pytest.raises(EnergyError, match="lacks the cell copies y_n_heavy"):
        analyse(tmp_path)


@pytest.mark.parametrize("change", ["drop", "add"])
def test_cycle_count_must_match_sequence(tmp_path, change):
    write_run(tmp_path)
    deck = tmp_path / "run.sp"
    text = deck.read_text()
    if change == "drop":
        text = re.sub(r"(?m)^\.measure tran q_equal_16 .*\n", "", text)
    else:
        extra = ".measure tran q_equal_17 integ i(vequal) from=6.8e-08 to=7.2e-08\n"
        text = text.replace(".measure tran q_equal_16", extra + ".measure tran q_equal_16")
    deck.write_text(text)
    with pytest.raises(EnergyError, match="measures 1[57] cycles, and the sequence has 16"):
        analyse(tmp_path)


def test_inputs_must_follow_the_sequence(tmp_path):
    write_run(tmp_path)
    data = tmp_path / energy.DATA_NAME
    lines = data.read_text().splitlines()
    header = lines[0].split()
    first, second = header.index("v(a)"), header.index("v(b)")
    rows = []
    for line in lines[1:]:
        words = line.split()
        words[first], words[second] = words[second], words[first]
        rows.append(" ".join(words))
    data.write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(EnergyError, match="as the sequence says"):
        analyse(tmp_path)


def test_run_stopped_early(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("tend = 6.800000e-08", "tend = 6.000000e-08"))
    with pytest.raises(protocol.ProtocolError, match="stopped"):
        analyse(tmp_path)


# SABL evaluation check

def sabl_run(folder, **options):
    return write_run(folder, cell="pvr_sabl_and2_1", ports=SABL_PORTS, **options)


def sabl_expected():
    bench = energy.cell_bench("pvr_sabl_and2_1", SABL_PORTS)
    return protocol.expected_values(bench.subckt, bench.values[1:])


def test_sabl_run(tmp_path):
    sabl_run(tmp_path)
    run = analyse(tmp_path)
    assert run.bench.style is protocol.SABL
    figures = run.figures()
    assert figures["eval_errors"] == 0
    assert figures["delay_ps"] == pytest.approx(100, abs=0.01)
    assert figures["route_mismatch_pct"] < 1e-4


@pytest.mark.parametrize("offset, errors", [(1e-6, 0), (-1e-6, 1)])
def test_sabl_correct_level_at_bound(tmp_path, offset, errors):
    expected = sabl_expected()
    levels = [rails(bit) for bit in expected]
    high = 0.9 * VDD + offset
    levels[6] = (high, 0.0) if expected[6] else (0.0, high)
    sabl_run(tmp_path, levels=levels)
    assert analyse(tmp_path).figures()["eval_errors"] == errors


@pytest.mark.parametrize("offset, errors", [(1e-6, 1), (-1e-6, 0)])
def test_sabl_false_level_at_bound(tmp_path, offset, errors):
    expected = sabl_expected()
    low = 0.1 * VDD + offset
    levels = [rails(bit) for bit in expected]
    peaks = [rails(bit, 0.003) for bit in expected]
    levels[-1] = peaks[-1] = rails(expected[-1], low)
    sabl_run(tmp_path, levels=levels, peaks=peaks)
    assert analyse(tmp_path).figures()["eval_errors"] == errors


def test_sabl_false_pulse_ending_low(tmp_path):
    expected = sabl_expected()
    peaks = [rails(bit, 0.003) for bit in expected]
    peaks[0] = rails(expected[0], 0.5)
    sabl_run(tmp_path, peaks={"y_n_heavy": peaks})
    run = analyse(tmp_path)
    assert [copy.flags[0] for copy in run.copies] == [False, False, True]
    assert run.figures()["eval_errors"] == 1


@pytest.mark.parametrize("name", ["lvl_equal_y_3", "peak_y_heavy_y_n_12"])
def test_sabl_garbled_log(tmp_path, name):
    sabl_run(tmp_path)
    log = tmp_path / "run.log"
    text = log.read_text()
    assert re.search(rf"(?m)^{name} = ", text)
    log.write_text(re.sub(rf"(?m)^{name} = (\S+)", rf"{name} = \1V", text))
    with pytest.raises(protocol.ProtocolError, match=f"unparsed measurement line: {name}"):
        analyse(tmp_path)


# the post script

def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert energy.main(["post"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    unequal = [figure.format(name) for name in COPIES[1:] for figure in
               ("spread_{}_pct", "e_mean_{}_fj", "e_min_{}_fj", "e_max_{}_fj", "delay_{}_ps")]
    assert list(printed) == ["e_mean_fj", "e_min_fj", "e_max_fj", "ned_pct", "nsd_pct",
                             "route_mismatch_pct", "ned_route_diff_pts", "eval_errors", "delay_ps",
                             "ned_unequal_pct", *unequal]
    assert float(printed["eval_errors"]) == 0


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_post_without_environment_fails(tmp_path, monkeypatch, capsys, unset):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv(unset)
    assert energy.main(["post"]) == 1
    assert capsys.readouterr().out == ""


def test_post_of_a_broken_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / energy.DATA_NAME).write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert energy.main(["post"]) == 1
    assert capsys.readouterr().out == ""


# ngspice runs

def test_capacitor_bench(tmp_path):
    # signoff runs no deck without a library cell, so this run stands in for the capacitor row
    for corner in ("mos_tt", "mos_ss"):
        run = energy.simulate(tmp_path / corner, None, None, corner)
        figures = run.figures()
        assert figures["error_pct"] <= CAPACITOR_ERROR_MAX
        assert figures["route_mismatch_pct"] <= ROUTE_MISMATCH_MAX
        assert [copy.name for copy in run.copies] == [energy.CAPACITOR]
        assert len(run.copies[0].energies) == 16


def test_capacitor_post(tmp_path, monkeypatch, capsys):
    energy.simulate(tmp_path, None, None, "mos_tt")
    shutil.copy(tmp_path / energy.DECK_NAME, tmp_path / "run.sp")
    shutil.copy(tmp_path / protocol.LOG_NAME, tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert energy.main(["post"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) <= CAPACITOR_ERROR_MAX
    assert float(printed["e_mean_fj"]) == pytest.approx(10 * 1.2 ** 2, rel=0.01)


def test_inverter_deck_runs_to_its_end_at_4_ns_steps(tmp_path):
    netlist = ROOT / "build" / "extracted" / "pvr_tdpl_inv_1.spice"
    assert netlist.is_file(), "run `signoff extract signoff/core.toml pvr_tdpl_inv_1` first"
    run = energy.simulate(tmp_path, netlist, "pvr_tdpl_inv_1", "mos_tt", step=4e-9)
    figures = run.figures()
    assert run.bench.tstop == pytest.approx(80e-9, rel=1e-9, abs=0)
    assert figures["eval_errors"] == 0
    assert 0 < figures["ned_pct"] < 3


@pytest.mark.slow
def test_wrong_rail_counts_errors(tmp_path):
    # a 20 ps step keeps the run short; the exchanged rails show at any step
    run = energy.simulate(tmp_path, CASES / "energy-wrong-rail.spice", "pvr_tdpl_and2_1", "mos_tt",
                          tmax=20e-12)
    figures = run.figures()
    assert figures["eval_errors"] > 0
    assert "delay_ps" not in figures


# the full adder, a cell with two output pairs

FA = "pvr_tdpl_fa_1"
FA_NETLIST = ROOT / "cells" / FA / f"{FA}.spice"
FA_PORTS = ["A", "A_N", "B", "B_N", "CI", "CI_N", "EVAL", "DISCHARGE", "S", "S_N", "CO", "CO_N", "VDD", "VSS"]
FA_OUTPUTS = ["s", "s_n", "co", "co_n"]

# the dual-rail gates, whose output pairs the benches take by name
GATE_MODELS = sorted(path for path in ROOT.glob("cells/*/*.v")
                     if re.fullmatch(r"pvr_(tdpl|sabl)_[a-z0-9]+_\d+", path.stem))


def test_three_input_values():
    values = energy.input_values(["A", "B", "CI"])
    assert len(values) == 65 and energy.cycle_count(3) == 64
    codes = [4 * value["A"] + 2 * value["B"] + value["CI"] for value in values]
    assert codes == energy.linear_sequence(8)
    transitions = {(first, second) for first, second in pairwise(codes)}
    assert len(transitions) == 64


@pytest.mark.parametrize("model", GATE_MODELS, ids=lambda path: path.stem)
def test_output_pairs_are_the_model_s_outputs(model):
    ports = protocol.read_ports(model.with_suffix(".spice"), model.stem)
    bench = energy.cell_bench(model.stem, ports)
    directions = lef.directions(model)
    outputs = {port for port, kind in directions.items() if kind == "OUTPUT"}
    inputs = {port for port, kind in directions.items() if kind == "INPUT"}
    assert set(bench.outputs) == outputs
    assert {rail for name in bench.inputs for rail in (name, name + "_N")} == inputs - set(bench.style.pins)
    assert sorted(bench.pairs) == sorted(protocol.cell_functions(model.stem))


def test_the_adder_is_among_the_gates():
    assert FA in [model.stem for model in GATE_MODELS]


def fa_deck(**options):
    bench = energy.cell_bench(FA, FA_PORTS, **options)
    return bench, energy.signoff_deck(bench, f"pivotrail energy-deck {FA} --out x.sp")


def test_fa_bench():
    assert protocol.read_ports(FA_NETLIST, FA) == FA_PORTS
    bench, text = fa_deck()
    assert bench.inputs == ["A", "B", "CI"] and bench.pairs == ("S", "CO")
    assert bench.outputs == ("S", "S_N", "CO", "CO_N")
    assert bench.style is protocol.TDPL and bench.cycles == 64
    assert text.splitlines()[0] == f"* {FA} energy per data cycle, de Bruijn sequence of A, B and CI"
    assert re.search(r"^\.tran 2e-12 2\.6e-07 0 2e-12$", text, re.M)
    assert re.search(r"^\.control\n(.*\n)*?set num_threads=1\n(.*\n)*?\.endc", text, re.M)
    for copy in COPIES:
        nodes = re.search(rf"^X{copy} (.*) {FA}$", text, re.M).group(1).split()
        assert nodes == ["a", "a_n", "b", "b_n", "ci", "ci_n", "eval", "discharge",
                         *(f"{copy}_{pin}" for pin in FA_OUTPUTS), f"{copy}_vdd", "0"]


def test_fa_deck_measures_both_pairs():
    bench, text = fa_deck()
    for copy in COPIES:
        charges = re.findall(rf"^\.measure tran q_{copy}_(\d+) integ ", text, re.M)
        assert [int(cycle) for cycle in charges] == list(range(1, 65))
        for pin in FA_OUTPUTS:
            node = f"{copy}_{pin}"
            levels = re.findall(rf"^\.measure tran lvl_{node}_(\d+) find v\({node}\) at=(\S+)$", text, re.M)
            peaks = re.findall(rf"^\.measure tran peak_{node}_(\d+) max v\({node}\) from=(\S+) to=(\S+)$",
                               text, re.M)
            assert [int(cycle) for cycle, _ in levels] == list(range(1, 65))
            assert [int(cycle) for cycle, *_ in peaks] == list(range(1, 65))
            for (cycle, at), (_, start, end) in zip(levels, peaks):
                evaluate = bench.evaluate(int(cycle))
                assert float(at) == pytest.approx(evaluate[1])
                assert (float(start), float(end)) == pytest.approx(evaluate)
    assert len(re.findall(r"^\.measure tran ", text, re.M)) == 3 * 64 * (1 + 2 * 4)
    columns = re.search(r"^wrdata energy\.dat (.*)$", text, re.M).group(1).split()
    assert columns[:3] == ["i(vequal)", "i(vy_heavy)", "i(vy_n_heavy)"]
    assert columns[-12:] == [f"v({copy}_{pin})" for copy in COPIES for pin in FA_OUTPUTS]


def test_fa_deck_loads_and_note():
    _, text = fa_deck()
    loads = dict(re.findall(r"^C\S+ (\S+) 0 (\S+)$", text, re.M))
    heavy = {"y_heavy": ("s", "co"), "y_n_heavy": ("s_n", "co_n")}
    assert loads == {f"{copy}_{pin}": "12.6f" if pin in heavy.get(copy, ()) else "2.6f"
                     for copy in COPIES for pin in FA_OUTPUTS}
    note = " ".join(line[2:] for line in text.splitlines()[3:14] if line.startswith("* "))
    assert "Copy y_heavy has a heavy true rail in every output pair (S and CO)" in note
    assert "copy y_n_heavy a heavy complement rail in every pair (S_N and CO_N)" in note


def test_fa_deck_reads_back():
    bench, text = fa_deck(step=1.8e-9)
    read = energy.read_deck_bench(text)
    assert read.subckt == FA and read.pairs == ("S", "CO") and read.cycles == 64
    assert read.step == pytest.approx(1.8e-9, rel=1e-6, abs=0) and read.values == bench.values
    assert [copy.loads for copy in read.copies] == [copy.loads for copy in bench.copies]


@pytest.mark.parametrize("change, match", [
    (("Cy_n_heavy_co_n y_n_heavy_co_n 0 12.6f", "Cy_n_heavy_co_n y_n_heavy_co_n 0 2.6f"),
     "copy y_n_heavy has loads"),
    (("Cy_heavy_co y_heavy_co 0 12.6f", "Cy_heavy_co y_heavy_co 0 2.6f"), "copy y_heavy has loads"),
    (("Cequal_co_n equal_co_n 0 2.6f\n", ""), "no load capacitor on equal_co_n"),
])
def test_fa_deck_with_a_wrong_copy(change, match):
    _, text = fa_deck()
    assert change[0] in text
    with pytest.raises(EnergyError, match=match):
        energy.read_deck_bench(text.replace(*change))


def fa_expected():
    bench = energy.cell_bench(FA, FA_PORTS)
    return protocol.expected_values(FA, bench.values[1:], bench.pairs)


@pytest.fixture(scope="module")
def fa_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fa")
    write_run(folder, cell=FA, ports=FA_PORTS)
    return folder


def fa_copy(fa_folder, folder):
    shutil.copytree(fa_folder, folder, dirs_exist_ok=True)
    return folder


def set_measure(folder, name, value):
    log = folder / "run.log"
    text = log.read_text()
    assert re.search(rf"(?m)^{name} = ", text)
    log.write_text(re.sub(rf"(?m)^{name} = \S+", f"{name} = {value!r}", text))


def test_fa_run(fa_folder):
    run = analyse(fa_folder)
    assert run.bench.pairs == ("S", "CO")
    assert [len(copy.energies) for copy in run.copies] == [64] * 3
    figures = run.figures()
    assert figures["eval_errors"] == 0
    for name in ("delay_ps", "delay_s_ps", "delay_co_ps"):
        assert figures[name] == pytest.approx(100, abs=0.01)


def test_fa_expected_cycles():
    # after the warm-up cycle (000) the sequence runs 000, 001, 000, 010, 000, 011, ...
    bench = energy.cell_bench(FA, FA_PORTS)
    expected = fa_expected()
    for cycle, value in enumerate(bench.values[1:]):
        code = f"{value['A']}{value['B']}{value['CI']}"
        if code == "011":
            assert expected[cycle] == (0, 1)
        elif code == "100":
            assert expected[cycle] == (1, 0)


def fa_pin(cycle, pair, correct):
    """The correct or the other rail of a pair (S or CO) in a measured cycle."""
    bit = fa_expected()[cycle - 1][("S", "CO").index(pair)]
    return pair.lower() if bit == correct else pair.lower() + "_n"


@pytest.mark.parametrize("pair", ["S", "CO"])
@pytest.mark.parametrize("offset, errors", [(-1e-6, 1), (1e-6, 0)])
def test_fa_correct_rail_at_bound(fa_folder, tmp_path, pair, offset, errors):
    fa_copy(fa_folder, tmp_path)
    set_measure(tmp_path, f"lvl_equal_{fa_pin(5, pair, 1)}_5", 0.9 * VDD + offset)
    run = analyse(tmp_path)
    assert run.copies[0].flags == [cycle == 5 and bool(errors) for cycle in range(1, 65)]
    assert run.figures()["eval_errors"] == errors


@pytest.mark.parametrize("pair", ["S", "CO"])
@pytest.mark.parametrize("offset, errors", [(1e-6, 1), (-1e-6, 0)])
def test_fa_false_rail_at_bound(fa_folder, tmp_path, pair, offset, errors):
    fa_copy(fa_folder, tmp_path)
    pin = fa_pin(40, pair, 0)
    set_measure(tmp_path, f"lvl_y_heavy_{pin}_40", 0.1 * VDD + offset)
    set_measure(tmp_path, f"peak_y_heavy_{pin}_40", 0.1 * VDD + offset)
    run = analyse(tmp_path)
    assert [sum(copy.flags) for copy in run.copies] == [0, errors, 0]
    assert run.figures()["eval_errors"] == errors


@pytest.mark.parametrize("first, second", [("S", "CO"), ("CO", "S")])
def test_fa_either_pair_fails_its_cycle(fa_folder, tmp_path, first, second):
    # one pair's correct rail falls short in cycle 3, the other's false rail pulses in cycle 64
    fa_copy(fa_folder, tmp_path)
    set_measure(tmp_path, f"lvl_equal_{fa_pin(3, first, 1)}_3", 0.9 * VDD - 1e-6)
    set_measure(tmp_path, f"peak_equal_{fa_pin(64, second, 0)}_64", 0.1 * VDD)
    run = analyse(tmp_path)
    assert run.copies[0].flags == [cycle in (3, 64) for cycle in range(1, 65)]
    assert run.figures()["eval_errors"] == 2


@pytest.mark.parametrize("slow, fast", [("S", "CO"), ("CO", "S")])
def test_fa_delay_takes_the_worse_pair(tmp_path, slow, fast):
    # The slow pair takes 180 ps in cycle 10, where the fast one takes 120 ps. In cycle 40 the
    # fast pair has its own worst of 150 ps.
    order = ("S", "CO")
    delays = [(100e-12, 100e-12)] * 64
    delays[9] = tuple(180e-12 if pair == slow else 120e-12 for pair in order)
    delays[39] = tuple(150e-12 if pair == fast else 110e-12 for pair in order)
    write_run(tmp_path, delays={"equal": delays}, cell=FA, ports=FA_PORTS)
    run = analyse(tmp_path)
    assert run.copies[0].delays[9] == pytest.approx(180e-12, abs=1e-15)
    assert run.copies[0].delays[39] == pytest.approx(150e-12, abs=1e-15)
    figures = run.figures()
    assert figures["delay_ps"] == pytest.approx(180, abs=0.01)
    assert figures[f"delay_{slow.lower()}_ps"] == pytest.approx(180, abs=0.01)
    assert figures[f"delay_{fast.lower()}_ps"] == pytest.approx(150, abs=0.01)
    assert figures["eval_errors"] == 0


@pytest.mark.parametrize("late, other", [("S", "CO"), ("CO", "S")])
def test_fa_late_pair_is_an_eval_error(tmp_path, late, other):
    delays = [(100e-12, 100e-12)] * 64
    delays[20] = tuple(None if pair == late else 130e-12 for pair in ("S", "CO"))
    write_run(tmp_path, delays={"y_n_heavy": delays}, cell=FA, ports=FA_PORTS)
    run = analyse(tmp_path)
    assert [sum(copy.flags) for copy in run.copies] == [0, 0, 1]
    assert run.copies[2].flags[20] and run.copies[2].delays[20] == pytest.approx(130e-12, abs=1e-15)
    assert run.figures()["eval_errors"] == 1


@pytest.mark.parametrize("name", ["lvl_equal_co_n_5", "peak_y_heavy_s_64", "q_y_n_heavy_33"])
def test_fa_garbled_log(fa_folder, tmp_path, name):
    fa_copy(fa_folder, tmp_path)
    log = tmp_path / "run.log"
    text = log.read_text()
    assert re.search(rf"(?m)^{name} = ", text)
    log.write_text(re.sub(rf"(?m)^{name} = (\S+)", rf"{name} = \1V", text))
    with pytest.raises(protocol.ProtocolError, match=f"unparsed measurement line: {name}"):
        analyse(tmp_path)


def test_fa_missing_pair_measure(fa_folder, tmp_path):
    fa_copy(fa_folder, tmp_path)
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^lvl_y_heavy_co_n_12 = .*\n", "", log.read_text()))
    with pytest.raises(protocol.ProtocolError, match="missing measurements: lvl_y_heavy_co_n_12$"):
        analyse(tmp_path)


def test_fa_post_prints_pair_delays(fa_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(fa_folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert energy.main(["post"]) == 0
    printed = list(dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()))
    assert printed[printed.index("delay_ps"):][:3] == ["delay_ps", "delay_s_ps", "delay_co_ps"]
    assert "delay_y_heavy_ps" in printed and "delay_y_heavy_s_ps" not in printed


FA_STEPS = ["--step", "1", "--evaluate-step", "1.8"]


def test_committed_fa_deck_is_current(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "energy_tdpl_fa.sp"
    energy.deck_main([FA, "--out", str(out), *FA_STEPS])
    committed = (BENCHES / "energy_tdpl_fa.sp").read_text().splitlines()
    assert committed[2:] == out.read_text().splitlines()[2:]
    command = f"pivotrail energy-deck {FA} --out benches/energy_tdpl_fa.sp {' '.join(FA_STEPS)}"
    assert committed[1] == f"* Generated by `{command}`, do not edit by hand."
    read = energy.read_deck_bench("\n".join(committed))
    assert (read.step, read.evaluate_step) == pytest.approx((1e-9, 1.8e-9), rel=1e-6, abs=0)


# a longer evaluate step

def test_evaluate_step_windows():
    bench = energy.cell_bench(FA, FA_PORTS, step=1e-9, evaluate_step=1.8e-9)
    assert bench.lengths == pytest.approx((1e-9, 1.8e-9, 1e-9, 1e-9), rel=1e-6, abs=0)
    assert bench.tstop == pytest.approx(65 * 4.8e-9, rel=1e-6, abs=0)
    assert bench.window(3) == pytest.approx((14.4e-9, 19.2e-9), rel=1e-6, abs=0)
    assert bench.evaluate(3) == pytest.approx((15.4e-9, 17.2e-9), rel=1e-6, abs=0)
    plain = energy.cell_bench(FA, FA_PORTS, step=1e-9)
    assert plain.evaluate(3) == pytest.approx((13e-9, 14e-9), rel=1e-6, abs=0) and plain.tstop == pytest.approx(65 * 4e-9, rel=1e-6, abs=0)


def test_evaluate_step_moves_the_controls():
    bench, text = fa_deck(step=1e-9, evaluate_step=1.8e-9)
    source = re.search(r"^Veval eval 0 PWL\((.*?)\)$", text, re.M | re.S).group(1)
    eval_times = [float(word) for word in source.replace("\n+", " ").split()[::2]]
    # EVAL rises at the start of cycle 1's evaluate and falls at the start of its release
    assert 5.8e-9 in [pytest.approx(time) for time in eval_times]
    assert 8.6e-9 in [pytest.approx(time) for time in eval_times]
    assert protocol.step_start(5, 1e-9, (1e-9, 1.8e-9, 1e-9, 1e-9)) == pytest.approx(5.8e-9, rel=1e-6, abs=0)
    assert protocol.step_start(5, 1e-9) == pytest.approx(5e-9, rel=1e-6, abs=0)


def test_evaluate_step_reads_back():
    _, text = fa_deck(step=1e-9, evaluate_step=1.8e-9)
    read = energy.read_deck_bench(text)
    assert (read.step, read.evaluate_step) == pytest.approx((1e-9, 1.8e-9), rel=1e-6, abs=0)
    assert energy.read_deck_bench(fa_deck(step=1e-9)[1]).evaluate_step is None


def test_evaluate_window_that_does_not_fit_fails():
    _, text = fa_deck(step=1e-9, evaluate_step=1.8e-9)
    garbled = text.replace("peak_equal_s_1 max v(equal_s) from=5.8e-09 to=7.6e-09",
                           "peak_equal_s_1 max v(equal_s) from=5.8e-09 to=8.6e-09")
    assert garbled != text
    with pytest.raises(EnergyError, match="does not fit"):
        energy.read_deck_bench(garbled)


# ngspice stopped at 482 ns with a 2 ps maximum step, once the time axis passed 2**-21 s, until
# the deck set its own minbreak

@pytest.mark.parametrize("step, tmax, minbreak", [(1e-9, 2e-12, "1e-16"), (2e-9, 2e-12, "1e-16"),
                                                  (4e-9, 1e-12, "5e-17")])
def test_deck_sets_minbreak_from_the_maximum_step(step, tmax, minbreak):
    text = energy.signoff_deck(energy.cell_bench(FA, FA_PORTS, step=step, tmax=tmax), "test")
    assert re.search(rf"^\.options minbreak={minbreak}\n\.tran ", text, re.M)
