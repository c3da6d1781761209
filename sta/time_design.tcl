foreach var {NEQUA_LIB NEQUA_NETLIST NEQUA_TOP NEQUA_CASES NEQUA_SLEW_PS NEQUA_LOAD_FF} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    error "time_design.tcl: environment variable $var is not set"
  }
}

# NEQUA_LIB may name several Liberty files, separated by spaces
foreach lib $::env(NEQUA_LIB) {
  read_liberty $lib
}
read_verilog $::env(NEQUA_NETLIST)
link_design $::env(NEQUA_TOP)

set_input_transition $::env(NEQUA_SLEW_PS) [all_inputs]
set_load $::env(NEQUA_LOAD_FF) [all_outputs]

if {[info exists ::env(NEQUA_SDF_IN)] && $::env(NEQUA_SDF_IN) ne ""} {
  read_sdf $::env(NEQUA_SDF_IN)
}

# LIMITS
# Checked before any case analysis, because OpenSTA skips a pin that a case holds at a constant. OpenSTA
# 3.1.0 leaves a capacitance violation of less than 1 fF out of the -violators list, so the worst slack of
# each check is printed as well.
puts "nequa_limits violators"
report_check_types -max_slew -max_capacitance -violators -digits 4
puts "nequa_limits worst"
report_check_types -max_slew -max_capacitance -digits 4
puts "nequa_limits end"

# PATH CASES
# Each case of NEQUA_CASES sets its side inputs by case analysis, so that the conditional arcs of that state
# are the ones timed, and reports every end with both edges of the moving input.
proc path_case {from tos side} {
  set values {}
  dict for {port value} $side {
    set_case_analysis $value [get_ports $port]
    lappend values "$port=$value"
  }
  puts "nequa_case $from [join $tos { }] : [join $values { }]"
  foreach to $tos {
    foreach edge {rise fall} {
      set ends [find_timing_paths -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to]]
      if {[llength $ends] != 1} {
        error "time_design.tcl: [llength $ends] paths from $from ($edge) to $to"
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

namespace eval nequa_cases [list source $::env(NEQUA_CASES)]

if {[info exists ::env(NEQUA_SDF_OUT)] && $::env(NEQUA_SDF_OUT) ne ""} {
  write_sdf -digits 4 $::env(NEQUA_SDF_OUT)
}
