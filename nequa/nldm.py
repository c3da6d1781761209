"""NLDM figures. This release: input pin capacitance, charge over swing (decks/pincap.sp)."""
from __future__ import annotations

import itertools
from pathlib import Path

from nequa import kit, spice
from nequa.cells import CellKind, State, evaluate
from nequa.qcrit import level

PINCAP_RAMP_PS = 25.0     # 0-100 % ramp: 20 ps 10-90 %, the kit's second slew index point
PINCAP_LOAD_FF = 0.72     # the kit header's first load index point
PINCAP_SETTLE_PS = 200.0  # time each edge is held so that all charge has moved


def sensitising_side(kind: CellKind, pin: str) -> dict[str, bool]:
    """First assignment of the other inputs (in pin order, 0 before 1) under which PIN toggles the output."""
    others = [p for p in kind.inputs if p != pin]
    for bits in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, bits))
        if evaluate(kind.function, {**side, pin: False}) != evaluate(kind.function, {**side, pin: True}):
            return side
    raise ValueError(f"{kind.kind}: pin {pin} never changes the output")


def pin_capacitance(cell: str, kind: CellKind, pin: str, header: Path, netlist: Path, folder: Path,
                    vdd: float, cache: Path | None = None) -> dict:
    """Rise and fall capacitance of PIN (fF): charge delivered by the driving ramp over each edge / VDD."""
    side = sensitising_side(kind, pin)
    start = State("pincap", tuple((p, int(side.get(p, False))) for p in kind.inputs))
    _, _, nodes = level(cell, kit.cell_ports(cell), start, header, netlist, folder, kit.osdi_file(), vdd, cache,
                        kind.output)
    t1, t2 = 20.0, 20.0 + PINCAP_RAMP_PS
    t3 = t2 + PINCAP_SETTLE_PS
    t4 = t3 + PINCAP_RAMP_PS
    t5 = t4 + PINCAP_SETTLE_PS
    deck = spice.render(
        "pincap.sp", cell=cell, rel_pin=pin, side="".join(str(int(v)) for v in side.values()) or "-",
        when=" & ".join(p if v else f"!{p}" for p, v in side.items()) or "1", ramp_ps=PINCAP_RAMP_PS,
        load_ff=PINCAP_LOAD_FF, header=header, netlist=netlist, input_sources=spice.input_sources(side),
        ports=" ".join(kit.cell_ports(cell)), pin=kind.output, load_f=f"{PINCAP_LOAD_FF}f",
        t1_s=spice.ps(t1), t2_s=spice.ps(t2), t3_s=spice.ps(t3), t4_s=spice.ps(t4), t5_s=spice.ps(t5),
        tstep_s=spice.ps(0.5), tmax_s=spice.ps(1.0),
        ic=spice.ic_lines(nodes, {"xdut.": "xdut.", kind.output.lower(): kind.output}))
    v = spice.run(deck, folder, f"pincap_{pin}", ["q_rise", "q_fall"], kit.osdi_file(), cache)
    # i(VIN) is positive into the source's + terminal: a rising input draws charge out of it.
    rise = -v["q_rise"] / vdd * 1e15
    fall = v["q_fall"] / vdd * 1e15
    if rise <= 0 or fall <= 0:
        raise spice.SpiceError(f"{cell} pin {pin}: charge over swing is not positive "
                               f"(rise {rise:.4g} fF, fall {fall:.4g} fF)")
    return {"side": side, "rise_capacitance_ff": rise, "fall_capacitance_ff": fall}
