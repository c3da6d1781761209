"""reports/surface.md from a surface build: per surface the fit, its ANOVA and its fresh and corner errors, the
sensitivities, the second simulation, the corner study, the cost and the opening brackets; optionally PNGs of
the fresh-point errors and the main effects."""
from __future__ import annotations

import math
import os
import textwrap
from pathlib import Path

import numpy as np

from nequa import kit, params, surface
from nequa.cells import KINDS
from nequa.reports import ReportError, _numbers, _read_json
from nequa.reports.cost import (centre_search, largest_supply_a, opening_rows, searched, searches, settled_starts,
                                use_case_1_transients)


SURFACE_KEYS = ("cell", "state", "when", "strike", "terms", "coef_fc", "r2", "r2_press", "anova", "worst_unseen",
                "worst_corner", "fresh", "corners", "runs", "transients", "ngspice_cpu_s", "passed_over",
                "centre_check")
STRIKES = ("n", "p")
FRESH_BOUND_PCT = 5.0
PROCESS_INPUTS = 4       # x1 to x4; x5 and x6 are supply and load
FLAVOUR_COLOURS = {"R": "tab:blue", "L": "tab:orange", "SL": "tab:green"}


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and bool(np.isfinite(value))


def _check_surface(rec: dict, path: Path) -> None:
    """Every field of a surface record that the tables and figures read."""
    for key in SURFACE_KEYS:
        if key not in rec:
            raise ReportError(f"{path} has no {key}")
    try:
        kind, _ = kit.split_cell_name(rec["cell"])
    except (kit.KitError, TypeError) as err:
        raise ReportError(f"{path}: {err}") from err
    if kind not in KINDS or rec["strike"] not in STRIKES:
        raise ReportError(f"{path}: {rec['cell']} with a {rec['strike']}-strike is not a NEQUA cell and strike")
    anova = rec["anova"]
    worst = rec["worst_unseen"]
    numbers = {"r2": rec["r2"], "r2_press": rec["r2_press"], "ngspice_cpu_s": rec["ngspice_cpu_s"]}
    if isinstance(anova, dict):
        numbers.update({f"anova {k}": anova.get(k) for k in ("f1", "f1_crit", "f2", "f2_crit")})
    if isinstance(worst, dict):
        numbers["worst_unseen ratio"] = worst.get("ratio")
    if isinstance(rec["worst_corner"], dict):
        numbers["worst_corner ratio"] = rec["worst_corner"].get("ratio")
    centre = rec["centre_check"] if isinstance(rec["centre_check"], dict) else {}
    numbers.update({f"centre_check {k}": centre.get(k) for k in ("simulated_fc", "predicted_fc", "bias_pct")})
    wrong = [k for k, v in numbers.items() if not _number(v)]
    if not isinstance(anova, dict) or not isinstance(anova.get("case"), int):
        wrong.append("anova case")
    if not isinstance(worst, dict):
        wrong.append("worst_unseen")
    if not isinstance(rec["worst_corner"], dict) or not isinstance(rec["worst_corner"].get("x"), list):
        wrong.append("worst_corner")
    if not isinstance(rec["corners"], list) or not rec["corners"] or not all(
            isinstance(c, dict) and c.get("judged_by") in ("search", "leave-one-out") for c in rec["corners"]):
        wrong.append("corners")
    if not isinstance(rec["transients"], int) or not isinstance(rec["runs"], list):
        wrong.append("transients or runs")
    if not isinstance(rec["passed_over"], list) or not all(isinstance(p, str) for p in rec["passed_over"]):
        wrong.append("passed_over")
    if wrong:
        raise ReportError(f"{path}: {', '.join(wrong)} missing or not a number")

    # coefficients
    terms, coef = rec["terms"], rec["coef_fc"]
    if not (isinstance(terms, list) and all(isinstance(t, str) for t in terms) and _numbers(coef)
            and len(terms) == len(coef) and all(np.isfinite(coef))):
        raise ReportError(f"{path}: terms and coef_fc must be equally long lists of names and finite numbers")
    try:
        centre_fc = float(surface.predict(terms, coef, np.zeros(len(params.INPUTS)))[0])
    except surface.FitError as err:
        raise ReportError(f"{path}: {err}") from err
    if centre_fc <= 0:
        raise ReportError(f"{path}: the fitted Qcrit at the centre is {centre_fc:.4g} fC, not positive")

    # fresh points
    fresh = rec["fresh"]
    if not isinstance(fresh, list) or not fresh or not all(
            isinstance(f, dict) and _number(f.get("simulated_fc")) and f["simulated_fc"] > 0
            and _number(f.get("error_fc")) for f in fresh):
        raise ReportError(f"{path}: every fresh point needs a positive simulated_fc and an error_fc")
    if not all(isinstance(r, dict) and _number(r.get("supply_a"))
               for r in rec["runs"] + fresh + searched(rec) + centre_search(rec)):
        raise ReportError(f"{path}: every run, fresh point, searched corner and the centre search needs the supply "
                          "current of its start (supply_a)")


def design_of(records: list[dict]) -> tuple[int, int, int, tuple[float, ...]]:
    """Runs, centre replicates, corners and the signs of x1...xk over those corners, read from the records' runs,
    which must be one design with the non-critical parameters drawn off the corners and nominal at them."""
    found = set()
    for rec in records:
        x = np.array([r["x"] for r in rec["runs"]], dtype=float)
        at_corner = np.all(np.abs(x) == 1, axis=1)
        if not all((r.get("noncritical") == "nominal") if c else isinstance(r.get("noncritical"), dict)
                   for r, c in zip(rec["runs"], at_corner)):
            raise ReportError(f"{rec['cell']}/{rec['state']}_{rec['strike']}: a design run off the corners without "
                              "drawn non-critical parameters, or one at a corner with them drawn")
        signs = tuple(sorted(set(np.prod(x[at_corner], axis=1).tolist())))
        found.add((len(x), int(np.sum(np.all(x == 0, axis=1))), int(at_corner.sum()), signs))
    if len(found) != 1:
        raise ReportError(f"the surfaces were fitted on different designs: {sorted(found)}")
    return found.pop()


def design_words(records: list[dict]) -> str:
    total, centre, corner, _ = design_of(records)
    return (f"{total} runs ({total - centre - corner} Latin-hypercube runs and {centre} centre replicates with the "
            f"non-critical card parameters drawn with 1 % spread, and {corner} corners of the input cube with them "
            f"nominal)")


def load_surfaces(out: Path) -> tuple[dict, list[dict], list[dict]]:
    """surface/run.json, the written surfaces and the rejected ones of a build folder, each in report order."""
    folder = out / "surface"
    if not (folder / "run.json").is_file():
        raise ReportError(f"missing {folder / 'run.json'}: run nequa surface first")
    run = _read_json(folder / "run.json")
    for key in ("command", "commit", "jobs", "wall_s", "surfaces", "left_out"):
        if key not in run:
            raise ReportError(f"{folder / 'run.json'} has no {key}")
    written, rejected = [], []
    for path in sorted(folder.glob("*/*.json")):
        rec = _read_json(path)
        _check_surface(rec, path)
        (rejected if path.name.endswith(".rejected.json") else written).append(rec)
    if not written and not rejected:
        raise ReportError(f"no surface in {folder}")
    return run, sorted(written, key=surface_order), sorted(rejected, key=surface_order)


def surface_order(rec: dict) -> tuple:
    """Cell kind, flavour (R, L, SL), strike, state."""
    kind, flavour = kit.split_cell_name(rec["cell"])
    return list(KINDS).index(kind), list(kit.FLAVOURS).index(flavour), STRIKES.index(rec["strike"]), rec["state"]


def _left_out_order(entry: dict) -> tuple:
    cell, _, stem = str(entry.get("surface", "")).partition("/")
    state, _, strike = stem.rpartition("_")
    try:
        return (0,) + surface_order({"cell": cell, "state": state, "strike": strike})
    except (kit.KitError, ValueError):
        return 1, str(entry.get("surface", ""))


def strongest_process_input(peaks: list[tuple[int, float, dict]]) -> tuple[int, float, dict]:
    """The first of PEAKS (ranked by strongest_inputs) that is a process input, x1 to x4."""
    return next(peak for peak in peaks if peak[0] < PROCESS_INPUTS)


def fresh_error(rec: dict) -> tuple[float, float]:
    """Mean of predicted − simulated over the fresh points, in fC and in % of the mean simulated Qcrit."""
    mean_fc = float(np.mean([f["error_fc"] for f in rec["fresh"]]))
    return mean_fc, 100 * mean_fc / float(np.mean([f["simulated_fc"] for f in rec["fresh"]]))


# SENSITIVITIES

def main_effect_fc(terms, coef, index: int) -> float:
    """Change of the fitted Qcrit from x_i = -1 to x_i = +1 with the other inputs at 0 (i = INDEX + 1)."""
    ends = np.zeros((2, len(params.INPUTS)))
    ends[:, index] = (-1.0, 1.0)
    low, high = surface.predict(terms, coef, ends)
    return float(high - low)


def interaction_fc(terms, coef, i: int, j: int) -> float:
    """Half the change of the main effect of input I from input J at -1 to J at +1, the others at 0."""
    corners = np.zeros((4, len(params.INPUTS)))
    corners[:, i] = (-1.0, 1.0, -1.0, 1.0)
    corners[:, j] = (-1.0, -1.0, 1.0, 1.0)
    q = surface.predict(terms, coef, corners)
    return float(((q[3] - q[2]) - (q[1] - q[0])) / 2)


def largest_interaction(terms, coef) -> tuple[str, float]:
    """The pair of inputs of largest |interaction effect| (the first of equal ones), as term name and effect."""
    best = None
    count = len(params.INPUTS)
    for i in range(count):
        for j in range(i + 1, count):
            effect = interaction_fc(terms, coef, i, j)
            if best is None or abs(effect) > abs(best[1]):
                best = (f"x{i + 1}*x{j + 1}", effect)
    return best


def sensitivities(rec: dict) -> dict:
    """Centre value, main effects and the largest interaction of one surface, in fC and in % of the centre."""
    terms, coef = rec["terms"], rec["coef_fc"]
    centre_fc = float(surface.predict(terms, coef, np.zeros(len(params.INPUTS)))[0])
    main_fc = [main_effect_fc(terms, coef, i) for i in range(len(params.INPUTS))]
    term, effect_fc = largest_interaction(terms, coef)
    kind, flavour = kit.split_cell_name(rec["cell"])
    return {"cell": rec["cell"], "state": rec["state"], "strike": rec["strike"], "kind": kind, "flavour": flavour,
            "centre_fc": centre_fc, "main_fc": main_fc, "main_pct": [100 * m / centre_fc for m in main_fc],
            "interaction": term, "interaction_fc": effect_fc, "interaction_pct": 100 * effect_fc / centre_fc}


def strongest_inputs(rows: list[dict]) -> dict[str, list[tuple[int, float, dict]]]:
    """Per cell kind, the inputs ranked by their largest |main effect| in % over the kind's surfaces, each with
    that effect and its surface. Equal effects keep surface order, then input order."""
    ranked = {}
    for kind in KINDS:
        mine = sorted((r for r in rows if r["kind"] == kind), key=surface_order)
        if not mine:
            continue
        peaks = []
        for index in range(len(params.INPUTS)):
            top = max(mine, key=lambda r: abs(r["main_pct"][index]))
            peaks.append((index, top["main_pct"][index], top))
        ranked[kind] = sorted(peaks, key=lambda p: -abs(p[1]))
    return ranked


def _input_range(item) -> str:
    low = f"{item.low:g}"
    high = f"+{item.high:g}" if item.low < 0 else f"{item.high:g}"
    return f"{low} to {high} {item.unit}"


def _effect(value_fc: float, value_pct: float) -> str:
    return f"{value_fc:+.3f} ({value_pct:+.1f} %)"


# SECOND SIMULATION

def load_main_effect(out: Path, written: list[dict]) -> dict | None:
    """OUT/surface/main_effect.json checked against itself and this build's surface, or None when absent."""
    path = out / "surface" / "main_effect.json"
    if not path.exists():
        return None
    data = _read_json(path)
    texts = [k for k in ("surface", "input", "command", "commit") if not isinstance(data.get(k), str)]
    numbers = [k for k in ("fit_fc", "direct_fc", "ratio", "within") if not _number(data.get(k))]
    if texts or numbers:
        raise ReportError(f"garbled {path}: {', '.join(texts + numbers)} missing or of the wrong type")
    if data["input"] not in params.NAMES:
        raise ReportError(f"garbled {path}: input {data['input']} is not one of {', '.join(params.NAMES)}")
    index = params.NAMES.index(data["input"])
    direct = data.get("direct")
    if not (isinstance(direct, list) and len(direct) == 2 and all(isinstance(d, dict) for d in direct)):
        raise ReportError(f"garbled {path}: direct must hold two searches")
    for side, search in zip((-1.0, 1.0), direct):
        point = np.zeros(len(params.INPUTS))
        point[index] = side
        if not (_numbers(search.get("x")) and len(search["x"]) == len(point) and np.allclose(search["x"], point)):
            raise ReportError(f"garbled {path}: the searches must sit at {data['input']} = -1 and +1, the other "
                              f"inputs at 0")
        if not (all(_number(search.get(k)) for k in ("qcrit_fc", "lo_fc", "hi_fc"))
                and isinstance(search.get("transients"), int)
                and search["lo_fc"] <= search["qcrit_fc"] <= search["hi_fc"]):
            raise ReportError(f"garbled {path}: a search without its Qcrit inside its bracket or its transients")

    # the stored figures against each other
    direct_fc = direct[1]["qcrit_fc"] - direct[0]["qcrit_fc"]
    if direct_fc == 0 or not math.isclose(data["direct_fc"], direct_fc, rel_tol=1e-6, abs_tol=1e-9):
        raise ReportError(f"garbled {path}: direct_fc {data['direct_fc']:.6g} is not the second search less the "
                          f"first, {direct_fc:.6g} fC")
    ratio = data["fit_fc"] / direct_fc
    if not math.isclose(data["ratio"], ratio, rel_tol=1e-6):
        raise ReportError(f"garbled {path}: ratio {data['ratio']:.6g} is not fit_fc / direct_fc = {ratio:.6g}")
    agrees = abs(ratio - 1) <= data["within"]
    if "agrees" in data and data["agrees"] is not agrees:
        raise ReportError(f"garbled {path}: agrees is {data['agrees']}, but the ratio {ratio:.4f} is "
                          f"{'inside' if agrees else 'outside'} 1 ± {data['within']:g}")

    # the same surface in this build
    named = {f"{r['cell']}/{r['state']}_{r['strike']}": r for r in written}
    if data["surface"] not in named:
        raise ReportError(f"{path} compares {data['surface']}, which this build did not write")
    rec = named[data["surface"]]
    fit_fc = main_effect_fc(rec["terms"], rec["coef_fc"], index)
    if not math.isclose(data["fit_fc"], fit_fc, rel_tol=1e-6, abs_tol=1e-9):
        raise ReportError(f"{path}: fitted main effect {data['fit_fc']:.6g} fC, but {data['surface']} of this "
                          f"build gives {fit_fc:.6g} fC")
    return dict(data, direct_fc=direct_fc, ratio=ratio, agrees=agrees)


def _second_simulation(out: Path, written: list[dict], surface_commit: str) -> list[str]:
    lines = ["", "## Second simulation", ""]
    check = load_main_effect(out, written)
    if check is None:
        return lines + [f"The direct comparison was not run for this build, as there is no "
                        f"{out / 'surface' / 'main_effect.json'}. No main effect in this report has been checked "
                        "against direct searches."]
    item = params.INPUTS[params.NAMES.index(check["input"])]
    low, high = check["direct"]
    resolution = f" to {100 * check['rel_tol']:g} %" if _number(check.get("rel_tol")) else ""
    lines += [f"The fitted main effect of {item.name} ({item.what}) on {check['surface']} is compared with two "
              f"direct Qcrit searches{resolution} at {item.name} = −1 and +1, the other inputs at 0 and the "
              f"non-critical parameters nominal. The comparison passes when fit over direct lies within "
              f"1 ± {check['within']:g}.", "",
              "| search | x1..x6 | Qcrit (fC) | bracket (fC) | transients |", "|---|---|---|---|---|"]
    for label, search in (("first", low), ("second", high)):
        point = ", ".join(f"{v:g}" for v in search["x"])
        lines.append(f"| {label} | ({point}) | {search['qcrit_fc']:.4f} | {search['lo_fc']:.4f}–"
                     f"{search['hi_fc']:.4f} | {search['transients']} |")
    lines += ["", "| comparison | value |", "|---|---|",
              f"| surface | {check['surface']} |", f"| input | {item.name}, {item.what} |",
              f"| fitted main effect | {check['fit_fc']:+.4f} fC |",
              f"| direct main effect (second − first) | {check['direct_fc']:+.4f} fC |",
              f"| fit / direct | {check['ratio']:.4f} |",
              f"| result | {'pass' if check['agrees'] else 'miss'} against ±{100 * check['within']:g} % |",
              f"| command | `{check['command']}` |", f"| commit | `{check['commit']}` |"]
    if check["commit"] != surface_commit:
        lines += ["", f"The direct searches were made at commit `{check['commit']}`, the surfaces at "
                      f"`{surface_commit}`."]
    return lines


# CENTRE BIAS

def load_centre_before(path: Path) -> dict:
    """The centre checks of an earlier build (nequa centre-check), by surface name."""
    data = _read_json(path)
    built = data.get("surfaces_built_by")
    if not (isinstance(data.get("generated_by"), str) and isinstance(data.get("commit"), str)
            and isinstance(built, dict) and isinstance(built.get("command"), str)
            and isinstance(built.get("commit"), str) and isinstance(data.get("surfaces"), list) and data["surfaces"]):
        raise ReportError(f"{path}: needs generated_by, commit, surfaces_built_by (command, commit) and surfaces")
    rows = {}
    for row in data["surfaces"]:
        if not (isinstance(row, dict) and isinstance(row.get("surface"), str)
                and all(_number(row.get(k)) for k in ("predicted_fc", "simulated_fc", "bias_pct"))):
            raise ReportError(f"{path}: a surface without its name, predicted_fc, simulated_fc and bias_pct")
        if row["surface"] in rows:
            raise ReportError(f"{path}: {row['surface']} is given twice")
        rows[row["surface"]] = row
    return dict(data, surfaces=rows)


def centre_section(records: list[dict], before: dict | None, source: str | None) -> list[str]:
    lines = ["", "## Centre bias", "",
             "Each surface is evaluated at the centre of its inputs (every x at 0, non-critical parameters "
             "nominal) and compared with a direct Qcrit search there to 0.1 % from the use-case-1 bracket, with the "
             "strike deck's own step ceiling. The bias is (surface − search) over the search."]
    centring = [rec.get("noncritical", {}).get("centring") if isinstance(rec.get("noncritical"), dict) else None
                for rec in records]
    if all(centring) and len(set(centring)) == 1:
        lines[-1] += f" The non-critical draws of the design runs were centred: {centring[0]}."
    else:
        lines[-1] += (f" The non-critical draws of the design runs of {sum(not c for c in centring)} of these "
                      f"surfaces were not centred.")
    if before is not None:
        built = before["surfaces_built_by"]
        lines += ["", f"The column before gives the same check of the surfaces built by `{built['command']}` at "
                      f"`{built['commit']}`, whose draws were not centred, made by `{before['generated_by']}` at "
                      f"`{before['commit']}` and read from `{source}`."]
    heads = "| cell | state | strike | search (fC) | surface (fC) | bias (%) |"
    lines += ["", heads + (" before (%) |" if before is not None else ""),
              "|---|---|---|---|---|---|" + ("---|" if before is not None else "")]
    for rec in records:
        check = rec["centre_check"]
        row = (f"| {rec['cell']} | {rec['state']} | {rec['strike']} | {check['simulated_fc']:.4f} | "
               f"{check['predicted_fc']:.4f} | {check['bias_pct']:+.3f} |")
        if before is not None:
            old = before["surfaces"].get(f"{rec['cell']}/{rec['state']}_{rec['strike']}")
            row += f" {old['bias_pct']:+.3f} |" if old else " not in that build |"
        lines.append(row)
    bias = [rec["centre_check"]["bias_pct"] for rec in records]
    lines += ["", f"Over the {len(bias)} surfaces the bias lies between {min(bias):+.3f} and {max(bias):+.3f} %, "
                  f"with a mean of {np.mean(bias):+.3f} % and a mean magnitude of {np.mean(np.abs(bias)):.3f} %."]
    if before is not None:
        old = [before["surfaces"][name]["bias_pct"] for name in
               (f"{r['cell']}/{r['state']}_{r['strike']}" for r in records) if name in before["surfaces"]]
        if old:
            lines.append(f"Before, over the {len(old)} surfaces of that build that this one also holds, it lay "
                         f"between {min(old):+.3f} and {max(old):+.3f} %, with a mean of {np.mean(old):+.3f} % and a "
                         f"mean magnitude of {np.mean(np.abs(old)):.3f} %.")
    return lines


# CORNER STUDY

STUDY_FIGURES = ("runs", "corners_fitted", "response", "r2", "r2_press", "f1", "f1_crit", "f2", "f2_crit", "case",
                 "worst_fresh_ratio", "worst_corner_ratio", "worst_corner_x", "worst_corner_error_pct", "holds")


def load_study(path: Path) -> dict:
    """The corner study's summary (python3 -m nequa.studies.surface_corners), checked for every figure the section
    reads."""
    study = _read_json(path)
    for key in ("generated_by", "commit", "build_command", "build_commit", "options", "summary", "surfaces"):
        if key not in study:
            raise ReportError(f"{path} has no {key}")
    options = study["options"]
    if not (isinstance(options, list) and options and isinstance(study["surfaces"], list) and study["surfaces"]):
        raise ReportError(f"{path}: no options or no surfaces")
    for row in study["surfaces"]:
        figures = row.get("options") if isinstance(row, dict) else None
        if not isinstance(figures, dict) or sorted(figures) != sorted(options):
            raise ReportError(f"{path}: a surface without a figure set for each of {', '.join(options)}")
        for option in options:
            missing = [k for k in STUDY_FIGURES if k not in figures[option]]
            if missing:
                raise ReportError(f"{path}: {row.get('surface')} {option} has no {', '.join(missing)}")
    for option in options:
        if option not in study["summary"]:
            raise ReportError(f"{path}: no summary of {option}")
    return study


def _corner(x) -> str:
    return "(" + " ".join("+" if v > 0 else "−" for v in x) + ")"


def adopted_design(records: list[dict]) -> str:
    """Which corners the records' design runs hold: none, all, or the half fraction of x1...xk = +1 or -1."""
    _, _, corner, signs = design_of(records)
    cube = 2 ** len(records[0]["runs"][0]["x"])
    if corner == 0:
        return "no corner (option a)"
    if corner == cube:
        return f"all {corner} corners (option b_all)"
    if corner == cube // 2 and signs in ((-1.0,), (1.0,)):
        sign, name = ("-", "b_minus") if signs == (-1.0,) else ("+", "b_plus")
        return f"the half fraction I = {sign}ABCDEF, {corner} corners (option {name})"
    return f"{corner} corners"


def study_section(study: dict, source: str, adopted: str, fresh_points: int) -> list[str]:
    lines = ["", "## Corners: design and fit", "",
             f"Generated from `{source}`, written by `{study['generated_by']}` at `{study['commit']}` from the build "
             f"`{study['build_command']}` at `{study['build_commit']}`. That build searched the 105 design runs, the 30 "
             "fresh points and all 64 corners of the input cube (non-critical parameters nominal) of every surface; "
             "each option below is refitted from those searches. A corner that an option fits is judged by its "
             "leave-one-out error e_i/(1 − h_ii), the others by their own search; the ratios are to max(5 % of "
             "simulated, 0.02 fC) on Qcrit. For the ln Qcrit fit, R², R²_PRESS and the F-tests are on ln Qcrit.", "",
             f"The searches a surface are its design runs, its {fresh_points} fresh points and the corners it does not "
             "fit. The surfaces of this report were fitted with " + adopted + ".", "",
             "| option | fit | runs | searches a surface | surfaces that hold | worst fresh ratio | worst corner ratio |",
             "|---|---|---|---|---|---|---|"]
    for option in study["options"]:
        s = study["summary"][option]
        fitted = {row["options"][option]["corners_fitted"] for row in study["surfaces"]}
        corners = 2 ** len(study["surfaces"][0]["options"][option]["worst_corner_x"])
        if len(fitted) != 1:
            raise ReportError(f"option {option} fits different corner counts on different surfaces")
        lines.append(f"| {option} | {s['about']} | {s['runs']} | {s['runs'] + fresh_points + corners - fitted.pop()} | "
                     f"{s['holds']} of {s['surfaces']} | {s['worst_fresh_ratio']:.3f} | "
                     f"{s['worst_corner_ratio']:.3f} |")
    for option in study["options"]:
        lines += ["", f"### Option {option}: {study['summary'][option]['about']}", "",
                  "| surface | R² | R²_PRESS | F1 (critical) | F2 (critical) | case | worst fresh ratio | worst corner "
                  "ratio | at (x1 … x6) | error (%) | holds |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in study["surfaces"]:
            f = row["options"][option]
            fitted = ", fitted" if f.get("worst_corner_fitted") else ""
            lines.append(f"| {row['surface']} | {f['r2']:.5f} | {f['r2_press']:.5f} | {f['f1']:.4g} "
                         f"({f['f1_crit']:.3g}) | {f['f2']:.4g} ({f['f2_crit']:.3g}) | {f['case']} | "
                         f"{f['worst_fresh_ratio']:.3f} | {f['worst_corner_ratio']:.3f} | {_corner(f['worst_corner_x'])}"
                         f"{fitted} | {f['worst_corner_error_pct']:+.2f} | {'yes' if f['holds'] else 'no'} |")
    return lines


# MARKDOWN

def write_surface_markdown(out: Path, target: Path, generator: str, png: Path | None = None,
                           effects_png: Path | None = None, study: Path | None = None,
                           before: Path | None = None) -> Path:
    run, written, rejected = load_surfaces(out)
    corner_study = load_study(study) if study is not None else None
    centre_before = load_centre_before(before) if before is not None else None
    if effects_png is not None and not written:
        raise ReportError(f"no written surface in {out / 'surface'}, so there is no main-effect chart for "
                          f"{effects_png}")
    per_qcrit = use_case_1_transients(out)
    records = sorted(written + rejected, key=surface_order)
    accepted = {id(r) for r in written}
    rejected_names = {f"{r['cell']}/{r['state']}_{r['strike']}" for r in rejected}
    unfitted = [e for e in run["left_out"] if e.get("surface") not in rejected_names]
    lines = [
        "# Qcrit surfaces", "",
        f"Generated by `{generator}` from `{out}`; do not edit. Every figure comes from the run below.", "",
        "| run | value |", "|---|---|",
        f"| command | `{run['command']}` |", f"| commit | `{run['commit']}` |",
        f"| workers | {run['jobs']} |", f"| wall time | {run['wall_s']:.0f} s |",
        f"| surfaces written | {len(written)} |", f"| surfaces rejected | {len(rejected)} |",
        f"| surfaces without a fit | {len(unfitted)} |", "",
        f"Each surface is a 28-term quadratic in x1 to x6 (in Qcrit, not transformed) fitted to "
        f"{design_words(records)}, each run a Qcrit search to 0.5 % whose "
        "bracket midpoint is the fitted value. F1 is judged against the noncentral F with λ = M·4 and F2 against "
        "the central F, both at 0.95. The worst fresh ratio is the largest |predicted − simulated| over "
        "max(5 % of simulated, 0.02 fC) on 30 fresh points with nominal non-critical parameters. The worst corner "
        "ratio is the same over the 64 corners of the input cube: a corner that is a design run is judged by its "
        "leave-one-out error e_i/(1 − h_ii), the others by a search of their own with nominal non-critical "
        "parameters. Above 1.0 on either the surface is rejected. The mean fresh error is the mean of predicted − "
        "simulated over the fresh points, in fC and in % of the mean simulated Qcrit. A mean well away from zero "
        "shows a bias that the worst ratio alone would hide.", "",
        "| cell | state | strike | R² | R²_PRESS | F1 (critical) | F2 at 1 % non-critical spread (critical) | case | "
        "worst fresh ratio | worst corner ratio | at (x1 … x6) | mean fresh error (fC) | mean fresh error (%) | "
        "written |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for rec in records:
        a = rec["anova"]
        mean_fc, mean_pct = fresh_error(rec)
        lines.append(f"| {rec['cell']} | {rec['state']} ({rec['when']}) | {rec['strike']} | {rec['r2']:.5f} | "
                     f"{rec['r2_press']:.5f} | {a['f1']:.4g} ({a['f1_crit']:.4g}) | {a['f2']:.4g} ({a['f2_crit']:.4g}) "
                     f"| {a['case']} | {rec['worst_unseen']['ratio']:.3f} | {rec['worst_corner']['ratio']:.3f} | "
                     f"{_corner(rec['worst_corner']['x'])} | {mean_fc:+.4f} | {mean_pct:+.2f} | "
                     f"{'yes' if id(rec) in accepted else 'rejected'} |")
    if png is not None:
        write_surface_png(records, png, run["commit"])
        lines += ["", f"![fresh-point errors]({os.path.relpath(png, target.parent)})", "",
                  f"Fresh-point errors in % of simulated Qcrit per cell kind, every surface of the kind stacked, "
                  f"with the ±5 % bound marked. Surfaces of commit `{run['commit']}`."]

    # sensitivities
    rows = [sensitivities(rec) for rec in written]
    lines += ["", "## Sensitivities", "",
              "The six inputs span these physical ranges, each normalised to −1 to +1.", "",
              "| input | quantity | card parameter | range | applied as |", "|---|---|---|---|---|"]
    lines += [f"| {i.name} | {i.what} | {i.parameter} | {_input_range(i)} | {i.applied} |" for i in params.INPUTS]
    lines += ["", "The main effect of an input is the change of the fitted Qcrit from −1 to +1 of that input with "
                  "the others at 0. On the quadratic it equals 2·βi, since the pure quadratic term is the same at "
                  "both ends. The interaction effect of two inputs is half the change of the main effect of the "
                  "first from −1 to +1 of the second, which is 2·βij. Both are given in fC and in % of the centre "
                  "value β0. Rejected surfaces are left out.", ""]
    if not rows:
        lines.append("No surface was written, so there are no sensitivities.")
    else:
        lines.append("The input that moves Qcrit most in each cell kind, over its surfaces:")
        lines.append("")
        for kind, peaks in strongest_inputs(rows).items():
            (first, pct, top), (second, pct2, _) = peaks[0], peaks[1]
            process, pct3, top3 = strongest_process_input(peaks)
            lines.append(f"- {kind}: {params.INPUTS[first].what} ({params.INPUTS[first].name}), {pct:+.1f} % on "
                         f"{top['cell']} ({top['strike']}-strike), then {params.INPUTS[second].what} "
                         f"({params.INPUTS[second].name}) with up to {pct2:+.1f} %. Of the process inputs, "
                         f"{params.INPUTS[process].what} ({params.INPUTS[process].name}) moves it most, "
                         f"{pct3:+.1f} % on {top3['cell']} ({top3['strike']}-strike).")
        heads = " | ".join(f"{i.name} {i.what}" for i in params.INPUTS)
        lines += ["", "Each main effect is given in fC and, in brackets, in % of β0.", "",
                  f"| cell | state | strike | β0 (fC) | {heads} | largest interaction | interaction effect |",
                  "|---|---|---|---|" + "---|" * len(params.INPUTS) + "---|---|"]
        for r in rows:
            effects = " | ".join(_effect(fc, pct) for fc, pct in zip(r["main_fc"], r["main_pct"]))
            lines.append(f"| {r['cell']} | {r['state']} | {r['strike']} | {r['centre_fc']:.3f} | {effects} | "
                         f"{r['interaction']} | {_effect(r['interaction_fc'], r['interaction_pct'])} |")
        if effects_png is not None:
            write_effects_png(rows, effects_png, run["commit"])
            lines += ["", f"![main effects]({os.path.relpath(effects_png, target.parent)})", "",
                      f"Main effects in % of β0 per cell kind, one bar per flavour and strike. Surfaces of commit "
                      f"`{run['commit']}`."]

    if corner_study is not None:
        lines += study_section(corner_study, str(study), adopted_design(records), len(records[0]["fresh"]))
    lines += centre_section(records, centre_before, str(before) if before is not None else None)
    lines += _second_simulation(out, written, run["commit"])

    # cost
    lines += ["", "## Cost", "",
              "| cell | state | strike | transients | per run | settled starts | largest supply current (µA) | "
              "ngspice CPU (s) |",
              "|---|---|---|---|---|---|---|---|"]
    for rec in records:
        lines.append(f"| {rec['cell']} | {rec['state']} | {rec['strike']} | {rec['transients']} | "
                     f"{rec['transients'] / searches(rec):.2f} | {settled_starts(rec)} | "
                     f"{1e6 * largest_supply_a(rec):.4g} | {rec['ngspice_cpu_s']:.0f} |")
    if len(records) > 1:
        transients = sum(r["transients"] for r in records)
        total = sum(searches(r) for r in records)
        lines.append(f"| all {len(records)} surfaces | | | {transients} | {transients / total:.2f} | "
                     f"{sum(settled_starts(r) for r in records)} | "
                     f"{1e6 * max(largest_supply_a(r) for r in records):.4g} | "
                     f"{sum(r['ngspice_cpu_s'] for r in records):.0f} |")
    lines += ["", "A settled start is a run whose DC operating point failed, drew more than 10 µA or sat on the "
                  "wrong rail, so that its strikes started from nodes settled by a 500 ps transient from the nominal "
                  "operating point; that transient is counted with the run's. The largest supply current is the "
                  "largest static current drawn from VDD at the start of any run, fresh point or searched corner of the surface, "
                  "from its DC operating point or at the end of its settling transient."]
    if per_qcrit is not None:
        lines += ["", f"A use-case-1 Qcrit of the same build took {per_qcrit} transients on average (search and "
                      "0.98/1.02 confirmation)."]

    # opening brackets
    lines += ["", "## Opening brackets", "",
              "Each search opens a ±3 % bracket at a predicted Qcrit. The error of the prediction is |predicted − "
              "found| over found; a search whose bracket did not hold after four widenings fell back on the "
              "use-case-1 bracket.", "",
              "| cell | state | strike | predictor | searches | median error | within 3 % | fell back |",
              "|---|---|---|---|---|---|---|---|"]
    for rec in records:
        for row in opening_rows(rec):
            lines.append(f"| {rec['cell']} | {rec['state']} | {rec['strike']} | {row['predictor']} | "
                         f"{row['searches']} | {row['median_error_pct']:.1f} % | {row['within']} | "
                         f"{row['fell_back']} |")

    lines += ["", "## Choice of state", "",
              "Each surface is fitted for the state of least Qcrit of its strike at 2.88 fF among the states that "
              "use case 1 found and confirmed. A failed state of that strike, or one that failed before its level "
              "was known, could have had the least Qcrit, so it is named here as passed over.", ""]
    passed = [f"- {rec['cell']} {rec['strike']}-strike, fitted for {rec['state']}: passed over "
              + "; ".join(rec["passed_over"]) for rec in records if rec["passed_over"]]
    lines += passed or ["No state was passed over."]

    lines += ["", "## Left out", ""]
    lines += [f"- {e['surface']}: {e['reason']}" for e in sorted(run["left_out"], key=_left_out_order)] or ["None."]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


# FIGURES

def _kind_axes(kinds: list[str], width_in: float, height_in: float):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = min(3, len(kinds))
    rows = -(-len(kinds) // columns)
    fig, axes = plt.subplots(rows, columns, figsize=(width_in * columns, height_in * rows), squeeze=False)
    for ax in axes.flat[len(kinds):]:
        ax.set_visible(False)
    return plt, fig, dict(zip(kinds, axes.flat))


def _kinds_of(cells) -> list[str]:
    present = {kit.split_cell_name(c)[0] for c in cells}
    return [k for k in KINDS if k in present]


def _save(plt, fig, target: Path, title: str) -> Path:
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target, dpi=70)
    plt.close(fig)
    return target


HISTOGRAM_BINS = 40


def fresh_error_histogram(records: list[dict], kind: str) -> tuple[list[str], list[list[float]], np.ndarray]:
    """Labels, fresh-point errors (predicted - simulated, in % of simulated) per surface of KIND in report
    order, and bin edges symmetric about zero that take in every error and the 5 % bound."""
    mine = sorted((r for r in records if kit.split_cell_name(r["cell"])[0] == kind), key=surface_order)
    if not mine:
        raise ReportError(f"no surface of {kind} to draw")
    errors = [[100 * f["error_fc"] / f["simulated_fc"] for f in r["fresh"]] for r in mine]
    reach = max(FRESH_BOUND_PCT * 1.2, 1.05 * max(abs(e) for group in errors for e in group))
    labels = [f"{kit.split_cell_name(r['cell'])[1]} {r['strike']}-strike" for r in mine]
    return labels, errors, np.linspace(-reach, reach, HISTOGRAM_BINS + 1)


def write_surface_png(records: list[dict], target: Path, commit: str) -> Path:
    """Histogram of the fresh-point errors in % of simulated Qcrit, one panel per cell kind."""
    kinds = _kinds_of(r["cell"] for r in records)
    plt, fig, axes = _kind_axes(kinds, 4.5, 3.2)
    for kind, ax in axes.items():
        labels, errors, bins = fresh_error_histogram(records, kind)
        ax.hist(errors, bins=bins, stacked=True, label=labels)
        for bound in (-FRESH_BOUND_PCT, FRESH_BOUND_PCT):
            ax.axvline(bound, color="k", lw=0.8)
        ax.set_title(kind)
        ax.set_xlabel("predicted − simulated (% of simulated)")
        ax.set_ylabel("fresh points")
        ax.legend(fontsize=7)
        ax.grid(True, alpha=0.3)
    return _save(plt, fig, target, f"Fresh-point errors, surfaces of commit {commit}")


def write_effects_png(rows: list[dict], target: Path, commit: str) -> Path:
    """Main effects in % of the centre value, one panel per cell kind, bars grouped by input."""
    if not rows:
        raise ReportError(f"no main effects to chart in {target}")
    kinds = _kinds_of(r["cell"] for r in rows)
    plt, fig, axes = _kind_axes(kinds, 5.5, 3.8)
    positions = np.arange(len(params.INPUTS))
    for kind, ax in axes.items():
        mine = sorted((r for r in rows if r["kind"] == kind), key=surface_order)
        width = 0.8 / len(mine)
        for n, r in enumerate(mine):
            ax.bar(positions - 0.4 + (n + 0.5) * width, r["main_pct"], width, color=FLAVOUR_COLOURS[r["flavour"]],
                   hatch="//" if r["strike"] == "p" else None, edgecolor="k", linewidth=0.3,
                   label=f"{r['flavour']} {r['strike']}-strike")
        ax.axhline(0, color="k", lw=0.6)
        ax.set_xticks(positions)
        ax.set_xticklabels([f"{i.name}\n{textwrap.fill(i.what, 10)}" for i in params.INPUTS], fontsize=7)
        ax.set_title(kind)
        ax.set_ylabel("main effect (% of β0)")
        ax.legend(fontsize=6)
        ax.grid(True, axis="y", alpha=0.3)
    return _save(plt, fig, target, f"Main effects of x1 to x6, surfaces of commit {commit}")
