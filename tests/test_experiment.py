"""The designed experiment of a surface (nequa.experiment): stages, acceptance and files on a fake search, then
ngspice at tt on INVx1_ASAP7_75t_R: centre replicates with different non-critical draws, and the hand check of
the fitted load slope against two direct searches."""
import json
import os

import numpy as np
import pytest

from nequa import doe, experiment, kit, params, qcrit, surface
from nequa.reports import ReportError
from nequa.reports import surface as surface_report
from nequa.cli import main as nequa

CELL = "INVx1_ASAP7_75t_R"
TARGET = experiment.Target(CELL, "tt", "s0", "!A", "n", "Y", 2.0, 20.0)

# A quadratic Qcrit in fC, near INVx1's n-strike surface
TRUE = {"1": 3.9, "x1": -0.09, "x4": -0.28, "x5": 0.68, "x6": 1.28, "x6^2": 0.05, "x5*x6": 0.12}


def true_fc(x) -> float:
    x = np.asarray(x, dtype=float)
    terms = list(TRUE)
    return float(surface.predict(terms, [TRUE[t] for t in terms], x)[0])


def fake_run(fresh_bias_fc=0.0, fail_index=None, searched=None, design_offset=None):
    """run_point stand-in: the true quadratic plus the sum of the non-critical draws in fC (0.028 fC sigma), a bias
    on the points at nominal; SEARCHED {corner: fC} sets the value of a searched corner, DESIGN_OFFSET
    {corner: fC} moves the design run at that corner."""
    def run(target, x, deviations, predicted_fc, folder, netlist, cache=None, rel_tol=qcrit.REL_TOL):
        q = true_fc(x)
        key = tuple(float(v) for v in x)
        if deviations is not None:
            q += float(np.sum(deviations))
        elif searched and key in searched:
            q = searched[key]
        else:
            q += fresh_bias_fc
        q += (design_offset or {}).get(key, 0.0)
        out = {"x": list(map(float, x)), "vdd_v": params.vdd_v(x, target.corner), "load_ff": params.load_ff(x),
               "predicted_start_fc": predicted_fc, "transients": 7, "ngspice_cpu_s": 0.1, "failure": None,
               "supply_a": 2e-10,
               "lo_fc": q - 0.01, "hi_fc": q + 0.01, "qcrit_fc": q, "bracket": "predicted", "rel_tol": rel_tol}
        if fail_index is not None and deviations is not None and np.allclose(x, doe.design(6)[fail_index]):
            out["failure"] = "no flip up to 64 fC"
        return out
    return run


@pytest.fixture
def fake(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "write_netlist", lambda cell, folder: folder / "R" / f"{cell}.sp")

    def build(**kw):
        monkeypatch.setattr(experiment, "run_point", fake_run(**kw))
        return experiment.build([TARGET], tmp_path, 2, None, "nequa surface (test)", lambda line: None)
    return build


def test_fake_quadratic_is_recovered_and_written(fake, tmp_path):
    summary = fake()
    path = tmp_path / "surface" / CELL / "s0_n.json"
    assert path.is_file() and not (tmp_path / "surface" / CELL / "s0_n.rejected.json").exists()
    record = experiment.read_surface(path)
    coef = dict(zip(record["terms"], record["coef_fc"]))
    for term, value in TRUE.items():
        assert coef[term] == pytest.approx(value, abs=0.02)   # about 4 standard errors
    assert record["accepted"] and record["worst_unseen"]["ratio"] < 1 and record["worst_corner"]["ratio"] < 1
    assert len(record["runs"]) == 137 and len(record["fresh"]) == 30 and len(record["corners"]) == 64
    judged = [c["judged_by"] for c in record["corners"]]
    assert judged.count("leave-one-out") == 32 and judged.count("search") == 32
    assert record["transients"] == (137 + 30 + 32 + 1) * 7
    assert summary["left_out"] == []
    assert (tmp_path / "surface" / "left_out.txt").read_text() == ""


def test_stage_predictions(fake, tmp_path):
    fake()
    record = json.loads((tmp_path / "surface" / CELL / "s0_n.json").read_text())
    runs = record["runs"]
    assert runs[100]["predicted_start_fc"] is None
    centre = runs[100]
    for run in runs[:experiment.PREDICTOR_RUNS]:
        scaled = centre["qcrit_fc"] * (run["load_ff"] + 1) * run["vdd_v"] / ((centre["load_ff"] + 1) * centre["vdd_v"])
        assert run["predicted_start_fc"] == pytest.approx(scaled)
    # from stage 3 on, the quadratic of the first 31 runs
    first = list(range(experiment.PREDICTOR_RUNS)) + [100]
    terms = surface.quadratic_terms(6)
    early = surface.fit(np.array([runs[i]["x"] for i in first]), np.array([runs[i]["qcrit_fc"] for i in first]), terms)
    later = runs[experiment.PREDICTOR_RUNS:100] + runs[101:] + record["fresh"]
    for r in later:
        assert r["predicted_start_fc"] == pytest.approx(float(surface.predict(terms, early.coef, r["x"])[0]))
    assert record["search"]["predictor_after_stage_2"] == "quadratic of the first 31 runs"


def test_biased_fresh_points_reject_the_surface(fake, tmp_path):
    accepted = tmp_path / "surface" / CELL / "s0_n.json"
    fake()
    assert accepted.is_file()
    # 0.3 fC at Qcrit 2.3 to 5.9 fC is 5 to 13 %: worse than 5 % on the low points
    summary = fake(fresh_bias_fc=0.3)
    assert not accepted.exists()
    rejected = tmp_path / "surface" / CELL / "s0_n.rejected.json"
    assert json.loads(rejected.read_text())["accepted"] is False
    line = (tmp_path / "surface" / "left_out.txt").read_text()
    assert line.startswith(f"{CELL}/s0_n (!A, n-strike): worst fresh-point error -0.3")
    assert summary["left_out"][0]["surface"] == f"{CELL}/s0_n"
    with pytest.raises(experiment.ExperimentError, match="rejected surface is not read"):
        experiment.read_surface(rejected)


def test_a_failed_run_leaves_the_surface_out(fake, tmp_path):
    summary = fake(fail_index=3)
    assert not list((tmp_path / "surface" / CELL).glob("*.json"))
    assert "no flip up to 64 fC" in summary["left_out"][0]["reason"]
    assert "no flip up to 64 fC" in (tmp_path / "surface" / "left_out.txt").read_text()


def test_a_surface_left_out_on_a_rebuild_leaves_no_earlier_file(fake, tmp_path):
    fake()
    assert (tmp_path / "surface" / CELL / "s0_n.json").is_file()
    fake(fail_index=3)
    assert not list((tmp_path / "surface" / CELL).glob("*.json"))


def test_files_of_another_state_of_the_strike_are_removed(fake, tmp_path):
    folder = tmp_path / "surface" / CELL
    folder.mkdir(parents=True)
    for name in ("s5_n.json", "s5_n.rejected.json", "s1_p.json"):
        (folder / name).write_text("{}")
    fake()
    assert sorted(p.name for p in folder.iterdir()) == ["s0_n.json", "s1_p.json"]


WEAK = (1.0, -1.0, 1.0, 1.0, -1.0, -1.0)


def _corner(record, judged_by):
    """Index and entry of the first corner judged by JUDGED_BY."""
    return next((i, c) for i, c in enumerate(record["corners"]) if c["judged_by"] == judged_by)


@pytest.mark.parametrize("ratio, written", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("side", [+1, -1])
def test_searched_corner_at_the_bound(fake, tmp_path, ratio, written, side):
    """A searched corner set to RATIO of the bound from the surface's prediction, the simulated value below
    (+1, optimistic) or above (-1) it; the design, and so the fit, is the same in both builds."""
    fake()
    first = json.loads((tmp_path / "surface" / CELL / "s0_n.json").read_text())
    index, corner = _corner(first, "search")
    predicted = corner["predicted_fc"]
    simulated = predicted / (1 + side * 0.05 * ratio)
    summary = fake(searched={tuple(corner["x"]): simulated})
    path = tmp_path / "surface" / CELL / ("s0_n.json" if written else "s0_n.rejected.json")
    record = json.loads(path.read_text())
    assert record["corners"][index]["predicted_fc"] == pytest.approx(predicted, rel=1e-9)
    assert record["worst_corner"]["index"] == index
    assert record["worst_corner"]["ratio"] == pytest.approx(ratio, rel=1e-9)
    assert record["accepted"] is written
    listed = (tmp_path / "surface" / "left_out.txt").read_text()
    if written:
        assert summary["left_out"] == [] and listed == ""
    else:
        assert f"worst corner error {predicted - simulated:+.4f} fC at {simulated:.4f} fC" in listed
        assert f"{ratio:.2f} of the bound (search)" in listed
        assert summary["left_out"][0]["surface"] == f"{CELL}/s0_n"


def test_fitted_corner_is_judged_by_its_leave_one_out_error(fake, tmp_path):
    """The design run at the weak corner moved down until its leave-one-out error is 1.3 times the bound, while
    its fitted residual stays within it: the surface is left out."""
    fake()
    first = json.loads((tmp_path / "surface" / CELL / "s0_n.json").read_text())
    index = [tuple(c["x"]) for c in first["corners"]].index(WEAK)
    corner = first["corners"][index]
    assert corner["judged_by"] == "leave-one-out" and 0.2 < corner["leverage"] < 0.8
    y, loo = corner["simulated_fc"], corner["simulated_fc"] - corner["predicted_fc"]
    delta = -(0.065 * y + loo) / 1.065
    summary = fake(design_offset={WEAK: delta})
    record = json.loads((tmp_path / "surface" / CELL / "s0_n.rejected.json").read_text())
    moved = record["corners"][index]
    assert moved["simulated_fc"] == pytest.approx(y + delta, rel=1e-9)
    assert moved["ratio"] == pytest.approx(1.3, rel=1e-6)
    residual = moved["simulated_fc"] - moved["fitted_fc"]
    assert abs(residual) < 0.05 * moved["simulated_fc"]
    # the leave-one-out error by hand: the same fit without that run
    run = moved["design_run"]
    x = np.array([r["x"] for r in record["runs"]])
    q = np.array([r["qcrit_fc"] for r in record["runs"]])
    keep = np.arange(len(x)) != run
    without = surface.fit(x[keep], q[keep], record["terms"])
    assert moved["predicted_fc"] == pytest.approx(float(surface.predict(record["terms"], without.coef, WEAK)[0]),
                                                  rel=1e-9)
    assert record["accepted"] is False and record["worst_corner"]["judged_by"] == "leave-one-out"
    assert "1.30 of the bound (leave-one-out)" in summary["left_out"][0]["reason"]


def test_plan_centres_the_non_critical_draws_in_each_group():
    first, second = experiment.Plan(TARGET), experiment.Plan(TARGET)
    runs = doe.DESIGN_RUNS + doe.CENTRE_RUNS
    assert np.array_equal(first.drawn, params.noncritical_draws(runs, doe.NONCRITICAL_SEED))
    used = np.array(first.deviations[:runs])
    assert np.array_equal(used, np.array(second.deviations[:runs]))
    assert np.abs(used[:doe.DESIGN_RUNS].mean(axis=0)).max() < 1e-12
    assert np.abs(used[doe.DESIGN_RUNS:].mean(axis=0)).max() < 1e-12
    assert all(d is None for d in first.deviations[runs:]) and len(first.deviations) == 137
    # the draws as seeded are not centred: the centre runs' n-model nbody mean is -0.70 %
    assert first.drawn[doe.DESIGN_RUNS:, 0, 1].mean() == pytest.approx(-0.006968616, abs=1e-8)


def test_record_gives_the_draw_means_and_the_centre_bias(fake, tmp_path):
    fake(fresh_bias_fc=0.039)
    record = json.loads((tmp_path / "surface" / CELL / "s0_n.json").read_text())
    noncritical = record["noncritical"]
    for group in ("hypercube", "centre"):
        assert len(noncritical["mean_used"][group]) == 8
        assert max(abs(v) for v in noncritical["mean_used"][group].values()) < 1e-12
    assert noncritical["mean_drawn"]["centre"]["n_nbody"] == pytest.approx(-0.006968616, abs=1e-8)
    assert noncritical["mean_drawn"]["hypercube"]["n_nbody"] == pytest.approx(0.002168285, abs=1e-8)
    check = record["centre_check"]
    assert check["x"] == [0.0] * 6 and check["rel_tol"] == 0.001 and check["noncritical"] == "nominal"
    # the direct search runs at 0.1 %, the design runs at 0.5 %
    assert check["rel_tol"] == experiment.DIRECT_REL_TOL
    assert {r["rel_tol"] for r in record["runs"] + record["fresh"]} == {qcrit.REL_TOL}
    # by hand: the centre is searched 0.039 fC (1 % of 3.9 fC) above the fitted intercept
    intercept = dict(zip(record["terms"], record["coef_fc"]))["1"]
    assert check["predicted_fc"] == pytest.approx(intercept, rel=1e-12)
    assert check["simulated_fc"] == pytest.approx(3.9 + 0.039, rel=1e-12)
    assert check["bias_pct"] == pytest.approx(100 * (intercept - 3.939) / 3.939, rel=1e-9)
    assert check["bias_pct"] < -0.5


def test_a_failed_centre_check_leaves_the_surface_out(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "write_netlist", lambda cell, folder: folder / "R" / f"{cell}.sp")
    good = fake_run()

    def run(target, x, deviations, *a, **kw):
        out = good(target, x, deviations, *a, **kw)
        if deviations is None and not np.any(x):
            out["failure"] = "ngspice error at the centre"
        return out
    monkeypatch.setattr(experiment, "run_point", run)
    summary = experiment.build([TARGET], tmp_path, 2, None, "nequa surface (test)", lambda line: None)
    assert not list((tmp_path / "surface" / CELL).glob("*.json"))
    assert "centre check 0: ngspice error at the centre" in summary["left_out"][0]["reason"]


def test_centre_checks_of_a_folder_equal_the_records_own(fake, tmp_path, monkeypatch):
    fake(fresh_bias_fc=0.02)
    record = json.loads((tmp_path / "surface" / CELL / "s0_n.json").read_text())
    res = experiment.centre_checks(tmp_path / "surface", tmp_path / "check", 2, "nequa centre-check (test)")
    (row,) = res["surfaces"]
    assert row["surface"] == f"{CELL}/s0_n" and res["rel_tol"] == 0.001
    assert row["bias_pct"] == pytest.approx(record["centre_check"]["bias_pct"], rel=1e-12)
    assert res["surfaces_built_by"] == {"command": "nequa surface (test)", "commit": record["commit"]}


def test_centre_checks_fail_on_a_failed_search_or_a_missing_build(fake, tmp_path, monkeypatch):
    with pytest.raises(experiment.ExperimentError, match="no written surface"):
        experiment.centre_checks(tmp_path / "surface", tmp_path / "check", 1, "test")
    fake()
    good = experiment.run_point
    monkeypatch.setattr(experiment, "run_point", lambda *a, **kw: dict(good(*a, **kw), failure="no flip up to 64 fC"))
    with pytest.raises(experiment.ExperimentError, match="1 centre searches failed; first .*no flip up to 64 fC"):
        experiment.centre_checks(tmp_path / "surface", tmp_path / "check", 1, "test")
    (tmp_path / "surface" / "run.json").write_text("{")
    with pytest.raises(experiment.ExperimentError, match="run.json: no readable command"):
        experiment.centre_checks(tmp_path / "surface", tmp_path / "check", 1, "test")


def test_progress_by_count(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "write_netlist", lambda cell, folder: folder / "R" / f"{cell}.sp")
    monkeypatch.setattr(experiment, "run_point", fake_run())
    lines = []
    experiment.build([TARGET], tmp_path, 2, None, "nequa surface (test)", lines.append)
    mine = [line for line in lines if line.startswith(f"{TARGET.name}: ") and "stage" not in line]
    assert mine == [f"{TARGET.name}: {n} of 200 runs done, 0 failed" for n in range(10, 201, 10)]
    batch = [line for line in lines if line.startswith("batch: ")]
    assert "batch: 0 of 1 surfaces done (0 stopped on a failed run), 131 of 200 runs done" in batch
    assert batch[-1] == "batch: 1 of 1 surfaces done (0 stopped on a failed run), 200 of 200 runs done"
    assert sum(line.startswith(f"{TARGET.name}: stage ") for line in lines) == 3


def test_progress_counts_a_stopped_surface_as_done(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "write_netlist", lambda cell, folder: folder / "R" / f"{cell}.sp")
    failing = fake_run(fail_index=3)
    monkeypatch.setattr(experiment, "run_point", lambda target, *a, **kw: (failing if target.strike == "p"
                                                                           else fake_run())(target, *a, **kw))
    lines = []
    other = experiment.Target(CELL, "tt", "s1", "A", "p", "Y", 2.0, 20.0)
    summary = experiment.build([TARGET, other], tmp_path, 2, None, "nequa surface (test)", lines.append)
    assert [e["surface"] for e in summary["left_out"]] == [other.name]
    # the p-strike surface stopped after its 31 runs of stages 1 and 2
    batch = [line for line in lines if line.startswith("batch: ")]
    assert batch[-1] == "batch: 2 of 2 surfaces done (1 stopped on a failed run), 231 of 400 runs done"
    assert f"{other.name}: 30 of 200 runs done, 1 failed" in lines


def test_choose_state_takes_the_least_at_2p88(tmp_path):
    path = tmp_path / "NAND2xp5_ASAP7_75t_R.json"
    states = [{"state": "s00", "when": "!A & !B", "strike": "n", "loads_ff": [0.72, 2.88], "qcrit_c": [1e-15, 5e-15]},
              {"state": "s01", "when": "!A & B", "strike": "n", "loads_ff": [0.72, 2.88], "qcrit_c": [2e-15, 4e-15]},
              {"state": "s11", "when": "A & B", "strike": "p", "loads_ff": [0.72, 2.88], "qcrit_c": [1e-15, 3e-15]}]
    path.write_text(json.dumps({"states": states}))
    assert experiment.choose_state(path, "NAND2xp5_ASAP7_75t_R", "tt", "n") == ("s01", "!A & B", ())
    path.write_text(json.dumps({"states": [states[1], states[0], states[2]]}))
    assert experiment.choose_state(path, "NAND2xp5_ASAP7_75t_R", "tt", "n") == ("s01", "!A & B", ())
    assert experiment.choose_state(path, "NAND2xp5_ASAP7_75t_R", "tt", "p") == ("s11", "A & B", ())


NAND2_S10_FAILED = [
    {"state": "s00", "when": "!A & !B", "strike": "n", "loads_ff": [0.72, 2.88], "qcrit_c": [3e-15, 5e-15]},
    {"state": "s01", "when": "!A & B", "strike": "n", "loads_ff": [0.72, 2.88], "qcrit_c": [2e-15, 4e-15]},
    {"state": "s10", "when": "A & !B", "strike": "n", "loads_ff": [0.72, 2.88], "qcrit_c": [1e-15],
     "failure": "2.88 fF: no flip up to 64 fC"},
    {"state": "s11", "when": "A & B", "failure": "DC level: no DC operating point in 4 attempts"},
]


def test_choose_state_names_the_failed_states_it_passed_over(tmp_path):
    path = tmp_path / "NAND2xp5_ASAP7_75t_R.json"
    path.write_text(json.dumps({"states": NAND2_S10_FAILED}))
    state, when, passed = experiment.choose_state(path, "NAND2xp5_ASAP7_75t_R", "tt", "n")
    assert (state, when) == ("s01", "!A & B")
    # s11 failed before its level, and so its strike, was known
    assert passed == ("s10 (A & !B): 2.88 fF: no flip up to 64 fC",
                      "s11 (A & B): DC level: no DC operating point in 4 attempts")
    with pytest.raises(experiment.ExperimentError, match="no p-strike state"):
        experiment.choose_state(path, "NAND2xp5_ASAP7_75t_R", "tt", "p")


def test_passed_over_states_reach_the_surface_record_and_the_report(tmp_path, monkeypatch, capsys):
    cell = "NAND2xp5_ASAP7_75t_R"
    (tmp_path / "qcrit" / "tt").mkdir(parents=True)
    (tmp_path / "qcrit" / "tt" / f"{cell}.json").write_text(json.dumps({"states": NAND2_S10_FAILED}))
    monkeypatch.setattr(kit, "write_netlist", lambda cell, folder: folder / "R" / f"{cell}.sp")
    monkeypatch.setattr(experiment, "run_point", fake_run())
    assert nequa(["surface", "--names", f"{cell}:n", "--out", str(tmp_path), "-j", "2", "--no-cache"]) == 0
    said = capsys.readouterr().out
    assert (f"PASSED OVER in the choice of the least-Qcrit state of {cell}/s01_n: s10 (A & !B): 2.88 fF: no flip "
            "up to 64 fC; s11 (A & B): DC level: no DC operating point in 4 attempts") in said
    record = experiment.read_surface(tmp_path / "surface" / cell / "s01_n.json")
    assert record["passed_over"] == ["s10 (A & !B): 2.88 fF: no flip up to 64 fC",
                                     "s11 (A & B): DC level: no DC operating point in 4 attempts"]
    text = surface_report.write_surface_markdown(tmp_path, tmp_path / "surface.md", "test").read_text()
    choice = text.split("## Choice of state\n", 1)[1].split("\n## ", 1)[0]
    assert (f"- {cell} n-strike, fitted for s01: passed over s10 (A & !B): 2.88 fF: no flip up to 64 fC; "
            "s11 (A & B): DC level: no DC operating point in 4 attempts") in choice


def test_report_says_when_no_state_was_passed_over(fake, tmp_path):
    fake()
    text = surface_report.write_surface_markdown(tmp_path, tmp_path / "surface.md", "test").read_text()
    assert "## Choice of state" in text and "No state was passed over." in text
    assert experiment.read_surface(tmp_path / "surface" / CELL / "s0_n.json")["passed_over"] == []


def test_choose_state_without_results_fails(tmp_path):
    with pytest.raises(experiment.ExperimentError, match="absent.json"):
        experiment.choose_state(tmp_path / "absent.json", CELL, "tt", "n")
    (tmp_path / "r.json").write_text('{"states": [{"state": "s0", "strike": "n", "loads_ff": [0.72], "qcrit_c": [1]}]}')
    with pytest.raises(experiment.ExperimentError, match="no Qcrit at 2.88 fF"):
        experiment.choose_state(tmp_path / "r.json", CELL, "tt", "n")
    with pytest.raises(experiment.ExperimentError, match="no p-strike state"):
        experiment.choose_state(tmp_path / "r.json", CELL, "tt", "p")


@pytest.mark.parametrize("edit,match", [
    (lambda r: r.pop("coef_fc"), "coef_fc"),
    (lambda r: r.update(coef_fc=r["coef_fc"][:-1]), "differ in length"),
    (lambda r: r.update(r2="high"), "r2"),
    (lambda r: r.update(accepted=False), "marked rejected"),
])
def test_garbled_surface_fails(fake, tmp_path, edit, match):
    fake()
    path = tmp_path / "surface" / CELL / "s0_n.json"
    record = json.loads(path.read_text())
    edit(record)
    path.write_text(json.dumps(record))
    with pytest.raises(experiment.ExperimentError, match=match):
        experiment.read_surface(path)
    path.write_text("{ not json")
    with pytest.raises(experiment.ExperimentError, match="unreadable surface"):
        experiment.read_surface(path)


def test_predict_normalised_and_physical(fake, tmp_path, capsys):
    fake()
    path = str(tmp_path / "surface" / CELL / "s0_n.json")
    assert nequa(["predict", path, "--x", "0,0,0,0,0,0"]) == 0
    centre = float(capsys.readouterr().out.split("qcrit_fc = ")[1])
    assert centre == pytest.approx(3.9, abs=0.01)
    assert nequa(["predict", path, "--physical", "load_ff=5.76,vdd_v=0.7"]) == 0
    high = float(capsys.readouterr().out.split("qcrit_fc = ")[1])
    assert high == pytest.approx(true_fc([0, 0, 0, 0, 0, 1]), abs=0.02)
    with pytest.raises(SystemExit, match="not inside"):
        nequa(["predict", path, "--physical", "load_ff=8"])


# NGSPICE AT TT

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return kit.write_netlist(CELL, tmp_path_factory.mktemp("netlists"))


def test_centre_replicates_with_other_draws_differ_even_through_the_cache(tmp_path, netlist):
    # Second review of the plan, F3: one centre point, two non-critical draws, one result cache
    draws = params.noncritical_draws(2, doe.NONCRITICAL_SEED)
    cache = tmp_path / "cache"
    a = experiment.run_point(TARGET, np.zeros(6), draws[0], 3.9, tmp_path / "w0", netlist, cache)
    b = experiment.run_point(TARGET, np.zeros(6), draws[1], 3.9, tmp_path / "w1", netlist, cache)
    again = experiment.run_point(TARGET, np.zeros(6), draws[0], 3.9, tmp_path / "w2", netlist, cache)
    assert a["failure"] is None and b["failure"] is None
    assert a["qcrit_fc"] != b["qcrit_fc"]
    # second review, F2: the fitted value is the bracket's midpoint, not its upper end
    assert a["qcrit_fc"] == pytest.approx((a["lo_fc"] + a["hi_fc"]) / 2, rel=1e-12)
    assert a["hi_fc"] - a["lo_fc"] <= 0.005 * a["hi_fc"]
    assert again["qcrit_fc"] == a["qcrit_fc"]
    assert a["transients"] > 0


def test_surface_load_slope_against_two_direct_searches(tmp_path, netlist):
    """The fitted x6 slope at the centre, beta_6, against (Q(5.76 fF) - Q(0.72 fF)) / 2 from two searches with
    the use-case-1 bracket at nominal cards; within 10 % it catches a factor of two or a swapped load."""
    summary = experiment.build([TARGET], tmp_path, min(8, len(os.sched_getaffinity(0))), None,
                               "nequa surface (test)", lambda line: None)
    assert summary["left_out"] == [], summary["left_out"]
    record = experiment.read_surface(tmp_path / "surface" / CELL / "s0_n.json")
    beta6 = dict(zip(record["terms"], record["coef_fc"]))["x6"]
    ends = [experiment.run_point(TARGET, np.array([0, 0, 0, 0, 0, s], float), None, None, tmp_path / f"d{s}",
                                 tmp_path / "netlists" / "R" / f"{CELL}.sp") for s in (-1, 1)]
    assert all(e["failure"] is None and e["bracket"] == "estimate" for e in ends)
    assert beta6 == pytest.approx((ends[1]["qcrit_fc"] - ends[0]["qcrit_fc"]) / 2, rel=0.10)
    centre = [r["qcrit_fc"] for r in record["runs"][doe.DESIGN_RUNS:]]
    assert len(set(centre)) > 1

    # second simulation of the centre check: the design runs' own search, opened at a predicted value, to the
    # same 0.1 % at nominal non-critical parameters
    check = record["centre_check"]
    assert check["bracket"] == "estimate" and check["hi_fc"] - check["lo_fc"] <= 0.001 * check["hi_fc"]
    design = experiment.run_point(TARGET, np.zeros(6), None, 1.01 * check["simulated_fc"], tmp_path / "centre",
                                  tmp_path / "netlists" / "R" / f"{CELL}.sp", rel_tol=experiment.DIRECT_REL_TOL)
    assert design["failure"] is None and design["bracket"] != "estimate"
    assert design["qcrit_fc"] == pytest.approx(check["simulated_fc"], rel=0.001)
    beta0 = dict(zip(record["terms"], record["coef_fc"]))["1"]
    assert check["bias_pct"] == pytest.approx(100 * (beta0 - check["simulated_fc"]) / check["simulated_fc"], rel=1e-9)
    assert abs(beta0 / design["qcrit_fc"] - 1) < 0.01


def test_surface_report_from_a_build(fake, tmp_path):
    from nequa.reports import surface as surface_report
    fake()
    target = surface_report.write_surface_markdown(tmp_path, tmp_path / "surface.md", "test", tmp_path / "errors.png")
    text = target.read_text()
    record = json.loads((tmp_path / "surface" / CELL / "s0_n.json").read_text())
    assert f"| {CELL} | s0 (!A) | n | {record['r2']:.5f} | {record['r2_press']:.5f} |" in text
    mean_fc = float(np.mean([f["error_fc"] for f in record["fresh"]]))
    mean_pct = 100 * mean_fc / float(np.mean([f["simulated_fc"] for f in record["fresh"]]))
    assert (f"| {record['worst_unseen']['ratio']:.3f} | {record['worst_corner']['ratio']:.3f} | ") in text
    assert f" | {mean_fc:+.4f} | {mean_pct:+.2f} | yes |" in text
    assert f"| {CELL} | s0 | n | {200 * 7} | 7.00 |" in text
    assert "| surfaces written | 1 |" in text and "## Sensitivities" in text
    assert "The direct comparison was not run for this build" in text
    assert (tmp_path / "errors.png").stat().st_size > 0


def test_surface_report_with_missing_or_garbled_input_fails(fake, tmp_path):
    from nequa.reports import ReportError
    from nequa.reports import surface as surface_report
    with pytest.raises(ReportError, match="run.json"):
        surface_report.write_surface_markdown(tmp_path, tmp_path / "surface.md", "test")
    fake()
    path = tmp_path / "surface" / CELL / "s0_n.json"
    record = json.loads(path.read_text())
    record.pop("anova")
    path.write_text(json.dumps(record))
    with pytest.raises(ReportError, match="s0_n.json has no anova"):
        surface_report.write_surface_markdown(tmp_path, tmp_path / "surface.md", "test")
    record["anova"] = {}
    record.pop("coef_fc")
    path.write_text(json.dumps(record))
    with pytest.raises(ReportError, match="s0_n.json has no coef_fc"):
        surface_report.write_surface_markdown(tmp_path, tmp_path / "surface.md", "test")
    path.write_text("[")
    with pytest.raises(ReportError, match="garbled .*s0_n.json"):
        surface_report.write_surface_markdown(tmp_path, tmp_path / "surface.md", "test")
