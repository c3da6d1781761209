* NEQUA settle: ${cell} state ${state} (${when}): node voltages ${stop_ps} ps after a start from a guess
* Stands in where the DC operating point does not converge. The BSIM-CMG thermal nodes float in DC, so Newton
* can fail or land on a false solution with the supply drawing 100 uA; in a transient their capacitance holds
* them. The start is solved with the guessed nodes held (no uic: under uic the device-internal nodes start at
* 0 V and pull high-impedance nodes far from DC). The reader compares every node at ${early_ps} ps and
* ${stop_ps} ps and reads the supply current at the end.
.include ${header}
.include ${netlist}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${input_sources}
XDUT ${ports} ${cell}
.ic ${ic}
.options reltol=1e-4
.control
tran ${step_ps}p ${run_stop_ps}p
${measures}
meas tran supply_a find i(VVDD) at=${stop_ps}p
.endc
.end
