* NEQUA surface bench: ${cell} state ${state} (${when}), ${strike}-strike at ${pin}, Q ${q_fc} fC, point ${point}
* Double-exponential current with equal delays, so that its integral is exactly Q. n-strike: current out of the
* struck node; p-strike: current into it. The transient starts from the point's DC operating point, given as .ic.
* The point is applied again in this run and every changed value is printed back before the transient.
.include ${header}
.include ${netlist}
.param q=${q_c} tr=${tau_rise_s} tf=${tau_fall_s} n_strike=${n_strike}
VVDD VDD 0 ${vdd_v}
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
.control
set numdgt=12
${alter}
${readback}
run
meas tran vmin MIN v(${pin}) from=${t_strike_s} to=${tstop_s}
meas tran vmax MAX v(${pin}) from=${t_strike_s} to=${tstop_s}
meas tran vend FIND v(${pin}) AT=${tstop_s}
.endc
.end
