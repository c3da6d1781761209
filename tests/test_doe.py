import numpy as np
import pytest

from nequa import doe


def test_each_column_is_a_permutation_of_the_levels():
    x = doe.latin_hypercube(100, 6, 11)
    grid = (2 * np.arange(1, 101) - 1) / 100 - 1
    assert x.shape == (100, 6)
    for col in x.T:
        assert np.allclose(np.sort(col), grid)
    assert grid[0] == pytest.approx(-0.99) and grid[-1] == pytest.approx(0.99)


def test_same_seed_same_design_other_seed_other():
    assert np.array_equal(doe.latin_hypercube(30, 6, 5), doe.latin_hypercube(30, 6, 5))
    assert not np.array_equal(doe.latin_hypercube(30, 6, 5), doe.latin_hypercube(30, 6, 6))


def test_design_has_centre_runs_last():
    x = doe.design(6)
    assert x.shape == (105, 6)
    assert np.all(x[100:] == 0)
    assert not np.any(np.all(x[:100] == 0, axis=1))


def test_fresh_points_differ_from_the_design():
    assert doe.fresh(6).shape == (30, 6)
    assert not np.array_equal(doe.fresh(6), doe.latin_hypercube(30, 6, doe.DESIGN_SEED))
    with pytest.raises(ValueError, match="seed other than the design"):
        doe.fresh(6, seed=doe.DESIGN_SEED)


@pytest.mark.parametrize("runs,inputs", [(0, 6), (10, 0)])
def test_empty_design_fails(runs, inputs):
    with pytest.raises(ValueError, match="at least one"):
        doe.latin_hypercube(runs, inputs, 1)
