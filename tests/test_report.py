"""nequa.reports.qcrit: the summary figures of reports/qcrit.md against hand calculations on a made-up result."""
import json

import pytest

from nequa.reports import ReportError
from nequa.reports import qcrit as qcrit_report


def _state(name, strike, q_fc, failure=None):
    return {"state": name, "strike": strike, "qcrit_c": [q * 1e-15 for q in q_fc], "loads_ff": [0.72, 2.88, 11.52],
            "failure": failure}


RESULT = {"cell": "NAND2xp5_ASAP7_75t_R", "corner": "tt", "failures": [],
          "states": [_state("s00", "n", [3.0, 4.5, 8.5]), _state("s01", "n", [2.0, 3.1, 6.7]),
                     _state("s11", "p", [2.1, 3.2, 7.0])]}


def test_least_state_and_ranges():
    row = qcrit_report.summary(RESULT)
    assert (row["least_state"], row["least_strike"]) == ("s01", "n")
    assert row["least_fc"] == pytest.approx([2.0, 3.1, 6.7])
    assert row["n"] == pytest.approx((2.0, 8.5)) and row["p"] == pytest.approx((2.1, 7.0))
    assert (row["confirmed"], row["listed"]) == (3, 0)


def test_least_state_in_both_orders():
    swapped = dict(RESULT, states=list(reversed(RESULT["states"])))
    assert qcrit_report.summary(swapped)["least_state"] == "s01"


def test_slope_by_hand():
    # Least squares through (0.72, 2.0), (2.88, 3.1), (11.52, 6.7): x mean 5.04, y mean 3.9333;
    # Sxy = (-4.32)(-1.9333) + (-2.16)(-0.8333) + (6.48)(2.7667) = 8.352 + 1.8 + 17.928 = 28.08
    # Sxx = 18.6624 + 4.6656 + 41.9904 = 65.3184; slope = 0.42990 fC per fF
    assert qcrit_report.slope_fc_per_ff([0.72, 2.88, 11.52], [2.0, 3.1, 6.7]) == pytest.approx(0.42990, rel=1e-4)


def test_failed_states_are_counted_not_summarised():
    res = dict(RESULT, states=RESULT["states"][:2] + [_state("s11", "p", [], failure="no flip up to 64 fC")])
    row = qcrit_report.summary(res)
    assert (row["confirmed"], row["listed"]) == (2, 1) and row["p"] is None


def test_missing_run_record_fails(tmp_path):
    (tmp_path / "qcrit" / "tt").mkdir(parents=True)
    (tmp_path / "qcrit" / "tt" / "x.json").write_text(json.dumps(RESULT))
    with pytest.raises(ReportError, match="run.json"):
        qcrit_report.load_results(tmp_path)


def test_no_results_fails(tmp_path):
    (tmp_path / "qcrit").mkdir()
    (tmp_path / "qcrit" / "run.json").write_text("{}")
    with pytest.raises(ReportError, match="no results"):
        qcrit_report.load_results(tmp_path)


RUN = {"command": "nequa qcrit --cells NAND2xp5_ASAP7_75t_R", "commit": "f645831", "jobs": 2, "wall_s": 12.5,
       "states": 3, "strike_transients": 60, "failures": 0}


def _folder(tmp_path, run=RUN, result=RESULT):
    root = tmp_path / "qcrit"
    (root / "tt").mkdir(parents=True)
    run_file, result_file = root / "run.json", root / "tt" / "NAND2xp5_ASAP7_75t_R.json"
    run_file.write_text(run if isinstance(run, str) else json.dumps(run))
    result_file.write_text(result if isinstance(result, str) else json.dumps(result))
    return run_file, result_file


def test_whole_folder_is_written(tmp_path):
    _folder(tmp_path)
    text = qcrit_report.write_markdown(tmp_path, tmp_path / "qcrit.md", "pytest").read_text()
    assert "| NAND2xp5_ASAP7_75t_R | tt | 2.000, 3.100, 6.700 | s01 | n | 0.430 |" in text


@pytest.mark.parametrize("run", ['{"command": "nequa qcrit", "commit":', "[1, 2]",
                                 json.dumps({k: v for k, v in RUN.items() if k != "wall_s"}),
                                 json.dumps(dict(RUN, wall_s="long"))],
                         ids=["not-json", "not-an-object", "no-wall-time", "wall-time-text"])
def test_garbled_run_record_is_named(tmp_path, run):
    run_file, _ = _folder(tmp_path, run=run)
    for reader in (qcrit_report.load_results,
                   lambda out: qcrit_report.write_markdown(out, tmp_path / "qcrit.md", "pytest")):
        with pytest.raises(ReportError) as info:
            reader(tmp_path)
        assert str(run_file) in str(info.value)
    assert not (tmp_path / "qcrit.md").exists()


def _without(mapping, key):
    return {k: v for k, v in mapping.items() if k != key}


@pytest.mark.parametrize("result", [
    '{"cell": "NAND2xp5_ASAP7_75t_R", "states": [',
    json.dumps(_without(RESULT, "failures")),
    json.dumps(dict(RESULT, cell="NOR9xp33_ASAP7_75t_R")),
    json.dumps(dict(RESULT, corner="xx")),
    json.dumps(dict(RESULT, states=[_without(RESULT["states"][0], "strike")])),
    json.dumps(dict(RESULT, states=[_without(RESULT["states"][0], "failure")])),
    json.dumps(dict(RESULT, states=[dict(RESULT["states"][0], qcrit_c=[])])),
    json.dumps(dict(RESULT, states=[dict(RESULT["states"][0], qcrit_c=["2e-15", 3e-15, 4e-15])])),
], ids=["not-json", "no-failures", "unknown-cell", "unknown-corner", "state-no-strike", "state-no-failure",
        "no-qcrit", "qcrit-text"])
def test_garbled_cell_result_is_named(tmp_path, result):
    _, result_file = _folder(tmp_path, result=result)
    for reader in (qcrit_report.load_results,
                   lambda out: qcrit_report.write_markdown(out, tmp_path / "qcrit.md", "pytest")):
        with pytest.raises(ReportError) as info:
            reader(tmp_path)
        assert str(result_file) in str(info.value)
