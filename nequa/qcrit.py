"""Qcrit of a cell node: bracket and bisection on a flip test, then a 0.98 x / 1.02 x confirmation.

The search works on any flip oracle `flips(q_fc) -> bool`, which raises SpiceError
(or Unrecovered) when it cannot decide; the ngspice oracle is `StrikeBench.flips`.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from nequa import kit, spice
from nequa.cells import State, kind_of, output_high, strike_for

MAX_DOUBLINGS = 6          # bracket: at most 64 x the first estimate
REL_TOL = 0.005            # bisection stops when hi - lo <= 0.5 % of hi
MAX_HALVINGS = 30
MAX_WINDOW_DOUBLINGS = 3   # a sub-critical run that has not recovered is run again with the window doubled
RECOVERED_FRAC = 0.10      # recovered: within 10 % of VDD of its rail at the window's end
SETTLE_PS = 20.0           # settled state before the strike
TAU_FALL_REF_PS = 20.0     # the default tau_fall; a longer pulse scales the first estimate
# Strike step ceiling: the largest that kept every state of the step-ceiling study within 0.2 % of its Qcrit
# at a 0.1 ps ceiling.
STEP_PER_TAU_RISE = 0.5
STEP_PER_TAU_FALL = 0.02
LOADS_FF = (0.72, 2.88, 11.52)
TAU_RISE_PS = 2.0
TAU_FALL_PS = 20.0


class SearchFailure(RuntimeError):
    """A state whose Qcrit could not be found; recorded and listed, never defaulted."""


class Unrecovered(RuntimeError):
    """A sub-critical run whose node did not return to its rail within the longest window."""


@dataclass
class Search:
    qcrit_fc: float
    lo_fc: float
    flips_run: int
    doublings: int
    halvings: int


def first_estimate_fc(load_ff: float, vdd_v: float, tau_fall_ps: float = TAU_FALL_PS) -> float:
    """(Cload + 1 fF) * VDD / 2, scaled by max(1, tau_fall / 20 ps) for a longer pulse (fC)."""
    return (load_ff + 1.0) * vdd_v / 2.0 * max(1.0, tau_fall_ps / TAU_FALL_REF_PS)


def search(flips, hi_fc: float, rel_tol: float = REL_TOL, max_doublings: int = MAX_DOUBLINGS,
           max_halvings: int = MAX_HALVINGS, lo_guess_fc: float | None = None) -> Search:
    """Least charge seen to flip, to within rel_tol of the bracket's upper end.

    Bracket: lo = 0, hi = the estimate, doubled (lo moved up) until the node flips, at most max_doublings
    times. With lo_guess_fc inside the bracket, one run there narrows it (hi if it flips, lo if not).
    Bisection until hi - lo <= rel_tol * hi. Returns Qcrit = hi; the threshold lies in (lo, hi].
    """
    if hi_fc <= 0:
        raise ValueError(f"first estimate must be positive, got {hi_fc} fC")
    lo = 0.0
    hi = hi_fc
    runs = 0
    doublings = 0
    try:
        while True:
            runs += 1
            if flips(hi):
                break
            if doublings == max_doublings:
                raise SearchFailure(f"no flip up to {hi:.4g} fC")
            lo = hi
            hi *= 2.0
            doublings += 1
        if lo_guess_fc is not None and lo < lo_guess_fc < hi:
            runs += 1
            if flips(lo_guess_fc):
                hi = lo_guess_fc
            else:
                lo = lo_guess_fc
    except (spice.SpiceError, Unrecovered) as err:
        raise SearchFailure(f"at {hi:.4g} fC bracket: {err}") from err
    lo, hi, halvings = bisect(flips, lo, hi, rel_tol, max_halvings)
    return Search(qcrit_fc=hi, lo_fc=lo, flips_run=runs + halvings, doublings=doublings, halvings=halvings)


def bisect(flips, lo: float, hi: float, rel_tol: float = REL_TOL,
           max_halvings: int = MAX_HALVINGS) -> tuple[float, float, int]:
    """Halve (lo, hi] until hi - lo <= rel_tol * hi; returns lo, hi and the halvings (one run each)."""
    halvings = 0
    try:
        while hi - lo > rel_tol * hi:
            if halvings == max_halvings:
                raise SearchFailure(f"bisection did not close in {max_halvings} halvings: ({lo:.6g}, {hi:.6g}] fC")
            mid = 0.5 * (lo + hi)
            if flips(mid):
                hi = mid
            else:
                lo = mid
            halvings += 1
    except (spice.SpiceError, Unrecovered) as err:
        raise SearchFailure(f"at {hi:.4g} fC bracket: {err}") from err
    return lo, hi, halvings


PREDICTED_SPAN = 0.03     # bracket opened at a prediction: +-3 %
MAX_WIDENINGS = 4         # its half-width doubles at most 4 times (+-48 %)


def search_predicted(flips, predicted_fc: float, estimate_fc: float, rel_tol: float = REL_TOL,
                     max_halvings: int = MAX_HALVINGS) -> tuple[Search, str]:
    """Qcrit bracket opened at PREDICTED_FC, widened on the side that fails; past MAX_WIDENINGS, or with no
    positive prediction, the bracket of search() from ESTIMATE_FC. Returns the search and which bracket held
    ("predicted" or "estimate"); the transients of both count in flips_run."""
    runs = 0
    lo = hi = None
    if predicted_fc > 0:
        try:
            for widening in range(MAX_WIDENINGS + 1):
                half = PREDICTED_SPAN * 2 ** widening
                if hi is None:
                    q = predicted_fc * (1 + half)
                    runs += 1
                    if flips(q):
                        hi = q
                    else:
                        lo = q
                if lo is None:
                    q = max(0.0, predicted_fc * (1 - half))
                    if q == 0.0:
                        lo = q
                    else:
                        runs += 1
                        if flips(q):
                            hi = q
                        else:
                            lo = q
                if lo is not None and hi is not None:
                    break
        except (spice.SpiceError, Unrecovered) as err:
            raise SearchFailure(f"bracket at the predicted {predicted_fc:.4g} fC: {err}") from err
    if lo is None or hi is None:
        found = search(flips, estimate_fc, rel_tol, max_halvings=max_halvings)
        found.flips_run += runs
        return found, "estimate"
    lo, hi, halvings = bisect(flips, lo, hi, rel_tol, max_halvings)
    return Search(qcrit_fc=hi, lo_fc=lo, flips_run=runs + halvings, doublings=0, halvings=halvings), "predicted"


def confirm(flips, qcrit_fc: float) -> str | None:
    """One run at 0.98 x (must not flip) and one at 1.02 x (must flip); None when both hold, else why."""
    below = flips(0.98 * qcrit_fc)
    above = flips(1.02 * qcrit_fc)
    if not below and above:
        return None
    if below and above:
        return f"0.98 x {qcrit_fc:.4g} fC flips"
    if not below and not above:
        return f"1.02 x {qcrit_fc:.4g} fC does not flip"
    return f"0.98 x {qcrit_fc:.4g} fC flips and 1.02 x does not"


def step_ceiling_ps(tau_rise_ps: float, tau_fall_ps: float) -> float:
    """.tran step ceiling of the strike deck, the larger of tau_rise / 2 and tau_fall / 50."""
    return max(STEP_PER_TAU_RISE * tau_rise_ps, STEP_PER_TAU_FALL * tau_fall_ps)


def window_ps(tau_fall_ps: float) -> float:
    return max(400.0, 20.0 * tau_fall_ps)


def decide(vext: float, vend: float, vdd: float, strike: str) -> bool | None:
    """Flip test on one run: True flipped, False recovered and not flipped, None not recovered yet."""
    if strike == "n":
        if vext < vdd / 2:
            return True
        return False if vend >= (1 - RECOVERED_FRAC) * vdd else None
    if strike == "p":
        if vext > vdd / 2:
            return True
        return False if vend <= RECOVERED_FRAC * vdd else None
    raise ValueError(f"strike must be 'n' or 'p', got {strike!r}")


def with_window(run_once, tau_fall_ps: float, max_doublings: int = MAX_WINDOW_DOUBLINGS) -> bool:
    """Flip decision with the window extended by count: run_once(window_ps) -> True, False or None."""
    window = window_ps(tau_fall_ps)
    for attempt in range(max_doublings + 1):
        verdict = run_once(window)
        if verdict is not None:
            return verdict
        if attempt < max_doublings:
            window *= 2
    raise Unrecovered(f"node not back within {RECOVERED_FRAC:.0%} of its rail after a {window:g} ps window "
                      f"({max_doublings} doublings)")


def write_header(corner: str, folder: Path) -> Path:
    spec = kit.CORNERS[corner]
    path = folder / f"header_{corner}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice.render("header.sp", corner=corner, model_card=kit.model_card(corner),
                                 temp_c=spec["temp"], vdd_v=spec["vdd"]))
    return path


@dataclass
class StrikeBench:
    """ngspice flip oracle for one cell, state, strike and load, in one worker's run folder."""
    cell: str
    ports: list[str]
    state: State
    strike: str
    load_ff: float
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    osdi: Path
    tau_rise_ps: float = TAU_RISE_PS
    tau_fall_ps: float = TAU_FALL_PS
    cache: Path | None = None
    pin: str = "Y"
    ic: str = ""              # .ic body: the state's DC operating point (level)
    tmax_ps: float | None = None   # .tran step ceiling; None: step_ceiling_ps(tau_rise_ps, tau_fall_ps)
    runs: int = field(default=0)

    def _run(self, q_fc: float, window: float):
        tstop = SETTLE_PS + window
        tmax = self.tmax_ps if self.tmax_ps is not None else step_ceiling_ps(self.tau_rise_ps, self.tau_fall_ps)
        deck = spice.render(
            "strike.sp", cell=self.cell, state=self.state.name, when=self.state.when, strike=self.strike,
            pin=self.pin, load_ff=self.load_ff, q_fc=f"{q_fc:.6g}", header=self.header, netlist=self.netlist,
            q_c=f"{q_fc * 1e-15:.9e}", tau_rise_s=spice.ps(self.tau_rise_ps), tau_fall_s=spice.ps(self.tau_fall_ps),
            n_strike=1 if self.strike == "n" else 0,
            input_sources=spice.input_sources(self.state.as_dict()), ports=" ".join(self.ports),
            load_f=f"{self.load_ff}f", t_strike_s=spice.ps(SETTLE_PS), tstep_s=spice.ps(tmax),
            tstop_s=spice.ps(tstop), run_stop_s=spice.ps(tstop + tmax), tmax_s=spice.ps(tmax), ic=self.ic)
        self.runs += 1
        v = spice.run(deck, self.folder, "strike", ["vmin", "vmax", "vend"], self.osdi, self.cache)
        vext = v["vmin"] if self.strike == "n" else v["vmax"]
        return decide(vext, v["vend"], self.vdd, self.strike)

    def flips(self, q_fc: float) -> bool:
        return with_window(lambda w: self._run(q_fc, w), self.tau_fall_ps)


def level(cell: str, ports: list[str], state: State, header: Path, netlist: Path, folder: Path, osdi: Path,
          vdd: float, cache: Path | None = None, pin: str = "Y") -> tuple[bool, float, dict[str, float]]:
    """DC level of PIN in STATE (True for high), the supply current drawn from VDD (A) and every node voltage."""
    def deck(optran):
        return spice.render("level.sp", cell=cell, state=state.name, when=state.when, pin=pin, header=header,
                            netlist=netlist, input_sources=spice.input_sources(state.as_dict()),
                            ports=" ".join(ports), optran=optran)
    nodes = spice.operating_point(deck, folder, osdi, cache)
    try:
        vout, supply = nodes[pin.lower()], -nodes["vvdd#branch"]
    except KeyError as err:
        raise SearchFailure(f"{cell} {state.name}: the operating point has no {err}") from err
    if 0.1 * vdd < vout < 0.9 * vdd:
        raise SearchFailure(f"{cell} {state.name}: output {vout:.3f} V is not at a rail")
    return vout > vdd / 2, supply, nodes


SETTLE_STOP_PS = 500.0
SETTLE_EARLY_PS = 400.0
SETTLED_V = 1e-4         # largest change of any node between the two samples
# A static state draws leakage only; a false DC solution of the BSIM-CMG cards draws about 100 uA
FALSE_SOLUTION_A = 10e-6


def settle(cell: str, ports: list[str], state: State, header: Path, netlist: Path, folder: Path, osdi: Path,
           vdd: float, guess: dict[str, float], pin: str = "Y") -> tuple[dict[str, float], float]:
    """Node voltages of the cell in STATE after a transient from GUESS (the nodes of an operating point of the
    same cell and state), where the DC operating point fails, and the supply current (A) at the end. A node
    that still moves fails the state."""
    names = sorted(n for n in guess if "#" not in n and (n.startswith("xdut.") or n == pin.lower()))
    if not names:
        raise SearchFailure(f"{cell} {state.name}: the guess holds no node of the cell")
    ic = spice.ic_lines({n: guess[n] for n in names}, {"xdut.": "xdut.", pin.lower(): pin})
    measures = "\n".join(f"meas tran n{i}_{t} find v({n}) at={time:g}p"
                          for i, n in enumerate(names)
                          for t, time in (("early", SETTLE_EARLY_PS), ("stop", SETTLE_STOP_PS)))
    deck = spice.render("settle.sp", cell=cell, state=state.name, when=state.when, header=header, netlist=netlist,
                        input_sources=spice.input_sources(state.as_dict()), ports=" ".join(ports), ic=ic,
                        measures=measures, step_ps=1, stop_ps=f"{SETTLE_STOP_PS:g}",
                        run_stop_ps=f"{SETTLE_STOP_PS + 1:g}", early_ps=f"{SETTLE_EARLY_PS:g}")
    wanted = [f"n{i}_{t}" for i in range(len(names)) for t in ("early", "stop")] + ["supply_a"]
    values = spice.run(deck, folder, "settle", wanted, osdi)
    if not abs(values["supply_a"]) <= FALSE_SOLUTION_A:
        raise SearchFailure(f"{cell} {state.name}: the settled state draws {abs(values['supply_a']):.3g} A from the "
                            "supply")
    moving = [(n, values[f"n{i}_stop"] - values[f"n{i}_early"]) for i, n in enumerate(names)
              if abs(values[f"n{i}_stop"] - values[f"n{i}_early"]) > SETTLED_V]
    if moving:
        name, delta = max(moving, key=lambda m: abs(m[1]))
        raise SearchFailure(f"{cell} {state.name}: {len(moving)} nodes still move after {SETTLE_STOP_PS:g} ps, "
                            f"{name} by {delta:+.3g} V")
    nodes = {n: values[f"n{i}_stop"] for i, n in enumerate(names)}
    v = nodes.get(pin.lower())
    if v is None or 0.1 * vdd < v < 0.9 * vdd:
        raise SearchFailure(f"{cell} {state.name}: output {v} V is not at a rail after settling")
    # i(VVDD) flows into the source's + node, so the current drawn from VDD is its negative
    return nodes, -values["supply_a"]


BRACKETS = ("estimate", "previous")
PREVIOUS_SPAN = 0.15   # bracket "previous": first runs at 1.15 x and 0.85 x the carried-over estimate


def carried_estimate_fc(prev_qcrit_fc: float, prev_load_ff: float, load_ff: float, vdd_v: float) -> float:
    """Qcrit at the previous load plus the charge that takes the added load to VDD/2."""
    return prev_qcrit_fc + (load_ff - prev_load_ff) * vdd_v / 2.0


def start_point(cell: str, corner: str, state: State, folder: Path, netlist: Path, header: Path,
                cache: Path | None = None) -> tuple[bool, float, str]:
    """Output level (True for high), supply current (A) and `.ic` body of STATE's DC operating point; a failed
    operating point, or a level the function does not give, raises SearchFailure."""
    kind = kind_of(cell)
    try:
        high, supply_a, nodes = level(cell, kit.cell_ports(cell), state, header, netlist, folder, kit.osdi_file(),
                                      kit.CORNERS[corner]["vdd"], cache, kind.output)
        ic = spice.ic_lines(nodes, {"xdut.": "xdut.", kind.output.lower(): kind.output})
    except (spice.SpiceError, SearchFailure) as err:
        raise SearchFailure(f"DC level: {err}") from err
    if high != output_high(kind, state):
        raise SearchFailure(f"DC level {'high' if high else 'low'} disagrees with the function {kind.function}")
    return high, supply_a, ic


def characterise_state(cell: str, corner: str, state: State, loads_ff, folder: Path, netlist: Path,
                       header: Path, tau_rise_ps: float = TAU_RISE_PS, tau_fall_ps: float = TAU_FALL_PS,
                       cache: Path | None = None, bracket: str = "estimate") -> dict:
    """Level, strike, Qcrit per load and confirmation of one static state. Failures are returned, not raised.

    bracket "estimate" starts every load from first_estimate_fc; "previous" starts loads after the first from
    carried_estimate_fc, bracketed by one run either side (PREVIOUS_SPAN). ngspice_cpu_s is the CPU time of
    the state's ngspice runs.
    """
    if bracket not in BRACKETS:
        raise ValueError(f"bracket must be one of {BRACKETS}, got {bracket!r}")
    kind = kind_of(cell)
    out = {"cell": cell, "corner": corner, "state": state.name, "when": state.when, "pin": kind.output,
           "tau_rise_ps": tau_rise_ps, "tau_fall_ps": tau_fall_ps, "loads_ff": list(loads_ff),
           "qcrit_c": [], "lo_c": [], "transients": 0, "runs_per_load": [], "bracket": bracket, "failure": None,
           "ngspice_cpu_s": 0.0}
    before = os.times()
    try:
        return _characterise(out, cell, corner, state, loads_ff, folder, netlist, header, tau_rise_ps,
                             tau_fall_ps, cache, bracket)
    finally:
        after = os.times()
        out["ngspice_cpu_s"] = round(after.children_user - before.children_user
                                     + after.children_system - before.children_system, 3)


def _characterise(out: dict, cell: str, corner: str, state: State, loads_ff, folder: Path, netlist: Path,
                  header: Path, tau_rise_ps: float, tau_fall_ps: float, cache: Path | None, bracket: str) -> dict:
    kind = kind_of(cell)
    ports = kit.cell_ports(cell)
    vdd = kit.CORNERS[corner]["vdd"]
    osdi = kit.osdi_file()
    try:
        high, supply_a, ic = start_point(cell, corner, state, folder, netlist, header, cache)
    except SearchFailure as err:
        out["failure"] = str(err)
        return out
    out["level"] = "high" if high else "low"
    out["strike"] = strike_for(high)
    out["leakage_pw"] = supply_a * vdd * 1e12
    for load in loads_ff:
        bench = StrikeBench(cell, ports, state, out["strike"], load, vdd, header, netlist, folder, osdi,
                            tau_rise_ps, tau_fall_ps, cache, kind.output, ic)
        hi, lo_guess = first_estimate_fc(load, vdd, tau_fall_ps), None
        if bracket == "previous" and out["qcrit_c"]:
            est = carried_estimate_fc(out["qcrit_c"][-1] * 1e15, loads_ff[len(out["qcrit_c"]) - 1], load, vdd)
            hi, lo_guess = (1 + PREVIOUS_SPAN) * est, (1 - PREVIOUS_SPAN) * est
        try:
            found = search(bench.flips, hi, lo_guess_fc=lo_guess)
            why = confirm(bench.flips, found.qcrit_fc)
        except SearchFailure as err:
            out["failure"] = f"{load} fF: {err}"
        except (spice.SpiceError, Unrecovered) as err:
            out["failure"] = f"{load} fF confirmation: {err}"
        else:
            if why is not None:
                out["failure"] = f"{load} fF confirmation: {why}"
        out["transients"] += bench.runs
        out["runs_per_load"].append(bench.runs)
        if out["failure"]:
            return out
        out["qcrit_c"].append(found.qcrit_fc * 1e-15)   # records keep SI charge, as the decks take it
        out["lo_c"].append(found.lo_fc * 1e-15)
    return out
