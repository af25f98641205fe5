# ---------------------------------------------------------------------------
# stress.test: known-answer tests of the stress routine
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] tools stress.tcl]

set scratch [makeDirectory stress_scratch]

# ---------------------------------------------------------------------------
# Raw file writer
# ---------------------------------------------------------------------------

# Write an ngspice raw file: names without time, rows of {time value ...}.
proc write_raw {path names rows {format Binary}} {
    set channel [open $path wb]
    puts $channel "Title: * stress test case"
    puts $channel "Date: none"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [expr {[llength $names] + 1}]"
    puts $channel "No. Points: [llength $rows]"
    puts $channel "Variables:"
    puts $channel "\t0\ttime\ttime"
    set index 1
    foreach name $names {
        puts $channel "\t$index\tv($name)\tvoltage"
        incr index
    }
    puts $channel "$format:"
    set point 0
    foreach row $rows {
        if {$format eq "Binary"} {
            puts -nonewline $channel [binary format "q*" $row]
        } else {
            puts $channel " $point\t[lindex $row 0]"
            foreach value [lrange $row 1 end] { puts $channel "\t$value" }
            puts $channel ""
        }
        incr point
    }
    close $channel
    return $path
}

# Rows of a waveform given as a script of t, evaluated at 101 points.
proc waveform {names expressions} {
    set rows {}
    for {set step 0} {$step <= 100} {incr step} {
        set t [expr {$step * 1e-8}]
        set row [list $t]
        foreach expression $expressions {
            lappend row [expr $expression]
        }
        lappend rows $row
    }
    return $rows
}

proc worst {deck raw} {
    set netlist [stress::read_netlist $deck [file dirname $deck]]
    return [lindex [stress::measure $netlist $raw] 0]
}

proc run_script {args} {
    set script [file join [file dirname $::here] tools stress.tcl]
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $code $output]
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# hi rises to 2.5 V while lo falls to -0.5 V: 3.0 V from drain to gate
set ramp [waveform {hi lo} {{2.5 * $t / 1e-6} {-0.5 * $t / 1e-6}}]
write_raw [file join $scratch ramp.raw] {hi lo} $ramp
set doubled {}
foreach row $ramp {
    lassign $row t hi lo
    lappend doubled [list $t [expr {2 * $hi}] [expr {2 * $lo}]]
}
write_raw [file join $scratch doubled.raw] {hi lo} $doubled

test known-1 {ramp gives its end value} -body {
    lindex [worst [file join $cases single.spice] [file join $scratch ramp.raw]] 0
} -match glob -result 3.0*

test known-2 {doubling the waveform doubles the answer} -body {
    set single [lindex [worst [file join $cases single.spice] [file join $scratch ramp.raw]] 0]
    set double [lindex [worst [file join $cases single.spice] [file join $scratch doubled.raw]] 0]
    format %.6f [expr {$double / $single}]
} -result 2.000000

test known-3 {worst time and terminals are reported} -body {
    lassign [worst [file join $cases single.spice] [file join $scratch ramp.raw]] best device time pair
    list $device [format %.3g $time] $pair
} -result {x1.xm1 1e-06 {d g}}

test known-4 {ASCII raw file gives the same answer} -body {
    write_raw [file join $scratch ramp_ascii.raw] {hi lo} $ramp Values
    format %.6f [lindex [worst [file join $cases single.spice] [file join $scratch ramp_ascii.raw]] 0]
} -result 3.000000

# ---------------------------------------------------------------------------
# Terminals, signs and orders
# ---------------------------------------------------------------------------

write_raw [file join $scratch levels.raw] {n0 n2 n4} \
    [waveform {n0 n2 n4} {0.0 2.0 4.0}]

test terminal-1 {subckt ports map by position} -body {
    format %.3f [lindex [worst [file join $cases order.spice] [file join $scratch levels.raw]] 0]
} -result 2.000

test terminal-2 {a swapped node moves the answer} -body {
    format %.3f [lindex [worst [file join $cases swapped.spice] [file join $scratch levels.raw]] 0]
} -result 4.000

test terminal-3 {bulk terminal is read} -body {
    write_raw [file join $scratch bulk.raw] {d g s sub} \
        [waveform {d g s sub} {1.0 1.0 1.0 4.5}]
    format %.3f [lindex [worst [file join $cases bulk.spice] [file join $scratch bulk.raw]] 0]
} -result 3.500

# hi - lo swings from +2 V to -3 V: the magnitude of the negative side wins
test sign-1 {a negative difference counts by its size} -body {
    write_raw [file join $scratch flip.raw] {hi lo} \
        [waveform {hi lo} {{$t < 5e-7 ? 2.0 : 0.0} {$t < 5e-7 ? 0.0 : 3.0}}]
    format %.3f [lindex [worst [file join $cases single.spice] [file join $scratch flip.raw]] 0]
} -result 3.000

test sign-2 {negative node voltages} -body {
    write_raw [file join $scratch negative.raw] {hi lo} \
        [waveform {hi lo} {-4.0 -1.5}]
    format %.3f [lindex [worst [file join $cases single.spice] [file join $scratch negative.raw]] 0]
} -result 4.000

write_raw [file join $scratch two.raw] {a b c d} \
    [waveform {a b c d} {2.0 0.0 0.0 3.0}]

test order-1 {worst of two devices, harder one second} -body {
    lrange [worst [file join $cases two_devices.spice] [file join $scratch two.raw]] 0 1
} -result {3.0 xhigh}

test order-2 {worst of two devices, harder one first} -body {
    lrange [worst [file join $cases two_devices_reversed.spice] [file join $scratch two.raw]] 0 1
} -result {3.0 xhigh}

test order-3 {every device is reported} -body {
    set netlist [stress::read_netlist [file join $cases two_devices.spice] $cases]
    lmap record [stress::measure $netlist [file join $scratch two.raw]] {
        list [lindex $record 1] [format %.1f [lindex $record 0]]
    }
} -result {{xhigh 3.0} {xlow 2.0}}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

test fail-1 {a net missing from the raw file fails} -body {
    write_raw [file join $scratch missing.raw] {hi} [waveform {hi} {1.0}]
    worst [file join $cases single.spice] [file join $scratch missing.raw]
} -returnCodes error -match glob -result {net lo is not in the raw file}

test fail-2 {a truncated raw file fails} -body {
    set whole [file join $scratch ramp.raw]
    set cut [file join $scratch truncated.raw]
    set channel [open $whole rb]
    set data [read $channel]
    close $channel
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    worst [file join $cases single.spice] $cut
} -returnCodes error -match glob -result {*truncated*}

test fail-3 {a garbled header fails} -body {
    set whole [file join $scratch ramp.raw]
    set bad [file join $scratch garbled.raw]
    set channel [open $whole rb]
    set data [read $channel]
    close $channel
    set channel [open $bad wb]
    puts -nonewline $channel [string map {"No. Variables: 3" "No. Varia#les: 3"} $data]
    close $channel
    worst [file join $cases single.spice] $bad
} -returnCodes error -match glob -result {*header*}

test fail-4 {a missing raw file fails} -body {
    worst [file join $cases single.spice] [file join $scratch absent.raw]
} -returnCodes error -match glob -result {cannot read raw file*}

test fail-5 {a missing netlist fails} -body {
    stress::read_netlist [file join $cases absent.spice] $cases
} -returnCodes error -match glob -result {cannot read netlist*}

test fail-6 {an undefined subckt fails} -body {
    set deck [makeFile "* undefined\nx1 a b nothing_here\n.end\n" undefined.spice $scratch]
    worst $deck [file join $scratch ramp.raw]
} -returnCodes error -match glob -result {*no netlist defines}

test fail-7 {the command exits non-zero on a missing net} -body {
    run_script [file join $cases single.spice] [file join $scratch missing.raw]
} -match glob -result {1 {stress: net lo is not in the raw file*}}

test fail-8 {a netlist with no 5 V device fails} -body {
    set deck [makeFile "* resistors only\nr1 hi lo 1k\n.end\n" nodevice.spice $scratch]
    worst $deck [file join $scratch ramp.raw]
} -returnCodes error -result {the netlist holds no 5 V device}

# ---------------------------------------------------------------------------
# A raw file written by ngspice
# ---------------------------------------------------------------------------

test ngspice-1 {nested device under a 4 V pulse} -body {
    set channel [open [file join $cases pulse.spice]]
    set deck [read $channel]
    close $channel
    set raw [file join $scratch pulse.raw]
    set deck [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$RAW} $raw] $deck]
    set path [makeFile $deck pulse.spice $scratch]
    exec ngspice -b $path >& [file join $scratch pulse.log]
    lassign [run_script $path $raw] code output
    list $code [lindex [split $output "\n"] 0] [string match "*x1.x2.xm1 across d-*" $output]
} -result {0 {stress_v = 4.0000} 1}

test saves-1 {save list names every terminal net} -body {
    lassign [run_script -saves [file join $cases order.spice]] code output
    list $code $output
} -result {0 {.save v(n0)
.save v(n2)}}


cleanupTests
