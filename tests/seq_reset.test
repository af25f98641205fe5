# ---------------------------------------------------------------------------
# seq_reset.test: reset test on stand-in netlists
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here    [file dirname [file normalize [info script]]]
set cases   [file join $here cases seq_reset]
set script  [file join [file dirname $here] tools seq_reset.tcl]
set scratch [makeDirectory seq_reset_scratch]

proc reset_test {case} {
    exec tclsh $::script [file join $::scratch $case] [file join $::cases $case.v] 2>@1
}

test count-1 {a netlist with every output reset counts none} -body {
    lindex [split [reset_test clean] \n] end
} -result {unknown_outputs = 0}

test count-2 {an unreset and a floating output count in each of the four cases} -body {
    lindex [split [reset_test unknown] \n] end
} -result {unknown_outputs = 8}

test count-3 {each unknown output is named} -body {
    llength [regexp -all -inline {was X or Z} [reset_test unknown]]
} -result 8

test fail-1 {an output away from its reset level fails} -body {
    reset_test wrong_level
} -returnCodes error -match glob -result {*PRE_N is 0 in reset, 1 expected*vvp failed*}

test fail-2 {a netlist that does not compile fails} -body {
    reset_test garbled
} -returnCodes error -match glob -result {*iverilog failed*}

test fail-3 {a missing netlist fails} -body {
    reset_test absent
} -returnCodes error -match glob -result {*cannot read*absent.v*}

cleanupTests
