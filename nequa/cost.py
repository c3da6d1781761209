"""What a Qcrit surface costs in ngspice against a brute-force Monte Carlo of the same fraction."""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import numpy as np

from nequa import doe, experiment, kit, params, qcrit, surface
from nequa.reports import commit_of_tree
from nequa.reports.cost import searches

FRACTION = 0.25          # the fraction below the threshold that both estimate
HALF_WIDTH = 0.05        # its 95 % confidence half-width for the brute force
Z_95 = 1.959964
MC_DRAWS = 200           # surface draws, of which every second in order of prediction is simulated
GOAL_RATIO = 0.2         # the surface's transients against the brute force's
STATE_LOAD_FF = experiment.STATE_LOAD_FF


class CostError(experiment.ExperimentError):
    """A comparison that cannot be made: no surface, or a failed search."""


def brute_force_draws(fraction: float = FRACTION, half_width: float = HALF_WIDTH) -> int:
    """Draws for a binomial fraction to +-HALF_WIDTH at 95 %: z^2 p (1 - p) / w^2, rounded up."""
    if not 0 < fraction < 1 or half_width <= 0:
        raise ValueError(f"fraction {fraction} must lie in (0, 1) and half-width {half_width} be positive")
    return math.ceil(Z_95 ** 2 * fraction * (1 - fraction) / half_width ** 2)


def goal_met(ratio: float) -> bool:
    return ratio <= GOAL_RATIO


def nominal_points(draws: np.ndarray, corner: str) -> np.ndarray:
    """Full points x1..x6 for process draws: supply at the corner VDD, load at 2.88 fF."""
    load_x = params.normalised({"load_ff": STATE_LOAD_FF}, corner)[5]
    points = np.zeros((len(draws), len(params.INPUTS)))
    points[:, :draws.shape[1]] = draws
    points[:, 5] = load_x
    return points


def confirming_subset(predicted_fc: np.ndarray) -> np.ndarray:
    """Every second draw in order of predicted Qcrit, starting with the least."""
    return np.argsort(predicted_fc, kind="stable")[::2]


def _job(args):
    key, target, x, predicted_fc, threshold_fc, netlist = args
    res = experiment.run_point(target, x, None, predicted_fc, experiment._WORKER["folder"], Path(netlist),
                               rel_tol=experiment.DIRECT_REL_TOL, threshold_fc=threshold_fc,
                               search=key[0] != "flip")
    return key, res


def _searches(jobs: list, folder: Path, workers: int) -> dict:
    with experiment.worker_pool(folder, workers) as pool:
        return dict(pool.imap_unordered(_job, jobs))


def _tally(results: list[dict], what: str) -> dict:
    failed = [r for r in results if r["failure"]]
    if failed:
        raise CostError(f"{len(failed)} of the {what} searches failed; first: {failed[0]['failure']}")
    below = sum(r["below_threshold"] for r in results)
    return {"searches": len(results), "transients": sum(r["transients"] for r in results),
            "ngspice_cpu_s": round(sum(r["ngspice_cpu_s"] for r in results), 1),
            "below": below, "fraction": below / len(results)}


def compare(qcrit_out: Path, cell: str, strike: str, out: Path, workers: int, command: str, log=print) -> dict:
    """Surface (its runs, fresh points and corners) plus 100 confirming draws, against a brute-force Monte Carlo
    whose every draw is a Qcrit search from the use-case-1 bracket, and against one whose every draw is a single
    strike of the threshold; all run in this one run. The two brute forces must agree draw by draw. The
    predicted fraction of the 100 confirming draws is the 200 draws' by construction (T is their 25 % quantile
    and the subset every second draw in order)."""
    targets = experiment.targets_of(qcrit_out, [(cell, strike)], "tt", qcrit.TAU_RISE_PS, qcrit.TAU_FALL_PS)
    t0 = time.time()
    summary = experiment.build(targets, out, workers, None, command, log)
    if summary["left_out"]:
        raise CostError(f"{targets[0].name}: the surface was left out: {summary['left_out'][0]['reason']}")
    path = Path(summary["surfaces"][0]["file"])
    record = experiment.read_surface(path)
    target = experiment.target_of(record)

    # surface draws and the threshold at their 25 % quantile
    mc_x = nominal_points(doe.process_draws(MC_DRAWS, doe.MC_SEED), "tt")
    predicted = surface.predict(record["terms"], record["coef_fc"], mc_x)
    threshold_fc = float(np.quantile(predicted, FRACTION))
    chosen = confirming_subset(predicted)

    # brute force on draws of its own seed
    count = brute_force_draws()
    brute_x = nominal_points(doe.process_draws(count, doe.BRUTE_FORCE_SEED), "tt")

    netlist = str(out / "netlists" / kit.split_cell_name(target.cell)[1] / f"{target.cell}.sp")
    jobs = [(("brute", i), target, brute_x[i], None, threshold_fc, netlist) for i in range(count)]
    jobs += [(("flip", i), target, brute_x[i], None, threshold_fc, netlist) for i in range(count)]
    jobs += [(("confirm", int(i)), target, mc_x[i], float(predicted[i]), threshold_fc, netlist) for i in chosen]
    done = _searches(jobs, out / "runs" / "cost", workers)
    wall_s = time.time() - t0
    brute = _tally([done[("brute", i)] for i in range(count)], "brute-force")
    flip = _tally([done[("flip", i)] for i in range(count)], "one-transient brute-force")
    differ = [i for i in range(count) if done[("flip", i)]["below_threshold"] != done[("brute", i)]["below_threshold"]]
    if differ:
        raise CostError(f"draw {differ[0]}: a strike of T decides otherwise than the search (and {len(differ) - 1} "
                        "more)")
    confirm = _tally([done[("confirm", int(i))] for i in chosen], "confirming")
    surface_transients = record["transients"]
    method = surface_transients + confirm["transients"]
    return {
        "command": command, "commit": commit_of_tree(), "jobs": workers, "wall_s": round(wall_s, 1),
        "surface": target.name, "file": str(path), "threshold_fc": threshold_fc, "fraction": FRACTION,
        "half_width": HALF_WIDTH, "rel_tol": experiment.DIRECT_REL_TOL,
        "seeds": {"surface_draws": doe.MC_SEED, "brute_force": doe.BRUTE_FORCE_SEED},
        "surface_runs": {"searches": searches(record), "transients": surface_transients,
                         "ngspice_cpu_s": record["ngspice_cpu_s"]},
        "predicted_fraction_200": float(np.mean(predicted < threshold_fc)),
        "predicted_fraction_100": float(np.mean(predicted[chosen] < threshold_fc)),
        "confirming": confirm, "brute_force": brute, "brute_force_one_transient": flip,
        "method_transients": method, "ratio": method / brute["transients"],
        "ratio_one_transient": method / flip["transients"], "goal_ratio": GOAL_RATIO,
        "goal_met": goal_met(method / brute["transients"]) and goal_met(method / flip["transients"]),
    }


def write(result: dict, target: Path) -> Path:
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    return target
