# ---------------------------------------------------------------------------
# rail_bench.test: runs of the rail bench that leave the logic deck out
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools rail_bench.tcl]

set scratch [makeDirectory rail_bench_scratch]

# The logic deck runs at the corner itself only
proc variant {settings} {
    set deck [makeFile "* variant\n.param iload=10u pdis=0 ten=5u\n.end\n" variant.spice $::scratch]
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_SEED SIGNOFF_ILOAD SIGNOFF_PDIS SIGNOFF_TEN} {
        unset -nocomplain ::env($name)
    }
    set ::env(SIGNOFF_SEED) ""
    array set ::env $settings
    set result [rail::variant $deck]
    foreach name {SIGNOFF_SEED SIGNOFF_ILOAD SIGNOFF_PDIS SIGNOFF_TEN} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return $result
}

test variant-1 {the corner itself} -body {
    variant {}
} -result {}

test variant-2 {a mismatch sample} -body {
    variant {SIGNOFF_SEED 3}
} -result {mismatch sample 3}

test variant-3 {a load away from the default} -body {
    variant {SIGNOFF_ILOAD 3e-05}
} -result {iload = 3e-05}

test variant-4 {the default written another way} -body {
    variant {SIGNOFF_ILOAD 1e-05 SIGNOFF_PDIS 0}
} -result {}

test variant-5 {PDIS high} -body {
    variant {SIGNOFF_PDIS 1}
} -result {pdis = 1}

test number-1 {scale suffixes} -body {
    list [format %.6g [rail::number 10u]] [format %.6g [rail::number 3meg]] [rail::number 2.5] [rail::number abc]
} -result {1e-05 3e+06 2.5 {}}

cleanupTests
