"""The run records of a build folder, kept across runs: OUT/qcrit and OUT/nldm (run.json and failures.txt) and
OUT/surface (run.json and left_out.txt). A run replaces the entries and lines of what it ran and keeps every
other run's."""
from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

RUN_FILE = "run.json"
_LINE_KEY = re.compile(r"^(\w+/\w+) ")
_NUMBER = (int, float)
_NUMBER_OR_NONE = (int, float, type(None))


class RecordError(RuntimeError):
    """Run records that cannot take another run without losing what they hold."""


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def one_line(text: str) -> str:
    """TEXT on one line, so that every line of a list file starts with its key."""
    return " | ".join(part.strip() for part in str(text).splitlines() if part.strip())


# QCRIT

def qcrit_record(states: list[dict], lines: list[str]) -> dict:
    """One cell-corner of a run: its states' figures and its lines of failures.txt."""
    per_q = [r for s in states if not s["failure"] for r in s["runs_per_load"]]
    return {"states": len(states), "strike_transients": sum(s["transients"] for s in states),
            "qcrit_values": len(per_q), "qcrit_transients": sum(per_q),
            "qcrit_transients_worst": max(per_q) if per_q else None,
            "state_ngspice_cpu_s": sum(s["ngspice_cpu_s"] for s in states), "lines": lines}


def _efficiency(runs: list[dict], cpu_key: str, digits: int):
    """One run's own efficiency; over several, their CPU over their summed wall time x workers."""
    if len(runs) == 1:
        return runs[0]["efficiency"]
    busy_s = sum(run["wall_s"] * run["jobs"] for run in runs)
    return round(sum(run[cpu_key] for run in runs) / busy_s, digits) if busy_s else None


def qcrit_summary(runs: list[dict]) -> dict:
    held = [record for run in runs for record in run["covers"].values()]
    values = sum(r["qcrit_values"] for r in held)
    mean = round(sum(r["qcrit_transients"] for r in held) / values, 2) if values else None
    worst = [r["qcrit_transients_worst"] for r in held if r["qcrit_transients_worst"] is not None]
    return {**common_fields(runs), "states": sum(r["states"] for r in held),
            "failures": sum(len(r["lines"]) for r in held),
            "strike_transients": sum(r["strike_transients"] for r in held), "qcrit_values": values,
            "transients_per_qcrit_mean": mean,
            "transients_per_qcrit_worst": max(worst) if worst else None,
            "state_ngspice_cpu_s": round(sum(r["state_ngspice_cpu_s"] for r in held), 1),
            "efficiency": _efficiency(runs, "state_ngspice_cpu_s", 2)}


# NLDM

def nldm_summary(runs: list[dict]) -> dict:
    held = [record for run in runs for record in run["covers"].values()]
    return {**common_fields(runs), "cell_corners": len(held), "transients": sum(r["transients"] for r in held),
            "ngspice_cpu_s": round(sum(r["ngspice_cpu_s"] for r in held), 1),
            "efficiency": _efficiency(runs, "ngspice_cpu_s", 3),
            "failures": [line for r in held for line in r["lines"]]}


# SURFACES

def surface_identity(name: str) -> tuple[str, str]:
    """A build holds one surface of each cell and strike, whatever state it was fitted at."""
    cell, _, stem = name.partition("/")
    return cell, stem.rpartition("_")[2]


def surface_run(summary: dict, names: list[str], lines: list[str]) -> dict:
    """A run of nequa surface from its summary (fitted entries and left-out reasons by surface), the surfaces
    it ran and its lines of left_out.txt."""
    covers = {name: {"surface": None, "left_out": None, "lines": []} for name in names}
    for entry in summary["surfaces"]:
        covers[entry["surface"]]["surface"] = entry
    for entry in summary["left_out"]:
        covers[entry["surface"]]["left_out"] = entry["reason"]
    for line in lines:
        covers[line.partition(" ")[0]]["lines"].append(one_line(line))
    return {**{k: summary[k] for k in ("command", "commit", "jobs", "wall_s")}, "covers": covers}


def surface_summary(runs: list[dict]) -> dict:
    held = [(name, record) for run in runs for name, record in run["covers"].items()]
    return {**common_fields(runs), "surfaces": [r["surface"] for _, r in held if r["surface"] is not None],
            "left_out": [{"surface": name, "reason": r["left_out"]} for name, r in held if r["left_out"] is not None]}


# LAYOUTS

@dataclass(frozen=True)
class Layout:
    """One folder's records: its list file, the fields {name: type} of a run and of each thing a run covers,
    the summary that heads run.json, and when a new run's key replaces an old one."""
    list_name: str
    run_fields: dict
    fields: dict
    summary: Callable[[list[dict]], dict]
    identity: Callable[[str], object] = field(default=lambda key: key)


LAYOUTS = {
    "qcrit": Layout("failures.txt", {"state_ngspice_cpu_s": _NUMBER, "efficiency": _NUMBER_OR_NONE},
                    {"states": int, "strike_transients": int, "qcrit_values": int, "qcrit_transients": int,
                     "qcrit_transients_worst": (int, type(None)), "state_ngspice_cpu_s": _NUMBER}, qcrit_summary),
    "nldm": Layout("failures.txt", {"ngspice_cpu_s": _NUMBER, "efficiency": _NUMBER_OR_NONE},
                   {"transients": int, "ngspice_cpu_s": _NUMBER}, nldm_summary),
    "surface": Layout("left_out.txt", {}, {"surface": (dict, type(None)), "left_out": (str, type(None))},
                      surface_summary, surface_identity),
}


# KEPT RUNS

def _refuse(folder: Path, problem: str) -> RecordError:
    return RecordError(f"{problem}; a run into {folder} would lose the records of what it does not run, so it is "
                       f"refused (remove {folder} to build it afresh)")


def _check_run(run, where: str, layout: Layout) -> None:
    if not isinstance(run, dict):
        raise ValueError(f"{where} is not an object")
    kinds = {"command": str, "commit": str, "jobs": int, "wall_s": _NUMBER, "covers": dict, **layout.run_fields}
    wrong = [k for k, kind in kinds.items() if isinstance(run.get(k), bool) or not isinstance(run.get(k), kind)]
    if wrong:
        raise ValueError(f"{where} has no readable {', '.join(wrong)}")
    for key, cover in run["covers"].items():
        if not _LINE_KEY.match(key + " ") or not isinstance(cover, dict):
            raise ValueError(f"{where} covers {key!r}, which is not CELL/NAME with its record")
        wrong = [k for k, kind in layout.fields.items()
                 if k not in cover or isinstance(cover[k], bool) or not isinstance(cover[k], kind)]
        if wrong:
            raise ValueError(f"{where}, {key}: no readable {', '.join(wrong)}")
        lines = cover.get("lines")
        if not isinstance(lines, list) or not all(isinstance(x, str) and x.startswith(f"{key} ") for x in lines):
            raise ValueError(f"{where}, {key}: lines must be a list of lines that start with {key}")


def read_runs(folder: Path, layout: str) -> list[dict]:
    """The runs kept in FOLDER/run.json, each with what it still covers (CELL/NAME: its fields and its lines of
    the folder's list file), the lines checked against that file. No runs when neither file exists; a garbled
    file, a run.json of the single-run layout, or a list file that differs from run.json raises RecordError."""
    form = LAYOUTS[layout]
    run_file, list_file = folder / RUN_FILE, folder / form.list_name
    if not run_file.exists() and not list_file.exists():
        return []
    for present, absent in ((run_file, list_file), (list_file, run_file)):
        if not absent.is_file():
            raise _refuse(folder, f"{present} has no {absent.name} beside it")
    try:
        data = json.loads(run_file.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise _refuse(folder, f"garbled {run_file}: {err}") from err
    if not isinstance(data, dict):
        raise _refuse(folder, f"garbled {run_file}: not a JSON object")
    if "runs" not in data:
        raise _refuse(folder, f"{run_file} has no list of runs (it was written by a single run, before runs kept "
                              "each other's records), so what it covers is unknown")
    runs = data["runs"]
    try:
        if not isinstance(runs, list):
            raise ValueError("runs is not a list")
        for n, run in enumerate(runs, 1):
            _check_run(run, f"run {n}", form)
    except ValueError as err:
        raise _refuse(folder, f"garbled {run_file}: {err}") from err
    seen: dict[str, int] = {}
    for n, run in enumerate(runs, 1):
        for key in run["covers"]:
            if form.identity(key) in seen:
                raise _refuse(folder, f"garbled {run_file}: runs {seen[form.identity(key)]} and {n} both cover {key}")
            seen[form.identity(key)] = n

    # the list file, line by line against the runs
    try:
        text = list_file.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise _refuse(folder, f"unreadable {list_file}: {err}") from err
    listed: dict[str, list[str]] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = _LINE_KEY.match(line)
        if not m:
            raise _refuse(folder, f"{list_file}:{n}: a line without its leading CELL/NAME: {line!r}")
        listed.setdefault(m.group(1), []).append(line)
    recorded = {key: cover["lines"] for run in runs for key, cover in run["covers"].items() if cover["lines"]}
    if listed != recorded:
        differ = sorted(k for k in set(listed) | set(recorded) if listed.get(k) != recorded.get(k))
        raise _refuse(folder, f"{list_file} and {run_file} differ at {', '.join(differ[:5])}")
    return runs


def merge(runs: list[dict], run: dict, identity=lambda key: key) -> list[dict]:
    """RUNS less every record that RUN covers again (same IDENTITY of its key), with RUN last; a run left
    covering nothing is dropped."""
    again = {identity(key) for key in run["covers"]}
    kept = []
    for old in runs:
        covers = {k: v for k, v in old["covers"].items() if identity(k) not in again}
        if covers:
            kept.append({**old, "covers": covers})
    return kept + [run]


def common_fields(runs: list[dict]) -> dict:
    """Command, commit, workers and wall time of the kept runs: one run's own, or over several the commands
    joined in run order, the distinct commits, the most workers and the summed wall time."""
    if len(runs) == 1:
        return {k: runs[0][k] for k in ("command", "commit", "jobs", "wall_s")}
    return {"command": " && ".join(r["command"] for r in runs),
            "commit": ", ".join(dict.fromkeys(r["commit"] for r in runs)),
            "jobs": max(r["jobs"] for r in runs), "wall_s": round(sum(r["wall_s"] for r in runs), 1)}


def add(folder: Path, layout: str, run: dict) -> list[dict]:
    """RUN merged into FOLDER's records: the list file (every kept line, in run order), then run.json (the
    summary over the kept runs, and the runs). Returns the kept runs."""
    form = LAYOUTS[layout]
    runs = merge(read_runs(folder, layout), run, form.identity)
    lines = [line for kept in runs for cover in kept["covers"].values() for line in cover["lines"]]
    write_atomic(folder / form.list_name, "".join(f"{line}\n" for line in lines))
    write_atomic(folder / RUN_FILE, json.dumps({**form.summary(runs), "runs": runs}, indent=1) + "\n")
    return runs
