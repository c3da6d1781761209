"""reports/nldm.md from an NLDM build and signoff's run on it: per cell and corner the grid, the points the
refinement added and its worst centre, the error against the kit's tables (signoff's models/reference.CORNER.csv)
and against signoff's own re-runs, pin capacitance and where it is taken, and the runs that made each figure.
Optionally a PNG of own against kit delay."""
from __future__ import annotations

import csv
import hashlib
import json
import math
from pathlib import Path

import numpy as np

from nequa import kit, nldm
from nequa.cells import KINDS
from nequa.reports import ReportError, _read_json, commit_of_tree

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


def _step_sentence() -> str:
    kinds = sorted(k for k, rule in nldm.RULE_OF_KIND.items() if rule.step_from_previous)
    plain = (f"The step ceiling is the input slew over 40, clamped to {nldm.STEP_MIN_PS:g}-{nldm.STEP_MAX_PS:g} ps, "
             "with reltol 1e-4")
    if not kinds:
        return plain + "."
    return (plain + f"; for {', '.join(kinds)} it is the larger of the input slew and the faster output slew of "
            "the next smaller load of the same slew, over 40, with the loads of one slew run in order.")


def records_table(records: list[dict]) -> list[str]:
    """A row a cell-corner of the grids and refinement table."""
    rows = []
    for r in records:
        worst = r.get("worst_centre")
        over_all = f"{worst['ratio']:.2f} ({worst['arc']})" if worst else "-"
        if r["failures"]:
            rows.append(f"| {r['cell']} | {r['corner']} | - | - | - | - | {over_all} | failed: "
                         f"{r['failures'][0]} | {r['transients']} | {r['ngspice_cpu_s']:.0f} |")
            continue
        if not worst:
            raise ReportError(f"NLDM record of {r['cell']} at {r['corner']} has tables and no worst centre over "
                              "its arcs")
        ref = r["refinement"]
        added = ", ".join([f"{s:g} ps" for s in ref["slews_added_ps"]] + [f"{c:g} fF" for c in ref["loads_added_ff"]])
        rows.append(f"| {r['cell']} | {r['corner']} | {_axis(r['grid']['slews_ps'])} | {_axis(r['grid']['loads_ff'])} "
                     f"| {added or 'none'} | {_centre(ref['worst_centre_before'])} | {_centre(worst)} | "
                     f"{len(r['arcs'])} | {r['transients']} | {r['ngspice_cpu_s']:.0f} |")
    return rows


def load_records(out: Path) -> tuple[dict, list[dict]]:
    """The run summary and every cell-corner record of OUT/nldm."""
    run = _read_json(out / "nldm" / "run.json")
    for key in ("command", "commit", "jobs", "wall_s", "transients", "ngspice_cpu_s", "failures"):
        if key not in run:
            raise ReportError(f"{out / 'nldm' / 'run.json'} has no '{key}'")
    records = []
    for path in sorted((out / "nldm").glob("*/*.json")):
        record = _read_json(path)
        for key in ("cell", "corner", "failures", "transients", "ngspice_cpu_s", "kit_grid"):
            if key not in record:
                raise ReportError(f"NLDM record {path} has no '{key}'")
        if not record["failures"] and not all(k in record for k in ("grid", "refinement", "arcs")):
            raise ReportError(f"NLDM record {path} has no failures and no tables")
        records.append(record)
    if not records:
        raise ReportError(f"no NLDM records under {out / 'nldm'}")
    return run, records


def read_reference(path: Path) -> list[dict]:
    """Rows of signoff's models/reference.CORNER.csv: own and kit table entries of every arc."""
    try:
        with open(path, newline="") as fh:
            reader = csv.DictReader(fh)
            if tuple(reader.fieldnames or ()) != REFERENCE_COLUMNS:
                raise ReportError(f"{path}: columns {reader.fieldnames}, expected {', '.join(REFERENCE_COLUMNS)}")
            rows = []
            for n, row in enumerate(reader, 2):
                try:
                    own, ref = float(row["own_ps"]), float(row["kit_ps"])
                except (TypeError, ValueError) as err:
                    raise ReportError(f"{path}:{n}: own_ps or kit_ps is not a number") from err
                if not (math.isfinite(own) and math.isfinite(ref) and ref != 0):
                    raise ReportError(f"{path}:{n}: own_ps {own} or kit_ps {ref} is not a finite, nonzero time")
                rows.append({**row, "own_ps": own, "kit_ps": ref})
    except OSError as err:
        raise ReportError(f"missing reference table {path}: {err}") from err
    if not rows:
        raise ReportError(f"{path} holds no entry")
    return rows


def kit_errors(rows: list[dict]) -> dict:
    """Per cell: median and worst |own - kit| / kit in %, the worst with its arc, table and index."""
    out: dict[str, dict] = {}
    for cell in sorted({r["cell"] for r in rows}):
        mine = [r for r in rows if r["cell"] == cell]
        errors = np.array([abs(r["own_ps"] - r["kit_ps"]) / abs(r["kit_ps"]) * 100 for r in mine])
        worst = mine[int(np.argmax(errors))]
        out[cell] = {"entries": len(mine), "median_pct": float(np.median(errors)), "worst_pct": float(errors.max()),
                     "worst": worst}
    out["all"] = {"entries": len(rows), "median_pct": float(np.median(
        [abs(r["own_ps"] - r["kit_ps"]) / abs(r["kit_ps"]) * 100 for r in rows]))}
    return out


def arc_ratios(report: dict) -> list[dict]:
    """signoff's delay and slew items: |table - ngspice| over max(5 %, 2 ps), worst first. Where signoff ran
    several side states (a default arc), the table is compared with the slowest, as signoff compares it."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError) as err:
        raise ReportError(f"signoff report has no arcs items ({err})") from err
    found = []
    for item in items:
        if "table_ps" not in item:
            continue
        table = float(item["table_ps"])
        runs = item.get("ngspice_ps")
        if not (isinstance(runs, list) and runs):
            raise ReportError(f"signoff item {item.get('name')} has a table_ps and no ngspice_ps")
        sim = max(float(v) for v in runs)
        ratio = abs(table - sim) / max(nldm.BOUND_PCT / 100 * abs(sim), nldm.BOUND_PS)
        found.append({"name": item["name"], "table_ps": table, "ngspice_ps": sim, "ratio": ratio,
                      "status": item["status"]})
    if not found:
        raise ReportError("signoff report holds no delay or slew item")
    return sorted(found, key=lambda f: -f["ratio"])


def _sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def check_same_build(report: dict, libraries: list[Path]) -> None:
    """signoff's report must be of exactly these Liberty files."""
    inputs = report.get("inputs", {})
    for lib in libraries:
        key = next((k for k in inputs if Path(k).name == lib.name and Path(k).parent.name == lib.parent.name), None)
        if key is None or inputs[key] != _sha256(lib):
            raise ReportError(f"signoff's report is not of {lib}: run signoff on this build first")


def _order(record: dict) -> tuple:
    kind, flavour = kit.split_cell_name(record["cell"])
    return list(KINDS).index(kind), list(kit.FLAVOURS).index(flavour), list(kit.CORNERS).index(record["corner"])


def _axis(values) -> str:
    return f"{len(values)}: {values[0]:g} to {values[-1]:g}"


def _centre(c: dict | None) -> str:
    if not c:
        return "-"
    return f"{c['ratio']:.2f} ({c['arc']} {c['table']}, {c['slew_ps']:g} ps, {c['load_ff']:g} fF)"


def read_paths(signoff_dir: Path, corners: list[str]) -> dict[str, dict]:
    """The paths bench's paths.json of each corner in signoff's run."""
    out = {}
    for corner in corners:
        path = signoff_dir / "spec" / "paths" / corner / "paths.json"
        data = _read_json(path)
        if not isinstance(data.get("paths"), list) or not data["paths"]:
            raise ReportError(f"{path} holds no path")
        for p in data["paths"]:
            for key in ("design", "start", "end", "edge", "end_edge", "sta_ps", "spice_ps", "err_pct", "stages"):
                if key not in p:
                    raise ReportError(f"{path}: a path has no '{key}'")
        out[corner] = data
    return out


def stage_rows(path: dict) -> list[str]:
    """One table row per stage: its cell, output edge, delay and output slew in OpenSTA and in ngspice."""
    rows = []
    stages = path["stages"]
    for before, stage in zip(stages, stages[1:]):
        sta_ps = stage["sta_arrival_ps"] - before["sta_arrival_ps"]
        spice_ps = stage["spice_arrival_ps"] - before["spice_arrival_ps"]
        rows.append(f"| {stage['pin']} | {stage['cell']} | {before['edge']} to {stage['edge']} | "
                    f"{before['sta_slew_ps']:.1f} | {before['spice_slew_ps']:.1f} | {sta_ps:.2f} | {spice_ps:.2f} | "
                    f"{sta_ps - spice_ps:+.2f} |")
    return rows


# Paths shown stage by stage: design, moving input, end and title
STAGE_PATHS = [("adder8", "a[0]", "cout", "Carry chain of adder8"),
               ("mux8", "s[0]", "y", "Select s[0] of mux8 (its inverter drives four NAND2 gates, three held)")]


def paths_lines(paths: dict[str, dict], stage_corner: str = "tt") -> list[str]:
    lines = ["## Paths of the mapped designs", "",
             "Signoff's paths bench times the Yosys netlist of each design (tests/cases/DESIGN.v) with OpenSTA on "
             "each corner's Liberty and simulates its transistor netlist (the kit's cells) in ngspice, with the same "
             "input ramp and output load. Error: (OpenSTA - ngspice) / ngspice, bound 10 %.", "",
             "| corner | input ramp (ps) | load (fF) | design | path | input edge | OpenSTA (ps) | ngspice (ps) "
             "| error (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, data in paths.items():
        for p in data["paths"]:
            lines.append(f"| {corner} | {data['slew_ps']:g} | {data['load_ff']:g} | {p['design']} | "
                         f"{p['start']} to {p['end']} | {p['edge']} | {p['sta_ps']:.2f} | {p['spice_ps']:.2f} | "
                         f"{p['err_pct']:+.2f} |")
    if stage_corner not in paths:
        return lines + [""]
    for design, start, end, title in STAGE_PATHS:
        chosen = [p for p in paths[stage_corner]["paths"]
                  if (p["design"], p["start"], p["end"]) == (design, start, end)]
        if not chosen:
            raise ReportError(f"paths bench at {stage_corner} has no {design} path {start} to {end}")
        lines += ["", f"### {title} at {stage_corner}, stage by stage", "",
                  "Each stage's delay is the step in 50 % arrival from its input to its output; the input slew is the "
                  "one OpenSTA propagates to that input and the one ngspice shows there.", ""]
        for p in chosen:
            lines += [f"{p['start']} to {p['end']}, input {p['edge']}:", "",
                      "| stage | cell | edges | input slew OpenSTA (ps) | input slew ngspice (ps) | delay OpenSTA (ps) "
                      "| delay ngspice (ps) | difference (ps) |", "|---|---|---|---|---|---|---|---|"]
            lines += stage_rows(p) + [""]
    return lines + [""]


def write_markdown(out: Path, signoff_dir: Path, target: Path, generator: str, png: Path | None = None,
                   scope: str = "the CI sample") -> Path:
    run, records = load_records(out)
    records.sort(key=_order)
    report = _read_json(signoff_dir / "report.json")
    libraries = sorted((out / "lib").glob("*/*.lib"))
    if not libraries:
        raise ReportError(f"no Liberty under {out / 'lib'}")
    check_same_build(report, libraries)
    corners = [c for c in kit.CORNERS if any(r["corner"] == c for r in records)]
    reference = {c: read_reference(signoff_dir / "models" / f"reference.{c}.csv") for c in corners}
    errors = {c: kit_errors(rows) for c, rows in reference.items()}
    ratios = arc_ratios(report)
    paths = read_paths(signoff_dir, corners)
    figures = report.get("figures", {})
    commit = commit_of_tree()

    lines = [
        f"# NLDM tables of {scope}", "",
        f"Generated by `{generator}` at commit `{commit}` from `{out}` and signoff's run on the same Liberty files "
        f"(`{signoff_dir}`, signoff {report.get('version', '?')}, verdict {report.get('verdict', '?')}); do not "
        "edit.", "",
        "Each arc is one input pin with one sensitising side state. Its input is a straight ramp whose 10-90 % time "
        "is the table's slew; it rises, is held until the output has settled within 1 % of VDD, falls and is held "
        "again, so one transient gives both edges. Delay is taken at 50 % and slew at 10-90 %, as the kit header "
        "gives them, each at the output's last crossing in the edge's direction inside the edge's window, so that "
        "a dip that the input couples into the output past a threshold ahead of the edge is not timed as part of "
        f"it. {_step_sentence()} Each grid is the kit "
        "cell's own index with 120 and 240 ps added to the slews, and loads halving down to the library's smallest "
        "pin. The refinement step runs every arc at the centre of every interval, judges each pin's default arc "
        "there against the slowest of its arcs, and adds a slew or load where bilinear interpolation misses a "
        f"centre of any arc by more than {nldm.REFINE_SHARE:g} of max({nldm.BOUND_PCT:g} %, {nldm.BOUND_PS:g} ps), "
        f"in at most {nldm.REFINE_ROUNDS} rounds and {nldm.REFINE_ADDED_MAX} added points an axis. A cell-corner "
        "whose worst centre is still beyond the bound, or whose refinement would add more points, has failed and "
        "is left out.", "",
        "| run | value |", "|---|---|",
        f"| command | `{run['command']}` |", f"| commit | `{run['commit']}` |",
        f"| workers | {run['jobs']} |", f"| wall time | {run['wall_s']:.0f} s |",
        f"| arc transients (grid, centres, probes and doubled windows) | {run['transients']} |",
        f"| ngspice CPU | {run['ngspice_cpu_s'] / 60:.1f} min |",
        f"| failures | {len(run['failures'])} |", "",
        "## Grids and refinement", "",
        "Worst centre: the largest miss of bilinear interpolation at an interval centre over the four tables, as a "
        "share of the bound, with its table, point and arc (PIN_default for a default arc), over every centre of "
        "every arc, before refinement and after it.", "",
        "| cell | corner | slews (ps) | loads (fF) | added | before | after | arcs | transients | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += records_table(records)

    lines += ["", "## Against the kit", "",
              "Error: |own - kit| / kit over every delay and slew entry that signoff's reference check pairs with "
              "the kit's table of the same cell, arc and point. Signoff's median is its figure "
              "kit_median_error_CORNER_plain_pct, bound 25 %.", "",
              "| corner | cell | entries | median (%) | worst (%) | worst entry |", "|---|---|---|---|---|---|"]
    for corner in corners:
        e = errors[corner]
        sign = figures.get(f"kit_median_error_{corner}_plain_pct")
        lines.append(f"| {corner} | all | {e['all']['entries']} | {e['all']['median_pct']:.2f} (signoff "
                     f"{sign:.2f}) | | |" if isinstance(sign, (int, float)) else
                     f"| {corner} | all | {e['all']['entries']} | {e['all']['median_pct']:.2f} | | |")
        for cell, c in e.items():
            if cell == "all":
                continue
            w = c["worst"]
            lines.append(f"| {corner} | {cell} | {c['entries']} | {c['median_pct']:.2f} | {c['worst_pct']:.1f} | "
                         f"{w['arc']} {w['table']} at index {w['index']}: {w['own_ps']:.4g} against "
                         f"{w['kit_ps']:.4g} ps |")

    worst = ratios[0]
    failed = [f for f in ratios if f["status"] != "pass"]
    lines += ["", "## Against signoff's re-runs", "",
              f"Signoff's arcs check ran {len({f['name'] for f in ratios})} delay and slew items in its own ngspice "
              f"decks. The worst is `{worst['name']}`: the table gives {worst['table_ps']:.4g} ps and ngspice "
              f"{worst['ngspice_ps']:.4g} ps (the slowest side state where signoff ran several), "
              f"{worst['ratio']:.2f} of max({nldm.BOUND_PCT:g} %, {nldm.BOUND_PS:g} ps). {len(failed)} items "
              "failed.", ""]

    lines += paths_lines(paths)
    lines += ["## Pin capacitance", "",
              f"Rise and fall capacitance are the charge the input source delivers over each edge divided by VDD "
              f"(decks/pincap.sp), with a {nldm.PINCAP_RAMP_PS * 0.8:g} ps 10-90 % ramp and "
              f"{nldm.PINCAP_LOAD_FF:g} fF on the output, each edge held at least {nldm.PINCAP_HOLD_MIN_PS:g} ps and "
              "until the output is within 1 % of VDD of its rail. Every pin is taken in every static state of the "
              "cell's other inputs. The switching mean is over the states in which the pin moves the output, the "
              "held mean over the others, and the Liberty holds the mean over all states, edge by edge, because "
              "OpenSTA adds one value to the net whatever state the loading cell is in. The values are those of "
              "the Qcrit run in the same folder.", "",
              "| cell | corner | pin | switching rise / fall (fF) | held rise / fall (fF) | written rise / fall (fF) |",
              "|---|---|---|---|---|---|"]

    def pair(means):
        if means is None:
            return "none"
        return f"{means['rise_capacitance_ff']:.4g} / {means['fall_capacitance_ff']:.4g}"

    for r in records:
        path = out / "qcrit" / r["corner"] / f"{r['cell']}.json"
        pins = _read_json(path).get("pins")
        if not isinstance(pins, dict) or not pins:
            raise ReportError(f"{path} has no pin capacitance")
        for pin, cap in sorted(pins.items(), key=lambda kv: KINDS[kit.split_cell_name(r["cell"])[0]].inputs.index(kv[0])):
            if not all(k in cap for k in ("switching", "held", *nldm.PIN_KEYS)):
                raise ReportError(f"{path}: pin {pin} has no switching and held means")
            lines.append(f"| {r['cell']} | {r['corner']} | {pin} | {pair(cap['switching'])} | {pair(cap['held'])} | "
                         f"{pair(cap)} |")
    lines.append("")
    png_note = ""
    if png is not None:
        write_png(reference, png, commit)
        png_note = f"![own against kit delay]({png.name})"
        lines += ["## Figure", "", "Own against kit delay (cell_rise and cell_fall), every entry of every corner.",
                  "", png_note, ""]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def write_png(reference: dict[str, list[dict]], target: Path, commit: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5.5, 5))
    low, high = math.inf, 0.0
    for corner, rows in reference.items():
        delays = [r for r in rows if r["table"] in ("cell_rise", "cell_fall")]
        kit_ps = [r["kit_ps"] for r in delays]
        own_ps = [r["own_ps"] for r in delays]
        ax.scatter(kit_ps, own_ps, s=4, alpha=0.5, label=corner)
        low, high = min(low, *kit_ps, *own_ps), max(high, *kit_ps, *own_ps)
    ax.plot([low, high], [low, high], "k-", lw=0.8)
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("kit delay (ps)")
    ax.set_ylabel("NEQUA delay (ps)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    ax.set_title(f"delay, own against kit, commit {commit}", fontsize=9)
    fig.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(target, dpi=70)
    plt.close(fig)
    return target
