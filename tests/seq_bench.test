# ---------------------------------------------------------------------------
# seq_bench.test: output checks of the sequencer bench script
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases seq]
source [file join [file dirname $here] tools seq_bench.tcl]

set scratch [makeDirectory seq_scratch]

# testbench image of run.sv, built with the given defines
proc image {name args} {
    set path [file join $::scratch $name.vvp]
    exec iverilog -g2012 {*}$args -s seq_tb -o $path [file join $::cases run.sv]
    return $path
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

test figures-1 {numbers are read, other values and indented lines left} -body {
    deck::figures "errors = 0\nperiods = 1000\nname = text\n  resets = 4\n" {errors periods} test
} -result {errors 0 periods 1000}

test figures-2 {an expected figure left out fails} -body {
    deck::figures "errors = 0\n" {errors periods} "the test run"
} -returnCodes error -result {the test run printed no periods}

# ---------------------------------------------------------------------------
# Testbench runs
# ---------------------------------------------------------------------------

test simulate-1 {figures returned and failures shown with the image's name} -body {
    set figures [seq::simulate rtl [image clean] 1]
    list [dict get $figures errors] [dict get $figures periods]
} -output "rtl FAIL       1.0000 us  order           PRE_O rose with PRE_N 0\nrtl FAIL       2.0000 us  served          no READY within 15.0 us\n" \
  -result {2 1000}

test simulate-2 {a failure count unlike the failure lines fails} -body {
    seq::simulate rtl [image uncounted -DUNCOUNTED] 1
} -returnCodes error -match glob -output * -result {the rtl run printed 1 failures and errors = 2}

test simulate-3 {a missing figure fails} -body {
    seq::simulate gates [image missing -DNO_PERIODS] 2
} -returnCodes error -match glob -output * -result {the gates run printed no periods}

test simulate-4 {a run that stops with an error fails} -body {
    seq::simulate rtl [image fatal -DFATAL] 1
} -returnCodes error -match glob -result {vvp failed on the rtl image:*}

test simulate-5 {a missing image fails} -body {
    seq::simulate rtl [file join $scratch absent.vvp] 1
} -returnCodes error -match glob -result {vvp failed on the rtl image:*}

# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

test reset-1 {the reset test's figure is passed through} -body {
    set seq::reset_script [file join $cases reset_clean.tcl]
    seq::reset_test $scratch
} -result 3

test reset-2 {a reset test that prints no figure fails} -body {
    set seq::reset_script [file join $cases reset_silent.tcl]
    seq::reset_test $scratch
} -returnCodes error -result {reset_silent.tcl printed no unknown_outputs}

test reset-3 {a reset test that exits non-zero fails} -body {
    set seq::reset_script [file join $cases reset_failing.tcl]
    seq::reset_test $scratch
} -returnCodes error -match glob -result {reset_failing.tcl failed:*}

test reset-4 {a missing reset test fails} -body {
    set seq::reset_script [file join $cases absent.tcl]
    seq::reset_test $scratch
} -returnCodes error -match glob -result {*absent.tcl is missing}

cleanupTests
