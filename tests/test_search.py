"""Bracket and bisection of nequa.qcrit.search on a fake flip oracle, and the first
estimate. No ngspice: characterise_state's failure handling is run with its two ngspice calls replaced."""
import pytest

from nequa import kit, qcrit, spice
from nequa.cells import KINDS, static_states


class Oracle:
    """flips(q) -> q >= threshold_fc, with every charge it was asked about."""

    def __init__(self, threshold_fc):
        self.threshold_fc = threshold_fc
        self.calls = []

    def __call__(self, q_fc):
        self.calls.append(q_fc)
        return q_fc >= self.threshold_fc


# Bracket (0, 256] from an estimate of 256 fC that flips at once. After 8 halvings the bracket is 1 fC wide,
# and hi is a whole number of fC. With hi = 200 fC the width is exactly 0.5 % of hi: the search stops there.
# With hi = 196 fC the width is 0.51 % of hi: one more halving.

def test_bisection_stops_at_half_a_percent_of_hi():
    flips = Oracle(199.5)
    found = qcrit.search(flips, 256.0)
    assert (found.lo_fc, found.qcrit_fc) == (199.0, 200.0)
    assert found.doublings == 0
    assert found.halvings == 8
    assert found.flips_run == 9 == len(flips.calls)


def test_bisection_goes_on_at_0p51_percent_of_hi():
    flips = Oracle(195.5)
    found = qcrit.search(flips, 256.0)
    assert found.halvings == 9
    assert (found.lo_fc, found.qcrit_fc) == (195.0, 195.5)
    assert found.flips_run == 10 == len(flips.calls)


@pytest.mark.parametrize("lo_guess_fc, runs", [(192.0, 8), (256.0, 9), (0.0, 9)])
def test_lo_guess_narrows_only_from_inside_the_bracket(lo_guess_fc, runs):
    """A guess inside (0, 256] costs one run and leaves (192, 256]: 6 halvings to (199, 200]. At either end
    of the bracket it is not run."""
    flips = Oracle(199.5)
    found = qcrit.search(flips, 256.0, lo_guess_fc=lo_guess_fc)
    assert (found.lo_fc, found.qcrit_fc) == (199.0, 200.0)
    assert found.flips_run == runs == len(flips.calls)
    assert (flips.calls[1] == lo_guess_fc) is (lo_guess_fc == 192.0)   # the run after the bracket


def test_flip_first_seen_at_the_sixth_doubling_is_found():
    flips = Oracle(40.0)
    found = qcrit.search(flips, 1.0)
    assert flips.calls[:7] == [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
    assert found.doublings == 6
    assert found.lo_fc < 40.0 <= found.qcrit_fc
    assert found.qcrit_fc - found.lo_fc <= 0.005 * found.qcrit_fc


def test_flip_exactly_at_64x_the_estimate_is_found():
    found = qcrit.search(Oracle(64.0), 1.0)
    assert found.doublings == 6
    assert found.lo_fc < 64.0 <= found.qcrit_fc


def test_no_flip_by_the_sixth_doubling_fails():
    flips = Oracle(64.5)
    with pytest.raises(qcrit.SearchFailure, match="no flip up to 64 fC"):
        qcrit.search(flips, 1.0)
    assert flips.calls == [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]


@pytest.mark.parametrize("error", [spice.SpiceError("ngspice says: timestep too small"),
                                   qcrit.Unrecovered("node not back within 10 % of its rail")])
@pytest.mark.parametrize("at_call", [1, 4])   # in the bracket, and in the bisection
def test_oracle_that_cannot_decide_becomes_search_failure(error, at_call):
    calls = []

    def flips(q_fc):
        calls.append(q_fc)
        if len(calls) == at_call:
            raise error
        return q_fc >= 3.0

    with pytest.raises(qcrit.SearchFailure) as info:
        qcrit.search(flips, 4.0)
    assert str(error) in str(info.value)


def _state_s0():
    return static_states(KINDS["INVx1"].inputs)[0]


def test_characterise_state_records_a_search_failure(monkeypatch, tmp_path):
    """No flip up to 64 x: the state comes back with its failure, the build goes on."""
    monkeypatch.setattr(qcrit, "level", lambda *a, **k: (True, 50e-12, {"y": 0.7, "xdut.n1": 0.7}))
    monkeypatch.setattr(qcrit.StrikeBench, "flips", lambda self, q_fc: False)
    out = qcrit.characterise_state("INVx1_ASAP7_75t_R", "tt", _state_s0(), [0.72, 2.88], tmp_path,
                                   tmp_path / "net.sp", tmp_path / "hdr.sp")
    assert out["failure"].startswith("0.72 fF: no flip up to")
    assert out["qcrit_c"] == []


def test_characterise_state_records_an_unrecovered_confirmation(monkeypatch, tmp_path):
    """Search finds 3 fC, then the 0.98 x confirmation run does not come back: recorded, not raised."""
    def flips(self, q_fc):
        raise qcrit.Unrecovered("node not back")

    monkeypatch.setattr(qcrit, "level", lambda *a, **k: (True, 50e-12, {"y": 0.7, "xdut.n1": 0.7}))
    monkeypatch.setattr(qcrit, "search", lambda flips_fn, hi_fc, **kw: qcrit.Search(3.0, 2.99, 9, 0, 8))
    monkeypatch.setattr(qcrit.StrikeBench, "flips", flips)
    out = qcrit.characterise_state("INVx1_ASAP7_75t_R", "tt", _state_s0(), [0.72], tmp_path,
                                   tmp_path / "net.sp", tmp_path / "hdr.sp")
    assert out["failure"] == "0.72 fF confirmation: node not back"
    assert out["qcrit_c"] == []


@pytest.mark.parametrize("tau_fall_ps, scale", [(20.0, 1.0), (10.0, 1.0), (20.2, 1.01), (200.0, 10.0)])
def test_first_estimate_fc(tau_fall_ps, scale):
    # (Cload + 1 fF) * VDD / 2 at 0.72 fF and 0.7 V: 1.72 * 0.35 = 0.602 fC
    assert qcrit.first_estimate_fc(0.72, 0.70, tau_fall_ps) == pytest.approx(0.602 * scale, rel=1e-12)


def test_first_estimate_default_pulse_is_20_ps():
    assert qcrit.first_estimate_fc(11.52, kit.CORNERS["ss"]["vdd"]) == pytest.approx(12.52 * 0.315, rel=1e-12)
