"""Bench `qcrit` for `signoff run`: confirm the written Qcrit in ngspice.

Runs once per corner under signoff, with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER (the kit card, temperature
and supply) and SIGNOFF_NETLIST (the kit's own cells), never with NEQUA's prepared netlists.

- The cells that must carry Qcrit come from --cells (the configuration). A cell listed in the pending file as
  `qcrit:CELL/CORNER` was left out of this corner's Qcrit by the build (a failed search, with what was seen):
  each of its static states counts in `left_out`.
- For every other such cell, every static state of the Liberty function's inputs is enumerated, the level of
  the output is found by its own DC run, and a state with no entry, or whose entry's `strike` cannot upset that
  level (n for a high node, p for a low one), counts in `unlisted`.
- Every nequa_qcrit entry in the corner's libraries (of any cell) is struck with its written `strike` at
  0.98 x and 1.02 x its written value at each written load: a flip at 0.98 x or none at 1.02 x counts in
  `misses`; so does an entry whose `when` is not one static state, or a run whose node has not come back
  within 10 % of its rail after the window was doubled 3 times.

Prints `misses`, `unlisted`, `left_out` and `judged` (states enumerated or counted, plus entries confirmed),
and exits non-zero when it judged nothing or any simulation failed.
"""
from __future__ import annotations

import argparse
import glob
import itertools
import multiprocessing as mp
import os
import re
import sys
from pathlib import Path

from nequa import kit, qcrit, spice
from nequa.cells import State, evaluate
from nequa.kit import subckt_ports
from nequa.liberty import LibertyError, read_library, read_qcrit
from nequa.workers import worker_count

SETTLE_PS = 20.0
MAX_WINDOW_DOUBLINGS = 3
RECOVERED_FRAC = 0.10


class BenchError(RuntimeError):
    """The bench cannot judge: a missing input or a failed simulation."""


def left_out(pending: Path, corner: str) -> set[str]:
    """Cells listed as `qcrit:CELL/CORNER  reason` for this corner; a garbled qcrit: row fails."""
    if not pending.is_file():
        raise BenchError(f"missing pending file {pending}")
    cells = set()
    for n, line in enumerate(pending.read_text().splitlines(), 1):
        if not line.startswith("qcrit:"):
            continue
        m = re.match(r"^qcrit:(\w+)/(\w+)\s+\S", line)
        if not m:
            raise BenchError(f"{pending}:{n}: not 'qcrit:CELL/CORNER  reason': {line!r}")
        if m.group(2) == corner:
            cells.add(m.group(1))
    return cells


def lib_cells(paths: list[str]):
    """Per cell in the libraries: (input pins, output pin, function) and its nequa_qcrit entries."""
    pins, entries = {}, {}
    for path in paths:
        lib = read_library(Path(path))
        for cell in lib.get_groups("cell"):
            name = str(cell.args[0]).strip('"')
            ins, outs = [], []
            for pin in cell.get_groups("pin"):
                pname = str(pin.args[0]).strip('"')
                direction = str(pin.get("direction", "")).strip('"')
                if direction == "input":
                    ins.append(pname)
                elif direction == "output":
                    outs.append((pname, str(pin.get("function", "")).strip('"')))
            if len(outs) != 1 or not outs[0][1]:
                raise BenchError(f"{path}: cell {name} must have one output pin with a function")
            pins[name] = (ins, outs[0][0], outs[0][1])
        for name, found in read_qcrit(Path(path)).items():
            entries.setdefault(name, []).extend(found)
    return pins, entries


class Sim:
    def __init__(self, header: Path, netlist: Path, folder: Path, vdd: float, ports: dict[str, list[str]],
                 cache: Path | None = None):
        self.header, self.netlist, self.vdd, self.ports, self.cache = header, netlist, vdd, ports, cache
        self.osdi = kit.osdi_file()
        self.transients = 0
        self.enter(folder)

    def enter(self, folder: Path) -> None:
        """Run in FOLDER, whose decks include the header and netlist copied there by name."""
        self.folder = folder
        self.deck_header, self.deck_netlist = spice.local_includes(folder, self.header, self.netlist)

    def _cell_ports(self, cell: str) -> list[str]:
        if cell not in self.ports:
            raise BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST {self.netlist}")
        return self.ports[cell]

    def level(self, cell: str, out_pin: str, state: dict[str, bool]) -> tuple[bool, dict[str, float]]:
        """Level of the output (True for high) and every node of the DC operating point, by its own DC run on
        signoff's header and netlist (the same operating-point search as NEQUA's, nequa.qcrit.level)."""
        name = "s" + "".join(str(int(v)) for v in state.values())
        try:
            high, _, nodes = qcrit.level(cell, self._cell_ports(cell), State(name, tuple(
                (p, int(v)) for p, v in state.items())), self.deck_header, self.deck_netlist, self.folder, self.osdi,
                self.vdd, self.cache, pin=out_pin)
        except qcrit.SearchFailure as err:
            raise BenchError(str(err)) from err
        return high, nodes

    def strike(self, cell: str, out_pin: str, state: dict[str, bool], high: bool, nodes: dict[str, float],
               strike: str, load_ff: float, q_fc: float, factor: float, tau_rise_ps: float,
               tau_fall_ps: float) -> bool | None:
        """Does FACTOR x the written charge flip the node? None: not back at its rail after the last window."""
        ports = self._cell_ports(cell)
        ic = spice.ic_lines(nodes, {"xdut.": "xdut.", out_pin.lower(): out_pin})
        window = max(400.0, 20.0 * tau_fall_ps)
        half, rail = self.vdd / 2, (self.vdd if high else 0.0)
        for attempt in range(MAX_WINDOW_DOUBLINGS + 1):
            tstop = SETTLE_PS + window
            deck = spice.render(
                "confirm.sp", cell=cell, state="s" + "".join(str(int(v)) for v in state.values()), when=_when(state),
                strike=strike, pin=out_pin, load_ff=load_ff, q_fc=f"{q_fc:.6g}", factor=factor,
                header=self.deck_header, netlist=self.deck_netlist, q_c=f"{q_fc * 1e-15:.9e}",
                tau_rise_s=spice.ps(tau_rise_ps), tau_fall_s=spice.ps(tau_fall_ps), n_strike=1 if strike == "n" else 0,
                input_sources=spice.input_sources(state), ports=" ".join(ports), load_f=f"{load_ff}f",
                t_strike_s=spice.ps(SETTLE_PS), tstop_s=spice.ps(tstop),
                run_stop_s=spice.ps(tstop + tau_rise_ps / 5), tstep_s=spice.ps(tau_rise_ps / 5),
                tmax_s=spice.ps(tau_rise_ps / 5), ic=ic)   # finer than the characterisation's ceiling
            self.transients += 1
            v = spice.run(deck, self.folder, "confirm", ["vmin", "vmax", "vend"], self.osdi, self.cache)
            if (v["vmin"] < half) if high else (v["vmax"] > half):
                return True
            if abs(v["vend"] - rail) <= RECOVERED_FRAC * self.vdd:
                return False
            window *= 2
        return None

    def confirm(self, cell: str, out_pin: str, state: dict[str, bool], high: bool, nodes: dict[str, float],
                strike: str, load_ff: float, q_fc: float, tau_rise_ps: float, tau_fall_ps: float) -> str | None:
        """None when 0.98 x does not flip and 1.02 x does; otherwise what was seen."""
        args = (cell, out_pin, state, high, nodes, strike, load_ff, q_fc)
        lo = self.strike(*args, 0.98, tau_rise_ps, tau_fall_ps)
        hi = self.strike(*args, 1.02, tau_rise_ps, tau_fall_ps)
        if lo is None or hi is None:
            which = "0.98 x" if lo is None else "1.02 x"
            return f"{which} not back at its rail after {MAX_WINDOW_DOUBLINGS} window doublings"
        if lo and hi:
            return "0.98 x flips"
        if not hi:
            return "1.02 x does not flip" + (" and 0.98 x flips" if lo else "")
        return None


def _when(state: dict[str, bool]) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in state.items()) or "1"


def states_of(inputs: list[str]):
    for bits in itertools.product((False, True), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def judge(corner: str, lib_glob: str, cells: list[str], pending: Path, header: Path, netlist: Path, folder: Path,
          vdd: float, log, workers: int = 1, cache: Path | None = None) -> dict:
    paths = sorted(glob.glob(lib_glob))
    if not paths:
        raise BenchError(f"no Liberty matches {lib_glob}")
    if not netlist.is_file() or not header.is_file():
        raise BenchError(f"missing $SIGNOFF_NETLIST or $SIGNOFF_HEADER ({netlist}, {header})")
    pins, entries = lib_cells(paths)
    sim = Sim(header, netlist, folder, vdd, subckt_ports(netlist.read_text()), cache)
    listed = left_out(pending, corner)
    misses = unlisted = dropped = judged = 0
    jobs: list[tuple[str, tuple]] = []
    levels: dict[tuple, tuple[bool, dict]] = {}

    def level(cell, out_pin, state):
        key = (cell, tuple(state.items()))
        if key not in levels:
            levels[key] = sim.level(cell, out_pin, state)
        return levels[key]

    for cell in cells:
        if cell in pins:
            n_states = 2 ** len(pins[cell][0])
        else:
            n_states = 2 ** (len([p for p in sim._cell_ports(cell) if p not in ("VDD", "VSS")]) - 1)
        if cell in listed:
            dropped += n_states
            judged += n_states
            log(f"{cell}: listed as qcrit:{cell}/{corner}; its {n_states} states are left out")
            continue
        if cell not in pins:
            unlisted += n_states
            judged += n_states
            log(f"{cell}: not in the Liberty; its {n_states} states are unlisted")
            continue
        ins, out_pin, _ = pins[cell]
        for state in states_of(ins):
            judged += 1
            high, _ = level(cell, out_pin, state)
            want = "n" if high else "p"
            match = [e for e in entries.get(cell, []) if e.pin == out_pin and evaluate(e.when, state)]
            if len(match) != 1 or match[0].strike != want:
                unlisted += 1
                got = ", ".join(f"{e.name}:{e.strike}" for e in match) or "none"
                log(f"{cell} {_when(state)}: level {'high' if high else 'low'} needs a {want}-strike entry; "
                    f"found {got}")
    for cell, found in sorted(entries.items()):
        if cell not in pins:
            raise BenchError(f"cell {cell} has entries but no pins")
        ins, out_pin, _ = pins[cell]
        for e in found:
            judged += 1
            states = [s for s in states_of(ins) if evaluate(e.when, s)]
            if len(states) != 1 or e.pin != out_pin:
                misses += 1
                log(f"{cell} {e.name}: when \"{e.when}\" pin {e.pin} is not one static state of {out_pin}")
                continue
            high, nodes = level(cell, out_pin, states[0])
            for load, q in zip(e.loads_ff, e.qcrit_fc):
                jobs.append((f"{cell} {e.name} {e.strike} {load:g} fF {q:g} fC",
                             (cell, out_pin, states[0], high, nodes, e.strike, load, q, e.tau_rise_ps, e.tau_fall_ps)))
    transients = sim.transients
    with mp.Pool(max(1, min(workers, len(jobs) or 1)), initializer=_init_worker,
                 initargs=(sim, ids(workers))) as pool:
        for (label, _), (why, runs) in zip(jobs, pool.imap(_confirm_job, [a for _, a in jobs])):
            transients += runs
            log(f"{label}: {why or 'confirmed'}")
            if why:
                misses += 1
    return {"misses": misses, "unlisted": unlisted, "left_out": dropped, "judged": judged, "transients": transients}


_SIM: dict = {}


def ids(n: int):
    q = mp.Manager().Queue()
    for i in range(n):
        q.put(i)
    return q


def _init_worker(sim: Sim, queue) -> None:
    """Each worker strikes in its own run folder."""
    sim.enter(sim.folder / f"w{queue.get()}")
    sim.transients = 0
    _SIM["sim"] = sim


def _confirm_job(args):
    sim = _SIM["sim"]
    before = sim.transients
    why = sim.confirm(*args)
    return why, sim.transients - before


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m nequa.confirm.qcrit", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--lib", required=True, help="Liberty glob; {corner} is replaced by $SIGNOFF_CORNER")
    p.add_argument("--cells", required=True, help="comma list of the cells that must carry Qcrit")
    p.add_argument("--pending", default="signoff/pending", help="the pending list (qcrit:CELL/CORNER rows)")
    p.add_argument("-j", "--jobs", type=worker_count, default=max(1, (os.cpu_count() or 1) // 3),
                   help="worker processes for the confirmation runs, one ngspice thread each (default: a third "
                        "of the cores, as signoff runs the three corners side by side)")
    p.add_argument("--cache", type=Path, help="ngspice result cache (keyed by the deck and its includes)")
    a = p.parse_args(argv)
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                          "SIGNOFF_DIR")}
    except KeyError as err:
        print(f"qcrit bench: {err} is not set; run it under signoff", file=sys.stderr)
        return 2
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"])
    detail = folder / "qcrit_bench.txt"
    lines: list[str] = []
    try:
        res = judge(corner, a.lib.replace("{corner}", corner), [c for c in a.cells.split(",") if c],
                    Path(a.pending), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), folder / "runs",
                    float(env["SIGNOFF_VDD"]), lines.append, a.jobs, a.cache.resolve() if a.cache else None)
    except (BenchError, LibertyError, spice.SpiceError, kit.KitError, ValueError) as err:
        detail.write_text("\n".join(lines + [f"ERROR {err}"]) + "\n")
        print(f"qcrit bench: {err}", file=sys.stderr)
        return 1
    detail.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"# {line}")
    print(f"misses = {res['misses']}")
    print(f"unlisted = {res['unlisted']}")
    print(f"left_out = {res['left_out']}")
    print(f"judged = {res['judged']}")
    (folder / "transients.txt").write_text(f"{res['transients']}\n")
    return 0 if res["judged"] > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
