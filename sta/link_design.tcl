foreach var {NEQUA_LIB NEQUA_NETLIST NEQUA_TOP} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    error "link_design.tcl: environment variable $var is not set"
  }
}
read_liberty $::env(NEQUA_LIB)
read_verilog $::env(NEQUA_NETLIST)
link_design $::env(NEQUA_TOP)

# instances by cell
set cells [get_cells *]
set n_by_ref [dict create]
foreach cell $cells {
  dict incr n_by_ref [get_property $cell ref_name]
}
puts [format "%s linked: %d instances" $::env(NEQUA_TOP) [llength $cells]]
dict for {ref n} $n_by_ref {
  puts [format "  %-24s %4d" $ref $n]
}
