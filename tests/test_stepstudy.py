import math

import pytest

from nequa.studies.step_ceiling import largest_ceiling


def test_just_inside_the_limit_accepts():
    assert largest_ceiling({0.4: [0.0, -0.05], 1.0: [0.1999, -0.1999]}) == 1.0


def test_just_past_the_limit_rejects():
    assert largest_ceiling({0.4: [0.0, -0.05], 1.0: [0.1999, -0.2001]}) == 0.4
    assert largest_ceiling({0.4: [0.2001, 0.0]}) is None


@pytest.mark.parametrize("failed", [None, math.nan])
def test_failed_state_rejects_its_ceiling(failed):
    assert largest_ceiling({0.4: [0.01, 0.02], 1.0: [0.01, failed]}) == 0.4


def test_order_of_values_and_ceilings_does_not_matter():
    forward = {0.4: [0.03, -0.12], 1.0: [0.15, -0.19], 2.0: [0.22, 0.05]}
    backward = {2.0: [0.05, 0.22], 1.0: [-0.19, 0.15], 0.4: [-0.12, 0.03]}
    assert largest_ceiling(forward) == largest_ceiling(backward) == 1.0


def test_ceiling_above_a_miss_is_not_chosen():
    assert largest_ceiling({0.4: [0.01], 1.0: [0.3], 2.0: [0.1], 4.0: [0.05]}) == 0.4


@pytest.mark.parametrize("deviations", [None, {}, {0.4: []}, {0.4: [0.1], 1.0: []}])
def test_empty_or_missing_input_fails(deviations):
    with pytest.raises(ValueError):
        largest_ceiling(deviations)
