if {![info exists ::env(NEQUA_CASES)] || $::env(NEQUA_CASES) eq ""} {
  error "declare_cases.tcl: environment variable NEQUA_CASES is not set"
}

# The cases as the file declares them, with no design read, so that they do not come from a timing report
proc path_case {from tos side} {
  set values {}
  dict for {port value} $side {
    lappend values "$port=$value"
  }
  puts "nequa_declared $from [join $tos { }] : [join $values { }]"
}

namespace eval nequa_cases [list source $::env(NEQUA_CASES)]
