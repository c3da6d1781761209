"""nequa.spice: the operating-point reader, the counted optran ladder and the .ic lines built from it."""
import pytest

from nequa import spice

GOOD = """Note: No compatibility mode selected!
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Warning: Dynamic gmin stepping failed
a = 0.000000e+00
vdd = 7.000000e-01
y = 6.999999e-01
xdut.n_m0_g = 1.234000e-11
xdut.x_pm_invx1_asap7_75t_r%y.11 = 6.999990e-01
n.xdut.nm0#di = 7.000000e-01
vvdd#branch = -3.533390e-11
"""


def test_reads_every_node_and_branch():
    v = spice.parse_op(GOOD, "good")
    assert v["y"] == pytest.approx(0.6999999) and v["vvdd#branch"] == pytest.approx(-3.53339e-11)
    assert v["xdut.x_pm_invx1_asap7_75t_r%y.11"] == pytest.approx(0.699999)


@pytest.mark.parametrize("bad, said", [
    (GOOD.replace("y = 6.999999e-01", "y = nan"), "NaN"),
    (GOOD.replace("y = 6.999999e-01", "y = -nan"), "NaN"),
    (GOOD + "Note: Transient op started\n", "transient"),
    (GOOD + "Error: unknown subckt: xdut\n", "ngspice says"),
    ("Note: No compatibility mode selected!\n", "no operating point"),
])
def test_refuses_what_is_not_a_dc_solution(bad, said):
    with pytest.raises(spice.SpiceError, match=said):
        spice.parse_op(bad, "bad")


def test_nan_inside_a_node_name_is_not_a_nan():
    text = GOOD + "xdut.x_pm_nand2xp5_asap7_75t_r%y.3 = 7.000000e-01\n"
    assert "xdut.x_pm_nand2xp5_asap7_75t_r%y.3" in spice.parse_op(text, "nand")


def test_ladder_goes_on_and_stops_by_count(monkeypatch):
    tried = []
    answers = {"1 1 1": GOOD + "Note: Transient op started\n", "0 1 1": GOOD.replace("y = 6.999999e-01", "y = nan"),
               "1 0 1": GOOD, "0 0 1": GOOD}
    monkeypatch.setattr(spice, "run_text", lambda deck, *a, **k: answers[deck])

    def deck(flags):
        tried.append(flags)
        return flags
    assert spice.operating_point(deck, None, None)["y"] == pytest.approx(0.6999999)
    assert tried == ["1 1 1", "0 1 1", "1 0 1"]
    tried.clear()
    answers.update({"1 0 1": "", "0 0 1": GOOD.replace("y = 6.999999e-01", "y = nan")})
    with pytest.raises(spice.SpiceError, match="no DC operating point in 4 attempts"):
        spice.operating_point(deck, None, None)
    assert tried == list(spice.OPTRAN_LADDER)


def test_ic_lines_rename_the_instance_and_leave_internal_nodes_out():
    v = spice.parse_op(GOOD, "good")
    ic = spice.ic_lines(v, {"xdut.": "xlo.", "y": "Y_LO"}, per_line=2)
    assert "v(Y_LO)=0.6999999" in ic and "v(xlo.n_m0_g)=1.234e-11" in ic
    assert "#" not in ic and "v(a)" not in ic and "v(vdd)" not in ic
    assert ic.count("\n+ ") == 1          # three nodes, two a line
    with pytest.raises(spice.SpiceError):
        spice.ic_lines({"vdd": 0.7}, {"xdut.": "xdut."})
