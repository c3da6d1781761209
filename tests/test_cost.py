"""Process draws, the brute-force draw count, the confirming subset, the threshold test of a search, the
fitted main effect and the cost comparison on a fake search."""
import argparse
import json

import numpy as np
import pytest

from nequa import cost, doe, experiment, kit, params, qcrit, surface
from nequa.cli import _surface_names
from nequa.cli import main as nequa

CELL = "INVx1_ASAP7_75t_R"


# PROCESS DRAWS

def test_process_draws_are_truncated_fixed_and_of_sigma_one_third():
    draws = doe.process_draws(2000, doe.MC_SEED)
    assert draws.shape == (2000, 4)
    assert np.all(np.abs(draws) <= 1.0)
    # truncation at 3 sigma takes 1.4 % off the variance
    assert np.std(draws) == pytest.approx(1 / 3, rel=0.04)
    assert np.array_equal(draws, doe.process_draws(2000, doe.MC_SEED))
    assert not np.array_equal(draws[:10], doe.process_draws(10, doe.BRUTE_FORCE_SEED))


def test_process_draws_need_one_draw():
    with pytest.raises(ValueError):
        doe.process_draws(0, doe.MC_SEED)


def test_nominal_points_put_supply_and_load_at_nominal():
    points = cost.nominal_points(np.array([[0.1, -0.2, 0.3, -0.4]]), "tt")
    assert points[0, :4].tolist() == [0.1, -0.2, 0.3, -0.4]
    assert params.vdd_v(points[0], "tt") == pytest.approx(kit.CORNERS["tt"]["vdd"])
    # (2.88 - 3.24) / 2.52
    assert points[0, 5] == pytest.approx(-1 / 7)


# DRAW COUNT AND SUBSET

def test_brute_force_draws_by_hand():
    # 1.96^2 * 0.25 * 0.75 / 0.05^2 = 288.1
    assert cost.brute_force_draws() == 289
    assert cost.brute_force_draws(0.5, 0.05) == 385


@pytest.mark.parametrize("fraction,half_width", [(0.0, 0.05), (1.0, 0.05), (0.25, 0.0), (1.01, 0.05)])
def test_brute_force_draws_out_of_range_fails(fraction, half_width):
    with pytest.raises(ValueError):
        cost.brute_force_draws(fraction, half_width)


@pytest.mark.parametrize("predicted", [[5.0, 1.0, 4.0, 2.0, 3.0], [1.0, 5.0, 2.0, 4.0, 3.0]])
def test_confirming_subset_takes_every_second_in_predicted_order(predicted):
    chosen = cost.confirming_subset(np.array(predicted))
    assert sorted(np.array(predicted)[chosen].tolist()) == [1.0, 3.0, 5.0]


@pytest.mark.parametrize("ratio, met", [(0.1999, True), (0.2, True), (0.2001, False)])
def test_cost_goal(ratio, met):
    assert cost.goal_met(ratio) is met


# THRESHOLD TEST

class Oracle:
    def __init__(self, qcrit_fc):
        self.qcrit_fc, self.runs = qcrit_fc, 0

    def __call__(self, q_fc):
        self.runs += 1
        return q_fc >= self.qcrit_fc


@pytest.mark.parametrize("threshold,flips,runs", [(2.01, True, 0), (2.0, True, 0), (1.9, False, 0),
                                                  (1.95, True, 1), (1.93, False, 1)])
def test_flips_at_runs_only_inside_the_bracket(threshold, flips, runs):
    oracle = Oracle(1.94)
    assert experiment.flips_at(oracle, 1.9, 2.0, threshold) is flips
    assert oracle.runs == runs


def test_flips_at_an_undecided_run_fails():
    def broken(q_fc):
        raise qcrit.Unrecovered("node not back at its rail")
    with pytest.raises(qcrit.SearchFailure, match="threshold"):
        experiment.flips_at(broken, 1.9, 2.0, 1.95)


# FITTED MAIN EFFECT

def test_main_effect_by_hand():
    record = {"terms": ["1", "x4", "x4^2", "x4*x5", "x6"], "coef_fc": [3.9, -0.28, 0.05, 0.1, 1.2]}
    # Q(+1) - Q(-1) = 2 * -0.28; the square and the interaction vanish with the others at 0
    assert experiment.main_effect(record, "x4") == pytest.approx(-0.56)
    assert experiment.main_effect(record, "x6") == pytest.approx(2.4)
    assert experiment.main_effect(record, "x1") == 0.0
    with pytest.raises(experiment.ExperimentError, match="x7"):
        experiment.main_effect(record, "x7")


# SURFACE NAMES

@pytest.mark.parametrize("names,cells,said", [
    (f"{CELL}:n,{CELL}:n", None, "repeats"), (f"{CELL}:q", None, "CELL:n"), (None, None, "either"),
    (f"{CELL}:n", CELL, "either"), ("", None, "empty")])
def test_bad_surface_names_fail(names, cells, said):
    with pytest.raises(SystemExit, match=said):
        _surface_names(argparse.Namespace(names=names, cells=cells, strikes="n,p"))


def test_surface_names_cross_cells_and_strikes():
    pairs = _surface_names(argparse.Namespace(names=None, cells=CELL, strikes="n,p"))
    assert pairs == [(CELL, "n"), (CELL, "p")]
    assert _surface_names(argparse.Namespace(names=f"{CELL}:p", cells=None, strikes="n,p")) == [(CELL, "p")]


# COST ON A FAKE SEARCH

TRUE = {"1": 3.9, "x1": -0.09, "x4": -0.28, "x5": 0.68, "x6": 1.28, "x6^2": 0.05}


def fake_run(target, x, deviations, predicted_fc, folder, netlist, cache=None, rel_tol=qcrit.REL_TOL,
             threshold_fc=None, search=True):
    terms = list(TRUE)
    q = float(surface.predict(terms, [TRUE[t] for t in terms], np.asarray(x))[0])
    if deviations is not None:
        q += float(np.sum(deviations))
    out = {"x": list(map(float, x)), "vdd_v": params.vdd_v(x, "tt"), "load_ff": params.load_ff(x),
           "predicted_start_fc": predicted_fc, "ngspice_cpu_s": 0.1, "failure": None, "supply_a": 2e-10}
    if search:
        out.update(transients=12 if predicted_fc is None else 8, lo_fc=q - 0.002, hi_fc=q + 0.002, qcrit_fc=q,
                   bracket="estimate" if predicted_fc is None else "predicted")
    else:
        out.update(transients=1, bracket="threshold only")
    if threshold_fc is not None:
        out["below_threshold"] = q <= threshold_fc
    return out


@pytest.fixture
def qcrit_out(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "write_netlist", lambda cell, folder: folder / "R" / f"{cell}.sp")
    monkeypatch.setattr(experiment, "run_point", fake_run)
    folder = tmp_path / "qcrit" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{CELL}.json").write_text(
        '{"states": [{"state": "s0", "when": "!A", "strike": "n", "loads_ff": [0.72, 2.88, 11.52], '
        '"qcrit_c": [2.5e-15, 3.7e-15, 7.6e-15]}]}')
    return tmp_path


def test_cost_counts_every_search_and_forms_the_ratio(qcrit_out, tmp_path):
    res = cost.compare(qcrit_out, CELL, "n", tmp_path / "cost", 2, "nequa cost (test)", lambda line: None)
    assert res["brute_force"]["searches"] == 289 and res["brute_force"]["transients"] == 289 * 12
    assert res["confirming"]["searches"] == 100 and res["confirming"]["transients"] == 100 * 8
    assert res["surface_runs"]["searches"] == 137 + 30 + 32 + 1
    assert res["method_transients"] == res["surface_runs"]["transients"] + 800
    assert res["ratio"] == pytest.approx(res["method_transients"] / (289 * 12))
    assert res["brute_force_one_transient"]["transients"] == 289
    assert res["ratio_one_transient"] == pytest.approx(res["method_transients"] / 289)
    assert res["brute_force_one_transient"]["below"] == res["brute_force"]["below"]
    assert res["goal_met"] is False
    # the fake is the surface, so all three fractions sit near 25 %
    assert res["predicted_fraction_200"] == pytest.approx(0.25, abs=0.01)
    assert res["confirming"]["fraction"] == pytest.approx(0.25, abs=0.02)
    assert res["brute_force"]["fraction"] == pytest.approx(0.25, abs=0.08)


def test_cost_with_a_failed_search_fails(qcrit_out, tmp_path, monkeypatch):
    def failing(*args, **kw):
        out = fake_run(*args, **kw)
        if args[3] is None and kw.get("threshold_fc") is not None:
            out["failure"] = "no flip up to 64 fC"
        return out
    monkeypatch.setattr(experiment, "run_point", failing)
    with pytest.raises(cost.CostError, match="brute-force"):
        cost.compare(qcrit_out, CELL, "n", tmp_path / "cost", 2, "nequa cost (test)", lambda line: None)


def test_cost_with_brute_forces_that_disagree_fails(qcrit_out, tmp_path, monkeypatch):
    def disagreeing(*args, **kw):
        out = fake_run(*args, **kw)
        if not kw.get("search", True) and np.allclose(args[1], cost.nominal_points(
                doe.process_draws(cost.brute_force_draws(), doe.BRUTE_FORCE_SEED), "tt")[7]):
            out["below_threshold"] = not out["below_threshold"]
        return out
    monkeypatch.setattr(experiment, "run_point", disagreeing)
    with pytest.raises(cost.CostError, match="draw 7: a strike of T decides otherwise"):
        cost.compare(qcrit_out, CELL, "n", tmp_path / "cost", 2, "nequa cost (test)", lambda line: None)


def test_cost_without_use_case_1_results_fails(tmp_path):
    with pytest.raises(experiment.ExperimentError, match="no readable"):
        cost.compare(tmp_path, CELL, "n", tmp_path / "cost", 1, "nequa cost (test)", lambda line: None)


# DIRECT MAIN EFFECT ON A FAKE SEARCH

def test_direct_main_effect_on_the_fake(qcrit_out, tmp_path):
    summary = experiment.build(experiment.targets_of(qcrit_out, [(CELL, "n")], "tt", 2.0, 20.0), tmp_path / "s",
                               2, None, "test", lambda line: None)
    path = tmp_path / "s" / "surface" / CELL / "s0_n.json"
    assert summary["left_out"] == []
    res = experiment.direct_main_effect(path, "x4", tmp_path / "runs", "test")
    assert res["direct_fc"] == pytest.approx(-0.56)
    # the fit sees the non-critical draws: 0.028 fC a run, so 2 * beta4 has a standard error of about 0.007 fC
    assert res["fit_fc"] == pytest.approx(-0.56, abs=0.021)
    assert res["agrees"] and [d["x"][3] for d in res["direct"]] == [-1.0, 1.0]


# ONE STRIKE OF THE THRESHOLD ON NGSPICE

def test_one_strike_of_the_threshold_decides_as_the_search(tmp_path):
    """INVx1_R n-strike at the centre: a search to 0.1 %, then single strikes 1 % above and below its value."""
    target = experiment.Target(CELL, "tt", "s0", "!A", "n", "Y", 2.0, 20.0)
    netlist = kit.write_netlist(CELL, tmp_path / "netlists")
    found = experiment.run_point(target, np.zeros(6), None, None, tmp_path / "s", netlist, rel_tol=0.001)
    assert found["failure"] is None
    for factor, below in ((1.01, True), (0.99, False)):
        res = experiment.run_point(target, np.zeros(6), None, None, tmp_path / f"f{factor}", netlist,
                                   threshold_fc=factor * found["qcrit_fc"], search=False)
        assert res["failure"] is None and res["below_threshold"] is below
        assert res["transients"] == 1 and "qcrit_fc" not in res


def test_a_run_without_search_needs_a_threshold(tmp_path):
    target = experiment.Target(CELL, "tt", "s0", "!A", "n", "Y", 2.0, 20.0)
    netlist = kit.write_netlist(CELL, tmp_path / "netlists")
    with pytest.raises(ValueError, match="needs a threshold"):
        experiment.run_point(target, np.zeros(6), None, None, tmp_path / "s", netlist, search=False)


# MAIN-EFFECT GATE OF NEQUA MAIN-EFFECT

def _surface_with_x4_effect(folder, fit_fc: float):
    record = {"cell": CELL, "corner": "tt", "state": "s0", "when": "!A", "strike": "n", "pin": "Y",
              "tau_rise_ps": 2.0, "tau_fall_ps": 20.0, "terms": ["1", "x4"], "coef_fc": [3.9, fit_fc / 2],
              "r2": 0.999, "r2_press": 0.998, "anova": {}, "worst_unseen": {}, "worst_corner": {}, "accepted": True,
              "runs": [], "fresh": [], "corners": []}
    path = folder / "surface" / CELL / "s0_n.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("factor, code", [(1.11, 1), (0.89, 1), (1.09, 0), (0.91, 0)])
def test_main_effect_gate_at_ten_percent(tmp_path, monkeypatch, capsys, factor, code):
    """Fitted effect -0.56 fC against direct searches whose difference is -0.56 / FACTOR fC."""
    direct_fc = -0.56 / factor

    def searched(target, x, deviations, predicted_fc, folder, netlist, cache=None, rel_tol=None):
        q = 3.9 + 0.5 * direct_fc * x[3]
        return {"x": list(map(float, x)), "qcrit_fc": q, "lo_fc": q - 0.002, "hi_fc": q + 0.002, "transients": 9,
                "ngspice_cpu_s": 0.1, "failure": None}
    monkeypatch.setattr(kit, "write_netlist", lambda cell, folder: folder / f"{cell}.sp")
    monkeypatch.setattr(experiment, "run_point", searched)
    path = _surface_with_x4_effect(tmp_path, -0.56)
    assert nequa(["main-effect", str(path), "--input", "x4"]) == code
    said = capsys.readouterr().out
    assert f"ratio {factor:.3f}" in said and ("OUTSIDE 10 %" in said) == bool(code)
    written = json.loads((tmp_path / "surface" / "main_effect.json").read_text())
    assert written["ratio"] == pytest.approx(factor) and written["agrees"] is (code == 0)
