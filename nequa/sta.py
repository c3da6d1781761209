"""OpenSTA on the mapped adder (sta/time_adder.tcl): its path cases, path delays and per-point slews, and the
SDF round trip."""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = Path("sta/time_adder.tcl")
SDF_TOLERANCE_PS = 0.1
INPUT_SLEW_PS = 20.0      # every input of the adder, in OpenSTA and in the paths bench
OUTPUT_LOAD_FF = 1.44     # every output


class StaError(RuntimeError):
    """OpenSTA did not run cleanly, or its report cannot be read."""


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

_CASE = re.compile(r"^nequa_case (\S+) (.+?) : (.*)$")
_PATH = re.compile(r"^nequa_path (\S+) (\S+) (rise|fall) (-?\d+\.\d+)$")
_POINT = re.compile(r"^\s*(?:-?\d+\.\d+\s+)?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_EXTERNAL = re.compile(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+[\^v]\s+input external delay\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def parse_report(text: str, where: str) -> list[Case]:
    """The cases and paths that time_adder.tcl printed; a path with no point, an unread line inside a path
    report or a last point off the printed arrival raises."""
    cases: list[Case] = []
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        m = _CASE.match(line)
        if m:
            side = {}
            for item in m.group(3).split():
                port, _, value = item.partition("=")
                if value not in ("0", "1"):
                    raise StaError(f"{where}: garbled case value {item!r}")
                side[port] = int(value)
            cases.append(Case(m.group(1), m.group(2).split(), side))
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
        cases[-1].paths.append(path)
    if not cases or not any(c.paths for c in cases):
        raise StaError(f"{where}: no path reported")
    for case in cases:
        for end in case.ends:
            edges = sorted(p.edge for p in case.paths if p.end == end)
            if edges != ["fall", "rise"]:
                raise StaError(f"{where}: {case.moving} -> {end} is not reported for both edges")
    return cases


# RUNS

def run(libs: list[str], verilog: Path, slew_ps: float, load_ff: float, log: Path, script: Path = SCRIPT,
        sdf_out: Path | None = None, sdf_in: Path | None = None) -> str:
    """time_adder.tcl in a fresh OpenSTA; a non-zero exit or any warning or error line raises."""
    if not libs:
        raise StaError("no Liberty given")
    for path in [*map(Path, libs), verilog, script] + ([sdf_in] if sdf_in else []):
        if not Path(path).is_file():
            raise StaError(f"missing file {path}")
    env = dict(os.environ, NEQUA_LIB=" ".join(str(x) for x in libs), NEQUA_NETLIST=str(verilog),
               NEQUA_SLEW_PS=f"{slew_ps:g}", NEQUA_LOAD_FF=f"{load_ff:g}",
               NEQUA_SDF_OUT=str(sdf_out) if sdf_out else "", NEQUA_SDF_IN=str(sdf_in) if sdf_in else "")
    try:
        proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=env,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as err:
        raise StaError("sta (OpenSTA) is not on PATH") from err
    text = proc.stdout + proc.stderr
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if re.match(r"^\s*(warning|error)", line, re.I)]
    if proc.returncode != 0 or bad:
        said = bad[0] if bad else " | ".join(text.strip().splitlines()[-3:])
        raise StaError(f"OpenSTA on {verilog} exited {proc.returncode} (log {log}): {said}")
    if sdf_out and not Path(sdf_out).is_file():
        raise StaError(f"OpenSTA wrote no SDF {sdf_out}")
    return text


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


def time_corner(libs: list[str], verilog: Path, folder: Path, slew_ps: float = INPUT_SLEW_PS,
                load_ff: float = OUTPUT_LOAD_FF, script: Path = SCRIPT) -> dict:
    """Time the adder, write its SDF, read that back in a fresh OpenSTA and compare the paths."""
    sdf = folder / f"{verilog.stem}.sdf"
    first = parse_report(run(libs, verilog, slew_ps, load_ff, folder / "sta_paths.txt", script, sdf_out=sdf),
                         str(folder / "sta_paths.txt"))
    second = parse_report(run(libs, verilog, slew_ps, load_ff, folder / "sta_sdf.txt", script, sdf_in=sdf),
                          str(folder / "sta_sdf.txt"))
    return {"sdf": str(sdf), "paths": arrivals(first), "sdf_worst_diff_ps": sdf_round_trip(first, second)}
