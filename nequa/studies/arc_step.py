"""Step ceiling and first window of the arc deck: every table entry under a rule that takes them from the previous
load of the same slew, against the rule that takes them from the input slew alone."""
from __future__ import annotations

import argparse
import json
import math
import multiprocessing as mp
import os
import sys
import time
from pathlib import Path

from nequa import kit, nldm, qcrit
from nequa.cells import kind_of
from nequa.reports import commit_of_tree
from nequa.workers import worker_count

FLAVOUR = "R"
KINDS = ("INVx1", "NAND2xp5", "AOI22xp33", "XOR2xp5", "MAJIxp5", "BUFx4")
CORNERS = ("tt", "ss", "ff")
FLOOR_FF = 0.30               # the loads then halve down to 0.18 fF, as in the CI build at every corner
LIMIT_PCT, LIMIT_PS = 0.2, 0.05
REFERENCE = nldm.RULE_INPUT
CANDIDATES = (nldm.RULE_STEP, nldm.RULE_STEP_WINDOW)
TIMES = nldm.TABLES
ENERGIES = (("rise_power", "supply_rise_fj"), ("fall_power", "supply_fall_fj"))

_WORKER: dict = {}


def _init_worker(ids, root: str) -> None:
    _WORKER["folder"] = Path(root) / f"w{ids.get()}"


def _state_task(args):
    cell, corner, state, netlist, header = args
    try:
        _, supply_a, ic = qcrit.start_point(cell, corner, state, _WORKER["folder"], Path(netlist), Path(header))
    except qcrit.SearchFailure as err:
        return cell, corner, state.name, {"failure": str(err)}
    return cell, corner, state.name, {"supply_a": supply_a, "ic": ic}


def _row_task(args):
    cell, corner, arc, slew, loads, th, netlist, header, start, rule = args
    ic, leakage_a = start
    before = os.times()
    found = nldm.run_row(cell, kind_of(cell), arc, slew, loads, kit.CORNERS[corner]["vdd"], th, Path(header),
                         Path(netlist), ic, leakage_a, _WORKER["folder"], None, None, rule)
    after = os.times()
    cpu_s = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return cell, corner, arc.name, slew, rule.name, found, cpu_s


def run(kinds, corners, out: Path, workers: int, floor_ff: float, log=print) -> dict:
    start = time.time()
    commit = commit_of_tree()
    cells = [f"{k}_ASAP7_75t_{FLAVOUR}" for k in kinds]
    setups, states = {}, []
    for corner in corners:
        header = qcrit.write_header(corner, out / "headers")
        for cell in cells:
            kind = kind_of(cell)
            grid, kit_path = nldm.cell_grid(cell, corner, floor_ff)
            netlist = kit.write_netlist(cell, out / "netlists")
            th = nldm.thresholds(kit.header("INVx1", FLAVOUR, corner))
            arcs = nldm.arcs_of(kind)
            setups[(cell, corner)] = {"grid": grid, "header": str(header), "netlist": str(netlist), "th": th,
                                      "arcs": arcs, "kit_liberty": kit_path.name}
            needed = {s.name: s for arc in arcs for s in nldm.edge_states(kind, arc)}
            states += [(cell, corner, s, str(netlist), str(header)) for s in needed.values()]

    ids = mp.Manager().Queue()
    for i in range(workers):
        ids.put(i)
    found_states, rows, failures = {}, [], []
    with mp.Pool(workers, initializer=_init_worker, initargs=(ids, str(out / "runs"))) as pool:
        for cell, corner, name, res in pool.imap_unordered(_state_task, states):
            if "failure" in res:
                failures.append(f"{cell}/{corner} state {name}: {res['failure']}")
            found_states[(cell, corner, name)] = res
        tasks = []
        for (cell, corner), setup in setups.items():
            kind = kind_of(cell)
            for arc in setup["arcs"]:
                low, high = nldm.edge_states(kind, arc)
                if "failure" in found_states[(cell, corner, low.name)] or \
                        "failure" in found_states[(cell, corner, high.name)]:
                    continue
                start_ic = (found_states[(cell, corner, low.name)]["ic"],
                            (found_states[(cell, corner, high.name)]["supply_a"],
                             found_states[(cell, corner, low.name)]["supply_a"]))
                for slew in setup["grid"].slews_ps:
                    cost = nldm.POINT_CPU_S.get(kind.kind, 1.0) * len(setup["grid"].loads_ff) * (1 + 40 / slew)
                    for rule in (REFERENCE,) + CANDIDATES:
                        tasks.append((cost, (cell, corner, arc, slew, list(setup["grid"].loads_ff), setup["th"],
                                             setup["netlist"], setup["header"], start_ic, rule)))
        tasks.sort(key=lambda t: -t[0])
        done = 0
        for cell, corner, arc, slew, rule, found, cpu_s in pool.imap_unordered(_row_task, [t for _, t in tasks]):
            done += 1
            for res in found:
                if "failure" in res:
                    failures.append(f"{cell}/{corner} {rule}: {res['failure']}")
            rows.append({"cell": cell, "corner": corner, "arc": arc, "slew_ps": slew, "rule": rule, "cpu_s": cpu_s,
                         "points": [{k: v for k, v in r.items()} for r in found]})
            if log and done % 50 == 0:
                log(f"arc_step: {done}/{len(tasks)} rows, {len(failures)} failures")
    return {"command": "python3 -m nequa.studies.arc_step " + " ".join(sys.argv[1:]), "commit": commit,
            "commit_end": commit_of_tree(), "jobs": workers, "wall_s": round(time.time() - start, 1),
            "floor_ff": floor_ff, "kinds": list(kinds), "corners": list(corners),
            "grids": {f"{c}/{k}": {"slews_ps": list(s["grid"].slews_ps), "loads_ff": list(s["grid"].loads_ff)}
                      for (c, k), s in setups.items()},
            "rows": rows, "failures": failures}


# COMPARISON

def entry_ratio(name: str, reference: dict, candidate: dict) -> float:
    """|candidate - reference| of one entry over its bound: max(0.2 %, 0.05 ps) for a time; for an energy
    max(0.2 % of it, 0.2 % of the supply energy of the point's rising output), since a falling output's
    energies lie near zero."""
    delta = abs(candidate[name] - reference[name])
    if name in TIMES:
        bound = max(LIMIT_PCT / 100 * abs(reference[name]), LIMIT_PS)
    else:
        bound = LIMIT_PCT / 100 * max(abs(reference[name]), abs(reference["supply_rise_fj"]))
    if not (math.isfinite(delta) and bound > 0):
        raise ValueError(f"entry {name}: no finite change or bound ({reference[name]}, {candidate[name]})")
    return delta / bound


def compare(study: dict, candidate: str) -> dict:
    """Per kind: entries compared, the worst entry over its bound with where it lies, CPU and transients of
    both rules, and whether every entry is within its bound. A row missing or failed under either rule leaves
    its kind undecided, never within."""
    by_key = {}
    for row in study["rows"]:
        by_key[(row["cell"], row["corner"], row["arc"], row["slew_ps"], row["rule"])] = row
    kinds: dict = {}
    for (cell, corner, arc, slew, rule), row in by_key.items():
        if rule != REFERENCE.name:
            continue
        kind = kind_of(cell).kind
        entry = kinds.setdefault(kind, {"entries": 0, "worst": None, "worst_energy": None, "cpu_reference_s": 0.0,
                                        "cpu_candidate_s": 0.0, "transients_reference": 0,
                                        "transients_candidate": 0, "missing": [], "worst_time_ps": 0.0})
        other = by_key.get((cell, corner, arc, slew, candidate))
        entry["cpu_reference_s"] += row["cpu_s"]
        entry["transients_reference"] += sum(p.get("transients", 0) for p in row["points"])
        if other is None:
            entry["missing"].append(f"{cell}/{corner} {arc} {slew:g} ps: no row")
            continue
        entry["cpu_candidate_s"] += other["cpu_s"]
        entry["transients_candidate"] += sum(p.get("transients", 0) for p in other["points"])
        theirs = {p["load_ff"]: p for p in other["points"]}
        for point in row["points"]:
            mine = theirs.get(point["load_ff"])
            if "failure" in point or mine is None or "failure" in mine:
                entry["missing"].append(f"{cell}/{corner} {arc} {slew:g} ps {point['load_ff']:g} fF: failed")
                continue
            for name in TIMES + tuple(n for n, _ in ENERGIES) + tuple(s for _, s in ENERGIES):
                ratio = entry_ratio(name, point, mine)
                entry["entries"] += 1
                if name in TIMES:
                    entry["worst_time_ps"] = max(entry["worst_time_ps"], abs(mine[name] - point[name]))
                group = "worst" if name in TIMES else "worst_energy"
                if entry[group] is None or ratio > entry[group]["ratio"]:
                    entry[group] = {"ratio": ratio, "cell": cell, "corner": corner, "arc": arc, "slew_ps": slew,
                                    "load_ff": point["load_ff"], "table": name, "reference": point[name],
                                    "candidate": mine[name],
                                    "windows": f"{point['window_ps']:g} ps in {point['transients']} and "
                                               f"{mine['window_ps']:g} ps in {mine['transients']}"}
    for entry in kinds.values():
        entry["within"] = (not entry["missing"] and entry["worst"] is not None and entry["worst"]["ratio"] <= 1.0
                           and entry["worst_energy"]["ratio"] <= 1.0)
    return kinds


# REPORT

def _where(worst: dict) -> str:
    return (f"{worst['table']}, {worst['corner']}, {worst['arc']}, {worst['slew_ps']:g} ps, {worst['load_ff']:g} fF: "
            f"{worst['reference']:.5g} to {worst['candidate']:.5g} (windows {worst['windows']})")


def write_markdown(study: dict, path: Path) -> Path:
    results = {rule.name: compare(study, rule.name) for rule in CANDIDATES}
    rows = study["rows"]
    total_cpu = {name: sum(r["cpu_s"] for r in rows if r["rule"] == name) for name in
                 [REFERENCE.name] + [c.name for c in CANDIDATES]}
    total_runs = {name: sum(p.get("transients", 0) for r in rows if r["rule"] == name for p in r["points"])
                  for name in total_cpu}
    dirty = "+changes" in study["commit"] or study["commit"] != study["commit_end"]
    written = commit_of_tree()
    lines = [
        "# Step ceiling and first window of the arc deck", "",
        f"Generated by `{study['command']}` (nequa.studies.arc_step) at commit `{study['commit']}`"
        + (" on a tree with uncommitted changes" if dirty else "")
        + ("" if written == study["commit"] else f", written from its results by `--report-only` at `{written}`")
        + "; do not edit.", "",
        "Each row of a table (one arc, one slew, every load in increasing order) was run under three rules, each "
        "from the same DC operating point, and every entry was compared with the first rule's.", "",
        "| rule | step ceiling | first window |", "|---|---|---|",
        f"| {REFERENCE.name} | input slew / 40, clamped to {nldm.STEP_MIN_PS:g}-{nldm.STEP_MAX_PS:g} ps | "
        "50 ps + 2.5 x slew + 25 ps/fF (6 ps/fF on BUFx4) |",
        f"| {nldm.RULE_STEP.name} | larger of the input slew and the faster output slew at the next smaller load "
        "of the same slew, / 40, clamped the same | as above |",
        f"| {nldm.RULE_STEP_WINDOW.name} | as above | from the next smaller load: its delay and output slew scaled "
        f"by the ratio of the loads, {nldm.WINDOW_MARGIN:g} x (50 % crossing after the ramp + "
        f"{nldm.SETTLE_PER_SLEW:g} x output slew), at least {nldm.WINDOW_MIN_PS:g} ps |", "",
        "The first load of a row has no previous point and takes the input slew rule. Every rule doubles the "
        "windows, at most three times, until the output ends within 1 % of VDD of its rail, and keeps "
        "reltol 1e-4. A delay or slew entry is within when it moves by at most "
        f"max({LIMIT_PCT:g} %, {LIMIT_PS:g} ps), and an energy (internal or supply, of either output edge) when it "
        f"moves by at most {LIMIT_PCT:g} % of the larger of itself and the supply energy of the point's rising "
        "output, since a falling output's energies lie near zero. A rule is adopted for a kind only where every "
        "entry of that kind, at every corner, is within. The worst entries are given with the window and the "
        "number of runs of both rules at their point, because a window doubled under one rule and not the other "
        "moves the second edge by itself.", "",
        f"Cells are the six kinds in flavour _{FLAVOUR} at {', '.join(study['corners'])}, on their table grids "
        f"(the kit's index with 120 and 240 ps added, and loads halving down to {study['floor_ff']:g} fF or "
        "below) with no refinement points. CPU is that of the ngspice processes of each row. Not run: flavours "
        "_L and _SL, and the refinement's centres and probes.", "",
        "| figure | value |", "|---|---|",
        f"| workers | {study['jobs']} |", f"| wall time | {study['wall_s'] / 60:.1f} min |",
        f"| rows per rule | {sum(1 for r in rows if r['rule'] == REFERENCE.name)} |",
        f"| failures | {len(study['failures'])} |",
    ]
    for name in total_cpu:
        lines.append(f"| transients, ngspice CPU ({name}) | {total_runs[name]}, {total_cpu[name] / 60:.1f} min |")
    lines += [""]
    for failure in study["failures"]:
        lines.append(f"- failed: {failure}")
    if study["failures"]:
        lines.append("")
    for rule in CANDIDATES:
        kinds = results[rule.name]
        lines += [f"## {rule.name.capitalize()}", "",
                  "Worst change over its bound among the delay and slew entries and among the energy entries, each "
                  "with where it lies; CPU as a share of the first rule's.", "",
                  "| kind | entries | times | worst time entry | energies | worst energy entry | CPU share | "
                  "within |", "|---|---|---|---|---|---|---|---|"]
        for kind in study["kinds"]:
            entry = kinds.get(kind)
            if entry is None or entry["worst"] is None:
                lines.append(f"| {kind} | 0 | - | - | - | - | - | no (not run) |")
                continue
            share = entry["cpu_candidate_s"] / entry["cpu_reference_s"] if entry["cpu_reference_s"] else float("nan")
            verdict = "yes" if entry["within"] else ("no (rows missing)" if entry["missing"] else "no")
            lines.append(f"| {kind} | {entry['entries']} | {entry['worst']['ratio']:.2f} | {_where(entry['worst'])} "
                         f"| {entry['worst_energy']['ratio']:.2f} | {_where(entry['worst_energy'])} | {share:.2f} | "
                         f"{verdict} |")
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m nequa.studies.arc_step", description=__doc__)
    parser.add_argument("--out", default="build/arcstudy")
    parser.add_argument("-j", "--jobs", type=worker_count, default=os.cpu_count())
    parser.add_argument("--kinds", default=",".join(KINDS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--floor-ff", type=float, default=FLOOR_FF)
    parser.add_argument("--write", default="reports/arc_step.md", help="Markdown report to write")
    parser.add_argument("--report-only", action="store_true", help="write the report from OUT/study.json")
    a = parser.parse_args(argv)
    out = Path(a.out)
    if a.report_only:
        study = json.loads((out / "study.json").read_text())
    else:
        kinds = [k.strip() for k in a.kinds.split(",") if k.strip()]
        corners = [c.strip() for c in a.corners.split(",") if c.strip()]
        for corner in corners:
            kit.check_corner(corner)
        # decks include the headers and netlists by path from their own run folders
        study = run(kinds, corners, out.resolve(), a.jobs, a.floor_ff,
                    lambda line: print(line, file=sys.stderr, flush=True))
        study["failures"] = [f.replace(str(out.resolve()), str(out)) for f in study["failures"]]
        out.mkdir(parents=True, exist_ok=True)
        (out / "study.json").write_text(json.dumps(study, indent=1) + "\n")
    print(f"arc_step: wrote {write_markdown(study, Path(a.write))}")
    return 1 if study["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
