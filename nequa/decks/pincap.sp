* NEQUA pin capacitance: ${cell} pin ${rel_pin}, side state ${side} (${when}), charge over swing
* A straight ramp of ${ramp_ps} ps (0-100 %) on ${rel_pin}, rising then falling, each edge held ${hold_ps} ps,
* output loaded with ${load_ff} fF. The charge the driving source delivers over each edge, over the swing vdd,
* is the rise and fall capacitance in this side state. The run starts from the DC operating point with
* ${rel_pin} low (level.sp), given as .ic.
.include ${header}
.include ${netlist}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${input_sources}
VIN ${rel_pin} 0 PWL(0 0 ${t1_s} 0 ${t2_s} {vdd} ${t3_s} {vdd} ${t4_s} 0 ${t5_s} 0)
XDUT ${ports} ${cell}
CLOAD ${pin} 0 ${load_f}
.ic ${ic}
.options reltol=1e-4
.tran ${tstep_s} ${stop_s} 0 ${tmax_s}

* CHARGE OF EACH EDGE
.meas tran q_rise INTEG i(VIN) from=${t1_s} to=${t3_s}
.meas tran q_fall INTEG i(VIN) from=${t3_s} to=${t5_s}

* OUTPUT AT THE WINDOWS' ENDS
.meas tran v_end_rise FIND v(${pin}) AT=${t3_s}
.meas tran v_end_fall FIND v(${pin}) AT=${t5_s}
.end
