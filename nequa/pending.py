"""Check the pending list against the configuration and the build (architecture section 10).

Fails (exit 1) when
- a row is garbled (no key, or no reason);
- a row names a built accuracy check: `arcs` or `reference`, or a `spec:ROW` whose bench is configured;
- a state failure of the build (failures.txt, `CELL/CORNER ...`) has no `qcrit:CELL/CORNER` row, or such a row
  of a cell of this configuration's [library] cells stands with no failure behind it.
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path


class PendingError(RuntimeError):
    pass


def read_rows(path: Path) -> list[tuple[str, str]]:
    if not path.is_file():
        raise PendingError(f"missing pending list {path}")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not m or ":" not in m.group(1):
            raise PendingError(f"{path}:{n}: not 'KEY  reason': {line!r}")
        rows.append((m.group(1), m.group(2).strip()))
    return rows


def load_config(path: Path) -> dict:
    """The configuration with its included files merged (lists add up)."""
    if not path.is_file():
        raise PendingError(f"missing configuration {path}")
    try:
        conf = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise PendingError(f"garbled configuration {path}: {err}") from err
    inc = conf.pop("include", None)
    merged: dict = {}
    for name in ([inc] if isinstance(inc, str) else inc or []):
        for key, value in load_config(Path(name)).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in conf.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    merged.setdefault("name", path.stem)
    return merged


def built_accuracy_rows(conf: dict, rows: list[tuple[str, str]]) -> list[str]:
    benches = {b["name"] for b in conf.get("bench", [])}
    spec_bench = {s["name"]: s["figure"].split(".")[0] for s in conf.get("spec", [])}
    bad = []
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) < 2:
            continue
        check = parts[1]
        if check in ("arcs", "reference"):
            bad.append(f"{key}: the {check} check is built; a miss leaves the part out and lists it by name")
        elif check == "spec" and len(parts) > 2:
            row = parts[2]
            if row in spec_bench and spec_bench[row] in benches:
                bad.append(f"{key}: bench '{spec_bench[row]}' is configured; its row cannot stand pending")
    return bad


def failure_rows(failures: Path, rows: list[tuple[str, str]], cells: list[str] | None = None) -> list[str]:
    """Build failures against `qcrit:CELL/CORNER` rows; with CELLS, only rows of those cells are this build's."""
    if not failures.is_file():
        raise PendingError(f"missing build failure list {failures}")
    failed = set()
    for line in failures.read_text().splitlines():
        if line.strip():
            m = re.match(r"^(\w+/\w+)\s+\S", line)
            if not m:
                raise PendingError(f"{failures}: unparsed line {line!r}")
            failed.add(m.group(1))
    listed = {key.split(":", 1)[1] for key, _ in rows if key.startswith("qcrit:")}
    if cells is not None:
        listed = {cf for cf in listed if cf.split("/")[0] in cells}
    bad = [f"{cf}: failed in the build and not listed as qcrit:{cf}" for cf in sorted(failed - listed)]
    bad += [f"qcrit:{cf}: listed, but the build has no failure for it" for cf in sorted(listed - failed)]
    return bad


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m nequa.pending", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("config", help="signoff configuration, e.g. signoff/nequa.toml")
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--failures", required=True, help="the build's failures.txt")
    a = p.parse_args(argv)
    try:
        rows = read_rows(Path(a.pending))
        conf = load_config(Path(a.config))
        cells = conf.get("library", {}).get("cells")
        bad = built_accuracy_rows(conf, rows) + failure_rows(Path(a.failures), rows, cells)
    except PendingError as err:
        print(f"pending check: {err}", file=sys.stderr)
        return 1
    for line in bad:
        print(f"pending check: {line}", file=sys.stderr)
    print(f"pending check: {len(rows)} rows, {len(bad)} problems")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
