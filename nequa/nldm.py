"""NLDM delay, slew and internal power of the combinational arcs (decks/arc.sp), with the grid refinement step,
and input pin capacitance by charge over swing (decks/pincap.sp)."""
from __future__ import annotations

import gzip
import itertools
import json
import heapq
import math
import multiprocessing as mp
import os
import queue
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nequa import kit, qcrit, run_records, spice
from nequa.cells import CellKind, State, evaluate, kind_of
from nequa.qcrit import level
from nequa.reports import commit_of_tree

PINCAP_RAMP_PS = 25.0     # 0-100 % ramp: 20 ps 10-90 %, the kit's second slew index point
PINCAP_LOAD_FF = 0.72     # the kit header's first load index point
PINCAP_STEP_PS = 0.5
# Floating stack nodes (NAND2xp5 B held, XOR2xp5 A) creep by subthreshold current on a logarithmic time scale
# and move the pin charge by 0.1 to 0.2 % for each doubling of the hold, so every edge is held at least 1 ns.
PINCAP_HOLD_MIN_PS = 1000.0
PIN_KEYS = ("rise_capacitance_ff", "fall_capacitance_ff")

SLEWS_ADDED_PS = (120.0, 240.0)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

START_PS = 20.0
STEP_PER_SLEW = 1.0 / 40.0
STEP_MIN_PS, STEP_MAX_PS = 0.5, 2.0
SETTLED_FRAC = 0.01          # output within 1 % of VDD of its rail when an edge's window ends
MAX_WINDOW_DOUBLINGS = 3

# refinement: a centre that bilinear interpolation misses by more than REFINE_SHARE of the bound
BOUND_PCT, BOUND_PS = 5.0, 2.0
REFINE_SHARE = 0.5
REFINE_ROUNDS = 2
REFINE_ADDED_MAX = 2          # added slews, and added loads, of one cell-corner


class NldmError(RuntimeError):
    """A grid, table or arc result that NEQUA cannot use."""


# GRID FROM THE KIT LIBERTY

@dataclass(frozen=True)
class Grid:
    slews_ps: tuple[float, ...]
    loads_ff: tuple[float, ...]

    def points(self):
        return [(s, c) for s in self.slews_ps for c in self.loads_ff]

    def centres(self):
        return [((a + b) / 2, (c + d) / 2) for a, b in zip(self.slews_ps, self.slews_ps[1:])
                for c, d in zip(self.loads_ff, self.loads_ff[1:])]


def _cell_group(text: str, cell: str, path: Path) -> str:
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not m:
        raise kit.KitError(f"cell {cell} is not in the kit Liberty {path}")
    depth, pos = 1, m.end()
    while depth and pos < len(text):
        nxt = min((i for i in (text.find("{", pos), text.find("}", pos)) if i >= 0), default=-1)
        if nxt < 0:
            break
        depth += 1 if text[nxt] == "{" else -1
        pos = nxt + 1
    if depth:
        raise kit.KitError(f"garbled kit Liberty {path}: cell {cell} has no closing brace")
    return text[m.end():pos - 1]


def _index(body: str, name: str, cell: str, path: Path) -> tuple[float, ...]:
    m = re.search(rf"\b{name}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", body)
    if not m:
        raise kit.KitError(f"kit Liberty {path}: the first timing table of {cell} has no {name}")
    try:
        values = tuple(float(v) for v in m.group(1).split(","))
    except ValueError as err:
        raise kit.KitError(f"kit Liberty {path}: garbled {name} \"{m.group(1)}\" of {cell}") from err
    if not values or not all(math.isfinite(v) and v > 0 for v in values) \
            or any(b <= a for a, b in zip(values, values[1:])):
        raise kit.KitError(f"kit Liberty {path}: {name} \"{m.group(1)}\" of {cell} is not positive and increasing")
    return values


def read_kit_grid(path: Path, cell: str) -> Grid:
    """Slew and load index of CELL's first timing table in the kit Liberty PATH (gzip or plain)."""
    try:
        opener = gzip.open if str(path).endswith(".gz") else open
        with opener(path, "rt") as fh:
            text = fh.read()
    except (OSError, EOFError) as err:
        raise kit.KitError(f"unreadable kit Liberty {path}: {err}") from err
    body = _cell_group(text, cell, path)
    timing = re.search(r"\btiming\s*\(\s*\)\s*\{", body)
    table = timing and re.search(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\s*\(\s*\w*\s*\)\s*\{"
                                 r"([^{}]*)\}", body[timing.end():])
    if not table:
        raise kit.KitError(f"kit Liberty {path}: cell {cell} has no timing table")
    return Grid(_index(table.group(2), "index_1", cell, path), _index(table.group(2), "index_2", cell, path))


def with_added_slews(grid: Grid, added=SLEWS_ADDED_PS) -> Grid:
    return Grid(tuple(sorted(set(grid.slews_ps) | set(added))), grid.loads_ff)


def with_added_loads(grid: Grid, floor_ff: float) -> Grid:
    """GRID with loads halving down from its first until one lies at or below FLOOR_FF, the smallest pin
    capacitance written in the library, so that a cell driving a single pin is timed inside its table."""
    if not (math.isfinite(floor_ff) and floor_ff > 0):
        raise NldmError(f"smallest pin capacitance {floor_ff} fF is not a positive number")
    loads = list(grid.loads_ff)
    while loads[0] > floor_ff:
        loads.insert(0, loads[0] / 2)
    return Grid(grid.slews_ps, tuple(loads))


def smallest_pin_ff(out: Path, corner: str, flavour: str) -> float:
    """The smallest rise or fall capacitance that nequa qcrit wrote for a cell of FLAVOUR at CORNER in OUT."""
    found = []
    for path in sorted((out / "qcrit" / corner).glob(f"*_{flavour}.json")):
        try:
            pins = json.loads(path.read_text())["pins"]
            found += [float(cap[key]) for cap in pins.values() for key in PIN_KEYS]
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as err:
            raise NldmError(f"garbled pin capacitance in {path}: {err}") from err
    if not found:
        raise NldmError(f"no pin capacitance of a _{flavour} cell at {corner} in {out / 'qcrit'}; "
                        "run nequa qcrit first")
    return min(found)


def table_grid(kit_grid: Grid, floor_ff: float) -> Grid:
    """The grid a cell is characterised on before refinement: the kit's, with the added slews and loads."""
    return with_added_loads(with_added_slews(kit_grid), floor_ff)


def cell_grid(cell: str, corner: str, floor_ff: float) -> tuple[Grid, Path]:
    kind, flavour = kit.split_cell_name(cell)
    path = kit.kit_liberty(kind, flavour, corner)
    return table_grid(read_kit_grid(path, cell), floor_ff), path


# ARCS

@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple[tuple[str, int], ...]   # the other inputs, in pin order
    positive: bool                      # the output follows the input

    @property
    def name(self) -> str:
        return self.pin + ("_" + "".join(str(v) for _, v in self.side) if self.side else "")

    @property
    def when(self) -> str:
        return " & ".join(p if v else f"!{p}" for p, v in self.side)

    @property
    def sdf_cond(self) -> str:
        return " & ".join(p if v else f"~{p}" for p, v in self.side)

    @property
    def sense(self) -> str:
        return "positive_unate" if self.positive else "negative_unate"


def arcs_of(kind: CellKind) -> list[Arc]:
    """Every input pin with every side state under which it toggles the output, pins and states in order."""
    arcs = []
    for pin in kind.inputs:
        others = [p for p in kind.inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, map(bool, bits)))
            low = evaluate(kind.function, {**side, pin: False})
            high = evaluate(kind.function, {**side, pin: True})
            if low != high:
                arcs.append(Arc(pin, tuple(zip(others, bits)), high))
    if not arcs:
        raise NldmError(f"{kind.kind}: no input toggles the output")
    return arcs


def _static_state(values: dict) -> State:
    return State("s" + "".join(str(int(v)) for v in values.values()), tuple((p, int(v)) for p, v in values.items()))


def start_state(kind: CellKind, arc: Arc) -> State:
    """The static state ARC starts from: its pin low, named by its bits in pin order (s0100)."""
    side = dict(arc.side)
    return _static_state({p: 0 if p == arc.pin else side[p] for p in kind.inputs})


def edge_states(kind: CellKind, arc: Arc) -> tuple[State, State]:
    """The static states of ARC with its pin low (its start, and the state after the input falls) and high."""
    side = dict(arc.side)
    return start_state(kind, arc), _static_state({p: 1 if p == arc.pin else side[p] for p in kind.inputs})


# THRESHOLDS

@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float


THRESHOLD_ATTRS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                   "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                   "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")


def thresholds(hdr: kit.Header) -> Thresholds:
    a = hdr.attrs
    values = {}
    for name in ("slew_derate_from_library",) + THRESHOLD_ATTRS:
        try:
            values[name] = float(a[name])
        except KeyError:
            raise NldmError(f"kit Liberty {hdr.source}: no {name}") from None
        except (TypeError, ValueError):
            raise NldmError(f"kit Liberty {hdr.source}: {name} {a[name]!r} is not a number") from None
    if values["slew_derate_from_library"] != 1.0:
        raise NldmError(f"kit Liberty {hdr.source}: slew_derate_from_library {a['slew_derate_from_library']}; the "
                        "ramp is built for 1")
    th = Thresholds(*(values[name] / 100.0 for name in THRESHOLD_ATTRS))
    if not (0 < th.slew_lower_rise < th.slew_upper_rise < 1 and 0 < th.slew_lower_fall < th.slew_upper_fall < 1):
        raise NldmError(f"kit Liberty {hdr.source}: slew thresholds are not 0 < lower < upper < 100")
    if not all(0 < v < 1 for v in (th.input_rise, th.input_fall, th.output_rise, th.output_fall)):
        raise NldmError(f"kit Liberty {hdr.source}: delay thresholds are not between 0 and 100")
    return th


# ONE ARC AT ONE POINT

def step_ceiling_ps(slew_ps: float, out_slew_ps: float | None = None) -> float:
    """The input slew, or the output slew of the previous load where it is larger, over 40, clamped."""
    edge_ps = slew_ps if out_slew_ps is None else max(slew_ps, out_slew_ps)
    return min(STEP_MAX_PS, max(STEP_MIN_PS, edge_ps * STEP_PER_SLEW))


@dataclass(frozen=True)
class DeckRule:
    """How a point takes its step ceiling and first window: from its input slew alone, or also from the point
    run before it at the next smaller load of the same slew."""
    name: str
    step_from_previous: bool
    window_from_previous: bool


RULE_INPUT = DeckRule("input slew", False, False)
RULE_STEP = DeckRule("previous output slew", True, False)
RULE_STEP_WINDOW = DeckRule("previous output slew and settling", True, True)
# Kinds the arc step study kept within max(0.2 %, 0.05 ps) at three corners. AOI22xp33 moved 0.15 ps at one
# point of 20736, where the input slew rule doubled a borderline window and the step rule did not.
RULE_OF_KIND: dict[str, DeckRule] = {kind: RULE_STEP for kind in ("INVx1", "NAND2xp5", "XOR2xp5", "MAJIxp5", "BUFx4")}


def rule_of(kind: str) -> DeckRule:
    return RULE_OF_KIND.get(kind, RULE_INPUT)


def previous_step_ps(previous: dict | None) -> float | None:
    """The faster of the previous point's two output slews, the edge that needs the finer step."""
    if previous is None:
        return None
    return min(previous["rise_transition"], previous["fall_transition"])


WINDOW_PS_PER_FF = 25.0
# BUFx4 drives its 184 fF index four times as hard; 25 ps a femtofarad would hold each edge 4.6 ns at 0.5 ps steps
WINDOW_PS_PER_FF_OF_KIND = {"BUFx4": 6.0}


def first_window_ps(slew_ps: float, load_ff: float, kind: str = "") -> float:
    """Time an edge is held: the ramp twice, and a time per femtofarad for the output to settle."""
    return 50.0 + 2.5 * slew_ps + WINDOW_PS_PER_FF_OF_KIND.get(kind, WINDOW_PS_PER_FF) * load_ff


SETTLE_PER_SLEW = 1.78        # 50 % to within 1 % of the rail of an exponential edge, in 10-90 % times
WINDOW_MARGIN = 1.5
WINDOW_MIN_PS = 20.0


def window_from_previous_ps(slew_ps: float, load_ff: float, th: "Thresholds", previous: dict) -> float:
    """First window from the previous load's delay and output slew, each scaled by the ratio of the loads:
    the output's 50 % crossing after the ramp ends, and the settling of an exponential edge from there."""
    scale = load_ff / previous["load_ff"]
    ramp_ps = slew_ps / (th.slew_upper_rise - th.slew_lower_rise)
    delay_ps = max(previous["cell_rise"], previous["cell_fall"]) * scale
    out_slew_ps = max(previous["rise_transition"], previous["fall_transition"]) * scale
    after_ramp_ps = max(0.0, delay_ps - ramp_ps / 2) + SETTLE_PER_SLEW * out_slew_ps
    return max(WINDOW_MIN_PS, WINDOW_MARGIN * after_ramp_ps)


@dataclass(frozen=True)
class Timeline:
    t1: float
    t2: float
    t3: float
    t4: float
    t5: float
    stop: float
    step: float


def timeline(slew_ps: float, window_ps: float, th: Thresholds, step: float | None = None,
             stop_steps: float = 1.0) -> Timeline:
    """Rise from t1 to t2, fall from t3 to t4, windows end at t3 and t5. The second window ends on a print step
    and the run STOP_STEPS steps later. STEP defaults to the step ceiling of the slew."""
    step = step_ceiling_ps(slew_ps) if step is None else step
    t1 = START_PS
    t2 = t1 + slew_ps / (th.slew_upper_rise - th.slew_lower_rise)
    t3 = t2 + window_ps
    t4 = t3 + slew_ps / (th.slew_upper_fall - th.slew_lower_fall)
    t5 = math.ceil((t4 + window_ps) / step) * step
    return Timeline(t1, t2, t3, t4, t5, t5 + stop_steps * step, step)


# An output crossing not found inside its window: ngspice's own error, or the delay or slew taken from it
UNFOUND = re.compile(r"out of interval|^\w+\s*=\s*failed$")

MEASURES = ("delay_in_rise", "delay_in_fall", "slew_out_rise", "slew_out_fall", "v_start", "v_end_rise",
            "v_end_fall", "q_vdd_rise", "q_vdd_fall")


def arc_deck(cell: str, kind: CellKind, arc: Arc, slew_ps: float, load_ff: float, window_ps: float,
             th: Thresholds, header: Path, netlist: Path, ic: str, step: float | None = None,
             stop_steps: float = 1.0) -> str:
    t = timeline(slew_ps, window_ps, th, step, stop_steps)
    out_after_rise = "RISE" if arc.positive else "FALL"
    out_after_fall = "FALL" if arc.positive else "RISE"
    first, second = (t.t1, t.t3), (t.t3, t.t5)
    rise_window, fall_window = (first, second) if arc.positive else (second, first)
    return spice.render(
        "arc.sp", cell=cell, rel_pin=arc.pin, pin=kind.output, side="".join(str(v) for _, v in arc.side) or "-",
        when=arc.when or "1", slew_ps=f"{slew_ps:g}", load_ff=f"{load_ff:g}", header=header, netlist=netlist,
        input_sources=spice.input_sources({p: bool(v) for p, v in arc.side}), ports=" ".join(kit.cell_ports(cell)),
        load_f=f"{load_ff:g}f", ic=ic, t1_s=spice.ps(t.t1), t2_s=spice.ps(t.t2), t3_s=spice.ps(t.t3),
        t4_s=spice.ps(t.t4), t5_s=spice.ps(t.t5), stop_s=spice.ps(t.stop), tstep_s=spice.ps(t.step), tmax_s=spice.ps(t.step),
        in_rise=th.input_rise, in_fall=th.input_fall,
        out_after_rise=out_after_rise, out_after_fall=out_after_fall,
        out_after_rise_th=th.output_rise if arc.positive else th.output_fall,
        out_after_fall_th=th.output_fall if arc.positive else th.output_rise,
        slew_lower_rise=th.slew_lower_rise, slew_upper_rise=th.slew_upper_rise,
        slew_lower_fall=th.slew_lower_fall, slew_upper_fall=th.slew_upper_fall,
        rise_from_s=spice.ps(rise_window[0]), rise_to_s=spice.ps(rise_window[1]),
        fall_from_s=spice.ps(fall_window[0]), fall_to_s=spice.ps(fall_window[1]))


def settled(values: dict, arc: Arc, vdd: float) -> bool:
    """Each edge's window ends with the output within SETTLED_FRAC of VDD of its new rail."""
    end_rise = vdd if arc.positive else 0.0
    end_fall = 0.0 if arc.positive else vdd
    return (abs(values["v_end_rise"] - end_rise) <= SETTLED_FRAC * vdd
            and abs(values["v_end_fall"] - end_fall) <= SETTLED_FRAC * vdd)


def point_values(values: dict, arc: Arc, vdd: float, load_ff: float, window_ps: float, th: Thresholds,
                 slew_ps: float, leakage_a: tuple[float, float], step: float | None = None) -> dict:
    """The arc's table entries at one point from one run's measurements (seconds, volts, coulombs): delays and
    slews in ps, energies of each output edge in fJ. The supply energy of an edge is that of its window; the
    internal energy is that less the leakage over the window (LEAKAGE_A: the supply current of the static state
    after the input rises, and after it falls) and, on a rising output, less the charge the load took over the
    window times VDD (C VDD^2 once the output has settled). STEP is the step the deck ran with, which sets where
    the second window ends."""
    t = timeline(slew_ps, window_ps, th, step)
    in_rise = {"delay": values["delay_in_rise"], "q": values["q_vdd_rise"], "leak": leakage_a[0],
               "span": t.t3 - t.t1, "dv": values["v_end_rise"] - values["v_start"]}
    in_fall = {"delay": values["delay_in_fall"], "q": values["q_vdd_fall"], "leak": leakage_a[1],
               "span": t.t5 - t.t3, "dv": values["v_end_fall"] - values["v_end_rise"]}
    out_rise, out_fall = (in_rise, in_fall) if arc.positive else (in_fall, in_rise)

    # i(VVDD) flows into the source's + node: the supply delivers -q
    def supply_fj(edge):
        return -edge["q"] * vdd * 1e15

    def leakage_fj(edge):
        return edge["leak"] * vdd * edge["span"] * 1e-12 * 1e15

    out = {"cell_rise": out_rise["delay"] * 1e12, "cell_fall": out_fall["delay"] * 1e12,
           "rise_transition": values["slew_out_rise"] * 1e12, "fall_transition": values["slew_out_fall"] * 1e12,
           "supply_rise_fj": supply_fj(out_rise), "supply_fall_fj": supply_fj(out_fall),
           "rise_power": supply_fj(out_rise) - leakage_fj(out_rise) - load_ff * vdd * out_rise["dv"],
           "fall_power": supply_fj(out_fall) - leakage_fj(out_fall)}
    # a delay may be negative (a slow ramp into a fast cell with little load, as in the kit's own tables)
    bad = [k for k in TABLES if not math.isfinite(out[k]) or (k.endswith("_transition") and out[k] <= 0)]
    if bad:
        raise spice.SpiceError(f"arc {arc.name}: {', '.join(bad)} not a finite delay or a positive transition")
    return out


# ngspice can come to the stop a rounding error short of it and fail the last, tiny step with "timestep too
# small"; whether it does follows the phase of its time points against the print grid, so the run is repeated
# once with the stop a quarter step later.
LATE_STOP_STEPS = 1.25


def run_arc(cell: str, kind: CellKind, arc: Arc, slew_ps: float, load_ff: float, window_ps: float, th: Thresholds,
            header: Path, netlist: Path, ic: str, step: float, folder: Path, cache: Path | None) -> tuple[dict, int]:
    """One run of the arc deck, and the transients it took: a run that stops with "timestep too small" past the
    end of its second window is run again with the stop LATE_STOP_STEPS steps past it."""
    t5 = timeline(slew_ps, window_ps, th, step).t5
    for runs, stop_steps in ((1, 1.0), (2, LATE_STOP_STEPS)):
        deck = arc_deck(cell, kind, arc, slew_ps, load_ff, window_ps, th, header, netlist, ic, step, stop_steps)
        try:
            return spice.run(deck, folder, "arc", list(MEASURES), kit.osdi_file(), cache), runs
        except spice.SpiceError as err:
            stalled = spice.STALLED.search(str(err))
            if runs == 2 or not stalled or float(stalled.group(1)) * 1e12 < t5:
                err.transients = runs
                raise


def run_point(cell: str, kind: CellKind, arc: Arc, slew_ps: float, load_ff: float, vdd: float, th: Thresholds,
              header: Path, netlist: Path, ic: str, leakage_a: tuple[float, float], folder: Path,
              cache: Path | None = None, previous: dict | None = None, rule: DeckRule | None = None) -> dict:
    """One arc at one slew and load. The windows are doubled, at most MAX_WINDOW_DOUBLINGS times, while the
    output has not settled at a window's end or an output crossing is not found inside its window. A run
    that fails otherwise, or never settles, raises SpiceError. PREVIOUS is the point of the next smaller load of
    the same slew and arc, which RULE (default: the kind's) may take the step ceiling and first window from."""
    rule = rule_of(kind.kind) if rule is None else rule
    step = step_ceiling_ps(slew_ps, previous_step_ps(previous) if rule.step_from_previous else None)
    if rule.window_from_previous and previous is not None:
        window = window_from_previous_ps(slew_ps, load_ff, th, previous)
    else:
        window = first_window_ps(slew_ps, load_ff, kind.kind)
    runs = 0
    seen = ""
    for _ in range(MAX_WINDOW_DOUBLINGS + 1):
        try:
            values, used = run_arc(cell, kind, arc, slew_ps, load_ff, window, th, header, netlist, ic, step, folder,
                                   cache)
        except spice.SpiceError as err:
            runs += err.transients
            seen = str(err).split("ngspice says: ")[-1]
            if not UNFOUND.search(seen):
                err.transients = runs
                raise
        else:
            runs += used
            if settled(values, arc, vdd):
                out = point_values(values, arc, vdd, load_ff, window, th, slew_ps, leakage_a, step)
                out.update(window_ps=window, step_ps=step, transients=runs)
                return out
            seen = f"the output ends at {values['v_end_rise']:.3f} V and {values['v_end_fall']:.3f} V"
        window *= 2
    err = spice.SpiceError(f"no settled edge within {window / 2:g} ps windows in {runs} runs ({seen})")
    err.transients = runs
    raise err


def run_row(cell: str, kind: CellKind, arc: Arc, slew_ps: float, loads_ff: list[float], vdd: float,
            th: Thresholds, header: Path, netlist: Path, ic: str, leakage_a: tuple[float, float], folder: Path,
            cache: Path | None = None, previous: dict | None = None, rule: DeckRule | None = None) -> list[dict]:
    """LOADS_FF of one slew in increasing order, each given the one before it (the first, PREVIOUS). A failed
    point ends the row: its entry holds 'failure' and the loads after it are not run."""
    out = []
    for load_ff in sorted(loads_ff):
        try:
            res = run_point(cell, kind, arc, slew_ps, load_ff, vdd, th, header, netlist, ic, leakage_a, folder,
                            cache, previous=previous, rule=rule)
        except spice.SpiceError as err:
            out.append({"load_ff": load_ff, "failure": f"arc {arc.name} at {slew_ps:g} ps, {load_ff:g} fF: {err}",
                        "transients": getattr(err, "transients", 1)})
            break
        previous = {**res, "load_ff": load_ff}
        out.append(previous)
    return out


# INTERPOLATION AND REFINEMENT

def bilinear(slews, loads, table, slew: float, load: float) -> float:
    """TABLE (slews x loads) at one point inside the grid; the last interval is closed."""
    slews, loads, table = np.asarray(slews, float), np.asarray(loads, float), np.asarray(table, float)
    if table.shape != (len(slews), len(loads)):
        raise NldmError(f"a table of {table.shape} is not {len(slews)} x {len(loads)}")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise NldmError(f"point ({slew:g} ps, {load:g} fF) is outside the grid; tables are not extrapolated")
    i = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def miss_ratio(interpolated: float, simulated: float) -> float:
    """|interpolated - simulated| over the bound max(5 %, 2 ps)."""
    return abs(interpolated - simulated) / max(BOUND_PCT / 100.0 * abs(simulated), BOUND_PS)


@dataclass
class Refinement:
    """The refinement step of one cell kind, flavour and corner, run on every arc and each pin's default arc:
    the centres of every interval, then for a centre missed by more than REFINE_SHARE of the bound on any arc,
    four probes at the middles of its interval's sides tell which of its slew and load is added (the one the
    probes miss more, and the other too when it also misses). At most REFINE_ROUNDS rounds add points, and at
    most REFINE_ADDED_MAX slews and as many loads in all; a round that would add more is refused and ends the
    refinement. Points are asked for with wanted() and given with give(), every arc at once; step() moves on
    once every wanted point is given."""
    grid: Grid
    values: dict = field(default_factory=dict)   # (slew, load) -> {arc: {table: value}}
    rounds: int = 0
    phase: str = "centres"
    added_slews: list = field(default_factory=list)
    added_loads: list = field(default_factory=list)
    worst_before: dict | None = None
    worst_after: dict | None = None
    missed: list = field(default_factory=list)
    centre_runs: int = 0
    refused: str = ""

    def _wanted_points(self):
        if self.phase == "centres":
            return self.grid.points() + self.grid.centres()
        if self.phase == "probes":
            return [p for centre in self.missed for p in self._probes(centre)]
        return []

    def wanted(self):
        return [p for p in dict.fromkeys(self._wanted_points()) if p not in self.values]

    def give(self, point, values: dict) -> None:
        known = next(iter(self.values.values()), values)
        if set(values) != set(known):
            raise NldmError(f"point ({point[0]:g} ps, {point[1]:g} fF) gives arcs {', '.join(sorted(values))} where "
                            f"the others give {', '.join(sorted(known))}")
        if point not in self.values:
            self.values[point] = values
            if point not in set(self.grid.points()):
                self.centre_runs += 1

    @property
    def done(self) -> bool:
        return self.phase == "done"

    def _tables(self):
        arcs = next(iter(self.values.values()))
        return {(arc, name): [[self.values[(s, c)][arc][name] for c in self.grid.loads_ff]
                              for s in self.grid.slews_ps] for arc in arcs for name in TABLES}

    def _interval(self, centre):
        s, c = centre
        sl, ld = self.grid.slews_ps, self.grid.loads_ff
        i = next(k for k in range(len(sl) - 1) if sl[k] < s < sl[k + 1])
        j = next(k for k in range(len(ld) - 1) if ld[k] < c < ld[k + 1])
        return sl[i], sl[i + 1], ld[j], ld[j + 1]

    def _probes(self, centre):
        s0, s1, c0, c1 = self._interval(centre)
        sc, cc = centre
        return [(sc, c0), (sc, c1), (s0, cc), (s1, cc)]

    def _ratio(self, point, tables):
        """The worst miss at POINT over every arc and table: (ratio, arc, table)."""
        worst = (0.0, "", "")
        for (arc, name), table in tables.items():
            r = miss_ratio(bilinear(self.grid.slews_ps, self.grid.loads_ff, table, *point),
                           self.values[point][arc][name])
            worst = max(worst, (r, arc, name))
        return worst

    def evaluate(self):
        """Each centre's worst miss ratio over every arc and the four tables, worst first."""
        tables = self._tables()
        found = []
        for centre in self.grid.centres():
            ratio, arc, name = self._ratio(centre, tables)
            found.append({"slew_ps": centre[0], "load_ff": centre[1], "ratio": ratio, "table": name, "arc": arc})
        return sorted(found, key=lambda f: -f["ratio"])

    def step(self) -> None:
        if self.wanted():
            raise NldmError("refinement step taken before every wanted point was given")
        if self.phase == "centres":
            found = self.evaluate()
            if self.worst_before is None:
                self.worst_before = found[0]
            self.worst_after = found[0]
            self.missed = [(f["slew_ps"], f["load_ff"]) for f in found if f["ratio"] > REFINE_SHARE]
            self.phase = "probes" if self.missed and self.rounds < REFINE_ROUNDS else "done"
        elif self.phase == "probes":
            tables = self._tables()
            slews, loads = set(), set()
            for centre in self.missed:
                sc, cc = centre
                probes = self._probes(centre)
                along_slew = max(self._ratio(p, tables)[0] for p in probes[:2])
                along_load = max(self._ratio(p, tables)[0] for p in probes[2:])
                if along_slew >= along_load or along_slew > REFINE_SHARE:
                    slews.add(sc)
                if along_load > along_slew or along_load > REFINE_SHARE:
                    loads.add(cc)
            over = [f"{len(self.added_slews) + len(slews)} added slews ({', '.join(f'{v:g}' for v in sorted(slews))} ps)"
                    if len(self.added_slews) + len(slews) > REFINE_ADDED_MAX else "",
                    f"{len(self.added_loads) + len(loads)} added loads ({', '.join(f'{v:g}' for v in sorted(loads))} fF)"
                    if len(self.added_loads) + len(loads) > REFINE_ADDED_MAX else ""]
            if any(over):
                self.refused = (f"round {self.rounds + 1} would make {' and '.join(o for o in over if o)}, more "
                                f"than {REFINE_ADDED_MAX}")
                self.phase = "done"
                return
            self.added_slews += sorted(slews)
            self.added_loads += sorted(loads)
            self.grid = Grid(tuple(sorted(set(self.grid.slews_ps) | slews)),
                             tuple(sorted(set(self.grid.loads_ff) | loads)))
            self.rounds += 1
            self.phase = "centres"
        else:
            raise NldmError("refinement already done")

    def record(self) -> dict:
        return {"rounds": self.rounds, "slews_added_ps": self.added_slews, "loads_added_ff": self.added_loads,
                "worst_centre_before": self.worst_before, "worst_centre_after": self.worst_after,
                "centre_runs": self.centre_runs, "bound": f"max({BOUND_PCT:g} %, {BOUND_PS:g} ps)",
                "share": REFINE_SHARE, "refused": self.refused}


def slowest(entries: list[dict]) -> dict:
    """A default arc's entry at one point from its pin's conditional arcs' ENTRIES ({table: value} each): the
    slowest of them in every table, as default_arc writes it on the grid."""
    return {name: max(entry[name] for entry in entries) for name in TABLES}


def judge_centres(refinement: Refinement) -> tuple[dict, str]:
    """The cell-corner's worst centre over every arc after the refinement, with the arc named, and the failure
    it makes: beyond the bound after the last round, or a refused round."""
    worst = refinement.worst_after
    seen = (f"worst centre {worst['ratio']:.2f} of max({BOUND_PCT:g} %, {BOUND_PS:g} ps), arc {worst['arc']} "
            f"{worst['table']} at {worst['slew_ps']:g} ps, {worst['load_ff']:g} fF")
    if refinement.refused:
        return worst, f"refinement refused: {refinement.refused}; {seen}"
    if worst["ratio"] > 1.0:
        return worst, f"refinement: after {refinement.rounds} rounds the {seen}"
    return worst, ""


# DEFAULT ARCS

def default_arc(arcs: list[dict]) -> dict:
    """The arc with no condition of a pin with several conditional ARCS (each with 'sense' and 'tables'): every
    entry the slowest of them, non-unate where their senses differ."""
    if len(arcs) < 2:
        raise NldmError("a default arc is written for a pin with more than one conditional arc")
    senses = {a["sense"] for a in arcs}
    tables = {}
    for name in TABLES:
        stack = np.array([a["tables"][name] for a in arcs], dtype=float)
        tables[name] = stack.max(axis=0).tolist()
    return {"pin": arcs[0]["pin"], "sense": senses.pop() if len(senses) == 1 else "non_unate",
            "tables": tables}


# PIN CAPACITANCE

def side_states(kind: CellKind, pin: str) -> list[dict[str, bool]]:
    """Every static state of the other inputs of PIN, in pin order, 0 before 1."""
    others = [p for p in kind.inputs if p != pin]
    return [dict(zip(others, map(bool, bits))) for bits in itertools.product((0, 1), repeat=len(others))]


def switches(kind: CellKind, pin: str, side: dict[str, bool]) -> bool:
    return evaluate(kind.function, {**side, pin: False}) != evaluate(kind.function, {**side, pin: True})


def pincap_hold_ps(kind: CellKind) -> float:
    return max(PINCAP_HOLD_MIN_PS, first_window_ps(PINCAP_RAMP_PS * 0.8, PINCAP_LOAD_FF, kind.kind))


def pincap_state(cell: str, kind: CellKind, pin: str, side: dict[str, bool], header: Path, netlist: Path,
                 folder: Path, vdd: float, cache: Path | None = None) -> dict:
    """Rise and fall capacitance (fF) of PIN in one side state: the charge the driving ramp delivers over each
    edge / VDD. Each edge is held until the output is within SETTLED_FRAC of VDD of its rail, the hold doubled
    at most MAX_WINDOW_DOUBLINGS times; a run that has not settled then raises SpiceError."""
    when = " & ".join(p if v else f"!{p}" for p, v in side.items()) or "1"
    start = State("pincap", tuple((p, int(side.get(p, False))) for p in kind.inputs))
    _, _, nodes = level(cell, kit.cell_ports(cell), start, header, netlist, folder, kit.osdi_file(), vdd, cache,
                        kind.output)
    rail_high = vdd if evaluate(kind.function, {**side, pin: True}) else 0.0
    rail_low = vdd if evaluate(kind.function, {**side, pin: False}) else 0.0
    hold = pincap_hold_ps(kind)
    runs = 0
    for _ in range(MAX_WINDOW_DOUBLINGS + 1):
        t1, t2 = START_PS, START_PS + PINCAP_RAMP_PS
        t3 = t2 + hold
        t4 = t3 + PINCAP_RAMP_PS
        t5 = math.ceil((t4 + hold) / PINCAP_STEP_PS) * PINCAP_STEP_PS
        deck = spice.render(
            "pincap.sp", cell=cell, rel_pin=pin, side="".join(str(int(v)) for v in side.values()) or "-",
            when=when, ramp_ps=f"{PINCAP_RAMP_PS:g}", hold_ps=f"{hold:g}", load_ff=f"{PINCAP_LOAD_FF:g}",
            header=header, netlist=netlist, input_sources=spice.input_sources(side),
            ports=" ".join(kit.cell_ports(cell)), pin=kind.output, load_f=f"{PINCAP_LOAD_FF:g}f",
            t1_s=spice.ps(t1), t2_s=spice.ps(t2), t3_s=spice.ps(t3), t4_s=spice.ps(t4), t5_s=spice.ps(t5),
            stop_s=spice.ps(t5 + PINCAP_STEP_PS), tstep_s=spice.ps(PINCAP_STEP_PS), tmax_s=spice.ps(2 * PINCAP_STEP_PS),
            ic=spice.ic_lines(nodes, {"xdut.": "xdut.", kind.output.lower(): kind.output}))
        runs += 1
        v = spice.run(deck, folder, f"pincap_{pin}", ["q_rise", "q_fall", "v_end_rise", "v_end_fall"],
                      kit.osdi_file(), cache)
        if (abs(v["v_end_rise"] - rail_high) <= SETTLED_FRAC * vdd
                and abs(v["v_end_fall"] - rail_low) <= SETTLED_FRAC * vdd):
            break
        hold *= 2
    else:
        err = spice.SpiceError(f"{cell} pin {pin} ({when}): the output is not within {SETTLED_FRAC:.0%} of VDD of "
                               f"its rail after {hold / 2:g} ps holds in {runs} runs (it ends at "
                               f"{v['v_end_rise']:.3f} V and {v['v_end_fall']:.3f} V)")
        err.transients = runs
        raise err
    # i(VIN) is positive into the source's + terminal: a rising input draws charge out of it.
    rise = -v["q_rise"] / vdd * 1e15
    fall = v["q_fall"] / vdd * 1e15
    if not (rise > 0 and fall > 0):
        raise spice.SpiceError(f"{cell} pin {pin} ({when}): charge over swing is not positive "
                               f"(rise {rise:.4g} fF, fall {fall:.4g} fF)")
    return {"side": {p: int(v) for p, v in side.items()}, "when": when, "switching": switches(kind, pin, side),
            "rise_capacitance_ff": rise, "fall_capacitance_ff": fall, "hold_ps": hold, "transients": runs}


def state_means(states: list[dict]) -> dict | None:
    if not states:
        return None
    return {key: float(np.mean([s[key] for s in states])) for key in PIN_KEYS}


def pin_capacitance(cell: str, kind: CellKind, pin: str, header: Path, netlist: Path, folder: Path,
                    vdd: float, cache: Path | None = None) -> dict:
    """Capacitance of PIN (fF) in every static state of the other inputs, and per edge their mean, which is what
    the Liberty holds: OpenSTA adds a pin's capacitance to its net whatever state the loading cell is in, and a
    held cell takes far less charge than a switching one (NAND2xp5 B about 0.29 fF against 0.52 fF)."""
    return pin_record([pincap_state(cell, kind, pin, side, header, netlist, folder, vdd, cache)
                       for side in side_states(kind, pin)])


def pin_record(states: list[dict]) -> dict:
    """A pin's record from its side STATES: per edge the mean over all of them (the written value), over the
    switching ones and over the held ones."""
    return {**state_means(states), "switching": state_means([s for s in states if s["switching"]]),
            "held": state_means([s for s in states if not s["switching"]]), "states": states,
            "transients": sum(s.get("transients", 0) for s in states)}


# CHARACTERISATION OF CELLS AND CORNERS

# Mean ngspice CPU of one arc transient at tt, 9 x 7 points; the pool is handed the dearest first.
POINT_CPU_S = {"INVx1": 0.11, "NAND2xp5": 0.16, "AOI22xp33": 0.27, "XOR2xp5": 0.37, "MAJIxp5": 0.32, "BUFx4": 1.3}

_WORKER: dict = {}


def _init_worker(ids, run_root: str) -> None:
    _WORKER["folder"] = Path(run_root) / f"w{ids.get()}"


@dataclass
class Job:
    """One cell at one corner: its arcs, their start points, its refinement and its points."""
    cell: str
    corner: str
    kind: CellKind
    arcs: list
    kit_grid: Grid
    kit_file: str
    netlist: str
    header: str
    thresholds: Thresholds
    states: dict = field(default_factory=dict)     # static state name -> (supply current, .ic body)
    points: dict = field(default_factory=dict)     # (arc name, slew, load) -> values
    failures: list = field(default_factory=list)
    refinement: Refinement | None = None
    floor_ff: float = 0.0                          # smallest pin capacitance of the cell's library
    worst_centre: dict | None = None
    transients: int = 0
    cpu_s: float = 0.0

    @property
    def key(self) -> str:
        return f"{self.cell}/{self.corner}"


def _state_task(args):
    """DC operating point of one static state: its supply current and its nodes as an .ic body."""
    cell, corner, state, netlist, header, cache = args
    try:
        _, supply_a, ic = qcrit.start_point(cell, corner, state, _WORKER["folder"], Path(netlist), Path(header),
                                            cache)
    except qcrit.SearchFailure as err:
        return cell, corner, state.name, {"failure": f"state {state.name} ({state.when}): {err}"}
    return cell, corner, state.name, {"supply_a": supply_a, "ic": ic}


def arc_start(job: "Job", arc: Arc) -> tuple[str, tuple[float, float]]:
    """The .ic body of ARC's start and the supply current after its input rises and after it falls."""
    low, high = edge_states(job.kind, arc)
    return job.states[low.name]["ic"], (job.states[high.name]["supply_a"], job.states[low.name]["supply_a"])


def _row_task(args):
    cell, corner, arc, slew, loads, th, netlist, header, (ic, leakage_a), previous, cache = args
    before = os.times()
    found = run_row(cell, kind_of(cell), arc, slew, loads, kit.CORNERS[corner]["vdd"], th, Path(header),
                    Path(netlist), ic, leakage_a, _WORKER["folder"], cache, previous)
    after = os.times()
    cpu_s = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return cell, corner, arc.name, slew, found, cpu_s


def point_cost(job: Job, slew: float, load: float) -> float:
    t = timeline(slew, first_window_ps(slew, load, job.kind.kind), job.thresholds)
    return POINT_CPU_S.get(job.kind.kind, 1.0) * t.stop / t.step


def point_arcs(job: Job, point) -> dict:
    """Every arc's entries at POINT, and each pin's default arc where the pin has more than one arc."""
    arcs = {arc.name: job.points[(arc.name, *point)] for arc in job.arcs}
    for pin in job.kind.inputs:
        names = [arc.name for arc in job.arcs if arc.pin == pin]
        if len(names) > 1:
            arcs[f"{pin}_default"] = slowest([arcs[name] for name in names])
    return arcs


def previous_point(job: Job, arc: Arc, slew: float, load: float) -> dict | None:
    """The point already run of ARC at SLEW with the next smaller load than LOAD, if any."""
    below = [c for (name, s, c) in job.points if name == arc.name and s == slew and c < load]
    if not below:
        return None
    return {**job.points[(arc.name, slew, max(below))], "load_ff": max(below)}


class Queue:
    """The arc rows of every cell-corner in one queue, at most one a worker in flight. Every arc of a cell-corner
    runs the points of each refinement round, the dearest rows first. Rows of one arc and slew run one after
    another, so that each takes its previous load from the ones before."""

    def __init__(self, pool, workers: int, jobs: dict, cache, log):
        self.pool, self.workers, self.jobs, self.cache, self.log = pool, workers, jobs, cache, log
        self.ready: list = []                       # heap of (-cost, order, task)
        self.waiting: dict = {}                     # (job, arc, slew) -> rows behind the one in flight
        self.busy: set = set()                      # (job, arc, slew) with a row in flight
        self.asked: dict = {}                       # job key -> points asked for
        self.left: dict = {}                        # job key -> rows not yet back
        self.done = queue.SimpleQueue()
        self.order = 0
        self.in_flight = 0

    def ask(self, job: Job, arc: Arc, points) -> None:
        asked = self.asked.setdefault(job.key, set())
        rows: dict = {}
        for slew, load in points:
            if (arc.name, slew, load) not in asked and (arc.name, slew, load) not in job.points:
                asked.add((arc.name, slew, load))
                rows.setdefault(slew, []).append(load)
        for slew, loads in rows.items():
            self.left[job.key] = self.left.get(job.key, 0) + 1
            row = (job.key, arc, slew, sorted(loads))
            key = (job.key, arc.name, slew)
            if key in self.busy:
                self.waiting.setdefault(key, []).append(row)
            else:
                self._ready(row)

    def _ready(self, row) -> None:
        key, arc, slew, loads = row
        job = self.jobs[key]
        cost = sum(point_cost(job, slew, c) for c in loads)
        self.busy.add((key, arc.name, slew))
        self.order += 1
        heapq.heappush(self.ready, (-cost, self.order, row))

    def _submit(self) -> None:
        while self.ready and self.in_flight < self.workers:
            *_, (key, arc, slew, loads) = heapq.heappop(self.ready)
            job = self.jobs[key]
            if job.failures:
                self._finish(key, arc, slew)
                continue
            args = (job.cell, job.corner, arc, slew, loads, job.thresholds, job.netlist, job.header,
                    arc_start(job, arc), previous_point(job, arc, slew, loads[0]), self.cache)
            self.pool.apply_async(_row_task, (args,), callback=self.done.put, error_callback=self.done.put)
            self.in_flight += 1

    def _finish(self, key, arc, slew) -> None:
        """A row of KEY is back (or dropped): the next row of its arc and slew may go."""
        self.left[key] -= 1
        behind = self.waiting.get((key, arc.name, slew))
        if behind:
            self._ready(behind.pop(0))
        else:
            self.busy.discard((key, arc.name, slew))

    def _advance(self, job: Job) -> None:
        """Move JOB's refinement on once every arc's points of the round are in, ask for the next round, and
        judge the cell-corner once the refinement is done."""
        ref = job.refinement
        while not ref.done and all((arc.name, s, c) in job.points for arc in job.arcs for s, c in ref.wanted()):
            for point in ref.wanted():
                ref.give(point, point_arcs(job, point))
            ref.step()
            for arc in job.arcs:
                self.ask(job, arc, ref.wanted())
        if ref.done and job.worst_centre is None:
            job.worst_centre, failure = judge_centres(ref)
            if failure:
                job.failures.append(failure)

    def run(self, live: list[Job]) -> None:
        for job in live:
            for arc in job.arcs:
                self.ask(job, arc, job.refinement.wanted())
        self._submit()
        while self.in_flight:
            back = self.done.get()
            self.in_flight -= 1
            if isinstance(back, BaseException):
                raise back
            cell, corner, name, slew, found, cpu_s = back
            job = self.jobs[f"{cell}/{corner}"]
            arc = next(a for a in job.arcs if a.name == name)
            job.cpu_s += cpu_s
            for res in found:
                job.transients += res.get("transients", 0)
                if "failure" in res:
                    job.failures.append(res["failure"])
                else:
                    job.points[(name, slew, res["load_ff"])] = {k: v for k, v in res.items() if k != "load_ff"}
            self._finish(job.key, arc, slew)
            if not job.failures and not job.refinement.done:
                self._advance(job)
            if self.left[job.key] == 0:
                if self.log:
                    self.log(_progress(job))
            self._submit()


def _progress(job: Job) -> str:
    return f"{job.key}: {len(job.points)} arc points, {job.transients} transients, {len(job.failures)} failed"


def characterise(cells: list[str], corners: list[str], out: Path, workers: int, cache: Path | None,
                 command: str, log=None) -> dict:
    """NLDM tables of CELLS at CORNERS into OUT/nldm/CORNER/CELL.json, with OUT/nldm/failures.txt and
    OUT/nldm/run.json, which keep the other cell-corners' records; returns this run's summary."""
    run_records.read_runs(out / "nldm", "nldm")
    t0 = time.time()
    netlists, headers = out / "netlists", out / "headers"
    jobs: dict[str, Job] = {}
    for corner in corners:
        header = qcrit.write_header(corner, headers)
        for cell in cells:
            kind, flavour = kind_of(cell), kit.split_cell_name(cell)[1]
            netlist = kit.write_netlist(cell, netlists)
            grid_kit_path = kit.kit_liberty(kind.kind, flavour, corner)
            kit_grid = read_kit_grid(grid_kit_path, cell)
            # thresholds from the header the library is written with
            job = Job(cell, corner, kind, arcs_of(kind), kit_grid, grid_kit_path.name, str(netlist), str(header),
                      thresholds(kit.header("INVx1", flavour, corner)))
            job.floor_ff = smallest_pin_ff(out, corner, flavour)
            jobs[job.key] = job

    ids = mp.Manager().Queue()
    for i in range(workers):
        ids.put(i)
    with mp.Pool(workers, initializer=_init_worker, initargs=(ids, str(out / "runs" / "nldm"))) as pool:
        # DC operating points of the static states the arcs start from and end in, once each
        states = []
        for job in jobs.values():
            needed = {s.name: s for arc in job.arcs for s in edge_states(job.kind, arc)}
            states += [(job.cell, job.corner, s, job.netlist, job.header, cache) for s in needed.values()]
        for cell, corner, name, res in pool.imap_unordered(_state_task, states):
            job = jobs[f"{cell}/{corner}"]
            if "failure" in res:
                job.failures.append(res["failure"])
            else:
                job.states[name] = res
        live = [j for j in jobs.values() if not j.failures]
        for job in live:
            job.refinement = Refinement(table_grid(job.kit_grid, job.floor_ff))
        Queue(pool, workers, jobs, cache, log).run(live)

    lines, covers = [], {}
    for job in jobs.values():
        record = job_record(job)
        path = out / "nldm" / job.corner / f"{job.cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(record, indent=1) + "\n")
        tmp.rename(path)
        mine = [run_records.one_line(f"{job.key} {f}") for f in job.failures]
        covers[job.key] = {"transients": job.transients, "ngspice_cpu_s": job.cpu_s, "lines": mine}
        lines += mine
    wall_s = time.time() - t0
    cpu_s = sum(j.cpu_s for j in jobs.values())
    summary = {"command": command, "commit": commit_of_tree(), "jobs": workers,
               "wall_s": round(wall_s, 1), "cell_corners": len(jobs),
               "transients": sum(j.transients for j in jobs.values()),
               "ngspice_cpu_s": round(cpu_s, 1), "efficiency": round(cpu_s / (wall_s * workers), 3),
               "failures": lines}
    run = {k: summary[k] for k in ("command", "commit", "jobs", "wall_s", "ngspice_cpu_s", "efficiency")}
    run_records.add(out / "nldm", "nldm", {**run, "covers": covers})
    return summary


def job_record(job: Job) -> dict:
    """The result of one cell at one corner: grid, refinement, and every arc's tables (slews x loads)."""
    record = {"cell": job.cell, "corner": job.corner, "kit": kit.KIT, "kit_liberty": job.kit_file,
              "kit_grid": {"slews_ps": list(job.kit_grid.slews_ps), "loads_ff": list(job.kit_grid.loads_ff)},
              "smallest_pin_ff": job.floor_ff,
              "failures": job.failures, "transients": job.transients, "ngspice_cpu_s": round(job.cpu_s, 2)}
    if job.refinement is not None and job.refinement.done:
        record["refinement"] = job.refinement.record()
    if job.worst_centre is not None:
        record["worst_centre"] = job.worst_centre
    if job.failures or job.refinement is None:
        return record
    grid = job.refinement.grid
    record["grid"] = {"slews_ps": list(grid.slews_ps), "loads_ff": list(grid.loads_ff)}
    arcs = []
    for arc in job.arcs:
        entry = {"pin": arc.pin, "side": dict(arc.side), "name": arc.name, "when": arc.when,
                 "sdf_cond": arc.sdf_cond, "sense": arc.sense, "tables": {}}
        for name in TABLES + POWER_TABLES + ("supply_rise_fj", "supply_fall_fj", "window_ps", "step_ps"):
            entry["tables"][name] = [[job.points[(arc.name, s, c)].get(name) for c in grid.loads_ff]
                                     for s in grid.slews_ps]
        arcs.append(entry)
    record["arcs"] = arcs
    return record
