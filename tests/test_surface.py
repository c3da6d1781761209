"""Terms, least-squares fit, PRESS, ANOVA and the acceptance of unseen points of nequa.surface."""
import numpy as np
import pytest
from scipy import stats
from scipy.stats import qmc

from nequa import surface
from nequa.surface import FitError

INPUTS = 6
SIGMA = 0.05


def _experiment(seed: int = 7, noise: float = SIGMA):
    """100 Latin-hypercube runs and 5 centre replicates on [-1, +1]^6 of a known quadratic, with noise."""
    rng = np.random.default_rng(seed)
    x = np.vstack([2.0 * qmc.LatinHypercube(d=INPUTS, seed=seed).random(100) - 1.0, np.zeros((5, INPUTS))])
    terms = surface.quadratic_terms(INPUTS)
    coef = rng.uniform(-1.0, 1.0, len(terms))
    coef[0] = 5.0
    y = surface.design_matrix(x, terms) @ coef + rng.normal(0.0, noise, len(x))
    return x, y, terms, coef


# TERMS

def test_linear_terms():
    assert surface.linear_terms(3) == ["1", "x1", "x2", "x3"]


def test_quadratic_terms_order():
    assert surface.quadratic_terms(3) == ["1", "x1", "x2", "x3", "x1^2", "x2^2", "x3^2", "x1*x2", "x1*x3", "x2*x3"]
    terms = surface.quadratic_terms(6)
    assert len(terms) == 28
    assert terms[7:13] == [f"x{i}^2" for i in range(1, 7)]
    assert terms[13] == "x1*x2" and terms[17] == "x1*x6" and terms[-1] == "x5*x6"


def test_design_matrix_columns():
    x = np.array([[0.5, -1.0, 2.0], [-0.25, 0.0, 1.0]])
    matrix = surface.design_matrix(x, surface.quadratic_terms(3))
    expected = [[1, 0.5, -1, 2, 0.25, 1, 4, -0.5, 1, -2],
                [1, -0.25, 0, 1, 0.0625, 0, 1, 0, -0.25, 0]]
    np.testing.assert_allclose(matrix, expected)


@pytest.mark.parametrize("term", ["x4", "x0", "z1", "x1^", "x1**2", "", "x1*", "x1^0"])
def test_unknown_term_fails(term):
    with pytest.raises(FitError, match="unknown term"):
        surface.design_matrix(np.zeros((2, 3)), ["1", term])


# FIT

def test_r2_press_equals_leave_one_out_refits():
    x, y, terms, _ = _experiment()
    fitted = surface.fit(x, y, terms)
    matrix = surface.design_matrix(x, terms)

    press = 0.0
    for i in range(len(y)):
        keep = np.arange(len(y)) != i
        coef, *_ = np.linalg.lstsq(matrix[keep], y[keep], rcond=None)
        press += (y[i] - matrix[i] @ coef) ** 2
    ss_total = np.sum((y - y.mean()) ** 2)

    assert fitted.n == 105 and len(fitted.coef) == 28
    assert fitted.press == pytest.approx(press, rel=1e-9)
    assert fitted.r2_press == pytest.approx(1.0 - press / ss_total, rel=1e-9)
    assert fitted.ss_total == pytest.approx(ss_total, rel=1e-12)
    assert fitted.r2 == pytest.approx(1.0 - np.sum(fitted.residuals ** 2) / ss_total, rel=1e-12)
    assert fitted.r2_press < fitted.r2 < 1.0


def test_known_quadratic_is_recovered():
    x, y, terms, coef = _experiment(seed=11)
    fitted = surface.fit(x, y, terms)
    matrix = surface.design_matrix(x, terms)
    standard_error = SIGMA * np.sqrt(np.diag(np.linalg.inv(matrix.T @ matrix)))
    assert np.all(np.abs(fitted.coef - coef) <= 4.0 * standard_error)
    np.testing.assert_allclose(fitted.fitted + fitted.residuals, y, rtol=0, atol=1e-12)
    np.testing.assert_allclose(fitted.leverage.sum(), len(terms), rtol=1e-12)


def test_predict_point_and_rows():
    x, y, terms, _ = _experiment()
    fitted = surface.fit(x, y, terms)
    np.testing.assert_allclose(surface.predict(terms, fitted.coef, x), fitted.fitted, rtol=1e-12)
    point = surface.predict(terms, list(fitted.coef), x[3])
    assert point.shape == (1,)
    assert point[0] == pytest.approx(fitted.fitted[3], rel=1e-12)
    with pytest.raises(FitError, match="28 terms"):
        surface.predict(terms, fitted.coef[:-1], x)


def test_fewer_runs_than_terms_fails():
    x, y, terms, _ = _experiment()
    with pytest.raises(FitError, match="27 runs for 28 terms"):
        surface.fit(x[:27], y[:27], terms)


def test_as_many_runs_as_terms_fails_on_leverage():
    x, y, terms, _ = _experiment()
    with pytest.raises(FitError, match="leverage 1"):
        surface.fit(x[:28], y[:28], terms)


def test_rank_deficient_design_fails():
    # two-level factorial: every square equals the intercept column
    x = np.array(np.meshgrid(*[[-1.0, 1.0]] * 4)).reshape(4, -1).T
    y = np.arange(16.0)
    with pytest.raises(FitError, match=r"rank-deficient design: rank 11 for 15 terms; .*x\d\^2"):
        surface.fit(x, y, surface.quadratic_terms(4))


def test_repeated_input_fails_as_rank_deficient():
    x, y, _, _ = _experiment()
    x = np.column_stack([x[:, :2], x[:, 0]])
    with pytest.raises(FitError, match="rank-deficient design: rank 3 for 4 terms"):
        surface.fit(x, y, surface.linear_terms(3))


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_y_fails(value):
    x, y, terms, _ = _experiment()
    y[17] = value
    with pytest.raises(FitError, match=r"y is not finite in run\(s\) 17"):
        surface.fit(x, y, terms)


def test_non_finite_x_fails():
    x, y, terms, _ = _experiment()
    x[4, 2] = np.nan
    with pytest.raises(FitError, match=r"x is not finite in run\(s\) 4"):
        surface.fit(x, y, terms)


def test_shape_errors_fail():
    x, y, terms, _ = _experiment()
    with pytest.raises(FitError, match=r"y must have shape \(105,\)"):
        surface.fit(x, y[:-1], terms)
    with pytest.raises(FitError, match="x must have shape"):
        surface.fit(x[0], y[:1], terms)


def test_constant_y_fails():
    x, _, terms, _ = _experiment()
    with pytest.raises(FitError, match="same in every run"):
        surface.fit(x, np.full(len(x), 3.0), terms)


# ANOVA

def test_anova_sums_and_critical_values():
    x, y, terms, _ = _experiment()
    fitted = surface.fit(x, y, terms)
    table = surface.anova(x, y, fitted)
    assert [table[row]["df"] for row in ("model", "error", "lack_of_fit", "pure_error")] == [27, 77, 73, 4]
    assert table["model"]["ss"] + table["error"]["ss"] == pytest.approx(fitted.ss_total, rel=1e-10)
    assert table["lack_of_fit"]["ss"] + table["pure_error"]["ss"] == pytest.approx(fitted.ss_error, rel=1e-10)
    assert table["pure_error"]["ss"] == pytest.approx(np.sum((y[100:] - y[100:].mean()) ** 2), rel=1e-12)
    assert table["f1_crit"] == pytest.approx(stats.ncf.ppf(0.95, 27, 77, 27 * 4.0), rel=1e-12)
    assert table["f2_crit"] == pytest.approx(stats.f.ppf(0.95, 73, 4), rel=1e-12)
    assert table["f1"] == pytest.approx(table["model"]["ms"] / table["error"]["ms"], rel=1e-12)
    assert table["f2"] == pytest.approx(table["lack_of_fit"]["ms"] / table["pure_error"]["ms"], rel=1e-12)


def test_anova_without_replicates_fails():
    x, y, terms, _ = _experiment()
    fitted = surface.fit(x[:100], y[:100], terms)
    with pytest.raises(FitError, match="no pure error"):
        surface.anova(x[:100], y[:100], fitted)


def test_anova_with_identical_replicates_fails():
    x, y, terms, _ = _experiment()
    y[100:] = y[100]
    fitted = surface.fit(x, y, terms)
    with pytest.raises(FitError, match="identical y"):
        surface.anova(x, y, fitted)


def test_anova_without_lack_of_fit_freedom_fails():
    x = np.array([[-1.0], [-1.0], [0.0], [0.0], [1.0], [1.0]])
    y = np.array([1.0, 1.2, 0.2, 0.1, 1.1, 0.9])
    fitted = surface.fit(x, y, surface.quadratic_terms(1))
    with pytest.raises(FitError, match="lack of fit no degrees of freedom"):
        surface.anova(x, y, fitted)


def test_anova_of_other_data_fails():
    x, y, terms, _ = _experiment()
    fitted = surface.fit(x, y, terms)
    with pytest.raises(FitError, match="not the data of this fit"):
        surface.anova(x, y + 1.0, fitted)


def test_anova_of_a_curved_response_fitted_linearly_is_case_3():
    x, _, _, _ = _experiment()
    y = x[:, 0] ** 2 + np.random.default_rng(3).normal(0.0, SIGMA, len(x))
    table = surface.anova(x, y, surface.fit(x, y, surface.linear_terms(INPUTS)))
    assert table["f1"] < table["f1_crit"] and table["f2"] > table["f2_crit"]
    assert table["case"] == 3


# CASES OF APPENDIX B.1

F1_CRIT = 29.69
F2_CRIT = 19.0
ABOVE = 1.0 + 1e-9
BELOW = 1.0 - 1e-9


def test_case_1_needs_f1_above_its_critical_value():
    for f2 in (F2_CRIT * BELOW, F2_CRIT * ABOVE):
        assert surface.adequacy_case(F1_CRIT * ABOVE, F1_CRIT, f2, F2_CRIT) == 1
        assert surface.adequacy_case(F1_CRIT * BELOW, F1_CRIT, f2, F2_CRIT) != 1
    assert surface.adequacy_case(F1_CRIT, F1_CRIT, F2_CRIT * BELOW, F2_CRIT) != 1


def test_case_2_needs_f2_below_its_critical_value():
    assert surface.adequacy_case(F1_CRIT * BELOW, F1_CRIT, F2_CRIT * BELOW, F2_CRIT) == 2
    assert surface.adequacy_case(F1_CRIT * BELOW, F1_CRIT, F2_CRIT * ABOVE, F2_CRIT) != 2
    assert surface.adequacy_case(F1_CRIT * ABOVE, F1_CRIT, F2_CRIT * BELOW, F2_CRIT) != 2


def test_case_3_needs_f2_above_its_critical_value():
    assert surface.adequacy_case(F1_CRIT * BELOW, F1_CRIT, F2_CRIT * ABOVE, F2_CRIT) == 3
    assert surface.adequacy_case(F1_CRIT * BELOW, F1_CRIT, F2_CRIT * BELOW, F2_CRIT) != 3
    assert surface.adequacy_case(F1_CRIT * ABOVE, F1_CRIT, F2_CRIT * ABOVE, F2_CRIT) != 3
    assert surface.adequacy_case(F1_CRIT * BELOW, F1_CRIT, F2_CRIT, F2_CRIT) == 3


# UNSEEN POINTS
# 10 fC is bounded by 5 % (0.5 fC), 0.1 fC by the 0.02 fC floor

@pytest.mark.parametrize("simulated_fc, bound_fc", [(10.0, 0.5), (0.1, 0.02)], ids=["relative", "floor"])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["over", "under"])
def test_acceptance_at_the_bound(simulated_fc, bound_fc, sign):
    inside = simulated_fc + sign * bound_fc * BELOW
    past = simulated_fc + sign * bound_fc * ABOVE
    assert surface.accepted([simulated_fc, 2.0], [inside, 2.0])
    assert not surface.accepted([simulated_fc, 2.0], [past, 2.0])
    assert surface.unseen_ratio([simulated_fc], [past])[0] == pytest.approx(ABOVE, abs=1e-12)
    assert surface.unseen_ratio([simulated_fc], [inside])[0] == pytest.approx(BELOW, abs=1e-12)


def test_floor_takes_over_below_0p4_fc():
    assert surface.unseen_ratio([0.39, 0.41], [0.41, 0.43]).tolist() == pytest.approx([1.0, 0.02 / 0.0205])


@pytest.mark.parametrize("order", [[0, 1], [1, 0]], ids=["small-first", "large-first"])
def test_worst_unseen_point_in_both_orders(order):
    simulated = np.array([4.0, 4.0])[order]
    predicted = np.array([4.1, 3.7])[order]
    assert surface.worst_unseen(simulated, predicted) == (order.index(1), pytest.approx(1.5))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]], ids=["large-error-first", "large-error-last"])
def test_worst_unseen_is_by_ratio_not_by_error(order):
    simulated = np.array([10.0, 0.1])[order]
    predicted = np.array([10.4, 0.13])[order]
    index, ratio = surface.worst_unseen(simulated, predicted)
    assert index == order.index(1)
    assert ratio == pytest.approx(1.5)


@pytest.mark.parametrize("simulated, predicted, message", [
    ([1.0, 2.0], [1.0], "must be equal"),
    ([], [], "non-empty"),
    ([1.0, np.nan], [1.0, 2.0], "not finite"),
    ([1.0, 2.0], [1.0, np.inf], "not finite"),
])
def test_unseen_inputs_fail(simulated, predicted, message):
    with pytest.raises(FitError, match=message):
        surface.worst_unseen(simulated, predicted)
