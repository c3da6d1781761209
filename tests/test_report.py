"""nequa.report: the summary figures of reports/qcrit.md against hand calculations on a made-up result."""
import json

import pytest

from nequa import report


def _state(name, strike, q_fc, failure=None):
    return {"state": name, "strike": strike, "qcrit_c": [q * 1e-15 for q in q_fc], "loads_ff": [0.72, 2.88, 11.52],
            "failure": failure}


RESULT = {"cell": "NAND2xp5_ASAP7_75t_R", "corner": "tt", "failures": [],
          "states": [_state("s00", "n", [3.0, 4.5, 8.5]), _state("s01", "n", [2.0, 3.1, 6.7]),
                     _state("s11", "p", [2.1, 3.2, 7.0])]}


def test_least_state_and_ranges():
    row = report.summary(RESULT)
    assert (row["least_state"], row["least_strike"]) == ("s01", "n")
    assert row["least_fc"] == pytest.approx([2.0, 3.1, 6.7])
    assert row["n"] == pytest.approx((2.0, 8.5)) and row["p"] == pytest.approx((2.1, 7.0))
    assert (row["confirmed"], row["listed"]) == (3, 0)


def test_least_state_in_both_orders():
    swapped = dict(RESULT, states=list(reversed(RESULT["states"])))
    assert report.summary(swapped)["least_state"] == "s01"


def test_slope_by_hand():
    # Least squares through (0.72, 2.0), (2.88, 3.1), (11.52, 6.7): x mean 5.04, y mean 3.9333;
    # Sxy = (-4.32)(-1.9333) + (-2.16)(-0.8333) + (6.48)(2.7667) = 8.352 + 1.8 + 17.928 = 28.08
    # Sxx = 18.6624 + 4.6656 + 41.9904 = 65.3184; slope = 0.42990 fC per fF
    assert report.slope_fc_per_ff([0.72, 2.88, 11.52], [2.0, 3.1, 6.7]) == pytest.approx(0.42990, rel=1e-4)


def test_failed_states_are_counted_not_summarised():
    res = dict(RESULT, states=RESULT["states"][:2] + [_state("s11", "p", [], failure="no flip up to 64 fC")])
    row = report.summary(res)
    assert (row["confirmed"], row["listed"]) == (2, 1) and row["p"] is None


def test_missing_run_record_fails(tmp_path):
    (tmp_path / "qcrit" / "tt").mkdir(parents=True)
    (tmp_path / "qcrit" / "tt" / "x.json").write_text(json.dumps(RESULT))
    with pytest.raises(report.ReportError, match="run.json"):
        report.load_results(tmp_path)


def test_no_results_fails(tmp_path):
    (tmp_path / "qcrit").mkdir()
    (tmp_path / "qcrit" / "run.json").write_text("{}")
    with pytest.raises(report.ReportError, match="no results"):
        report.load_results(tmp_path)
