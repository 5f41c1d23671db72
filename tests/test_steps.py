"""Tests of the step-length report."""

from pivotrail.simulation import steps

FIGURES = {"ned_pct": 1.2345, "e_mean_fj": 44.025, "eval_errors": 0}


def found(cells, lengths, corners, failed=None):
    return {(cell, step, corner): ("ngspice stopped" if (cell, step, corner) == failed else FIGURES)
            for cell in cells for step in lengths for corner in corners}


def test_report_gives_each_step_in_order():
    text, failures = steps.report(found(["pvr_tdpl_inv_1"], (1.0, 4.0), ("mos_tt",)),
                                  ["pvr_tdpl_inv_1"], (1.0, 4.0), ("mos_tt",), "pivotrail steps", 20.0)
    assert failures == []
    assert "| cell | NED at 1 ns (%) | NED at 4 ns (%) | mean at 1 ns (fJ) | mean at 4 ns (fJ) |" in text
    assert "| pvr_tdpl_inv_1 | 1.234 | 1.234 | 44.02 | 44.02 | 0 |" in text
    assert "ngspice CPU of all 2 runs: 20 s." in text


def test_failed_run_is_listed_and_not_a_figure():
    failed = ("pvr_tdpl_and2_1", 4.0, "mos_ss")
    text, failures = steps.report(found(["pvr_tdpl_and2_1"], (1.0, 4.0), ("mos_tt", "mos_ss"), failed),
                                  ["pvr_tdpl_and2_1"], (1.0, 4.0), ("mos_tt", "mos_ss"), "pivotrail steps", 20.0)
    assert failures == ["pvr_tdpl_and2_1 at 4 ns, mos_ss: ngspice stopped"]
    assert "| pvr_tdpl_and2_1 | 1.234 | failed | 44.02 | failed | 0 |" in text
    assert "## Runs that did not finish" in text


def test_evaluation_errors_add_up_over_the_steps():
    results = {("pvr_tdpl_xor2_1", step, "mos_tt"): FIGURES | {"eval_errors": errors}
               for step, errors in ((1.0, 0), (2.0, 3))}
    text, _ = steps.report(results, ["pvr_tdpl_xor2_1"], (1.0, 2.0), ("mos_tt",), "pivotrail steps", 20.0)
    assert text.count("| 3 |") == 1


def test_missing_netlist_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(steps, "BUILD", tmp_path)
    results = steps.study(["pvr_tdpl_inv_1"], (1.0,), ("mos_tt",), 1, tmp_path / "runs")
    assert "no extracted netlist" in results[("pvr_tdpl_inv_1", 1.0, "mos_tt")]
