* NEQUA path: ${design} (${verilog}), ${moving} moving with a ${slew_ps} ps ramp, ${load_ff} fF on every output
* The ramp (10-90 % in ${slew_ps} ps) rises, is held, falls and is held; the side inputs are held at their
* levels (${side}). Every net of the timed paths is measured in both windows. The run starts from
* each instance's own DC operating point, given as .ic.
.include ${header}
.include ${cells}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${side_sources}
VIN ${moving_node} 0 PWL(0 0 ${t1_s} 0 ${t2_s} {vdd} ${t3_s} {vdd} ${t4_s} 0)
${instances}
${loads}
.ic ${ic}
.tran ${tstep_s} ${stop_s} 0 ${tmax_s}

* CROSSINGS AND LEVELS OF THE PATH NETS
${measures}
.end
