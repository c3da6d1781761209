# Map tests/cases/adder8.v onto one NEQUA Liberty with Yosys and ABC, then check that every cell
# of the mapped netlist is a cell of that Liberty.
#
#   NEQUA_LIB=build/ci/lib/tt/nequa_asap7sc7p5t_RVT_tt.lib NEQUA_OUT=build/ci/map/tt/adder8.v \
#   TMPDIR=/tmp yosys -q -c synth/map_adder.tcl
#
# NEQUA_SRC (optional) is the RTL, default tests/cases/adder8.v. Run from the repository root.
# Set TMPDIR=/tmp: Yosys's abc hangs with a long TMPDIR.
# Any Yosys error, or any cell left that is not one of the Liberty's, ends Yosys with a non-zero status.
#
# ABC is given NEQUA_OUT's directory/abc_in.lib: the Liberty plus synth/nequa_abc_aid.cell, because
# ABC refuses a library of fewer than 3 cell classes (see that file). The aid is not in the
# blackboxes read below, so hierarchy -check fails if ABC ever uses it.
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
set aid_cell [file join [file dirname [info script]] nequa_abc_aid.cell]

# Scratch library for ABC: the Liberty text, with the aid cell before the library group's last brace.
file mkdir [file dirname $out]
set abc_lib [file join [file dirname $out] abc_in.lib]
set fh [open $lib r];      set lib_text [read $fh]; close $fh
set fh [open $aid_cell r]; set aid_text [read $fh]; close $fh
set close_at [string last "\}" $lib_text]
if {$close_at < 0} { error "map_adder.tcl: no closing brace in $lib" }
set fh [open $abc_lib w]
puts -nonewline $fh "[string range $lib_text 0 [expr {$close_at - 1}]]$aid_text[string range $lib_text $close_at end]"
close $fh

# The Liberty's cells as blackboxes: after mapping, hierarchy -check knows these and nothing else.
read_liberty -lib $lib
read_verilog $src
synth -flatten -top adder8
abc -liberty $abc_lib
opt_clean -purge
hierarchy -check -top adder8

# No internal cell ($_NAND_, $_XOR_, $add, ...) may be left: every cell must be a Liberty cell.
select -assert-none t:\$*
# The aid buffer is not a blackbox here, so hierarchy -check above already fails on it; say so plainly.
select -assert-none t:NEQUA_ABC_AID_BUF
stat -liberty $lib

write_verilog -noattr $out
