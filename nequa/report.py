"""reports/qcrit.md from a characterisation folder: per cell, flavour and corner, the least Qcrit over states
with its state and strike, the n- and p-strike ranges, the load slope, and the counts of states confirmed and
listed; the run (command, commit, wall time, transient count) that made it. Optionally a PNG of Qcrit against
load per cell kind (least state of each strike sense, tt).
"""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

import numpy as np

from nequa import kit
from nequa.cells import KINDS


class ReportError(RuntimeError):
    pass


def commit_of_tree() -> str:
    """The commit a run was made at, with '+changes' when tracked files differ from it."""
    root = Path(__file__).resolve().parents[1]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return head + ("+changes" if dirty else "")


RUN_KEYS = {"command": str, "commit": str, "jobs": int, "wall_s": (int, float), "states": int,
            "strike_transients": int, "failures": int}


def _read_json(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise ReportError(f"garbled {path}: {err}") from err
    if not isinstance(data, dict):
        raise ReportError(f"garbled {path}: not a JSON object")
    return data


def _numbers(value) -> bool:
    return isinstance(value, list) and all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value)


def _check_result(res: dict, path: Path) -> None:
    """Every key of a per-cell result that the summary, the table and the plot read."""
    missing = [k for k in ("cell", "corner", "states", "failures") if k not in res]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)}")
    try:
        kind, _ = kit.split_cell_name(res["cell"])
    except (kit.KitError, TypeError) as err:
        raise ReportError(f"{path}: {err}") from err
    if kind not in KINDS or res["corner"] not in kit.CORNERS:
        raise ReportError(f"{path}: {res['cell']} at {res['corner']} is not a NEQUA cell and corner")
    if not isinstance(res["states"], list) or not isinstance(res["failures"], list):
        raise ReportError(f"{path}: states and failures must be lists")
    for s in res["states"]:
        if not isinstance(s, dict) or "state" not in s or "failure" not in s:
            raise ReportError(f"{path}: a state without its name or its failure record")
        if s["failure"]:
            continue
        missing = [k for k in ("strike", "qcrit_c", "loads_ff") if k not in s]
        if missing:
            raise ReportError(f"{path}: state {s['state']} has no {', '.join(missing)}")
        if not (_numbers(s["qcrit_c"]) and _numbers(s["loads_ff"]) and s["qcrit_c"]
                and len(s["qcrit_c"]) == len(s["loads_ff"])):
            raise ReportError(f"{path}: state {s['state']} needs as many Qcrit values as loads, all numbers")


def load_results(out: Path) -> tuple[dict, list[dict]]:
    """run.json and every per-cell result under OUT/qcrit; a garbled file, or one short of a key, raises naming it."""
    root = out / "qcrit"
    run_file = root / "run.json"
    if not run_file.is_file():
        raise ReportError(f"missing {run_file}: run nequa qcrit first")
    results = []
    for path in sorted(root.glob("*/*.json")):
        res = _read_json(path)
        _check_result(res, path)
        results.append(res)
    if not results:
        raise ReportError(f"no results under {root}")
    run = _read_json(run_file)
    wrong = [k for k, kind in RUN_KEYS.items() if not isinstance(run.get(k), kind)]
    if wrong:
        raise ReportError(f"{run_file} has no readable {', '.join(wrong)}")
    return run, results


def slope_fc_per_ff(loads_ff, qcrit_fc) -> float:
    """Least-squares slope of Qcrit against load over the written loads (fC per fF)."""
    return float(np.polyfit(np.asarray(loads_ff, float), np.asarray(qcrit_fc, float), 1)[0])


def summary(res: dict) -> dict:
    """Least Qcrit (at the first load) over the confirmed states, with its state, strike and load slope."""
    ok = [s for s in res["states"] if not s.get("failure")]
    row = {"cell": res["cell"], "corner": res["corner"], "confirmed": len(ok),
           "listed": len(res["states"]) - len(ok), "failures": res["failures"]}
    if not ok:
        return row
    least = min(ok, key=lambda s: (s["qcrit_c"][0], s["state"]))
    q = [c * 1e15 for c in least["qcrit_c"]]
    row.update(least_state=least["state"], least_strike=least["strike"], least_fc=q,
               slope=slope_fc_per_ff(least["loads_ff"], q), loads=least["loads_ff"])
    for sense in ("n", "p"):
        vals = [c * 1e15 for s in ok if s["strike"] == sense for c in s["qcrit_c"]]
        row[sense] = (min(vals), max(vals)) if vals else None
    return row


def _rng(r) -> str:
    return "-" if r is None else f"{r[0]:.3g}–{r[1]:.3g}"


def write_markdown(out: Path, target: Path, generator: str) -> Path:
    run, results = load_results(out)
    rows = sorted((summary(r) for r in results),
                  key=lambda r: (list(KINDS).index(kit.split_cell_name(r["cell"])[0]),
                                 list(kit.FLAVOURS).index(kit.split_cell_name(r["cell"])[1]),
                                 list(kit.CORNERS).index(r["corner"])))
    loads = ", ".join(f"{x:g}" for x in rows[0].get("loads", []))
    lines = [
        "# Qcrit of the library", "",
        f"Generated by `{generator}` from `{out}`; do not edit. Every figure comes from the run below.", "",
        "| run | value |", "|---|---|",
        f"| command | `{run['command']}` |", f"| commit | `{run['commit']}` |",
        f"| workers | {run['jobs']} |", f"| wall time | {run['wall_s']:.0f} s |",
        f"| states | {run['states']} |", f"| strike transients (search and confirmation) | {run['strike_transients']} |",
        f"| state failures | {run['failures']} |", "",
        f"Least Qcrit: the least over the cell's confirmed states at the first load, in fC at loads {loads} fF; "
        "slope: least-squares fC per fF of that state over the loads; n and p ranges: every confirmed value of "
        "that strike over states and loads. A cell with a listed state is written without Qcrit at that corner "
        "and stands in signoff/pending.", "",
        "| cell | corner | least Qcrit (fC) | state | strike | slope (fC/fF) | n-strike range (fC) | "
        "p-strike range (fC) | confirmed | listed |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        if "least_fc" in r:
            least = ", ".join(f"{q:.3f}" for q in r["least_fc"])
            lines.append(f"| {r['cell']} | {r['corner']} | {least} | {r['least_state']} | {r['least_strike']} | "
                         f"{r['slope']:.3f} | {_rng(r['n'])} | {_rng(r['p'])} | {r['confirmed']} | {r['listed']} |")
        else:
            lines.append(f"| {r['cell']} | {r['corner']} | - | - | - | - | - | - | 0 | {r['listed']} |")
    failed = [(r["cell"], r["corner"], f) for r in rows for f in r["failures"]]
    lines += ["", "## Listed", ""]
    lines += [f"- {c}/{k}: {f}" for c, k, f in failed] or ["None: every state of every cell was confirmed."]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def write_png(out: Path, target: Path, corner: str = "tt") -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    _, results = load_results(out)
    kinds = list(KINDS)
    fig, axes = plt.subplots(2, 3, figsize=(12, 7), sharex=True)
    for ax, kind in zip(axes.flat, kinds):
        for res in results:
            k, flavour = kit.split_cell_name(res["cell"])
            if k != kind or res["corner"] != corner:
                continue
            for sense, style in (("n", "-"), ("p", "--")):
                ok = [s for s in res["states"] if not s.get("failure") and s["strike"] == sense]
                if not ok:
                    continue
                least = min(ok, key=lambda s: s["qcrit_c"][0])
                ax.plot(least["loads_ff"], [c * 1e15 for c in least["qcrit_c"]], style, marker="o",
                        label=f"{flavour} {sense}-strike ({least['state']})")
        ax.set_title(f"{kind}, {corner}")
        ax.set_xlabel("load (fF)")
        ax.set_ylabel("least Qcrit (fC)")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target, dpi=70)
    plt.close(fig)
    return target


# SURFACES

def load_surfaces(out: Path) -> tuple[dict, list[dict], list[dict]]:
    """surface/run.json, the written surfaces and the rejected ones of a build folder."""
    folder = out / "surface"
    run = _read_json(folder / "run.json")
    for key in ("command", "commit", "jobs", "wall_s", "surfaces", "left_out"):
        if key not in run:
            raise ReportError(f"{folder / 'run.json'} has no {key}")
    written, rejected = [], []
    for path in sorted(folder.glob("*/*.json")):
        record = _read_json(path)
        for key in ("cell", "state", "when", "strike", "r2", "r2_press", "anova", "worst_unseen", "fresh", "runs",
                    "transients", "ngspice_cpu_s"):
            if key not in record:
                raise ReportError(f"{path} has no {key}")
        (rejected if path.name.endswith(".rejected.json") else written).append(record)
    if not written and not rejected:
        raise ReportError(f"no surface in {folder}")
    return run, written, rejected


def use_case_1_transients(out: Path) -> float | None:
    path = out / "qcrit" / "run.json"
    return _read_json(path).get("transients_per_qcrit_mean") if path.is_file() else None


def write_surface_markdown(out: Path, target: Path, generator: str, png: Path | None = None) -> Path:
    run, written, rejected = load_surfaces(out)
    per_qcrit = use_case_1_transients(out)
    lines = [
        "# Qcrit surfaces", "",
        f"Generated by `{generator}` from `{out}`; do not edit. Every figure comes from the run below.", "",
        "| run | value |", "|---|---|",
        f"| command | `{run['command']}` |", f"| commit | `{run['commit']}` |",
        f"| workers | {run['jobs']} |", f"| wall time | {run['wall_s']:.0f} s |", "",
        "Each surface is a 28-term quadratic in x1 to x6 fitted to 105 runs (100 Latin-hypercube runs and 5 centre "
        "replicates, non-critical card parameters drawn with 1 % spread), each run a Qcrit search to 0.5 % whose "
        "bracket midpoint is the fitted value. F1 is judged against the noncentral F with λ = M·4 and F2 against "
        "the central F, both at 0.95. The worst fresh ratio is the largest |predicted − simulated| over "
        "max(5 % of simulated, 0.02 fC) on 30 fresh points with nominal non-critical parameters; above 1.0 the "
        "surface is rejected.", "",
        "| cell | state | strike | R² | R²_PRESS | F1 (critical) | F2 at 1 % non-critical spread (critical) | case | "
        "worst fresh ratio | written |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for rec in written + rejected:
        a = rec["anova"]
        lines.append(f"| {rec['cell']} | {rec['state']} ({rec['when']}) | {rec['strike']} | {rec['r2']:.5f} | "
                     f"{rec['r2_press']:.5f} | {a['f1']:.4g} ({a['f1_crit']:.4g}) | {a['f2']:.4g} ({a['f2_crit']:.4g}) "
                     f"| {a['case']} | {rec['worst_unseen']['ratio']:.3f} | {'yes' if rec in written else 'rejected'} |")
    lines += ["", "## Cost", "",
              "| cell | state | strike | transients | per run | ngspice CPU (s) |", "|---|---|---|---|---|---|"]
    for rec in written + rejected:
        searches = len(rec["runs"]) + len(rec["fresh"])
        lines.append(f"| {rec['cell']} | {rec['state']} | {rec['strike']} | {rec['transients']} | "
                     f"{rec['transients'] / searches:.2f} | {rec['ngspice_cpu_s']:.0f} |")
    if per_qcrit is not None:
        lines += ["", f"A use-case-1 Qcrit of the same build took {per_qcrit} transients on average (search and "
                      "0.98/1.02 confirmation)."]
    lines += ["", "## Opening brackets", "",
              "Each search opens a ±3 % bracket at a predicted Qcrit. The error of the prediction is |predicted − "
              "found| over found; a search whose bracket did not hold after four widenings fell back on the "
              "use-case-1 bracket.", "",
              "| cell | state | strike | predictor | searches | median error | within 3 % | fell back |",
              "|---|---|---|---|---|---|---|---|"]
    for rec in written + rejected:
        for label, group in opening_groups(rec):
            errors = [abs(r["predicted_start_fc"] / r["qcrit_fc"] - 1) for r in group]
            back = sum(1 for r in group if r.get("bracket") == "estimate")
            lines.append(f"| {rec['cell']} | {rec['state']} | {rec['strike']} | {label} | {len(group)} | "
                         f"{100 * float(np.median(errors)):.1f} % | {sum(e <= 0.03 for e in errors)} | {back} |")
    lines += ["", "## Left out", ""]
    lines += [f"- {e['surface']}: {e['reason']}" for e in run["left_out"]] or ["None."]
    if png is not None:
        write_surface_png(written + rejected, png)
        lines += ["", f"![fresh-point errors]({png.name})"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def opening_groups(rec: dict) -> list[tuple[str, list[dict]]]:
    """Searches by the predictor that opened them: the scaled centre value, then the early quadratic."""
    opened = [r for r in rec["runs"] + rec["fresh"] if r.get("predicted_start_fc") is not None]
    scaled = [r for r in rec["runs"][:30] if r.get("predicted_start_fc") is not None]
    later = [r for r in opened if not any(r is s for s in scaled)]
    return [("centre value scaled by (Cload + 1 fF)·VDD", scaled),
            (rec.get("search", {}).get("predictor_after_stage_2", "quadratic of the early runs"), later)]


def write_surface_png(records: list[dict], target: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4))
    for rec in records:
        errors = [100 * f["error_fc"] / f["simulated_fc"] for f in rec["fresh"]]
        ax.hist(errors, bins=np.linspace(-5, 5, 41), alpha=0.5,
                label=f"{rec['cell']} {rec['state']} {rec['strike']}-strike")
    ax.axvline(-5, color="k", lw=0.8)
    ax.axvline(5, color="k", lw=0.8)
    ax.set_xlabel("predicted − simulated on fresh points (% of simulated)")
    ax.set_ylabel("points")
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target, dpi=70)
    plt.close(fig)
    return target
