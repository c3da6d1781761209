"""nequa qcrit | liberty | report | surface | predict | surface-report: thin job control over the characterisation."""
from __future__ import annotations

import argparse
import json
import multiprocessing as mp
import os
import sys
import time
from pathlib import Path

import numpy as np

from nequa import experiment, kit, liberty, nldm, params, qcrit, run_records, spice, sta, surface
from nequa.cells import kind_of, static_states
from nequa.reports import ReportError, commit_of_tree
from nequa.reports import qcrit as qcrit_report
from nequa.reports import surface as surface_report
from nequa.workers import worker_count

_WORKER = {}


def _init_worker(ids, run_root: str) -> None:
    _WORKER["folder"] = Path(run_root) / f"w{ids.get()}"


def _task(args):
    what, cell, corner, item, opts = args
    folder = _WORKER["folder"]
    netlist = Path(opts["netlists"]) / kit.split_cell_name(cell)[1] / f"{cell}.sp"
    header = Path(opts["headers"]) / f"header_{corner}.sp"
    cache = Path(opts["cache"]) if opts["cache"] else None
    if what == "state":
        state = next(s for s in static_states(kind_of(cell).inputs) if s.name == item)
        return what, cell, corner, item, qcrit.characterise_state(
            cell, corner, state, opts["loads_ff"], folder, netlist, header, opts["tau_rise_ps"],
            opts["tau_fall_ps"], cache, opts["bracket"])
    try:
        res = nldm.pin_capacitance(cell, kind_of(cell), item, header, netlist, folder,
                                   kit.CORNERS[corner]["vdd"], cache)
    except (spice.SpiceError, qcrit.SearchFailure) as err:
        res = {"failure": f"pin capacitance of {item}: {err}"}
    return what, cell, corner, item, res


def _floats(text: str) -> list[float]:
    return [float(v) for v in text.split(",") if v.strip()]


def _cells(text: str) -> list[str]:
    cells = [c.strip() for c in text.split(",") if c.strip()]
    for c in cells:
        kind_of(c)   # raises KitError naming an unknown cell or flavour
    return cells


# Mean ngspice CPU of one state (operating point, search and confirmation at three loads), measured at the
# default pulse on the CI sample and BUFx4; the pool is handed the dearest states first so that no long state
# starts last.
STATE_CPU_S = {"INVx1": 2.1, "NAND2xp5": 3.2, "AOI22xp33": 5.0, "XOR2xp5": 6.4, "MAJIxp5": 7.0, "BUFx4": 13.0}
PIN_STATE_CPU_S = 0.8     # one side state of a pin, both edges held 1 ns


def task_cost_s(task) -> float:
    what, cell = task[0], task[1]
    kind = kind_of(cell)
    return STATE_CPU_S[kind.kind] if what == "state" else PIN_STATE_CPU_S * 2 ** (len(kind.inputs) - 1)


def cmd_qcrit(a) -> int:
    kit.check_kit(a.kit)
    cells = _cells(a.cells)
    corners = [c.strip() for c in a.corners.split(",")]
    for c in corners:
        kit.check_corner(c)
    loads = _floats(a.loads)
    if not loads or any(x <= 0 for x in loads) or sorted(loads) != loads:
        raise SystemExit(f"nequa qcrit: --loads must be positive and increasing, got {a.loads}")
    if not 0 < a.tau_rise < a.tau_fall:
        raise SystemExit(f"nequa qcrit: need 0 < --tau-rise < --tau-fall, got {a.tau_rise} and {a.tau_fall} ps")
    out = Path(a.out).resolve()
    run_records.read_runs(out / "qcrit", "qcrit")
    netlists, headers = out / "netlists", out / "headers"
    for cell in cells:
        kit.write_netlist(cell, netlists)
    for corner in corners:
        qcrit.write_header(corner, headers)
    opts = {"netlists": str(netlists), "headers": str(headers), "loads_ff": loads, "tau_rise_ps": a.tau_rise,
            "tau_fall_ps": a.tau_fall, "bracket": a.bracket, "cache": None if a.no_cache else str(Path(a.cache).resolve())}
    tasks = []
    for corner in corners:
        for cell in cells:
            kind = kind_of(cell)
            tasks += [("state", cell, corner, s.name, opts) for s in static_states(kind.inputs)]
            tasks += [("pin", cell, corner, p, opts) for p in kind.inputs]
    tasks.sort(key=task_cost_s, reverse=True)
    n_states = sum(1 for t in tasks if t[0] == "state")
    workers = max(1, min(os.cpu_count() or 1, a.jobs))
    ids = mp.Manager().Queue()
    for i in range(workers):
        ids.put(i)
    results: dict = {}
    done = failed = 0
    t0 = time.time()
    with mp.Pool(workers, initializer=_init_worker, initargs=(ids, str(out / "runs" / "qcrit"))) as pool:
        for what, cell, corner, item, res in pool.imap_unordered(_task, tasks):
            entry = results.setdefault((cell, corner), {"states": [], "pins": {}, "failures": []})
            if what == "state":
                entry["states"].append(res)
                done += 1
                if res["failure"]:
                    failed += 1
                    entry["failures"].append(f"state {item} ({res['when']}): {res['failure']}")
                print(f"nequa qcrit: {done}/{n_states} states done, {failed} failed", file=sys.stderr, flush=True)
            else:
                if "failure" in res:
                    entry["failures"].append(res["failure"])
                else:
                    entry["pins"][item] = res
    lines, covers = [], {}
    for (cell, corner), entry in sorted(results.items()):
        entry["states"].sort(key=lambda s: s["state"])
        entry.update(cell=cell, corner=corner, kit=kit.KIT)
        path = out / "qcrit" / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(entry, indent=1) + "\n")
        tmp.rename(path)
        mine = [run_records.one_line(f"{cell}/{corner} {f}") for f in entry["failures"]]
        covers[f"{cell}/{corner}"] = run_records.qcrit_record(entry["states"], mine)
        lines += mine
    fail_file = out / "qcrit" / "failures.txt"
    wall_s = time.time() - t0
    transients = sum(s["transients"] for e in results.values() for s in e["states"])
    cpu_s = sum(s["ngspice_cpu_s"] for e in results.values() for s in e["states"])
    per_q = [r for e in results.values() for s in e["states"] if not s["failure"] for r in s["runs_per_load"]]
    run = {"command": " ".join(["nequa"] + sys.argv[1:]), "commit": commit_of_tree(), "jobs": workers,
           "wall_s": round(wall_s, 1), "state_ngspice_cpu_s": round(cpu_s, 1),
           "efficiency": round(cpu_s / (wall_s * workers), 2), "covers": covers}
    run_records.add(out / "qcrit", "qcrit", run)
    if per_q:
        print(f"nequa qcrit: transients per Qcrit (search and confirmation): mean {sum(per_q) / len(per_q):.2f}, "
              f"worst {max(per_q)}, over {len(per_q)} values")
    print(f"nequa qcrit: ngspice CPU of the states {cpu_s:.1f} s, wall {wall_s:.1f} s on {workers} workers, "
          f"efficiency {cpu_s / (wall_s * workers):.2f}")
    print(f"nequa qcrit: {len(results)} cell-corners, {n_states} states, {transients} strike transients, "
          f"{len(lines)} failures (listed in {fail_file})")
    for line in lines:
        print(f"  FAILED {line}")
    return 0


def cmd_nldm(a) -> int:
    cells = _cells(a.cells)
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    for c in corners:
        kit.check_corner(c)
    out = Path(a.out).resolve()
    workers = max(1, min(os.cpu_count() or 1, a.jobs))
    summary = nldm.characterise(cells, corners, out, workers, None if a.no_cache else Path(a.cache).resolve(),
                                " ".join(["nequa"] + sys.argv[1:]),
                                lambda line: print(f"nequa nldm: {line}", file=sys.stderr, flush=True))
    print(f"nequa nldm: {summary['cell_corners']} cell-corners, {summary['transients']} transients, "
          f"{summary['ngspice_cpu_s']} s ngspice CPU, wall {summary['wall_s']} s on {workers} workers "
          f"(efficiency {summary['efficiency']:.2f}), "
          f"{len(summary['failures'])} failures (listed in {out / 'nldm' / 'failures.txt'})")
    for line in summary["failures"]:
        print(f"  FAILED {line}")
    return 0


def cmd_nldm_report(a) -> int:
    from nequa.reports import nldm as nldm_report
    path = nldm_report.write_markdown(Path(a.out), Path(a.signoff), Path(a.write),
                                      "nequa nldm-report " + " ".join(sys.argv[2:]), Path(a.png) if a.png else None,
                                      a.scope)
    print(f"nequa nldm-report: wrote {path}")
    return 0


def cmd_liberty(a) -> int:
    out = Path(a.out)
    root = out / "qcrit"
    if not root.is_dir():
        raise SystemExit(f"nequa liberty: no results in {root}; run nequa qcrit first")
    surfaces: dict[tuple[str, str], list] = {}
    for path, record in liberty.read_surface_records(out / "surface"):
        surfaces.setdefault((record["cell"], record["corner"]), []).append((path, record))

    # NLDM records, where nequa nldm has run: then every cell needs one
    nldm_root = out / "nldm"
    records: dict[tuple[str, str], dict] = {}
    if nldm_root.is_dir():
        for path in sorted(nldm_root.glob("*/*.json")):
            record = liberty.read_nldm(path)
            records[(record["cell"], record["corner"])] = record

    # every library checked before the first is written
    libraries, placed = [], set()
    for corner_dir in sorted(p for p in root.iterdir() if p.is_dir()):
        corner = corner_dir.name
        kit.check_corner(corner)
        by_flavour: dict[str, list] = {}
        for path in sorted(corner_dir.glob("*.json")):
            res = liberty.read_result(path)
            cell = res["cell"]
            _, flavour = kit.split_cell_name(cell)
            pins_missing = [p for p in kind_of(cell).inputs if p not in res["pins"]]
            if pins_missing or any(s.get("failure") and "leakage_pw" not in s for s in res["states"]):
                print(f"nequa liberty: {cell}/{corner} left out: {'; '.join(res['failures'])}")
                continue
            if nldm_root.is_dir():
                record = records.get((cell, corner))
                if record is None or record["failures"]:
                    seen = "no NLDM record" if record is None else "; ".join(record["failures"][:3])
                    print(f"nequa liberty: {cell}/{corner} left out: {seen} (list it as "
                          f"NAME:liberty:{cell}/{corner}/present)")
                    continue
            with_qcrit = not res["failures"]
            if not with_qcrit:
                print(f"nequa liberty: {cell}/{corner} written without Qcrit: {'; '.join(res['failures'])}")
            for surface_path, record in surfaces.get((cell, corner), []):
                liberty.check_surface_state(record, surface_path, res, path)
                placed.add(surface_path)
            by_flavour.setdefault(flavour, []).append((cell, res, with_qcrit))
        for flavour, cells in by_flavour.items():
            name = f"nequa_asap7sc7p5t_{kit.FLAVOURS[flavour]}_{corner}"
            hdr = kit.header("INVx1", flavour, corner)
            groups = {cell: [r for _, r in surfaces.get((cell, corner), [])] for cell, _, _ in cells}
            tables = {cell: records[(cell, corner)] for cell, _, _ in cells if (cell, corner) in records}
            libraries.append((out / "lib" / corner / f"{name}.lib", name, corner, hdr, cells, groups, tables))
    for key, found in sorted(surfaces.items()):
        for surface_path, _ in found:
            if surface_path not in placed:
                print(f"nequa liberty: surface {surface_path} not written: {key[0]} is in no library at {key[1]}")

    for path, name, corner, hdr, cells, groups, tables in libraries:
        liberty.write_library(path, name, corner, hdr, cells, "nequa liberty", groups, tables)
        print(f"nequa liberty: wrote {path} ({len(cells)} cells, "
              f"{sum(map(len, groups.values()))} nequa_qcrit_surface groups; {len(tables)} cells with NLDM tables)")
    if not libraries:
        raise SystemExit(f"nequa liberty: nothing to write from {root}")
    return 0


def cmd_report(a) -> int:
    path = qcrit_report.write_markdown(Path(a.out), Path(a.write), "nequa report " + " ".join(sys.argv[2:]))
    print(f"nequa report: wrote {path}")
    if a.png:
        print(f"nequa report: wrote {qcrit_report.write_png(Path(a.out), Path(a.png))}")
    return 0


def _surface_names(a) -> list[tuple[str, str]]:
    """(cell, strike) pairs from --names CELL:STRIKE,... or from --cells crossed with --strikes."""
    if (a.names is None) == (a.cells is None):
        raise SystemExit("nequa surface: give either --names or --cells")
    if a.names is not None:
        pairs = []
        for item in (i.strip() for i in a.names.split(",") if i.strip()):
            cell, _, strike = item.partition(":")
            if strike not in ("n", "p"):
                raise SystemExit(f"nequa surface: --names takes CELL:n or CELL:p, got {item}")
            pairs.append((_cells(cell)[0], strike))
        if not pairs:
            raise SystemExit("nequa surface: --names is empty")
        if len(set(pairs)) != len(pairs):
            raise SystemExit(f"nequa surface: --names repeats a surface: {a.names}")
        return pairs
    strikes = [s.strip() for s in a.strikes.split(",") if s.strip()]
    if not strikes or any(s not in ("n", "p") for s in strikes):
        raise SystemExit(f"nequa surface: --strikes is a comma list of n and p, got {a.strikes}")
    return [(cell, strike) for cell in _cells(a.cells) for strike in strikes]


def cmd_surface(a) -> int:
    kit.check_corner(a.corner)
    out = Path(a.out).resolve()
    targets = experiment.targets_of(out, _surface_names(a), a.corner, a.tau_rise, a.tau_fall)
    workers = max(1, min(os.cpu_count() or 1, a.jobs))
    summary = experiment.build(targets, out, workers, None if a.no_cache else Path(a.cache).resolve(),
                               " ".join(["nequa"] + sys.argv[1:]), experiment.log_stderr)
    for entry in summary["surfaces"]:
        print(f"nequa surface: {entry['surface']}: R2 {entry['r2']:.5f}, R2_PRESS {entry['r2_press']:.5f}, "
              f"F1 {entry['f1']:.4g}, F2 {entry['f2']:.4g}, case {entry['case']}, worst fresh ratio "
              f"{entry['worst_unseen_ratio']:.3f}, worst corner ratio {entry['worst_corner_ratio']:.3f}, centre bias "
              f"{entry['centre_bias_pct']:+.3f} %, "
              f"{entry['transients']} transients ({entry['transients_per_run']} "
              f"per run), {entry['ngspice_cpu_s']} s ngspice CPU, "
              f"{'written' if entry['accepted'] else 'rejected'} {entry['file']}")
        if entry["passed_over"]:
            print(f"  PASSED OVER in the choice of the least-Qcrit state of {entry['surface']}: "
                  + "; ".join(entry["passed_over"]))
    for entry in summary["left_out"]:
        print(f"  LEFT OUT {entry['surface']}: {entry['reason']}")
    print(f"nequa surface: {len(summary['surfaces'])} fitted, {len(summary['left_out'])} left out, "
          f"wall {summary['wall_s']} s on {workers} workers")
    return 0


def cmd_main_effect(a) -> int:
    path = Path(a.surface)
    out = path.resolve().parent.parent
    res = experiment.direct_main_effect(path, a.input, out.parent / "runs" / "main_effect",
                                        " ".join(["nequa"] + sys.argv[1:]))
    target = out / "main_effect.json"
    target.write_text(json.dumps(res, indent=1) + "\n")
    low, high = res["direct"]
    print(f"nequa main-effect: {res['surface']} {a.input}: fitted {res['fit_fc']:+.4f} fC, direct "
          f"{high['qcrit_fc']:.4f} - {low['qcrit_fc']:.4f} = {res['direct_fc']:+.4f} fC, ratio {res['ratio']:.3f} "
          f"({'within' if res['agrees'] else 'OUTSIDE'} {100 * res['within']:.0f} %), written {target}")
    return 0 if res["agrees"] else 1


def cmd_centre_check(a) -> int:
    workers = max(1, min(os.cpu_count() or 1, a.jobs))
    folder = Path(a.surfaces)
    res = experiment.centre_checks(folder, Path(a.runs).resolve(), workers, " ".join(["nequa"] + sys.argv[1:]))
    target = Path(a.write)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(res, indent=1) + "\n")
    for row in res["surfaces"]:
        print(f"nequa centre-check: {row['surface']}: surface {row['predicted_fc']:.4f} fC, search "
              f"{row['simulated_fc']:.4f} fC, bias {row['bias_pct']:+.3f} %")
    print(f"nequa centre-check: {len(res['surfaces'])} surfaces of {res['surfaces_built_by']['commit']}, written "
          f"{target}")
    return 0


def cmd_cost(a) -> int:
    from nequa import cost
    names = _surface_names(argparse.Namespace(names=a.name, cells=None, strikes=None))
    if len(names) != 1:
        raise SystemExit("nequa cost: --name takes one CELL:STRIKE")
    (cell, strike), = names
    out = Path(a.out).resolve()
    workers = max(1, min(os.cpu_count() or 1, a.jobs))
    res = cost.compare(Path(a.qcrit).resolve(), cell, strike, out, workers, " ".join(["nequa"] + sys.argv[1:]),
                       experiment.log_stderr)
    target = cost.write(res, out / "cost.json")
    brute, flip, confirm = res["brute_force"], res["brute_force_one_transient"], res["confirming"]
    print(f"nequa cost: {res['surface']}: surface {res['surface_runs']['transients']} transients "
          f"({res['surface_runs']['searches']} searches) + {confirm['transients']} for {confirm['searches']} "
          f"confirming draws = {res['method_transients']}; brute force {brute['transients']} for "
          f"{brute['searches']} searches, ratio {res['ratio']:.3f}, or {flip['transients']} for one strike of T "
          f"a draw, ratio {res['ratio_one_transient']:.3f}; goal at most {res['goal_ratio']}, "
          f"{'met' if res['goal_met'] else 'missed'}")
    print(f"nequa cost: fraction below {res['threshold_fc']:.4f} fC: predicted {res['predicted_fraction_200']:.3f} "
          f"(200 draws; the 100 confirming ones by construction), simulated {confirm['fraction']:.3f} (100), "
          f"brute force {brute['fraction']:.3f} ({brute['searches']}); wall {res['wall_s']} s on {workers} "
          f"workers; written {target}")
    return 0


def cmd_predict(a) -> int:
    record = experiment.read_surface(Path(a.surface))
    if (a.x is None) == (a.physical is None):
        raise SystemExit("nequa predict: give exactly one of --x and --physical")
    if a.x is not None:
        x = np.array(_floats(a.x))
    else:
        values = {}
        for item in a.physical.split(","):
            name, _, value = item.partition("=")
            values[name.strip()] = float(value)
        x = params.normalised(values, record["corner"])
    if x.shape != (len(params.INPUTS),) or np.any(np.abs(x) > 1 + 1e-9):
        raise SystemExit(f"nequa predict: the point {x.tolist()} is not inside [-1, +1]^{len(params.INPUTS)}")
    q = float(surface.predict(record["terms"], record["coef_fc"], x)[0])
    phys = params.physical(x, record["corner"])
    print(f"{record['cell']} {record['state']} ({record['when']}) {record['strike']}-strike at "
          + ", ".join(f"{k} {v:.4g}" for k, v in phys.items()) + f": qcrit_fc = {q:.5g}")
    return 0


def cmd_surface_report(a) -> int:
    path = surface_report.write_surface_markdown(Path(a.out), Path(a.write),
                                                 "nequa surface-report " + " ".join(sys.argv[2:]),
                                                 Path(a.png) if a.png else None,
                                                 Path(a.effects_png) if a.effects_png else None,
                                                 Path(a.study) if a.study else None,
                                                 Path(a.before) if a.before else None)
    print(f"nequa surface-report: wrote {path}")
    return 0


def _corner_libs(out: Path, corner: str, pattern: str) -> list[str]:
    kit.check_corner(corner)
    return sorted(str(p) for p in (out / "lib" / corner).glob(pattern))


def _designs(command: str, text: str) -> list[sta.Design]:
    try:
        return sta.design_list(text)
    except sta.StaError as err:
        raise SystemExit(f"nequa {command}: {err}") from err


def cmd_map(a) -> int:
    out = Path(a.out)
    designs = _designs("map", a.designs)
    corners = [c.strip() for c in a.corners.split(",")]
    for corner in corners:
        libs = _corner_libs(out, corner, a.lib)
        if len(libs) != 1:
            raise SystemExit(f"nequa map, {corner}: {len(libs)} Liberty files match {out / 'lib' / corner / a.lib}, "
                             "not one")
        for design in designs:
            try:
                res = sta.map_design(design, Path(libs[0]), out / "map" / corner)
            except sta.StaError as err:
                raise SystemExit(f"nequa map, {corner}, {design.name}: {err}") from err
            buffered = f", buffered to a fanout of {res['fanout']}" if res["fanout"] else ""
            print(f"{corner}: {res['netlist']}, {res['linked']}{buffered}")
    print(f"map: {', '.join(d.name for d in designs)} mapped and linked at {len(corners)} corners with no warning")
    return 0


def cmd_time(a) -> int:
    out = Path(a.out)
    designs = _designs("time", a.designs)
    for corner in [c.strip() for c in a.corners.split(",")]:
        libs = _corner_libs(out, corner, a.lib)
        folder = out / "map" / corner
        for design in designs:
            try:
                res = sta.time_design(design, libs, folder / f"{design.name}.v", folder)
            except sta.StaError as err:
                raise SystemExit(f"nequa time, {corner}, {design.name}: {err}") from err
            paths = ", ".join(f"{s} -> {e} {edge} {ps:.2f} ps" for (s, e, edge), ps in res["paths"].items())
            limits = ", ".join(f"{check} slack {slack:g}" for check, slack in res["limits"].items())
            print(f"{corner} {design.name}: {paths}; limits {limits}; SDF {res['sdf']} "
                  f"read back within {res['sdf_worst_diff_ps']:.4f} ps")
    return 0


def _run_options(parser, out_help: str, jobs_help: str = "worker processes") -> None:
    """-j, --out, --cache and --no-cache of the commands that run ngspice."""
    parser.add_argument("-j", "--jobs", type=worker_count, default=os.cpu_count() or 1, help=jobs_help)
    parser.add_argument("--out", default="build/ci", help=out_help)
    parser.add_argument("--cache", default="build/cache", help="result cache, keyed by the full deck text")
    parser.add_argument("--no-cache", action="store_true", help="simulate every deck afresh")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="nequa", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    q = sub.add_parser("qcrit", help="Qcrit per cell, static input state and strike, against output load",
                       description="Qcrit of the output node Y for every static input state, with the strike that "
                                   "can upset it (n discharges a high node, p charges a low one), by bracket and "
                                   "bisection to 0.5 %, each value confirmed at 0.98 x and 1.02 x.")
    q.add_argument("--cells", required=True, help="comma list of kit cell names, e.g. INVx1_ASAP7_75t_R")
    q.add_argument("--corners", default="tt,ss,ff", help="comma list of corners (tt, ss, ff); default all three")
    q.add_argument("--kit", default=kit.KIT, help=f"process kit (only '{kit.KIT}')")
    q.add_argument("--tau-rise", type=float, default=qcrit.TAU_RISE_PS,
                   help="rise time constant of the double-exponential strike current, ps (default 2)")
    q.add_argument("--tau-fall", type=float, default=qcrit.TAU_FALL_PS,
                   help="fall time constant of the strike current, ps (default 20)")
    q.add_argument("--loads", default=",".join(f"{x:g}" for x in qcrit.LOADS_FF),
                   help="output loads, fF, comma list (default 0.72,2.88,11.52)")
    q.add_argument("--bracket", choices=qcrit.BRACKETS, default="estimate",
                   help="first bracket of each load: 'estimate' (Cload + 1 fF) * VDD / 2, scaled by tau_fall / 20 ps "
                        "when longer (default); 'previous' the last load's Qcrit plus the added load's charge")
    _run_options(q, "output folder (default build/ci)",
                 "worker processes, each with its own run folder and one ngspice thread "
                 "(default: the core count; at most the core count)")
    q.set_defaults(func=cmd_qcrit)
    nl = sub.add_parser("nldm", help="NLDM delay, slew and internal power tables of every arc (use case 4)",
                        description="Each cell's grid is the slew and load index of its first timing table in the "
                                    "kit Liberty, with 120 and 240 ps added to the slews and refined on its first "
                                    "arc; every input pin and sensitising side state is one arc, both edges in one "
                                    "transient. Writes OUT/nldm/CORNER/CELL.json.")
    nl.add_argument("--cells", required=True, help="comma list of kit cell names")
    nl.add_argument("--corners", default="tt,ss,ff", help="comma list of corners (default tt,ss,ff)")
    _run_options(nl, "output folder (default build/ci)")
    nl.set_defaults(func=cmd_nldm)
    nr = sub.add_parser("nldm-report", help="Markdown summary of the NLDM tables in --out (reports/nldm.md)")
    nr.add_argument("--out", default="build/ci", help="results folder, with its Liberty (default build/ci)")
    nr.add_argument("--signoff", default="build/signoff/nequa",
                    help="signoff's folder of its run on the same Liberty (report.json, models/reference.*.csv)")
    nr.add_argument("--write", default="reports/nldm.md", help="Markdown file to write")
    nr.add_argument("--png", help="also a PNG of own against kit delay")
    nr.add_argument("--scope", default="the CI sample", help="what the build holds, for the title")
    nr.set_defaults(func=cmd_nldm_report)
    lib = sub.add_parser("liberty", help="write one Liberty per corner and flavour from the results in --out")
    lib.add_argument("--out", default="build/ci", help="results folder (default build/ci)")
    lib.set_defaults(func=cmd_liberty)
    rep = sub.add_parser("report", help="Markdown summary of a characterisation folder (reports/qcrit.md)")
    rep.add_argument("--out", default="build/library", help="results folder (default build/library)")
    rep.add_argument("--write", default="reports/qcrit.md", help="Markdown file to write")
    rep.add_argument("--png", help="also a PNG of the least Qcrit against load per cell kind at tt")
    rep.set_defaults(func=cmd_report)
    sf = sub.add_parser("surface", help="quadratic Qcrit surfaces over process, supply and load (use case 2)",
                        description="For each cell and strike, the least-Qcrit state at 2.88 fF from the use-case-1 "
                                    "results in --out; 137 runs (a 100-run Latin hypercube, 5 centre replicates and "
                                    "half the corners of the input cube), each a Qcrit "
                                    "search to 0.5 %, a 28-term quadratic, ANOVA, and 30 fresh points and the 64 corners "
                                    "of the input cube that decide whether the surface is written or rejected.")
    sf.add_argument("--cells", help="comma list of kit cell names, each with every strike of --strikes")
    sf.add_argument("--names", help="comma list of CELL:STRIKE, in place of --cells and --strikes")
    sf.add_argument("--strikes", default="n,p", help="comma list of strikes, n and p (default both)")
    sf.add_argument("--corner", default="tt", help="model card corner (default tt)")
    sf.add_argument("--tau-rise", type=float, default=qcrit.TAU_RISE_PS, help="strike rise time constant, ps")
    sf.add_argument("--tau-fall", type=float, default=qcrit.TAU_FALL_PS, help="strike fall time constant, ps")
    _run_options(sf, "output folder, holding the use-case-1 results")
    sf.set_defaults(func=cmd_surface)
    me = sub.add_parser("main-effect", help="a surface's fitted main effect against two direct searches",
                        description="Searches Qcrit at x_i = -1 and +1 (other inputs 0, non-critical parameters "
                                    "nominal) to 0.1 %, compares the difference with the fitted main effect, "
                                    "writes OUT/surface/main_effect.json and exits 1 beyond 10 %.")
    me.add_argument("surface", help="a written surface, OUT/surface/CELL/STATE_STRIKE.json")
    me.add_argument("--input", default="x4", help="input x1 to x6 (default x4, the work function)")
    me.set_defaults(func=cmd_main_effect)
    cc = sub.add_parser("centre-check", help="surfaces at the centre against direct searches there",
                        description="For every written surface of --surfaces, a Qcrit search at the centre (every "
                                    "input 0, non-critical parameters nominal) from the use-case-1 bracket to 0.1 %, "
                                    "and the surface's bias there in % of the search, as nequa surface records it "
                                    "in each surface it writes. Writes the JSON of --write.")
    cc.add_argument("--surfaces", required=True, help="folder of the written surfaces, CELL/STATE_STRIKE.json")
    cc.add_argument("--write", required=True, help="JSON file to write")
    cc.add_argument("--runs", default="build/centre_check", help="run folder (default build/centre_check)")
    cc.add_argument("-j", "--jobs", type=worker_count, default=os.cpu_count() or 1, help="worker processes")
    cc.set_defaults(func=cmd_centre_check)
    co = sub.add_parser("cost", help="transients of a surface against a brute-force Monte Carlo, in one run",
                        description="Builds the surface of --name afresh (its runs, fresh points and corners), searches its "
                                    "100 confirming draws and the draws a brute-force Monte Carlo needs for a 25 % "
                                    "fraction to 5 points at 95 %, each to 0.1 % with a run at the threshold, "
                                    "and writes OUT/cost.json.")
    co.add_argument("--name", required=True, help="CELL:STRIKE")
    co.add_argument("--qcrit", default="build/library", help="folder of the use-case-1 results that choose the state")
    co.add_argument("--out", default="build/cost", help="output folder")
    co.add_argument("-j", "--jobs", type=worker_count, default=os.cpu_count() or 1, help="worker processes")
    co.set_defaults(func=cmd_cost)
    pr = sub.add_parser("predict", help="Qcrit of a written surface at one point")
    pr.add_argument("surface", help="surface JSON (OUT/surface/CELL/STATE_STRIKE.json)")
    pr.add_argument("--x", help="normalised point x1..x6, comma list")
    pr.add_argument("--physical", help="physical point, e.g. dl_nm=1,tfin_pct=-5,tox_pct=0,dphig_mv=20,"
                                       "vdd_v=0.72,load_ff=2.88 (a missing input is nominal)")
    pr.set_defaults(func=cmd_predict)
    designs = ",".join(sta.DESIGNS)
    mp_ = sub.add_parser("map", help="map every design onto each corner's Liberty and link it in OpenSTA",
                         description="synth/map_design.tcl maps tests/cases/DESIGN.v by delay onto the corner's "
                                     "Liberty of OUT (Yosys and ABC, every cell a Liberty cell, a SAT proof against "
                                     "the RTL) into OUT/map/CORNER/DESIGN.v, and sta/link_design.tcl links it. Any "
                                     "Yosys or OpenSTA warning fails.")
    mp_.add_argument("--out", default="build/ci", help="build folder with lib/ (default build/ci)")
    mp_.add_argument("--corners", default="tt,ss,ff")
    mp_.add_argument("--lib", default="*_RVT_*.lib", help="the Liberty file of lib/CORNER/ that Yosys maps onto")
    mp_.add_argument("--designs", default=designs, help=f"comma list (default {designs})")
    mp_.set_defaults(func=cmd_map)
    ti = sub.add_parser("time", help="OpenSTA paths of every mapped design, its SDF, and the SDF read back",
                        description="sta/time_design.tcl on OUT/map/CORNER/DESIGN.v with the corner's Liberty: "
                                    "the path cases of sta/cases/DESIGN.tcl with both edges, which must be the "
                                    "cases that file declares, no slew or capacitance limit violated, the SDF "
                                    "written, then read by a fresh OpenSTA, whose paths must agree within "
                                    f"{sta.SDF_TOLERANCE_PS} ps. Any OpenSTA warning fails.")
    ti.add_argument("--out", default="build/ci", help="build folder with lib/ and map/ (default build/ci)")
    ti.add_argument("--corners", default="tt,ss,ff")
    ti.add_argument("--lib", default="*_RVT_*.lib", help="Liberty files of lib/CORNER/ that OpenSTA reads")
    ti.add_argument("--designs", default=designs, help=f"comma list (default {designs})")
    ti.set_defaults(func=cmd_time)
    sr = sub.add_parser("surface-report", help="Markdown summary of the surfaces in --out (reports/surface.md)")
    sr.add_argument("--out", default="build/ci", help="results folder")
    sr.add_argument("--write", default="reports/surface.md", help="Markdown file to write")
    sr.add_argument("--png", help="also a PNG histogram of the fresh-point errors, one panel per cell kind")
    sr.add_argument("--effects-png", help="also a PNG bar chart of the main effects, one panel per cell kind")
    sr.add_argument("--study", help="also the corner study's options from its summary (python3 -m nequa.studies.surface_corners)")
    sr.add_argument("--before", help="also the centre bias of an earlier build, from nequa centre-check's JSON")
    sr.set_defaults(func=cmd_surface_report)
    a = p.parse_args(argv)
    try:
        return a.func(a)
    except (kit.KitError, liberty.LibertyError, spice.SpiceError, ReportError, experiment.ExperimentError,
            surface.FitError, params.CardError, nldm.NldmError, run_records.RecordError) as err:
        print(f"nequa {a.cmd}: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
