"""Hand check of the charge search on ngspice at tt, INVx1_ASAP7_75t_R state s0 (A=0, Y high, n-strike).

With a 0.2 / 1 ps pulse no restoring current can move charge while the pulse lasts, so 20 fF more load needs
20 fF x VDD/2 = 7.0 fC more charge to reach VDD/2. Within 10 % it catches a factor of two, a unit slip and a
swapped sense."""
import pytest

from nequa import kit, qcrit
from nequa.cells import KINDS, static_states

CELL = "INVx1_ASAP7_75t_R"
VDD = kit.CORNERS["tt"]["vdd"]


@pytest.fixture
def prepared(tmp_path):
    header = qcrit.write_header("tt", tmp_path / "headers")
    netlist = kit.write_netlist(CELL, tmp_path / "netlists")
    s0 = static_states(KINDS["INVx1"].inputs)[0]
    assert (s0.name, s0.when) == ("s0", "!A")
    return header, netlist, s0


def test_added_load_needs_its_charge_to_half_vdd(tmp_path, prepared):
    header, netlist, s0 = prepared
    qcrit_fc = {}
    for load_ff in (20.0, 40.0):
        bench = qcrit.StrikeBench(CELL, kit.cell_ports(CELL), s0, "n", load_ff, VDD, header, netlist,
                                  tmp_path / f"w{load_ff:g}", kit.osdi_file(), tau_rise_ps=0.2, tau_fall_ps=1.0)
        qcrit_fc[load_ff] = qcrit.search(bench.flips, qcrit.first_estimate_fc(load_ff, VDD, 1.0)).qcrit_fc
    assert qcrit_fc[40.0] - qcrit_fc[20.0] == pytest.approx(7.0, rel=0.10)


def test_characterise_state_matches_the_design_review(tmp_path, prepared):
    """Design review, tt, tau 2 / 20 ps, 2.88 fF: 3.756 fC."""
    header, netlist, s0 = prepared
    out = qcrit.characterise_state(CELL, "tt", s0, [2.88], tmp_path / "w", netlist, header)
    assert out["failure"] is None
    assert (out["level"], out["strike"]) == ("high", "n")
    assert out["qcrit_c"][0] * 1e15 == pytest.approx(3.756, rel=0.01)
