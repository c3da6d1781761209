"""Pin capacitance by side state on ngspice at tt: NAND2xp5_R pin B switching and held against the design
review's figures and a second deck, and XOR2xp5_R pin A held until settled against a 1200 ps hold."""
from pathlib import Path
from string import Template

import pytest

from nequa import kit, nldm, qcrit, spice
from nequa.cells import KINDS

CASES = Path(__file__).parent / "cases"
INV = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"
XOR = "XOR2xp5_ASAP7_75t_R"
VDD = kit.CORNERS["tt"]["vdd"]


@pytest.fixture(scope="module")
def nand_b(tmp_path_factory):
    root = tmp_path_factory.mktemp("pincap")
    header = qcrit.write_header("tt", root / "headers")
    netlist = kit.write_netlist(NAND, root / "netlists")
    record = nldm.pin_capacitance(NAND, KINDS["NAND2xp5"], "B", header, netlist, root / "w", VDD)
    return root, header, netlist, record


def test_nand_b_switching_and_held_differ_and_the_mean_is_written(nand_b):
    """B takes about 0.515 fF with A = 1 (the output switches) and 0.282 fF rising, 0.297 fF falling with
    A = 0 (held); the Liberty value is their mean, edge by edge."""
    _, _, _, record = nand_b
    switching, held = record["switching"], record["held"]
    assert [s["side"] for s in record["states"]] == [{"A": 0}, {"A": 1}]
    assert switching["rise_capacitance_ff"] == pytest.approx(0.515, rel=0.02)
    assert held["rise_capacitance_ff"] == pytest.approx(0.282, rel=0.02)
    assert held["fall_capacitance_ff"] == pytest.approx(0.297, rel=0.02)
    for key in nldm.PIN_KEYS:
        low, high = sorted((held[key], switching[key]))
        assert high > 1.3 * low
        assert low < record[key] < high
        assert record[key] == pytest.approx((low + high) / 2, rel=0.01)


def second_deck(root, header, netlist, side_a, rising):
    v0, v1 = (0.0, VDD) if rising else (VDD, 0.0)
    deck = Template((CASES / "pincap_second.sp").read_text()).substitute(
        cell=NAND, pin="B", v0_v=f"{v0:g}", v1_v=f"{v1:g}", side=f"A={side_a}", header=header, netlist=netlist,
        side_sources=spice.input_sources({"A": bool(side_a)}), ports=" ".join(kit.cell_ports(NAND)))
    q = spice.run(deck, root / "second", f"second_{side_a}_{int(rising)}", ["q"], kit.osdi_file())["q"]
    return abs(q) / VDD * 1e15


def test_written_rise_and_fall_against_a_second_deck(nand_b):
    """Each written edge within 1 % of the mean of the second deck's two side states; compared with the other
    edge it misses, since the held state's edges differ by about 5 %."""
    root, header, netlist, record = nand_b
    rise = (second_deck(root, header, netlist, 0, True) + second_deck(root, header, netlist, 1, True)) / 2
    fall = (second_deck(root, header, netlist, 0, False) + second_deck(root, header, netlist, 1, False)) / 2
    assert record["rise_capacitance_ff"] == pytest.approx(rise, rel=0.01)
    assert record["fall_capacitance_ff"] == pytest.approx(fall, rel=0.01)
    assert record["rise_capacitance_ff"] != pytest.approx(fall, rel=0.01)
    assert record["fall_capacitance_ff"] != pytest.approx(rise, rel=0.01)


def test_xor_a_held_until_settled_against_a_1200_ps_hold(tmp_path, monkeypatch):
    """Floating stack nodes of XOR2xp5 keep the pin charge creeping for nanoseconds; the settled hold must give
    the written values within 0.1 % of a 1200 ps hold."""
    header = qcrit.write_header("tt", tmp_path / "headers")
    netlist = kit.write_netlist(XOR, tmp_path / "netlists")
    kind = KINDS["XOR2xp5"]
    settled = nldm.pin_capacitance(XOR, kind, "A", header, netlist, tmp_path / "w", VDD)
    assert {s["hold_ps"] for s in settled["states"]} == {nldm.PINCAP_HOLD_MIN_PS}
    monkeypatch.setattr(nldm, "PINCAP_HOLD_MIN_PS", 1200.0)
    long = nldm.pin_capacitance(XOR, kind, "A", header, netlist, tmp_path / "w", VDD)
    assert {s["hold_ps"] for s in long["states"]} == {1200.0}
    for key in nldm.PIN_KEYS:
        assert settled[key] == pytest.approx(long[key], rel=1e-3)


def test_inverter_a_is_its_charge_over_swing(tmp_path):
    """INVx1_R pin A takes 0.615 fF on either edge at tt."""
    header = qcrit.write_header("tt", tmp_path / "headers")
    netlist = kit.write_netlist(INV, tmp_path / "netlists")
    record = nldm.pin_capacitance(INV, KINDS["INVx1"], "A", header, netlist, tmp_path / "w", VDD)
    assert [s["side"] for s in record["states"]] == [{}]
    assert record["held"] is None
    for key in nldm.PIN_KEYS:
        assert record[key] == pytest.approx(0.615, rel=0.01)
        assert record["switching"][key] == record[key]
    capacitance_ff = (record["rise_capacitance_ff"] + record["fall_capacitance_ff"]) / 2
    assert capacitance_ff == pytest.approx(0.615, rel=0.01)
