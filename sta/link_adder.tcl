# Link the mapped adder8 against one NEQUA Liberty in OpenSTA and report its instance count.
#
#   NEQUA_LIB=build/ci/lib/tt/nequa_asap7sc7p5t_RVT_tt.lib NEQUA_NETLIST=build/ci/map/tt/adder8.v \
#   sta -no_init -no_splash -exit sta/link_adder.tcl
#
# A clean link is the check.
# The caller fails on any output line that is a warning or an error.
foreach var {NEQUA_LIB NEQUA_NETLIST} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    error "link_adder.tcl: environment variable $var is not set"
  }
}
read_liberty $::env(NEQUA_LIB)
read_verilog $::env(NEQUA_NETLIST)
link_design adder8

set cells [get_cells *]
set n_by_ref [dict create]
foreach cell $cells {
  dict incr n_by_ref [get_property $cell ref_name]
}
puts [format "adder8 linked: %d instances" [llength $cells]]
dict for {ref n} $n_by_ref {
  puts [format "  %-24s %4d" $ref $n]
}
