"""Least-squares response surfaces, their ANOVA and their check on unseen points (thesis Chapter 3, Appendix B)."""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np
from scipy import linalg, stats

LEVERAGE_ONE = 1.0 - 1e-9   # a run at or above this leverage fixes a coefficient by itself
_FACTOR = re.compile(r"x(\d+)(?:\^(\d+))?")


class FitError(ValueError):
    """A fit or ANOVA that cannot be made from the data given; raised, never replaced by a default."""


# TERMS

def linear_terms(k: int) -> list[str]:
    """Intercept and the K main effects, the model (3.11) of the thesis."""
    return ["1"] + [f"x{i}" for i in range(1, k + 1)]


def quadratic_terms(k: int) -> list[str]:
    """Intercept, main effects, pure quadratics and two-factor interactions (1 + 2K + K(K-1)/2 terms)."""
    squares = [f"x{i}^2" for i in range(1, k + 1)]
    pairs = [f"x{i}*x{j}" for i in range(1, k + 1) for j in range(i + 1, k + 1)]
    return linear_terms(k) + squares + pairs


def _factors(term: str, k: int) -> list[tuple[int, int]]:
    if term == "1":
        return []
    factors = []
    for part in term.split("*"):
        match = _FACTOR.fullmatch(part)
        if not match:
            raise FitError(f"unknown term {term!r}: expected '1' or products of x<i> and x<i>^<p>")
        index, power = int(match[1]), int(match[2] or 1)
        if not 1 <= index <= k or power < 1:
            raise FitError(f"unknown term {term!r} for {k} inputs x1..x{k}")
        factors.append((index - 1, power))
    return factors


def design_matrix(x: np.ndarray, terms: list[str]) -> np.ndarray:
    """One column per term, one row per run of X (shape (n, k))."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 2:
        raise FitError(f"x must have shape (runs, inputs), got {x.shape}")
    if len(terms) == 0:
        raise FitError("no terms")
    columns = []
    for term in terms:
        column = np.ones(len(x))
        for index, power in _factors(term, x.shape[1]):
            column = column * x[:, index] ** power
        columns.append(column)
    return np.column_stack(columns)


# FIT

@dataclass
class Fit:
    terms: list[str]
    coef: np.ndarray
    fitted: np.ndarray
    residuals: np.ndarray
    leverage: np.ndarray
    n: int
    ss_total: float
    ss_error: float
    r2: float
    press: float
    r2_press: float


def _data(x, y) -> tuple[np.ndarray, np.ndarray]:
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 2 or len(x) == 0:
        raise FitError(f"x must have shape (runs, inputs) with at least one run, got {x.shape}")
    if y.shape != (len(x),):
        raise FitError(f"y must have shape ({len(x)},) to match x {x.shape}, got {y.shape}")
    for name, values in (("x", x), ("y", y)):
        bad = np.flatnonzero(~np.isfinite(values).reshape(len(x), -1).all(axis=1))
        if bad.size:
            raise FitError(f"{name} is not finite in run(s) {', '.join(str(i) for i in bad[:10])}")
    return x, y


def fit(x, y, terms) -> Fit:
    """Least squares of Y on the TERMS of X, with R^2 (B.9) and PRESS and R^2_PRESS (B.10)."""
    x, y = _data(x, y)
    terms = list(terms)
    matrix = design_matrix(x, terms)
    n, p = matrix.shape
    if n < p:
        raise FitError(f"{n} runs for {p} terms: a fit needs at least as many runs as terms")

    # rank by pivoted QR
    q, r, pivot = linalg.qr(matrix, mode="economic", pivoting=True)
    diagonal = np.abs(np.diag(r))
    rank = int(np.sum(diagonal > diagonal[0] * max(n, p) * np.finfo(float).eps))
    if rank < p:
        dependent = ", ".join(terms[i] for i in sorted(pivot[rank:]))
        raise FitError(f"rank-deficient design: rank {rank} for {p} terms; {dependent} "
                       f"cannot be told apart from the other terms at these runs")

    coef = np.empty(p)
    coef[pivot] = linalg.solve_triangular(r, q.T @ y)
    fitted = matrix @ coef
    residuals = y - fitted
    leverage = np.sum(q * q, axis=1)

    ss_total = float(np.sum((y - y.mean()) ** 2))
    if ss_total == 0.0:
        raise FitError("y is the same in every run, so R^2 (B.9) is undefined")
    ss_error = float(residuals @ residuals)

    # PRESS residual e_i / (1 - h_ii) is the leave-one-out error of B.10
    fixed = np.flatnonzero(leverage >= LEVERAGE_ONE)
    if fixed.size:
        raise FitError(f"run(s) {', '.join(str(i) for i in fixed[:10])} have leverage 1: without such a run the "
                       f"design is rank-deficient, so PRESS (B.10) is undefined")
    press = float(np.sum((residuals / (1.0 - leverage)) ** 2))
    return Fit(terms=terms, coef=coef, fitted=fitted, residuals=residuals, leverage=leverage, n=n,
               ss_total=ss_total, ss_error=ss_error, r2=1.0 - ss_error / ss_total, press=press,
               r2_press=1.0 - press / ss_total)


def predict(terms, coef, x) -> np.ndarray:
    """The surface at each row of X (shape (n, k)), or at the one point X (shape (k,)) as a 1-element array."""
    x = np.asarray(x, dtype=float)
    if x.ndim == 1:
        x = x[np.newaxis, :]
    coef = np.asarray(coef, dtype=float)
    terms = list(terms)
    if coef.shape != (len(terms),):
        raise FitError(f"{len(terms)} terms but coefficients of shape {coef.shape}")
    if not np.all(np.isfinite(x)):
        raise FitError("x is not finite")
    return design_matrix(x, terms) @ coef


# ANOVA

def adequacy_case(f1: float, f1_crit: float, f2: float, f2_crit: float) -> int:
    """Case of Appendix B.1: 1 adequate, 2 inadequate with insignificant lack of fit (too few runs or an input
    missing), 3 inadequate with significant lack of fit (a richer model needed).

    A statistic equal to its critical value counts as failing its test.
    """
    if f1 > f1_crit:
        return 1
    return 2 if f2 < f2_crit else 3


def anova(x, y, fitted: Fit, gamma0_sq: float = 4.0, alpha: float = 0.05) -> dict:
    """ANOVA of Appendix B.1 with its F-tests; pure error from the groups of identical rows of X.

    F1 is judged against the noncentral F(1 - ALPHA; M, N - M - 1) of noncentrality M * GAMMA0_SQ, under which
    the model's expected mean square exceeds the error variance by GAMMA0_SQ times that variance. Section B.1
    calls GAMMA0_SQ itself the noncentrality, but Table 3.7's F1,cr of 23.2 (M = 5, N = 11) is reproduced only
    with M * GAMMA0_SQ. F2 is judged against the central F(1 - ALPHA; df_LOF, df_PE), as Table 3.7's
    F2,cr of 19.2 shows, although B.1's text gives the degrees of freedom in the other order.
    """
    x, y = _data(x, y)
    if fitted.n != len(y) or not np.allclose(y - fitted.fitted, fitted.residuals, rtol=0.0,
                                             atol=1e-9 * max(1.0, float(np.max(np.abs(y))))):
        raise FitError("y is not the data of this fit")
    if "1" not in fitted.terms:
        raise FitError("the ANOVA of B.1 needs the intercept term '1'")
    if not 0.0 < alpha < 1.0 or gamma0_sq < 0.0:
        raise FitError(f"alpha must lie in (0, 1) and gamma0_sq be >= 0, got {alpha} and {gamma0_sq}")
    n = fitted.n
    m = len(fitted.terms) - 1
    df_error = n - m - 1
    if m == 0:
        raise FitError("no terms besides the intercept, so F1 (B.5) is undefined")

    # replicate groups
    _, group, counts = np.unique(x, axis=0, return_inverse=True, return_counts=True)
    group = group.reshape(-1)
    means = np.bincount(group, weights=y) / counts
    df_pe = n - len(counts)
    df_lof = df_error - df_pe
    if df_pe == 0:
        raise FitError("no two runs share a point of x, so there is no pure error and F2 (B.8) is undefined")
    if df_lof == 0:
        raise FitError(f"{len(counts)} distinct points for {m + 1} terms leave lack of fit no degrees of "
                       f"freedom, so F2 (B.8) is undefined")

    # sums of squares (B.1, B.2, B.6, B.7)
    ss_model = float(np.sum((fitted.fitted - y.mean()) ** 2))
    ss_error = fitted.ss_error
    ss_pe = float(np.sum((y - means[group]) ** 2))
    ss_lof = float(np.sum((means[group] - fitted.fitted) ** 2))
    ms_model = ss_model / m
    ms_error = ss_error / df_error
    ms_pe = ss_pe / df_pe
    ms_lof = ss_lof / df_lof
    if ms_error == 0.0:
        raise FitError("the fit is exact (no error sum of squares), so F1 (B.5) is undefined")
    if ms_pe == 0.0:
        raise FitError("every replicate group has identical y (no pure error), so F2 (B.8) is undefined")

    # F-tests (B.5, B.8)
    f1 = ms_model / ms_error
    f1_crit = float(stats.ncf.ppf(1.0 - alpha, m, df_error, m * gamma0_sq))
    f2 = ms_lof / ms_pe
    f2_crit = float(stats.f.ppf(1.0 - alpha, df_lof, df_pe))
    return {
        "model": {"ss": ss_model, "df": m, "ms": ms_model},
        "error": {"ss": ss_error, "df": df_error, "ms": ms_error},
        "lack_of_fit": {"ss": ss_lof, "df": df_lof, "ms": ms_lof},
        "pure_error": {"ss": ss_pe, "df": df_pe, "ms": ms_pe},
        "f1": f1, "f1_crit": f1_crit, "f2": f2, "f2_crit": f2_crit,
        "case": adequacy_case(f1, f1_crit, f2, f2_crit),
    }


# UNSEEN POINTS

def unseen_ratio(simulated_fc, predicted_fc, rel: float = 0.05, floor_fc: float = 0.02) -> np.ndarray:
    """|predicted - simulated| / max(REL * |simulated|, FLOOR_FC) at each unseen point; 1 is the bound."""
    simulated = np.asarray(simulated_fc, dtype=float)
    predicted = np.asarray(predicted_fc, dtype=float)
    if simulated.ndim != 1 or simulated.shape != predicted.shape or simulated.size == 0:
        raise FitError(f"simulated {simulated.shape} and predicted {predicted.shape} must be equal, "
                       f"non-empty 1-D arrays")
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(predicted))):
        raise FitError("simulated or predicted Qcrit is not finite")
    if not (rel >= 0.0 and floor_fc > 0.0):
        raise FitError(f"rel must be >= 0 and floor_fc > 0, got {rel} and {floor_fc}")
    return np.abs(predicted - simulated) / np.maximum(rel * np.abs(simulated), floor_fc)


def worst_unseen(simulated_fc, predicted_fc) -> tuple[int, float]:
    """Index and ratio of the unseen point farthest outside its bound (the first of equal ones)."""
    ratios = unseen_ratio(simulated_fc, predicted_fc)
    worst = int(np.argmax(ratios))
    return worst, float(ratios[worst])


def accepted(simulated_fc, predicted_fc) -> bool:
    """True when every unseen point lies within its bound."""
    return worst_unseen(simulated_fc, predicted_fc)[1] <= 1.0
