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


def test_design_has_centre_runs_then_the_half_fraction_of_the_corners():
    x = doe.design(6)
    assert x.shape == (137, 6)
    assert np.all(x[100:105] == 0)
    assert not np.any(np.all(x[:100] == 0, axis=1))
    corners = x[105:]
    assert len({tuple(row) for row in corners}) == 32 and set(np.unique(corners)) == {-1.0, 1.0}
    assert np.all(np.prod(corners, axis=1) == -1)
    assert (1, -1, 1, 1, -1, -1) in {tuple(row) for row in corners}
    assert np.array_equal(doe.design(6, fraction=None), x[:105])


def test_corner_set_is_the_64_corners_in_standard_order():
    cube = doe.corners(6)
    assert cube.shape == (64, 6) and len({tuple(row) for row in cube}) == 64
    assert set(np.unique(cube)) == {-1.0, 1.0}
    assert np.array_equal(cube[:3], [[-1] * 6, [1] + [-1] * 5, [-1, 1] + [-1] * 4])
    assert np.array_equal(cube, doe.corners(6))


def test_half_fractions_split_the_corners():
    plus, minus = doe.half_fraction(6, 1), doe.half_fraction(6, -1)
    assert len(plus) == len(minus) == 32
    assert {tuple(r) for r in plus} | {tuple(r) for r in minus} == {tuple(r) for r in doe.corners(6)}
    # resolution VI: every main effect and two-factor interaction column is balanced on the fraction
    for i in range(6):
        assert minus[:, i].sum() == 0
        for j in range(i + 1, 6):
            assert (minus[:, i] * minus[:, j]).sum() == 0
    with pytest.raises(ValueError, match="sign"):
        doe.half_fraction(6, 0)


def test_fresh_points_differ_from_the_design():
    assert doe.fresh(6).shape == (30, 6)
    assert not np.array_equal(doe.fresh(6), doe.latin_hypercube(30, 6, doe.DESIGN_SEED))
    with pytest.raises(ValueError, match="seed other than the design"):
        doe.fresh(6, seed=doe.DESIGN_SEED)


@pytest.mark.parametrize("runs,inputs", [(0, 6), (10, 0)])
def test_empty_design_fails(runs, inputs):
    with pytest.raises(ValueError, match="at least one"):
        doe.latin_hypercube(runs, inputs, 1)
