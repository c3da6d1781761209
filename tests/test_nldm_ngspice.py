"""Hand checks of the arc runs on ngspice at tt, INVx1_ASAP7_75t_R, an arc run that cannot be measured, and two
cases at ss: a fall led by a feed-through dip, checked against the printed waveform, and a run that stalls at
its stop.

Energy: at the fastest slew the supply delivers the load's charge on a rising output, so two loads differ by
(C2 - C1) VDD^2 there and by next to nothing on a falling output. Delay: at the largest load the output falls
at about the mean current of the driving device, so the delay is near C VDD / (2 I)."""
import numpy as np
import pytest

from nequa import kit, nldm, qcrit, spice
from nequa.cells import KINDS

from arc_setup import prepared_arc, prepared_inverter

CELL = "INVx1_ASAP7_75t_R"
VDD = kit.CORNERS["tt"]["vdd"]
KIND = KINDS["INVx1"]


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    return prepared_inverter(tmp_path_factory.mktemp("arc"))


def test_supply_energy_of_two_loads_differs_by_their_charge(prepared):
    root, header, netlist, arc, ic, leakage, th = prepared
    slew = nldm.cell_grid(CELL, "tt", 0.18)[0].slews_ps[0]
    c1, c2 = 23.04, 46.08
    small, large = (nldm.run_point(CELL, KIND, arc, slew, c, VDD, th, header, netlist, ic, leakage, root / "w")
                    for c in (c1, c2))
    load_fj = (c2 - c1) * VDD ** 2
    assert large["supply_rise_fj"] - small["supply_rise_fj"] == pytest.approx(load_fj, rel=0.10)
    assert abs(large["supply_fall_fj"] - small["supply_fall_fj"]) < 0.10 * load_fj


def test_delay_at_the_largest_load_is_near_c_vdd_over_twice_the_current(prepared):
    """Each edge's delay against C VDD / (2 I), I the mean load current over 100 ps from the input's midpoint;
    the two edges of INVx1 differ by about 19 % here, so each must also lie nearer its own estimate."""
    root, header, netlist, arc, ic, leakage, th = prepared
    grid, _ = nldm.cell_grid(CELL, "tt", 0.18)
    slew, load = grid.slews_ps[0], grid.loads_ff[-1]
    window = nldm.first_window_ps(slew, load)
    t = nldm.timeline(slew, window, th)
    deck = nldm.arc_deck(CELL, KIND, arc, slew, load, window, th, header, netlist, ic)
    assert f"CLOAD Y 0 {load:g}f" in deck
    rise_mid, fall_mid = (t.t1 + t.t2) / 2, (t.t3 + t.t4) / 2
    deck = deck.replace(f"CLOAD Y 0 {load:g}f", f"VSENSE Y ysense 0\nCLOAD ysense 0 {load:g}f")
    deck = deck.replace(".end\n", f".meas tran i_discharge AVG i(VSENSE) FROM={rise_mid:g}p TO={rise_mid + 100:g}p\n"
                                   f".meas tran i_charge AVG i(VSENSE) FROM={fall_mid:g}p TO={fall_mid + 100:g}p\n.end\n")
    values = spice.run(deck, root / "w", "arc_current", list(nldm.MEASURES) + ["i_discharge", "i_charge"],
                       kit.osdi_file())
    assert nldm.settled(values, arc, VDD)
    out = nldm.point_values(values, arc, VDD, load, window, th, slew, leakage)
    assert values["i_discharge"] < 0 < values["i_charge"]
    fall_ps = load * 1e-15 * VDD / (2 * -values["i_discharge"]) * 1e12
    rise_ps = load * 1e-15 * VDD / (2 * values["i_charge"]) * 1e12
    assert out["cell_fall"] == pytest.approx(fall_ps, rel=0.30)
    assert out["cell_rise"] == pytest.approx(rise_ps, rel=0.30)
    assert abs(out["cell_fall"] - fall_ps) < abs(out["cell_rise"] - fall_ps)
    assert abs(out["cell_rise"] - rise_ps) < abs(out["cell_fall"] - rise_ps)


def test_arc_that_never_switches_is_a_failure_not_a_value(prepared):
    """NAND2xp5 with B held low: A never moves Y, so the delay measure fails and no value comes back."""
    root, header, _, _, _, _, th = prepared
    cell = "NAND2xp5_ASAP7_75t_R"
    netlist = kit.write_netlist(cell, root / "netlists")
    kind = KINDS["NAND2xp5"]
    blocked = nldm.Arc("A", (("B", 0),), False)
    _, _, ic = qcrit.start_point(cell, "tt", nldm.start_state(kind, blocked), root / "w", netlist, header)
    with pytest.raises(spice.SpiceError, match="delay_in_rise|measure"):
        nldm.run_point(cell, kind, blocked, 20.0, 1.44, VDD, th, header, netlist, ic, (0.0, 0.0), root / "w")


def test_centre_whose_last_breakpoint_once_aborted_the_run(prepared):
    """INVx1_R at 7.5 ps and 34.56 fF (an interval centre): with the ramp's source ending on a breakpoint off the
    print grid, ngspice stopped at that time with 'timestep too small' at every corner."""
    root, header, netlist, arc, ic, leakage, th = prepared
    out = nldm.run_point(CELL, KIND, arc, 7.5, 34.56, VDD, th, header, netlist, ic, leakage, root / "w")
    assert out["transients"] == 1
    assert 100 < out["cell_fall"] < out["cell_rise"] < 200


def test_row_takes_its_step_from_the_previous_load_and_moves_no_entry(prepared):
    """5 ps into 0.72, 5.76 and 46.08 fF: each later point's ceiling is the faster output slew of the load before
    it over 40, clamped, and every delay and slew stays within max(0.2 %, 0.05 ps) of the input slew rule."""
    root, header, netlist, arc, ic, leakage, th = prepared
    loads = [0.72, 5.76, 46.08]
    row = nldm.run_row(CELL, KIND, arc, 5.0, loads, VDD, th, header, netlist, ic, leakage, root / "row",
                       rule=nldm.RULE_STEP)
    assert [p["load_ff"] for p in row] == loads
    assert row[0]["step_ps"] == 0.5
    for before, point in zip(row, row[1:]):
        faster = min(before["rise_transition"], before["fall_transition"])
        assert point["step_ps"] == pytest.approx(min(2.0, max(0.5, faster / 40)))
    assert row[2]["step_ps"] > 0.5
    for point in row:
        plain = nldm.run_point(CELL, KIND, arc, 5.0, point["load_ff"], VDD, th, header, netlist, ic, leakage,
                               root / "plain", rule=nldm.RULE_INPUT)
        assert plain["step_ps"] == 0.5
        for name in nldm.TABLES:
            assert abs(point[name] - plain[name]) <= max(0.002 * abs(plain[name]), 0.05), (point["load_ff"], name)


def crossings(times, volts, level, sign):
    """Times where the printed waveform crosses LEVEL rising (SIGN 1) or falling (-1), by linear interpolation
    between points."""
    above = sign * (volts - level) > 0
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return times[k] + (level - volts[k]) * (times[k + 1] - times[k]) / (volts[k + 1] - volts[k])


def test_fall_led_by_a_feed_through_dip_is_timed_from_its_own_start(tmp_path):
    """XOR2xp5_R at ss, B falling with A = 0, 5 ps into 0.18 fF: B pulls Y below 90 % and back before Y falls.
    fall_transition is the 90-10 % time of the fall itself, read here from every printed point of the same deck;
    from the dip's first 90 % crossing it would be about 30 ps. The dip's way back up crosses 90 % rising, so
    rise_transition must come from the first window alone."""
    cell, corner, slew, load = "XOR2xp5_ASAP7_75t_R", "ss", 5.0, 0.18
    root, header, netlist, arc, ic, leakage, th = prepared_arc(tmp_path, cell, corner, "B", "!A")
    vdd = kit.CORNERS[corner]["vdd"]
    kind = KINDS["XOR2xp5"]
    out = nldm.run_point(cell, kind, arc, slew, load, vdd, th, header, netlist, ic, leakage, root / "w")
    assert out["transients"] == 1 and out["step_ps"] == 0.5

    window = nldm.first_window_ps(slew, load, "XOR2xp5")
    deck = nldm.arc_deck(cell, kind, arc, slew, load, window, th, header, netlist, ic, 0.5)
    text = spice.run_text(deck.replace(".end\n", ".print tran v(Y)\n.end\n"), root / "w", "printed", kit.osdi_file())
    rows = [line.split() for line in text.splitlines() if line[:1].isdigit()]
    points = np.array([[float(r[1]), float(r[2])] for r in rows if len(r) == 3])
    assert len(points) > 100
    t = nldm.timeline(slew, window, th, 0.5)
    first = points[points[:, 0] <= t.t3 * 1e-12]
    second = points[points[:, 0] >= t.t3 * 1e-12]
    upper = crossings(second[:, 0], second[:, 1], th.slew_upper_fall * vdd, -1) * 1e12
    lower = crossings(second[:, 0], second[:, 1], th.slew_lower_fall * vdd, -1) * 1e12
    assert len(upper) == 2 and len(lower) == 1
    assert lower[0] - upper[0] > 25.0
    assert out["fall_transition"] == pytest.approx(lower[0] - upper[1], abs=0.01)
    assert 10.0 < out["fall_transition"] < 13.0

    assert len(crossings(second[:, 0], second[:, 1], th.slew_upper_rise * vdd, 1)) == 1
    rise_lower = crossings(first[:, 0], first[:, 1], th.slew_lower_rise * vdd, 1) * 1e12
    rise_upper = crossings(first[:, 0], first[:, 1], th.slew_upper_rise * vdd, 1) * 1e12
    assert len(rise_lower) == len(rise_upper) == 1
    assert out["rise_transition"] == pytest.approx(rise_upper[0] - rise_lower[0], abs=0.01)


def test_centre_whose_run_stalled_at_its_stop_is_run_again(tmp_path):
    """AOI22xp33_R at ss, pin A1 with A2 = B2 = 1 and B1 = 0, 7.5 ps into 4.32 fF (an interval centre): after
    two doublings of the window ngspice came to the stop a rounding error short of it and failed the last step
    with "timestep too small"; the stop a quarter step later runs through."""
    cell = "AOI22xp33_ASAP7_75t_R"
    root, header, netlist, arc, ic, leakage, th = prepared_arc(tmp_path, cell, "ss", "A1", "A2 & !B1 & B2")
    out = nldm.run_point(cell, KINDS["AOI22xp33"], arc, 7.5, 4.32, kit.CORNERS["ss"]["vdd"], th, header, netlist,
                         ic, leakage, root / "w")
    assert out["window_ps"] == 4 * nldm.first_window_ps(7.5, 4.32) and out["transients"] == 4
    assert 0 < out["cell_fall"] < out["cell_rise"]
