"""A cell's arc at one corner made ready for NEQUA's arc deck: header, netlist, arc, start point, leakage of both
states and the kit header's thresholds."""
from nequa import kit, nldm, qcrit
from nequa.cells import KINDS

CELL = "INVx1_ASAP7_75t_R"


def prepared_arc(root, cell, corner, pin, when=""):
    """The arc of PIN under the side state WHEN ("" where the pin has one arc)."""
    kind_name, flavour = kit.split_cell_name(cell)
    kind = KINDS[kind_name]
    header = qcrit.write_header(corner, root / "headers")
    netlist = kit.write_netlist(cell, root / "netlists")
    arc, = [a for a in nldm.arcs_of(kind) if a.pin == pin and a.when == when]
    low, high = nldm.edge_states(kind, arc)
    _, leak_low, ic = qcrit.start_point(cell, corner, low, root / "w", netlist, header)
    _, leak_high, _ = qcrit.start_point(cell, corner, high, root / "w", netlist, header)
    th = nldm.thresholds(kit.header("INVx1", flavour, corner))
    return root, header, netlist, arc, ic, (leak_high, leak_low), th


def prepared_inverter(root):
    return prepared_arc(root, CELL, "tt", "A")
