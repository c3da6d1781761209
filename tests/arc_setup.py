"""INVx1_ASAP7_75t_R at tt made ready for NEQUA's arc deck: header, netlist, arc, start point, leakage of both
states and the kit header's thresholds."""
from nequa import kit, nldm, qcrit
from nequa.cells import KINDS, State

CELL = "INVx1_ASAP7_75t_R"


def prepared_inverter(root):
    kind = KINDS["INVx1"]
    header = qcrit.write_header("tt", root / "headers")
    netlist = kit.write_netlist(CELL, root / "netlists")
    arc, = nldm.arcs_of(kind)
    _, leak_low, ic = qcrit.start_point(CELL, "tt", nldm.start_state(kind, arc), root / "w", netlist, header)
    _, leak_high, _ = qcrit.start_point(CELL, "tt", State("high", (("A", 1),)), root / "w", netlist, header)
    th = nldm.thresholds(kit.header("INVx1", "R", "tt"))
    return root, header, netlist, arc, ic, (leak_high, leak_low), th
