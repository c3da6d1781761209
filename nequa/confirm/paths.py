"""Bench `paths` for `signoff run`: OpenSTA path delays of the mapped designs against ngspice of their
transistor netlists.

Runs once per corner under signoff, with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST (the
kit's own cells). For each design of --designs:

- The path cases that sta/cases/DESIGN.tcl declares are read by a small OpenSTA run of their own
  (sta/declare_cases.tcl), with no design read.
- OpenSTA (sta/time_design.tcl) times the Yosys netlist on the corner's Liberty with the input transition and
  output load given here, and prints its slew and capacitance checks, each case (the moving input and its held
  side inputs) and each path with both edges. A declared case, end or edge that the report lacks, a case or end
  that it holds beyond the declared ones, a violated limit or an unread line of the limit section fails.
- The transistor netlist of the same Yosys netlist is written with the kit's port order from SIGNOFF_NETLIST,
  `assign` aliases resolved and every node named with a letter prefix. The moving input gets a straight ramp of
  the same 10-90 % slew, which rises, is held, falls and is held; the side inputs are held; every output carries
  the same load.
- Each path delay is taken 50 % to 50 % (the Liberty's thresholds) in the window of its input edge, and its
  error is (OpenSTA - ngspice) / ngspice. A path net that does not switch, or switches the other way than
  OpenSTA has it, fails the bench.

Prints `worst_err_pct` (largest |error| over every path and edge of every design) and `judged`, and exits
non-zero when nothing was judged or any design failed. Each stage's delay and slew in both tools go to
paths_bench.txt and paths.json in SIGNOFF_DIR.
"""
from __future__ import annotations

import argparse
import glob
import json
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nequa import kit, nldm, qcrit, spice, sta
from nequa.cells import State, evaluate, kind_of
from nequa.kit import subckt_ports

STEP_PER_SLEW = 1.0 / 10.0
STEP_MIN_PS, STEP_MAX_PS = 0.5, 5.0
WINDOW_PS = 100.0              # first window: this, 2.5 ramps and 1.5 times the case's longest OpenSTA arrival
WINDOW_PER_ARRIVAL = 1.5
SETTLED_FRAC = 0.01          # a path net ends each window within 1 % of VDD of its rail
MAX_WINDOW_DOUBLINGS = 3
POWER_PORTS = {"VDD": "VDD", "VSS": "VSS"}


class BenchError(RuntimeError):
    """The bench cannot judge: a missing or unmapped input, or a failed or unsensitised run."""


# YOSYS NETLIST

_TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)"
                    r"|(.)", re.S)


def tokens(text: str) -> list[str]:
    out = []
    for m in _TOKEN.finditer(text):
        tok = m.group(1) or m.group(2) or m.group(3) or m.group(4)
        if tok:
            out.append(tok)
    return out


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str]      # pin -> net bit


@dataclass
class Module:
    name: str
    ports: list[str]
    directions: dict[str, str] = field(default_factory=dict)
    ranges: dict[str, tuple[int, int]] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)
    aliases: list[tuple[str, str]] = field(default_factory=list)

    def bits(self, name: str) -> list[str]:
        if name in self.ranges:
            msb, lsb = self.ranges[name]
            step = -1 if msb >= lsb else 1
            return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]
        return [name]

    def port_bits(self, direction: str) -> list[str]:
        return [b for p in self.ports if self.directions.get(p) == direction for b in self.bits(p)]


class _Parser:
    def __init__(self, toks: list[str], where: str):
        self.toks, self.pos, self.where = toks, 0, where

    def peek(self) -> str | None:
        return self.toks[self.pos] if self.pos < len(self.toks) else None

    def take(self, want: str | None = None) -> str:
        tok = self.peek()
        if tok is None:
            raise BenchError(f"{self.where}: the netlist ends early")
        if want is not None and tok != want:
            raise BenchError(f"{self.where}: expected {want!r}, found {tok!r}")
        self.pos += 1
        return tok

    def ident(self) -> str:
        tok = self.take()
        if not (tok.startswith("\\") or re.match(r"^[A-Za-z_][\w$]*$", tok)):
            raise BenchError(f"{self.where}: expected a name, found {tok!r}")
        return tok

    def number(self) -> int:
        tok = self.take()
        if not tok.isdigit():
            raise BenchError(f"{self.where}: expected a number, found {tok!r}")
        return int(tok)

    def expr(self, module: Module) -> list[str]:
        """Net bits of one connection: a name, a bit select, a constant or a concatenation."""
        tok = self.peek()
        if tok == "{":
            self.take()
            bits = self.expr(module)
            while self.peek() == ",":
                self.take()
                bits += self.expr(module)
            self.take("}")
            return bits
        if tok is not None and re.match(r"^\d+'[sS]?[bBoOdDhH]", tok):
            self.take()
            return [self._constant(tok)]
        name = self.ident()
        if self.peek() == "[":
            self.take()
            index = self.number()
            if self.peek() == ":":
                raise BenchError(f"{self.where}: part select of {name} is not read")
            self.take("]")
            return [f"{name}[{index}]"]
        return module.bits(name)

    def _constant(self, tok: str) -> str:
        m = re.match(r"^1'[bBhH]([01])$", tok)
        if not m:
            raise BenchError(f"{self.where}: constant {tok} is not one bit")
        return "VDD" if m.group(1) == "1" else "VSS"


def read_verilog(text: str, top: str, where: str) -> Module:
    """The mapped module TOP: ports, cell instances with named connections, and `assign` aliases. Anything
    else in it (an operator, a process, a generate block) is not a mapped netlist and raises."""
    p = _Parser(tokens(text), where)
    while p.peek() is not None:
        if p.take() != "module":
            continue
        name = p.ident()
        if name != top:
            while p.take() != "endmodule":
                pass
            continue
        return _module_body(p, name, where)
    raise BenchError(f"{where}: no module {top}")


def _module_body(p: _Parser, name: str, where: str) -> Module:
    module = Module(name, [])
    p.take("(")
    while p.peek() != ")":
        if p.peek() in ("input", "output", "inout", "wire"):
            raise BenchError(f"{where}: module {name} declares its ports in its header: not a mapped netlist")
        module.ports.append(p.ident())
        if p.peek() == ",":
            p.take()
    p.take(")")
    p.take(";")
    while True:
        tok = p.take()
        if tok == "endmodule":
            break
        if tok in ("input", "output", "inout", "wire"):
            rng = None
            if p.peek() == "[":
                p.take()
                msb = p.number()
                p.take(":")
                lsb = p.number()
                p.take("]")
                rng = (msb, lsb)
            names = [p.ident()]
            while p.peek() == ",":
                p.take()
                names.append(p.ident())
            p.take(";")
            for n in names:
                if rng:
                    module.ranges[n] = rng
                if tok != "wire":
                    module.directions[n] = tok
            continue
        if tok == "assign":
            try:
                lhs = p.expr(module)
                p.take("=")
                rhs = p.expr(module)
            except BenchError as err:
                raise BenchError(f"{where}: `assign` in module {name} is not a mapped netlist ({err})") from err
            if p.peek() != ";":
                raise BenchError(f"{where}: `assign` with {p.peek()!r} in module {name} is not a mapped netlist")
            p.take(";")
            if len(lhs) != len(rhs):
                raise BenchError(f"{where}: `assign` of {len(rhs)} bits to {len(lhs)} bits")
            module.aliases += list(zip(lhs, rhs))
            continue
        if re.match(r"^\\?[A-Za-z_][\w$]*$", tok) and not tok.startswith("\\$") and tok not in _KEYWORDS:
            cell = tok.lstrip("\\")
            inst = p.ident()
            p.take("(")
            pins = {}
            while p.peek() != ")":
                p.take(".")
                pin = p.ident()
                p.take("(")
                bits = p.expr(module)
                p.take(")")
                if len(bits) != 1:
                    raise BenchError(f"{where}: pin {pin} of {inst} takes {len(bits)} bits")
                pins[pin] = bits[0]
                if p.peek() == ",":
                    p.take()
            p.take(")")
            p.take(";")
            module.instances.append(Instance(cell, inst, pins))
            continue
        raise BenchError(f"{where}: {tok!r} in module {name}: not a mapped netlist of cells")
    if not module.instances:
        raise BenchError(f"{where}: module {name} has no cell instance: not a mapped netlist")
    return module


_KEYWORDS = {"always", "assign", "reg", "genvar", "generate", "endgenerate", "initial", "function", "task",
             "parameter", "localparam", "integer", "begin", "end", "if", "for", "case"}


# TRANSISTOR NETLIST

def node_name(net: str) -> str:
    if net in POWER_PORTS.values():
        return net
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\"))


def resolve(module: Module) -> dict[str, str]:
    """Every net bit -> the node it is joined to by `assign`; a port bit names the node where there is one."""
    parent: dict[str, str] = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    ports = set(module.port_bits("input") + module.port_bits("output") + module.port_bits("inout"))
    for a, b in module.aliases:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        # a power rail or a port names the joined node
        if rb in POWER_PORTS.values() or (rb in ports and ra not in POWER_PORTS.values()):
            ra, rb = rb, ra
        parent[rb] = ra
    nets = {b for i in module.instances for b in i.pins.values()} | ports | {b for pair in module.aliases
                                                                           for b in pair}
    nodes = {net: node_name(find(net)) for net in nets}
    owner: dict[str, str] = {}
    for net, node in nodes.items():
        root = find(net)
        if owner.setdefault(node, root) != root:
            raise BenchError(f"nets {owner[node]} and {root} would both be node {node}")
    return nodes


def instance_lines(module: Module, ports: dict[str, list[str]], netlist: Path) -> list[str]:
    """One X line a cell instance, its nodes in the kit's port order."""
    nodes = resolve(module)
    lines = []
    for inst in module.instances:
        if inst.cell not in ports:
            raise BenchError(f"cell {inst.cell} of instance {inst.name} is not in {netlist}")
        order = ports[inst.cell]
        signals = [p for p in order if p.upper() not in POWER_PORTS]
        unknown = sorted(set(inst.pins) - set(signals))
        if unknown:
            raise BenchError(f"instance {inst.name} ({inst.cell}) connects {', '.join(unknown)}, which "
                             f"{netlist} does not have")
        open_pins = [p for p in signals if p not in inst.pins]
        if open_pins:
            raise BenchError(f"instance {inst.name} ({inst.cell}) leaves {', '.join(open_pins)} unconnected")
        line = [f"X{node_name(inst.name)[2:]}"]
        line += [POWER_PORTS[p.upper()] if p.upper() in POWER_PORTS else nodes[inst.pins[p]] for p in order]
        lines.append(" ".join(line + [inst.cell]))
    return lines


# THRESHOLDS OF THE LIBERTY

def read_thresholds(lib: Path) -> nldm.Thresholds:
    """Delay and slew thresholds of the library header. Every net is measured at one delay threshold and one
    pair of slew thresholds, so the header must give the same for both edges and for inputs and outputs."""
    text = lib.read_text()
    names = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
             "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
    values = []
    for name in names:
        m = re.search(rf"^\s*{name}\s*:\s*([-+\d.eE]+)\s*;", text, re.M)
        if not m:
            raise BenchError(f"{lib}: no {name}")
        values.append(float(m.group(1)) / 100.0)
    derate = re.search(r"^\s*slew_derate_from_library\s*:\s*([-+\d.eE]+)\s*;", text, re.M)
    if derate and float(derate.group(1)) != 1.0:
        raise BenchError(f"{lib}: slew_derate_from_library {derate.group(1)}; the ramp is built for 1")
    th = nldm.Thresholds(*values)
    if not (0 < th.slew_lower_rise < th.slew_upper_rise < 1):
        raise BenchError(f"{lib}: slew thresholds are not 0 < lower < upper < 100")
    if len(set(values[:4])) > 1 or (values[4], values[5]) != (values[6], values[7]):
        raise BenchError(f"{lib}: thresholds differ by edge or between inputs and outputs; the bench measures "
                         "every net at one level")
    return th


# START POINT

def net_levels(module: Module, levels_in: dict[str, bool]) -> dict[str, bool]:
    """Logic level of every node from the input levels, through each cell's function."""
    nodes = resolve(module)
    level = {nodes[p]: v for p, v in levels_in.items()}
    level.update({"VDD": True, "VSS": False})
    todo = list(module.instances)
    while todo:
        left = []
        for inst in todo:
            kind = kind_of(inst.cell)
            ins = {p: level.get(nodes[inst.pins[p]]) for p in kind.inputs}
            if None in ins.values():
                left.append(inst)
                continue
            level[nodes[inst.pins[kind.output]]] = evaluate(kind.function, ins)
        if len(left) == len(todo):
            raise BenchError(f"instances {', '.join(i.name for i in left)} are in a loop or have an undriven input")
        todo = left
    return level


def start_ic(module: Module, ports: dict[str, list[str]], setting: Setting, levels_in: dict[str, bool],
             folder: Path, cache: Path | None) -> str:
    """`.ic` body of every node of every instance: each cell's own DC operating point in the state the input
    levels give it (one per cell and state), renamed onto the instance. The whole netlist's operating point
    then starts from its solution; found directly, it takes thousands of Newton iterations. The header and cells
    must already be copied into FOLDER."""
    nodes = resolve(module)
    level = net_levels(module, levels_in)
    held = {nodes[p] for p in levels_in}
    solved: dict[tuple[str, str], dict[str, float]] = {}
    lines = []
    for inst in module.instances:
        kind = kind_of(inst.cell)
        state = State("s" + "".join(str(int(level[nodes[inst.pins[p]]])) for p in kind.inputs),
                      tuple((p, int(level[nodes[inst.pins[p]]])) for p in kind.inputs))
        key = (inst.cell, state.name)
        if key not in solved:
            try:
                _, _, solved[key] = qcrit.level(inst.cell, ports[inst.cell], state, Path(setting.header.name),
                                                Path(setting.cells.name), folder, kit.osdi_file(), setting.vdd, cache,
                                                kind.output)
            except (spice.SpiceError, qcrit.SearchFailure) as err:
                raise BenchError(f"DC operating point of {inst.cell} {state.when}: {err}") from err
        renames = {"xdut.": f"x{node_name(inst.name)[2:].lower()}."}
        out_node = nodes[inst.pins[kind.output]]
        if out_node not in held:
            renames[kind.output.lower()] = out_node
        lines.append(spice.ic_lines(solved[key], renames))
    return "\n+ ".join(lines)


# ONE CASE IN NGSPICE

def timeline(slew_ps: float, window_ps: float, th: nldm.Thresholds) -> nldm.Timeline:
    step = min(STEP_MAX_PS, max(STEP_MIN_PS, slew_ps * STEP_PER_SLEW))
    return nldm.timeline(slew_ps, window_ps, th, step)


def measure_lines(nodes: list[str], t: nldm.Timeline, th: nldm.Thresholds) -> list[str]:
    """Per node: its level at the start and at each window's end, and its last 50 %, lower and upper slew
    threshold crossings within each window."""
    lines = []
    windows = ((1, t.t1, t.t3), (2, t.t3, t.t5))
    for k, node in enumerate(nodes):
        lines.append(f".meas tran v{k}_0 FIND v({node}) AT={spice.ps(t.t1)}")
        for w, start, end in windows:
            lines.append(f".meas tran v{k}_{w} FIND v({node}) AT={spice.ps(end)}")
            levels = {"mid": th.output_rise, "lo": th.slew_lower_rise, "hi": th.slew_upper_rise}
            for label, share in levels.items():
                lines.append(f".meas tran t{k}_{w}_{label} WHEN v({node})={{vdd*{share}}} CROSS=LAST "
                             f"FROM={spice.ps(start)} TO={spice.ps(end)}")
    return lines


@dataclass
class Crossing:
    edge: str          # rise or fall
    mid_ps: float      # 50 % crossing, from the start of the input edge's window
    slew_ps: float


def edges_of(levels: dict[str, float], nodes: list[str], vdd: float) -> dict[tuple[str, int], str | None]:
    """Edge of each node in each window from its levels: rise, fall, None when it sits at one rail (it does not
    switch), or "unsettled" when it ends away from both rails."""
    out = {}
    for k, node in enumerate(nodes):
        for w in (1, 2):
            before, after = levels[f"v{k}_{w - 1}"], levels[f"v{k}_{w}"]
            at_rail = min(abs(after), abs(after - vdd)) <= SETTLED_FRAC * vdd
            if not at_rail:
                out[(node, w)] = "unsettled"
            elif abs(after - before) <= SETTLED_FRAC * vdd:
                out[(node, w)] = None
            else:
                out[(node, w)] = "rise" if after > before else "fall"
    return out


def check_start(levels: dict[str, float], nodes: list[str], vdd: float, moving: str) -> None:
    """Every measured node is within SETTLED_FRAC of a rail when the ramp starts."""
    for k, node in enumerate(nodes):
        v = levels[f"v{k}_0"]
        if min(abs(v), abs(v - vdd)) > SETTLED_FRAC * vdd:
            raise BenchError(f"node {node} is at {v:.4g} V when {moving} starts to move: the start is not settled")


def crossings(values: dict[str, float], nodes: list[str], vdd: float, th: nldm.Thresholds,
              t: nldm.Timeline) -> dict[tuple[str, int], Crossing]:
    edges = edges_of(values, nodes, vdd)
    out = {}
    for k, node in enumerate(nodes):
        for w, start in ((1, t.t1), (2, t.t3)):
            edge = edges[(node, w)]
            if edge not in ("rise", "fall"):
                continue
            lo, hi = values[f"t{k}_{w}_lo"] * 1e12, values[f"t{k}_{w}_hi"] * 1e12
            slew = (hi - lo) if edge == "rise" else (lo - hi)
            out[(node, w)] = Crossing(edge, values[f"t{k}_{w}_mid"] * 1e12 - start, slew)
    return out


def path_delay_ps(start: Crossing, end: Crossing, start_edge: str, end_edge: str, where: str) -> float:
    """50 % to 50 % between two measured crossings whose edges must be the expected ones."""
    if start.edge != start_edge:
        raise BenchError(f"{where}: the input {start.edge}s where a {start_edge} is timed")
    if end.edge != end_edge:
        raise BenchError(f"{where}: ngspice has the output {end.edge} where OpenSTA times a {end_edge}")
    return end.mid_ps - start.mid_ps


@dataclass
class Setting:
    header: Path
    cells: Path
    vdd: float
    slew_ps: float
    load_ff: float
    thresholds: nldm.Thresholds


def check_inputs(module: Module, moving: str, side: dict[str, int]) -> None:
    """Every input of MODULE is the moving one or held by SIDE."""
    inputs = module.port_bits("input")
    for port in [moving, *side]:
        if port not in inputs:
            raise BenchError(f"{port} is not an input of {module.name}")
    held = [p for p in inputs if p != moving and p not in side]
    if held:
        raise BenchError(f"inputs {', '.join(held)} of {module.name} have no level in the case of {moving}")


def case_deck(module: Module, ports: dict[str, list[str]], setting: Setting, moving: str, side: dict[str, int],
              nodes: list[str], window_ps: float, ic: str, verilog_label: str) -> str:
    nets = resolve(module)
    t = timeline(setting.slew_ps, window_ps, setting.thresholds)
    sources = [f"VS{i} {nets[p]} 0 {'{vdd}' if v else '0'}" for i, (p, v) in enumerate(side.items())]
    loads = [f"CL{i} {nets[p]} 0 {setting.load_ff:g}f" for i, p in enumerate(module.port_bits("output"))]
    return spice.render(
        "path.sp", design=module.name, verilog=verilog_label, moving=moving, slew_ps=f"{setting.slew_ps:g}",
        load_ff=f"{setting.load_ff:g}", side=" ".join(f"{p}={v}" for p, v in side.items()) or "none",
        header=setting.header.name, cells=setting.cells.name, side_sources="\n".join(sources),
        moving_node=nets[moving], t1_s=spice.ps(t.t1), t2_s=spice.ps(t.t2), t3_s=spice.ps(t.t3),
        t4_s=spice.ps(t.t4), instances="\n".join(instance_lines(module, ports, setting.cells)),
        loads="\n".join(loads), ic=ic, tstep_s=spice.ps(t.step), stop_s=spice.ps(t.stop), tmax_s=spice.ps(t.step),
        measures="\n".join(measure_lines(nodes, t, setting.thresholds)))


def simulate_case(module: Module, ports: dict[str, list[str]], setting: Setting, moving: str,
                  side: dict[str, int], nets: list[str], first_window_ps: float, folder: Path,
                  cache: Path | None = None, verilog_label: str = "") -> tuple[dict, int, float]:
    """Crossings of NETS (net bits; the moving input first) in both windows: {(net, window): Crossing}. A net
    that stays at its rail fails at once; one that has not settled at a window's end doubles the windows, at
    most MAX_WINDOW_DOUBLINGS times. Returns the crossings, the transients run and the window."""
    check_inputs(module, moving, side)
    resolved = resolve(module)
    unknown = [n for n in nets if n not in resolved]
    if unknown:
        raise BenchError(f"nets {', '.join(unknown)} are not in {module.name}")
    nodes = list(dict.fromkeys(resolved[n] for n in nets))
    folder.mkdir(parents=True, exist_ok=True)
    # the includes by their own names in the run folder, so that the deck text is the same in any checkout
    for src in (setting.header, setting.cells):
        shutil.copyfile(src, folder / src.name)
    ic = start_ic(module, ports, setting, {moving: False, **{p: bool(v) for p, v in side.items()}}, folder, cache)
    window = first_window_ps
    runs = 0
    seen = ""
    for _ in range(MAX_WINDOW_DOUBLINGS + 1):
        deck = case_deck(module, ports, setting, moving, side, nodes, window, ic, verilog_label)
        runs += 1
        text = spice.run_text(deck, folder, "path", kit.osdi_file(), cache)
        levels = spice.printed_values(text)
        wanted = [f"v{k}_{w}" for k in range(len(nodes)) for w in (0, 1, 2)]
        missing = [w for w in wanted if w not in levels]
        if missing:
            spice.parse_output(text, wanted, f"{folder}/path.sp")   # raises with ngspice's own words
        check_start(levels, nodes, setting.vdd, moving)
        edges = edges_of(levels, nodes, setting.vdd)
        still = [(n, w) for (n, w), e in edges.items() if e is None]
        if still:
            node, w = still[0]
            net = next(k for k in nets if resolved[k] == node)
            raise BenchError(f"{net} does not switch when {moving} {'rises' if w == 1 else 'falls'} "
                             f"({' '.join(f'{p}={v}' for p, v in side.items())}): the case does not sensitise it")
        if all(e in ("rise", "fall") for e in edges.values()):
            names = wanted + [f"t{k}_{w}_{label}" for k in range(len(nodes)) for w in (1, 2)
                              for label in ("mid", "lo", "hi")]
            values = spice.parse_output(text, names, f"{folder}/path.sp")
            t = timeline(setting.slew_ps, window, setting.thresholds)
            by_node = crossings(values, nodes, setting.vdd, setting.thresholds, t)
            return {(n, w): by_node[(resolved[n], w)] for n in nets for w in (1, 2)}, runs, window
        seen = ", ".join(f"{n} in window {w}" for (n, w), e in edges.items() if e == "unsettled")
        window *= 2
    raise BenchError(f"{moving}: no settled path nets within {window / 2:g} ps windows in {runs} runs ({seen})")


# JUDGING

def stage_net(module: Module, pin: str) -> str:
    """Net bit of an OpenSTA point: a port, or an instance pin (_25_/Y)."""
    if "/" not in pin:
        return pin
    inst_name, pin_name = pin.rsplit("/", 1)
    for inst in module.instances:
        if inst.name.lstrip("\\").rstrip() == inst_name and pin_name in inst.pins:
            return inst.pins[pin_name]
    raise BenchError(f"OpenSTA point {pin} is not an instance pin of {module.name}")


def error_pct(sta_ps: float, spice_ps: float) -> float:
    if not spice_ps > 0:
        raise BenchError(f"ngspice path delay {spice_ps:.4g} ps is not positive")
    return (sta_ps - spice_ps) / spice_ps * 100.0


def worst(errors: list[float]) -> float:
    """Largest magnitude of the errors."""
    if not errors:
        raise BenchError("no path judged")
    return max(abs(e) for e in errors)


def judge_case(module: Module, ports, setting: Setting, case: sta.Case, folder: Path, cache: Path | None,
               verilog_label: str = "") -> tuple[list[dict], int]:
    nets = [case.moving]
    for path in case.paths:
        nets += [stage_net(module, point.pin) for point in path.stages()] + [path.end]
    nets = list(dict.fromkeys(nets))
    first = WINDOW_PS + 2.5 * setting.slew_ps + WINDOW_PER_ARRIVAL * max(p.arrival_ps for p in case.paths)
    cross, runs, _ = simulate_case(module, ports, setting, case.moving, case.side, nets, first, folder, cache,
                                   verilog_label)
    results = []
    for path in case.paths:
        w = 1 if path.edge == "rise" else 2
        where = f"{path.start} -> {path.end} ({path.edge})"
        start = cross[(case.moving, w)]
        end = cross[(stage_net(module, path.end), w)]
        spice_ps = path_delay_ps(start, end, path.edge, path.end_edge, where)
        stages = []
        for point in path.stages():
            c = cross[(stage_net(module, point.pin), w)]
            if c.edge != point.edge:
                raise BenchError(f"{where}: ngspice has {point.pin} {c.edge} where OpenSTA times a {point.edge}")
            stages.append({"pin": point.pin, "cell": point.cell, "edge": point.edge,
                           "sta_arrival_ps": point.arrival_ps, "sta_slew_ps": point.slew_ps,
                           "spice_arrival_ps": c.mid_ps - start.mid_ps, "spice_slew_ps": c.slew_ps})
        results.append({"start": path.start, "end": path.end, "edge": path.edge, "end_edge": path.end_edge,
                        "sta_ps": path.arrival_ps, "spice_ps": spice_ps,
                        "err_pct": error_pct(path.arrival_ps, spice_ps), "stages": stages})
    return results, runs


def liberty_files(pattern: str, corner: str) -> list[str]:
    files = sorted(glob.glob(pattern.replace("{corner}", corner)))
    if not files:
        raise BenchError(f"no Liberty matches {pattern.replace('{corner}', corner)}")
    return files


def judge(design: sta.Design, libs: list[str], verilog: Path, setting: Setting, folder: Path, cache: Path | None,
          script: Path, log) -> dict:
    if not verilog.is_file():
        raise BenchError(f"missing netlist {verilog} (nequa map first)")
    for path in (setting.header, setting.cells):
        if not path.is_file():
            raise BenchError(f"missing $SIGNOFF_HEADER or $SIGNOFF_NETLIST ({path})")
    module = read_verilog(verilog.read_text(), design.name, str(verilog))
    ports = subckt_ports(setting.cells.read_text())
    instance_lines(module, ports, setting.cells)      # a cell absent from the kit netlist fails here
    try:
        declared = sta.declared_cases(design.cases, folder / "declared.log")
        text = sta.run(libs, verilog, design.name, design.cases, setting.slew_ps, setting.load_ff,
                       folder / "sta.log", script)
        cases, limits = sta.read_report(text, declared, str(folder / "sta.log"))
    except sta.StaError as err:
        raise BenchError(str(err)) from err
    results, runs = [], 0
    for i, case in enumerate(cases):
        res, n = judge_case(module, ports, setting, case, folder / f"case{i}", cache, verilog.name)
        results += [{"design": design.name, **r} for r in res]
        runs += n
    for r in results:
        log(f"{r['start']} -> {r['end']} ({r['edge']}, output {r['end_edge']}): OpenSTA {r['sta_ps']:.2f} ps, "
            f"ngspice {r['spice_ps']:.2f} ps, error {r['err_pct']:+.2f} %")
        for s in r["stages"]:
            log(f"  {s['pin']:<12} {s['edge']:<4} OpenSTA {s['sta_arrival_ps']:8.2f} ps slew {s['sta_slew_ps']:6.2f}"
                f"   ngspice {s['spice_arrival_ps']:8.2f} ps slew {s['spice_slew_ps']:6.2f}")
    return {"paths": results, "worst_err_pct": worst([r["err_pct"] for r in results]), "judged": len(results),
            "transients": runs, "cases": len(declared), "limits": limits}


def judge_designs(designs: list[sta.Design], libs: list[str], netlist: str, setting: Setting, folder: Path,
                  cache: Path | None, script: Path, log) -> dict:
    """Every design in turn; one that fails is logged and the others are still judged, then the first failure
    raises."""
    results, failed = {}, []
    for design in designs:
        log(f"# {design.name}")
        try:
            results[design.name] = judge(design, libs, Path(netlist.replace("{design}", design.name)), setting,
                                         folder / design.name, cache, script, log)
        except (BenchError, spice.SpiceError, kit.KitError) as err:
            log(f"ERROR {design.name}: {err}")
            failed.append(f"{design.name}: {err}")
    if failed:
        raise BenchError(failed[0] + (f" (and {len(failed) - 1} more designs failed)" if len(failed) > 1 else ""))
    paths = [p for res in results.values() for p in res["paths"]]
    return {"designs": {name: {k: v for k, v in res.items() if k != "paths"} for name, res in results.items()},
            "paths": paths, "worst_err_pct": worst([p["err_pct"] for p in paths]), "judged": len(paths),
            "transients": sum(res["transients"] for res in results.values())}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m nequa.confirm.paths", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--lib", required=True, help="Liberty glob; {corner} is replaced by $SIGNOFF_CORNER")
    p.add_argument("--netlist", required=True,
                   help="the Yosys netlist; {corner} as in --lib, {design} by each design's name")
    p.add_argument("--designs", required=True, help=f"comma list of designs (of {', '.join(sta.DESIGNS)})")
    p.add_argument("--slew-ps", type=float, default=sta.INPUT_SLEW_PS,
                   help=f"10-90 %% transition of every input (default {sta.INPUT_SLEW_PS:g})")
    p.add_argument("--load-ff", type=float, default=sta.OUTPUT_LOAD_FF,
                   help=f"load on every output (default {sta.OUTPUT_LOAD_FF:g})")
    p.add_argument("--script", type=Path, default=sta.SCRIPT)
    p.add_argument("--cache", type=Path, help="ngspice result cache (keyed by the deck and its includes)")
    a = p.parse_args(argv)
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                          "SIGNOFF_DIR")}
    except KeyError as err:
        print(f"paths bench: {err} is not set; run it under signoff", file=sys.stderr)
        return 2
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    lines = ["# generated by python3 -m nequa.confirm.paths: each design's paths, then each stage's 50 % arrival "
             "and slew"]
    res = None
    try:
        designs = sta.design_list(a.designs)
        if "{design}" not in a.netlist and len(designs) > 1:
            raise BenchError(f"--netlist {a.netlist} has no {{design}} for {len(designs)} designs")
        libs = liberty_files(a.lib, corner)
        setting = Setting(Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), float(env["SIGNOFF_VDD"]),
                          a.slew_ps, a.load_ff, read_thresholds(Path(libs[0])))
        res = judge_designs(designs, libs, a.netlist.replace("{corner}", corner), setting, folder / "runs",
                            a.cache, a.script, lines.append)
    except (BenchError, sta.StaError, spice.SpiceError, kit.KitError, OSError, ValueError) as err:
        lines.append(f"ERROR {err}")
        print(f"paths bench: {err}", file=sys.stderr)
    (folder / "paths_bench.txt").write_text("\n".join(lines) + "\n")
    if res is None:
        return 1
    (folder / "paths.json").write_text(json.dumps({"corner": corner, "slew_ps": a.slew_ps, "load_ff": a.load_ff,
                                                   **res}, indent=1) + "\n")
    (folder / "transients.txt").write_text(f"{res['transients']}\n")
    print(f"worst_err_pct = {res['worst_err_pct']:.6g}")
    print(f"judged = {res['judged']}")
    return 0 if res["judged"] > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
