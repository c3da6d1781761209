"""Bracket opened at a predicted Qcrit (nequa.qcrit.search_predicted) on a fake flip oracle."""
import pytest

from nequa import qcrit, spice


class Oracle:
    def __init__(self, threshold_fc, fail_at=None):
        self.threshold_fc = threshold_fc
        self.fail_at = fail_at
        self.calls = []

    def __call__(self, q_fc):
        self.calls.append(q_fc)
        if self.fail_at is not None and len(self.calls) == self.fail_at:
            raise spice.SpiceError("deck: ngspice says: Error: timestep too small")
        return q_fc >= self.threshold_fc


def test_prediction_within_3_percent_holds_at_once():
    flips = Oracle(3.9)
    found, bracket = qcrit.search_predicted(flips, 4.0, 99.0)
    assert bracket == "predicted"
    assert flips.calls[:2] == [pytest.approx(4.12), pytest.approx(3.88)]
    assert found.lo_fc < 3.9 <= found.qcrit_fc
    assert found.qcrit_fc - found.lo_fc <= qcrit.REL_TOL * found.qcrit_fc
    assert found.flips_run == len(flips.calls)


def test_low_prediction_widens_upward_only():
    flips = Oracle(4.5)
    found, bracket = qcrit.search_predicted(flips, 4.0, 99.0)
    assert bracket == "predicted"
    assert flips.calls[:3] == [pytest.approx(4.12), pytest.approx(4.24), pytest.approx(4.48)]
    assert flips.calls[3] == pytest.approx(4.96)
    assert found.lo_fc < 4.5 <= found.qcrit_fc
    assert found.lo_fc >= 4.48


def test_high_prediction_widens_downward():
    flips = Oracle(3.0)
    found, bracket = qcrit.search_predicted(flips, 4.0, 99.0)
    assert bracket == "predicted"
    assert flips.calls[:4] == [pytest.approx(4.12), pytest.approx(3.88), pytest.approx(3.76), pytest.approx(3.52)]
    assert found.lo_fc < 3.0 <= found.qcrit_fc


def test_fourth_widening_is_the_last():
    # 48 % is the widest: a threshold at 1.47 x is reached, at 1.49 x it falls back on the estimate
    flips = Oracle(1.47)
    _, bracket = qcrit.search_predicted(flips, 1.0, 99.0)
    assert bracket == "predicted"
    assert max(flips.calls[:5]) == pytest.approx(1.48)
    flips = Oracle(1.49)
    found, bracket = qcrit.search_predicted(flips, 1.0, 2.0)
    assert bracket == "estimate"
    assert flips.calls[:5] == [pytest.approx(v) for v in (1.03, 1.06, 1.12, 1.24, 1.48)]
    assert flips.calls[5] == 2.0
    assert found.lo_fc < 1.49 <= found.qcrit_fc
    assert found.flips_run == len(flips.calls)


def test_lower_end_never_below_zero():
    flips = Oracle(0.01)
    found, bracket = qcrit.search_predicted(flips, 1.0, 99.0)
    assert min(flips.calls) >= 0
    assert bracket == "estimate"
    assert found.lo_fc < 0.01 <= found.qcrit_fc


def test_lower_end_reaches_zero_when_the_charge_is_tiny():
    # at 4 widenings the lower end is 0.52 x; a prediction far above the threshold still never goes negative
    flips = Oracle(0.6)
    found, bracket = qcrit.search_predicted(flips, 1.0, 99.0)
    assert bracket == "predicted"
    assert flips.calls[-1] >= 0
    assert found.lo_fc < 0.6 <= found.qcrit_fc


@pytest.mark.parametrize("predicted", [0.0, -1.0])
def test_no_positive_prediction_takes_the_estimate(predicted):
    flips = Oracle(3.0)
    found, bracket = qcrit.search_predicted(flips, predicted, 4.0)
    assert bracket == "estimate"
    assert flips.calls[0] == 4.0


def test_simulation_error_is_a_search_failure():
    with pytest.raises(qcrit.SearchFailure, match="timestep too small"):
        qcrit.search_predicted(Oracle(3.9, fail_at=2), 4.0, 99.0)
    with pytest.raises(qcrit.SearchFailure, match="timestep too small"):
        qcrit.search_predicted(Oracle(3.9, fail_at=4), 4.0, 99.0)
