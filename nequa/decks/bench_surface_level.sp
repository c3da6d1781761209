* NEQUA surface bench: ${cell} state ${state} (${when}) at point ${point}, DC operating point after the point is applied
* The point is applied in the control section (altermod on the header's own models, alter on each device's tfin)
* and every changed value is printed back before the operating point is searched (optran ${optran}).
.include ${header}
.include ${netlist}
VVDD VDD 0 ${vdd_v}
VVSS VSS 0 0
${input_sources}
XDUT ${ports} ${cell}
CLOAD ${pin} 0 ${load_f}
.options reltol=1e-4
.control
set numdgt=12
${alter}
${readback}
optran ${optran} 1p 10p 0
op
print all
.endc
.end
