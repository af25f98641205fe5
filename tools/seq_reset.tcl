#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# seq_reset.tcl: sequencer reset test in Icarus
# ---------------------------------------------------------------------------
# usage: tclsh tools/seq_reset.tcl FOLDER [NETLIST]
# NETLIST defaults to the flow's final netlist.

namespace eval seq_reset {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable netlist [file join $root build flow results sky130hd nb_seq base 6_final.v]
    variable bench   [file join $root benches seq_reset_tb.sv]
}

proc seq_reset::fail {message} {
    puts stderr "seq_reset: $message"
    exit 1
}

proc seq_reset::main {arguments} {
    variable netlist
    variable bench
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        seq_reset::fail "usage: seq_reset.tcl FOLDER \[NETLIST\]"
    }
    set folder [file normalize [lindex $arguments 0]]
    if {[llength $arguments] == 2} {
        set netlist [file normalize [lindex $arguments 1]]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        seq_reset::fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    foreach path [list $netlist $bench $models/primitives.v $models/sky130_fd_sc_hd.v] {
        if {![file readable $path]} {
            seq_reset::fail "cannot read $path"
        }
    }
    file mkdir $folder
    set image [file join $folder seq_reset_tb.vvp]
    file delete $image

    # Compile
    # The kit's functional models with unit delays, primitives first
    if {[catch {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -s seq_reset_tb -o $image \
            $bench $models/primitives.v $models/sky130_fd_sc_hd.v $netlist 2>@1
    } message]} {
        seq_reset::fail "iverilog failed: $message"
    }

    # Run
    set log [file join $folder seq_reset.log]
    set status [catch {exec vvp -n $image > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "seq_reset:*" $line]} {
            puts stderr $line
        }
    }
    if {$status} {
        seq_reset::fail "vvp failed, log in $log: $message"
    }
    set counts [regexp -all -inline -line {^unknown_outputs = (\d+)$} $text]
    if {[llength $counts] != 2} {
        seq_reset::fail "no single count line in $log"
    }
    puts "unknown_outputs = [lindex $counts 1]"
}

seq_reset::main $argv
