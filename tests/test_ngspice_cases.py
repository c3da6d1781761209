"""ngspice cases of the design review and of the second review of the plan.

- Finding R3: AOI22xp33_R at ss, 11.52 fF, A1=B1=1, A2=B2=0, tau_fall 40 ps. A sub-critical strike (0.98 x
  Qcrit) has not brought Y back within 10 % of VDD by the end of a fixed 400 ps window; the window is doubled
  by count and the run is then decided (no flip). With the window max(400 ps, 20 tau_fall) it decides at once.
- Second review, case 2: BUFx4_R at tt, 0.72 fF, tau_fall 200 ps. The unscaled first estimate
  (1.72 fF x 0.35 V = 0.60 fC) reaches only 38.5 fC in six doublings, below the real Qcrit; the estimate scaled
  by tau_fall / 20 ps finds it.
- `make library` at 6327b5c: BUFx4_R s0 p-strike at design run 8 of its surface. The bracket, widened from the
  scaled centre value, struck 13.02 fC, and ngspice ended that 420 ps run a rounding error short of its stop,
  so that FIND AT the window's end failed the run and the surface was left out. Strike runs now go one step
  past the window they measure.
"""
from pathlib import Path

import pytest

import numpy as np

from nequa import experiment, kit, qcrit, spice
from nequa.cells import kind_of, static_states


def _setup(tmp_path: Path, cell: str, corner: str):
    return kit.write_netlist(cell, tmp_path / "netlists"), qcrit.write_header(corner, tmp_path)


def _state(cell: str, name: str):
    return next(s for s in static_states(kind_of(cell).inputs) if s.name == name)


def test_r3_window_extension_on_aoi22_ss(tmp_path):
    cell = "AOI22xp33_ASAP7_75t_R"
    netlist, header = _setup(tmp_path, cell, "ss")
    state = _state(cell, "s1010")
    assert state.when == "A1 & !A2 & B1 & !B2"
    res = qcrit.characterise_state(cell, "ss", state, [11.52], tmp_path / "run", netlist, header, 2.0, 40.0)
    assert res["failure"] is None and res["strike"] == "n"
    q_fc = res["qcrit_c"][0] * 1e15
    bench = qcrit.StrikeBench(cell, kit.cell_ports(cell), state, "n", 11.52, 0.63, header, netlist,
                              tmp_path / "probe", kit.osdi_file(), 2.0, 40.0)
    seen = []

    def once(window_ps):
        verdict = bench._run(0.98 * q_fc, window_ps)
        seen.append((window_ps, verdict))
        return verdict

    # Started from the plan's old fixed 400 ps window: undecided there, decided (no flip) after one doubling.
    assert qcrit.with_window(once, 20.0) is False
    assert seen == [(400.0, None), (800.0, False)]
    # From max(400 ps, 20 tau_fall) = 800 ps it decides in one run.
    bench.runs = 0
    assert bench.flips(0.98 * q_fc) is False and bench.runs == 1


def test_long_pulse_bufx4_tt(tmp_path):
    cell = "BUFx4_ASAP7_75t_R"
    netlist, header = _setup(tmp_path, cell, "tt")
    state = _state(cell, "s1")          # A = 1, Y high: n-strike
    vdd = kit.CORNERS["tt"]["vdd"]
    unscaled = (0.72 + 1.0) * vdd / 2
    res = qcrit.characterise_state(cell, "tt", state, [0.72], tmp_path / "run", netlist, header, 2.0, 200.0)
    assert res["failure"] is None and res["strike"] == "n"
    q_fc = res["qcrit_c"][0] * 1e15
    assert q_fc > 64 * unscaled         # beyond the unscaled bracket: measured 67.3 fC against 38.5 fC
    bench = qcrit.StrikeBench(cell, kit.cell_ports(cell), state, "n", 0.72, vdd, header, netlist,
                              tmp_path / "unscaled", kit.osdi_file(), 2.0, 200.0)
    with pytest.raises(qcrit.SearchFailure, match="no flip up to"):
        qcrit.search(bench.flips, unscaled)


def test_bufx4_state_default_pulse(tmp_path):
    """The slowest cell's runs: BUFx4_R at tt, both states, one load, default pulse, confirmed."""
    cell = "BUFx4_ASAP7_75t_R"
    netlist, header = _setup(tmp_path, cell, "tt")
    for name, strike in (("s0", "p"), ("s1", "n")):
        res = qcrit.characterise_state(cell, "tt", _state(cell, name), [2.88], tmp_path / name, netlist, header)
        assert res["failure"] is None and res["strike"] == strike
        assert 1.0 < res["qcrit_c"][0] * 1e15 < 40.0


def test_strike_decks_run_one_step_past_their_window():
    values = dict(cell="c", state="s0", when="!A", strike="n", pin="Y", load_ff=1, q_fc=1, header="h", netlist="n",
                  q_c=1, tau_rise_s="2p", tau_fall_s="20p", n_strike=1, input_sources="", ports="", load_f="1f",
                  t_strike_s="20p", tstep_s="1p", tstop_s="420p", run_stop_s="421p", tmax_s="1p", ic="", factor=1)
    for deck in ("strike.sp", "confirm.sp"):
        text = spice.render(deck, **values)
        assert ".tran 1p 421p 0 1p" in text and "AT=420p" in text and "to=420p" in text


def test_window_end_inside_the_run_bufx4_p_strike(tmp_path):
    target = experiment.Target("BUFx4_ASAP7_75t_R", "tt", "s0", "!A", "p", "Y", 2.0, 20.0)
    plan = experiment.Plan(target)
    netlist = kit.write_netlist(target.cell, tmp_path / "netlists")
    # the scaled centre value of that build, whose +48 % widening is 13.02 fC
    res = experiment.run_point(target, plan.design[8], plan.deviations[8], 8.794548159687498, tmp_path / "w",
                               netlist)
    assert res["failure"] is None, res["failure"]
    assert res["bracket"] == "predicted" and np.isclose(res["hi_fc"] / res["lo_fc"], 1, atol=0.005)
