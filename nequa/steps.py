from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_-]*$")
_STATS_LINE = re.compile(r"^(tran|op) (\d+(?:\.\d*)?)$")


class StepsError(RuntimeError):
    pass


@dataclass
class Step:
    name: str
    start_s: float
    end_s: float
    lines_before: int
    lines_after: int
    status: int


@dataclass
class Row:
    name: str
    wall_s: float = 0.0
    transients: int = 0
    operating_points: int = 0
    cpu_s: float = 0.0
    failed: bool = False


def read_steps(path: Path) -> list[Step]:
    if not path.is_file():
        raise StepsError(f"missing steps file {path}")
    steps = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 6 or not _NAME.match(fields[0]):
                raise ValueError
            step = Step(fields[0], float(fields[1]), float(fields[2]), int(fields[3]), int(fields[4]),
                        int(fields[5]))
        except ValueError:
            raise StepsError(f"{path}:{n}: not 'NAME START_S END_S LINES_BEFORE LINES_AFTER STATUS': {line!r}")
        if not 0 <= step.start_s <= step.end_s or not 0 <= step.lines_before <= step.lines_after \
                or not 0 <= step.status <= 255:
            raise StepsError(f"{path}:{n}: times, line counts or status out of order or range: {line!r}")
        if steps and (step.start_s < steps[-1].end_s or step.lines_before < steps[-1].lines_after):
            raise StepsError(f"{path}:{n}: overlaps the step before it: {line!r}")
        steps.append(step)
    if not steps:
        raise StepsError(f"no steps in {path}")
    return steps


def read_stats(path: Path) -> list[tuple[str, float]]:
    if not path.is_file():
        raise StepsError(f"missing ngspice run file {path}")
    runs = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        m = _STATS_LINE.match(line)
        if not m:
            raise StepsError(f"{path}:{n}: not 'tran|op CPU_S': {line!r}")
        runs.append((m.group(1), float(m.group(2))))
    return runs


def _add(row: Row, runs: list[tuple[str, float]]) -> None:
    for kind, cpu_s in runs:
        if kind == "tran":
            row.transients += 1
        else:
            row.operating_points += 1
        row.cpu_s += cpu_s


def table(steps: list[Step], runs: list[tuple[str, float]]) -> list[Row]:
    if steps[-1].lines_after > len(runs):
        raise StepsError(f"the steps count {steps[-1].lines_after} ngspice runs, the run file has {len(runs)}")
    rows: dict[str, Row] = {}
    counted = 0
    for step in steps:
        row = rows.setdefault(step.name, Row(step.name))
        row.wall_s += step.end_s - step.start_s
        row.failed |= step.status != 0
        _add(row, runs[step.lines_before:step.lines_after])
        counted += step.lines_after - step.lines_before
    if counted < len(runs):
        outside = Row("outside steps")
        _add(outside, [r for k, r in enumerate(runs) if not any(s.lines_before <= k < s.lines_after for s in steps)])
        rows[outside.name] = outside
    return list(rows.values())


def render(rows: list[Row]) -> list[str]:
    total = Row("total", sum(r.wall_s for r in rows), sum(r.transients for r in rows),
                sum(r.operating_points for r in rows), sum(r.cpu_s for r in rows))
    width = max(len(r.name) + (9 if r.failed else 0) for r in rows + [total])
    lines = [f"{'step':<{width}}  {'wall s':>8}  {'transients':>10}  {'operating points':>16}  {'ngspice CPU min':>15}"]
    for r in rows + [total]:
        name = f"{r.name} (failed)" if r.failed else r.name
        lines.append(f"{name:<{width}}  {r.wall_s:8.1f}  {r.transients:10d}  {r.operating_points:16d}  "
                     f"{r.cpu_s / 60:15.2f}")
    return lines


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m nequa.steps",
                                description="Wall time, ngspice runs and ngspice CPU of each step of a CI run, "
                                            "from the lines of .ci/step and the ngspice run file (NEQUA_STATS).")
    p.add_argument("steps", help="steps file written by .ci/step, e.g. build/ci_steps.txt")
    p.add_argument("stats", help="ngspice run file, e.g. build/ngspice_runs.txt")
    a = p.parse_args(argv)
    try:
        lines = render(table(read_steps(Path(a.steps)), read_stats(Path(a.stats))))
    except StepsError as err:
        print(f"CI steps: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
