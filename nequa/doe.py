"""Latin hypercube designs on [-1, +1] (thesis Appendix A.5), with centre replicates."""
from __future__ import annotations

import numpy as np

DESIGN_RUNS = 100
CENTRE_RUNS = 5
CORNER_FRACTION = -1     # the half fraction of the corners in the design: x1 x2 ... xk = -1 (I = -ABCDEF)
FRESH_POINTS = 30
DESIGN_SEED = 20261
FRESH_SEED = 20262
NONCRITICAL_SEED = 20263


def levels(runs: int) -> np.ndarray:
    """(2i - 1)/N - 1 for i = 1..N: the centres of N equal cells of [-1, +1]."""
    if runs < 1:
        raise ValueError(f"a hypercube needs at least one run, got {runs}")
    return (2.0 * np.arange(1, runs + 1) - 1.0) / runs - 1.0


def latin_hypercube(runs: int, inputs: int, seed: int) -> np.ndarray:
    """RUNS x INPUTS design, each column its own random permutation of the levels."""
    if inputs < 1:
        raise ValueError(f"a hypercube needs at least one input, got {inputs}")
    rng = np.random.default_rng(seed)
    grid = levels(runs)
    return np.column_stack([rng.permutation(grid) for _ in range(inputs)])


def design(inputs: int, runs: int = DESIGN_RUNS, centre: int = CENTRE_RUNS, seed: int = DESIGN_SEED,
           fraction: int | None = CORNER_FRACTION) -> np.ndarray:
    """The hypercube, CENTRE runs at the origin (they estimate pure error), then the half fraction FRACTION of
    the corners (None: no corners). The half with x1 ... xk = -1 holds the corner of weak devices, low supply
    and least load, (+1, -1, +1, +1, -1, -1), where Qcrit is least."""
    parts = [latin_hypercube(runs, inputs, seed), np.zeros((centre, inputs))]
    if fraction is not None:
        parts.append(half_fraction(inputs, fraction))
    return np.vstack(parts)


def half_fraction(inputs: int, sign: int) -> np.ndarray:
    """The 2^(K-1) corners whose product x1 x2 ... xK is SIGN (+1 or -1), in standard order: for K = 6 the
    resolution VI fraction I = +ABCDEF or I = -ABCDEF."""
    if sign not in (-1, 1):
        raise ValueError(f"a half fraction has the sign +1 or -1, got {sign}")
    cube = corners(inputs)
    return cube[np.prod(cube, axis=1) == sign]


def corners(inputs: int) -> np.ndarray:
    """The 2^K corners of [-1, +1]^K, every x_i at -1 or +1, in standard order (x1 alternating fastest)."""
    if inputs < 1:
        raise ValueError(f"a cube needs at least one input, got {inputs}")
    index = np.arange(2 ** inputs)[:, np.newaxis]
    return np.where((index >> np.arange(inputs)) & 1, 1.0, -1.0)


def fresh(inputs: int, points: int = FRESH_POINTS, seed: int = FRESH_SEED) -> np.ndarray:
    if seed == DESIGN_SEED:
        raise ValueError("fresh points need a seed other than the design's")
    return latin_hypercube(points, inputs, seed)


# PROCESS DRAWS

PROCESS_INPUTS = 4           # x1 to x4; supply and load stay at their nominal
PROCESS_SIGMA = 1.0 / 3.0    # +-1 is +-3 sigma
MC_SEED = 20265
BRUTE_FORCE_SEED = 20266


def process_draws(count: int, seed: int, inputs: int = PROCESS_INPUTS) -> np.ndarray:
    """COUNT x INPUTS independent Gaussians of sigma 1/3, truncated to the design region [-1, +1] by drawing
    again outside it."""
    if count < 1:
        raise ValueError(f"at least one draw is needed, got {count}")
    rng = np.random.default_rng(seed)
    out = np.empty((count, inputs))
    for row in range(count):
        draw = rng.normal(0.0, PROCESS_SIGMA, inputs)
        while np.any(np.abs(draw) > 1.0):
            draw = rng.normal(0.0, PROCESS_SIGMA, inputs)
        out[row] = draw
    return out
