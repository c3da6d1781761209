"""Cost figures of a Qcrit surface: its searches, settled starts, largest supply current and opening brackets,
and the transients of a use-case-1 Qcrit of the same build."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from nequa.reports import _read_json


def searched(rec: dict) -> list[dict]:
    """The corners searched on their own, beside the design runs."""
    return [c for c in rec["corners"] if c["judged_by"] == "search"]


def centre_search(rec: dict) -> list[dict]:
    """The direct search at the centre, where the record has one."""
    return [rec["centre_check"]] if "centre_check" in rec else []


def searches(rec: dict) -> int:
    return len(rec["runs"]) + len(rec["fresh"]) + len(searched(rec)) + len(centre_search(rec))


def use_case_1_transients(out: Path) -> float | None:
    path = out / "qcrit" / "run.json"
    return _read_json(path).get("transients_per_qcrit_mean") if path.is_file() else None


def settled_starts(rec: dict) -> int:
    """Runs, fresh points, searched corners and the centre search whose strikes started from settled nodes
    instead of the DC operating point."""
    return sum(1 for r in rec["runs"] + rec["fresh"] + searched(rec) + centre_search(rec)
               if str(r.get("level", "")).startswith("settled"))


def largest_supply_a(rec: dict) -> float:
    """Largest |supply current| at the start of a run, fresh point, searched corner or the centre search: the
    static current of the state there."""
    return max(abs(r["supply_a"]) for r in rec["runs"] + rec["fresh"] + searched(rec) + centre_search(rec))


OPEN_REL = 0.03          # half-width of the opening bracket


def opening_rows(rec: dict) -> list[dict]:
    """Per predictor: searches, median |predicted - found| / found in %, searches whose prediction lay within
    the opening half-width, and searches that fell back on the use-case-1 bracket."""
    rows = []
    for label, group in opening_groups(rec):
        if not group:
            continue
        errors = [abs(r["predicted_start_fc"] / r["qcrit_fc"] - 1) for r in group]
        rows.append({"predictor": label, "searches": len(group), "median_error_pct": 100 * float(np.median(errors)),
                     "within": sum(e <= OPEN_REL for e in errors),
                     "fell_back": sum(1 for r in group if r.get("bracket") == "estimate")})
    return rows


def opening_groups(rec: dict) -> list[tuple[str, list[dict]]]:
    """Searches by the predictor that opened them: the scaled centre value, then the early quadratic."""
    opened = [r for r in rec["runs"] + rec["fresh"] + searched(rec) if r.get("predicted_start_fc") is not None]
    scaled = [r for r in rec["runs"][:30] if r.get("predicted_start_fc") is not None]
    later = [r for r in opened if not any(r is s for s in scaled)]
    return [("centre value scaled by (Cload + 1 fF)·VDD", scaled),
            (rec.get("search", {}).get("predictor_after_stage_2", "quadratic of the early runs"), later)]
