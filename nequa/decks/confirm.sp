* NEQUA confirmation: ${cell} state ${state} (${when}), written ${strike}-strike at ${pin}, load ${load_ff} fF,
* written Qcrit ${q_fc} fC struck at ${factor} x (0.98 x must not flip the node, 1.02 x must). Same
* double-exponential pulse as the strike deck, integral factor * Q. n-strike: current out of the struck node;
* p-strike: current into it. The transient starts from the state's DC operating point (level.sp), given as .ic:
* the operating point is solved with those nodes held, then they are released.
.include ${header}
.include ${netlist}
.param q=${q_c} factor=${factor} tr=${tau_rise_s} tf=${tau_fall_s} n_strike=${n_strike}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${input_sources}
XDUT ${ports} ${cell}
CLOAD ${pin} 0 ${load_f}
ISTRIKE_N ${pin} 0 EXP(0 {n_strike*factor*q/(tf-tr)} ${t_strike_s} {tr} ${t_strike_s} {tf})
ISTRIKE_P 0 ${pin} EXP(0 {(1-n_strike)*factor*q/(tf-tr)} ${t_strike_s} {tr} ${t_strike_s} {tf})
.ic ${ic}
.options reltol=1e-4
* ngspice can end a run a rounding error short of its stop, where FIND AT fails, so the run goes one
* step past the window it measures.
.tran ${tstep_s} ${run_stop_s} 0 ${tmax_s}
.meas tran vmin MIN v(${pin}) from=${t_strike_s} to=${tstop_s}
.meas tran vmax MAX v(${pin}) from=${t_strike_s} to=${tstop_s}
.meas tran vend FIND v(${pin}) AT=${tstop_s}
.end
