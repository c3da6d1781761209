"""Render a deck template, run `ngspice -b` in the worker's own folder, read its measurements.

Any error line, failed measure or missing value raises SpiceError: there is no default. Results are cached
under a key made of the full text of the rendered deck and of every file it includes, the .spiceinit text, the
OSDI model's bytes and the ngspice version, so that a changed deck, netlist, model card, model build or
simulator is never served from an earlier run.
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

DECKS = Path(__file__).parent / "decks"

# ngspice prints these for the kit cards' HSPICE-only keys; they are not errors of the run.
_BENIGN = (
    re.compile(r"^Warning: Model issue on line \d+"),
    re.compile(r"^unrecognized parameter \((version|coremod|capmod|nseg)\) - ignored"),
)
_ERROR = re.compile(r"(error|fatal|failed|abort|singular|too small|no such|not found|cannot|can't|unknown)",
                    re.IGNORECASE)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w()\.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


# ngspice prints this on the progress line, so it is seldom among the last lines of a run that it aborts
STALLED = re.compile(r"Timestep too small; time = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class SpiceError(RuntimeError):
    """An ngspice run that did not give every value it was asked for."""


def render(template: str, **values) -> str:
    """Fill the deck template DECKS/TEMPLATE; a placeholder left without a value is an error."""
    path = DECKS / template
    if not path.is_file():
        raise SpiceError(f"no deck template {path}")
    try:
        return Template(path.read_text()).substitute(**{k: str(v) for k, v in values.items()})
    except (KeyError, ValueError) as err:
        raise SpiceError(f"deck template {template}: no value for {err}") from err


def spiceinit(osdi: Path) -> str:
    # optran: ngspice's last resort for an operating point is a transient of 10 us; here it is cut to 10 ps so
    # that a run which needs it ends at once, and the reader refuses its result (it is not a DC solution).
    return f"set num_threads=1\nset ng_nomodcheck\noptran 1 1 1 1p 10p 0\nosdi {osdi}\n"


def printed_values(text: str) -> dict[str, float]:
    """Every 'name = number' line of ngspice's output, with no check: for reading levels of a run that has
    failed a measure."""
    values = {}
    for line in text.splitlines():
        m = _VALUE.match(line.strip())
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


def parse_output(text: str, wanted: list[str], where: str) -> dict[str, float]:
    """Values of the names WANTED from ngspice's output; raise on an error line or a missing value."""
    if re.search(r"transient op", text, re.I):
        raise SpiceError(f"{where}: the operating point fell back on a transient, which is not a DC solution")
    values: dict[str, float] = {}
    for line in text.splitlines():
        stripped = line.strip()
        if any(p.match(stripped) for p in _BENIGN):
            continue
        m = _VALUE.match(stripped)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
            continue
        if _ERROR.search(stripped):
            raise SpiceError(f"{where}: ngspice says: {stripped}")
    missing = [w for w in wanted if w.lower() not in values]
    if missing:
        raise SpiceError(f"{where}: ngspice gave no value for {', '.join(missing)}")
    return {w: values[w.lower()] for w in wanted}


# ngspice 45 takes an include indented by spaces or tabs, in any case, and a name in double or single quotes
# (which may hold spaces); a continuation line (+) is never one.
_INCLUDE = re.compile(r"""^[ \t]*\.inc(?:lude)?[ \t]+(?:"([^"\n]*)"|'([^'\n]*)'|(\S+))""", re.M | re.I)


def _included(deck: str, folder: Path) -> list[Path]:
    out = []
    for m in _INCLUDE.finditer(deck):
        p = Path(next(g for g in m.groups() if g is not None))
        out.append(p if p.is_absolute() else folder / p)
    return out


@functools.cache
def ngspice_version() -> str:
    """The whole `ngspice -v` banner, run once per process; no ngspice or no version line raises."""
    try:
        proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as err:
        raise SpiceError("ngspice is not on PATH") from err
    except OSError as err:
        raise SpiceError(f"ngspice -v did not run: {err}") from err
    banner = proc.stdout.strip()
    if proc.returncode != 0 or not re.search(r"\bngspice-\S+", banner):
        said = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[-3:])
        raise SpiceError(f"ngspice -v exited {proc.returncode} without a version line: {said}")
    return banner


def _field(h, label: str, data: bytes) -> None:
    # Each field goes in with its label and length, so that no two different sets of inputs hash alike.
    h.update(f"{label} {len(data)}\n".encode())
    h.update(data)


def cache_key(deck: str, folder: Path, spiceinit_text: str, osdi: Path, version: str) -> str:
    """Hash of the deck, every file it includes (recursively), the .spiceinit text, the OSDI bytes and VERSION.

    An included file enters by its contents, not its resolved path, so that one deck run in two worker folders
    shares its key; the deck text already names what it includes."""
    h = hashlib.sha256()
    _field(h, "deck", deck.encode())
    _field(h, "spiceinit", spiceinit_text.encode())
    _field(h, "version", version.encode())
    if not Path(osdi).is_file():
        raise SpiceError(f"missing OSDI model file: {osdi}")
    _field(h, "osdi", Path(osdi).read_bytes())
    seen = set()
    todo = _included(deck, folder)
    while todo:
        path = todo.pop(0)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise SpiceError(f"deck includes a missing file: {path}")
        data = path.read_bytes()
        _field(h, "include", data)
        todo.extend(_included(data.decode("latin-1"), path.parent))
    return h.hexdigest()


def local_includes(folder: Path, *files: Path) -> list[Path]:
    """FILES copied into FOLDER, and the bare names by which a deck run there includes them.

    A deck that names its includes by absolute path differs between checkouts and run folders, and so does its
    cache key; by bare name it reads alike wherever it runs, while the key still follows their contents."""
    names = [Path(Path(f).name) for f in files]
    if len(set(names)) != len(names):
        raise SpiceError(f"two includes share a name: {', '.join(str(f) for f in files)}")
    folder.mkdir(parents=True, exist_ok=True)
    for src, name in zip(files, names):
        if not Path(src).is_file():
            raise SpiceError(f"missing include {src}")
        target = folder / name
        if not (target.exists() and target.samefile(src)):
            shutil.copyfile(src, target)
    return names


def _record(stats_file: str | None, kind: str, cpu_s: float) -> None:
    if stats_file:
        with open(stats_file, "a") as fh:   # one short line per run: O_APPEND keeps workers' lines whole
            fh.write(f"{kind} {cpu_s:.4f}\n")


CACHE_TAG = "nequa-spice-cache"


def cache_entry(key: str, output: str) -> bytes:
    """A cache file: the line 'nequa-spice-cache KEY LENGTH', then LENGTH bytes of ngspice's output."""
    data = output.encode()
    return f"{CACHE_TAG} {key} {len(data)}\n".encode() + data


def read_cache_entry(path: Path, key: str) -> str:
    """The output stored in PATH under KEY; an unreadable, truncated, garbled or foreign entry raises."""
    try:
        raw = path.read_bytes()
    except OSError as err:
        raise SpiceError(f"cache entry {path} is unreadable: {err}") from err
    head, newline, data = raw.partition(b"\n")
    fields = head.split(b" ")
    if not newline or len(fields) != 3 or fields[0] != CACHE_TAG.encode() or not fields[2].isdigit():
        raise SpiceError(f"cache entry {path} has no line '{CACHE_TAG} KEY LENGTH' at its head")
    if fields[1] != key.encode():
        raise SpiceError(f"cache entry {path} holds key {fields[1][:80].decode(errors='replace')}, not {key}")
    if int(fields[2]) != len(data):
        raise SpiceError(f"cache entry {path} holds {len(data)} bytes of output where its head gives {int(fields[2])}")
    try:
        return data.decode()
    except UnicodeDecodeError as err:
        raise SpiceError(f"cache entry {path} is not UTF-8 text: {err}") from err


def run_text(deck: str, folder: Path, name: str, osdi: Path, cache: Path | None = None) -> str:
    """Run DECK in FOLDER (the worker's own run folder) and return ngspice's whole output."""
    folder.mkdir(parents=True, exist_ok=True)
    init_text = spiceinit(osdi)
    key = None
    if cache is not None:
        key = cache_key(deck, folder, init_text, osdi, ngspice_version())
        hit = cache / key[:2] / f"{key}.out"
        if hit.exists():
            return read_cache_entry(hit, key)
    (folder / ".spiceinit").write_text(init_text)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    before = os.times()
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError as err:
        raise SpiceError("ngspice is not on PATH") from err
    after = os.times()
    cpu_s = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    kind = "tran" if re.search(r"^\.?tran\b", deck, re.M | re.I) else "op"
    _record(os.environ.get("NEQUA_STATS"), kind, cpu_s)
    output = proc.stdout + "\n" + proc.stderr
    (folder / f"{name}.log").write_text(output)
    if proc.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        stalled = STALLED.search(output)
        said = f"{stalled.group(0)} | {tail}" if stalled else tail
        raise SpiceError(f"{folder / name}.sp: ngspice exited {proc.returncode}: {said}")
    if key is not None:
        target = cache / key[:2] / f"{key}.out"
        target.parent.mkdir(parents=True, exist_ok=True)
        tmp = target.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_bytes(cache_entry(key, output))
        tmp.rename(target)
    return output


def run(deck: str, folder: Path, name: str, wanted: list[str], osdi: Path,
        cache: Path | None = None) -> dict[str, float]:
    """Run DECK in FOLDER and return the values WANTED (.meas or print results)."""
    return parse_output(run_text(deck, folder, name, osdi, cache), wanted, f"{folder / name}.sp")


# --- DC operating point ----------------------------------------------------------------------------
# optran flags: first (direct) iteration, gmin stepping, source stepping. The kit's BSIM-CMG cards can send the
# direct iteration to NaN from the all-zero start on some cells and corners (BUFx4); the next attempt skips it.
OPTRAN_LADDER = ("1 1 1", "0 1 1", "1 0 1", "0 0 1")
_NODE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_op(text: str, where: str) -> dict[str, float]:
    """Every 'name = value' of a `print all` after `op`; a NaN, an error line or the transient fallback raises."""
    if re.search(r"transient op", text, re.I):
        raise SpiceError(f"{where}: fell back on the transient operating point, which is not a DC solution")
    values: dict[str, float] = {}
    for line in text.splitlines():
        stripped = line.strip()
        if re.search(r"(?<![\w.])-?nan\b", stripped, re.I):
            raise SpiceError(f"{where}: NaN in the operating point: {stripped}")
        if re.match(r"^(error|fatal)", stripped, re.I) or "no such" in stripped.lower():
            raise SpiceError(f"{where}: ngspice says: {stripped}")
        m = _NODE.match(stripped)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    if not values:
        raise SpiceError(f"{where}: no operating point printed")
    return values


def operating_point(render_deck, folder: Path, osdi: Path, cache: Path | None = None,
                    ladder=OPTRAN_LADDER) -> dict[str, float]:
    """DC operating point: RENDER_DECK(optran_flags) is run for each entry of the ladder until one converges."""
    seen = []
    for flags in ladder:
        try:
            return parse_op(run_text(render_deck(flags), folder, "level", osdi, cache), f"{folder}/level.sp")
        except SpiceError as err:
            seen.append(f"optran {flags}: {err}")
    raise SpiceError(f"no DC operating point in {len(ladder)} attempts: " + " | ".join(seen))


def ic_lines(nodes: dict[str, float], renames: dict[str, str], per_line: int = 8) -> str:
    """`.ic` body for the nodes of one cell instance: RENAMES maps a printed prefix ('xdut.', 'y') to the deck's
    (instance nodes and the output net). Device-internal nodes (#) are left out: the operating point the transient
    starts from is solved with the listed nodes held, so they take their DC values again."""
    pairs = []
    for name, value in sorted(nodes.items()):
        if "#" in name:
            continue
        for old, new in renames.items():
            if name == old or (old.endswith(".") and name.startswith(old)):
                pairs.append(f"v({new}{name[len(old):]})={value:.7g}")
                break
    if not pairs:
        raise SpiceError("no node of the cell in the operating point")
    chunks = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "\n+ ".join(chunks)


def ps(value_ps: float) -> str:
    return f"{value_ps:.6g}p"


def input_sources(values: dict[str, bool]) -> str:
    """One DC source per input pin, at 0 or vdd."""
    return "\n".join(f"V{p} {p} 0 {{vdd}}" if v else f"V{p} {p} 0 0" for p, v in values.items())
