# ---------------------------------------------------------------------------
# decks.test: run decks composed for the command benches
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases rail]
source [file join [file dirname $here] tools decks.tcl]
set deck::root [file dirname $here]

set scratch [makeDirectory rail_scratch]
set ::env(SIGNOFF_HEADER)  [file join $cases header.spice]
set ::env(SIGNOFF_NETLIST) [file join $scratch cells.spice]

proc composed {} {
    set path [deck::compose [file join $::cases deck.spice] $::scratch rail]
    return [split [deck::read_text $path] "\n"]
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
    deck::compose $deck $scratch absent
} -returnCodes error -match glob -result {co-simulation image */absent.vvp is missing*}

test header-1 {every parameter of the header is read} -body {
    deck::header_parameters [file join $cases header.spice]
} -result {vdd iload}

unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
cleanupTests
