"""Pin records of a cell kind with the same capacitance in every side state, as nequa qcrit writes them."""
from nequa import nldm


def uniform_pins(kind, rise_ff: float, fall_ff: float) -> dict:
    pins = {}
    for pin in kind.inputs:
        states = [{"side": {p: int(v) for p, v in side.items()}, "switching": nldm.switches(kind, pin, side),
                   "rise_capacitance_ff": rise_ff, "fall_capacitance_ff": fall_ff}
                  for side in nldm.side_states(kind, pin)]
        pins[pin] = nldm.pin_record(states)
    return pins
