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


# ---------------------------------------------------------------------------
# Windows and device sets
# ---------------------------------------------------------------------------

proc figure {deck raw figures args} {
    set netlist [stress::read_netlist $deck [file dirname $deck]]
    return [stress::figures $netlist $raw $figures {*}$args]
}

proc worst_of {results name} {
    lindex [dict get $results $name] 0
}

test window-1 {a window with no points fails} -body {
    figure [file join $cases single.spice] [file join $scratch ramp.raw] {{late stress 2e-6 3e-6 *}}
} -returnCodes error -match glob -result {figure late: no point of * lies in its window}

test window-2 {a window cuts the ramp at its end} -body {
    set results [figure [file join $cases single.spice] [file join $scratch ramp.raw] \
        {{early stress - 0.5e-6 *} {middle stress 0.5e-6 0.7e-6 *}}]
    list [format %.3f [lindex [worst_of $results early] 0]] \
        [format %.3f [lindex [worst_of $results middle] 0]] \
        [format %.2g [lindex [worst_of $results middle] 2]]
} -result {1.500 2.100 7e-07}

test window-3 {a window that ends before it starts fails} -body {
    figure [file join $cases single.spice] [file join $scratch ramp.raw] {{backwards stress 0.7e-6 0.5e-6 *}}
} -returnCodes error -match glob -result {figure backwards has no valid window*}

# nd ng ns nb pd pg ps pb gd gg c1 c0 vhi vlo
set junction_nets {nd ng ns nb pd pg ps pb gd gg c1 c0 vhi vlo}
proc junction_raw {name values} {
    write_raw [file join $::scratch $name] $::junction_nets [waveform $::junction_nets $values]
}
junction_raw quiet.raw {1.0 0.0 0.2 0.6 1.5 0.0 1.2 1.0 0.5 0.0 6.0 1.0 1.8 0.0}

test set-1 {a net pattern keeps the chain device alone} -body {
    set results [figure [file join $cases junctions.spice] [file join $scratch quiet.raw] \
        {{chain stress - - c*}}]
    list [llength [dict get $results chain]] [lrange [worst_of $results chain] 0 1]
} -result {1 {5.0 x1.xm5}}

test set-2 {a pattern that selects no device fails} -body {
    figure [file join $cases junctions.spice] [file join $scratch quiet.raw] {{none stress - - n*}}
} -returnCodes error -result {figure none selects no device}

test set-3 {instance paths narrow every figure} -body {
    set results [figure [file join $cases junctions.spice] [file join $scratch quiet.raw] \
        {{bias forward - - *}} {x*} {vhi vlo}]
    set inner [figure [file join $cases junctions.spice] [file join $scratch quiet.raw] \
        {{bias forward - - *}} {x1.*} {vhi vlo}]
    list [llength [dict get $results bias]] [lmap row [dict get $inner bias] { lindex $row 1 }]
} -result {4 x1.xm5}

# ---------------------------------------------------------------------------
# Junctions and rails
# ---------------------------------------------------------------------------

# NMOS bulk 0.4 V above its source, PMOS drain 0.5 V above its well
test forward-1 {worst junction, harder one second} -body {
    set results [figure [file join $cases junctions.spice] [file join $scratch quiet.raw] \
        {{bias forward - - *}} {*} {vhi vlo}]
    lmap row [lrange [dict get $results bias] 0 1] {
        list [format %.3f [lindex $row 0]] [lindex $row 1] [lindex $row 3]
    }
} -result {{0.500 xp {d b}} {0.400 xn {b s}}}

test forward-2 {worst junction, harder one first} -body {
    junction_raw nmos_worse.raw {1.0 0.0 0.2 0.9 1.5 0.0 1.2 1.0 0.5 0.0 6.0 1.0 1.8 0.0}
    set results [figure [file join $cases junctions.spice] [file join $scratch nmos_worse.raw] \
        {{bias forward - - *}} {*} {vhi vlo}]
    lmap row [lrange [dict get $results bias] 0 1] {
        list [format %.3f [lindex $row 0]] [lindex $row 1] [lindex $row 3]
    }
} -result {{0.700 xn {b s}} {0.500 xp {d b}}}

test forward-3 {an n-well below the substrate} -body {
    junction_raw well.raw {1.0 0.0 0.2 0.2 -0.5 0.0 -0.5 -0.35 0.5 0.0 6.0 1.0 1.8 0.0}
    set results [figure [file join $cases junctions.spice] [file join $scratch well.raw] \
        {{bias forward - - *}} {xp} {vhi vlo}]
    set row [worst_of $results bias]
    list [format %.3f [lindex $row 0]] [lindex $row 3]
} -result {0.350 {substrate b}}

test forward-4 {a grounded bulk above its drain} -body {
    junction_raw grounded.raw {1.0 0.0 0.2 0.2 1.5 0.0 1.2 1.5 -0.25 0.0 6.0 1.0 1.8 0.0}
    set results [figure [file join $cases junctions.spice] [file join $scratch grounded.raw] \
        {{bias forward - - *}} {xg} {vhi vlo}]
    set row [worst_of $results bias]
    list [format %.3f [lindex $row 0]] [lindex $row 3]
} -result {0.250 {b d}}

test forward-5 {reverse-biased junctions read negative} -body {
    junction_raw reverse.raw {1.0 0.0 0.2 -0.8 1.5 0.0 1.2 2.0 0.5 0.0 6.0 1.0 1.8 0.0}
    set results [figure [file join $cases junctions.spice] [file join $scratch reverse.raw] \
        {{bias forward - - *}} {xn xp} {vhi vlo}]
    lmap row [dict get $results bias] { format %.3f [lindex $row 0] }
} -result {-0.500 -1.000}

test forward-6 {junctions need the rails} -body {
    figure [file join $cases junctions.spice] [file join $scratch quiet.raw] {{bias forward - - *}}
} -returnCodes error -result {figure bias needs the rails}

# gate 0.5 V above the high rail, source 0.2 V below the low one
test excursion-1 {worst terminal beyond its rails, both orders} -body {
    junction_raw above.raw {1.0 2.3 0.2 0.2 1.5 0.0 -0.2 1.8 0.5 0.0 6.0 1.0 1.8 0.0}
    junction_raw below.raw {1.0 1.9 0.2 0.2 1.5 0.0 -0.6 1.8 0.5 0.0 6.0 1.0 1.8 0.0}
    set first [figure [file join $cases junctions.spice] [file join $scratch above.raw] \
        {{beyond excursion - - *}} {*} {vhi vlo}]
    set second [figure [file join $cases junctions.spice] [file join $scratch below.raw] \
        {{beyond excursion - - *}} {*} {vhi vlo}]
    lmap results [list $first $second] {
        set row [worst_of $results beyond]
        list [format %.3f [lindex $row 0]] [lindex $row 1] [lindex $row 3]
    }
} -result {{0.500 xn {g above}} {0.600 xp {s below}}}

test excursion-2 {5 V devices are not held to the 1.8 V rails} -body {
    set results [figure [file join $cases junctions.spice] [file join $scratch quiet.raw] \
        {{beyond excursion - - *}} {*} {vhi vlo}]
    list [llength [dict get $results beyond]] [format %.3f [lindex [worst_of $results beyond] 0]]
} -result {3 0.000}

test excursion-3 {a moving rail is followed point by point} -body {
    set nets {nd ng ns nb pd pg ps pb gd gg c1 c0 vhi vlo}
    write_raw [file join $scratch sagging.raw] $nets [waveform $nets \
        {1.0 1.8 0.0 0.0 1.8 0.0 1.8 1.8 0.5 0.0 6.0 1.0 {1.8 - 0.3 * $t / 1e-6} 0.0}]
    set row [worst_of [figure [file join $cases junctions.spice] [file join $scratch sagging.raw] \
        {{beyond excursion - - *}} {*} {vhi vlo}] beyond]
    list [format %.3f [lindex $row 0]] [format %.2g [lindex $row 2]]
} -result {0.300 1e-06}

test rating-1 {a MOS of no known rating fails} -body {
    figure [file join $cases unknown_rating.spice] [file join $scratch quiet.raw] {{s stress - - *}}
} -returnCodes error -result {device master sky130_fd_pr__nfet_20v0 has no known voltage rating}

test command-1 {the command prints each figure with its device} -body {
    lassign [run_script -rails vhi vlo -ip x* -figure bias_v forward - - * \
        -figure beyond_v excursion 0 1e-6 * [file join $cases junctions.spice] \
        [file join $scratch quiet.raw]] code output
    list $code {*}[split $output "\n"]
} -result {0 {bias_v = 0.5000} {bias_v set by xp junction d-b at 0.0000 us, 4 devices read} {beyond_v = 0.0000} {beyond_v set by xn g below its rail at 0.0000 us, 3 devices read}}

cleanupTests
