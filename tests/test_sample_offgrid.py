"""Points off the grid of the committed Liberty samples (liberty/) against NEQUA's arc deck on ngspice, within
max(5 %, 2 ps). A default arc is judged against the slowest of its pin's arcs at the point."""
from pathlib import Path

import numpy as np
import pytest

from nequa import kit, liberty, nldm
from nequa.cells import KINDS

from arc_setup import prepared_arc

SAMPLES = Path(__file__).parent.parent / "liberty"

# cell, corner, related pin, condition ("" for the default arc), table, slew (ps), load (fF)
ROWS = [
    ("XOR2xp5_ASAP7_75t_R", "ss", "B", "!A", "fall_transition", 7.5, 0.27),
    ("XOR2xp5_ASAP7_75t_R", "ss", "B", "", "fall_transition", 7.5, 0.27),
]


def written_table(cell, corner, pin, when, table):
    lib = liberty.read_library(SAMPLES / f"nequa_asap7sc7p5t_RVT_{corner}.lib")
    group = next(c for c in lib.get_groups("cell") if str(c.args[0]) == cell)
    out = next(p for p in group.get_groups("pin") if str(p.args[0]) == KINDS[kit.split_cell_name(cell)[0]].output)
    found = [t for t in out.get_groups("timing") if str(t["related_pin"]).strip('"') == pin
             and str(t.get("when") or "").strip('"') == when]
    assert len(found) == 1, f"{cell} at {corner}: {len(found)} timing groups of pin {pin} when '{when}'"
    values = found[0].get_groups(table)[0]
    slews = [float(v) for v in values.get_array("index_1")[0]]
    loads = [float(v) for v in values.get_array("index_2")[0]]
    return slews, loads, np.array(values.get_array("values"), dtype=float)


def direct_value(root, cell, corner, pin, when, table, slew_ps, load_ff):
    _, header, netlist, arc, ic, leakage, th = prepared_arc(root, cell, corner, pin, when)
    out = nldm.run_point(cell, KINDS[kit.split_cell_name(cell)[0]], arc, slew_ps, load_ff,
                         kit.CORNERS[corner]["vdd"], th, header, netlist, ic, leakage, root / "w")
    return out[table]


@pytest.mark.parametrize("cell, corner, pin, when, table, slew_ps, load_ff", ROWS)
def test_written_table_between_grid_points_against_a_direct_run(tmp_path, cell, corner, pin, when, table, slew_ps,
                                                                 load_ff):
    slews, loads, values = written_table(cell, corner, pin, when, table)
    written = nldm.bilinear(slews, loads, values, slew_ps, load_ff)
    arcs = [a for a in nldm.arcs_of(KINDS[kit.split_cell_name(cell)[0]]) if a.pin == pin
            and (not when or a.when == when)]
    assert arcs, f"{cell} has no arc of pin {pin} when '{when}'"
    simulated = max(direct_value(tmp_path, cell, corner, pin, arc.when, table, slew_ps, load_ff) for arc in arcs)
    ratio = nldm.miss_ratio(written, simulated)
    assert ratio <= 1.0, (f"{cell} {corner} {pin} when '{when}' {table} at {slew_ps:g} ps, {load_ff:g} fF: "
                          f"table {written:.2f} ps, direct {simulated:.2f} ps, {ratio:.2f} of the bound")
