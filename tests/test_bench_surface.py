"""The surface bench (nequa/confirm/surface.py): its design, surface reading, the record's design runs and the
refit without a corner's run, card and netlist reading, search and flip test on fake runs, corner judgement on a
fake search, and on ngspice at tt with signoff-like inputs built here (kit card header, the kit's own INVx1
netlist in signoff's form)."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nequa import doe, kit, spice
from nequa.confirm import surface as bench

ROOT = Path(__file__).resolve().parents[1]
CELL = "INVx1_ASAP7_75t_R"
PATCH = ROOT / "tests" / "cases" / "bench_tfin_altermod.patch"

# INVx1_R s0 (!A, Y high), n-strike, tau 2 / 20 ps, at tt: Qcrit at x = 0 and one input at a time at +-2/3,
# simulated by this bench's own search (3.937 fC at 3.24 fF), as central-difference slopes.
LINEAR = {"1": 3.937, "x1": -0.088, "x2": 0.033, "x3": -0.055, "x4": -0.285, "x5": 0.669, "x6": 1.272}


# NEQUA's design: 100 hypercube runs and 5 centre runs with drawn non-critical parameters, then the 32 corners of
# x1 x2 ... x6 = -1 at nominal; x as the record writes it, rounded to 6 decimals
DESIGN = np.round(doe.design(6), 6)
DRAWN_RUNS = doe.DESIGN_RUNS + doe.CENTRE_RUNS
DRAWN = {"n_hfin": 0.004, "n_nbody": -0.011, "n_u0": 0.007, "n_rdsw": -0.002,
         "p_hfin": -0.009, "p_nbody": 0.013, "p_u0": 0.001, "p_rdsw": 0.006}
WEAK = (1.0, -1.0, 1.0, 1.0, -1.0, -1.0)
WEAK_RUN = DRAWN_RUNS + next(i for i, c in enumerate(DESIGN[DRAWN_RUNS:].tolist()) if tuple(c) == WEAK)
QUADRATIC_TERMS = (["1"] + [f"x{i}" for i in range(1, 7)] + [f"x{i}^2" for i in range(1, 7)]
                   + [f"x{i}*x{j}" for i in range(1, 7) for j in range(i + 1, 7)])


def _polynomial(coef, x) -> float:
    return sum(c * bench.term_value(t, x) for t, c in coef.items())


def _runs(coef=None, qcrit_fc=None, design=DESIGN, drawn=DRAWN_RUNS):
    """Design runs as finish() writes them: Qcrit from COEF's polynomial, or QCRIT_FC given."""
    if qcrit_fc is None:
        qcrit_fc = [_polynomial(coef, x) for x in design]
    return [{"x": [float(v) for v in x], "vdd_v": 0.7, "load_ff": 3.24, "predicted_start_fc": None, "transients": 6,
             "failure": None, "qcrit_fc": float(q), "noncritical": dict(DRAWN) if i < drawn else "nominal"}
            for i, (x, q) in enumerate(zip(design, qcrit_fc))]


def _fitted(terms, runs) -> dict:
    """coef_fc of RUNS by plain least squares."""
    matrix = np.array([[bench.term_value(t, r["x"]) for t in terms] for r in runs])
    coef = np.linalg.lstsq(matrix, np.array([r["qcrit_fc"] for r in runs]), rcond=None)[0]
    return dict(zip(terms, coef.tolist()))


def _surface(folder, coef=LINEAR, state="s0", when="!A", strike="n", name=None, runs=None, **changes):
    """A surface record whose runs, unless given, lie on its own polynomial."""
    data = {"cell": CELL, "state": state, "when": when, "strike": strike, "pin": "Y", "tau_rise_ps": 2.0,
            "tau_fall_ps": 20.0, "terms": list(coef), "coef_fc": list(coef.values()),
            "runs": _runs(coef) if runs is None else runs}
    data.update(changes)
    path = folder / CELL / (name or f"{state}_{strike}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


# LATIN HYPERCUBE

def test_hypercube_columns_are_permutations_of_the_levels():
    design = bench.hypercube(30, 20261)
    levels = (2 * np.arange(1, 31) - 1) / 30 - 1
    assert design.shape == (30, 6)
    for column in design.T:
        assert np.array_equal(np.sort(column), levels)


def test_hypercube_same_seed_same_design_other_seed_other():
    assert np.array_equal(bench.hypercube(30, 20261), bench.hypercube(30, 20261))
    assert not np.array_equal(bench.hypercube(30, 20261), bench.hypercube(30, 20262))


def test_hypercube_permutations_come_from_default_rng():
    rng = np.random.default_rng(7)
    levels = np.array([-2 / 3, 0.0, 2 / 3])
    expected = np.column_stack([rng.permutation(levels) for _ in range(6)])
    assert np.allclose(bench.hypercube(3, 7), expected)


def test_hypercube_one_point_is_the_centre_and_none_fails():
    assert np.array_equal(bench.hypercube(1, 1), np.zeros((1, 6)))
    with pytest.raises(ValueError, match="at least one point"):
        bench.hypercube(0, 1)


# SURFACES

def test_polynomial_against_a_hand_value(tmp_path):
    coef = {"1": 3.0, "x1": 0.1, "x6": 1.2, "x1^2": -0.05, "x2*x5": 0.02}
    s = bench.read_surface(_surface(tmp_path, coef))
    x = [0.5, -1.0, 0.0, 0.0, 0.25, -0.5]
    # 3 + 0.1*0.5 + 1.2*(-0.5) - 0.05*0.25 + 0.02*(-1)*0.25
    assert s.predict_fc(x) == pytest.approx(2.4325, rel=1e-12)


@pytest.mark.parametrize("term", ["x7", "x0", "x2*x1", "x1*x1", "x1^3", "X1", "x1 * x2", "", "2"])
def test_unknown_term_name(term):
    with pytest.raises(ValueError, match="unknown term"):
        bench.term_value(term, np.zeros(6))


def test_garbled_json_fails_naming_the_file(tmp_path):
    path = _surface(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(bench.BenchError, match=re.escape(str(path))):
        bench.read_surface(path)


def test_missing_coef_fc_fails_naming_the_file(tmp_path):
    path = _surface(tmp_path)
    data = json.loads(path.read_text())
    del data["coef_fc"]
    path.write_text(json.dumps(data))
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: no coef_fc")):
        bench.read_surface(path)


def test_unknown_term_fails_naming_the_file(tmp_path):
    path = _surface(tmp_path, {"1": 3.9, "x7": 0.1}, runs=_runs({"1": 3.9}))
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: unknown term 'x7'")):
        bench.read_surface(path)


@pytest.mark.parametrize("changes, says", [
    ({"coef_fc": [3.9]}, "coef_fc is not a list of 7 numbers"),
    ({"coef_fc": [3.9, "0.1", 0, 0, 0, 0, 0]}, "not a finite number"),
    ({"terms": ["1", "1", "x2", "x3", "x4", "x5", "x6"]}, "given twice"),
    ({"strike": "x"}, "strike must be"),
    ({"tau_rise_ps": 20.0, "tau_fall_ps": 2.0}, "0 < tau_rise_ps < tau_fall_ps"),
    ({"pin": 3}, "pin is not a name"),
])
def test_incomplete_surface_fails_naming_the_file(tmp_path, changes, says):
    path = _surface(tmp_path, name="s0_n.json", **changes)
    with pytest.raises(bench.BenchError, match=re.escape(str(path)) + ".*" + re.escape(says)):
        bench.read_surface(path)


def test_file_name_must_agree_with_its_contents(tmp_path):
    path = _surface(tmp_path, name="s1_n.json")
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: holds {CELL} s0 n-strike")):
        bench.read_surface(path)


def test_left_out_counts_absent_and_rejected_names(tmp_path):
    _surface(tmp_path, strike="n")
    _surface(tmp_path, state="s1", when="A", strike="p", name="s1_p.rejected.json")
    paths = bench.written_surfaces(tmp_path)
    assert paths == [tmp_path / CELL / "s0_n.json"]
    surfaces = [bench.read_surface(p) for p in paths]
    assert bench.left_out(surfaces, [(CELL, "n")]) == []
    assert bench.left_out(surfaces, [(CELL, "p")]) == [f"{CELL}:p"]
    assert bench.left_out(surfaces, [(CELL, "n"), (CELL, "p"), ("NAND2xp5_ASAP7_75t_R", "n")]) == [
        f"{CELL}:p", "NAND2xp5_ASAP7_75t_R:n"]


def test_rejected_surface_is_never_read(tmp_path):
    path = tmp_path / CELL / "s0_n.rejected.json"
    path.parent.mkdir(parents=True)
    path.write_text("{ garbled")
    assert bench.written_surfaces(tmp_path) == []


def test_missing_surfaces_folder_fails(tmp_path):
    with pytest.raises(bench.BenchError, match=re.escape(f"no surfaces folder {tmp_path / 'absent'}")):
        bench.written_surfaces(tmp_path / "absent")


# DESIGN RUNS

# LINEAR's slopes with a chosen curvature
QUADRATIC = dict(dict.fromkeys(QUADRATIC_TERMS, 0.0), **LINEAR, **{
    "x1^2": 0.010, "x3^2": 0.008, "x4^2": -0.020, "x5^2": -0.030, "x6^2": -0.080, "x1*x4": 0.010, "x4*x5": -0.020,
    "x4*x6": -0.030, "x5*x6": 0.120})


def _noisy_runs(seed=5):
    rng = np.random.default_rng(seed)
    return _runs(qcrit_fc=[_polynomial(QUADRATIC, x) + rng.normal(0.0, 0.01) for x in DESIGN])


def _record(folder, runs, terms=QUADRATIC_TERMS):
    return _surface(folder, _fitted(terms, runs), runs=runs)


def _bumped(folder):
    """The smooth quadratic with the weak corner's run below it, so far that the run's own value lies 1.3 times
    the bound from the quadratic; every other run on the quadratic. Returns the file, the quadratic and the run
    at the weak corner."""
    quadratic_fc = _polynomial(QUADRATIC, WEAK)
    run_fc = quadratic_fc / (1 + 1.3 * bench.BOUND_REL)
    qcrit_fc = [_polynomial(QUADRATIC, x) for x in DESIGN]
    qcrit_fc[WEAK_RUN] = run_fc
    return _record(folder, _runs(qcrit_fc=qcrit_fc)), quadratic_fc, run_fc


def test_design_of_the_tests_is_nequas():
    assert DESIGN.shape == (137, 6) and WEAK_RUN == 111
    assert np.all(np.prod(DESIGN[DRAWN_RUNS:], axis=1) == -1) and len(QUADRATIC) == 28


def test_runs_reproduce_nequas_own_fit(tmp_path):
    """coef_fc from NEQUA's pivoted-QR fit on the unrounded design, runs written rounded."""
    from nequa import surface
    rng = np.random.default_rng(11)
    design = doe.design(6)
    qcrit_fc = np.array([_polynomial(QUADRATIC, x) for x in design]) + rng.normal(0.0, 0.01, len(design))
    fitted = surface.fit(design, qcrit_fc, QUADRATIC_TERMS)
    assert surface.quadratic_terms(6) == QUADRATIC_TERMS
    path = _surface(tmp_path, dict(zip(QUADRATIC_TERMS, fitted.coef.tolist())), runs=_runs(qcrit_fc=qcrit_fc))
    s = bench.read_surface(path)
    loo_fc = qcrit_fc[WEAK_RUN] - fitted.residuals[WEAK_RUN] / (1 - fitted.leverage[WEAK_RUN])
    assert bench.refit_fc(s, [WEAK_RUN], WEAK) == pytest.approx(loo_fc, abs=1e-9)
    assert fitted.leverage[WEAK_RUN] == pytest.approx(0.516, abs=1e-3)


def test_leave_one_out_is_the_refit_without_the_run_and_b10_by_hand(tmp_path):
    s = bench.read_surface(_record(tmp_path, _noisy_runs()))
    matrix = np.array([[bench.term_value(t, run.x) for t in s.terms] for run in s.runs])
    qcrit_fc = np.array([run.qcrit_fc for run in s.runs])
    hat = matrix @ np.linalg.inv(matrix.T @ matrix) @ matrix.T
    residual = qcrit_fc - hat @ qcrit_fc
    matched = 0
    for corner in bench.cube_corners("all"):
        runs = bench.design_runs_at(s, corner)
        if not runs:
            continue
        matched += 1
        (r,) = runs
        assert np.array_equal(s.runs[r].x, corner) and r >= DRAWN_RUNS
        rest = np.delete(np.arange(len(s.runs)), r)
        explicit_fc = matrix[r] @ np.linalg.lstsq(matrix[rest], qcrit_fc[rest], rcond=None)[0]
        loo_fc = bench.refit_fc(s, runs, corner)
        assert loo_fc == pytest.approx(explicit_fc, abs=1e-9)
        assert loo_fc == pytest.approx(qcrit_fc[r] - residual[r] / (1 - hat[r, r]), abs=1e-9)
        assert abs(loo_fc - s.predict_fc(corner)) > 1e-4
    assert matched == 32 and hat[WEAK_RUN, WEAK_RUN] == pytest.approx(0.516, abs=1e-3)


def test_a_drawn_run_at_a_corner_is_not_its_design_run(tmp_path):
    runs = _runs(QUADRATIC)
    drawn = dict(runs[WEAK_RUN], noncritical=dict(DRAWN))
    beside = bench.read_surface(_record(tmp_path / "beside", runs + [drawn]))
    assert bench.design_runs_at(beside, WEAK) == [WEAK_RUN]
    instead = runs[:WEAK_RUN] + [drawn] + runs[WEAK_RUN + 1:]
    assert bench.design_runs_at(bench.read_surface(_record(tmp_path / "instead", instead)), WEAK) == []
    assert bench.design_runs_at(beside, (-1.0,) * 6) == []        # product +1, not in the half fraction


@pytest.mark.parametrize("off, matches", [(0.9e-9, True), (1.1e-9, False)])
def test_a_design_run_matches_its_corner_within_1e_9(tmp_path, off, matches):
    runs = _runs(QUADRATIC)
    runs[WEAK_RUN]["x"][3] -= off
    s = bench.read_surface(_surface(tmp_path, QUADRATIC, runs=runs))
    assert bench.design_runs_at(s, WEAK) == ([WEAK_RUN] if matches else [])


def test_two_nominal_runs_at_a_corner_are_both_left_out(tmp_path):
    runs = _runs(QUADRATIC)
    runs.append(dict(runs[WEAK_RUN], qcrit_fc=0.9 * runs[WEAK_RUN]["qcrit_fc"]))
    s = bench.read_surface(_record(tmp_path, runs))
    assert bench.design_runs_at(s, WEAK) == [WEAK_RUN, 137]
    matrix = np.array([[bench.term_value(t, run.x) for t in s.terms] for run in s.runs])
    qcrit_fc = np.array([run.qcrit_fc for run in s.runs])
    rest = np.delete(np.arange(138), [WEAK_RUN, 137])
    explicit_fc = bench.design_matrix(s.terms, [WEAK])[0] @ np.linalg.lstsq(matrix[rest], qcrit_fc[rest],
                                                                               rcond=None)[0]
    assert bench.refit_fc(s, [WEAK_RUN, 137], WEAK) == pytest.approx(explicit_fc, abs=1e-9)
    assert explicit_fc == pytest.approx(_polynomial(QUADRATIC, WEAK), abs=1e-9)
    assert s.predict_fc(WEAK) < explicit_fc - 0.05     # the written surface is pulled down by both


def test_refit_without_a_run_that_fixes_a_term_fails(tmp_path):
    centre = [0.0] * 6
    runs = _runs(qcrit_fc=[3.9, 3.9, 3.9, 4.0], design=[centre, centre, centre, list(WEAK)], drawn=3)
    s = bench.read_surface(_surface(tmp_path, {"1": 3.9, "x1": 0.1}, runs=runs))
    assert bench.design_runs_at(s, WEAK) == [3]
    with pytest.raises(bench.BenchError, match=re.escape(f"{s.path}: without run 3, the runs have rank 1 for 2 "
                                                         f"terms")):
        bench.refit_fc(s, [3], WEAK)
    runs = _runs(QUADRATIC, design=np.vstack([DESIGN[:27], [WEAK]]), drawn=27)
    s = bench.read_surface(_surface(tmp_path / "exact", QUADRATIC, runs=runs))
    with pytest.raises(bench.BenchError, match=re.escape(f"{s.path}: without run 27, 27 runs for 28 terms")):
        bench.refit_fc(s, [27], WEAK)


@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
def test_coefficients_must_be_the_runs_fit_within_1e_6(tmp_path, share, fails):
    runs = _noisy_runs()
    coef = _fitted(QUADRATIC_TERMS, runs)
    tolerance = 1e-6 * max(abs(c) for c in coef.values()) + 1e-9
    coef["x5*x6"] += share * tolerance
    path = _surface(tmp_path, coef, runs=runs)
    if fails:
        with pytest.raises(bench.BenchError, match=re.escape(f"{path}: the record's runs do not give its coef_fc: "
                                                             f"x5*x6 fits")):
            bench.read_surface(path)
    else:
        bench.read_surface(path)


@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
def test_coefficients_of_a_zero_surface_within_1e_9_fc(tmp_path, share, fails):
    coef = dict.fromkeys(LINEAR, 0.0)
    runs = _runs(coef)
    coef["1"] = share * 1e-9
    path = _surface(tmp_path, coef, runs=runs)
    if fails:
        with pytest.raises(bench.BenchError, match=re.escape(f"{path}: the record's runs do not give its coef_fc: "
                                                             f"1 fits 0 against")):
            bench.read_surface(path)
    else:
        bench.read_surface(path)


def test_runs_of_another_surface_fail_naming_the_file(tmp_path):
    runs = _noisy_runs()
    coef = _fitted(QUADRATIC_TERMS, runs)
    runs[40]["qcrit_fc"] *= 1.0001
    path = _surface(tmp_path, coef, runs=runs)
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: the record's runs do not give its coef_fc")):
        bench.read_surface(path)
    path = _surface(tmp_path / "linear", LINEAR, runs=_runs(QUADRATIC))
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: the record's runs do not give its coef_fc")):
        bench.read_surface(path)


def _set(key, value):
    def change(run):
        run[key] = value
    return change


def _drop(key):
    return lambda run: run.pop(key)


@pytest.mark.parametrize("change, says", [
    (_drop("x"), "run 3 has no x"),
    (_drop("qcrit_fc"), "run 3 has no qcrit_fc"),
    (_drop("noncritical"), "run 3 has no noncritical"),
    (_drop("failure"), "run 3 has no failure"),
    (_set("qcrit_fc", float("nan")), "run 3 qcrit_fc is not a finite number"),
    (_set("qcrit_fc", "3.9"), "run 3 qcrit_fc is not a finite number"),
    (_set("x", [0.1, 0.2, 0.3, 0.4, float("inf"), 0.5]), "run 3 x is not a finite number"),
    (_set("x", [0.1, 0.2, 0.3, 0.4, 0.5]), "run 3 x is not a list of 6 numbers"),
    (_set("x", "0 0 0 0 0 0"), "run 3 x is not a list of 6 numbers"),
    (_set("failure", "no flip up to 64 fC"), "run 3 failed: no flip up to 64 fC"),
    (_set("noncritical", "drawn"), "run 3 noncritical is neither 'nominal' nor a dict"),
    (_set("noncritical", {}), "run 3 noncritical is neither 'nominal' nor a dict"),
    (_set("noncritical", {"n_u0": None}), "run 3 noncritical n_u0 is not a finite number"),
])
def test_garbled_run_fails_naming_the_file(tmp_path, change, says):
    runs = _runs(LINEAR)
    change(runs[3])
    path = _surface(tmp_path, runs=runs)
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: {says}")):
        bench.read_surface(path)


@pytest.mark.parametrize("runs, says", [(None, "no runs"), ([], "runs is not a list of design runs"),
                                        ({"0": {}}, "runs is not a list of design runs"),
                                        (["run"], "run 0 is not an object")])
def test_missing_or_garbled_runs_fail_naming_the_file(tmp_path, runs, says):
    path = _surface(tmp_path)
    data = json.loads(path.read_text())
    if runs is None:
        del data["runs"]
    else:
        data["runs"] = runs
    path.write_text(json.dumps(data))
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: {says}")):
        bench.read_surface(path)


def test_fewer_runs_than_terms_or_too_few_points_fail(tmp_path):
    path = _surface(tmp_path, QUADRATIC, runs=_runs(QUADRATIC)[:27])
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: 27 runs for 28 terms")):
        bench.read_surface(path)
    path = _surface(tmp_path / "corners", QUADRATIC, runs=_runs(QUADRATIC, design=DESIGN[DRAWN_RUNS:], drawn=0))
    with pytest.raises(bench.BenchError, match=re.escape(f"{path}: the runs have rank 22 for 28 terms")):
        bench.read_surface(path)
    s = bench.read_surface(_surface(tmp_path / "exact", QUADRATIC, runs=_runs(QUADRATIC)[:28]))
    assert len(s.runs) == 28


@pytest.mark.parametrize("text", [f"{CELL}", f"{CELL}:q", f"{CELL}:n:p", f"{CELL} n"])
def test_garbled_name_fails(text):
    with pytest.raises(bench.BenchError, match="is not CELL:n or CELL:p"):
        bench.parse_names(text)


def test_names_and_when():
    assert bench.parse_names(f"{CELL}:n, {CELL}:p,") == [(CELL, "n"), (CELL, "p")]
    assert bench.parse_when("!A & B") == {"A": False, "B": True}
    for bad in ("!A & A", "A + B", "", "!"):
        with pytest.raises(ValueError, match="not one static state"):
            bench.parse_when(bad)


# CARD AND NETLIST

def _signoff_netlist(text: str) -> str:
    """The kit subcircuit in signoff's form: a title line, lower-case instance keys."""
    lines = [f"* {CELL}"]
    for line in text.splitlines():
        if line.startswith("N"):
            line = re.sub(r" L=", " l=", line).replace("$X=", "$x=").replace("$Y=", "$y=")
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture
def signoff_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_TT.pm\n"
                      ".option seed=1 reltol=1e-4\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(_signoff_netlist(kit.cell_subckt(CELL)))
    return header, netlist


def test_netlist_fixture_is_in_signoff_form(signoff_inputs):
    _, netlist = signoff_inputs
    devices = [line for line in netlist.read_text().splitlines() if line.startswith("NM")]
    assert devices == ["NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027",
                       "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.162"]


def test_models_and_devices_of_the_kit_cell(signoff_inputs):
    header, netlist = signoff_inputs
    subs = bench.subckts(netlist.read_text())
    assert subs[CELL][0] == ["VSS", "VDD", "A", "Y"]
    assert bench.cell_devices(subs, CELL, netlist) == [("NM0", "nmos_rvt", None), ("NM1", "pmos_rvt", None)]
    models = bench.read_models(bench.header_cards(header), {"nmos_rvt", "pmos_rvt"})
    assert models["nmos_rvt"].kind == "n" and models["pmos_rvt"].kind == "p"
    assert models["nmos_rvt"].nominal == {"xl": 1e-9, "eot": 1e-9, "toxp": 2.1e-9, "phig": 4.372, "tfin": 6.5e-9}
    assert models["pmos_rvt"].nominal["phig"] == 4.8108


def test_card_model_kind_by_name_and_missing_parts(tmp_path):
    card = tmp_path / "card.pm"
    card.write_text(".model nfet_a bsimcmg_va\n+xl = 1e-9 eot = 1e-9\n* note\n+toxp = 2e-9 phig = 4.3\n"
                    ".model odd_a bsimcmg_va\n+xl = 1e-9 eot = 1e-9 toxp = 2e-9 phig = 4.3\n"
                    ".model pfet_b bsimcmg_va type = -1\n+xl = 1e-9 eot = 1e-9 toxp = 2e-9\n")
    assert bench.read_models([card], {"nfet_a"})["nfet_a"].kind == "n"
    (tmp_path / "paren.pm").write_text(".model pch_c bsimcmg_va (xl=1e-9 eot=1e-9 toxp=2e-9 phig=4.8)\n")
    paren = bench.read_models([tmp_path / "paren.pm"], {"pch_c"})["pch_c"]
    assert paren.kind == "p" and paren.nominal == {"xl": 1e-9, "eot": 1e-9, "toxp": 2e-9, "phig": 4.8}
    with pytest.raises(bench.BenchError, match=re.escape(f"{card}: model odd_a has no type")):
        bench.read_models([card], {"odd_a"})
    with pytest.raises(bench.BenchError, match=re.escape(f"{card}: model pfet_b gives no phig")):
        bench.read_models([card], {"pfet_b"})
    with pytest.raises(bench.BenchError, match=re.escape(f"model nmos_rvt is not in {card}")):
        bench.read_models([card], {"nmos_rvt"})


def test_header_without_or_with_a_missing_card_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    with pytest.raises(bench.BenchError, match=re.escape(f"{header}: includes no model card")):
        bench.header_cards(header)
    header.write_text(".include absent.pm\n")
    with pytest.raises(bench.BenchError, match=re.escape(f"{header}: includes a missing file")):
        bench.header_cards(header)


def test_transistors_in_a_nested_subcircuit_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt INNER a b\nNM0 a b a a nmos_rvt l=2e-08 nfin=3\n.ends INNER\n"
                       ".subckt TOP VSS VDD A Y\nX1 A Y INNER\nNM1 Y A VSS VSS nmos_rvt l=2e-08 nfin=3\n.ends TOP\n")
    subs = bench.subckts(netlist.read_text())
    with pytest.raises(bench.BenchError, match="transistors inside subcircuit INNER"):
        bench.cell_devices(subs, "TOP", netlist)
    assert bench.cell_devices(subs, "INNER", netlist) == [("NM0", "nmos_rvt", None)]


def _case(tmp_path, signoff_inputs, **surface):
    header, netlist = signoff_inputs
    s = bench.read_surface(_surface(tmp_path / "surfaces", **surface))
    return bench.prepare(s, bench.subckts(netlist.read_text()), bench.header_cards(header), header, netlist, 0.7)


def test_when_that_does_not_set_the_inputs_fails_naming_the_file(tmp_path, signoff_inputs):
    with pytest.raises(bench.BenchError, match=r"s0_n\.json: when \"!B\" does not set exactly the inputs A"):
        _case(tmp_path, signoff_inputs, when="!B")


HAND_X = [0.5, -0.5, 1.0, -1.0, 0.2, 0.4]
HAND = {"@nmos_rvt[xl]": 2e-9, "@pmos_rvt[xl]": 2e-9, "@nmos_rvt[eot]": 1.05e-9, "@pmos_rvt[eot]": 1.05e-9,
        "@nmos_rvt[toxp]": 2.205e-9, "@pmos_rvt[toxp]": 2.205e-9, "@nmos_rvt[phig]": 4.322,
        "@pmos_rvt[phig]": 4.8608, "@n.xdut.nm0[tfin]": 6.175e-9, "@n.xdut.nm1[tfin]": 6.175e-9,
        "@vvdd[dc]": 0.714, "@cload[capacitance]": 4.248e-15}


def test_apply_point_hand_values(tmp_path, signoff_inputs):
    applied = bench.apply_point(_case(tmp_path, signoff_inputs), HAND_X)
    assert applied.vdd_v == pytest.approx(0.714) and applied.load_ff == pytest.approx(4.248)
    assert sorted(applied.expect) == sorted(HAND)
    for name, value in HAND.items():
        assert applied.expect[name] == pytest.approx(value, rel=1e-12), name
    assert "alter @n.xdut.nm0[tfin] = 6.175e-09" in applied.alter
    assert "altermod pmos_rvt phig = 4.8608" in applied.alter
    assert not any(line.startswith("altermod") and "tfin" in line for line in applied.alter)


@pytest.mark.parametrize("read, fails", [(1.0 + 0.9e-6, False), (1.0 - 0.9e-6, False),
                                         (1.0 + 1.1e-6, True), (1.0 - 1.1e-6, True)])
def test_readback_limit(read, fails):
    expect = {"@nmos_rvt[phig]": 1.0}
    if fails:
        with pytest.raises(bench.BenchError, match=r"@nmos_rvt\[phig\] reads"):
            bench.check_readback({"@nmos_rvt[phig]": read}, expect, "here")
    else:
        bench.check_readback({"@nmos_rvt[phig]": read}, expect, "here")


def test_readback_missing_fails():
    with pytest.raises(bench.BenchError, match=r"here: no read-back of @n.xdut.nm0\[tfin\]"):
        bench.check_readback({}, {"@n.xdut.nm0[tfin]": 6.5e-9}, "here")


# JUDGEMENT

@pytest.mark.parametrize("predicted, simulated, expected", [
    (1.05, 1.0, 1.0), (0.95, 1.0, 1.0),        # 5 % of 1 fC
    (0.22, 0.2, 1.0), (0.18, 0.2, 1.0),        # 0.02 fC floor (5 % of 0.2 fC is 0.01)
    (0.42, 0.4, 1.0), (0.41, 0.4, 0.5),        # floor and 5 % meet at 0.4 fC
])
def test_ratio(predicted, simulated, expected):
    assert bench.ratio(predicted, simulated) == pytest.approx(expected)


def _result(ratio, error=None, kind="drawn", refitted_without=()):
    out = {"surface": Path("a.json"), "x": np.zeros(6), "kind": kind, "refitted_without": refitted_without,
           "predicted_fc": 1.0, "surface_fc": 1.0, "transients": 5, "ngspice_cpu_s": 0.5}
    if error:
        out["error"] = error
    else:
        out.update(simulated_fc=1.0, ratio=ratio)
    return out


def test_summarise_takes_the_worst_in_either_order():
    for ratios in ([0.2, 0.9], [0.9, 0.2]):
        res = bench.summarise([_result(r) for r in ratios])
        assert res["worst_unseen_ratio"] == 0.9
        assert (res["judged"], res["transients"], res["failed"]) == (2, 10, [])


def test_summarise_takes_the_worst_corner_in_either_order():
    for ratios in ([0.2, 0.9], [0.9, 0.2]):
        res = bench.summarise([_result(0.5)] + [_result(r, kind="corner") for r in ratios])
        assert res["worst_corner_ratio"] == 0.9 and res["corners_judged"] == 2
        assert res["worst_unseen_ratio"] == 0.9 and res["judged"] == 3
    res = bench.summarise([_result(1.2), _result(0.3, kind="corner")])
    assert res["worst_unseen_ratio"] == 1.2 and res["worst_corner_ratio"] == 0.3
    assert bench.summarise([_result(0.3)])["worst_corner_ratio"] is None


def test_summarise_takes_the_worst_of_each_kind_of_corner_in_either_order():
    for refitted, against_surface in (([0.2, 1.3], [0.4, 0.7]), ([1.3, 0.2], [0.7, 0.4])):
        results = ([_result(r, kind="corner", refitted_without=(111,)) for r in refitted]
                   + [_result(r, kind="corner") for r in against_surface] + [_result(0.5)])
        res = bench.summarise(results)
        assert res["worst_refitted_corner_ratio"] == 1.3 and res["corners_refitted"] == 2
        assert res["worst_surface_corner_ratio"] == 0.7 and res["corners_against_surface"] == 2
        assert res["worst_corner_ratio"] == 1.3 and res["corners_judged"] == 4 and res["judged"] == 5
    res = bench.summarise([_result(0.9, kind="corner"), _result(0.1, kind="corner", refitted_without=(111, 140))])
    assert res["worst_refitted_corner_ratio"] == 0.1 and res["worst_surface_corner_ratio"] == 0.9
    res = bench.summarise([_result(0.9, kind="corner"), _result(None, "no flip", kind="corner",
                                                                 refitted_without=(111,))])
    assert res["corners_refitted"] == 0 and res["worst_refitted_corner_ratio"] is None
    assert res["corners_against_surface"] == 1 and len(res["failed"]) == 1


def test_corner_sets():
    cube = bench.cube_corners("all")
    assert cube.shape == (64, 6) and len({tuple(row) for row in cube}) == 64
    assert set(np.unique(cube)) == {-1.0, 1.0}
    assert np.array_equal(cube, bench.cube_corners("all"))
    face = bench.cube_corners("face")
    assert face.shape == (16, 6) and np.all(face[:, 4:] == -1) and len({tuple(row) for row in face}) == 16
    assert {tuple(row) for row in face} <= {tuple(row) for row in cube}
    assert (1, -1, 1, 1, -1, -1) in {tuple(row) for row in face}
    with pytest.raises(ValueError, match="corner set 'some'"):
        bench.cube_corners("some")


def test_summarise_keeps_failures_apart():
    res = bench.summarise([_result(0.3), _result(None, "no flip")])
    assert res["judged"] == 1 and res["worst_unseen_ratio"] == 0.3 and len(res["failed"]) == 1
    assert bench.summarise([])["worst_unseen_ratio"] is None


# SEARCH ON A FAKE ORACLE

def _threshold(q_crit):
    calls = []

    def flips(q):
        calls.append(q)
        return q >= q_crit
    return flips, calls


def test_search_near_the_prediction_runs_the_two_ends_then_bisects():
    flips, calls = _threshold(4.0)
    q = bench.search_fc(flips, 4.0 * 1.01, 2.0)
    assert calls[:2] == [pytest.approx(4.04 * 1.03), pytest.approx(4.04 * 0.97)]
    assert abs(q - 4.0) <= 0.005 * 4.04 and len(calls) == 2 + 4   # 24 % of 4 fC halved to 0.5 %


def test_search_returns_the_midpoint_of_its_final_bracket_by_hand():
    # 4.12 flips, 3.88 not; bisection at 4.0, 3.94, 3.91 (flip) and 3.895 (no flip) closes on (3.895, 3.91)
    flips, calls = _threshold(3.9)
    q = bench.search_fc(flips, 4.0, 2.0)
    assert calls == pytest.approx([4.12, 3.88, 4.0, 3.94, 3.91, 3.895])
    assert q == pytest.approx(3.9025, abs=1e-12)


@pytest.mark.parametrize("factor, widenings", [(1.47, 4), (1.49, None)])
def test_search_widens_the_upper_side_at_most_four_times(factor, widenings):
    flips, calls = _threshold(factor)
    q = bench.search_fc(flips, 1.0, 10.0)
    assert calls[:5] == [pytest.approx(1 + 0.03 * 2 ** k) for k in range(5)]
    if widenings is None:
        assert calls[5] == 10.0   # the fallback bracket from the estimate
    else:
        assert calls[5] != 10.0
    assert abs(q - factor) <= 0.005 * 2 * factor


@pytest.mark.parametrize("factor, fallback", [(0.53, False), (0.51, True)])
def test_search_widens_the_lower_side_at_most_four_times(factor, fallback):
    flips, calls = _threshold(factor)
    q = bench.search_fc(flips, 1.0, 10.0)
    assert calls[:6] == [pytest.approx(1.03)] + [pytest.approx(1 - 0.03 * 2 ** k) for k in range(5)]
    assert (10.0 in calls) == fallback
    assert abs(q - factor) <= 0.005 * 2 * factor


@pytest.mark.parametrize("predicted", [0.0, -1.0])
def test_search_without_a_positive_prediction_starts_from_the_estimate(predicted):
    flips, calls = _threshold(3.0)
    q = bench.search_fc(flips, predicted, 2.0)
    assert calls[:2] == [2.0, 4.0]
    assert abs(q - 3.0) <= 0.005 * 4.0


@pytest.mark.parametrize("q_crit, fails", [(64.0, False), (64.5, True)])
def test_search_fallback_doubles_at_most_six_times(q_crit, fails):
    flips, calls = _threshold(q_crit)
    if fails:
        with pytest.raises(bench.BenchError, match="no flip up to 64 fC"):
            bench.search_fc(flips, -1.0, 1.0)
        assert calls == [2.0 ** k for k in range(7)]
    else:
        assert bench.search_fc(flips, -1.0, 1.0) == pytest.approx(64.0, rel=0.005)


def test_search_bisection_stops_at_its_count():
    flips, _ = _threshold(4.0)
    with pytest.raises(bench.BenchError, match="did not close in 3 halvings"):
        bench.search_fc(flips, 4.0, 2.0, max_halvings=3, rel_tol=1e-9)
    assert bench.search_fc(flips, 4.0, 2.0, max_halvings=30, rel_tol=1e-9) == pytest.approx(4.0, rel=1e-8)


# FLIP TEST ON FAKE RUNS

def _fake_runs(monkeypatch, outcomes, extra=""):
    """spice.run_text answers with OUTCOMES in turn (vmin, vmax, vend) and the right read-backs."""
    windows = []

    def fake(deck, folder, name, osdi, cache=None):
        window_end = float(re.search(r"^meas tran vend FIND \S+ AT=(\S+)p", deck, re.M).group(1))
        run_stop = float(re.search(r"^\.tran \S+ (\S+)p", deck, re.M).group(1))
        assert run_stop == window_end + 0.4     # one step ceiling past the window
        windows.append(window_end)
        vmin, vmax, vend = outcomes[len(windows) - 1]
        lines = [f"{m.group(1)} = {m.group(2)}" for m in
                 re.finditer(r"^alter(?:mod)? (@\S+|\S+ \S+) = (\S+)$", deck, re.M)]
        lines = [re.sub(r"^(\w+) (\w+) =", r"@\1[\2] =", line) for line in lines]
        vdd = re.search(r"^VVDD VDD 0 (\S+)", deck, re.M).group(1)
        load_ff = float(re.search(r"^CLOAD \S+ 0 (\S+)f", deck, re.M).group(1))
        lines += [f"@vvdd[dc] = {vdd}", f"@cload[capacitance] = {load_ff * 1e-15}"]
        return "\n".join(lines + [f"vmin = {vmin}", f"vmax = {vmax}", f"vend = {vend}", extra])

    monkeypatch.setattr(spice, "run_text", fake)
    return windows


@pytest.mark.parametrize("strike, outcome, flipped", [
    ("n", (0.30, 0.70, 0.10), True), ("n", (0.40, 0.70, 0.69), False),
    ("p", (0.00, 0.40, 0.60), True), ("p", (0.00, 0.30, 0.01), False),
])
def test_flip_decision(monkeypatch, tmp_path, signoff_inputs, strike, outcome, flipped):
    state, when = ("s0", "!A") if strike == "n" else ("s1", "A")
    run = bench.PointRun(_case(tmp_path, signoff_inputs, state=state, when=when, strike=strike),
                         np.zeros(6), tmp_path / "runs", tmp_path / "x.osdi")
    run.ic = "v(Y)=0.7"
    _fake_runs(monkeypatch, [outcome])
    assert run.flips(3.0) is flipped


@pytest.mark.parametrize("undecided, decided", [(0, True), (3, True), (4, False)])
def test_window_doubles_at_most_three_times(monkeypatch, tmp_path, signoff_inputs, undecided, decided):
    run = bench.PointRun(_case(tmp_path, signoff_inputs), np.zeros(6), tmp_path / "runs", tmp_path / "x.osdi")
    run.ic = "v(Y)=0.7"
    windows = _fake_runs(monkeypatch, [(0.5, 0.7, 0.5)] * undecided + [(0.5, 0.7, 0.69)])
    if decided:
        assert run.flips(3.0) is False
        assert windows == [420.0, 820.0, 1620.0, 3220.0][:undecided + 1]
    else:
        with pytest.raises(bench.BenchError, match="after 3 window doublings"):
            run.flips(3.0)
        assert windows == [420.0, 820.0, 1620.0, 3220.0]
    assert run.transients == len(windows)


def test_no_such_parameter_in_a_strike_run_fails(monkeypatch, tmp_path, signoff_inputs):
    run = bench.PointRun(_case(tmp_path, signoff_inputs), np.zeros(6), tmp_path / "runs", tmp_path / "x.osdi")
    run.ic = "v(Y)=0.7"
    _fake_runs(monkeypatch, [(0.3, 0.7, 0.1)], extra="Error: no such parameter tfin.")
    with pytest.raises(spice.SpiceError, match="no such parameter tfin"):
        run.flips(3.0)


def test_changed_value_in_a_strike_run_fails(monkeypatch, tmp_path, signoff_inputs):
    run = bench.PointRun(_case(tmp_path, signoff_inputs), np.zeros(6), tmp_path / "runs", tmp_path / "x.osdi")
    run.ic = "v(Y)=0.7"
    _fake_runs(monkeypatch, [(0.3, 0.7, 0.1)], extra="@n.xdut.nm1[tfin] = 6.4e-09")
    with pytest.raises(bench.BenchError, match=r"@n.xdut.nm1\[tfin\] reads 6.4e-09, set 6.5e-09"):
        run.flips(3.0)


# ON NGSPICE

def test_point_is_applied_and_read_back_in_ngspice(tmp_path, signoff_inputs):
    run = bench.PointRun(_case(tmp_path, signoff_inputs), HAND_X, tmp_path / "runs", kit.osdi_file())
    nodes = run.level()
    for name, value in HAND.items():
        assert nodes[name] == pytest.approx(value, rel=1e-9), name
    assert nodes["y"] == pytest.approx(0.714, abs=1e-3)
    log = (tmp_path / "runs" / "level.log").read_text()
    assert "Error" not in log and "no such" not in log


def test_each_process_input_moves_the_operating_point(tmp_path, signoff_inputs):
    """Leakage of s0 (the n device off) at x = 0 and at +1 on x1..x4 alone: each applied value reaches the
    simulation, not only the read-back."""
    case = _case(tmp_path, signoff_inputs)
    leak = []
    for k in range(5):
        x = np.zeros(6)
        if k:
            x[k - 1] = 1.0
        leak.append(bench.PointRun(case, x, tmp_path / f"runs{k}", kit.osdi_file()).level()["vvdd#branch"])
    for k in range(1, 5):
        assert abs(leak[k] / leak[0] - 1) > 0.01, (k, leak)


def test_n_strike_on_a_low_node_fails(tmp_path, signoff_inputs):
    run = bench.PointRun(_case(tmp_path, signoff_inputs, state="s1", when="A", strike="n"), np.zeros(6),
                         tmp_path / "runs", kit.osdi_file())
    with pytest.raises(bench.BenchError, match="where a n-strike cannot upset it"):
        run.level()


def _env(monkeypatch, signoff_inputs, folder):
    header, netlist = signoff_inputs
    folder.mkdir(parents=True, exist_ok=True)
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)}
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    return values


def _figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def _main(surfaces, points=3, jobs=3):
    return bench.main(["--surfaces", str(surfaces), "--names", f"{CELL}:n,{CELL}:p", "--seed", "20261",
                       "--points", str(points), "--corners", "face", "-j", str(jobs)])


@pytest.fixture
def two_corners(monkeypatch):
    """The face's corners (-1, -1, -1, -1, -1, -1) and (+1, -1, +1, +1, -1, -1) alone, to keep the ngspice runs few."""
    real = bench.cube_corners
    monkeypatch.setattr(bench, "cube_corners", lambda which: real(which)[[0, 13]])


def _fake_search(monkeypatch, simulated):
    """PointRun.qcrit_fc answers SIMULATED(x) without ngspice."""
    monkeypatch.setattr(bench.PointRun, "qcrit_fc", lambda run: simulated(tuple(float(v) for v in run.x)))


WEAK_LABEL = "x = (+1.0000 -1.0000 +1.0000 +1.0000 -1.0000 -1.0000)"


def _weak_line(folder):
    (line,) = [line for line in (folder / "surface_bench.txt").read_text().splitlines()
               if line.startswith(f"{CELL}/s0_n.json corner {WEAK_LABEL} ")]
    return line


def _number(line, name):
    return float(re.search(rf" {name} (\S+)", line).group(1))


def test_fitted_corner_within_its_residual_fails_by_its_leave_one_out_error(tmp_path, signoff_inputs, monkeypatch,
                                                                           capsys):
    path, quadratic_fc, run_fc = _bumped(tmp_path / "surfaces")
    surface_fc = bench.read_surface(path).predict_fc(WEAK)
    assert bench.ratio(surface_fc, run_fc) == pytest.approx(1.3 * (1 - 0.516), abs=0.01)
    _fake_search(monkeypatch, lambda x: run_fc if x == WEAK else _polynomial(QUADRATIC, x))
    _env(monkeypatch, signoff_inputs, tmp_path / "signoff")
    # the bench exits 0 whenever it judged; signoff fails the row on worst_unseen_ratio above 1
    assert _main(tmp_path / "surfaces", jobs=1) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["worst_unseen_ratio"] == pytest.approx(1.3, rel=1e-5)
    assert figures["worst_corner_ratio"] == pytest.approx(1.3, rel=1e-5)
    assert figures["worst_refitted_corner_ratio"] == pytest.approx(1.3, rel=1e-5)
    assert figures["worst_surface_corner_ratio"] < 1.0
    line = _weak_line(tmp_path / "signoff")
    assert f" against refit without run {WEAK_RUN} predicted_fc " in line
    assert _number(line, "predicted_fc") == pytest.approx(quadratic_fc, rel=1e-4)
    assert _number(line, "surface_fc") == pytest.approx(surface_fc, rel=1e-4)
    assert _number(line, "ratio") == pytest.approx(1.3, rel=1e-3)


def test_fitted_corner_off_the_surface_within_its_leave_one_out_error_passes(tmp_path, signoff_inputs, monkeypatch,
                                                                            capsys):
    path, quadratic_fc, _ = _bumped(tmp_path / "surfaces")
    surface_fc = bench.read_surface(path).predict_fc(WEAK)
    simulated_fc = surface_fc / (1 - 1.3 * bench.BOUND_REL)
    assert bench.ratio(surface_fc, simulated_fc) == pytest.approx(1.3)
    assert bench.ratio(quadratic_fc, simulated_fc) == pytest.approx(0.69, abs=0.01)
    _fake_search(monkeypatch, lambda x: simulated_fc if x == WEAK else _polynomial(QUADRATIC, x))
    _env(monkeypatch, signoff_inputs, tmp_path / "signoff")
    assert _main(tmp_path / "surfaces", jobs=1) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["worst_refitted_corner_ratio"] == pytest.approx(0.69, abs=0.01)
    assert figures["worst_corner_ratio"] == figures["worst_refitted_corner_ratio"]
    assert figures["worst_unseen_ratio"] == figures["worst_corner_ratio"]
    line = _weak_line(tmp_path / "signoff")
    assert f" against refit without run {WEAK_RUN} " in line
    assert _number(line, "ratio") == pytest.approx(0.69, abs=0.01)


def test_corners_are_counted_by_what_they_were_judged_against(tmp_path, signoff_inputs, monkeypatch, capsys):
    runs = _runs(QUADRATIC)
    runs[WEAK_RUN]["noncritical"] = dict(DRAWN)
    for name, record_runs, refitted in (("nominal", _runs(QUADRATIC), 8), ("drawn", runs, 7)):
        _surface(tmp_path / name / "surfaces", QUADRATIC, runs=record_runs)
        _fake_search(monkeypatch, lambda x: _polynomial(QUADRATIC, x))
        _env(monkeypatch, signoff_inputs, tmp_path / name / "signoff")
        assert _main(tmp_path / name / "surfaces", points=2, jobs=1) == 0
        figures = _figures(capsys.readouterr().out)
        assert figures["corners_judged"] == 16 and figures["judged"] == 18
        assert figures["corners_refitted"] == refitted and figures["corners_against_surface"] == 16 - refitted
        lines = (tmp_path / name / "signoff" / "surface_bench.txt").read_text().splitlines()[1:]
        assert sum(" corner x = " in line and " against refit without run " in line for line in lines) == refitted
        assert sum(" corner x = " in line and " against surface " in line for line in lines) == 16 - refitted
        assert sum(" drawn x = " in line and " against surface " in line for line in lines) == 2
        weak = _weak_line(tmp_path / name / "signoff")
        assert (" against surface " in weak) == (name == "drawn")
        assert figures["worst_unseen_ratio"] < 1e-6


def test_two_nominal_runs_at_a_corner_are_named_in_its_line(tmp_path, signoff_inputs, monkeypatch, capsys):
    runs = _runs(QUADRATIC)
    runs.append(dict(runs[WEAK_RUN], qcrit_fc=0.9 * runs[WEAK_RUN]["qcrit_fc"]))
    _record(tmp_path / "surfaces", runs)
    _fake_search(monkeypatch, lambda x: _polynomial(QUADRATIC, x))
    _env(monkeypatch, signoff_inputs, tmp_path / "signoff")
    assert _main(tmp_path / "surfaces", points=1, jobs=1) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["corners_refitted"] == 8
    line = _weak_line(tmp_path / "signoff")
    assert f" against refit without runs {WEAK_RUN} 137 " in line and _number(line, "ratio") < 1e-6


def test_bench_with_a_surface_without_runs_fails_naming_it(tmp_path, signoff_inputs, monkeypatch, capsys):
    path = _surface(tmp_path / "surfaces")
    data = json.loads(path.read_text())
    del data["runs"]
    path.write_text(json.dumps(data))
    _env(monkeypatch, signoff_inputs, tmp_path / "signoff")
    assert _main(tmp_path / "surfaces") == 1
    assert f"{path}: no runs" in capsys.readouterr().err


def test_bench_on_a_linear_inverter_surface(tmp_path, signoff_inputs, monkeypatch, capsys, two_corners):
    _surface(tmp_path / "surfaces")
    folder = tmp_path / "signoff"
    _env(monkeypatch, signoff_inputs, folder)
    assert _main(tmp_path / "surfaces") == 0
    figures = _figures(capsys.readouterr().out)
    assert sorted(figures) == ["corners_against_surface", "corners_judged", "corners_refitted", "judged", "left_out",
                               "worst_corner_ratio", "worst_refitted_corner_ratio", "worst_surface_corner_ratio",
                               "worst_unseen_ratio"]
    assert figures["judged"] == 5 and figures["corners_judged"] == 2 and figures["left_out"] == 1
    assert figures["corners_refitted"] == 1 and figures["corners_against_surface"] == 1
    assert 0 < figures["worst_corner_ratio"] <= figures["worst_unseen_ratio"]
    detail = (folder / "surface_bench.txt").read_text().splitlines()
    assert detail[0].startswith("# generated by python3 -m nequa.confirm.surface")
    drawn = [line for line in detail if line.startswith(f"{CELL}/s0_n.json drawn x = ")]
    corners = [line for line in detail if line.startswith(f"{CELL}/s0_n.json corner x = ")]
    assert len(drawn) == 3 and len(corners) == 2
    assert corners[1].startswith(f"{CELL}/s0_n.json corner x = (+1.0000 -1.0000 +1.0000 +1.0000 -1.0000 -1.0000)")
    assert " against surface " in corners[0] and all(" against surface " in line for line in drawn)
    # the weak corner is a design run; the runs lie on the surface, so the refit gives its value
    assert f" against refit without run {WEAK_RUN} " in corners[1]
    assert _number(corners[1], "predicted_fc") == _number(corners[1], "surface_fc")
    points = drawn + corners
    assert all("simulated_fc" in line and "ratio" in line for line in points)
    ratios = {line: float(re.search(r" ratio (\S+)", line).group(1)) for line in points}
    # the linear surface holds inside the cube and misses at its corners, where the quadratic terms count
    assert max(ratios[line] for line in drawn) <= 1.0
    assert figures["worst_corner_ratio"] == pytest.approx(max(ratios[line] for line in corners), rel=1e-3)
    assert figures["worst_unseen_ratio"] == pytest.approx(max(ratios.values()), rel=1e-3)
    transients = int((folder / "transients.txt").read_text())
    assert transients == sum(int(re.search(r"transients (\d+)", line).group(1)) for line in points)


def test_bench_from_another_folder_is_served_by_the_cache(tmp_path, signoff_inputs, monkeypatch, capsys,
                                                          two_corners):
    """Signoff hands each run its header and netlist in a folder of its own, as it does a planted fault's copy."""
    _surface(tmp_path / "surfaces")
    runs_file, cache = tmp_path / "runs.txt", tmp_path / "cache"
    monkeypatch.setenv("NEQUA_STATS", str(runs_file))
    found = []
    for copy in ("first", "second"):
        inputs = []
        for src in signoff_inputs:
            (tmp_path / copy).mkdir(exist_ok=True)
            inputs.append(tmp_path / copy / src.name)
            inputs[-1].write_bytes(src.read_bytes())
        _env(monkeypatch, inputs, tmp_path / copy / "signoff")
        assert bench.main(["--surfaces", str(tmp_path / "surfaces"), "--names", f"{CELL}:n", "--seed", "20261",
                           "--points", "2", "--corners", "face", "-j", "2", "--cache", str(cache)]) == 0
        found.append((_figures(capsys.readouterr().out), len(runs_file.read_text().splitlines())))
    (first, first_runs), (second, second_runs) = found
    assert first["judged"] == 4 and first_runs > 0
    assert second == first and second_runs == first_runs


def test_bench_on_doubled_coefficients(tmp_path, signoff_inputs, monkeypatch, capsys, two_corners):
    _surface(tmp_path / "surfaces", {k: 2 * v for k, v in LINEAR.items()})
    _env(monkeypatch, signoff_inputs, tmp_path / "signoff")
    assert _main(tmp_path / "surfaces") == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["judged"] == 5 and figures["worst_unseen_ratio"] > 1.0


def test_bench_on_an_empty_folder_judges_nothing_and_fails(tmp_path, signoff_inputs, monkeypatch, capsys):
    (tmp_path / "surfaces").mkdir()
    _env(monkeypatch, signoff_inputs, tmp_path / "signoff")
    assert _main(tmp_path / "surfaces") != 0
    figures = _figures(capsys.readouterr().out)
    assert figures == {"left_out": 2, "judged": 0, "corners_judged": 0, "corners_refitted": 0,
                       "corners_against_surface": 0}


def test_bench_with_a_garbled_surface_fails_naming_it(tmp_path, signoff_inputs, monkeypatch, capsys):
    path = _surface(tmp_path / "surfaces")
    path.write_text("{")
    _env(monkeypatch, signoff_inputs, tmp_path / "signoff")
    assert _main(tmp_path / "surfaces") == 1
    assert str(path) in capsys.readouterr().err


def test_bench_outside_signoff_or_at_another_corner(tmp_path, signoff_inputs, monkeypatch, capsys):
    (tmp_path / "surfaces").mkdir()
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert _main(tmp_path / "surfaces") == 2
    _env(monkeypatch, signoff_inputs, tmp_path / "signoff")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert _main(tmp_path / "surfaces") == 1
    assert "fitted at tt" in capsys.readouterr().err


def _copy_run(copy, signoff_inputs, surfaces, folder):
    header, netlist = signoff_inputs
    folder.mkdir(parents=True)
    env = dict(os.environ, PYTHONPATH=str(copy), SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25",
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "nequa.confirm.surface", "--surfaces", str(surfaces), "--names",
                           f"{CELL}:n", "--seed", "20261", "--points", "1", "--corners", "face", "-j", "1"],
                          cwd=copy, env=env,
                          capture_output=True, text=True)


def test_tfin_by_altermod_fails_the_bench(tmp_path, signoff_inputs):
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "nequa", copy / "nequa", ignore=shutil.ignore_patterns("__pycache__"))
    _surface(tmp_path / "surfaces")
    clean = _copy_run(copy, signoff_inputs, tmp_path / "surfaces", tmp_path / "clean")
    assert clean.returncode == 0, clean.stderr
    assert "judged = 17" in clean.stdout and "corners_judged = 16" in clean.stdout
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert "altermod {device.model} tfin" in (copy / "nequa" / "confirm" / "surface.py").read_text()
    planted = _copy_run(copy, signoff_inputs, tmp_path / "surfaces", tmp_path / "planted")
    assert planted.returncode != 0
    assert "no such parameter tfin" in planted.stderr
    assert "judged" not in planted.stdout
