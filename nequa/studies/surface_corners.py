"""Corner study of the Qcrit surfaces: which design and fit keep every corner of the input cube and every fresh
point within max(5 %, 0.02 fC), refitted from one build whose records hold the 105 design runs, the 30 fresh
points and a search at each of the 64 corners (non-critical parameters nominal).

Options, each the 28-term quadratic of the thesis (Section 3.2, equation 3.14) by least squares:
  a        the 105 runs (100 Latin-hypercube runs and 5 centre replicates)
  b_plus   the 105 runs and the half fraction of the corners with x1 x2 x3 x4 x5 x6 = +1 (2^(6-1), I = +ABCDEF)
  b_minus  the 105 runs and the other half, I = -ABCDEF, which holds (+1, -1, +1, +1, -1, -1)
  b_all    the 105 runs and all 64 corners
  c        the 105 runs, fitted to ln Qcrit and judged on Qcrit = exp(fit)
A fitted corner is judged by its leave-one-out error e_i/(1 - h_ii) (thesis B.10), the others by their search.
The corner runs of the b options are the acceptance searches, at nominal non-critical parameters, as the corner
runs of the adopted design are.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from nequa import doe, surface
from nequa.reports import commit_of_tree

OPTIONS = ("a", "b_plus", "b_minus", "b_all", "c")
ABOUT = {
    "a": "105 runs, quadratic in Qcrit",
    "b_plus": "105 runs + 32 corners (I = +ABCDEF), quadratic in Qcrit",
    "b_minus": "105 runs + 32 corners (I = -ABCDEF), quadratic in Qcrit",
    "b_all": "105 runs + 64 corners, quadratic in Qcrit",
    "c": "105 runs, quadratic in ln Qcrit",
}


class StudyError(ValueError):
    """A record the study cannot use: garbled, or without its corner searches."""


def fraction_sign(option: str) -> int | None:
    return {"b_plus": 1, "b_minus": -1, "b_all": 0}.get(option)


def fitted_mask(corner_x: np.ndarray, option: str) -> np.ndarray:
    """Which corners the option fits."""
    sign = fraction_sign(option)
    if sign is None:
        return np.zeros(len(corner_x), dtype=bool)
    if sign == 0:
        return np.ones(len(corner_x), dtype=bool)
    return np.prod(corner_x, axis=1) == sign


def _points(record: dict, key: str, value: str, path: Path) -> tuple[np.ndarray, np.ndarray]:
    rows = record.get(key)
    if not isinstance(rows, list) or not rows:
        raise StudyError(f"{path}: no {key}")
    try:
        x = np.array([r["x"] for r in rows], dtype=float)
        y = np.array([r[value] for r in rows], dtype=float)
    except (KeyError, TypeError, ValueError) as err:
        raise StudyError(f"{path}: {key} without x or {value}: {err}") from err
    if x.ndim != 2 or x.shape[1] != 6 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise StudyError(f"{path}: {key} are not six finite inputs with a positive Qcrit each")
    return x, y


def read_record(path: Path) -> dict:
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise StudyError(f"{path}: unreadable surface record: {err}") from err
    design_x, design_y = _points(record, "runs", "qcrit_fc", path)
    fresh_x, fresh_y = _points(record, "fresh", "simulated_fc", path)
    corner_x, corner_y = _points(record, "corners", "simulated_fc", path)
    if len(design_x) != doe.DESIGN_RUNS + doe.CENTRE_RUNS:
        raise StudyError(f"{path}: {len(design_x)} design runs, the study refits the "
                         f"{doe.DESIGN_RUNS + doe.CENTRE_RUNS} of the hypercube and its centre")
    if any(c.get("judged_by") != "search" for c in record["corners"]):
        raise StudyError(f"{path}: a corner was not searched on its own")
    if not np.array_equal(corner_x, doe.corners(6)):
        raise StudyError(f"{path}: the corners are not the 64 of the cube in standard order")
    return {"name": f"{record['cell']}/{record['state']}_{record['strike']}", "cell": record["cell"],
            "state": record["state"], "strike": record["strike"], "design_x": design_x, "design_y": design_y,
            "fresh_x": fresh_x, "fresh_y": fresh_y, "corner_x": corner_x, "corner_y": corner_y,
            "transients": int(record["transients"]),
            "corner_transients": int(sum(c["transients"] for c in record["corners"]))}


def evaluate(rec: dict, option: str) -> dict:
    """Fit, ANOVA and acceptance figures of one option on one record."""
    if option not in OPTIONS:
        raise StudyError(f"unknown option {option}: one of {', '.join(OPTIONS)}")
    terms = surface.quadratic_terms(6)
    mask = fitted_mask(rec["corner_x"], option)
    x = np.vstack([rec["design_x"], rec["corner_x"][mask]])
    y = np.concatenate([rec["design_y"], rec["corner_y"][mask]])
    log = option == "c"
    response = np.log(y) if log else y
    fitted = surface.fit(x, response, terms)
    table = surface.anova(x, response, fitted)

    def back(v):
        return np.exp(v) if log else v

    fresh_pred = back(surface.predict(terms, fitted.coef, rec["fresh_x"]))
    fresh_ratio = surface.unseen_ratio(rec["fresh_y"], fresh_pred)
    corner_pred = back(surface.predict(terms, fitted.coef, rec["corner_x"]))
    rows = np.flatnonzero(mask)
    first = len(rec["design_x"])
    loo = fitted.residuals[first:] / (1.0 - fitted.leverage[first:])
    corner_pred[rows] = back(response[first:] - loo)
    corner_ratio = surface.unseen_ratio(rec["corner_y"], corner_pred)
    worst_c = int(np.argmax(corner_ratio))
    worst_f = int(np.argmax(fresh_ratio))
    return {"option": option, "runs": len(x), "corners_fitted": int(mask.sum()),
            "response": "ln Qcrit" if log else "Qcrit",
            "r2": fitted.r2, "r2_press": fitted.r2_press, "f1": table["f1"], "f1_crit": table["f1_crit"],
            "f2": table["f2"], "f2_crit": table["f2_crit"], "case": table["case"],
            "worst_fresh_ratio": float(fresh_ratio[worst_f]),
            "worst_corner_ratio": float(corner_ratio[worst_c]),
            "worst_corner_x": rec["corner_x"][worst_c].tolist(),
            "worst_corner_error_pct": float(100 * (corner_pred[worst_c] / rec["corner_y"][worst_c] - 1)),
            "worst_corner_fitted": bool(mask[worst_c]),
            "worst_unfitted_corner_ratio": float(corner_ratio[~mask].max()) if (~mask).any() else None,
            "worst_fitted_corner_ratio": float(corner_ratio[mask].max()) if mask.any() else None,
            "holds": bool(fresh_ratio.max() <= 1.0 and corner_ratio.max() <= 1.0)}


def study(folder: Path) -> list[dict]:
    paths = sorted(p for p in folder.glob("*/*.json"))
    if not paths:
        raise StudyError(f"no surface records under {folder}")
    out = []
    for path in paths:
        rec = read_record(path)
        out.append({"surface": rec["name"], "cell": rec["cell"], "state": rec["state"], "strike": rec["strike"],
                    "transients": rec["transients"], "corner_transients": rec["corner_transients"],
                    "options": {o: evaluate(rec, o) for o in OPTIONS}})
    return out


def summary(rows: list[dict]) -> dict:
    """Per option: surfaces that hold, worst fresh and corner ratio over all surfaces."""
    out = {}
    for option in OPTIONS:
        figures = [r["options"][option] for r in rows]
        out[option] = {"about": ABOUT[option], "runs": figures[0]["runs"],
                       "holds": sum(f["holds"] for f in figures), "surfaces": len(figures),
                       "worst_fresh_ratio": max(f["worst_fresh_ratio"] for f in figures),
                       "worst_corner_ratio": max(f["worst_corner_ratio"] for f in figures)}
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m nequa.studies.surface_corners", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--surfaces", required=True, type=Path,
                   help="folder CELL/STATE_STRIKE[.rejected].json of a build with its corners searched")
    p.add_argument("--build-command", required=True, help="the command that made the build")
    p.add_argument("--build-commit", required=True, help="the commit of the build")
    p.add_argument("--write", required=True, type=Path, help="JSON summary to write (reports/surface_study.json)")
    a = p.parse_args(argv)
    try:
        rows = study(a.surfaces)
    except (StudyError, surface.FitError) as err:
        print(f"surface_corners: {err}", file=sys.stderr)
        return 2
    command = "python3 -m nequa.studies.surface_corners " + " ".join(sys.argv[1:] if argv is None else argv)
    result = {"generated_by": command, "commit": commit_of_tree(), "build_command": a.build_command,
              "build_commit": a.build_commit, "options": OPTIONS, "summary": summary(rows), "surfaces": rows}
    a.write.parent.mkdir(parents=True, exist_ok=True)
    a.write.write_text(json.dumps(result, indent=1) + "\n")
    for option, s in result["summary"].items():
        print(f"{option}: {s['holds']} of {s['surfaces']} hold, worst fresh {s['worst_fresh_ratio']:.3f}, "
              f"worst corner {s['worst_corner_ratio']:.3f} ({s['about']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
