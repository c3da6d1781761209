* Second deck for pin capacitance: ${cell} pin ${pin} from ${v0_v} V to ${v1_v} V, side inputs ${side}
* One edge per run from the transient's own operating point, charge through a 0 V source in series with the pin.
.include ${header}
.include ${netlist}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${side_sources}
VDRIVE drive 0 PWL(0 ${v0_v} 20p ${v0_v} 45p ${v1_v})
VAMMETER drive ${pin} 0
XDUT ${ports} ${cell}
CLOAD Y 0 0.72f
.options reltol=1e-4
.tran 0.5p 1045.5p 0 1p
.meas tran q INTEG i(VAMMETER) from=20p to=1045p
.end
