* NEQUA arc: ${cell} pin ${rel_pin} to ${pin}, side state ${side} (${when}), slew ${slew_ps} ps, load ${load_ff} fF
* A straight ramp on ${rel_pin} (10-90 % in ${slew_ps} ps) rises, is held, falls and is held, so that one run
* gives the delay, output slew and supply charge of both edges. The run starts from the DC operating point of
* the side state with ${rel_pin} low, given as .ic.
.include ${header}
.include ${netlist}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${input_sources}
VIN ${rel_pin} 0 PWL(0 0 ${t1_s} 0 ${t2_s} {vdd} ${t3_s} {vdd} ${t4_s} 0)
XDUT ${ports} ${cell}
CLOAD ${pin} 0 ${load_f}
.ic ${ic}
.options reltol=1e-4
.tran ${tstep_s} ${stop_s} 0 ${tmax_s}

* DELAY AND SLEW
.meas tran delay_in_rise TRIG v(${rel_pin}) VAL={vdd*${in_rise}} RISE=1 TARG v(${pin}) VAL={vdd*${out_after_rise_th}} ${out_after_rise}=1
.meas tran delay_in_fall TRIG v(${rel_pin}) VAL={vdd*${in_fall}} FALL=1 TARG v(${pin}) VAL={vdd*${out_after_fall_th}} ${out_after_fall}=1
.meas tran slew_out_rise TRIG v(${pin}) VAL={vdd*${slew_lower_rise}} RISE=1 TARG v(${pin}) VAL={vdd*${slew_upper_rise}} RISE=1
.meas tran slew_out_fall TRIG v(${pin}) VAL={vdd*${slew_upper_fall}} FALL=1 TARG v(${pin}) VAL={vdd*${slew_lower_fall}} FALL=1

* LEVELS AT THE WINDOWS' ENDS
.meas tran v_start FIND v(${pin}) AT=${t1_s}
.meas tran v_end_rise FIND v(${pin}) AT=${t3_s}
.meas tran v_end_fall FIND v(${pin}) AT=${t5_s}

* SUPPLY CHARGE OF EACH WINDOW
.meas tran q_vdd_rise INTEG i(VVDD) FROM=${t1_s} TO=${t3_s}
.meas tran q_vdd_fall INTEG i(VVDD) FROM=${t3_s} TO=${t5_s}
.end
