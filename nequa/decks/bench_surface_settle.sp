* NEQUA surface bench: ${cell} state ${state} (${when}) at point ${point}, node voltages after a transient from the nominal point
* Stands in where the DC operating point fails or draws far more than leakage (the BSIM-CMG thermal nodes float
* in DC). The start is solved with the nominal nodes held (no uic, which would start the device-internal nodes at
* 0 V). The point is applied and read back before the transient; every node is sampled twice near its end, and
* the supply current at the end.
.include ${header}
.include ${netlist}
VVDD VDD 0 ${vdd_v}
VVSS VSS 0 0
${input_sources}
XDUT ${ports} ${cell}
CLOAD ${pin} 0 ${load_f}
.ic ${ic}
.options reltol=1e-4
.control
set numdgt=12
${alter}
${readback}
tran 1p ${run_stop_ps}p
${measures}
meas tran supply_a find i(VVDD) at=${stop_ps}p
.endc
.end
