# Map tests/cases/adder8.v onto one NEQUA Liberty with Yosys and ABC, then check that every cell
# of the mapped netlist is a cell of that Liberty.
#
#   NEQUA_LIB=build/ci/lib/tt/nequa_asap7sc7p5t_RVT_tt.lib NEQUA_OUT=build/ci/map/tt/adder8.v \
#   TMPDIR=/tmp yosys -q -c synth/map_adder.tcl
#
# NEQUA_SRC (optional) is the RTL, default tests/cases/adder8.v. Run from the repository root.
# Set TMPDIR=/tmp: Yosys's abc hangs with a long TMPDIR. ABC needs at least 3 cell classes in the
# Liberty; the CI sample has five. The mapping is by delay with ABC's `map`, named in an explicit script:
# the default script's &nf mapper needs a buffer, and on the CI library (no BUFx4) it segfaults.
# Any Yosys error, or any cell left that is not one of the Liberty's, ends Yosys with a non-zero status.
yosys -import

foreach var {NEQUA_LIB NEQUA_OUT} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    error "map_adder.tcl: environment variable $var is not set"
  }
}
set lib $::env(NEQUA_LIB)
set out $::env(NEQUA_OUT)
set src tests/cases/adder8.v
if {[info exists ::env(NEQUA_SRC)] && $::env(NEQUA_SRC) ne ""} { set src $::env(NEQUA_SRC) }
file mkdir [file dirname $out]

# The Liberty's cells as blackboxes: after mapping, hierarchy -check knows these and nothing else.
read_liberty -lib $lib
read_verilog $src
synth -flatten -top adder8
abc -liberty $lib -script {+strash;dch,-f;map;topo}
opt_clean -purge
hierarchy -check -top adder8

# No internal cell ($_NAND_, $_XOR_, $add, ...) may be left: every cell must be a Liberty cell.
select -assert-none t:\$*
stat -liberty $lib

write_verilog -noattr $out

# The mapped netlist does what the RTL does: a SAT proof over the miter of the two, with each Liberty cell
# read with its function (read_liberty without -lib). A wrong cell function or a mis-mapping fails here.
design -reset
read_verilog $src
synth -flatten -top adder8
yosys rename adder8 gold
design -stash gold
read_liberty $lib
read_verilog $out
hierarchy -top adder8
flatten
yosys rename adder8 gate
design -copy-from gold -as gold gold
miter -equiv -flatten -make_assert gold gate miter
sat -verify -prove-asserts miter
