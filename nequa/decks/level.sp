* NEQUA level: ${cell} state ${state} (${when}): DC level of ${pin} and supply current (leakage)
.include ${header}
.include ${netlist}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${input_sources}
XDUT ${ports} ${cell}
.control
op
print v(${pin}) i(VVDD)
.endc
.end
