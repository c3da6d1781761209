"""The designed experiment of a Qcrit surface: its runs in ngspice, the fit, the fresh points, the JSON."""
from __future__ import annotations

import json
import multiprocessing as mp
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nequa import doe, kit, params, qcrit, spice, surface
from nequa.cells import kind_of, static_states
from nequa.reports import commit_of_tree
from nequa.reports.surface import main_effect_fc

STATE_LOAD_FF = 2.88     # the load at which the least-Qcrit state of each strike is chosen
PREDICTOR_RUNS = 30      # design runs opened at the scaled centre value before the quadratic takes over
PROGRESS_RUNS = 10       # a progress line each time a surface has finished this many more runs
BATCH_PROGRESS_RUNS = 100


class ExperimentError(RuntimeError):
    """A surface that cannot be built: no use-case-1 result to choose its state, or a failed run."""


@dataclass(frozen=True)
class Target:
    cell: str
    corner: str
    state: str
    when: str
    strike: str
    pin: str
    tau_rise_ps: float
    tau_fall_ps: float
    passed_over: tuple[str, ...] = ()    # failed states of use case 1 that could have had the least Qcrit

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.state}_{self.strike}"


def choose_state(results: Path, cell: str, corner: str, strike: str) -> tuple[str, str, tuple[str, ...]]:
    """The state of least Qcrit at 2.88 fF among the states of STRIKE in the use-case-1 result RESULTS, and
    the failed states passed over: those of STRIKE, and those that failed before their level was known, each
    as 'STATE (WHEN): failure'."""
    try:
        res = json.loads(results.read_text())
    except (OSError, ValueError) as err:
        raise ExperimentError(f"{cell}: no readable use-case-1 result {results}: {err}") from err
    best, passed = None, []
    for s in res.get("states", []):
        if s.get("failure"):
            if s.get("strike") in (strike, None):
                passed.append(f"{s.get('state')} ({s.get('when')}): {s['failure']}")
            continue
        if s.get("strike") != strike:
            continue
        loads = s.get("loads_ff", [])
        if STATE_LOAD_FF not in loads or len(s.get("qcrit_c", [])) != len(loads):
            raise ExperimentError(f"{results}: state {s.get('state')} has no Qcrit at {STATE_LOAD_FF} fF")
        q = s["qcrit_c"][loads.index(STATE_LOAD_FF)]
        if best is None or q < best[0]:
            best = (q, s["state"], s["when"])
    if best is None:
        raise ExperimentError(f"{results}: no {strike}-strike state with a Qcrit")
    return best[1], best[2], tuple(passed)


def physical_summary() -> list[dict]:
    return [{"name": i.name, "input": i.what, "parameter": i.parameter, "low": i.low, "high": i.high,
             "unit": i.unit, "applied": i.applied} for i in params.INPUTS]


# RUNS

_WORKER: dict = {}


def _init_worker(ids, run_root: str) -> None:
    _WORKER["folder"] = Path(run_root) / f"w{ids.get()}"


_NOMINAL: dict = {}


def checked_level(target: Target, state, header: Path, netlist: Path, folder: Path, vdd: float,
                  cache: Path | None) -> tuple[dict[str, float], float]:
    """Nodes of the DC operating point and its supply current (A); a failed one, one drawing more than
    leakage, or one with the struck node on the wrong rail raises SearchFailure."""
    high, supply_a, nodes = qcrit.level(target.cell, kit.cell_ports(target.cell), state, header, netlist, folder,
                                        kit.osdi_file(), vdd, cache, target.pin)
    if not abs(supply_a) <= qcrit.FALSE_SOLUTION_A:
        raise qcrit.SearchFailure(f"the operating point draws {supply_a:.3g} A from the supply")
    if qcrit.strike_for(high) != target.strike:
        raise qcrit.SearchFailure(f"DC level {'high' if high else 'low'} cannot take a {target.strike}-strike")
    return nodes, supply_a


def nominal_nodes(target: Target, netlist: Path, folder: Path, cache: Path | None) -> dict[str, float]:
    """Nodes of TARGET's state on the nominal card at the corner VDD, once per process."""
    key = (target.cell, target.corner, target.state, str(netlist))
    if key not in _NOMINAL:
        x = np.zeros(len(params.INPUTS))
        x[5] = params.normalised({"load_ff": STATE_LOAD_FF}, target.corner)[5]
        header = params.write_header(target.corner, kit.split_cell_name(target.cell)[1], x, None, folder)
        state = next(s for s in static_states(kind_of(target.cell).inputs) if s.name == target.state)
        try:
            _NOMINAL[key] = checked_level(target, state, header, netlist, folder, kit.CORNERS[target.corner]["vdd"],
                                          cache)[0]
        except spice.SpiceError as err:
            raise qcrit.SearchFailure(f"nominal operating point: {err}") from err
    return _NOMINAL[key]


def point_level(target: Target, state, header: Path, netlist: Path, folder: Path, vdd: float,
                cache: Path | None) -> tuple[dict[str, float], str, float]:
    """Nodes of the state at the point, how they were found and the supply current (A) there: the DC
    operating point, or where it fails, draws far more than leakage or puts the struck node on the wrong
    rail, a transient settled from the nominal operating point."""
    try:
        nodes, supply_a = checked_level(target, state, header, netlist, folder, vdd, cache)
        return nodes, "operating point", supply_a
    except (qcrit.SearchFailure, spice.SpiceError) as err:
        reason = str(err)
    scale = vdd / kit.CORNERS[target.corner]["vdd"]
    guess = {k: v * scale for k, v in nominal_nodes(target, netlist, folder / "nominal", cache).items()}
    nodes, supply_a = qcrit.settle(target.cell, kit.cell_ports(target.cell), state, header, netlist, folder,
                                   kit.osdi_file(), vdd, guess, target.pin)
    high = nodes[target.pin.lower()] > vdd / 2
    if qcrit.strike_for(high) != target.strike:
        raise qcrit.SearchFailure(f"settled level {'high' if high else 'low'} cannot take a {target.strike}-strike")
    return nodes, f"settled ({reason[:160]})", supply_a


def run_point(target: Target, x, deviations, predicted_fc: float | None, folder: Path, netlist: Path,
              cache: Path | None = None, rel_tol: float = qcrit.REL_TOL, threshold_fc: float | None = None,
              search: bool = True) -> dict:
    """One Qcrit search at point X: card and header for the point, DC operating point, search opened at
    PREDICTED_FC (None: the use-case-1 bracket) and bisected to REL_TOL. With THRESHOLD_FC, whether a strike
    of that charge flips the node: one more transient where it lies inside the final bracket, or with SEARCH
    false the one transient of the point. Failures are returned, not raised."""
    x = np.asarray(x, dtype=float)
    vdd = params.vdd_v(x, target.corner)
    load = params.load_ff(x)
    out = {"x": [round(float(v), 6) for v in x], "vdd_v": round(vdd, 6), "load_ff": round(load, 6),
           "predicted_start_fc": predicted_fc, "transients": 0, "failure": None}
    before = os.times()
    try:
        header = params.write_header(target.corner, kit.split_cell_name(target.cell)[1], x, deviations, folder)
        state = next(s for s in static_states(kind_of(target.cell).inputs) if s.name == target.state)
        ports = kit.cell_ports(target.cell)
        osdi = kit.osdi_file()
        nodes, out["level"], out["supply_a"] = point_level(target, state, header, netlist, folder, vdd, cache)
        if out["level"] != "operating point":
            out["settle_transients"] = 1
        ic = spice.ic_lines(nodes, {"xdut.": "xdut.", target.pin.lower(): target.pin})
        bench = qcrit.StrikeBench(target.cell, ports, state, target.strike, load, vdd, header, netlist, folder,
                                  osdi, target.tau_rise_ps, target.tau_fall_ps, cache, target.pin, ic)
        estimate = qcrit.first_estimate_fc(load, vdd, target.tau_fall_ps)
        try:
            if not search:
                if threshold_fc is None:
                    raise ValueError("a run without a search needs a threshold")
                out.update(threshold_fc=threshold_fc, bracket="threshold only",
                           below_threshold=flips_at(bench.flips, 0.0, float("inf"), threshold_fc))
            else:
                if predicted_fc is None:
                    found, bracket = qcrit.search(bench.flips, estimate, rel_tol), "estimate"
                else:
                    found, bracket = qcrit.search_predicted(bench.flips, predicted_fc, estimate, rel_tol)
                out.update(lo_fc=found.lo_fc, hi_fc=found.qcrit_fc, qcrit_fc=0.5 * (found.lo_fc + found.qcrit_fc),
                           bracket=bracket)
                if threshold_fc is not None:
                    out["threshold_fc"] = threshold_fc
                    out["below_threshold"] = flips_at(bench.flips, found.lo_fc, found.qcrit_fc, threshold_fc)
        finally:
            out["transients"] = bench.runs + out.get("settle_transients", 0)
    except (qcrit.SearchFailure, spice.SpiceError, params.CardError) as err:
        out["failure"] = str(err)
    after = os.times()
    out["ngspice_cpu_s"] = round(after.children_user - before.children_user
                                 + after.children_system - before.children_system, 3)
    return out


def flips_at(flips, lo_fc: float, hi_fc: float, threshold_fc: float) -> bool:
    """Whether a strike of THRESHOLD_FC flips the node, given that LO_FC does not and HI_FC does: decided by
    the bracket outside it, by one more run inside it."""
    if threshold_fc >= hi_fc:
        return True
    if threshold_fc <= lo_fc:
        return False
    try:
        return bool(flips(threshold_fc))
    except (spice.SpiceError, qcrit.Unrecovered) as err:
        raise qcrit.SearchFailure(f"at the threshold {threshold_fc:.4g} fC: {err}") from err


def _job(args):
    key, target, x, deviations, predicted_fc, netlist, cache = args
    if key[1][0] == "centre":
        return key, centre_search(target, _WORKER["folder"], Path(netlist), Path(cache) if cache else None)
    return key, run_point(target, x, deviations, predicted_fc, _WORKER["folder"], Path(netlist),
                          Path(cache) if cache else None)


class Plan:
    """Runs, fresh points and their predictions of one surface, filled stage by stage."""

    def __init__(self, target: Target, inputs: int = len(params.INPUTS)):
        self.target = target
        self.design = doe.design(inputs)
        self.fresh_x = doe.fresh(inputs)
        self.corner_x = doe.corners(inputs)
        self.fitted_corners = fitted_corners(self.design, self.corner_x)
        # non-critical parameters drawn in the hypercube and centre runs; the corner runs at nominal, as the
        # searched corners and fresh points are, so that a corner's leave-one-out error is its error at nominal
        self.drawn = params.noncritical_draws(doe.DESIGN_RUNS + doe.CENTRE_RUNS, doe.NONCRITICAL_SEED)
        # Every surface is used at nominal non-critical parameters, so the draws' own sample means would go into
        # the intercept: they are taken off over the hypercube runs and, apart, over the centre runs.
        used = params.centred(self.drawn, (doe.DESIGN_RUNS, doe.CENTRE_RUNS))
        self.deviations = [used[i] if i < len(used) else None for i in range(len(self.design))]
        self.centre_index = doe.DESIGN_RUNS
        self.runs: dict[int, dict] = {}
        self.fresh: dict[int, dict] = {}
        self.corners: dict[int, dict] = {}
        self.centre_check: dict[int, dict] = {}
        self.predictor = "load estimate"

    def scaled(self, x) -> float:
        centre = self.runs[self.centre_index]
        q0, c0, v0 = centre["qcrit_fc"], centre["load_ff"], centre["vdd_v"]
        return q0 * (params.load_ff(x) + 1.0) * params.vdd_v(x, self.target.corner) / ((c0 + 1.0) * v0)

    def stage(self, number: int) -> list[tuple]:
        """Jobs of stage NUMBER: 1 the first centre run, 2 the first design runs at the scaled centre value,
        3 the rest of the design and the fresh points at the quadratic of the runs so far."""
        if number == 1:
            return [(("run", self.centre_index), self.design[self.centre_index], self.deviations[self.centre_index],
                     None)]
        if number == 2:
            self.predictor = "centre value scaled by (Cload + 1 fF) * VDD"
            return [(("run", i), self.design[i], self.deviations[i], self.scaled(self.design[i]))
                    for i in range(PREDICTOR_RUNS)]
        done = sorted(self.runs)
        terms = surface.quadratic_terms(self.design.shape[1])
        try:
            early = surface.fit(self.design[done], np.array([self.runs[i]["qcrit_fc"] for i in done]), terms)
            predict = lambda x: float(surface.predict(terms, early.coef, x)[0])  # noqa: E731
            self.predictor = f"quadratic of the first {len(done)} runs"
        except surface.FitError:
            predict = self.scaled
            self.predictor = "centre value scaled by (Cload + 1 fF) * VDD"
        jobs = [(("run", i), self.design[i], self.deviations[i], predict(self.design[i]))
                for i in range(len(self.design)) if i not in self.runs]
        jobs += [(("fresh", i), self.fresh_x[i], None, predict(self.fresh_x[i])) for i in range(len(self.fresh_x))]
        jobs += [(("corner", i), self.corner_x[i], None, predict(self.corner_x[i])) for i in self.simulated_corners]
        jobs += [(("centre", 0), np.zeros(self.design.shape[1]), None, None)]
        return jobs

    @property
    def simulated_corners(self) -> list[int]:
        """Corners judged by a search of their own: those that are not design runs."""
        return [i for i in range(len(self.corner_x)) if i not in self.fitted_corners]

    def take(self, key, res: dict) -> None:
        {"run": self.runs, "fresh": self.fresh, "corner": self.corners,
         "centre": self.centre_check}[key[0]][key[1]] = res

    @property
    def planned(self) -> int:
        return len(self.design) + len(self.fresh_x) + len(self.simulated_corners) + 1

    @property
    def finished(self) -> int:
        return len(self.runs) + len(self.fresh) + len(self.corners) + len(self.centre_check)

    def failures(self) -> list[str]:
        return [f"{kind} {i}: {r['failure']}"
                for kind, store in (("run", self.runs), ("fresh", self.fresh), ("corner", self.corners),
                                    ("centre check", self.centre_check))
                for i, r in sorted(store.items()) if r["failure"]]


def fitted_corners(design: np.ndarray, corner_x: np.ndarray) -> dict[int, int]:
    """Corner index -> the first design run at that corner."""
    rows = {tuple(row): r for r, row in reversed(list(enumerate(design.tolist())))}
    return {i: rows[tuple(c)] for i, c in enumerate(corner_x.tolist()) if tuple(c) in rows}


def worker_pool(folder: Path, workers: int):
    """WORKERS processes, each with its own run folder under FOLDER."""
    ids = mp.Manager().Queue()
    for i in range(workers):
        ids.put(i)
    return mp.Pool(workers, initializer=_init_worker, initargs=(ids, str(folder)))


class Progress:
    """Progress lines by count: one for a surface every PROGRESS_RUNS finished runs and at its last, one for
    the batch every BATCH_PROGRESS_RUNS finished runs, when a surface is done and at the end of a stage."""

    def __init__(self, plans: list[Plan], log):
        self.plans, self.log = plans, log
        self.stopped: set[int] = set()
        self.since_batch = 0

    def done(self, n: int) -> bool:
        plan = self.plans[n]
        return plan.finished == plan.planned or n in self.stopped

    def batch(self) -> None:
        done = sum(self.done(n) for n in range(len(self.plans)))
        finished = sum(p.finished for p in self.plans)
        planned = sum(p.planned for p in self.plans)
        self.log(f"batch: {done} of {len(self.plans)} surfaces done ({len(self.stopped)} stopped on a failed run), "
                 f"{finished} of {planned} runs done")
        self.since_batch = 0

    def took(self, n: int) -> None:
        plan = self.plans[n]
        self.since_batch += 1
        if plan.finished % PROGRESS_RUNS == 0 or plan.finished == plan.planned:
            self.log(f"{plan.target.name}: {plan.finished} of {plan.planned} runs done, "
                     f"{len(plan.failures())} failed")
        if plan.finished == plan.planned or self.since_batch >= BATCH_PROGRESS_RUNS:
            self.batch()

    def stage_end(self, number: int) -> None:
        for n, plan in enumerate(self.plans):
            if plan.failures():
                self.stopped.add(n)
            self.log(f"{plan.target.name}: stage {number}, {len(plan.runs)} runs and {len(plan.fresh)} fresh points "
                     f"done, {len(plan.failures())} failed")
        self.batch()


def run_plans(plans: list[Plan], folder: Path, netlists: Path, workers: int, cache: Path | None, log) -> None:
    """The three stages of every plan, the plans side by side in one pool; a plan with a failed run stops."""
    progress = Progress(plans, log)
    with worker_pool(folder, workers) as pool:
        for number in (1, 2, 3):
            jobs = []
            for n, plan in enumerate(plans):
                if plan.failures():
                    continue
                netlist = netlists / kit.split_cell_name(plan.target.cell)[1] / f"{plan.target.cell}.sp"
                jobs += [((n, key), plan.target, x, dev, pred, str(netlist), str(cache) if cache else None)
                         for key, x, dev, pred in plan.stage(number)]
            jobs.sort(key=lambda j: j[0][1][0] != "run")
            for (n, key), res in pool.imap_unordered(_job, jobs):
                plans[n].take(key, res)
                progress.took(n)
            progress.stage_end(number)


# FIT AND ACCEPTANCE

def judge_corners(plan: Plan, fitted: surface.Fit, design_y: np.ndarray, terms: list[str]) -> list[dict]:
    """Every corner against the bound: one that is a design run by its leave-one-out error e_i/(1 - h_ii)
    (thesis B.10), never its fitted residual; the others by their own search against the surface."""
    out = []
    for i, x in enumerate(plan.corner_x):
        if i in plan.fitted_corners:
            r = plan.fitted_corners[i]
            loo_fc = float(fitted.residuals[r] / (1.0 - fitted.leverage[r]))
            simulated, predicted = float(design_y[r]), float(design_y[r] - loo_fc)
            entry = {"x": [float(v) for v in x], "judged_by": "leave-one-out", "design_run": r,
                     "leverage": float(fitted.leverage[r]), "fitted_fc": float(fitted.fitted[r])}
        else:
            entry = dict(plan.corners[i], judged_by="search")
            simulated = float(plan.corners[i]["qcrit_fc"])
            predicted = float(surface.predict(terms, fitted.coef, x)[0])
        ratio = float(surface.unseen_ratio([simulated], [predicted])[0])
        out.append(dict(entry, simulated_fc=simulated, predicted_fc=predicted, error_fc=predicted - simulated,
                        ratio=ratio))
    return out


def worst_of(points: list[dict]) -> dict:
    """Index, point, ratio, error and simulated value of the point farthest outside its bound (the first of
    equal ones)."""
    worst = int(np.argmax([p["ratio"] for p in points]))
    p = points[worst]
    return {"index": worst, "x": p["x"], "ratio": p["ratio"], "error_fc": p["error_fc"],
            "simulated_fc": p["simulated_fc"], "judged_by": p["judged_by"]}


def noncritical_of(deviation) -> dict | str:
    """The relative deviations of a run's non-critical parameters by model and name, or 'nominal'."""
    if deviation is None:
        return "nominal"
    return {f"{pol}_{p}": round(float(deviation[r][c]), 6) for r, pol in enumerate("np")
            for c, p in enumerate(params.NONCRITICAL)}


def group_means(deviations: np.ndarray) -> dict:
    """Mean relative deviation of each non-critical parameter over the hypercube runs and over the centre runs."""
    groups = {"hypercube": deviations[:doe.DESIGN_RUNS], "centre": deviations[doe.DESIGN_RUNS:]}
    return {name: {f"{pol}_{p}": float(block[:, r, c].mean()) for r, pol in enumerate("np")
                   for c, p in enumerate(params.NONCRITICAL)} for name, block in groups.items()}


def centre_search(target: Target, folder: Path, netlist: Path, cache: Path | None = None) -> dict:
    """The centre check's direct search: every x at 0, non-critical parameters nominal, from the use-case-1
    bracket to DIRECT_REL_TOL."""
    return run_point(target, np.zeros(len(params.INPUTS)), None, None, folder, netlist, cache,
                     rel_tol=DIRECT_REL_TOL)


def centre_bias(check: dict, terms: list[str], coef) -> dict:
    """The centre search CHECK with the surface's value there and its bias in % of the search."""
    predicted = float(surface.predict(terms, coef, np.zeros(len(params.INPUTS)))[0])
    simulated = float(check["qcrit_fc"])
    return dict(check, rel_tol=DIRECT_REL_TOL, noncritical="nominal", simulated_fc=simulated, predicted_fc=predicted,
                bias_pct=100.0 * (predicted - simulated) / simulated)


def finish(plan: Plan) -> dict:
    """The surface record: fit on the design runs, ANOVA, fresh points against the fit, acceptance."""
    t = plan.target
    design_y = np.array([plan.runs[i]["qcrit_fc"] for i in range(len(plan.design))])
    terms = surface.quadratic_terms(plan.design.shape[1])
    fitted = surface.fit(plan.design, design_y, terms)
    table = surface.anova(plan.design, design_y, fitted)
    simulated = np.array([plan.fresh[i]["qcrit_fc"] for i in range(len(plan.fresh_x))])
    predicted = surface.predict(terms, fitted.coef, plan.fresh_x)
    ratios = surface.unseen_ratio(simulated, predicted)
    worst, worst_ratio = surface.worst_unseen(simulated, predicted)
    runs = [dict(plan.runs[i], noncritical=noncritical_of(plan.deviations[i])) for i in range(len(plan.design))]
    fresh = [dict(plan.fresh[i], simulated_fc=float(simulated[i]), predicted_fc=float(predicted[i]),
                  error_fc=float(predicted[i] - simulated[i]), ratio=float(ratios[i]))
             for i in range(len(plan.fresh_x))]
    corners = judge_corners(plan, fitted, design_y, terms)
    worst_corner = worst_of(corners)
    centre = centre_bias(plan.centre_check[0], terms, fitted.coef)
    searched = runs + fresh + [plan.corners[i] for i in plan.simulated_corners] + [centre]
    transients = sum(r["transients"] for r in searched)
    return {
        "cell": t.cell, "corner": t.corner, "state": t.state, "when": t.when, "strike": t.strike, "pin": t.pin,
        "tau_rise_ps": t.tau_rise_ps, "tau_fall_ps": t.tau_fall_ps, "state_load_ff": STATE_LOAD_FF,
        "passed_over": list(t.passed_over),
        "inputs": physical_summary(),
        "seeds": {"design": doe.DESIGN_SEED, "fresh": doe.FRESH_SEED, "noncritical": doe.NONCRITICAL_SEED},
        "noncritical": {"parameters": list(params.NONCRITICAL), "sigma_rel": params.NONCRITICAL_SIGMA,
                        "drawn_in_runs": doe.DESIGN_RUNS + doe.CENTRE_RUNS, "corner_runs": "nominal",
                        "fresh_points": "nominal", "searched_corners": "nominal", "centre_check": "nominal",
                        "centring": "sample mean of each parameter taken off over the hypercube runs and, apart, "
                                    "over the centre runs",
                        "mean_drawn": group_means(plan.drawn),
                        "mean_used": group_means(np.array(plan.deviations[:len(plan.drawn)]))},
        "search": {"rel_tol": qcrit.REL_TOL, "value": "bracket midpoint (lo + hi) / 2",
                   "predictor_after_stage_2": plan.predictor},
        "terms": terms, "coef_fc": [float(c) for c in fitted.coef],
        "r2": fitted.r2, "r2_press": fitted.r2_press, "press": fitted.press, "anova": table,
        "worst_unseen": {"index": int(worst), "ratio": float(worst_ratio),
                         "error_fc": float(predicted[worst] - simulated[worst]),
                         "simulated_fc": float(simulated[worst])},
        "worst_corner": worst_corner,
        "centre_check": centre,
        "acceptance": {"bound": "max(5 % of simulated, 0.02 fC)", "fresh_points": len(fresh),
                       "corners": len(corners), "corners_fitted": len(plan.fitted_corners),
                       "fitted_corners_judged_by": "leave-one-out error e_i/(1 - h_ii)"},
        "accepted": bool(surface.accepted(simulated, predicted) and worst_corner["ratio"] <= 1.0),
        "transients": transients,
        "transients_per_run": round(transients / len(searched), 2),
        "ngspice_cpu_s": round(sum(r["ngspice_cpu_s"] for r in searched), 1),
        "runs": runs, "fresh": fresh, "corners": corners,
    }


def _json_safe(value):
    if isinstance(value, dict):
        return {k: _json_safe(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_json_safe(v) for v in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def write(record: dict, out: Path) -> Path:
    """OUT/surface/CELL/STATE_STRIKE.json when accepted, else the same name ending .rejected.json (the other
    one removed, so that a rejected rebuild never leaves an earlier accepted surface behind)."""
    folder = out / "surface" / record["cell"]
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{record['state']}_{record['strike']}"
    accepted, rejected = folder / f"{stem}.json", folder / f"{stem}.rejected.json"
    target, other = (accepted, rejected) if record["accepted"] else (rejected, accepted)
    tmp = target.with_suffix(".tmp")
    tmp.write_text(json.dumps(_json_safe(record), indent=1) + "\n")
    tmp.rename(target)
    other.unlink(missing_ok=True)
    return target


def build(targets: list[Target], out: Path, workers: int, cache: Path | None, command: str, log=print) -> dict:
    """Every target's experiment, fit and file; returns the run summary, which OUT/surface/run.json and
    left_out.txt take in beside the other surfaces' records."""
    from nequa import run_records
    run_records.read_runs(out / "surface", "surface")
    netlists = out / "netlists"
    for cell in sorted({t.cell for t in targets}):
        kit.write_netlist(cell, netlists)
    plans = [Plan(t) for t in targets]
    t0 = time.time()
    run_plans(plans, out / "runs" / "surface", netlists, workers, cache, log)
    wall_s = time.time() - t0
    summary = {"command": command, "commit": commit_of_tree(), "jobs": workers, "wall_s": round(wall_s, 1),
               "surfaces": [], "left_out": []}
    lines, written = [], {}
    for plan in plans:
        t = plan.target
        failed = plan.failures()
        if failed:
            why = f"{len(failed)} failed runs, first {failed[0]}"
            summary["left_out"].append({"surface": t.name, "reason": why})
            lines.append(f"{t.name} ({t.when}, {t.strike}-strike): {why}")
            log(f"{t.name}: left out, {why}")
            continue
        try:
            record = finish(plan)
        except surface.FitError as err:
            summary["left_out"].append({"surface": t.name, "reason": f"fit: {err}"})
            lines.append(f"{t.name} ({t.when}, {t.strike}-strike): fit: {err}")
            continue
        record["generated_by"] = command
        record["commit"] = summary["commit"]
        path = write(record, out)
        written[t.name] = path
        worst = record["worst_unseen"]
        entry = {"surface": t.name, "file": str(path), "accepted": record["accepted"],
                 "passed_over": list(t.passed_over), "r2": record["r2"],
                 "r2_press": record["r2_press"], "f1": record["anova"]["f1"], "f2": record["anova"]["f2"],
                 "case": record["anova"]["case"], "worst_unseen_ratio": worst["ratio"],
                 "worst_corner_ratio": record["worst_corner"]["ratio"],
                 "centre_bias_pct": record["centre_check"]["bias_pct"],
                 "transients": record["transients"], "transients_per_run": record["transients_per_run"],
                 "ngspice_cpu_s": record["ngspice_cpu_s"]}
        summary["surfaces"].append(entry)
        if not record["accepted"]:
            why = rejection(record)
            summary["left_out"].append({"surface": t.name, "reason": why})
            lines.append(f"{t.name} ({t.when}, {t.strike}-strike): {why}")
    for plan in plans:
        remove_stale(out, plan.target, written.get(plan.target.name))
    run = run_records.surface_run(_json_safe(summary), [t.name for t in targets], lines)
    run_records.add(out / "surface", "surface", run)
    return summary


def remove_stale(out: Path, target: Target, written: Path | None) -> None:
    """Every file of TARGET's cell and strike but WRITTEN, the one this build wrote (None: left out). A build has
    one surface per cell and strike, and one left out must not leave an earlier surface for Liberty to read."""
    folder = out / "surface" / target.cell
    for pattern in (f"*_{target.strike}.json", f"*_{target.strike}.rejected.json"):
        for path in folder.glob(pattern):
            if path != written:
                path.unlink()


def rejection(record: dict) -> str:
    """The worst fresh point and the worst corner, each with its point, error and ratio to the bound."""
    fresh, corner = record["worst_unseen"], record["worst_corner"]
    x = record["fresh"][fresh["index"]]["x"]
    return (f"worst fresh-point error {fresh['error_fc']:+.4f} fC at {fresh['simulated_fc']:.4f} fC, "
            f"x = {_point(x)}, {fresh['ratio']:.2f} of the bound; worst corner error {corner['error_fc']:+.4f} fC "
            f"at {corner['simulated_fc']:.4f} fC, x = {_point(corner['x'])}, {corner['ratio']:.2f} of the bound "
            f"({corner['judged_by']})")


def _point(x) -> str:
    return "(" + ", ".join(f"{v:+.3g}" for v in x) + ")"


def targets_of(out: Path, names: list[tuple[str, str]], corner: str, tau_rise_ps: float,
               tau_fall_ps: float) -> list[Target]:
    """One target per (cell, strike) in NAMES, at the least-Qcrit state of that strike in OUT's results."""
    targets = []
    for cell, strike in names:
        state, when, passed = choose_state(out / "qcrit" / corner / f"{cell}.json", cell, corner, strike)
        targets.append(Target(cell, corner, state, when, strike, kind_of(cell).output, tau_rise_ps, tau_fall_ps,
                              passed))
    return targets


# SECOND SIMULATION

MAIN_EFFECT_TOL = 0.10       # fitted against direct main effect
DIRECT_REL_TOL = 0.001       # the direct searches resolve 0.1 %, so that 0.5 % brackets do not blur the effect


def target_of(record: dict) -> Target:
    return Target(record["cell"], record["corner"], record["state"], record["when"], record["strike"],
                  record["pin"], float(record["tau_rise_ps"]), float(record["tau_fall_ps"]))


def main_effect(record: dict, input_name: str) -> float:
    """Fitted change of Qcrit (fC) from x_i = -1 to x_i = +1, every other input at 0."""
    return main_effect_fc(record["terms"], record["coef_fc"], _input_index(input_name))


def _input_index(input_name: str) -> int:
    if input_name not in params.NAMES:
        raise ExperimentError(f"unknown input {input_name}: one of {', '.join(params.NAMES)}")
    return params.NAMES.index(input_name)


def direct_main_effect(path: Path, input_name: str, folder: Path, command: str) -> dict:
    """The fitted main effect of INPUT_NAME on the surface at PATH against two direct searches at x_i = -1
    and +1 (other inputs 0, non-critical parameters nominal), each from the use-case-1 bracket."""
    record = read_surface(path)
    target = target_of(record)
    index = _input_index(input_name)
    netlist = kit.write_netlist(target.cell, folder / "netlists")
    direct = []
    for side in (-1.0, 1.0):
        x = np.zeros(len(params.INPUTS))
        x[index] = side
        res = run_point(target, x, None, None, folder / f"direct_{input_name}_{side:+.0f}", netlist,
                        rel_tol=DIRECT_REL_TOL)
        if res["failure"]:
            raise ExperimentError(f"{target.name}: direct search at {input_name} = {side:+.0f}: {res['failure']}")
        direct.append({k: res[k] for k in ("x", "qcrit_fc", "lo_fc", "hi_fc", "transients", "ngspice_cpu_s")})
    fit_fc = main_effect(record, input_name)
    direct_fc = direct[1]["qcrit_fc"] - direct[0]["qcrit_fc"]
    if direct_fc == 0:
        raise ExperimentError(f"{target.name}: the direct searches at {input_name} = -1 and +1 gave one value")
    ratio = fit_fc / direct_fc
    return {"surface": target.name, "file": str(path), "input": input_name, "fit_fc": fit_fc,
            "direct": direct, "direct_fc": direct_fc, "ratio": ratio, "within": MAIN_EFFECT_TOL,
            "rel_tol": DIRECT_REL_TOL, "agrees": bool(abs(ratio - 1) <= MAIN_EFFECT_TOL),
            "command": command, "commit": commit_of_tree()}


def _centre_job(args):
    name, target, netlist = args
    return name, centre_search(target, _WORKER["folder"], Path(netlist))


def centre_checks(folder: Path, run_folder: Path, workers: int, command: str) -> dict:
    """The centre check of every written surface under FOLDER (CELL/STATE_STRIKE.json) as nequa surface makes
    it: a direct search at the centre, non-critical parameters nominal, from the use-case-1 bracket to 0.1 %,
    against the surface's intercept. For surfaces written before the check was part of the record."""
    paths = sorted(p for p in folder.glob("*/*.json") if not p.name.endswith(".rejected.json"))
    if not paths:
        raise ExperimentError(f"no written surface under {folder}")
    run_file = folder / "run.json"
    try:
        built = json.loads(run_file.read_text())
        built_by = {"command": built["command"], "commit": built["commit"]}
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise ExperimentError(f"{run_file}: no readable command and commit of the build: {err}") from err
    records = {path: read_surface(path) for path in paths}
    netlists = run_folder / "netlists"
    jobs = []
    for path, record in records.items():
        target = target_of(record)
        jobs.append((str(path), target, str(kit.write_netlist(target.cell, netlists))))
    with worker_pool(run_folder / "runs", workers) as pool:
        done = dict(pool.imap_unordered(_centre_job, jobs))
    rows, failed = [], []
    for path, record in records.items():
        res = done[str(path)]
        name = target_of(record).name
        if res["failure"]:
            failed.append(f"{name}: {res['failure']}")
            continue
        check = centre_bias(res, record["terms"], record["coef_fc"])
        rows.append({"surface": name, **{k: check[k] for k in ("predicted_fc", "simulated_fc", "lo_fc", "hi_fc",
                                                                "transients", "bias_pct")}})
    if failed:
        raise ExperimentError(f"{len(failed)} centre searches failed; first {failed[0]}")
    return {"generated_by": command, "commit": commit_of_tree(), "surfaces_built_by": built_by,
            "rel_tol": DIRECT_REL_TOL, "noncritical": "nominal", "surfaces": rows}


def log_stderr(line: str) -> None:
    print(f"nequa surface: {line}", file=sys.stderr, flush=True)


SURFACE_KEYS = {"cell": str, "corner": str, "state": str, "when": str, "strike": str, "terms": list, "coef_fc": list,
                "r2": float, "r2_press": float, "anova": dict, "worst_unseen": dict, "worst_corner": dict,
                "accepted": bool, "runs": list, "fresh": list, "corners": list}


def read_surface(path: Path) -> dict:
    """A written surface JSON, checked field by field; a rejected surface is never read."""
    if path.name.endswith(".rejected.json"):
        raise ExperimentError(f"{path}: a rejected surface is not read")
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise ExperimentError(f"unreadable surface {path}: {err}") from err
    if not isinstance(record, dict):
        raise ExperimentError(f"{path}: not a surface record")
    for key, kind in SURFACE_KEYS.items():
        value = record.get(key)
        if kind is float:
            ok = isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)
        else:
            ok = isinstance(value, kind)
        if not ok:
            raise ExperimentError(f"{path}: field '{key}' missing or not {kind.__name__}")
    if len(record["terms"]) != len(record["coef_fc"]) or not all(
            isinstance(c, (int, float)) and np.isfinite(c) for c in record["coef_fc"]):
        raise ExperimentError(f"{path}: terms and coef_fc differ in length or hold a non-number")
    if not record["accepted"]:
        raise ExperimentError(f"{path}: the surface is marked rejected")
    return record
