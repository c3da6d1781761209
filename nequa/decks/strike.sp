* NEQUA strike: ${cell} state ${state} (${when}), ${strike}-strike at ${pin}, load ${load_ff} fF, Q ${q_fc} fC
* Double-exponential current I(t) = Q/(tf-tr) * (exp(-t/tf) - exp(-t/tr)): ngspice EXP with equal delays,
* so that its integral is exactly Q. An n-strike draws current out of the struck node (discharges a high
* node); a p-strike drives current into it (charges a low node). n_strike selects one of the two sources.
* The transient starts from the state's DC operating point (level.sp), given as .ic: the operating point is solved with those nodes held, then they are released.
.include ${header}
.include ${netlist}
.param q=${q_c} tr=${tau_rise_s} tf=${tau_fall_s} n_strike=${n_strike}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${input_sources}
XDUT ${ports} ${cell}
CLOAD ${pin} 0 ${load_f}
ISTRIKE_N ${pin} 0 EXP(0 {n_strike*q/(tf-tr)} ${t_strike_s} {tr} ${t_strike_s} {tf})
ISTRIKE_P 0 ${pin} EXP(0 {(1-n_strike)*q/(tf-tr)} ${t_strike_s} {tr} ${t_strike_s} {tf})
.ic ${ic}
.options reltol=1e-4
* ngspice can end a run a rounding error short of its stop, where FIND AT fails, so the run goes one
* step past the window it measures.
.tran ${tstep_s} ${run_stop_s} 0 ${tmax_s}
.meas tran vmin MIN v(${pin}) from=${t_strike_s} to=${tstop_s}
.meas tran vmax MAX v(${pin}) from=${t_strike_s} to=${tstop_s}
.meas tran vend FIND v(${pin}) AT=${tstop_s}
.end
