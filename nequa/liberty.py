"""Liberty writer (kit header, pins, leakage, NLDM timing and internal power, nequa_qcrit and
nequa_qcrit_surface groups) and reader of its own output.

Charges arrive from the characterisation in coulombs (what the decks take); `coulomb_to_fc` is the one unit
step, and every Liberty attribute carries its unit in its name (qcrit_fc, load_ff, tau_fall_ps).
"""
from __future__ import annotations

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from nequa import experiment, kit, nldm, surface
from nequa.cells import kind_of, parse_function

FC_PER_C = 1e15


class LibertyError(RuntimeError):
    """A Liberty file that is missing, garbled or lacks what NEQUA reads from it."""


def coulomb_to_fc(q_c: float) -> float:
    return q_c * FC_PER_C


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _header_lines(hdr: kit.Header, corner: str, max_transition_ps: float | None = None) -> list[str]:
    a = hdr.attrs
    spec = kit.CORNERS[corner]
    vdd, temp = spec["vdd"], spec["temp"]
    if abs(float(a["nom_voltage"]) - vdd) > 1e-9 or abs(float(a["nom_temperature"]) - temp) > 1e-9:
        raise LibertyError(f"kit Liberty {hdr.source} is at {a['nom_voltage']} V, {a['nom_temperature']} C; "
                           f"corner {corner} is {vdd} V, {temp} C")
    oc = f"PVT_{f'{vdd:.2f}'.replace('.', 'P')}V_{temp:g}C"
    lines = [
        f"  delay_model : {a['delay_model']};",
        f"  capacitive_load_unit ({a['capacitive_load_unit']});",
    ]
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"):
        lines.append(f'  {key} : "{a[key]}";')
    lines += [f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
              "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;"]
    if max_transition_ps is not None:
        lines.append(f"  default_max_transition : {_fmt(max_transition_ps)};")
    lines.append("  default_output_pin_cap : 0;")
    for key in ("input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process", "nom_temperature",
                "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
                "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_upper_threshold_pct_rise"):
        lines.append(f"  {key} : {a[key]};")
    lines += [f"  operating_conditions ({oc}) {{", "    process : 1;", f"    temperature : {temp:g};",
              f"    voltage : {vdd:g};", "  }", f"  default_operating_conditions : {oc};"]
    return lines


QCRIT_DEFINES = """  define_group (nequa_qcrit, cell);
  define (when, nequa_qcrit, string);
  define (pin, nequa_qcrit, string);
  define (strike, nequa_qcrit, string);
  define (tau_rise_ps, nequa_qcrit, float);
  define (tau_fall_ps, nequa_qcrit, float);
  define (load_ff, nequa_qcrit, string);
  define (qcrit_fc, nequa_qcrit, string);"""

SURFACE_ATTRIBUTES = (("when", "string"), ("pin", "string"), ("strike", "string"), ("tau_rise_ps", "float"),
                      ("tau_fall_ps", "float"), ("input_names", "string"), ("input_parameters", "string"),
                      ("input_units", "string"), ("input_low", "string"), ("input_high", "string"),
                      ("normalisation", "string"), ("terms", "string"), ("coef_fc", "string"), ("r2", "float"),
                      ("r2_press", "float"), ("worst_unseen_ratio", "float"), ("fresh_points", "integer"),
                      ("worst_corner_ratio", "float"), ("corner_points", "integer"), ("centre_bias_pct", "float"))
SURFACE_DEFINES = "\n".join(["  define_group (nequa_qcrit_surface, cell);"]
                            + [f"  define ({attr}, nequa_qcrit_surface, {kind});"
                               for attr, kind in SURFACE_ATTRIBUTES])
NORMALISATION = "x = 2 * (value - input_low) / (input_high - input_low) - 1"


# NLDM TABLES

def template_name(what: str, grid: dict) -> str:
    """delay_9x7_<digest> or power_9x7_<digest>: one template for each distinct index pair."""
    text = ",".join(f"{v:.6g}" for v in grid["slews_ps"]) + ";" + ",".join(f"{v:.6g}" for v in grid["loads_ff"])
    return f"{what}_{len(grid['slews_ps'])}x{len(grid['loads_ff'])}_{hashlib.sha1(text.encode()).hexdigest()[:6]}"


def template_lines(grids: list[dict]) -> list[str]:
    lines, seen = [], set()
    for grid in grids:
        for what, group, var_1 in (("delay", "lu_table_template", "input_net_transition"),
                                   ("power", "power_lut_template", "input_transition_time")):
            name = template_name(what, grid)
            if name in seen:
                continue
            seen.add(name)
            lines += [f"  {group} ({name}) {{", f"    variable_1 : {var_1};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{", ".join(_fmt(v) for v in grid["slews_ps"])}");',
                      f'    index_2 ("{", ".join(_fmt(v) for v in grid["loads_ff"])}");', "  }"]
    return lines


def _table(name: str, template: str, grid: dict, values, indent: str) -> list[str]:
    rows = [", ".join(_fmt(v) for v in row) for row in values]
    if len(rows) != len(grid["slews_ps"]) or any(len(r) != len(grid["loads_ff"]) for r in values):
        raise LibertyError(f"table {name} is not {len(grid['slews_ps'])} x {len(grid['loads_ff'])}")
    lines = [f"{indent}{name} ({template}) {{",
             f'{indent}  index_1 ("{", ".join(_fmt(v) for v in grid["slews_ps"])}");',
             f'{indent}  index_2 ("{", ".join(_fmt(v) for v in grid["loads_ff"])}");',
             f"{indent}  values ( \\"]
    lines += [f'{indent}    "{row}"' + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    return lines + [f"{indent}  );", f"{indent}}}"]


def timing_lines(kind, record: dict) -> list[str]:
    """Timing groups of the output pin: each conditional arc, then a default arc for every pin with more than one;
    then one internal_power group per conditional arc."""
    grid = record["grid"]
    delay, power = template_name("delay", grid), template_name("power", grid)
    ind = "      "
    lines = []
    for pin in kind.inputs:
        arcs = [a for a in record["arcs"] if a["pin"] == pin]
        if not arcs:
            raise LibertyError(f"{record['cell']}/{record['corner']}: pin {pin} has no arc")
        groups = [(a, a["when"], a["sdf_cond"]) for a in arcs]
        if len(arcs) > 1:
            groups.append((nldm.default_arc(arcs), "", ""))
        for arc, when, sdf_cond in groups:
            lines += [f"{ind}timing () {{", f'{ind}  related_pin : "{pin}";',
                      f"{ind}  timing_sense : {arc['sense']};", f"{ind}  timing_type : combinational;"]
            if when:
                lines += [f'{ind}  when : "{when}";', f'{ind}  sdf_cond : "{sdf_cond}";']
            for name in nldm.TABLES:
                lines += _table(name, delay, grid, arc["tables"][name], ind + "  ")
            lines.append(f"{ind}}}")
    for arc in record["arcs"]:
        lines += [f"{ind}internal_power () {{", f'{ind}  related_pin : "{arc["pin"]}";',
                  f"{ind}  related_pg_pin : VDD;"]
        if arc["when"]:
            lines.append(f'{ind}  when : "{arc["when"]}";')
        for name in nldm.POWER_TABLES:
            lines += _table(name, power, grid, arc["tables"][name], ind + "  ")
        lines.append(f"{ind}}}")
    return lines


def cell_lines(cell: str, result: dict, with_qcrit: bool, surfaces: list[dict] = (),
               tables: dict | None = None) -> list[str]:
    """One cell group from a characterisation result (see nequa.cli: states, pins), the surface records
    SURFACES of the cell, and its NLDM record TABLES (nequa.nldm.job_record), if any."""
    kind = kind_of(cell)
    states = result["states"]
    lines = [f"  cell ({cell}) {{", f"    area : {_fmt(kit.area_um2(cell))};"]
    leak = [s["leakage_pw"] for s in states]
    lines.append(f"    cell_leakage_power : {_fmt(float(np.mean(leak)))};")
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    for s in states:
        lines += ["    leakage_power () {", f'      when : "{s["when"]}";', f"      value : {_fmt(s['leakage_pw'])};",
                  "      related_pg_pin : VDD;", "    }"]
    for pin in kind.inputs:
        cap = result["pins"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {_fmt((cap['rise_capacitance_ff'] + cap['fall_capacitance_ff']) / 2)};",
                  f"      rise_capacitance : {_fmt(cap['rise_capacitance_ff'])};",
                  f"      fall_capacitance : {_fmt(cap['fall_capacitance_ff'])};"]
        if tables is not None:
            lines.append(f"      max_transition : {_fmt(tables['grid']['slews_ps'][-1])};")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
    lines += [f"    pin ({kind.output}) {{", "      direction : output;", f'      function : "{kind.function}";']
    if tables is not None:
        lines.append(f"      max_capacitance : {_fmt(tables['grid']['loads_ff'][-1])};")
    lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    if tables is not None:
        lines += timing_lines(kind, tables)
    lines.append("    }")
    if with_qcrit:
        for s in states:
            loads = ", ".join(_fmt(x) for x in s["loads_ff"])
            qs = ", ".join(_fmt(coulomb_to_fc(q)) for q in s["qcrit_c"])
            lines += [f"    nequa_qcrit ({s['state']}) {{", f'      when : "{s["when"]}";', f'      pin : "{s["pin"]}";',
                      f'      strike : "{s["strike"]}";', f"      tau_rise_ps : {_fmt(s['tau_rise_ps'])};",
                      f"      tau_fall_ps : {_fmt(s['tau_fall_ps'])};", f'      load_ff : "{loads}";',
                      f'      qcrit_fc : "{qs}";', "    }"]
    for record in surfaces:
        lines += surface_lines(record)
    lines.append("  }")
    return lines


# SURFACE GROUPS

def _exact(x: float) -> str:
    return repr(float(x))


def surface_lines(record: dict) -> list[str]:
    """The nequa_qcrit_surface group of a surface record checked by read_surface_records. Coefficients and
    limits are written in the shortest form that reads back to the same double."""
    inputs = record["inputs"]
    listed = ", ".join
    return [f"    nequa_qcrit_surface ({record['state']}_{record['strike']}) {{",
            f'      when : "{record["when"]}";', f'      pin : "{record["pin"]}";',
            f'      strike : "{record["strike"]}";', f"      tau_rise_ps : {_exact(record['tau_rise_ps'])};",
            f"      tau_fall_ps : {_exact(record['tau_fall_ps'])};",
            f'      input_names : "{listed(i["name"] for i in inputs)}";',
            f'      input_parameters : "{listed(i["parameter"] for i in inputs)}";',
            f'      input_units : "{listed(i["unit"] for i in inputs)}";',
            f'      input_low : "{listed(_exact(i["low"]) for i in inputs)}";',
            f'      input_high : "{listed(_exact(i["high"]) for i in inputs)}";',
            f'      normalisation : "{NORMALISATION}";',
            f'      terms : "{listed(record["terms"])}";',
            f'      coef_fc : "{listed(_exact(c) for c in record["coef_fc"])}";',
            f"      r2 : {_exact(record['r2'])};", f"      r2_press : {_exact(record['r2_press'])};",
            f"      worst_unseen_ratio : {_exact(record['worst_unseen']['ratio'])};",
            f"      fresh_points : {len(record['fresh'])};",
            f"      worst_corner_ratio : {_exact(record['worst_corner']['ratio'])};",
            f"      corner_points : {len(record['corners'])};",
            f"      centre_bias_pct : {_exact(record['centre_check']['bias_pct'])};", "    }"]


def _check_surface_record(record: dict, path: Path) -> None:
    """What the group needs beyond experiment.read_surface: pin, pulse, inputs, worst ratios, fresh points and
    corners."""
    def fail(why: str):
        raise LibertyError(f"garbled surface {path}: {why}")

    if record["strike"] not in ("n", "p"):
        fail(f"strike \"{record['strike']}\" is neither n nor p")
    if (record["cell"], f"{record['state']}_{record['strike']}") != (path.parent.name, path.stem):
        fail(f"holds {record['cell']} {record['state']}_{record['strike']}, not the cell and surface of its "
             "folder and name")
    if record["corner"] not in kit.CORNERS:
        fail(f"unknown corner '{record['corner']}'")
    try:
        kind = kind_of(record["cell"])
        parse_function(record["when"])
    except (kit.KitError, ValueError) as err:
        fail(str(err))
    if record.get("pin") != kind.output:
        fail(f"pin {record.get('pin')!r} is not the output {kind.output} of {record['cell']}")
    for key in ("tau_rise_ps", "tau_fall_ps"):
        if not _is_number(record.get(key)):
            fail(f"field '{key}' missing or not a number")
    if not _is_number(record["worst_unseen"].get("ratio")):
        fail("worst_unseen has no numeric ratio")
    if not record["fresh"]:
        fail("no fresh points")
    if not _is_number(record["worst_corner"].get("ratio")):
        fail("worst_corner has no numeric ratio")
    if not record["corners"]:
        fail("no corners")
    if not (isinstance(record.get("centre_check"), dict) and _is_number(record["centre_check"].get("bias_pct"))):
        fail("centre_check has no numeric bias_pct")

    # inputs x1..xk in order, one term column each
    inputs = record.get("inputs")
    if not (isinstance(inputs, list) and inputs and all(isinstance(i, dict) for i in inputs)):
        fail("field 'inputs' missing or not a list of inputs")
    for n, item in enumerate(inputs, 1):
        texts = [item.get(k) for k in ("name", "parameter", "unit")]
        if not all(isinstance(v, str) and v.strip() and not set(v) & set(',"') for v in texts):
            fail(f"input {n} needs a name, parameter and unit without commas or double quotes")
        if item["name"] != f"x{n}":
            fail(f"input {n} is named {item['name']}, not x{n}")
        if not (_is_number(item.get("low")) and _is_number(item.get("high")) and item["low"] < item["high"]):
            fail(f"input {item['name']} needs numeric low < high, got {item.get('low')} and {item.get('high')}")
    if not all(isinstance(term, str) for term in record["terms"]):
        fail("a term is not a string")
    try:
        surface.design_matrix(np.zeros((1, len(inputs))), record["terms"])
    except surface.FitError as err:
        fail(str(err))


def read_surface_records(folder: Path) -> list[tuple[Path, dict]]:
    """The accepted surfaces FOLDER/CELL/STATE_STRIKE.json, each read by experiment.read_surface and checked
    for what its Liberty group needs; rejected ones are passed over. No folder means no surfaces."""
    if not folder.is_dir():
        return []
    records = []
    for path in sorted(folder.glob("*/*.json")):
        if path.name.endswith(".rejected.json"):
            continue
        try:
            record = experiment.read_surface(path)
        except experiment.ExperimentError as err:
            raise LibertyError(str(err)) from err
        _check_surface_record(record, path)
        records.append((path, record))
    return records


def check_surface_state(record: dict, path: Path, result: dict, result_path: Path) -> None:
    """The surface's state and condition must be a state of the cell's Qcrit result."""
    states = {s["state"]: s["when"] for s in result["states"]}
    if states.get(record["state"]) != record["when"]:
        raise LibertyError(f"surface {path}: state {record['state']} ({record['when']}) is not a state of "
                           f"{record['cell']} in {result_path}")


STATE_KEYS = ("state", "when", "pin", "strike", "tau_rise_ps", "tau_fall_ps", "loads_ff", "qcrit_c",
              "leakage_pw")
PIN_KEYS = nldm.PIN_KEYS


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_result(path: Path) -> dict:
    """A per-cell result qcrit/CORNER/CELL.json as nequa qcrit writes it. A garbled file, one of another cell or
    corner than its name, or one short of a key the writer reads raises LibertyError naming it. A failed state
    needs only its name and condition, since it is left out or written without Qcrit."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise LibertyError(f"garbled result {path}: {err}") from err
    if not isinstance(result, dict):
        raise LibertyError(f"garbled result {path}: not a JSON object")
    missing = [k for k in ("cell", "corner", "states", "pins", "failures") if k not in result]
    if missing:
        raise LibertyError(f"result {path} has no {', '.join(missing)}")
    if (result["cell"], result["corner"]) != (Path(path).stem, Path(path).parent.name):
        raise LibertyError(f"result {path} holds {result['cell']} at {result['corner']}, not the cell and "
                           "corner of its name and folder")
    try:
        kind = kind_of(result["cell"])
    except kit.KitError as err:
        raise LibertyError(f"result {path}: {err}") from err
    states, pins = result["states"], result["pins"]
    if not (isinstance(states, list) and states and all(isinstance(s, dict) for s in states)
            and isinstance(pins, dict) and isinstance(result["failures"], list)):
        raise LibertyError(f"garbled result {path}: states, pins or failures of the wrong type")
    for s in states:
        needed = ("state", "when") if s.get("failure") else STATE_KEYS
        missing = [k for k in needed if k not in s]
        if missing:
            raise LibertyError(f"result {path}: state {s.get('state', '?')} has no {', '.join(missing)}")
        scalars = ("leakage_pw",) if s.get("failure") else ("tau_rise_ps", "tau_fall_ps", "leakage_pw")
        series = [] if s.get("failure") else [s["loads_ff"], s["qcrit_c"]]
        scalars_ok = all(_is_number(s[k]) for k in scalars if k in s)
        series_ok = all(isinstance(v, list) and v and all(map(_is_number, v)) for v in series)
        if not (scalars_ok and series_ok and len({len(v) for v in series}) <= 1):
            raise LibertyError(f"garbled result {path}: state {s['state']} has a value that is not a number, "
                               "or not one Qcrit per load")
    for pin in kind.inputs:
        if pin in pins:
            _check_pin(pins[pin], kind, pin, path)
    return result


def _check_pin(cap, kind, pin: str, path: Path) -> None:
    """A pin's record must hold its capacitance in every static state of the other inputs, once each, and its
    written rise and fall values must be their means."""
    if not (isinstance(cap, dict) and all(_is_number(cap.get(k)) for k in PIN_KEYS)):
        raise LibertyError(f"garbled result {path}: pin {pin} has no numeric {' and '.join(PIN_KEYS)}")
    states = cap.get("states")
    if not (isinstance(states, list) and states
            and all(isinstance(s, dict) and isinstance(s.get("side"), dict)
                    and all(_is_number(s.get(k)) for k in PIN_KEYS) for s in states)):
        raise LibertyError(f"garbled result {path}: pin {pin} has no capacitance per side state")
    taken = sorted(tuple(sorted((p, int(v)) for p, v in s["side"].items())) for s in states)
    wanted = sorted(tuple(sorted((p, int(v)) for p, v in side.items())) for side in nldm.side_states(kind, pin))
    if taken != wanted:
        raise LibertyError(f"result {path}: pin {pin} is taken in side states {taken}, not once in each of "
                           f"{wanted}")
    for key in PIN_KEYS:
        mean = float(np.mean([s[key] for s in states]))
        if abs(cap[key] - mean) > 1e-9 * abs(mean):
            raise LibertyError(f"result {path}: pin {pin} {key} {cap[key]:.6g} is not the mean {mean:.6g} of its "
                               "side states")


def read_nldm(path: Path) -> dict:
    """An NLDM record nldm/CORNER/CELL.json as nequa nldm writes it. A garbled file, one of another cell or corner
    than its name, one whose arcs are not exactly those of its cell kind (pin, when and sdf_cond, each once), or one
    whose tables do not fit its grid raises LibertyError naming it. A record with failures needs no tables: its cell
    is left out at that corner."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise LibertyError(f"garbled NLDM record {path}: {err}") from err
    if not isinstance(record, dict) or not all(k in record for k in ("cell", "corner", "failures")):
        raise LibertyError(f"NLDM record {path} has no cell, corner or failures")
    if (record["cell"], record["corner"]) != (Path(path).stem, Path(path).parent.name):
        raise LibertyError(f"NLDM record {path} holds {record['cell']} at {record['corner']}, not the cell and "
                           "corner of its name and folder")
    if not isinstance(record["failures"], list):
        raise LibertyError(f"garbled NLDM record {path}: failures is not a list")
    if record["failures"]:
        return record
    try:
        kind = kind_of(record["cell"])
        grid = record["grid"]
        slews, loads = grid["slews_ps"], grid["loads_ff"]
        arcs = record["arcs"]
    except (KeyError, TypeError, kit.KitError) as err:
        raise LibertyError(f"garbled NLDM record {path}: {err}") from err
    for axis in (slews, loads):
        if not (isinstance(axis, list) and len(axis) >= 2 and all(map(_is_number, axis))
                and all(b > a > 0 for a, b in zip(axis, axis[1:]))):
            raise LibertyError(f"garbled NLDM record {path}: an index is not positive and increasing")
    if not isinstance(arcs, list) or not arcs:
        raise LibertyError(f"NLDM record {path} has no arcs")
    expected = {(a.pin, a.when): a for a in nldm.arcs_of(kind)}
    found = []
    for arc in arcs:
        try:
            key = (arc["pin"], arc["when"])
            tables = [arc["tables"][name] for name in nldm.TABLES + nldm.POWER_TABLES]
            arc["sense"], arc["sdf_cond"]
        except (KeyError, TypeError) as err:
            raise LibertyError(f"garbled NLDM record {path}: an arc has no {err}") from err
        if not all(isinstance(arc[field], str) for field in ("pin", "when", "sdf_cond")):
            raise LibertyError(f"garbled NLDM record {path}: an arc's pin, when or sdf_cond is not text")
        label = f"arc {arc['pin']} ({arc['when']})"
        if key not in expected:
            raise LibertyError(f"NLDM record {path}: {label} is not an arc of {record['cell']}")
        if key in found:
            raise LibertyError(f"NLDM record {path}: {label} is repeated")
        if arc["sdf_cond"] != expected[key].sdf_cond:
            raise LibertyError(f"NLDM record {path}: {label} has sdf_cond \"{arc['sdf_cond']}\", not "
                               f"\"{expected[key].sdf_cond}\" of {record['cell']}")
        found.append(key)
        for name, table in zip(nldm.TABLES + nldm.POWER_TABLES, tables):
            if not (isinstance(table, list) and len(table) == len(slews)
                    and all(isinstance(r, list) and len(r) == len(loads) and all(map(_is_number, r)) for r in table)):
                raise LibertyError(f"garbled NLDM record {path}: arc {arc['pin']} ({arc['when']}) {name} is not "
                                   f"{len(slews)} x {len(loads)} numbers")
            if name.endswith("_transition") and not all(v > 0 for r in table for v in r):
                raise LibertyError(f"NLDM record {path}: arc {arc['pin']} ({arc['when']}) {name} holds a time that "
                                   "is not positive")
    missing = [key for key in expected if key not in found]
    if missing:
        pin, when = missing[0]
        raise LibertyError(f"NLDM record {path} has no arc {pin} ({when}): arcs {sorted(found)} are not the arcs "
                           f"{sorted(expected)} of {record['cell']}")
    return record


def check_fan_out_one(path: Path, cells: list[tuple[str, dict, bool]], tables: dict[str, dict]) -> None:
    """Every table must reach down to the smallest pin capacitance written in the library, so that a cell
    driving a single pin is timed inside its table and never extrapolated."""
    smallest = min(cap[key] for _, result, _ in cells for cap in result["pins"].values() for key in PIN_KEYS)
    for cell, record in tables.items():
        first = record["grid"]["loads_ff"][0]
        if first > smallest:
            raise LibertyError(f"library {path}: the tables of {cell} start at {first:g} fF, above the smallest pin "
                               f"capacitance {smallest:.4g} fF of the library; run nequa nldm again after nequa "
                               "qcrit")


def write_library(path: Path, name: str, corner: str, hdr: kit.Header, cells: list[tuple[str, dict, bool]],
                  generator: str, surfaces: dict[str, list[dict]] | None = None,
                  tables: dict[str, dict] | None = None) -> Path:
    """Write a whole library: CELLS is (cell, result, with_qcrit) in order, SURFACES the surface records per cell
    (all of this corner), TABLES the NLDM record per cell. Written to a temporary name first."""
    surfaces = surfaces or {}
    tables = tables or {}
    for cell, record in tables.items():
        if (record["cell"], record["corner"]) != (cell, corner):
            raise LibertyError(f"library {path}: NLDM record of {record['cell']} at {record['corner']} given for "
                               f"{cell} at {corner}")
    listed = {cell for cell, _, _ in cells}
    for cell, records in surfaces.items():
        for r in records:
            if (r["cell"], r["corner"]) != (cell, corner) or cell not in listed:
                raise LibertyError(f"library {path}: surface {r['cell']} {r['state']}_{r['strike']} at "
                                   f"{r['corner']} does not belong to a cell of this library at {corner}")
    if tables:
        check_fan_out_one(path, cells, tables)
    what = "Qcrit, NLDM and pin data" if tables else "Qcrit and pin data"
    out = [f"/* Generated by NEQUA ({generator}) from its own ngspice runs at corner {corner}.",
           f"   Header units and thresholds from the kit Liberty {hdr.source}; no table is copied. */",
           f"library ({name}) {{", f'  comment : "NEQUA {what}, {kit.KIT} corner {corner}";',
           '  revision : "1.0";']
    out += _header_lines(hdr, corner, max(r["grid"]["slews_ps"][-1] for r in tables.values()) if tables else None)
    out += template_lines([tables[cell]["grid"] for cell, _, _ in cells if cell in tables])
    out.append(QCRIT_DEFINES)
    if any(surfaces.values()):
        out.append(SURFACE_DEFINES)
    for cell, result, with_qcrit in cells:
        out += cell_lines(cell, result, with_qcrit, surfaces.get(cell, []), tables.get(cell))
    out.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".lib.tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.rename(path)
    return path


# --- reader -------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class QcritEntry:
    cell: str
    name: str
    when: str
    pin: str
    strike: str
    tau_rise_ps: float
    tau_fall_ps: float
    loads_ff: tuple[float, ...]
    qcrit_fc: tuple[float, ...]


def _floats(text: str, what: str, where: str) -> tuple[float, ...]:
    try:
        vals = tuple(float(v) for v in str(text).strip('"').split(","))
    except ValueError as err:
        raise LibertyError(f"{where}: {what} \"{text}\" is not a list of numbers") from err
    if not all(math.isfinite(v) for v in vals):
        raise LibertyError(f"{where}: {what} \"{text}\" holds a value that is not finite")
    return vals


def read_library(path: Path):
    """Parse a Liberty file with liberty-parser; a missing or garbled file raises LibertyError naming it."""
    if not Path(path).is_file():
        raise LibertyError(f"missing Liberty file {path}")
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as err:  # the parser raises its own lark errors
        raise LibertyError(f"garbled Liberty file {path}: {str(err).splitlines()[0] if str(err) else err}") from err


@dataclass(frozen=True)
class Limits:
    default_max_transition_ps: float
    max_capacitance_ff: dict[str, float]             # cell -> its output pin's
    max_transition_ps: dict[str, dict[str, float]]   # cell -> input pin -> value


def read_limits(path: Path) -> Limits:
    """The design-rule limits of a Liberty file: default_max_transition, and max_capacitance on every output
    pin and max_transition on every input pin of every cell. One that is missing or not a positive number
    raises, since OpenSTA then reports no violator for it."""
    lib = read_library(path)

    def positive(owner, attr: str, where: str) -> float:
        try:
            value = owner.get(attr)
        except AssertionError as err:   # liberty-parser asserts a single attribute of a name
            raise LibertyError(f"{where}: {attr} is given more than once") from err
        if value is None:
            raise LibertyError(f"{where}: no {attr}")
        try:
            number = float(value)
        except (TypeError, ValueError) as err:
            raise LibertyError(f"{where}: {attr} {value} is not a number") from err
        if not (math.isfinite(number) and number > 0):
            raise LibertyError(f"{where}: {attr} {value} is not positive")
        return number

    default = positive(lib, "default_max_transition", f"{path}")
    capacitance, transition = {}, {}
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        transition[name] = {}
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            where = f"{path}: cell {name} pin {pin_name}"
            direction = str(pin.get("direction")).strip('"')
            if direction == "input":
                transition[name][pin_name] = positive(pin, "max_transition", where)
            elif direction == "output":
                capacitance[name] = positive(pin, "max_capacitance", where)
            else:
                raise LibertyError(f"{where}: direction {direction} is neither input nor output")
        if name not in capacitance or not transition[name]:
            raise LibertyError(f"{path}: cell {name} has no output or no input pin")
    if not capacitance:
        raise LibertyError(f"{path}: no cell")
    return Limits(default, capacitance, transition)


def read_qcrit(path: Path) -> dict[str, list[QcritEntry]]:
    """The nequa_qcrit entries of every cell in a Liberty file."""
    lib = read_library(path)
    out: dict[str, list[QcritEntry]] = {}
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        entries = []
        for g in cell.get_groups("nequa_qcrit"):
            where = f"{path}: cell {name} nequa_qcrit ({g.args[0] if g.args else ''})"
            missing = [k for k in ("when", "pin", "strike", "tau_rise_ps", "tau_fall_ps", "load_ff", "qcrit_fc")
                       if g.get(k) is None]
            if missing:
                raise LibertyError(f"{where}: no {', '.join(missing)}")
            when, pin, strike = (str(g[k]).strip('"') for k in ("when", "pin", "strike"))
            try:
                parse_function(when)
                tr, tf = float(g["tau_rise_ps"]), float(g["tau_fall_ps"])
            except (TypeError, ValueError) as err:
                raise LibertyError(f"{where}: garbled attribute ({err})") from err
            loads = _floats(g["load_ff"], "load_ff", where)
            qs = _floats(g["qcrit_fc"], "qcrit_fc", where)
            if len(loads) != len(qs) or len(loads) < 1:
                raise LibertyError(f"{where}: {len(loads)} loads and {len(qs)} Qcrit values")
            if any(b <= a for a, b in zip(loads, loads[1:])):
                raise LibertyError(f"{where}: load_ff not strictly increasing")
            if strike not in ("n", "p"):
                raise LibertyError(f"{where}: strike \"{strike}\" is neither n nor p")
            entries.append(QcritEntry(name, str(g.args[0]), when, pin, strike, tr, tf, loads, qs))
        out[name] = entries
    return out


def qcrit_at(entry: QcritEntry, load_ff: float) -> float:
    """Qcrit (fC) at LOAD_FF by linear interpolation between the written loads; outside them is an error."""
    loads = np.asarray(entry.loads_ff)
    if not loads[0] <= load_ff <= loads[-1]:
        raise ValueError(f"{entry.cell} {entry.name}: load {load_ff} fF is outside the written "
                         f"{loads[0]:g} to {loads[-1]:g} fF")
    return float(np.interp(load_ff, loads, np.asarray(entry.qcrit_fc)))


@dataclass(frozen=True)
class SurfaceEntry:
    cell: str
    name: str
    when: str
    pin: str
    strike: str
    tau_rise_ps: float
    tau_fall_ps: float
    input_names: tuple[str, ...]
    input_parameters: tuple[str, ...]
    input_units: tuple[str, ...]
    input_low: tuple[float, ...]
    input_high: tuple[float, ...]
    terms: tuple[str, ...]
    coef_fc: tuple[float, ...]
    r2: float
    r2_press: float
    worst_unseen_ratio: float
    fresh_points: int
    worst_corner_ratio: float
    corner_points: int
    centre_bias_pct: float


def _texts(value, what: str, where: str) -> tuple[str, ...]:
    items = tuple(v.strip() for v in str(value).strip('"').split(","))
    if not all(items):
        raise LibertyError(f"{where}: {what} \"{value}\" has an empty item")
    return items


def _surface_entry(cell: str, g, where: str) -> SurfaceEntry:
    missing = [attr for attr, _ in SURFACE_ATTRIBUTES if g.get(attr) is None]
    if missing:
        raise LibertyError(f"{where}: no {', '.join(missing)}")
    when, pin, strike, normalisation = (str(g[k]).strip('"') for k in ("when", "pin", "strike", "normalisation"))
    try:
        parse_function(when)
    except ValueError as err:
        raise LibertyError(f"{where}: garbled attribute ({err})") from err
    if strike not in ("n", "p"):
        raise LibertyError(f"{where}: strike \"{strike}\" is neither n nor p")
    if normalisation != NORMALISATION:
        raise LibertyError(f"{where}: normalisation \"{normalisation}\" is not \"{NORMALISATION}\"")
    scalars = {}
    for attr in ("tau_rise_ps", "tau_fall_ps", "r2", "r2_press", "worst_unseen_ratio", "worst_corner_ratio",
                 "centre_bias_pct"):
        if not _is_number(g[attr]):
            raise LibertyError(f"{where}: {attr} {g[attr]} is not a number")
        scalars[attr] = float(g[attr])
    fresh, corners = g["fresh_points"], g["corner_points"]
    for attr, count in (("fresh_points", fresh), ("corner_points", corners)):
        if not (isinstance(count, int) and not isinstance(count, bool) and count > 0):
            raise LibertyError(f"{where}: {attr} {count} is not a positive whole number")

    # inputs and their normalisation
    names = _texts(g["input_names"], "input_names", where)
    parameters = _texts(g["input_parameters"], "input_parameters", where)
    units = _texts(g["input_units"], "input_units", where)
    low = _floats(g["input_low"], "input_low", where)
    high = _floats(g["input_high"], "input_high", where)
    if names != tuple(f"x{n}" for n in range(1, len(names) + 1)):
        raise LibertyError(f"{where}: input_names \"{', '.join(names)}\" are not x1 to x{len(names)} in order")
    counts = {len(v) for v in (names, parameters, units, low, high)}
    if counts != {len(names)}:
        raise LibertyError(f"{where}: {len(names)} input_names but {len(parameters)} parameters, {len(units)} "
                           f"units, {len(low)} low and {len(high)} high values")
    for name, lo, hi in zip(names, low, high):
        if lo >= hi:
            raise LibertyError(f"{where}: input {name} has input_low {lo:g} not below input_high {hi:g}")

    # terms and coefficients
    terms = _texts(g["terms"], "terms", where)
    coef = _floats(g["coef_fc"], "coef_fc", where)
    if len(terms) != len(coef):
        raise LibertyError(f"{where}: {len(terms)} terms and {len(coef)} coef_fc values")
    try:
        surface.design_matrix(np.zeros((1, len(names))), list(terms))
    except surface.FitError as err:
        raise LibertyError(f"{where}: {err}") from err
    return SurfaceEntry(cell, str(g.args[0]), when, pin, strike, scalars["tau_rise_ps"], scalars["tau_fall_ps"],
                        names, parameters, units, low, high, terms, coef, scalars["r2"], scalars["r2_press"],
                        scalars["worst_unseen_ratio"], fresh, scalars["worst_corner_ratio"], corners,
                        scalars["centre_bias_pct"])


def read_surfaces(path: Path) -> dict[str, list[SurfaceEntry]]:
    """The nequa_qcrit_surface entries of every cell in a Liberty file."""
    lib = read_library(path)
    out: dict[str, list[SurfaceEntry]] = {}
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        out[name] = [_surface_entry(name, g, f"{path}: cell {name} nequa_qcrit_surface "
                                             f"({g.args[0] if g.args else ''})")
                     for g in cell.get_groups("nequa_qcrit_surface")]
    return out


# A range end given in other units (VDD 0.77 V is x5 = 10.000000000000009 %) must still count as inside, as
# in nequa predict.
EDGE_TOL = 1e-9


def surface_at_normalised(entry: SurfaceEntry, x) -> float:
    """Qcrit (fC) of the surface at the normalised point X; a point outside [-1, +1] is an error."""
    x = np.asarray(x, dtype=float)
    if x.shape != (len(entry.input_names),) or not np.all(np.isfinite(x)):
        raise ValueError(f"{entry.cell} {entry.name}: a point has {len(entry.input_names)} finite inputs, "
                         f"got {x.tolist()}")
    outside = [f"{n} = {v:.12g}" for n, v in zip(entry.input_names, x) if not abs(v) <= 1.0 + EDGE_TOL]
    if outside:
        raise ValueError(f"{entry.cell} {entry.name}: {', '.join(outside)} is outside [-1, +1]; the surface is "
                         "not extrapolated")
    return float(surface.predict(list(entry.terms), entry.coef_fc, np.clip(x, -1.0, 1.0))[0])


def surface_x(entry: SurfaceEntry, values: dict[str, float]) -> np.ndarray:
    """The normalised point of VALUES, keyed by input name and in the units of the group; every input is needed
    and a value outside input_low to input_high is an error."""
    unknown = sorted(set(values) - set(entry.input_names))
    missing = [n for n in entry.input_names if n not in values]
    if unknown or missing:
        raise ValueError(f"{entry.cell} {entry.name}: inputs are {', '.join(entry.input_names)}; missing "
                         f"{missing or 'none'}, unknown {unknown or 'none'}")
    x = []
    for name, unit, lo, hi in zip(entry.input_names, entry.input_units, entry.input_low, entry.input_high):
        value = float(values[name])
        normal = 2.0 * (value - lo) / (hi - lo) - 1.0
        if not abs(normal) <= 1.0 + EDGE_TOL:
            raise ValueError(f"{entry.cell} {entry.name}: {name} = {value:.12g} {unit} is outside the fitted "
                             f"{lo:g} to {hi:g} {unit}; the surface is not extrapolated")
        x.append(min(1.0, max(-1.0, normal)))
    return np.array(x)


def surface_at(entry: SurfaceEntry, values: dict[str, float]) -> float:
    """Qcrit (fC) of the surface at physical VALUES (see surface_x)."""
    return surface_at_normalised(entry, surface_x(entry, values))
