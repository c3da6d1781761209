"""Settled start of a strike where the DC operating point fails, draws far more than leakage or sits on the
wrong rail: NEQUA's runs (nequa.experiment, qcrit.settle) and the surface bench's own, on fakes and ngspice."""
import json
import re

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
            return {"y": settled_y, "xdut.n": 0.1}, 3e-9
        monkeypatch.setattr(qcrit, "level", level)
        monkeypatch.setattr(qcrit, "settle", settle)
        monkeypatch.setattr(experiment, "nominal_nodes", lambda *a: {"y": 0.7, "xdut.n": 0.07})
        return calls
    return use


@pytest.mark.parametrize("answer, settled", [
    ((True, 9.9e-6), False), ((True, 10.1e-6), True), ((True, -9.9e-6), False), ((True, -10.1e-6), True),
    ((False, 1e-9), True), (spice.SpiceError("no DC operating point in 4 attempts"), True)])
def test_when_the_level_settles(levels, tmp_path, answer, settled):
    calls = levels(answer)
    nodes, how, supply_a = experiment.point_level(INV, _state(INV), tmp_path / "h.sp", tmp_path / "n.sp", tmp_path,
                                                  0.77, None)
    assert calls["settle"] == int(settled)
    assert how.startswith("settled") is settled
    # the supply current of the start that was taken
    assert supply_a == (3e-9 if settled else answer[1])
    if settled:
        # the nominal nodes scaled to this point's VDD
        assert calls["guess"]["y"] == pytest.approx(0.77) and calls["guess"]["xdut.n"] == pytest.approx(0.077)


def test_a_settled_node_on_the_wrong_rail_fails(levels, tmp_path):
    levels(spice.SpiceError("no DC operating point"), settled_y=0.0)
    with pytest.raises(qcrit.SearchFailure, match="settled level low cannot take a n-strike"):
        experiment.point_level(INV, _state(INV), tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, 0.7, None)


# NEQUA: THE SETTLING CRITERION

def _fake_settle(monkeypatch, moves_v, y_v=0.7, supply_a=-2e-10):
    def run(deck, folder, name, wanted, osdi, cache=None):
        # the start is solved with the guessed nodes held, never under uic
        assert re.search(r"^tran \S+ \S+$", deck, re.M) and ".ic v(xdut.n)=0.35 v(Y)=0.7" in deck
        values = {"supply_a": supply_a}
        for w in wanted[:-1]:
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
        assert qcrit.settle(*args)[0]["y"] == pytest.approx(0.7 + moves_v)
    else:
        with pytest.raises(qcrit.SearchFailure, match="still move"):
            qcrit.settle(*args)


@pytest.mark.parametrize("supply_a, settles", [(-9.9e-6, True), (9.9e-6, True), (-10.1e-6, False),
                                               (10.1e-6, False)])
def test_settled_supply_limit(monkeypatch, tmp_path, supply_a, settles):
    _fake_settle(monkeypatch, 0.0, supply_a=supply_a)
    args = ("INVx1_ASAP7_75t_R", ["VSS", "VDD", "A", "Y"], _state(INV), tmp_path / "h.sp", tmp_path / "n.sp",
            tmp_path, tmp_path / "x.osdi", 0.7, {"xdut.n": 0.35, "y": 0.7})
    if settles:
        nodes, drawn_a = qcrit.settle(*args)
        assert nodes["y"] == 0.7 and drawn_a == -supply_a
    else:
        with pytest.raises(qcrit.SearchFailure, match="draws"):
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

def _both_starts(target, x, tmp_path, monkeypatch):
    """Qcrit runs at X from the DC operating point, and again with every operating point but the nominal
    one failing, so that the run starts settled."""
    netlist = kit.write_netlist(target.cell, tmp_path / "netlists")
    direct = experiment.run_point(target, x, None, None, tmp_path / "op", netlist)
    level = qcrit.level

    def failing(cell, ports, state, header, *args):
        if "nominal" not in str(header):
            raise spice.SpiceError("no DC operating point (test)")
        return level(cell, ports, state, header, *args)
    monkeypatch.setattr(qcrit, "level", failing)
    settled = experiment.run_point(target, x, None, None, tmp_path / "settled", netlist)
    assert direct["failure"] is None and settled["failure"] is None
    assert direct["level"] == "operating point" and settled["level"].startswith("settled")
    return direct, settled


def test_settled_start_gives_the_qcrit_of_the_operating_point(tmp_path, monkeypatch):
    """INVx1_R n-strike at one design point, searched from its DC operating point and again from the settled
    nominal nodes: within one 0.5 % bisection step."""
    direct, settled = _both_starts(INV, doe.design(6)[3], tmp_path, monkeypatch)
    assert settled["qcrit_fc"] == pytest.approx(direct["qcrit_fc"], rel=0.005)
    assert settled["transients"] >= 2


def test_supply_current_of_a_settled_start_against_the_operating_point(tmp_path, monkeypatch):
    """INVx1_R at one design point: the current drawn from VDD at the end of the settling transient against
    the DC operating point's, same sign (drawn from VDD is positive) and within 2 %."""
    direct, settled = _both_starts(INV, doe.design(6)[3], tmp_path, monkeypatch)
    assert 1e-12 < direct["supply_a"] < qcrit.FALSE_SOLUTION_A
    assert settled["supply_a"] == pytest.approx(direct["supply_a"], rel=0.02)


def test_bufx4_p_strike_where_the_operating_point_fails(tmp_path):
    """BUFx4_R s0 (A low) at the first design point with its non-critical draw as seeded, before centring:
    every DC attempt fails, so the run starts from the settled nodes; its Qcrit lies near the use-case-1 value
    at its load, scaled by VDD."""
    netlist = kit.write_netlist(BUF.cell, tmp_path / "netlists")
    plan = experiment.Plan(BUF)
    res = experiment.run_point(BUF, plan.design[0], plan.drawn[0], None, tmp_path / "w", netlist)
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


@pytest.mark.parametrize("supply_a, false", [(9.9e-6, False), (10.1e-6, True), (-9.9e-6, False),
                                            (-10.1e-6, True)])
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


def _bench_settling(tmp_path, signoff_inputs, monkeypatch, n0_stop_v, supply_a):  # noqa: F811
    """A bench point whose settling run reads back its point and prints xdut.n (0.3 V at 400 ps, N0_STOP_V at
    500 ps), y at 0.7 V and SUPPLY_A."""
    run = bench.PointRun(_case(tmp_path, signoff_inputs), np.zeros(6), tmp_path / "runs", kit.osdi_file())
    expect = dict(run.applied.expect)
    monkeypatch.setattr(bench.PointRun, "operating_point", lambda self: dict(expect, **{"y": 0.7, "xdut.n": 0.3}))

    def run_text(deck, folder, name, osdi, cache=None):
        assert re.search(r"^tran \S+ \S+$", deck, re.M)
        lines = [f"{k} = {v!r}" for k, v in expect.items()]
        return "\n".join(lines + ["n0_early = 0.3", f"n0_stop = {n0_stop_v!r}", "n1_early = 0.7", "n1_stop = 0.7",
                                   f"supply_a = {supply_a!r}"])
    monkeypatch.setattr(spice, "run_text", run_text)
    return run


def test_bench_node_still_moving_fails(tmp_path, signoff_inputs, monkeypatch):  # noqa: F811
    run = _bench_settling(tmp_path, signoff_inputs, monkeypatch, 0.30011, -2e-10)
    with pytest.raises(bench.BenchError, match="xdut.n still moves"):
        run.settled()


def test_bench_settled_supply_limit(tmp_path, signoff_inputs, monkeypatch):  # noqa: F811
    run = _bench_settling(tmp_path, signoff_inputs, monkeypatch, 0.3, -1.01e-5)
    with pytest.raises(bench.BenchError, match="settled state draws 1.01e-05 A"):
        run.settled()


# STACKED NODES ON NGSPICE

XOR = experiment.Target("XOR2xp5_ASAP7_75t_R", "tt", "s11", "A & B", "p", "Y", 2.0, 20.0)
MAJ = experiment.Target("MAJIxp5_ASAP7_75t_R", "tt", "s010", "!A & B & !C", "n", "Y", 2.0, 20.0)
LOW_CORNER_X = np.array([1.0, 0.0, 1.0, 1.0, -1.0, 0.0])   # VDD 0.63 V, where the operating point converges


def _settled_and_operating_point(target, tmp_path):
    netlist = kit.write_netlist(target.cell, tmp_path / "netlists")
    vdd = params.vdd_v(LOW_CORNER_X, "tt")
    header = params.write_header("tt", kit.split_cell_name(target.cell)[1], LOW_CORNER_X, None, tmp_path / "w")
    ports = kit.cell_ports(target.cell)
    _, supply_a, op = qcrit.level(target.cell, ports, _state(target), header, netlist, tmp_path / "w",
                                  kit.osdi_file(), vdd, None, target.pin)
    guess = experiment.nominal_nodes(target, netlist, tmp_path / "nominal", None)
    nodes, _ = qcrit.settle(target.cell, ports, _state(target), header, netlist, tmp_path / "w", kit.osdi_file(),
                         vdd, {k: v * vdd / 0.7 for k, v in guess.items()}, target.pin)
    assert abs(supply_a) < 1e-9
    return nodes, op


def test_settled_stacked_nodes_of_xor2_lie_at_their_dc_values(tmp_path):
    """XOR2xp5_R s11: under uic the device-internal nodes started at 0 V and pulled n_9_1 from 0.603 V to
    0.204 V, which the 0.1 mV rule accepted."""
    nodes, op = _settled_and_operating_point(XOR, tmp_path)
    worst = max(abs(nodes[name] - op[name]) for name in nodes)
    assert worst < 5e-3


@pytest.mark.xfail(strict=True, reason="listed miss: after 500 ps the stacked node xdut.n_m3_s of MAJIxp5_R s010 "
                                       "is still 21.6 mV from its DC value and recharges by under 0.1 mV per "
                                       "100 ps, so the 0.1 mV rule does not bound its error; its Qcrit agrees "
                                       "(next test)")
def test_settled_stacked_nodes_of_maji_lie_at_their_dc_values(tmp_path):
    nodes, op = _settled_and_operating_point(MAJ, tmp_path)
    worst = max(abs(nodes[name] - op[name]) for name in nodes)
    assert worst < 5e-3


def test_settled_start_of_maji_gives_the_qcrit_of_the_operating_point(tmp_path, monkeypatch):
    direct, settled = _both_starts(MAJ, LOW_CORNER_X, tmp_path, monkeypatch)
    assert settled["qcrit_fc"] == pytest.approx(direct["qcrit_fc"], rel=0.005)


def test_bench_settled_stacked_nodes_of_xor2_lie_at_its_dc_values(tmp_path):
    """The bench's own settled start on XOR2xp5_R s11 at VDD 0.63 V against its own operating point."""
    from tests.test_bench_surface import _runs, _signoff_netlist
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {kit.model_card('tt')}\n.option seed=1 reltol=1e-4\n.temp 25\n"
                      ".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(_signoff_netlist(kit.cell_subckt(XOR.cell)))
    path = tmp_path / "surfaces" / XOR.cell / "s11_p.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": XOR.cell, "state": "s11", "when": "A & B", "strike": "p", "pin": "Y",
                                "tau_rise_ps": 2.0, "tau_fall_ps": 20.0, "terms": ["1"], "coef_fc": [2.6],
                                "runs": _runs({"1": 2.6})}))
    case = bench.prepare(bench.read_surface(path), bench.subckts(netlist.read_text()), bench.header_cards(header),
                         header, netlist, 0.7)
    run = bench.PointRun(case, LOW_CORNER_X, tmp_path / "runs", kit.osdi_file())
    op = run.operating_point()
    nodes = run.settled()
    assert max(abs(nodes[name] - op[name]) for name in nodes) < 5e-3
