"""Bench `surface` for `signoff run`: each written Qcrit surface against its own ngspice search on fresh points
and at the corners of the input cube. A corner that is one of the record's design runs at nominal non-critical
parameters is judged against the record's runs refitted without that run, since the written surface is fitted
there."""
from __future__ import annotations

import argparse
import json
import math
import multiprocessing as mp
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nequa import kit, spice
from nequa.workers import worker_count

# INPUTS
N_INPUTS = 6
DL_M = 2e-9              # x1: model xl, nominal + 2 nm * x1
TFIN_REL = 0.10          # x2: device tfin
TOX_REL = 0.05           # x3: model eot and toxp
DPHIG_V = 0.05           # x4: n phig + 50 mV * x4, p phig - 50 mV * x4
VDD_REL = 0.10           # x5
LOAD_MID_FF = 3.24       # x6: 0.72 to 5.76 fF
LOAD_HALF_FF = 2.52
MODEL_PARAMS = ("xl", "eot", "toxp", "phig")

# SEARCH
OPEN_REL = 0.03          # first bracket at the prediction: +-3 %
MAX_WIDENINGS = 4        # +-48 %
ESTIMATE_ADDED_FF = 1.0  # fallback bracket: lo = 0, hi = (Cload + 1 fF) * VDD / 2
MAX_DOUBLINGS = 6
REL_TOL = 0.005
MAX_HALVINGS = 30

# FLIP TEST
SETTLE_PS = 20.0
WINDOW_PS = 400.0
MAX_WINDOW_DOUBLINGS = 3
RECOVERED_FRAC = 0.10
LEVEL_FRAC = 0.10        # the struck node's DC level lies within 10 % of VDD of its rail
LEAKAGE_MAX_A = 10e-6    # a static state draws leakage only; a false DC solution about 100 uA
SETTLE_STOP_PS = 500.0   # transient start where the DC operating point fails
SETTLE_EARLY_PS = 400.0
SETTLED_V = 1e-4
STEP_PER_TAU_RISE = 0.2

# JUDGEMENT
READBACK_REL = 1e-6
BOUND_REL = 0.05
BOUND_FLOOR_FC = 0.02

# DESIGN RUNS
# The record rounds x to 6 decimals, exactly for the design's levels (multiples of 0.01, 0 and +-1). On the tests'
# quadratic (INVx1_R's slopes with a chosen curvature), rounding the levels of 30- to 101-run hypercubes moved the
# refit by under 1e-7 of its largest coefficient, and any one of the 137 runs 0.01 % off moved it by 1.2e-6 to
# 1.0e-5 of it.
COEF_REL = 1e-6
COEF_FLOOR_FC = 1e-9
SAME_X = 1e-9
RUN_KEYS = ("x", "qcrit_fc", "noncritical", "failure")

SURFACE_KEYS = ("cell", "state", "when", "strike", "pin", "tau_rise_ps", "tau_fall_ps", "terms", "coef_fc", "runs")
_TERM = re.compile(r"x([1-6])(?:(\^2)|\*x([1-6]))?")
_READBACK = re.compile(r"^\s*(@\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    """The bench cannot judge: a missing or garbled input, or a failed simulation."""


# LATIN HYPERCUBE

def hypercube(points: int, seed: int, dims: int = N_INPUTS) -> np.ndarray:
    """POINTS x DIMS design: each column a permutation of the levels (2i - 1)/N - 1, i = 1..N."""
    if points < 1:
        raise ValueError(f"a hypercube needs at least one point, got {points}")
    levels = (2.0 * np.arange(1, points + 1) - 1.0) / points - 1.0
    rng = np.random.default_rng(seed)
    return np.column_stack([rng.permutation(levels) for _ in range(dims)])


# CORNERS

CORNER_SETS = ("all", "face")


def cube_corners(which: str, dims: int = N_INPUTS) -> np.ndarray:
    """The corners of [-1, +1]^DIMS, x1 alternating fastest: all 2^DIMS, or the face x5 = x6 = -1."""
    if which not in CORNER_SETS:
        raise ValueError(f"corner set {which!r} is not one of {', '.join(CORNER_SETS)}")
    index = np.arange(2 ** dims)[:, np.newaxis]
    cube = np.where((index >> np.arange(dims)) & 1, 1.0, -1.0)
    return cube if which == "all" else cube[(cube[:, 4] == -1) & (cube[:, 5] == -1)]


# SURFACES

def term_value(term: str, x) -> float:
    """One term of the polynomial ("1", "x3", "x3^2", "x1*x5") at the point X."""
    if term == "1":
        return 1.0
    m = _TERM.fullmatch(term)
    if not m or (m.group(3) and int(m.group(3)) <= int(m.group(1))):
        raise ValueError(f"unknown term {term!r}")
    i = int(m.group(1)) - 1
    if m.group(2):
        return float(x[i] * x[i])
    if m.group(3):
        return float(x[i] * x[int(m.group(3)) - 1])
    return float(x[i])


@dataclass(frozen=True)
class Run:
    x: tuple[float, ...]
    qcrit_fc: float
    nominal: bool            # non-critical parameters at nominal, not drawn


@dataclass(frozen=True)
class Surface:
    path: Path
    cell: str
    state: str
    when: str
    strike: str
    pin: str
    tau_rise_ps: float
    tau_fall_ps: float
    terms: tuple[str, ...]
    coef_fc: tuple[float, ...]
    runs: tuple[Run, ...]

    def predict_fc(self, x) -> float:
        return sum(c * term_value(t, x) for t, c in zip(self.terms, self.coef_fc))


def _finite(value, what: str, path: Path) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path}: {what} is not a finite number: {value!r}")
    return float(value)


def read_surface(path: Path) -> Surface:
    """A written surface SURFACES/CELL/STATE_STRIKE.json; anything garbled or missing fails naming the file."""
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise BenchError(f"{path}: unreadable surface: {err}") from err
    if not isinstance(data, dict):
        raise BenchError(f"{path}: a surface is a JSON object")
    missing = [k for k in SURFACE_KEYS if k not in data]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    for key in ("cell", "state", "when", "strike", "pin"):
        if not isinstance(data[key], str) or not data[key]:
            raise BenchError(f"{path}: {key} is not a name: {data[key]!r}")
    if data["strike"] not in ("n", "p"):
        raise BenchError(f"{path}: strike must be 'n' or 'p', got {data['strike']!r}")
    tau_rise = _finite(data["tau_rise_ps"], "tau_rise_ps", path)
    tau_fall = _finite(data["tau_fall_ps"], "tau_fall_ps", path)
    if not 0 < tau_rise < tau_fall:
        raise BenchError(f"{path}: needs 0 < tau_rise_ps < tau_fall_ps, got {tau_rise:g} and {tau_fall:g}")
    terms, coefs = data["terms"], data["coef_fc"]
    if not isinstance(terms, list) or not terms or not all(isinstance(t, str) for t in terms):
        raise BenchError(f"{path}: terms is not a list of term names")
    if not isinstance(coefs, list) or len(coefs) != len(terms):
        raise BenchError(f"{path}: coef_fc is not a list of {len(terms)} numbers, one per term")
    if len(set(terms)) != len(terms):
        raise BenchError(f"{path}: a term is given twice")
    for term in terms:
        try:
            term_value(term, np.zeros(N_INPUTS))
        except ValueError as err:
            raise BenchError(f"{path}: {err}") from err
    surface = Surface(path, data["cell"], data["state"], data["when"], data["strike"], data["pin"], tau_rise,
                      tau_fall, tuple(terms), tuple(_finite(c, "a coef_fc entry", path) for c in coefs),
                      read_runs(data["runs"], path))
    if path.parent.name != surface.cell or path.name != f"{surface.state}_{surface.strike}.json":
        raise BenchError(f"{path}: holds {surface.cell} {surface.state} {surface.strike}-strike, which would be "
                         f"written as {surface.cell}/{surface.state}_{surface.strike}.json")
    check_runs(surface)
    return surface


def read_runs(runs, path: Path) -> tuple[Run, ...]:
    """The design runs of the record, each with its point, Qcrit and non-critical parameters ('nominal' or a
    dict of drawn deviations); a failed, garbled or missing part fails naming the file."""
    if not isinstance(runs, list) or not runs:
        raise BenchError(f"{path}: runs is not a list of design runs")
    out = []
    for i, run in enumerate(runs):
        if not isinstance(run, dict):
            raise BenchError(f"{path}: run {i} is not an object")
        missing = [k for k in RUN_KEYS if k not in run]
        if missing:
            raise BenchError(f"{path}: run {i} has no {', '.join(missing)}")
        if run["failure"] is not None:
            raise BenchError(f"{path}: run {i} failed: {run['failure']}")
        x = run["x"]
        if not isinstance(x, list) or len(x) != N_INPUTS:
            raise BenchError(f"{path}: run {i} x is not a list of {N_INPUTS} numbers: {x!r}")
        x = tuple(_finite(v, f"run {i} x", path) for v in x)
        qcrit_fc = _finite(run["qcrit_fc"], f"run {i} qcrit_fc", path)
        noncritical = run["noncritical"]
        if isinstance(noncritical, dict) and noncritical:
            for name, value in noncritical.items():
                _finite(value, f"run {i} noncritical {name}", path)
        elif noncritical != "nominal":
            raise BenchError(f"{path}: run {i} noncritical is neither 'nominal' nor a dict of deviations: "
                             f"{noncritical!r}")
        out.append(Run(x, qcrit_fc, noncritical == "nominal"))
    return tuple(out)


def design_matrix(terms, points) -> np.ndarray:
    return np.array([[term_value(t, x) for t in terms] for x in points], dtype=float).reshape(len(points),
                                                                                              len(terms))


def runs_label(indices) -> str:
    return ("run " if len(indices) == 1 else "runs ") + " ".join(str(i) for i in indices)


def least_squares(surface: Surface, left_out=()) -> np.ndarray:
    """Coefficients of the surface's terms fitted to the record's runs but those LEFT_OUT (thesis Chapter 3);
    fewer runs than terms, or runs that cannot tell the terms apart, fail naming the file."""
    rows = [i for i in range(len(surface.runs)) if i not in left_out]
    where = f"{surface.path}: " + (f"without {runs_label(left_out)}, " if left_out else "")
    if len(rows) < len(surface.terms):
        raise BenchError(f"{where}{len(rows)} runs for {len(surface.terms)} terms")
    matrix = design_matrix(surface.terms, [surface.runs[r].x for r in rows])
    rank = np.linalg.matrix_rank(matrix)
    if rank < len(surface.terms):
        raise BenchError(f"{where}the runs have rank {rank} for {len(surface.terms)} terms")
    qcrit_fc = np.array([surface.runs[r].qcrit_fc for r in rows])
    return np.linalg.lstsq(matrix, qcrit_fc, rcond=None)[0]


def check_runs(surface: Surface) -> None:
    """The record's runs, fitted again, must give its coef_fc."""
    coef = least_squares(surface)
    written = np.array(surface.coef_fc)
    tolerance = COEF_REL * float(np.max(np.abs(written))) + COEF_FLOOR_FC
    off = np.abs(coef - written)
    worst = int(np.argmax(off))
    if off[worst] > tolerance:
        raise BenchError(f"{surface.path}: the record's runs do not give its coef_fc: {surface.terms[worst]} fits "
                         f"{coef[worst]:.9g} against {written[worst]:.9g} written")


def design_runs_at(surface: Surface, x) -> list[int]:
    """Indices of the record's runs at the point X with nominal non-critical parameters; a drawn run at X is
    not one of them."""
    x = np.asarray(x, dtype=float)
    return [i for i, run in enumerate(surface.runs)
            if run.nominal and float(np.max(np.abs(np.array(run.x) - x))) <= SAME_X]


def refit_fc(surface: Surface, left_out: list[int], x) -> float:
    """Qcrit at X of the record's runs refitted without the runs LEFT_OUT. At the point of one such run this is
    the run's own Qcrit less its leave-one-out error e_i/(1 - h_ii) (thesis Appendix B, B.10). Where two
    nominal runs share the point both are left out, because the other one would pin the refit to the fitted
    value again."""
    return float(design_matrix(surface.terms, [x])[0] @ least_squares(surface, left_out))


def written_surfaces(folder: Path) -> list[Path]:
    if not folder.is_dir():
        raise BenchError(f"no surfaces folder {folder}")
    return sorted(p for p in folder.glob("*/*.json") if not p.name.endswith(".rejected.json"))


def parse_names(text: str) -> list[tuple[str, str]]:
    """--names CELL:STRIKE,...; a garbled name fails."""
    names = []
    for item in (i.strip() for i in text.split(",")):
        if not item:
            continue
        m = re.fullmatch(r"(\w+):([np])", item)
        if not m:
            raise BenchError(f"--names: {item!r} is not CELL:n or CELL:p")
        names.append((m.group(1), m.group(2)))
    return names


def left_out(surfaces: list[Surface], names: list[tuple[str, str]]) -> list[str]:
    """Names CELL:STRIKE with no written surface of that cell and strike."""
    written = {(s.cell, s.strike) for s in surfaces}
    return [f"{cell}:{strike}" for cell, strike in names if (cell, strike) not in written]


def parse_when(when: str) -> dict[str, bool]:
    state: dict[str, bool] = {}
    for literal in when.split("&"):
        m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", literal)
        if not m or m.group(2) in state:
            raise ValueError(f"when \"{when}\" is not one static state (pins joined by &, ! for low)")
        state[m.group(2)] = not m.group(1)
    return state


# MODEL CARD AND NETLIST

@dataclass(frozen=True)
class Model:
    name: str
    kind: str                     # n or p
    nominal: dict[str, float]     # xl eot toxp phig, and tfin where the card gives it


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    tfin_m: float

    @property
    def path(self) -> str:
        return f"{self.name[0]}.xdut.{self.name}".lower()


def header_cards(header: Path) -> list[Path]:
    """Files the header includes; at least one, and each must exist."""
    cards = []
    for line in header.read_text().splitlines():
        m = re.match(r"^\s*\.inc(?:lude)?\s+(\S+)", line, re.I)
        if m:
            card = Path(m.group(1).strip("\"'"))
            cards.append(card if card.is_absolute() else header.parent / card)
    if not cards:
        raise BenchError(f"{header}: includes no model card")
    for card in cards:
        if not card.is_file():
            raise BenchError(f"{header}: includes a missing file {card}")
    return cards


def _spice_lines(text: str) -> list[str]:
    """Lines with + continuations joined and comment lines dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _params(text: str) -> dict[str, str]:
    return {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*([^\s=()]+)", text)}


def _value(text: str, what: str, where: Path) -> float:
    try:
        return float(text)
    except ValueError as err:
        raise BenchError(f"{where}: {what} = {text!r} is not a number") from err


def read_models(cards: list[Path], wanted: set[str]) -> dict[str, Model]:
    """The models WANTED from the cards: kind by `type` (else by name), nominal values of the altered
    parameters. A model missing, defined twice or lacking a parameter fails naming its card."""
    found: dict[str, tuple[Path, dict[str, str]]] = {}
    for card in cards:
        for line in _spice_lines(card.read_text(errors="replace")):
            parts = line.split(None, 3)
            if parts[0].lower() != ".model" or len(parts) < 3 or parts[1].lower() not in wanted:
                continue
            name = parts[1].lower()
            if name in found:
                raise BenchError(f"model {name} is defined twice ({found[name][0]}, {card})")
            found[name] = (card, _params(parts[3] if len(parts) > 3 else ""))
    models = {}
    for name in sorted(wanted):
        if name not in found:
            raise BenchError(f"model {name} is not in {', '.join(str(c) for c in cards)}")
        card, params = found[name]
        if "type" in params:
            kind = "n" if _value(params["type"], f"{name} type", card) > 0 else "p"
        elif name.startswith(("nmos", "nfet", "nch")):
            kind = "n"
        elif name.startswith(("pmos", "pfet", "pch")):
            kind = "p"
        else:
            raise BenchError(f"{card}: model {name} has no type and its name says neither n nor p")
        absent = [p for p in MODEL_PARAMS if p not in params]
        if absent:
            raise BenchError(f"{card}: model {name} gives no {', '.join(absent)}")
        nominal = {p: _value(params[p], f"{name} {p}", card) for p in MODEL_PARAMS + ("tfin",) if p in params}
        models[name] = Model(name, kind, nominal)
    return models


def subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Subcircuit name -> (ports, body lines)."""
    out: dict[str, tuple[list[str], list[str]]] = {}
    body = None
    for line in _spice_lines(text):
        parts = line.split()
        if parts[0].lower() == ".subckt" and len(parts) > 1:
            body = []
            out[parts[1]] = ([p for p in parts[2:] if "=" not in p], body)
        elif parts[0].lower() == ".ends":
            body = None
        elif body is not None:
            body.append(line)
    return out


def _positional(line: str) -> list[str]:
    parts = re.sub(r"\s*=\s*", "=", line).split()
    cut = next((i for i, p in enumerate(parts) if "=" in p or p.startswith("$")), len(parts))
    return parts[:cut]


def _has_devices(subs, name: str) -> bool:
    for line in subs[name][1]:
        head = line[0].lower()
        if head in "mn":
            return True
        if head == "x" and _positional(line)[-1] in subs and _has_devices(subs, _positional(line)[-1]):
            return True
    return False


def cell_devices(subs, cell: str, netlist: Path) -> list[tuple[str, str, float | None]]:
    """(device, model, instance tfin or None) of every transistor of CELL, which must lie in its own body."""
    devices = []
    for line in subs[cell][1]:
        head = line[0].lower()
        positional = _positional(line)
        if head in "mn":
            params = _params(re.sub(r"\$\S+", "", line))
            tfin = _value(params["tfin"], f"{positional[0]} tfin", netlist) if "tfin" in params else None
            devices.append((positional[0], positional[-1].lower(), tfin))
        elif head == "x" and positional[-1] in subs and _has_devices(subs, positional[-1]):
            raise BenchError(f"{netlist}: {cell} has transistors inside subcircuit {positional[-1]}; the bench "
                             f"alters only those of the cell's own body")
    if not devices:
        raise BenchError(f"{netlist}: {cell} has no transistor")
    return devices


# ONE SURFACE, PREPARED

@dataclass(frozen=True)
class Case:
    surface: Surface
    ports: tuple[str, ...]
    inputs: dict[str, bool]
    models: tuple[Model, ...]
    devices: tuple[Device, ...]
    header: Path
    netlist: Path
    vdd: float


def prepare(surface: Surface, subs, cards: list[Path], header: Path, netlist: Path, vdd: float) -> Case:
    path = surface.path
    if surface.cell not in subs:
        raise BenchError(f"{path}: cell {surface.cell} is not in $SIGNOFF_NETLIST {netlist}")
    ports = subs[surface.cell][0]
    if surface.pin not in ports:
        raise BenchError(f"{path}: pin {surface.pin} is not a port of {surface.cell} ({' '.join(ports)})")
    try:
        inputs = parse_when(surface.when)
    except ValueError as err:
        raise BenchError(f"{path}: {err}") from err
    wanted = [p for p in ports if p not in ("VDD", "VSS", surface.pin)]
    if sorted(inputs) != sorted(wanted):
        raise BenchError(f"{path}: when \"{surface.when}\" does not set exactly the inputs {', '.join(wanted)}")
    found = cell_devices(subs, surface.cell, netlist)
    models = read_models(cards, {model for _, model, _ in found})
    devices = []
    for name, model, tfin in found:
        if tfin is None:
            if "tfin" not in models[model].nominal:
                raise BenchError(f"{netlist}: {name} has no tfin and neither has model {model}")
            tfin = models[model].nominal["tfin"]
        devices.append(Device(name, model, tfin))
    return Case(surface, tuple(ports), {p: inputs[p] for p in wanted}, tuple(models.values()), tuple(devices),
                header, netlist, vdd)


@dataclass(frozen=True)
class Applied:
    vdd_v: float
    load_ff: float
    alter: tuple[str, ...]
    expect: dict[str, float]     # read-back name -> value set


def apply_point(case: Case, x) -> Applied:
    """Control lines that set the point X on the header's models and the cell's devices, and the value each
    read-back must give (supply and load too, which the deck sets directly)."""
    x = np.asarray(x, dtype=float)
    if x.shape != (N_INPUTS,) or not np.all(np.isfinite(x)):
        raise ValueError(f"a point has {N_INPUTS} finite inputs, got {x.tolist()}")
    alter, expect = [], {}
    for model in case.models:
        nominal = model.nominal
        sign = 1.0 if model.kind == "n" else -1.0
        values = {"xl": nominal["xl"] + DL_M * x[0], "eot": nominal["eot"] * (1 + TOX_REL * x[2]),
                  "toxp": nominal["toxp"] * (1 + TOX_REL * x[2]), "phig": nominal["phig"] + sign * DPHIG_V * x[3]}
        for param, value in values.items():
            alter.append(f"altermod {model.name} {param} = {value:.12g}")
            expect[f"@{model.name}[{param}]"] = float(value)
    for device in case.devices:
        value = device.tfin_m * (1 + TFIN_REL * x[1])
        # altermod refuses tfin (an instance parameter of the OSDI model), so each device is altered.
        alter.append(f"alter @{device.path}[tfin] = {value:.12g}")
        expect[f"@{device.path}[tfin]"] = float(value)
    vdd_v = case.vdd * (1 + VDD_REL * x[4])
    load_ff = LOAD_MID_FF + LOAD_HALF_FF * x[5]
    expect["@vvdd[dc]"] = float(vdd_v)
    expect["@cload[capacitance]"] = float(load_ff * 1e-15)
    return Applied(float(vdd_v), float(load_ff), tuple(alter), expect)


def readback_values(text: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2)) for m in map(_READBACK.match, text.splitlines()) if m}


def check_readback(values: dict[str, float], expect: dict[str, float], where: str) -> None:
    """Every value set must read back within READBACK_REL of itself."""
    for name, want in expect.items():
        if name not in values:
            raise BenchError(f"{where}: no read-back of {name}")
        if abs(values[name] - want) > READBACK_REL * abs(want):
            raise BenchError(f"{where}: {name} reads {values[name]:.9g}, set {want:.9g}")


def ratio(predicted_fc: float, simulated_fc: float) -> float:
    return abs(predicted_fc - simulated_fc) / max(BOUND_REL * simulated_fc, BOUND_FLOOR_FC)


# QCRIT SEARCH

def search_fc(flips, predicted_fc: float, estimate_fc: float, rel_tol: float = REL_TOL,
              max_halvings: int = MAX_HALVINGS) -> float:
    """Midpoint of the final bracket (lo does not flip, hi flips).

    Opened at PREDICTED_FC +-3 %, the half-width doubled up to MAX_WIDENINGS times on the side that fails, lo
    never below 0; a run that fails one side is kept as the other side's end. Past that, or with no positive
    prediction: lo = 0, hi = ESTIMATE_FC doubled up to MAX_DOUBLINGS times until it flips. Then bisection."""
    lo = hi = None
    if predicted_fc > 0:
        for widening in range(MAX_WIDENINGS + 1):
            half = OPEN_REL * 2 ** widening
            if hi is None:
                q = predicted_fc * (1 + half)
                if flips(q):
                    hi = q
                else:
                    lo = q
            if lo is None:
                q = max(0.0, predicted_fc * (1 - half))
                if q > 0 and flips(q):
                    hi = q
                else:
                    lo = q
            if lo is not None and hi is not None:
                break
    if lo is None or hi is None:
        lo, hi = 0.0, estimate_fc
        for doubling in range(MAX_DOUBLINGS + 1):
            if flips(hi):
                break
            if doubling == MAX_DOUBLINGS:
                raise BenchError(f"no flip up to {hi:.4g} fC ({MAX_DOUBLINGS} doublings of {estimate_fc:.4g} fC)")
            lo, hi = hi, 2.0 * hi
    for halving in range(max_halvings + 1):
        if hi - lo <= rel_tol * hi:
            return 0.5 * (lo + hi)
        if halving == max_halvings:
            break
        mid = 0.5 * (lo + hi)
        if flips(mid):
            hi = mid
        else:
            lo = mid
    raise BenchError(f"bisection did not close in {max_halvings} halvings: ({lo:.6g}, {hi:.6g}) fC")


def point_label(x) -> str:
    return "(" + " ".join(f"{v:+.4f}" for v in x) + ")"


class FalseSolution(BenchError):
    """A DC operating point that draws far more than leakage."""


class WrongRail(BenchError):
    """A struck node that sits where its strike cannot upset it."""


class PointRun:
    """The ngspice runs of one surface at one point, in the worker's own folder."""

    def __init__(self, case: Case, x, folder: Path, osdi: Path, cache: Path | None = None):
        self.case, self.x, self.folder, self.osdi, self.cache = case, np.asarray(x, dtype=float), folder, osdi, cache
        self.deck_header, self.deck_netlist = spice.local_includes(folder, case.header, case.netlist)
        self.applied = apply_point(case, self.x)
        self.transients = 0
        self.ic: str | None = None
        self.fallback: str | None = None
        self.where = f"{case.surface.path} at x = {point_label(self.x)}"

    def _values(self) -> dict[str, str]:
        s, a = self.case.surface, self.applied
        sources = "\n".join(f"V{p} {p} 0 {a.vdd_v:.12g}" if high else f"V{p} {p} 0 0"
                            for p, high in self.case.inputs.items())
        return dict(cell=s.cell, state=s.state, when=s.when, pin=s.pin, point=point_label(self.x),
                    header=self.deck_header, netlist=self.deck_netlist, vdd_v=f"{a.vdd_v:.12g}",
                    input_sources=sources, ports=" ".join(self.case.ports), load_f=f"{a.load_ff:.12g}f",
                    alter="\n".join(a.alter), readback="\n".join(f"print {name}" for name in a.expect))

    def operating_point(self) -> dict[str, float]:
        nodes = spice.operating_point(lambda optran: spice.render("bench_surface_level.sp", optran=optran,
                                                                  **self._values()), self.folder, self.osdi,
                                       self.cache)
        check_readback(nodes, self.applied.expect, f"{self.where}, DC run")
        supply_a = -nodes.get("vvdd#branch", float("nan"))
        if not abs(supply_a) <= LEAKAGE_MAX_A:
            raise FalseSolution(f"{self.where}: the operating point draws {supply_a:.3g} A from the supply")
        return nodes

    def settled(self) -> dict[str, float]:
        """Node voltages after a transient from the nominal point's operating point, scaled to this VDD."""
        nominal = PointRun(self.case, np.zeros(N_INPUTS), self.folder / "nominal", self.osdi,
                           self.cache).operating_point()
        scale = self.applied.vdd_v / self.case.vdd
        pin = self.case.surface.pin.lower()
        names = sorted(n for n in nominal if "#" not in n and (n.startswith("xdut.") or n == pin))
        ic = spice.ic_lines({n: nominal[n] * scale for n in names}, {"xdut.": "xdut.", pin: self.case.surface.pin})
        samples = (("early", SETTLE_EARLY_PS), ("stop", SETTLE_STOP_PS))
        measures = "\n".join(f"meas tran n{i}_{tag} find v({n}) at={t:g}p"
                              for i, n in enumerate(names) for tag, t in samples)
        deck = spice.render("bench_surface_settle.sp", ic=ic, measures=measures, stop_ps=f"{SETTLE_STOP_PS:g}",
                            run_stop_ps=f"{SETTLE_STOP_PS + 1:g}", **self._values())
        self.transients += 1
        text = spice.run_text(deck, self.folder, "settle", self.osdi, self.cache)
        values = spice.parse_output(text, [f"n{i}_{tag}" for i in range(len(names)) for tag, _ in samples]
                                    + ["supply_a"], f"{self.where}, settling")
        check_readback(readback_values(text), self.applied.expect, f"{self.where}, settling")
        if not abs(values["supply_a"]) <= LEAKAGE_MAX_A:
            raise BenchError(f"{self.where}: the settled state draws {abs(values['supply_a']):.3g} A from the supply")
        for i, n in enumerate(names):
            if abs(values[f"n{i}_stop"] - values[f"n{i}_early"]) > SETTLED_V:
                raise BenchError(f"{self.where}: {n} still moves after {SETTLE_STOP_PS:g} ps of settling")
        return {n: values[f"n{i}_stop"] for i, n in enumerate(names)}

    def level(self) -> dict[str, float]:
        """DC operating point of the state at the point, with the read-backs, or the settled nodes where it
        fails, draws far more than leakage or puts the struck node on the wrong rail; the struck node must be
        at the rail that its strike can upset."""
        try:
            nodes = self.operating_point()
            self.check_rail(nodes)
        except (spice.SpiceError, FalseSolution, WrongRail) as err:
            self.fallback = str(err)
            nodes = self.settled()
            self.check_rail(nodes)
        self.ic = spice.ic_lines(nodes, {"xdut.": "xdut.", self.case.surface.pin.lower(): self.case.surface.pin})
        return nodes

    def check_rail(self, nodes: dict[str, float]) -> None:
        s, vdd = self.case.surface, self.applied.vdd_v
        v = nodes.get(s.pin.lower())
        if v is None:
            raise BenchError(f"{self.where}: the operating point has no {s.pin}")
        rail = vdd if s.strike == "n" else 0.0
        if abs(v - rail) > LEVEL_FRAC * vdd:
            raise WrongRail(f"{self.where}: {s.pin} sits at {v:.4g} V, where a {s.strike}-strike cannot upset it")

    def flips(self, q_fc: float) -> bool:
        """Does Q_FC flip the node? The window is doubled while the node is neither flipped nor back at its rail."""
        if self.ic is None:
            self.level()
        s, vdd = self.case.surface, self.applied.vdd_v
        rail = vdd if s.strike == "n" else 0.0
        window = WINDOW_PS
        for attempt in range(MAX_WINDOW_DOUBLINGS + 1):
            tstop = SETTLE_PS + window
            deck = spice.render(
                "bench_surface_strike.sp", strike=s.strike, q_fc=f"{q_fc:.6g}", q_c=f"{q_fc * 1e-15:.9e}",
                tau_rise_s=spice.ps(s.tau_rise_ps), tau_fall_s=spice.ps(s.tau_fall_ps),
                n_strike=1 if s.strike == "n" else 0, t_strike_s=spice.ps(SETTLE_PS), tstop_s=spice.ps(tstop),
                run_stop_s=spice.ps(tstop + STEP_PER_TAU_RISE * s.tau_rise_ps),
                tstep_s=spice.ps(STEP_PER_TAU_RISE * s.tau_rise_ps), tmax_s=spice.ps(STEP_PER_TAU_RISE * s.tau_rise_ps),
                ic=self.ic, **self._values())
            self.transients += 1
            text = spice.run_text(deck, self.folder, "strike", self.osdi, self.cache)
            where = f"{self.where}, {q_fc:.6g} fC"
            v = spice.parse_output(text, ["vmin", "vmax", "vend"], where)
            check_readback(readback_values(text), self.applied.expect, where)
            if (v["vmin"] < vdd / 2) if s.strike == "n" else (v["vmax"] > vdd / 2):
                return True
            if abs(v["vend"] - rail) <= RECOVERED_FRAC * vdd:
                return False
            window *= 2
        raise BenchError(f"{self.where}, {q_fc:.6g} fC: the node is neither flipped nor back within "
                         f"{RECOVERED_FRAC:.0%} of VDD of its rail after {MAX_WINDOW_DOUBLINGS} window doublings")

    def qcrit_fc(self) -> float:
        self.level()
        estimate = (self.applied.load_ff + ESTIMATE_ADDED_FF) * self.applied.vdd_v / 2
        return search_fc(self.flips, self.case.surface.predict_fc(self.x), estimate)


# WORKERS

_WORKER: dict = {}


def _init_worker(folder: Path, osdi: Path, cache: Path | None, queue) -> None:
    """Each worker runs in its own folder."""
    _WORKER["folder"] = folder / f"w{queue.get()}"
    _WORKER["osdi"] = osdi
    _WORKER["cache"] = cache


def _point_job(job) -> dict:
    case, x, kind, refitted_without, predicted_fc = job
    out = {"surface": case.surface.path, "x": x, "kind": kind, "refitted_without": refitted_without,
           "predicted_fc": predicted_fc, "surface_fc": case.surface.predict_fc(x)}
    before = os.times()
    run = None
    try:
        run = PointRun(case, x, _WORKER["folder"], _WORKER["osdi"], _WORKER["cache"])
        out["simulated_fc"] = run.qcrit_fc()
        out["ratio"] = ratio(out["predicted_fc"], out["simulated_fc"])
    except (BenchError, spice.SpiceError) as err:
        out["error"] = str(err)
    after = os.times()
    out["transients"] = run.transients if run else 0
    out["settled"] = bool(run and run.fallback)
    out["ngspice_cpu_s"] = (after.children_user - before.children_user) + (after.children_system -
                                                                           before.children_system)
    return out


def run_points(jobs: list, folder: Path, osdi: Path, workers: int, cache: Path | None = None) -> list[dict]:
    """Results of the jobs (case, x, kind, runs refitted without, prediction judged against) in order; one
    worker runs in this process."""
    workers = max(1, min(workers, len(jobs)))
    queue = mp.Queue()
    for i in range(workers):
        queue.put(i)
    if workers == 1:
        _init_worker(folder, osdi, cache, queue)
        return [_point_job(job) for job in jobs]
    with mp.Pool(workers, initializer=_init_worker, initargs=(folder, osdi, cache, queue)) as pool:
        return pool.map(_point_job, jobs, chunksize=1)


def summarise(results: list[dict]) -> dict:
    """Worst ratio over the judged points, drawn and corners, over the corners alone, and over the corners
    judged against a refit and against the surface; their counts, transients and ngspice CPU; the failed
    points."""
    judged = [r for r in results if "error" not in r]
    corners = [r for r in judged if r["kind"] == "corner"]
    refitted = [r for r in corners if r["refitted_without"]]
    against_surface = [r for r in corners if not r["refitted_without"]]
    return {"worst_unseen_ratio": max((r["ratio"] for r in judged), default=None), "judged": len(judged),
            "worst_corner_ratio": max((r["ratio"] for r in corners), default=None), "corners_judged": len(corners),
            "worst_refitted_corner_ratio": max((r["ratio"] for r in refitted), default=None),
            "corners_refitted": len(refitted),
            "worst_surface_corner_ratio": max((r["ratio"] for r in against_surface), default=None),
            "corners_against_surface": len(against_surface),
            "failed": [r for r in results if "error" in r], "transients": sum(r["transients"] for r in results),
            "ngspice_cpu_s": sum(r["ngspice_cpu_s"] for r in results)}


def detail_line(result: dict, root: Path) -> str:
    name = result["surface"].relative_to(root) if result["surface"].is_relative_to(root) else result["surface"]
    head = f"{name} {result['kind']} x = {point_label(result['x'])}"
    if result["refitted_without"]:
        head += (f" against refit without {runs_label(result['refitted_without'])} predicted_fc "
                 f"{result['predicted_fc']:.5g} surface_fc {result['surface_fc']:.5g}")
    else:
        head += f" against surface predicted_fc {result['predicted_fc']:.5g}"
    tail = f"transients {result['transients']} ngspice_cpu_s {result['ngspice_cpu_s']:.2f}"
    if result.get("settled"):
        tail += " level settled"
    if "error" in result:
        return f"{head} FAILED {tail}: {result['error']}"
    return f"{head} simulated_fc {result['simulated_fc']:.5g} ratio {result['ratio']:.4g} {tail}"


def judge(surfaces_dir: Path, names: list[tuple[str, str]], seed: int, points: int, corner_set: str, header: Path,
          netlist: Path, folder: Path, vdd: float, log, workers: int = 1, cache: Path | None = None) -> dict:
    if not header.is_file() or not netlist.is_file():
        raise BenchError(f"missing $SIGNOFF_HEADER or $SIGNOFF_NETLIST ({header}, {netlist})")
    surfaces = [read_surface(p) for p in written_surfaces(surfaces_dir)]
    dropped = left_out(surfaces, names)
    for name in dropped:
        log(f"{name}: no written surface under {surfaces_dir}")
    subs = subckts(netlist.read_text())
    cards = header_cards(header)
    cases = [prepare(s, subs, cards, header, netlist, vdd) for s in surfaces]
    design = hypercube(points, seed)
    corners = cube_corners(corner_set)
    jobs = [(case, x, "drawn", (), case.surface.predict_fc(x)) for case in cases for x in design]
    for case in cases:
        for x in corners:
            matched = design_runs_at(case.surface, x)
            predicted_fc = refit_fc(case.surface, matched, x) if matched else case.surface.predict_fc(x)
            jobs.append((case, x, "corner", tuple(matched), predicted_fc))
    results = run_points(jobs, folder, kit.osdi_file(), workers, cache) if jobs else []
    for result in results:
        log(detail_line(result, surfaces_dir))
    res = summarise(results)
    res["left_out"] = len(dropped)
    log(f"{res['judged']} points judged, {res['transients']} transients, {res['ngspice_cpu_s']:.1f} s ngspice CPU"
        + (f", {res['ngspice_cpu_s'] / res['judged']:.2f} s per point" if res["judged"] else ""))
    if res["failed"]:
        first = res["failed"][0]
        raise BenchError(f"{len(res['failed'])} of {len(results)} points failed; first: {first['error']}")
    return res


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m nequa.confirm.surface", description=__doc__)
    p.add_argument("--surfaces", required=True, type=Path,
                   help="folder of the written surfaces, CELL/STATE_STRIKE.json")
    p.add_argument("--names", required=True, help="comma list of CELL:STRIKE that must have a written surface")
    p.add_argument("--seed", required=True, type=int, help="seed of the Latin hypercube")
    p.add_argument("--points", required=True, type=int, help="points judged on every written surface")
    p.add_argument("--corners", required=True, choices=CORNER_SETS,
                   help="corners judged beside them: all 64 of the input cube, or the 16 of its face x5 = x6 = -1; "
                        "one that is a nominal design run of the record is judged against the runs refitted "
                        "without it, the others against the surface")
    p.add_argument("-j", "--jobs", type=worker_count, default=max(1, (os.cpu_count() or 1) // 3),
                   help="worker processes, one ngspice thread each (default: a third of the cores)")
    p.add_argument("--cache", type=Path, help="ngspice result cache (keyed by the deck and its includes)")
    a = p.parse_args(argv)
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                          "SIGNOFF_DIR")}
    except KeyError as err:
        print(f"surface bench: {err} is not set; run it under signoff", file=sys.stderr)
        return 2
    folder = Path(env["SIGNOFF_DIR"])
    detail = folder / "surface_bench.txt"
    lines = ["# generated by python3 -m nequa.confirm.surface: one line per point judged"]
    res = None
    try:
        if env["SIGNOFF_CORNER"] != "tt":
            raise BenchError(f"the surfaces are fitted at tt and cannot be judged at {env['SIGNOFF_CORNER']}")
        res = judge(a.surfaces, parse_names(a.names), a.seed, a.points, a.corners, Path(env["SIGNOFF_HEADER"]),
                    Path(env["SIGNOFF_NETLIST"]), folder / "runs", float(env["SIGNOFF_VDD"]), lines.append, a.jobs,
                    a.cache.resolve() if a.cache else None)
    except (BenchError, spice.SpiceError, kit.KitError, ValueError) as err:
        lines.append(f"ERROR {err}")
        print(f"surface bench: {err}", file=sys.stderr)
    detail.write_text("\n".join(lines) + "\n")
    if res is None:
        return 1
    (folder / "transients.txt").write_text(f"{res['transients']}\n")
    if res["judged"]:
        print(f"worst_unseen_ratio = {res['worst_unseen_ratio']:.6g}")
    if res["corners_judged"]:
        print(f"worst_corner_ratio = {res['worst_corner_ratio']:.6g}")
    if res["corners_refitted"]:
        print(f"worst_refitted_corner_ratio = {res['worst_refitted_corner_ratio']:.6g}")
    if res["corners_against_surface"]:
        print(f"worst_surface_corner_ratio = {res['worst_surface_corner_ratio']:.6g}")
    print(f"corners_judged = {res['corners_judged']}")
    print(f"corners_refitted = {res['corners_refitted']}")
    print(f"corners_against_surface = {res['corners_against_surface']}")
    print(f"left_out = {res['left_out']}")
    print(f"judged = {res['judged']}")
    return 0 if res["judged"] > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
