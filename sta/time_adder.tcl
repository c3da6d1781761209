# Time the mapped adder8 on NEQUA Liberty: the three paths of the transistor-level bench, both edges.
#
#   NEQUA_LIB="build/ci/lib/tt/nequa_asap7sc7p5t_RVT_tt.lib" NEQUA_NETLIST=build/ci/map/tt/adder8.v \
#   NEQUA_SLEW_PS=20 NEQUA_LOAD_FF=1.44 [NEQUA_SDF_OUT=adder8.sdf | NEQUA_SDF_IN=adder8.sdf] \
#   sta -no_init -no_splash -exit sta/time_adder.tcl
#
# NEQUA_LIB may name several Liberty files, separated by spaces. Every input has the same transition and
# every output the same load. The side inputs of each path are set by case analysis, so that the
# conditional arcs of the state are the ones timed. Each case is printed as a line
# "nequa_case FROM TO... : PORT=VALUE ...", and each path as "nequa_path FROM TO EDGE ARRIVAL_PS" followed by
# its report_checks. With NEQUA_SDF_OUT the annotated delays are written as SDF; with NEQUA_SDF_IN they are
# read from SDF before the paths are reported.
foreach var {NEQUA_LIB NEQUA_NETLIST NEQUA_SLEW_PS NEQUA_LOAD_FF} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    error "time_adder.tcl: environment variable $var is not set"
  }
}

foreach lib $::env(NEQUA_LIB) {
  read_liberty $lib
}
read_verilog $::env(NEQUA_NETLIST)
link_design adder8

set_input_transition $::env(NEQUA_SLEW_PS) [all_inputs]
set_load $::env(NEQUA_LOAD_FF) [all_outputs]

if {[info exists ::env(NEQUA_SDF_IN)] && $::env(NEQUA_SDF_IN) ne ""} {
  read_sdf $::env(NEQUA_SDF_IN)
}

# PATH CASES
# carry chain: b0 = 1 and cin = 0, so stage 0 follows a0; a[i] = 1, b[i] = 0 propagate the carry
set carry_side [dict create b\[0\] 1 cin 0]
for {set i 1} {$i < 8} {incr i} {
  dict set carry_side a\[$i\] 1
  dict set carry_side b\[$i\] 0
}
# sum of stage 0: a0 = b0 = 0, every other operand low too
set sum_side [dict create]
for {set i 0} {$i < 8} {incr i} {
  dict set sum_side a\[$i\] 0
  dict set sum_side b\[$i\] 0
}
set cases [list \
  [list a\[0\] {cout s[7]} $carry_side] \
  [list cin {s[0]} $sum_side]]

proc report_case {from tos side} {
  set values {}
  dict for {port value} $side {
    set_case_analysis $value [get_ports $port]
    lappend values "$port=$value"
  }
  puts "nequa_case $from $tos : [join $values { }]"
  foreach to $tos {
    foreach edge {rise fall} {
      set ends [find_timing_paths -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to]]
      if {[llength $ends] != 1} {
        error "time_adder.tcl: [llength $ends] paths from $from ($edge) to $to"
      }
      set points [get_property [lindex $ends 0] points]
      set arrival [get_property [lindex $points end] arrival]
      puts [format "nequa_path %s %s %s %.4f" $from $to $edge $arrival]
      report_checks -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to] \
        -fields {slew cap input_pins} -digits 4
    }
  }
  dict for {port value} $side {
    unset_case_analysis [get_ports $port]
  }
}

foreach case $cases {
  report_case {*}$case
}

if {[info exists ::env(NEQUA_SDF_OUT)] && $::env(NEQUA_SDF_OUT) ne ""} {
  write_sdf -digits 4 $::env(NEQUA_SDF_OUT)
}
