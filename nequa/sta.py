"""The designs that NEQUA maps and times, their Yosys mapping (synth/map_design.tcl), and OpenSTA on them
(sta/time_design.tcl): declared path cases, path delays and per-point slews, slew and capacitance limits, and
the SDF round trip."""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from nequa import liberty

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sta" / "time_design.tcl"
DECLARE_SCRIPT = ROOT / "sta" / "declare_cases.tcl"
LINK_SCRIPT = ROOT / "sta" / "link_design.tcl"
MAP_SCRIPT = ROOT / "synth" / "map_design.tcl"
SDF_TOLERANCE_PS = 0.1
INPUT_SLEW_PS = 20.0      # every input of a design, in OpenSTA and in the paths bench
OUTPUT_LOAD_FF = 1.44     # every output


@dataclass(frozen=True)
class Design:
    name: str                    # top module, tests/cases/NAME.v, path cases sta/cases/NAME.tcl
    fanout: int | None = None    # ABC's buffer -N, only where the Liberty holds a buffer cell

    @property
    def rtl(self) -> Path:
        return ROOT / "tests" / "cases" / f"{self.name}.v"

    @property
    def cases(self) -> Path:
        return ROOT / "sta" / "cases" / f"{self.name}.tcl"


DESIGNS = {d.name: d for d in (Design("adder8"), Design("mux8"), Design("gatesel8", fanout=4))}


class StaError(RuntimeError):
    """Yosys or OpenSTA did not run cleanly, or a report cannot be read or fails its checks."""


@dataclass(frozen=True)
class Point:
    pin: str          # instance pin (_25_/Y) or port (a[0])
    cell: str         # cell name, or "in" / "out" for a port
    edge: str         # rise or fall
    slew_ps: float
    arrival_ps: float


@dataclass
class TimedPath:
    start: str
    end: str
    edge: str         # of the start
    arrival_ps: float
    points: list[Point] = field(default_factory=list)

    @property
    def end_edge(self) -> str:
        return self.points[-1].edge

    def stages(self) -> list[Point]:
        """The start port and every cell output on the way, in order."""
        out = [self.points[0]]
        for before, point in zip(self.points, self.points[1:]):
            if "/" in before.pin and before.pin.split("/")[0] == point.pin.split("/")[0]:
                out.append(point)
        return out


@dataclass
class Case:
    moving: str
    ends: list[str]
    side: dict[str, int]
    paths: list[TimedPath] = field(default_factory=list)


# REPORT

_PATH = re.compile(r"^nequa_path (\S+) (\S+) (rise|fall) (-?\d+\.\d+)$")
_POINT = re.compile(r"^\s*(?:-?\d+\.\d+\s+)?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_EXTERNAL = re.compile(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+[\^v]\s+input external delay\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def case_line(line: str, tag: str, where: str) -> Case | None:
    """A case line "TAG FROM TO... : PORT=VALUE ...", or None for a line of another kind."""
    if not line.startswith(tag + " "):
        return None
    head, colon, tail = line[len(tag) + 1:].partition(" : ")
    if not colon and head.endswith(" :"):
        head = head[:-2]
    elif not colon:
        raise StaError(f"{where}: garbled case line {line!r}")
    names = head.split()
    if len(names) < 2:
        raise StaError(f"{where}: a case without a moving input and an end: {line!r}")
    side = {}
    for item in tail.split():
        port, _, value = item.partition("=")
        if value not in ("0", "1"):
            raise StaError(f"{where}: garbled case value {item!r}")
        if port in side or port in names:
            raise StaError(f"{where}: {port} is named twice in {line!r}")
        side[port] = int(value)
    return Case(names[0], names[1:], side)


def parse_report(text: str, where: str) -> list[Case]:
    """The cases and paths that time_design.tcl printed; a path with no point, an unread line inside a path
    report or a last point off the printed arrival raises."""
    cases: list[Case] = []
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        case = case_line(line, "nequa_case", where)
        if case:
            cases.append(case)
            i += 1
            continue
        m = _PATH.match(line)
        if not m:
            i += 1
            continue
        if not cases:
            raise StaError(f"{where}: a path before any case")
        path = TimedPath(m.group(1), m.group(2), m.group(3), float(m.group(4)))
        i += 1
        started = False
        while True:
            if i >= len(lines):
                raise StaError(f"{where}: the report of {path.start} -> {path.end} ({path.edge}) ends early")
            line = lines[i]
            i += 1
            if line.startswith("-----"):
                if started:
                    raise StaError(f"{where}: no data arrival time in {path.start} -> {path.end}")
                started = True
                continue
            if not started:
                continue
            a = _ARRIVAL.match(line)
            if a:
                break
            p = _POINT.match(line)
            if p:
                slew, _, arrival, edge, pin, cell = p.groups()
                path.points.append(Point(pin, cell, "rise" if edge == "^" else "fall", float(slew),
                                         float(arrival)))
                continue
            if _EXTERNAL.match(line):
                continue
            raise StaError(f"{where}: unread line in {path.start} -> {path.end}: {line.strip()!r}")
        if not path.points or path.points[0].pin != path.start or path.points[-1].pin != path.end:
            raise StaError(f"{where}: the report of {path.start} -> {path.end} does not run between them")
        if path.points[0].edge != path.edge:
            raise StaError(f"{where}: {path.start} -> {path.end} is reported from a {path.points[0].edge}")
        if abs(path.points[-1].arrival_ps - path.arrival_ps) > 1e-3:
            raise StaError(f"{where}: {path.start} -> {path.end} ends at {path.points[-1].arrival_ps} ps, "
                           f"not {path.arrival_ps} ps")
        if path.start != cases[-1].moving or path.end not in cases[-1].ends:
            raise StaError(f"{where}: {path.start} -> {path.end} is reported under the case of "
                           f"{cases[-1].moving} -> {' '.join(cases[-1].ends)}")
        cases[-1].paths.append(path)
    if not cases or not any(c.paths for c in cases):
        raise StaError(f"{where}: no path reported")
    for case in cases:
        for end in case.ends:
            edges = sorted(p.edge for p in case.paths if p.end == end)
            if edges != ["fall", "rise"]:
                raise StaError(f"{where}: {case.moving} -> {end} is not reported for both edges")
    return cases


# DECLARED CASES

def _case_key(case: Case) -> tuple:
    return case.moving, tuple(sorted(case.side.items()))


def _side_text(case: Case) -> str:
    return " ".join(f"{p}={v}" for p, v in case.side.items()) or "no side input"


def parse_declared(text: str, where: str) -> list[Case]:
    """The cases that declare_cases.tcl printed; any other line, a case declared twice or none raises."""
    declared = []
    for line in text.splitlines():
        if not line.strip():
            continue
        case = case_line(line, "nequa_declared", where)
        if case is None:
            raise StaError(f"{where}: unread line {line.strip()!r}")
        if any(_case_key(case) == _case_key(d) for d in declared):
            raise StaError(f"{where}: the case of {case.moving} ({_side_text(case)}) is declared twice")
        if len(set(case.ends)) != len(case.ends):
            raise StaError(f"{where}: an end of {case.moving} is declared twice")
        declared.append(case)
    if not declared:
        raise StaError(f"{where}: no case declared")
    return declared


def check_declared(declared: list[Case], cases: list[Case], where: str) -> None:
    """Every declared case, end and edge is in the report, and the report holds nothing else."""
    reported = {}
    for case in cases:
        if _case_key(case) in reported:
            raise StaError(f"{where}: the case of {case.moving} ({_side_text(case)}) is reported twice")
        reported[_case_key(case)] = case
    for want in declared:
        case = reported.pop(_case_key(want), None)
        if case is None:
            raise StaError(f"{where}: the declared case of {want.moving} ({_side_text(want)}) is not reported")
        for end in want.ends:
            for edge in ("rise", "fall"):
                if not any(p.end == end and p.edge == edge for p in case.paths):
                    raise StaError(f"{where}: declared path {want.moving} -> {end} ({edge}) is not reported")
        extra = sorted({p.end for p in case.paths} - set(want.ends))
        if extra:
            raise StaError(f"{where}: {want.moving} -> {', '.join(extra)} is reported but not declared")
    if reported:
        case = next(iter(reported.values()))
        raise StaError(f"{where}: the case of {case.moving} ({_side_text(case)}) is reported but not declared")


# LIMITS

_LIMIT_CHECKS = {"max slew": "Slew", "max capacitance": "Cap"}
_LIMIT_HEAD = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")
_LIMIT_ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)$")
_LIMIT_MARKS = ["nequa_limits violators", "nequa_limits worst", "nequa_limits end"]


def check_limits(text: str, where: str) -> dict[str, float]:
    """The limit section of time_design.tcl: no row in its violator list, no violated worst slack, and no
    line left unread. Returns the worst slack of each check that the Liberty gives a limit for."""
    lines = text.splitlines()
    marks = [i for i, line in enumerate(lines) if line.startswith("nequa_limits")]
    if [lines[i].strip() for i in marks] != _LIMIT_MARKS:
        raise StaError(f"{where}: no limit section ({', '.join(_LIMIT_MARKS)})")
    worst: dict[str, float] = {}
    for part, first, last in (("violators", marks[0], marks[1]), ("worst", marks[1], marks[2])):
        check = None
        for line in lines[first + 1:last]:
            stripped = line.strip()
            if not stripped or stripped.startswith("-----"):
                continue
            if stripped in _LIMIT_CHECKS:
                check = stripped
                continue
            head = _LIMIT_HEAD.match(stripped)
            if head and check and head.group(1) == _LIMIT_CHECKS[check]:
                continue
            row = _LIMIT_ROW.match(stripped)
            if not row or check is None:
                raise StaError(f"{where}: unread line in the limit section: {stripped!r}")
            pin, limit, value, slack, verdict = row.groups()
            if part == "violators" or verdict == "VIOLATED" or float(slack) < 0:
                raise StaError(f"{where}: {check} violated at {pin}: {value} against a limit of {limit} "
                               f"(slack {slack})")
            if check in worst:
                raise StaError(f"{where}: two worst rows of {check}")
            worst[check] = float(slack)
    return worst


def read_report(text: str, declared: list[Case], where: str) -> tuple[list[Case], dict[str, float]]:
    """The paths of a time_design.tcl report, checked against the declared cases and the limits."""
    cases = parse_report(text, where)
    check_declared(declared, cases, where)
    return cases, check_limits(text, where)


# RUNS

def _warnings(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if re.match(r"^\s*(warning|error)", line, re.I)]


def _opensta(script: Path, env: dict, log: Path, what: str) -> str:
    """SCRIPT in a fresh OpenSTA; a non-zero exit or any warning or error line raises."""
    try:
        proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              env=dict(os.environ, **env), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as err:
        raise StaError("sta (OpenSTA) is not on PATH") from err
    text = proc.stdout + proc.stderr
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    bad = _warnings(text)
    if proc.returncode != 0 or bad:
        said = bad[0] if bad else " | ".join(text.strip().splitlines()[-3:])
        raise StaError(f"OpenSTA on {what} exited {proc.returncode} (log {log}): {said}")
    return text


def _must_exist(paths) -> None:
    for path in paths:
        if not Path(path).is_file():
            raise StaError(f"missing file {path}")


def run(libs: list[str], verilog: Path, top: str, cases: Path, slew_ps: float, load_ff: float, log: Path,
        script: Path = SCRIPT, sdf_out: Path | None = None, sdf_in: Path | None = None) -> str:
    """time_design.tcl on one design in a fresh OpenSTA."""
    if not libs:
        raise StaError("no Liberty given")
    _must_exist([*libs, verilog, cases, script] + ([sdf_in] if sdf_in else []))
    # a Liberty without its limits would pass report_check_types with nothing to report
    for lib in libs:
        try:
            liberty.read_limits(Path(lib))
        except liberty.LibertyError as err:
            raise StaError(f"no limits to check: {err}") from err
    env = {"NEQUA_LIB": " ".join(str(x) for x in libs), "NEQUA_NETLIST": str(verilog), "NEQUA_TOP": top,
           "NEQUA_CASES": str(cases), "NEQUA_SLEW_PS": f"{slew_ps:g}", "NEQUA_LOAD_FF": f"{load_ff:g}",
           "NEQUA_SDF_OUT": str(sdf_out) if sdf_out else "", "NEQUA_SDF_IN": str(sdf_in) if sdf_in else ""}
    text = _opensta(script, env, log, str(verilog))
    if sdf_out and not Path(sdf_out).is_file():
        raise StaError(f"OpenSTA wrote no SDF {sdf_out}")
    return text


def declared_cases(cases: Path, log: Path, script: Path = DECLARE_SCRIPT) -> list[Case]:
    """The cases that a case file declares, from its own OpenSTA run with no design read."""
    _must_exist([cases, script])
    return parse_declared(_opensta(script, {"NEQUA_CASES": str(cases)}, log, str(cases)), str(log))


def arrivals(cases: list[Case]) -> dict[tuple[str, str, str], float]:
    return {(p.start, p.end, p.edge): p.arrival_ps for c in cases for p in c.paths}


def sdf_round_trip(first: list[Case], second: list[Case], tolerance_ps: float = SDF_TOLERANCE_PS) -> float:
    """Largest difference between the path delays before and after read_sdf; a path missing on either side or
    a difference over TOLERANCE_PS raises."""
    a, b = arrivals(first), arrivals(second)
    if set(a) != set(b):
        raise StaError(f"the SDF run reports other paths: {sorted(set(a) ^ set(b))}")
    worst = max(abs(a[k] - b[k]) for k in a)
    if worst > tolerance_ps:
        key = max(a, key=lambda k: abs(a[k] - b[k]))
        raise StaError(f"path {key[0]} -> {key[1]} ({key[2]}) is {a[key]:.4f} ps and {b[key]:.4f} ps after "
                       f"read_sdf, {worst:.4f} ps apart (at most {tolerance_ps} ps)")
    return worst


def time_design(design: Design, libs: list[str], verilog: Path, folder: Path, slew_ps: float = INPUT_SLEW_PS,
                load_ff: float = OUTPUT_LOAD_FF, script: Path = SCRIPT) -> dict:
    """Time one design, write its SDF, read that back in a fresh OpenSTA and compare the paths."""
    name = design.name
    declared = declared_cases(design.cases, folder / f"{name}_declared.txt")
    sdf = folder / f"{name}.sdf"
    logs = folder / f"{name}_paths.txt", folder / f"{name}_sdf.txt"
    first, limits = read_report(run(libs, verilog, name, design.cases, slew_ps, load_ff, logs[0], script,
                                    sdf_out=sdf), declared, str(logs[0]))
    second, _ = read_report(run(libs, verilog, name, design.cases, slew_ps, load_ff, logs[1], script, sdf_in=sdf),
                            declared, str(logs[1]))
    return {"design": name, "sdf": str(sdf), "cases": len(declared), "paths": arrivals(first), "limits": limits,
            "sdf_worst_diff_ps": sdf_round_trip(first, second)}


# MAPPING

_CELL = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", re.M)
_BUFFER_FUNCTION = re.compile(r"\bfunction\s*:\s*\"\s*\(?\s*[A-Za-z_]\w*\s*\)?\s*\"")


def buffer_cells(lib: Path) -> list[str]:
    """Cells of a Liberty whose output function is one input pin as it is."""
    text = Path(lib).read_text()
    starts = [(m.start(), m.group(1)) for m in _CELL.finditer(text)]
    ends = [s for s, _ in starts[1:]] + [len(text)]
    return [name for (start, name), end in zip(starts, ends) if _BUFFER_FUNCTION.search(text, start, end)]


def design_list(text: str) -> list[Design]:
    names = [n.strip() for n in text.split(",") if n.strip()]
    unknown = [n for n in names if n not in DESIGNS]
    if unknown or not names:
        raise StaError(f"unknown design {', '.join(unknown) or '(none given)'}: the designs are "
                       f"{', '.join(DESIGNS)}")
    return [DESIGNS[n] for n in names]


def map_design(design: Design, lib: Path, folder: Path, script: Path = MAP_SCRIPT) -> dict:
    """Map one design onto one Liberty with Yosys and ABC (synth/map_design.tcl) and link it in OpenSTA. Any
    Yosys output under -q (a warning or an error), a non-zero exit, a missing SAT proof or an OpenSTA warning
    raises."""
    _must_exist([lib, design.rtl, script, LINK_SCRIPT])
    verilog = folder / f"{design.name}.v"
    log = folder / f"{design.name}_yosys.log"
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob(f"{design.name}.*"), *folder.glob(f"{design.name}_*")]:
        old.unlink()
    fanout = design.fanout if design.fanout and buffer_cells(lib) else None
    # Yosys's abc hangs with a long TMPDIR
    env = dict(os.environ, NEQUA_LIB=str(lib), NEQUA_TOP=design.name, NEQUA_SRC=str(design.rtl),
               NEQUA_OUT=str(verilog), NEQUA_FANOUT=str(fanout or ""), TMPDIR="/tmp")
    try:
        proc = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(script)], env=env, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as err:
        raise StaError("yosys is not on PATH") from err
    said = (proc.stdout + proc.stderr).strip()
    if proc.returncode != 0 or said:
        raise StaError(f"Yosys on {design.name} and {lib} exited {proc.returncode} (log {log}): "
                       f"{' | '.join(said.splitlines()[:3])}")
    if not verilog.is_file() or not verilog.stat().st_size:
        raise StaError(f"Yosys wrote no netlist {verilog}")
    if "SAT proof finished - no model found: SUCCESS!" not in log.read_text():
        raise StaError(f"{log}: no SAT proof that {verilog} equals {design.rtl}")
    text = _opensta(LINK_SCRIPT, {"NEQUA_LIB": str(lib), "NEQUA_NETLIST": str(verilog), "NEQUA_TOP": design.name},
                    folder / f"{design.name}_link.txt", str(verilog))
    return {"design": design.name, "netlist": str(verilog), "fanout": fanout,
            "linked": text.strip().splitlines()[0] if text.strip() else ""}
