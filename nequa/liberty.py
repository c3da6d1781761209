"""Liberty writer (kit header, pins, leakage, nequa_qcrit groups) and reader of its own output.

Charges arrive from the characterisation in coulombs (what the decks take); `coulomb_to_fc` is the one unit
step, and every Liberty attribute carries its unit in its name (qcrit_fc, load_ff, tau_fall_ps).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from nequa import kit
from nequa.cells import kind_of, parse_function

FC_PER_C = 1e15


class LibertyError(RuntimeError):
    """A Liberty file that is missing, garbled or lacks what NEQUA reads from it."""


def coulomb_to_fc(q_c: float) -> float:
    return q_c * FC_PER_C


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _header_lines(hdr: kit.Header, corner: str) -> list[str]:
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
              "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_output_pin_cap : 0;"]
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


def cell_lines(cell: str, result: dict, with_qcrit: bool) -> list[str]:
    """One cell group from a characterisation result (see nequa.cli: states, pins)."""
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
                  f"      fall_capacitance : {_fmt(cap['fall_capacitance_ff'])};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
    lines += [f"    pin ({kind.output}) {{", "      direction : output;", f'      function : "{kind.function}";',
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
    if with_qcrit:
        for s in states:
            loads = ", ".join(_fmt(x) for x in s["loads_ff"])
            qs = ", ".join(_fmt(coulomb_to_fc(q)) for q in s["qcrit_c"])
            lines += [f"    nequa_qcrit ({s['state']}) {{", f'      when : "{s["when"]}";', f'      pin : "{s["pin"]}";',
                      f'      strike : "{s["strike"]}";', f"      tau_rise_ps : {_fmt(s['tau_rise_ps'])};",
                      f"      tau_fall_ps : {_fmt(s['tau_fall_ps'])};", f'      load_ff : "{loads}";',
                      f'      qcrit_fc : "{qs}";', "    }"]
    lines.append("  }")
    return lines


STATE_KEYS = ("state", "when", "pin", "strike", "tau_rise_ps", "tau_fall_ps", "loads_ff", "qcrit_c",
              "leakage_pw")
PIN_KEYS = ("rise_capacitance_ff", "fall_capacitance_ff")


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
        if pin in pins and not (isinstance(pins[pin], dict)
                                and all(_is_number(pins[pin].get(k)) for k in PIN_KEYS)):
            raise LibertyError(f"garbled result {path}: pin {pin} has no numeric {' and '.join(PIN_KEYS)}")
    return result


def write_library(path: Path, name: str, corner: str, hdr: kit.Header, cells: list[tuple[str, dict, bool]],
                  generator: str) -> Path:
    """Write a whole library: CELLS is (cell, result, with_qcrit) in order. Written to a temporary name first."""
    out = [f"/* Generated by NEQUA ({generator}) from its own ngspice runs at corner {corner}.",
           f"   Header units and thresholds from the kit Liberty {hdr.source}; no table is copied. */",
           f"library ({name}) {{", f'  comment : "NEQUA Qcrit and pin data, {kit.KIT} corner {corner}";',
           '  revision : "1.0";']
    out += _header_lines(hdr, corner)
    out.append(QCRIT_DEFINES)
    for cell, result, with_qcrit in cells:
        out += cell_lines(cell, result, with_qcrit)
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
