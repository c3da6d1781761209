"""The corner study (nequa.studies.surface_corners): which corners each option fits, leave-one-out against a refit
without the run, the ln Qcrit back-transform, and records it must refuse."""
import json

import numpy as np
import pytest

from nequa import doe, surface
from nequa.studies import surface_corners

WEAK = (1.0, -1.0, 1.0, 1.0, -1.0, -1.0)


def true_fc(x):
    x = np.atleast_2d(x)
    return 3.9 - 0.09 * x[:, 0] - 0.28 * x[:, 3] + 0.68 * x[:, 4] + 1.28 * x[:, 5] + 0.05 * x[:, 5] ** 2 \
        + 0.12 * x[:, 4] * x[:, 5]


def record(corner_offsets=None, fresh_offset=0.0):
    """A surface record of a quadratic Qcrit with 0.01 fC noise on the design runs, its corners offset by
    CORNER_OFFSETS {index: fC}."""
    rng = np.random.default_rng(7)
    design, fresh, corners = doe.design(6, fraction=None), doe.fresh(6), doe.corners(6)
    y = true_fc(design) + 0.01 * rng.standard_normal(len(design))
    corner_y = true_fc(corners)
    for i, dq in (corner_offsets or {}).items():
        corner_y[i] += dq
    return {"cell": "INVx1_ASAP7_75t_R", "state": "s1", "strike": "p", "transients": 1393,
            "runs": [{"x": list(x), "qcrit_fc": float(q)} for x, q in zip(design, y)],
            "fresh": [{"x": list(x), "simulated_fc": float(q) + fresh_offset} for x, q in zip(fresh, true_fc(fresh))],
            "corners": [{"x": list(x), "simulated_fc": float(q), "judged_by": "search", "transients": 7}
                        for x, q in zip(corners, corner_y)]}


def put(tmp_path, rec, name="INVx1_ASAP7_75t_R/s1_p.json"):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rec))
    return path


def weak_index():
    return [tuple(c) for c in doe.corners(6)].index(WEAK)


def test_fitted_corners_of_each_option():
    cube = doe.corners(6)
    assert not surface_corners.fitted_mask(cube, "a").any() and not surface_corners.fitted_mask(cube, "c").any()
    plus, minus = surface_corners.fitted_mask(cube, "b_plus"), surface_corners.fitted_mask(cube, "b_minus")
    assert plus.sum() == minus.sum() == 32 and not (plus & minus).any()
    assert minus[weak_index()] and not plus[weak_index()]
    assert surface_corners.fitted_mask(cube, "b_all").all()


def test_every_option_holds_on_a_quadratic(tmp_path):
    rec = surface_corners.read_record(put(tmp_path, record()))
    for option in ("a", "b_plus", "b_minus", "b_all"):
        f = surface_corners.evaluate(rec, option)
        assert f["holds"] and f["worst_corner_ratio"] < 0.3 and f["worst_fresh_ratio"] < 0.1
    # a quadratic in ln Qcrit bends away from a quadratic Qcrit at the corners
    assert (surface_corners.evaluate(rec, "c")["worst_corner_ratio"]
            > 4 * surface_corners.evaluate(rec, "a")["worst_corner_ratio"])
    assert surface_corners.evaluate(rec, "b_minus")["runs"] == 137
    assert surface_corners.evaluate(rec, "b_all")["runs"] == 169


def test_leave_one_out_equals_a_refit_without_the_corner(tmp_path):
    """A weak corner 0.3 fC below the quadratic: fitted in b_minus and judged by e/(1 - h), which must equal the
    miss of a fit made without it."""
    rec = surface_corners.read_record(put(tmp_path, record({weak_index(): -0.3})))
    f = surface_corners.evaluate(rec, "b_minus")
    mask = surface_corners.fitted_mask(rec["corner_x"], "b_minus")
    keep = mask.copy()
    keep[weak_index()] = False
    terms = surface.quadratic_terms(6)
    refit = surface.fit(np.vstack([rec["design_x"], rec["corner_x"][keep]]),
                        np.concatenate([rec["design_y"], rec["corner_y"][keep]]), terms)
    predicted = float(surface.predict(terms, refit.coef, np.array(WEAK))[0])
    simulated = rec["corner_y"][weak_index()]
    expected = abs(predicted - simulated) / max(0.05 * simulated, 0.02)
    assert f["worst_corner_x"] == list(WEAK) and f["worst_corner_fitted"]
    assert f["worst_corner_ratio"] == pytest.approx(expected, rel=1e-9)
    assert f["worst_corner_ratio"] > 1 and not f["holds"]
    # its fitted residual alone is smaller than the leave-one-out error
    full = surface.fit(np.vstack([rec["design_x"], rec["corner_x"][mask]]),
                       np.concatenate([rec["design_y"], rec["corner_y"][mask]]), terms)
    row = len(rec["design_x"]) + int(np.flatnonzero(mask).tolist().index(weak_index()))
    assert abs(full.residuals[row]) < abs(predicted - simulated)


def test_unfitted_corner_is_judged_by_its_search(tmp_path):
    rec = surface_corners.read_record(put(tmp_path, record({weak_index(): -0.3})))
    f = surface_corners.evaluate(rec, "b_plus")
    assert f["worst_corner_x"] == list(WEAK) and not f["worst_corner_fitted"]
    simulated = rec["corner_y"][weak_index()]
    assert f["worst_corner_error_pct"] == pytest.approx(100 * 0.3 / simulated, rel=0.05)


@pytest.mark.parametrize("order", [(0, 63), (63, 0)])
def test_worst_corner_in_either_order(tmp_path, order):
    rec = surface_corners.read_record(put(tmp_path, record({order[0]: -0.4, order[1]: 0.1})))
    assert surface_corners.evaluate(rec, "a")["worst_corner_x"] == doe.corners(6)[order[0]].tolist()


def test_ln_fit_is_judged_on_qcrit(tmp_path):
    rec = surface_corners.read_record(put(tmp_path, record()))
    f = surface_corners.evaluate(rec, "c")
    assert f["response"] == "ln Qcrit"
    terms = surface.quadratic_terms(6)
    by_hand = surface.fit(rec["design_x"], np.log(rec["design_y"]), terms)
    corner_fc = np.exp(surface.predict(terms, by_hand.coef, rec["corner_x"]))
    ratios = np.abs(corner_fc - rec["corner_y"]) / np.maximum(0.05 * rec["corner_y"], 0.02)
    assert f["worst_corner_ratio"] == pytest.approx(ratios.max(), rel=1e-9)
    assert f["r2"] == pytest.approx(by_hand.r2, rel=1e-12)


def test_records_the_study_refuses(tmp_path):
    rec = record()
    rec["corners"] = rec["corners"][:63]
    with pytest.raises(surface_corners.StudyError, match="not the 64 of the cube"):
        surface_corners.read_record(put(tmp_path, rec))
    rec = record()
    rec["corners"][5]["judged_by"] = "leave-one-out"
    with pytest.raises(surface_corners.StudyError, match="not searched on its own"):
        surface_corners.read_record(put(tmp_path, rec))
    rec = record()
    del rec["fresh"]
    with pytest.raises(surface_corners.StudyError, match="no fresh"):
        surface_corners.read_record(put(tmp_path, rec))
    rec = record()
    rec["runs"][3]["qcrit_fc"] = None
    with pytest.raises(surface_corners.StudyError, match="runs are not six finite inputs"):
        surface_corners.read_record(put(tmp_path, rec))
    path = put(tmp_path, record())
    path.write_text("{")
    with pytest.raises(surface_corners.StudyError, match="unreadable"):
        surface_corners.read_record(path)
    with pytest.raises(surface_corners.StudyError, match="no surface records"):
        surface_corners.study(tmp_path / "none")


def test_main_writes_the_summary(tmp_path, capsys):
    put(tmp_path / "s", record({weak_index(): -0.3}))
    target = tmp_path / "study.json"
    assert surface_corners.main(["--surfaces", str(tmp_path / "s"), "--build-command", "nequa surface (test)",
                              "--build-commit", "0000000", "--write", str(target)]) == 0
    study = json.loads(target.read_text())
    assert study["summary"]["a"]["holds"] == 0 and study["summary"]["b_minus"]["holds"] == 0
    assert study["summary"]["b_plus"]["runs"] == 137
    assert "a: 0 of 1 hold" in capsys.readouterr().out
