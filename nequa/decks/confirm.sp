* NEQUA confirmation: ${cell} state ${state} (${when}), written ${strike}-strike at ${pin}, load ${load_ff} fF,
* written Qcrit ${q_fc} fC. Two copies of the cell on one supply: XLO is struck with 0.98 x the written charge
* (must not flip), XHI with 1.02 x (must flip). Same double-exponential pulse as the strike deck, integral Q.
* n-strike: current out of the struck node; p-strike: current into it. Both copies start from the state's DC
* operating point (level.sp), given as .ic: the operating point is solved with those nodes held, then they are released.
.include ${header}
.include ${netlist}
.param q=${q_c} tr=${tau_rise_s} tf=${tau_fall_s} n_strike=${n_strike}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
${input_sources}
XLO ${ports_lo} ${cell}
XHI ${ports_hi} ${cell}
CLO ${pin}_LO 0 ${load_f}
CHI ${pin}_HI 0 ${load_f}
ILO_N ${pin}_LO 0 EXP(0 {n_strike*0.98*q/(tf-tr)} ${t_strike_s} {tr} ${t_strike_s} {tf})
ILO_P 0 ${pin}_LO EXP(0 {(1-n_strike)*0.98*q/(tf-tr)} ${t_strike_s} {tr} ${t_strike_s} {tf})
IHI_N ${pin}_HI 0 EXP(0 {n_strike*1.02*q/(tf-tr)} ${t_strike_s} {tr} ${t_strike_s} {tf})
IHI_P 0 ${pin}_HI EXP(0 {(1-n_strike)*1.02*q/(tf-tr)} ${t_strike_s} {tr} ${t_strike_s} {tf})
.ic ${ic}
.options reltol=1e-4
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.meas tran lo_vmin MIN v(${pin}_LO) from=${t_strike_s} to=${tstop_s}
.meas tran lo_vmax MAX v(${pin}_LO) from=${t_strike_s} to=${tstop_s}
.meas tran lo_vend FIND v(${pin}_LO) AT=${tstop_s}
.meas tran hi_vmin MIN v(${pin}_HI) from=${t_strike_s} to=${tstop_s}
.meas tran hi_vmax MAX v(${pin}_HI) from=${t_strike_s} to=${tstop_s}
.end
