* NEQUA level: ${cell} state ${state} (${when}): DC operating point (output level, supply current, every node)
* The operating point is searched in the order optran names (${optran}); a run that falls back on the
* transient operating point, or prints a NaN, is not a DC solution and is refused by the reader.
.include ${header}
.include ${netlist}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${input_sources}
XDUT ${ports} ${cell}
.options reltol=1e-4
.control
optran ${optran} 1p 10p 0
op
print all
.endc
.end
