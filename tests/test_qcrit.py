"""The 0.98 x / 1.02 x confirmation, the flip test on one run (`decide`) and the window extended by count
(`with_window`). Fake oracles, no ngspice."""
import pytest

from nequa import qcrit

Q_FC = 3.0


def _oracle(below, above):
    calls = []

    def flips(q_fc):
        calls.append(q_fc)
        return {0.98 * Q_FC: below, 1.02 * Q_FC: above}[q_fc]
    return flips, calls


def test_confirm_passes_when_below_holds_and_above_flips():
    flips, calls = _oracle(False, True)
    assert qcrit.confirm(flips, Q_FC) is None
    assert calls == [0.98 * Q_FC, 1.02 * Q_FC]


@pytest.mark.parametrize("below, above", [(True, True), (False, False), (True, False)])
def test_confirm_reports_each_other_outcome(below, above):
    flips, calls = _oracle(below, above)
    why = qcrit.confirm(flips, Q_FC)
    assert isinstance(why, str) and "3 fC" in why
    assert calls == [0.98 * Q_FC, 1.02 * Q_FC]


def test_confirm_messages_differ():
    whys = {qcrit.confirm(_oracle(b, a)[0], Q_FC) for b, a in [(True, True), (False, False), (True, False)]}
    assert len(whys) == 3


# --- window extended by count -----------------------------------------------------------------------

def _undecided(k, verdict=True):
    """run_once(window) that answers None k times, then VERDICT; keeps the windows it was given."""
    windows = []

    def run_once(window_ps):
        windows.append(window_ps)
        return None if len(windows) <= k else verdict
    return run_once, windows


@pytest.mark.parametrize("k, seen", [(0, [400.0]), (1, [400.0, 800.0]), (2, [400.0, 800.0, 1600.0]),
                                     (3, [400.0, 800.0, 1600.0, 3200.0])])
@pytest.mark.parametrize("verdict", [True, False])
def test_window_doubles_until_decided(k, seen, verdict):
    run_once, windows = _undecided(k, verdict)
    assert qcrit.with_window(run_once, 20.0) is verdict
    assert windows == seen


def test_window_undecided_four_times_is_unrecovered():
    run_once, windows = _undecided(4)
    with pytest.raises(qcrit.Unrecovered, match="3200 ps"):
        qcrit.with_window(run_once, 20.0)
    assert windows == [400.0, 800.0, 1600.0, 3200.0]


@pytest.mark.parametrize("tau_fall_ps, first_ps", [(20.0, 400.0), (20.5, 410.0), (40.0, 800.0), (10.0, 400.0)])
def test_first_window(tau_fall_ps, first_ps):
    run_once, windows = _undecided(0)
    qcrit.with_window(run_once, tau_fall_ps)
    assert windows == [first_ps]


# --- decide: flip past VDD/2, recovered within 10 % of VDD of the rail -----------------------------

VDD = 0.70
EPS = 1e-6


def test_decide_n_strike_flip_at_half_vdd():
    assert qcrit.decide(VDD / 2 - EPS, VDD, VDD, "n") is True
    assert qcrit.decide(VDD / 2 + EPS, VDD, VDD, "n") is False


def test_decide_p_strike_flip_at_half_vdd():
    assert qcrit.decide(VDD / 2 + EPS, 0.0, VDD, "p") is True
    assert qcrit.decide(VDD / 2 - EPS, 0.0, VDD, "p") is False


def test_decide_n_strike_recovered_at_90_percent_of_vdd():
    limit = (1 - 0.10) * VDD
    assert qcrit.decide(0.5, limit, VDD, "n") is False
    assert qcrit.decide(0.5, limit - EPS, VDD, "n") is None


def test_decide_p_strike_recovered_at_10_percent_of_vdd():
    limit = 0.10 * VDD
    assert qcrit.decide(0.2, limit, VDD, "p") is False
    assert qcrit.decide(0.2, limit + EPS, VDD, "p") is None


def test_decide_reads_the_extreme_for_the_flip_and_the_end_for_recovery():
    # n: the low minimum with a recovered end flipped; a high minimum with a low end has not recovered.
    assert qcrit.decide(0.20, 0.68, VDD, "n") is True
    assert qcrit.decide(0.68, 0.20, VDD, "n") is None
    # p: the high maximum with a recovered end flipped; a low maximum with a high end has not recovered.
    assert qcrit.decide(0.50, 0.02, VDD, "p") is True
    assert qcrit.decide(0.02, 0.50, VDD, "p") is None


@pytest.mark.parametrize("strike", ["x", "N", ""])
def test_decide_bad_strike_letter_raises(strike):
    with pytest.raises(ValueError, match="strike"):
        qcrit.decide(0.2, 0.7, VDD, strike)


# --- strike step ceiling ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau_rise_ps, tau_fall_ps, tmax_ps", [
    (2.0, 20.0, 1.0), (0.2, 1.0, 0.1), (2.0, 200.0, 4.0), (2.0, 50.0, 1.0), (2.0, 51.0, 1.02), (4.0, 20.0, 2.0)])
def test_step_ceiling(tau_rise_ps, tau_fall_ps, tmax_ps):
    assert qcrit.step_ceiling_ps(tau_rise_ps, tau_fall_ps) == pytest.approx(tmax_ps, rel=1e-12)


def test_strike_deck_takes_the_step_ceiling(monkeypatch, tmp_path):
    from nequa import spice
    from nequa.cells import KINDS, static_states

    decks = []

    def fake_run(deck, folder, name, wanted, osdi, cache=None):
        decks.append(deck)
        return {"vmin": 0.1, "vmax": 0.7, "vend": 0.1}

    monkeypatch.setattr(spice, "run", fake_run)
    state = static_states(KINDS["INVx1"].inputs)[0]
    bench = qcrit.StrikeBench("INVx1_ASAP7_75t_R", ["VSS", "VDD", "A", "Y"], state, "n", 2.88, 0.7,
                              tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, tmp_path / "x.osdi", 2.0, 200.0)
    assert bench.flips(5.0) is True
    assert "\n.tran 4p 4024p 0 4p\n" in decks[0] and "AT=4020p" in decks[0] and "to=4020p" in decks[0]
