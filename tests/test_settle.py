"""Settled start of a strike where the DC operating point fails, draws far more than leakage or sits on the
wrong rail: NEQUA's runs (nequa.experiment, qcrit.settle) and the surface bench's own, on fakes and ngspice."""
import numpy as np
import pytest

from nequa import doe, experiment, kit, params, qcrit, spice
from nequa.cells import kind_of, static_states
from nequa.confirm import surface as bench
from tests.test_bench_surface import HAND_X, _case, signoff_inputs  # noqa: F401

INV = experiment.Target("INVx1_ASAP7_75t_R", "tt", "s0", "!A", "n", "Y", 2.0, 20.0)
BUF = experiment.Target("BUFx4_ASAP7_75t_R", "tt", "s0", "!A", "p", "Y", 2.0, 20.0)


def _state(target):
    return next(s for s in static_states(kind_of(target.cell).inputs) if s.name == target.state)


# NEQUA: WHEN TO SETTLE

@pytest.fixture
def levels(monkeypatch, tmp_path):
    """qcrit.level answers (high, supply_a) or raises; settle and the nominal nodes are recorded."""
    calls = {"settle": 0}

    def use(answer, settled_y=0.7):
        def level(*args, **kw):
            if isinstance(answer, Exception):
                raise answer
            return answer[0], answer[1], {"y": 0.7 if answer[0] else 0.0, "xdut.n": 0.1}

        def settle(cell, ports, state, header, netlist, folder, osdi, vdd, guess, pin):
            calls["settle"] += 1
            calls["guess"] = guess
            return {"y": settled_y, "xdut.n": 0.1}
        monkeypatch.setattr(qcrit, "level", level)
        monkeypatch.setattr(qcrit, "settle", settle)
        monkeypatch.setattr(experiment, "nominal_nodes", lambda *a: {"y": 0.7, "xdut.n": 0.07})
        return calls
    return use


@pytest.mark.parametrize("answer, settled", [
    ((True, 9.9e-6), False), ((True, 10.1e-6), True), ((False, 1e-9), True),
    (spice.SpiceError("no DC operating point in 4 attempts"), True)])
def test_when_the_level_settles(levels, tmp_path, answer, settled):
    calls = levels(answer)
    nodes, how = experiment.point_level(INV, _state(INV), tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, 0.77, None)
    assert calls["settle"] == int(settled)
    assert how.startswith("settled") is settled
    if settled:
        # the nominal nodes scaled to this point's VDD
        assert calls["guess"]["y"] == pytest.approx(0.77) and calls["guess"]["xdut.n"] == pytest.approx(0.077)


def test_a_settled_node_on_the_wrong_rail_fails(levels, tmp_path):
    levels(spice.SpiceError("no DC operating point"), settled_y=0.0)
    with pytest.raises(qcrit.SearchFailure, match="settled level low cannot take a n-strike"):
        experiment.point_level(INV, _state(INV), tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, 0.7, None)


# NEQUA: THE SETTLING CRITERION

def _fake_settle(monkeypatch, moves_v, y_v=0.7):
    def run(deck, folder, name, wanted, osdi, cache=None):
        assert "uic" in deck and ".ic v(xdut.n)=0.35 v(Y)=0.7" in deck
        values = {}
        for w in wanted:
            index = int(w[1:w.index("_")])
            base = (0.35, y_v)[index]
            values[w] = base + (moves_v if w.endswith("_stop") else 0.0)
        return values
    monkeypatch.setattr(spice, "run", run)


@pytest.mark.parametrize("moves_v, settles", [(0.9e-4, True), (-0.9e-4, True), (1.1e-4, False), (-1.1e-4, False)])
def test_settle_limit(monkeypatch, tmp_path, moves_v, settles):
    _fake_settle(monkeypatch, moves_v)
    args = ("INVx1_ASAP7_75t_R", ["VSS", "VDD", "A", "Y"], _state(INV), tmp_path / "h.sp", tmp_path / "n.sp",
            tmp_path, tmp_path / "x.osdi", 0.7, {"xdut.n": 0.35, "y": 0.7, "vvdd#branch": 1e-9, "n.xdut.nm0#t": 0.1})
    if settles:
        assert qcrit.settle(*args)["y"] == pytest.approx(0.7 + moves_v)
    else:
        with pytest.raises(qcrit.SearchFailure, match="still move"):
            qcrit.settle(*args)


@pytest.mark.parametrize("y_v", [0.0701, 0.6299])
def test_settled_output_off_the_rails_fails(monkeypatch, tmp_path, y_v):
    _fake_settle(monkeypatch, 0.0, y_v)
    with pytest.raises(qcrit.SearchFailure, match="not at a rail"):
        qcrit.settle("INVx1_ASAP7_75t_R", ["VSS", "VDD", "A", "Y"], _state(INV), tmp_path / "h.sp",
                     tmp_path / "n.sp", tmp_path, tmp_path / "x.osdi", 0.7, {"xdut.n": 0.35, "y": 0.7})


def test_settle_without_a_cell_node_in_the_guess_fails(tmp_path):
    with pytest.raises(qcrit.SearchFailure, match="no node of the cell"):
        qcrit.settle("INVx1_ASAP7_75t_R", ["VSS", "VDD", "A", "Y"], _state(INV), tmp_path / "h.sp",
                     tmp_path / "n.sp", tmp_path, tmp_path / "x.osdi", 0.7, {"vvdd#branch": 1e-9, "a": 0.0})


# NEQUA ON NGSPICE

def test_settled_start_gives_the_qcrit_of_the_operating_point(tmp_path, monkeypatch):
    """INVx1_R n-strike at one design point, searched from its DC operating point and again from the settled
    nominal nodes: within one 0.5 % bisection step."""
    netlist = kit.write_netlist(INV.cell, tmp_path / "netlists")
    x = doe.design(6)[3]
    direct = experiment.run_point(INV, x, None, None, tmp_path / "op", netlist)
    level = qcrit.level

    def failing(cell, ports, state, header, *args):
        if "nominal" not in str(header):
            raise spice.SpiceError("no DC operating point (test)")
        return level(cell, ports, state, header, *args)
    monkeypatch.setattr(qcrit, "level", failing)
    settled = experiment.run_point(INV, x, None, None, tmp_path / "settled", netlist)
    assert direct["failure"] is None and settled["failure"] is None
    assert direct["level"] == "operating point" and settled["level"].startswith("settled")
    assert settled["qcrit_fc"] == pytest.approx(direct["qcrit_fc"], rel=0.005)
    assert settled["transients"] >= 2


def test_bufx4_p_strike_where_the_operating_point_fails(tmp_path):
    """BUFx4_R s0 (A low) at the first design run: every DC attempt falls back on a transient, so the run
    starts from the settled nodes; its Qcrit lies near the use-case-1 value at its load, scaled by VDD."""
    netlist = kit.write_netlist(BUF.cell, tmp_path / "netlists")
    plan = experiment.Plan(BUF)
    res = experiment.run_point(BUF, plan.design[0], plan.deviations[0], None, tmp_path / "w", netlist)
    assert res["failure"] is None, res["failure"]
    assert res["level"].startswith("settled (no DC operating point")
    # use case 1 at 0.7 V: 13.198 fC at 2.88 fF, 18.007 fC at 11.52 fF
    at_load = np.interp(res["load_ff"], [2.88, 11.52], [13.198, 18.007])
    assert res["qcrit_fc"] == pytest.approx(at_load * res["vdd_v"] / 0.7, rel=0.10)


# THE BENCH

def test_bench_settles_where_its_operating_point_fails(tmp_path, signoff_inputs, monkeypatch):  # noqa: F811
    """The bench's own fallback on INVx1: the settled nodes agree with the operating point's, and the search
    from them gives the same Qcrit to within one bisection step."""
    case = _case(tmp_path, signoff_inputs)
    direct = bench.PointRun(case, HAND_X, tmp_path / "op", kit.osdi_file())
    op_nodes = direct.level()
    q_direct = direct.qcrit_fc()
    assert direct.fallback is None
    operating_point = bench.PointRun.operating_point

    def failing(self):
        if np.any(self.x):
            raise bench.FalseSolution("draws 1e-4 A (test)")
        return operating_point(self)
    monkeypatch.setattr(bench.PointRun, "operating_point", failing)
    run = bench.PointRun(case, HAND_X, tmp_path / "settled", kit.osdi_file())
    nodes = run.level()
    assert run.fallback == "draws 1e-4 A (test)"
    assert nodes["y"] == pytest.approx(op_nodes["y"], abs=1e-3)
    assert run.qcrit_fc() == pytest.approx(q_direct, rel=0.005)


@pytest.mark.parametrize("supply_a, false", [(9.9e-6, False), (10.1e-6, True)])
def test_bench_false_solution_limit(tmp_path, signoff_inputs, monkeypatch, supply_a, false):  # noqa: F811
    run = bench.PointRun(_case(tmp_path, signoff_inputs), np.zeros(6), tmp_path / "runs", kit.osdi_file())
    expect = dict(run.applied.expect)
    monkeypatch.setattr(spice, "operating_point", lambda *a, **k: dict(expect, **{"vvdd#branch": -supply_a,
                                                                                   "y": 0.7}))
    if false:
        with pytest.raises(bench.FalseSolution, match="draws"):
            run.operating_point()
    else:
        assert run.operating_point()["y"] == 0.7


def test_bench_node_still_moving_fails(tmp_path, signoff_inputs, monkeypatch):  # noqa: F811
    run = bench.PointRun(_case(tmp_path, signoff_inputs), np.zeros(6), tmp_path / "runs", kit.osdi_file())
    expect = dict(run.applied.expect)
    monkeypatch.setattr(bench.PointRun, "operating_point", lambda self: dict(expect, **{"y": 0.7, "xdut.n": 0.3}))

    def run_text(deck, folder, name, osdi, cache=None):
        lines = [f"{k} = {v!r}" for k, v in expect.items()]
        return "\n".join(lines + ["n0_early = 0.3", "n0_stop = 0.30011", "n1_early = 0.7", "n1_stop = 0.7"])
    monkeypatch.setattr(spice, "run_text", run_text)
    with pytest.raises(bench.BenchError, match="xdut.n still moves"):
        run.settled()
