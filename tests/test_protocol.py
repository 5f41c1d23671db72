"""Tests of the three-phase protocol testbench."""

import re
from pathlib import Path

import pytest

from pivotrail.simulation.protocol import (
    SABL,
    TDPL,
    ProtocolError,
    eval_errors,
    eval_flags,
    expected_values,
    parse_log,
    rail_steps,
    read_ports,
    run_deck,
    simulate,
    write_deck,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
AND2 = ROOT / "cells" / "pvr_tdpl_and2_1" / "pvr_tdpl_and2_1.spice"
ALL_VALUES = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
VDD = 1.2


def good_levels(expected, vdd=VDD):
    return [(vdd, 0.0) if bit else (0.0, vdd) for bit in expected]


# eval_errors on hand-written levels

def test_clean_cycles_have_no_errors():
    assert eval_errors(good_levels([0, 0, 0, 1]), [0, 0, 0, 1], VDD) == 0


@pytest.mark.parametrize("bit", [0, 1])
def test_high_rail_threshold(bit):
    high = 0.9 * VDD
    pair = (high, 0.0) if bit else (0.0, high)
    assert eval_errors([pair], [bit], VDD) == 1

    high = 0.9 * VDD + 1e-6
    pair = (high, 0.0) if bit else (0.0, high)
    assert eval_errors([pair], [bit], VDD) == 0


@pytest.mark.parametrize("bit", [0, 1])
def test_low_rail_threshold(bit):
    low = 0.1 * VDD
    pair = (VDD, low) if bit else (low, VDD)
    assert eval_errors([pair], [bit], VDD) == 1

    low = 0.1 * VDD - 1e-6
    pair = (VDD, low) if bit else (low, VDD)
    assert eval_errors([pair], [bit], VDD) == 0


def test_both_rails_high_is_an_error():
    assert eval_errors([(VDD, VDD)], [1], VDD) == 1


@pytest.mark.parametrize("bad", [0, 3])
def test_bad_cycle_found_first_or_last(bad):
    expected = [0, 0, 0, 1]
    levels = good_levels(expected)
    levels[bad] = (0.6, 0.6)
    assert eval_flags(levels, expected, VDD) == [index == bad for index in range(4)]
    assert eval_errors(levels, expected, VDD) == 1


@pytest.mark.parametrize("levels, expected", [
    ([], []),
    (good_levels([0, 1]), [0, 1, 1]),
    (good_levels([0, 1, 1]), [0, 1]),
    ([(0.0, VDD), None], [0, 1]),
    ([(0.0, VDD), (VDD,)], [0, 1]),
    ([(0.0, VDD), (VDD, None)], [0, 1]),
    ([(0.0, VDD), ("1.2O", 0.0)], [0, 1]),
    ([(0.0, VDD), (float("nan"), 0.0)], [0, 1]),
    ([(0.0, VDD), (VDD, 0.0)], [0, 2]),
])
def test_bad_input_raises(levels, expected):
    with pytest.raises(ProtocolError):
        eval_errors(levels, expected, VDD)


def test_expected_and2():
    assert expected_values("pvr_tdpl_and2_1", ALL_VALUES) == [0, 0, 0, 1]
    with pytest.raises(ProtocolError):
        expected_values("pvr_tdpl_mux9_1", ALL_VALUES)


def test_expected_inv_and_sabl():
    assert expected_values("pvr_tdpl_inv_1", [{"A": 0}, {"A": 1}]) == [1, 0]
    assert expected_values("pvr_sabl_inv_1", [{"A": 0}, {"A": 1}]) == [1, 0]
    assert expected_values("pvr_sabl_and2_1", ALL_VALUES) == [0, 0, 0, 1]
    assert expected_values("pvr_sabl_xor2_1", ALL_VALUES) == [0, 1, 1, 0]
    for name in ("pvr_sabl_mux9_1", "pvr_cml_and2_1"):
        with pytest.raises(ProtocolError):
            expected_values(name, ALL_VALUES)


def test_rail_steps_per_style():
    values = [{"A": 1}, {"A": 0}]
    assert rail_steps(values, "A") == ([0, 1, 1, 1, 0, 0, 1, 1], [0, 0, 1, 1, 0, 1, 1, 1])
    assert rail_steps(values, "A", SABL) == ([0, 1, 0, 0], [0, 0, 0, 1])
    assert SABL.clock == "CLK" and SABL.steps == 2 and TDPL.steps == 4


# deck writer

def pwl_sources(text):
    sources = {}
    for match in re.finditer(r"^V(\S+) \S+ 0 PWL\(([^)]*)\)", text, re.MULTILINE):
        numbers = [float(word) for word in match.group(2).split()]
        sources[match.group(1).upper()] = list(zip(numbers[::2], numbers[1::2]))
    return sources


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def test_read_ports(tmp_path):
    assert read_ports(AND2, "pvr_tdpl_and2_1") == [
        "A", "A_N", "B", "B_N", "EVAL", "DISCHARGE", "Y", "Y_N", "VDD", "VSS"]

    netlist = tmp_path / "split.spice"
    netlist.write_text(".SUBCKT cell A A_N\n+ Y Y_N VDD VSS\n.ENDS\n")
    assert read_ports(netlist, "cell") == ["A", "A_N", "Y", "Y_N", "VDD", "VSS"]
    with pytest.raises(ProtocolError):
        read_ports(netlist, "other")


def test_deck_follows_protocol(tmp_path):
    step = 1e-9
    deck = write_deck(tmp_path, AND2, "pvr_tdpl_and2_1", ALL_VALUES, step=step,
                      edge=50e-12, corner="mos_ss")
    text = deck.path.read_text()

    assert re.search(r"^\.control\n(.*\n)*?set num_threads=1\n(.*\n)*?\.endc", text,
                     re.MULTILINE)
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert re.search(r"^\.tran \S+ 2e-08 0 2e-12$", text, re.MULTILINE)
    assert re.search(r"^Xdut a a_n b b_n eval discharge y y_n vdd 0 pvr_tdpl_and2_1$", text,
                     re.MULTILINE)
    assert deck.vdd == 1.08 and deck.temp == 125

    sources = pwl_sources(text)
    assert sorted(sources) == ["A", "A_N", "B", "B_N", "DISCHARGE", "EVAL"]

    # warm-up cycle, then one cycle per value
    cycles = [ALL_VALUES[0]] + ALL_VALUES
    for cycle, value in enumerate(cycles):
        for index, name in enumerate(("charge", "evaluate", "discharge", "release")):
            middle = (4 * cycle + index + 0.5) * step
            level = {rail: level_at(points, middle) / deck.vdd
                     for rail, points in sources.items()}

            assert level["EVAL"] == (name in ("evaluate", "discharge"))
            assert level["DISCHARGE"] == (name in ("discharge", "release"))
            for rail in ("A", "B"):
                if name == "charge":
                    assert level[rail] == level[rail + "_N"] == 0
                elif name == "evaluate":
                    assert level[rail] == value[rail]
                    assert level[rail + "_N"] == 1 - value[rail]
                else:
                    assert level[rail] == level[rail + "_N"] == 1

    # levels are taken where DISCHARGE starts to rise
    times = [float(time) for time in re.findall(r"^\.measure tran lvl_y_\d+ .* at=(\S+)$",
                                                 text, re.MULTILINE)]
    assert times == pytest.approx([(4 * cycle + 2) * step for cycle in range(1, 5)])
    for time in times:
        assert level_at(sources["DISCHARGE"], time) == 0
        assert level_at(sources["DISCHARGE"], time + 1e-12) > 0


def test_deck_rejects_unknown_ports(tmp_path):
    with pytest.raises(ProtocolError):
        write_deck(tmp_path, AND2, "pvr_tdpl_and2_1", [{"A": 1, "C": 0}])
    with pytest.raises(ProtocolError):
        write_deck(tmp_path, AND2, "pvr_tdpl_and2_1", [{"A": 1, "B": 2}])
    with pytest.raises(ProtocolError):
        write_deck(tmp_path, AND2, "pvr_tdpl_and2_1", [])


# ngspice output

@pytest.fixture
def and2_deck(tmp_path):
    return write_deck(tmp_path, AND2, "pvr_tdpl_and2_1", ALL_VALUES)


def test_log_parsed(and2_deck):
    levels = parse_log((CASES / "protocol-good.txt").read_text(), and2_deck)
    assert levels[0] == (5.904276e-08, 1.2)
    assert levels[3] == (1.2, 5.923449e-08)
    assert eval_errors(levels, [0, 0, 0, 1], and2_deck.vdd) == 0


def test_log_missing_measurement(and2_deck):
    text = (CASES / "protocol-good.txt").read_text()
    with pytest.raises(ProtocolError, match="missing"):
        parse_log(text.replace("lvl_y_n_4", "lvl_y_n_9"), and2_deck)
    with pytest.raises(ProtocolError, match="tend"):
        parse_log(text.replace("tend", "tbegin"), and2_deck)


@pytest.mark.parametrize("case", ["protocol-garbled.txt", "protocol-interrupted.txt"])
def test_log_failure(and2_deck, case):
    with pytest.raises(ProtocolError):
        parse_log((CASES / case).read_text(), and2_deck)


def test_log_stopped_early(and2_deck):
    text = (CASES / "protocol-good.txt").read_text()
    with pytest.raises(ProtocolError, match="stopped"):
        parse_log(text.replace("tend = 2.000000e-08", "tend = 1.900000e-08"), and2_deck)


# ngspice runs

def test_missing_kit_fails(and2_deck, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ProtocolError):
        run_deck(and2_deck)


def test_missing_ngspice_fails(and2_deck, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ProtocolError):
        run_deck(and2_deck)


def test_failed_run_raises(tmp_path):
    with pytest.raises(ProtocolError):
        simulate(tmp_path, CASES / "protocol-bad-model.spice", "pvr_tdpl_and2_1", ALL_VALUES)


def test_point_limit_stops_run(tmp_path):
    with pytest.raises(ProtocolError):
        simulate(tmp_path, AND2, "pvr_tdpl_and2_1", ALL_VALUES, max_points=500)


@pytest.mark.slow
def test_and2_schematic_tt(tmp_path):
    deck, levels = simulate(tmp_path, AND2, "pvr_tdpl_and2_1", ALL_VALUES, step=1e-9,
                            load_ff=5.0, corner="mos_tt")
    assert (tmp_path / ".spiceinit").is_file()
    assert len(levels) == 4
    assert eval_errors(levels, [0, 0, 0, 1], deck.vdd) == 0


# false-rail pulses during evaluate

@pytest.mark.parametrize("bit", [0, 1])
def test_false_rail_peak_threshold(bit):
    levels = good_levels([bit])
    at_limit = (0.1 * VDD, 0.0) if not bit else (0.0, 0.1 * VDD)
    assert eval_errors(levels, [bit], VDD, [at_limit]) == 1
    below = (0.1 * VDD - 1e-6, 0.0) if not bit else (0.0, 0.1 * VDD - 1e-6)
    assert eval_errors(levels, [bit], VDD, [below]) == 0


def test_correct_rail_peak_is_no_error():
    assert eval_errors(good_levels([1]), [1], VDD, [(VDD, 0.0)]) == 0


@pytest.mark.parametrize("where", [0, 3])
def test_pulse_found_in_first_and_last_cycle(where):
    expected = [0, 0, 0, 1]
    peaks = [(VDD, 0.0) if bit else (0.0, VDD) for bit in expected]
    peaks[where] = (0.5, 0.5)
    flags = eval_flags(good_levels(expected), expected, VDD, peaks)
    assert flags == [n == where for n in range(4)]


def test_peak_count_must_match():
    with pytest.raises(ProtocolError, match="peak pairs"):
        eval_errors(good_levels([0, 1]), [0, 1], VDD, [(0.0, 0.0)])


def test_deck_measures_peaks_and_delays_late_inputs(tmp_path):
    deck = write_deck(tmp_path, AND2, "pvr_tdpl_and2_1", ALL_VALUES, input_delay=300e-12, input_edge=200e-12)
    text = deck.path.read_text()
    assert len(re.findall(r"^\.measure tran peak_\w+ max v\(", text, re.M)) == 2 * len(ALL_VALUES)
    # the warm-up cycle's A_N rises 300 ps into evaluate and takes 200 ps
    source = next(line for line in text.splitlines() if line.startswith("Va_n "))
    assert "1.3e-09 0 1.5e-09 1.2" in source
    with pytest.raises(ProtocolError, match="late input"):
        write_deck(tmp_path, AND2, "pvr_tdpl_and2_1", ALL_VALUES, input_delay=900e-12, input_edge=200e-12)


# the full adder's two output pairs

FA = "pvr_tdpl_fa_1"


def fa_value(code):
    a, b, ci = (int(digit) for digit in code)
    return {"A": a, "B": b, "CI": ci}


def fa_levels(bits, low=0.0):
    """S, S_N, CO and CO_N of a cycle whose correct rails are high and whose other rails are at `low`."""
    return tuple(level for bit in bits for level in ((VDD, low) if bit else (low, VDD)))


@pytest.mark.parametrize("code, sum_bit, carry", [
    ("011", 0, 1),
    ("100", 1, 0),
    ("000", 0, 0),
    ("111", 1, 1),
    ("110", 0, 1),
    ("001", 1, 0),
])
def test_expected_fa(code, sum_bit, carry):
    assert expected_values(FA, [fa_value(code)]) == [(sum_bit, carry)]
    assert expected_values(FA, [fa_value(code)], ("CO", "S")) == [(carry, sum_bit)]


def test_fa_adds():
    codes = [f"{code:03b}" for code in range(8)]
    for code, (sum_bit, carry) in zip(codes, expected_values(FA, [fa_value(code) for code in codes])):
        assert 2 * carry + sum_bit == sum(int(digit) for digit in code)


def test_expected_pairs_must_be_the_cell_s():
    with pytest.raises(ProtocolError, match="output pairs S, CO, not S, Y"):
        expected_values(FA, [fa_value("011")], ("S", "Y"))
    with pytest.raises(ProtocolError, match="output pairs Y, not S"):
        expected_values("pvr_tdpl_and2_1", ALL_VALUES, ("S",))
    assert expected_values("pvr_tdpl_and2_1", ALL_VALUES, ("Y",)) == [(0,), (0,), (0,), (1,)]


# pair index (0 for S, 1 for CO) and the expected (S, CO) of the cycle
PAIR_CASES = [(pair, bits) for pair in (0, 1) for bits in ((0, 1), (1, 0), (1, 1), (0, 0))]


@pytest.mark.parametrize("pair, bits", PAIR_CASES)
def test_fa_correct_rail_at_bound(pair, bits):
    correct = 2 * pair + (0 if bits[pair] else 1)
    levels = list(fa_levels(bits))
    levels[correct] = 0.9 * VDD - 1e-6
    assert eval_flags([tuple(levels)], [bits], VDD) == [True]
    levels[correct] = 0.9 * VDD + 1e-6
    assert eval_flags([tuple(levels)], [bits], VDD) == [False]


@pytest.mark.parametrize("pair, bits", PAIR_CASES)
def test_fa_false_rail_at_bound(pair, bits):
    other = 2 * pair + (1 if bits[pair] else 0)
    levels = list(fa_levels(bits))
    peaks = list(fa_levels(bits, 0.003))
    levels[other] = peaks[other] = 0.1 * VDD + 1e-6
    assert eval_flags([tuple(levels)], [bits], VDD, [tuple(peaks)]) == [True]
    assert eval_flags([tuple(levels)], [bits], VDD) == [True]
    levels[other] = peaks[other] = 0.1 * VDD - 1e-6
    assert eval_flags([tuple(levels)], [bits], VDD, [tuple(peaks)]) == [False]


@pytest.mark.parametrize("pair", [0, 1])
def test_fa_false_pulse_at_bound(pair):
    # the false rail ends low, but rose to 0.1 VDD in evaluate
    bits = (1, 0)
    other = 2 * pair + (1 if bits[pair] else 0)
    peaks = list(fa_levels(bits, 0.003))
    peaks[other] = 0.1 * VDD
    assert eval_flags([fa_levels(bits)], [bits], VDD, [tuple(peaks)]) == [True]
    peaks[other] = 0.1 * VDD - 1e-6
    assert eval_flags([fa_levels(bits)], [bits], VDD, [tuple(peaks)]) == [False]


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_fa_either_pair_fails_its_cycle(first, second):
    # cycle 2 fails on one pair only and cycle 4 on the other only
    expected = [(0, 1), (1, 0), (1, 1), (0, 0), (1, 0)]
    levels = [list(fa_levels(bits)) for bits in expected]
    levels[1][2 * first + (0 if expected[1][first] else 1)] = 0.9 * VDD - 1e-6
    levels[3][2 * second + (1 if expected[3][second] else 0)] = 0.1 * VDD + 1e-6
    flags = eval_flags([tuple(found) for found in levels], expected, VDD)
    assert flags == [False, True, False, True, False]
    assert eval_errors([tuple(found) for found in levels], expected, VDD) == 2


@pytest.mark.parametrize("levels, expected, peaks", [
    ([(VDD, 0.0)], [(1, 0)], None),
    ([fa_levels((1, 0))], [1], None),
    ([fa_levels((1, 0))], [(1, 2)], None),
    ([fa_levels((1, 0))], [()], None),
    ([fa_levels((1, 0))], [None], None),
    ([fa_levels((1, 0))[:3] + ("1.2O",)], [(1, 0)], None),
    ([fa_levels((1, 0))], [(1, 0)], [(0.0, 0.0)]),
    ([fa_levels((1, 0))], [(1, 0)], [(0.0, 0.0, 0.0, None)]),
])
def test_fa_bad_input_raises(levels, expected, peaks):
    with pytest.raises(ProtocolError):
        eval_flags(levels, expected, VDD, peaks)
