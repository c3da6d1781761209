"""Check the pending list against the configuration and the build.

Fails (exit 1) when
- a row is garbled (no key, or no reason), or a `qcrit:` row is not `qcrit:CELL/CORNER  reason`;
- a row names signoff's `arcs` or `reference` check (`NAME:arcs...`, `NAME:reference...`), of any
  configuration: a cell that misses there is left out of the Liberty and listed by name instead;
- a `spec:ROW` row of this configuration stands whose bench it configures, other than the left-out rows
  `spec:qcrit_left_out` and `spec:surface_left_out`, which list what the build left out;
- a state failure of the build (failures.txt, `CELL/CORNER ...`) has no `qcrit:CELL/CORNER` row, or such a row
  of a cell of this configuration's [library] cells stands with no failure behind it;
- a `qcrit:CELL/CORNER` row of this configuration's cells is not named, with its state and what was seen, by
  the configuration's `NAME:spec:qcrit_left_out` row;
- with --surfaces, a surface the build left out (left_out.txt, `CELL/STATE_STRIKE (...): reason`) is not named,
  with its reason, by the configuration's `NAME:spec:surface_left_out` row, or that row stands while the build
  left no surface out.
"""
from __future__ import annotations

import argparse
import fnmatch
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


LEFT_OUT_ROWS = ("qcrit_left_out", "surface_left_out")
ACCURACY_CHECKS = ("arcs", "reference")


def built_accuracy_rows(conf: dict, rows: list[tuple[str, str]]) -> list[str]:
    """Rows of signoff's arcs and reference checks, under any name, and spec rows of this configuration (NAME
    or a pattern that matches it) whose bench it configures."""
    benches = {b["name"] for b in conf.get("bench", [])}
    spec_bench = {s["name"]: s["figure"].split(".")[0] for s in conf.get("spec", [])}
    bad = []
    for key, reason in rows:
        parts = key.split(":")
        if parts[1] in ACCURACY_CHECKS:
            # signoff runs these on every build and still accepts a pending row of them
            bad.append(f"{key}: the {parts[1]} check cannot stand pending; a cell that misses it is left out "
                       "and listed by name")
            continue
        if len(parts) > 2 and parts[1] == "spec" and parts[2] not in LEFT_OUT_ROWS \
                and fnmatch.fnmatchcase(conf["name"], parts[0]):
            row = parts[2]
            if row in spec_bench and spec_bench[row] in benches:
                bad.append(f"{key}: bench '{spec_bench[row]}' is configured; its row cannot stand pending")
    return bad


def qcrit_rows(rows: list[tuple[str, str]], where: Path) -> dict[str, str]:
    """`qcrit:CELL/CORNER  reason` rows as {CELL/CORNER: reason}; a garbled key fails."""
    out = {}
    for key, reason in rows:
        if not key.startswith("qcrit:"):
            continue
        m = re.fullmatch(r"qcrit:(\w+/\w+)", key)
        if not m:
            raise PendingError(f"{where}: not 'qcrit:CELL/CORNER  reason': {key} {reason}")
        out[m.group(1)] = reason
    return out


def left_out_named(conf: dict, rows: list[tuple[str, str]], listed: dict[str, str],
                   failed: dict[str, list[str]]) -> list[str]:
    """Each listed cell of this configuration is named, with each failed state, in NAME:spec:qcrit_left_out."""
    key = f"{conf['name']}:spec:qcrit_left_out"
    reasons = " ".join(reason for k, reason in rows if k == key)
    bad = []
    for cf in sorted(listed):
        if cf not in reasons:
            bad.append(f"qcrit:{cf}: left out, and not named by the row {key}")
            continue
        for state in failed.get(cf, []):
            if f"{cf} {state}" not in reasons:
                bad.append(f"{key}: names {cf} but not its failed {state}")
    return bad


def read_failures(failures: Path) -> dict[str, list[str]]:
    """The build's failures.txt as {CELL/CORNER: ['state S (WHEN)', ...]}; an unparsed line fails."""
    if not failures.is_file():
        raise PendingError(f"missing build failure list {failures}")
    failed: dict[str, list[str]] = {}
    for n, line in enumerate(failures.read_text().splitlines(), 1):
        if not line.strip():
            continue
        m = re.match(r"^(\w+/\w+)\s+(state \w+ \([^)]*\)|pin capacitance of \w+):\s+\S", line)
        if not m:
            raise PendingError(f"{failures}:{n}: unparsed line {line!r}")
        failed.setdefault(m.group(1), []).append(m.group(2))
    return failed


def failure_rows(failed: dict[str, list[str]], listed: dict[str, str], cells: list[str] | None = None) -> list[str]:
    """Build failures against `qcrit:CELL/CORNER` rows; with CELLS, only rows of those cells are this build's."""
    names = set(listed)
    if cells is not None:
        names = {cf for cf in names if cf.split("/")[0] in cells}
    bad = [f"{cf}: failed in the build and not listed as qcrit:{cf}" for cf in sorted(set(failed) - names)]
    bad += [f"qcrit:{cf}: listed, but the build has no failure for it" for cf in sorted(names - set(failed))]
    return bad


def read_surface_left_out(path: Path) -> dict[str, str]:
    """The build's surface/left_out.txt as {CELL/STATE_STRIKE: reason}; an unparsed line fails."""
    if not path.is_file():
        raise PendingError(f"missing surface left-out list {path}")
    out = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        m = re.match(r"^(\w+/\w+_[np])\s+\([^)]*\):\s+(\S.*)$", line)
        if not m:
            raise PendingError(f"{path}:{n}: unparsed line {line!r}")
        out[m.group(1)] = m.group(2).strip()
    return out


def surfaces_named(conf: dict, rows: list[tuple[str, str]], left: dict[str, str]) -> list[str]:
    """Each surface left out is named with its reason in NAME:spec:surface_left_out, which stands only then."""
    key = f"{conf['name']}:spec:surface_left_out"
    reasons = [reason for k, reason in rows if k == key]
    text = " ".join(reasons)
    bad = [f"{key}: does not name the left-out surface {name} with '{why}'"
           for name, why in sorted(left.items()) if name not in text or why not in text]
    if reasons and not left:
        bad.append(f"{key}: stands, but the build left no surface out")
    return bad


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m nequa.pending", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("config", help="signoff configuration, e.g. signoff/nequa.toml")
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--failures", help="the build's failures.txt (required unless --rows-only)")
    p.add_argument("--surfaces", help="the build's surface folder, holding left_out.txt")
    p.add_argument("--rows-only", action="store_true",
                   help="only the spec rows of the configuration against its benches, for a configuration whose "
                        "build is not at hand")
    a = p.parse_args(argv)
    if not a.rows_only and not a.failures:
        p.error("--failures is required unless --rows-only")
    try:
        rows = read_rows(Path(a.pending))
        conf = load_config(Path(a.config))
        cells = conf.get("library", {}).get("cells")
        listed = qcrit_rows(rows, Path(a.pending))
        bad = built_accuracy_rows(conf, rows)
        if not a.rows_only:
            failed = read_failures(Path(a.failures))
            ours = {cf: r for cf, r in listed.items() if cells is None or cf.split("/")[0] in cells}
            bad += failure_rows(failed, listed, cells) + left_out_named(conf, rows, ours, failed)
        if a.surfaces and not a.rows_only:
            bad += surfaces_named(conf, rows, read_surface_left_out(Path(a.surfaces) / "left_out.txt"))
    except PendingError as err:
        print(f"pending check: {err}", file=sys.stderr)
        return 1
    for line in bad:
        print(f"pending check: {line}", file=sys.stderr)
    print(f"pending check: {len(rows)} rows, {len(bad)} problems")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
