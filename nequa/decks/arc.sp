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

* CROSSINGS
* Each output threshold is taken at its last crossing in the edge's direction inside the edge's window, because
* the input couples through the gate-drain capacitance and can pull the output past a threshold and back before
* the edge starts.
.meas tran t_in_rise WHEN v(${rel_pin})={vdd*${in_rise}} RISE=1
.meas tran t_in_fall WHEN v(${rel_pin})={vdd*${in_fall}} FALL=1
.meas tran t_out_after_rise WHEN v(${pin})={vdd*${out_after_rise_th}} ${out_after_rise}=LAST FROM=${t1_s} TO=${t3_s}
.meas tran t_out_after_fall WHEN v(${pin})={vdd*${out_after_fall_th}} ${out_after_fall}=LAST FROM=${t3_s} TO=${t5_s}
.meas tran t_rise_lower WHEN v(${pin})={vdd*${slew_lower_rise}} RISE=LAST FROM=${rise_from_s} TO=${rise_to_s}
.meas tran t_rise_upper WHEN v(${pin})={vdd*${slew_upper_rise}} RISE=LAST FROM=${rise_from_s} TO=${rise_to_s}
.meas tran t_fall_upper WHEN v(${pin})={vdd*${slew_upper_fall}} FALL=LAST FROM=${fall_from_s} TO=${fall_to_s}
.meas tran t_fall_lower WHEN v(${pin})={vdd*${slew_lower_fall}} FALL=LAST FROM=${fall_from_s} TO=${fall_to_s}

* DELAY AND SLEW
.meas tran delay_in_rise PARAM='t_out_after_rise - t_in_rise'
.meas tran delay_in_fall PARAM='t_out_after_fall - t_in_fall'
.meas tran slew_out_rise PARAM='t_rise_upper - t_rise_lower'
.meas tran slew_out_fall PARAM='t_fall_lower - t_fall_upper'

* LEVELS AT THE WINDOWS' ENDS
.meas tran v_start FIND v(${pin}) AT=${t1_s}
.meas tran v_end_rise FIND v(${pin}) AT=${t3_s}
.meas tran v_end_fall FIND v(${pin}) AT=${t5_s}

* SUPPLY CHARGE OF EACH WINDOW
.meas tran q_vdd_rise INTEG i(VVDD) FROM=${t1_s} TO=${t3_s}
.meas tran q_vdd_fall INTEG i(VVDD) FROM=${t3_s} TO=${t5_s}
.end
