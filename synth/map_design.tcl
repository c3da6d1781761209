yosys -import

foreach var {NEQUA_LIB NEQUA_TOP NEQUA_OUT} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    error "map_design.tcl: environment variable $var is not set"
  }
}
set lib $::env(NEQUA_LIB)
set top $::env(NEQUA_TOP)
set out $::env(NEQUA_OUT)
set src tests/cases/$top.v
if {[info exists ::env(NEQUA_SRC)] && $::env(NEQUA_SRC) ne ""} { set src $::env(NEQUA_SRC) }
file mkdir [file dirname $out]

# MAPPING
# The mapping is by delay with ABC's `map`, named in an explicit script: the default script's &nf mapper
# needs a buffer cell, and on a library without one (the CI sample) it segfaults. NEQUA_FANOUT adds ABC's
# `buffer -N`, which fails ("ABC failed with status B") on a library without a buffer cell, so the caller
# sets it only for a design that asks for it and only when the Liberty holds a buffer.
set script {+strash;dch,-f;map;topo}
if {[info exists ::env(NEQUA_FANOUT)] && $::env(NEQUA_FANOUT) ne ""} {
  append script ";buffer -N $::env(NEQUA_FANOUT)"
}

# Liberty cells as blackboxes, so that hierarchy -check knows these and nothing else
read_liberty -lib $lib
read_verilog $src
synth -flatten -top $top
abc -liberty $lib -script $script
opt_clean -purge
hierarchy -check -top $top

# no internal cell ($_NAND_, $_XOR_, $add, ...) left
select -assert-none t:\$*
stat -liberty $lib

write_verilog -noattr $out

# EQUIVALENCE
# SAT proof over the miter of RTL and mapped netlist, each Liberty cell read with its function
design -reset
read_verilog $src
synth -flatten -top $top
yosys rename $top gold
design -stash gold
read_liberty $lib
read_verilog $out
hierarchy -top $top
flatten
yosys rename $top gate
design -copy-from gold -as gold gold
miter -equiv -flatten -make_assert gold gate miter
sat -verify -prove-asserts miter
