"""Step ceiling of the strike transient: Qcrit at coarser .tran ceilings against a fine reference ceiling."""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import multiprocessing as mp
import os
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from nequa import kit, qcrit, spice
from nequa.cells import kind_of, output_high, static_states, strike_for
from nequa.reports import commit_of_tree
from nequa.workers import worker_count

LOAD_FF = 2.88
REL_TOL = 0.0005
LIMIT_PCT = 0.2
FLAVOUR = "R"
KINDS = ("INVx1", "NAND2xp5", "AOI22xp33", "XOR2xp5", "MAJIxp5", "BUFx4")
EARLIER_STATES = (("BUFx4", "s0"), ("MAJIxp5", "s110"), ("MAJIxp5", "s111"))
RESULTS = ("build/library", "build/ci")
TEMPLATES = ("strike.sp", "level.sp", "header.sp")


@dataclass(frozen=True)
class Pulse:
    name: str
    tau_rise_ps: float
    tau_fall_ps: float
    corners: tuple[str, ...]
    kinds: tuple[str, ...]
    ceilings_ps: tuple[float, ...]   # the first is the reference
    earlier: tuple[tuple[str, str], ...] = ()

    @property
    def reference_ps(self) -> float:
        return self.ceilings_ps[0]


PULSES = (
    Pulse("default", 2.0, 20.0, ("tt", "ss"), KINDS, (0.1, 0.4, 1.0, 2.0, 4.0), EARLIER_STATES),
    Pulse("long", 2.0, 200.0, ("tt",), ("INVx1", "BUFx4"), (0.1, 0.4, 1.0, 2.0, 4.0, 10.0)),
    Pulse("short", 0.2, 1.0, ("tt",), ("INVx1",), (0.01, 0.04, 0.1, 0.2, 0.4)),
)


@dataclass
class Case:
    pulse: str
    cell: str
    corner: str
    state: str
    chosen_by: str
    strike: str | None = None
    failure: str | None = None
    searches: dict[str, dict] = field(default_factory=dict)   # keyed by the ceiling as written, e.g. "0.4"


def ceiling_key(ceiling_ps: float) -> str:
    return f"{ceiling_ps:g}"


# Choice of the ceiling

def _within(value, limit_pct: float) -> bool:
    return value is not None and math.isfinite(value) and abs(value) <= limit_pct


def largest_ceiling(deviations_pct: dict[float, list[float]], limit_pct: float = LIMIT_PCT) -> float | None:
    """Largest ceiling at which, and at every finer ceiling, each state is within limit_pct of the reference.

    A failed state (NaN or None) misses its ceiling. None when the finest ceiling given already misses.
    """
    if not deviations_pct:
        raise ValueError("no ceilings given")
    lengths = set()
    for ceiling, values in deviations_pct.items():
        if not values:
            raise ValueError(f"no deviations given at the {ceiling:g} ps ceiling")
        lengths.add(len(values))
    if len(lengths) > 1:
        raise ValueError(f"the ceilings cover different numbers of states: {sorted(lengths)}")

    chosen = None
    for ceiling in sorted(deviations_pct):
        if not all(_within(value, limit_pct) for value in deviations_pct[ceiling]):
            break
        chosen = ceiling
    return chosen


# State choice

def _least_in_results(cell: str, corner: str, high: bool, pulse: Pulse, folders) -> tuple[str, str] | None:
    # Only a characterisation at the same pulse and with this load can rank the states of a level.
    for folder in folders:
        path = Path(folder) / "qcrit" / corner / f"{cell}.json"
        if not path.is_file():
            continue
        ranked = []
        for entry in json.loads(path.read_text()).get("states", []):
            if entry.get("failure") or entry.get("level") != ("high" if high else "low"):
                continue
            if (entry.get("tau_rise_ps"), entry.get("tau_fall_ps")) != (pulse.tau_rise_ps, pulse.tau_fall_ps):
                continue
            loads = entry.get("loads_ff", [])
            if LOAD_FF in loads and len(entry.get("qcrit_c", [])) == len(loads):
                ranked.append((entry["qcrit_c"][loads.index(LOAD_FF)], entry["state"]))
        if ranked:
            return min(ranked)[1], f"least Qcrit of its level in {path}"
    return None


def choose_cases(pulse: Pulse, folders=RESULTS) -> list[Case]:
    cases = []
    for corner in pulse.corners:
        for kind_name in pulse.kinds:
            cell = kit.cell_name(kind_name, FLAVOUR)
            kind = kind_of(cell)
            states = static_states(kind.inputs)
            chosen = []
            for high in (True, False):
                found = _least_in_results(cell, corner, high, pulse, folders)
                if found is None:
                    first = next(s for s in states if output_high(kind, s) == high)
                    found = first.name, "first static state of its level"
                chosen.append(found)
            for earlier_kind, name in pulse.earlier:
                if earlier_kind == kind_name and name not in [c[0] for c in chosen]:
                    chosen.append((name, "state of an earlier measurement"))
            cases += [Case(pulse.name, cell, corner, name, why) for name, why in chosen]
    return cases


# Workers

_WORKER = {}


def _init_worker(ids, run_root: str) -> None:
    _WORKER["folder"] = Path(run_root) / f"w{ids.get()}"


def _children_cpu_s(before, after) -> float:
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def _cell_files(cell: str, corner: str, paths: dict):
    netlist = Path(paths["netlists"]) / FLAVOUR / f"{cell}.sp"
    header = Path(paths["headers"]) / f"header_{corner}.sp"
    return netlist, header


def _state(cell: str, name: str):
    return next(s for s in static_states(kind_of(cell).inputs) if s.name == name)


def _level_task(args) -> dict:
    cell, corner, name, paths = args
    state = _state(cell, name)
    netlist, header = _cell_files(cell, corner, paths)
    out = {"cell": cell, "corner": corner, "state": name, "when": state.when, "failure": None}
    before = os.times()
    try:
        high, _, ic = qcrit.start_point(cell, corner, state, _WORKER["folder"], netlist, header)
    except qcrit.SearchFailure as err:
        out["failure"] = str(err)
    else:
        out.update(level="high" if high else "low", strike=strike_for(high), ic=ic)
    out["cpu_s"] = _children_cpu_s(before, os.times())
    return out


def _search_task(args) -> tuple[int, str, dict]:
    index, cell, corner, name, strike, ic, tau_rise_ps, tau_fall_ps, ceiling_ps, paths = args
    folder = _WORKER["folder"]
    kind = kind_of(cell)
    vdd = kit.CORNERS[corner]["vdd"]
    netlist, header = _cell_files(cell, corner, paths)
    bench = qcrit.StrikeBench(cell, kit.cell_ports(cell), _state(cell, name), strike, LOAD_FF, vdd, header,
                              netlist, folder, kit.osdi_file(), tau_rise_ps, tau_fall_ps, None, kind.output, ic,
                              tmax_ps=ceiling_ps)
    out = {"ceiling_ps": ceiling_ps, "qcrit_fc": None, "lo_fc": None, "hi_fc": None, "failure": None}
    before, start = os.times(), time.time()
    try:
        found = qcrit.search(bench.flips, qcrit.first_estimate_fc(LOAD_FF, vdd, tau_fall_ps), rel_tol=REL_TOL)
    except qcrit.SearchFailure as err:
        out["failure"] = str(err)
    else:
        out.update(qcrit_fc=0.5 * (found.lo_fc + found.qcrit_fc), lo_fc=found.lo_fc, hi_fc=found.qcrit_fc)
    out.update(transients=bench.runs, cpu_s=_children_cpu_s(before, os.times()), wall_s=time.time() - start,
               worker=folder.name)
    return index, ceiling_key(ceiling_ps), out


def _expected_cost(cell: str, tau_fall_ps: float, ceiling_ps: float) -> float:
    # BUFx4's transients cost many times the other cells' on the kit cards, so they are started first.
    weight = 20.0 if kind_of(cell).kind == "BUFx4" else 1.0
    return weight * (qcrit.SETTLE_PS + qcrit.window_ps(tau_fall_ps)) / ceiling_ps


# Study

def _template_digest() -> dict[str, str]:
    return {name: hashlib.sha256((spice.DECKS / name).read_bytes()).hexdigest()[:12] for name in TEMPLATES}


def deviation_pct(value_fc, reference_fc) -> float:
    if value_fc is None or reference_fc is None:
        return math.nan
    return 100.0 * (value_fc - reference_fc) / reference_fc


def run_study(out: Path, jobs: int, folders=RESULTS) -> dict:
    pulses = {p.name: p for p in PULSES}
    cases = [case for pulse in PULSES for case in choose_cases(pulse, folders)]
    paths = {"netlists": str(out / "netlists"), "headers": str(out / "headers")}
    for cell in sorted({c.cell for c in cases}):
        kit.write_netlist(cell, Path(paths["netlists"]))
    for corner in sorted({c.corner for c in cases}):
        qcrit.write_header(corner, Path(paths["headers"]))

    workers = max(1, min(jobs, os.cpu_count() or 1))
    ids = mp.Manager().Queue()
    for i in range(workers):
        ids.put(i)
    commit = commit_of_tree()
    digest_before = _template_digest()
    start = time.time()
    with mp.Pool(workers, initializer=_init_worker, initargs=(ids, str(out / "runs"))) as pool:

        # operating points
        keys = sorted({(c.cell, c.corner, c.state) for c in cases})
        levels = {}
        for res in pool.imap_unordered(_level_task, [(*key, paths) for key in keys]):
            levels[(res["cell"], res["corner"], res["state"])] = res
            print(f"step_ceiling: operating point {res['cell']} {res['corner']} {res['state']}: "
                  f"{res['failure'] or res['level']}", file=sys.stderr, flush=True)

        # searches
        tasks = []
        for index, case in enumerate(cases):
            level = levels[(case.cell, case.corner, case.state)]
            if level["failure"]:
                case.failure = level["failure"]
                continue
            case.strike = level["strike"]
            pulse = pulses[case.pulse]
            tasks += [(index, case.cell, case.corner, case.state, case.strike, level["ic"], pulse.tau_rise_ps,
                       pulse.tau_fall_ps, ceiling, paths) for ceiling in pulse.ceilings_ps]
        tasks.sort(key=lambda t: -_expected_cost(t[1], t[7], t[8]))
        done = failed = 0
        for index, key, res in pool.imap_unordered(_search_task, tasks):
            cases[index].searches[key] = res
            done += 1
            failed += res["failure"] is not None
            case = cases[index]
            print(f"step_ceiling: {done}/{len(tasks)} searches, {failed} failed; {case.pulse} {case.cell} "
                  f"{case.corner} {case.state} at {key} ps: "
                  f"{res['failure'] or format(res['qcrit_fc'], '.5f') + ' fC'}, {res['transients']} transients, "
                  f"{res['cpu_s']:.1f} s CPU", file=sys.stderr, flush=True)

    return {
        "command": "python3 -m nequa.studies.step_ceiling " + " ".join(sys.argv[1:]),
        "commit": commit,
        "commit_end": commit_of_tree(),
        "jobs": workers,
        "wall_s": time.time() - start,
        "load_ff": LOAD_FF,
        "rel_tol": REL_TOL,
        "limit_pct": LIMIT_PCT,
        "templates_changed": sorted(k for k, v in _template_digest().items() if digest_before[k] != v),
        "pulses": [dict(asdict(p), bench_ceiling_ps=qcrit.step_ceiling_ps(p.tau_rise_ps, p.tau_fall_ps))
                   for p in PULSES],
        "levels": [{k: v for k, v in lev.items() if k != "ic"} for lev in levels.values()],
        "cases": [asdict(c) for c in cases],
    }


# Report

def _fmt_ps(value: float) -> str:
    return f"{value:g}"


def pulse_summary(study: dict, pulse: dict) -> dict:
    """Deviations per ceiling over the pulse's states, cost per ceiling and the chosen ceiling."""
    cases = [c for c in study["cases"] if c["pulse"] == pulse["name"]]
    reference = ceiling_key(pulse["ceilings_ps"][0])
    deviations, rows = {}, []
    for ceiling in pulse["ceilings_ps"][1:]:
        values = []
        for case in cases:
            ref = case["searches"].get(reference, {}).get("qcrit_fc")
            values.append(deviation_pct(case["searches"].get(ceiling_key(ceiling), {}).get("qcrit_fc"), ref))
        deviations[ceiling] = values
    for ceiling in pulse["ceilings_ps"]:
        key = ceiling_key(ceiling)
        runs = [c["searches"][key] for c in cases if key in c["searches"]]
        failed = sum(1 for c in cases if key not in c["searches"] or c["searches"][key]["failure"])
        devs = deviations.get(ceiling, [])
        finite = [abs(d) for d in devs if math.isfinite(d)]
        rows.append({"ceiling_ps": ceiling, "transients": sum(r["transients"] for r in runs),
                     "cpu_s": sum(r["cpu_s"] for r in runs), "failed": failed,
                     "worst_pct": max(finite) if finite else None,
                     "within": sum(1 for d in devs if _within(d, study["limit_pct"])) if ceiling in deviations
                     else None})
    chosen = largest_ceiling(deviations, study["limit_pct"]) if cases else None
    return {"cases": cases, "deviations": deviations, "rows": rows, "chosen_ps": chosen}


def _pulse_title(pulse: dict) -> str:
    return (f"{pulse['name'].capitalize()} pulse, tau_rise {_fmt_ps(pulse['tau_rise_ps'])} ps and "
            f"tau_fall {_fmt_ps(pulse['tau_fall_ps'])} ps")


def _pulse_section(study: dict, pulse: dict, summary: dict) -> list[str]:
    ceilings = pulse["ceilings_ps"]
    reference = ceiling_key(ceilings[0])
    bench = pulse["bench_ceiling_ps"]
    lines = [f"## {_pulse_title(pulse)}", "",
             f"Corners {', '.join(pulse['corners'])}; reference ceiling {_fmt_ps(ceilings[0])} ps; "
             f"transients and CPU are listed per ceiling in the order {', '.join(_fmt_ps(c) for c in ceilings)} ps.",
             ""]
    head = ["cell", "corner", "state", "strike", f"Qcrit at {_fmt_ps(ceilings[0])} ps (fC)"]
    head += [f"dev. at {_fmt_ps(c)} ps (%)" for c in ceilings[1:]]
    head += ["transients", "ngspice CPU (s)"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row, case in enumerate(summary["cases"]):
        kind = case["cell"].split("_")[0]
        if case["failure"]:
            cells = [kind, case["corner"], case["state"], "", "failed"] + ["failed"] * (len(ceilings) - 1)
            lines.append("| " + " | ".join(cells + ["", ""]) + " |")
            continue
        ref = case["searches"][reference]
        cells = [kind, case["corner"], case["state"], case["strike"],
                 "failed" if ref["failure"] else f"{ref['qcrit_fc']:.4f}"]
        for c in ceilings[1:]:
            dev = summary["deviations"][c][row]
            if case["searches"][ceiling_key(c)]["failure"]:
                cells.append("failed")
            elif not math.isfinite(dev):
                cells.append("no reference")
            else:
                cells.append(f"{dev:+.3f}")
        cells.append(" / ".join(str(case["searches"][ceiling_key(c)]["transients"]) for c in ceilings))
        cells.append(" / ".join(f"{case['searches'][ceiling_key(c)]['cpu_s']:.1f}" for c in ceilings))
        lines.append("| " + " | ".join(cells) + " |")

    ref_cpu = summary["rows"][0]["cpu_s"]
    bench_cpu = next((r["cpu_s"] for r in summary["rows"] if math.isclose(r["ceiling_ps"], bench)), None)
    lines += ["", "| ceiling (ps) | x tau_rise | x tau_fall | largest abs. dev. (%) | states within "
              f"{study['limit_pct']:g} % | failed searches | transients | ngspice CPU (s) | CPU against reference "
              f"| CPU against {_fmt_ps(bench)} ps |", "|" + "---|" * 10]
    for row in summary["rows"]:
        is_reference = math.isclose(row["ceiling_ps"], ceilings[0])
        lines.append("| " + " | ".join([
            _fmt_ps(row["ceiling_ps"]) + (" (reference)" if is_reference else ""),
            f"{row['ceiling_ps'] / pulse['tau_rise_ps']:g}", f"{row['ceiling_ps'] / pulse['tau_fall_ps']:g}",
            "" if is_reference else ("none" if row["worst_pct"] is None else f"{row['worst_pct']:.3f}"),
            "" if is_reference else f"{row['within']} of {len(summary['cases'])}",
            str(row["failed"]), str(row["transients"]), f"{row['cpu_s']:.1f}",
            f"{row['cpu_s'] / ref_cpu:.3g}" if ref_cpu else "",
            f"{row['cpu_s'] / bench_cpu:.3g}" if bench_cpu else ""]) + " |")
    lines.append("")
    chosen = summary["chosen_ps"]
    if chosen is None:
        lines.append(f"No ceiling above the reference keeps every state of this pulse within "
                     f"{study['limit_pct']:g} %.")
    else:
        lines.append(f"The largest ceiling that keeps every state of this pulse within {study['limit_pct']:g} % "
                     f"(it and every finer ceiling) is {_fmt_ps(chosen)} ps, "
                     f"{chosen / pulse['tau_rise_ps']:g} x tau_rise and {chosen / pulse['tau_fall_ps']:g} x tau_fall.")
    close = _close_misses(study, pulse, summary)
    if close:
        lines += ["", f"At the next ceiling, {_fmt_ps(close[0])} ps, the misses lie within "
                  f"{100 * study['rel_tol']:g} % of the limit, which is the resolution of the search, so that "
                  f"verdict could go either way: {', '.join(close[1])}."]
    return lines + [""]


def _close_misses(study: dict, pulse: dict, summary: dict):
    # A miss by less than the search's own resolution is reported, since it alone may decide the choice.
    ceilings = pulse["ceilings_ps"][1:]
    chosen = summary["chosen_ps"]
    following = [c for c in ceilings if chosen is None or c > chosen]
    if not following:
        return None
    ceiling = following[0]
    limit = study["limit_pct"]
    misses, close = [], []
    for case, dev in zip(summary["cases"], summary["deviations"][ceiling]):
        if _within(dev, limit):
            continue
        misses.append(dev)
        if math.isfinite(dev) and abs(dev) - limit <= 100 * study["rel_tol"]:
            close.append(f"{case['cell'].split('_')[0]} {case['corner']} {case['state']} {dev:+.3f} %")
    if misses and len(close) == len(misses):
        return ceiling, close
    return None


def write_report(study: dict, path: Path) -> Path:
    summaries = {p["name"]: pulse_summary(study, p) for p in study["pulses"]}
    searches = [s for c in study["cases"] for s in c["searches"].values()]
    transients = sum(s["transients"] for s in searches)
    search_cpu = sum(s["cpu_s"] for s in searches)
    level_cpu = sum(lev["cpu_s"] for lev in study["levels"])
    failures = [f"{c['pulse']} pulse {c['cell']} {c['corner']} {c['state']}: {c['failure']}"
                for c in study["cases"] if c["failure"]]
    failures += [f"{c['pulse']} pulse {c['cell']} {c['corner']} {c['state']} at {key} ps: {s['failure']}"
                 for c in study["cases"] for key, s in c["searches"].items() if s["failure"]]
    choice = {c["cell"].split("_")[0] + " " + c["state"] + ": " + c["chosen_by"] for c in study["cases"]}

    lines = [
        "# Step ceiling of the strike transient", "",
        f"Generated by `{study['command']}` (nequa.studies.step_ceiling) at commit `{study['commit']}`; do not "
        "edit.", "",
        "The strike deck sets the `.tran` step ceiling and print step to `step_ceiling_ps(tau_rise, tau_fall)`, "
        f"which gave {_fmt_ps(study['pulses'][0]['bench_ceiling_ps'])} ps at the default pulse when the study "
        "ran. This study finds Qcrit of a set of states at several ceilings and compares each "
        "value with the value at a fine reference ceiling of the same pulse. The rule for the ceiling is the "
        f"largest ceiling whose Qcrit stays within {study['limit_pct']:g} % of the reference on every studied "
        "state of the pulse, where a ceiling counts only if every finer ceiling holds as well.", "",
        "## What was run", "",
        f"Each value is a search of `nequa.qcrit.search` on `StrikeBench` with `tmax_ps` set to the ceiling, at "
        f"a load of {study['load_ff']:g} fF, bisected until the bracket is within {100 * study['rel_tol']:g} % "
        "of its upper end. The value is the midpoint of the final bracket, so two values agree to about "
        f"{100 * study['rel_tol']:g} % from the search alone. The transient starts from the state's DC "
        "operating point (`nequa.qcrit.level`, `spice.ic_lines`), as in `characterise_state`. No result cache "
        f"was used. {study['jobs']} workers ran one ngspice process each, with one ngspice thread, in their own "
        "run folders. CPU is the user and system time of the ngspice processes of each search.", "",
        "Cells are the six kinds in flavour _R. For each cell and corner one state with the output high "
        "(n-strike) and one with it low (p-strike) was studied. BUFx4 s0 and MAJIxp5 s110 and s111, the states "
        "of an earlier measurement, were included at the default pulse. The states were chosen as follows.", "",
    ]
    lines += [f"- {line}" for line in sorted(choice)]
    lines += ["",
              "Not run: the ff corner, flavours _L and _SL, other loads, the other static states, and the "
              "0.98 x and 1.02 x confirmation, which does not bear on the comparison.", "",
              "| figure | value |", "|---|---|",
              f"| searches | {len(searches)} |",
              f"| strike transients | {transients} |",
              f"| operating points (states) | {len(study['levels'])} |",
              f"| ngspice CPU, searches | {search_cpu:.0f} s ({search_cpu / 60:.1f} min) |",
              f"| ngspice CPU, operating points | {level_cpu:.1f} s |",
              f"| wall time | {study['wall_s']:.0f} s ({study['wall_s'] / 60:.1f} min) |",
              f"| failed searches or states | {len(failures)} |", ""]
    if study["commit_end"] != study["commit"]:
        lines += [f"HEAD moved from `{study['commit']}` to `{study['commit_end']}` while the study ran. The "
                  "workers had imported the package at the start, and the deck templates are checked below.", ""]
    if study["templates_changed"]:
        lines += [f"The deck templates {', '.join(study['templates_changed'])} changed on disk during the run; "
                  "the values may mix two versions of the deck.", ""]
    for pulse in study["pulses"]:
        lines += _pulse_section(study, pulse, summaries[pulse["name"]])

    lines += ["## Largest ceiling per pulse", "",
              "| pulse | tau_rise (ps) | tau_fall (ps) | states | bench ceiling when run (ps) | largest ceiling (ps) "
              "| x tau_rise | x tau_fall | rule now (ps) | rule within the largest |", "|" + "---|" * 10]
    for pulse in study["pulses"]:
        summary = summaries[pulse["name"]]
        chosen = summary["chosen_ps"]
        rule = qcrit.step_ceiling_ps(pulse["tau_rise_ps"], pulse["tau_fall_ps"])
        lines.append("| " + " | ".join([
            pulse["name"], _fmt_ps(pulse["tau_rise_ps"]), _fmt_ps(pulse["tau_fall_ps"]), str(len(summary["cases"])),
            _fmt_ps(pulse["bench_ceiling_ps"]), "none above the reference" if chosen is None else _fmt_ps(chosen),
            "" if chosen is None else f"{chosen / pulse['tau_rise_ps']:g}",
            "" if chosen is None else f"{chosen / pulse['tau_fall_ps']:g}",
            _fmt_ps(rule), "yes" if chosen is not None and rule <= chosen * (1 + 1e-9) else "no"]) + " |")
    lines += ["", "The rule now is `nequa.qcrit.step_ceiling_ps`, the larger of tau_rise / 2 and tau_fall / 50, "
              "taken from the largest ceilings above. Between the pulses studied it is not measured."]
    lines += ["", "## Failures", ""]
    if failures:
        lines.append("A failed search counts as a miss for its ceiling.")
        lines.append("")
        lines += [f"- {line}" for line in failures]
    else:
        lines.append("No search and no operating point failed.")
    if not study["templates_changed"]:
        lines += ["", f"The deck templates {', '.join(TEMPLATES)} were the same at the end of the run as at its start."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m nequa.studies.step_ceiling", description=__doc__)
    parser.add_argument("--out", default="build/stepstudy", help="folder for run folders and results.json")
    parser.add_argument("-j", "--jobs", type=worker_count, default=4,
                        help="worker processes, one ngspice each (default 4)")
    parser.add_argument("--write", default="reports/step_ceiling.md", help="Markdown report to write")
    parser.add_argument("--results", default=",".join(RESULTS),
                        help="characterisation folders whose results rank the states of a level "
                             f"(default {','.join(RESULTS)}); without any, the first state of each level is taken")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report again from OUT/results.json without running ngspice")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    folders = [f.strip() for f in args.results.split(",") if f.strip()]
    if args.report_only:
        study = json.loads((out / "results.json").read_text())
    else:
        try:
            study = run_study(out, args.jobs, folders)
        except (kit.KitError, spice.SpiceError) as err:
            print(f"step_ceiling: {err}", file=sys.stderr)
            return 2
        (out / "results.json").write_text(json.dumps(study, indent=1) + "\n")
    path = write_report(study, Path(args.write))
    print(f"step_ceiling: wrote {out / 'results.json'} and {path}")
    for pulse in study["pulses"]:
        chosen = pulse_summary(study, pulse)["chosen_ps"]
        print(f"step_ceiling: {pulse['name']} pulse: largest ceiling "
              f"{'none above the reference' if chosen is None else _fmt_ps(chosen) + ' ps'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
