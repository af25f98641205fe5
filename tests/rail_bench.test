# ---------------------------------------------------------------------------
# rail_bench.test: run decks composed by the rail bench
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases rail]
source [file join [file dirname $here] tools rail_bench.tcl]
set rail::root [file dirname $here]

set scratch [makeDirectory rail_scratch]
set ::env(SIGNOFF_HEADER)  [file join $cases header.spice]
set ::env(SIGNOFF_NETLIST) [file join $scratch cells.spice]

proc composed {} {
    set path [rail::compose [file join $::cases deck.spice] $::scratch rail]
    return [split [rail::read_text $path] "\n"]
}

test compose-1 {title, header and cells come first} -body {
    lrange [composed] 0 2
} -result [list "* deck: title line of a rail bench case" \
    ".include \"[file join $cases header.spice]\"" ".include \"[file join $scratch cells.spice]\""]

test compose-2 {a default that the header sets is dropped, the others kept} -body {
    lsearch -all -inline -regexp [composed] {^\.param}
} -result {{.param pdis=0 ten={5u}}}

test compose-3 {project includes are read in and the image linked} -body {
    set line [lsearch -inline -regexp [composed] {^\.model logic}]
    list $line [file readlink [file join $scratch image.vvp]]
} -result [list {.model logic d_cosim simulation="ivlng" sim_args=["./image.vvp"]} [file join $cases image.vvp]]

test compose-4 {the deck ends once, at its last line} -body {
    set lines [composed]
    list [llength [lsearch -all $lines .end]] [lindex $lines end-1]
} -result {1 .end}

test compose-5 {a missing image fails} -body {
    set deck [makeFile "* no image\n.model logic d_cosim sim_args=\[\"$scratch/absent.vvp\"\]\n.end\n" absent.spice $scratch]
    rail::compose $deck $scratch absent
} -returnCodes error -match glob -result {co-simulation image */absent.vvp is missing*}

test header-1 {every parameter of the header is read} -body {
    rail::header_parameters [file join $cases header.spice]
} -result {vdd iload}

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

unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
cleanupTests
