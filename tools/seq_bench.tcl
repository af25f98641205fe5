#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# seq_bench.tcl: sequencer testbench runs and reset test
# ---------------------------------------------------------------------------
#
# Run by signoff as the command of the seq bench, from the project's root,
# with SIGNOFF_DIR set.

source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval seq {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Each netlist runs the short-pulse sweep and the duty-cycled periods,
    # each with its own fixed seed.
    variable period_count 1000
    variable sweep_cases  405
    variable images {
        rtl   1
        gates 2
    }

    # figures that each testbench run must print
    variable run_figures {errors periods sweep_cases resets ready_max_us simulated_us}

    # the reset test on the flow's final netlist
    variable reset_script [file join $root tools seq_reset.tcl]

    # failure lines shown for each run, the rest stay in its log
    variable shown_failures 20
}

proc seq::require {paths} {
    foreach path $paths {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
}

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

proc seq::sources {image} {
    variable root
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set common [list [file join $root benches seq_tb.sv] [file join $root model nb_rail_model.sv]]
    switch -- $image {
        rtl {
            return [concat $common [list [file join $root rtl nb_seq.sv] [file join $root rtl nb_clock_gate.sv]]]
        }
        gates {
            # the kit's primitives must come before its cells
            return [concat $common [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] \
                [file join $root build seq nb_seq.v]]]
        }
    }
    error "unknown image $image"
}

proc seq::compile {image folder} {
    variable root
    set sources [seq::sources $image]
    seq::require $sources
    set defines {}
    if {$image eq "gates"} {
        set defines {-DFUNCTIONAL -DUNIT_DELAY=#0.05}
    }
    set output [file join $folder seq_$image.vvp]
    set log [file join $folder seq_$image.compile.log]
    file delete $output
    set status [catch {
        exec iverilog -g2012 {*}$defines -I [file join $root model] -s seq_tb -o $output {*}$sources >& $log
    } message]
    if {$status || ![file exists $output]} {
        error "iverilog failed on the $image image: [string trim [deck::read_text $log]]"
    }
    return $output
}

proc seq::simulate {image vvp seed} {
    variable period_count
    variable run_figures
    variable shown_failures
    set log [file rootname $vvp].log
    set status [catch {
        exec vvp -n $vvp +seed=$seed +periods=$period_count +sweep >& $log
    } message]
    set text [deck::read_text $log]
    if {$status} {
        error "vvp failed on the $image image: $message (see $log)"
    }
    if {[regexp -line {^(?:ERROR|VVP error|internal error).*$} $text line]} {
        error "vvp failed on the $image image: $line (see $log)"
    }
    set failures [regexp -all -inline -line {^FAIL .*$} $text]
    foreach line [lrange $failures 0 [expr {$shown_failures - 1}]] {
        puts "$image $line"
    }
    if {[llength $failures] > $shown_failures} {
        puts "$image: [expr {[llength $failures] - $shown_failures}] more failures in $log"
    }
    set figures [deck::figures $text $run_figures "the $image run"]
    if {[llength $failures] != [dict get $figures errors]} {
        error "the $image run printed [llength $failures] failures and errors = [dict get $figures errors]"
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

proc seq::reset_test {folder} {
    variable reset_script
    set script $reset_script
    seq::require [list $script]
    set work [file join $folder reset]
    file mkdir $work
    set log [file join $folder seq_reset.log]
    set status [catch {exec [info nameofexecutable] $script $work >& $log} message]
    set text [deck::read_text $log]
    if {$status} {
        error "[file tail $script] failed: $message (see $log)"
    }
    return [dict get [deck::figures $text {unknown_outputs} [file tail $script]] unknown_outputs]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc seq::main {} {
    variable images
    variable sweep_cases
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; signoff runs this bench"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder

    set errors 0
    set periods {}
    foreach {image seed} $images {
        set vvp [seq::compile $image $folder]
        set figures [seq::simulate $image $vvp $seed]
        if {[dict get $figures sweep_cases] != $sweep_cases} {
            error "the $image run swept [dict get $figures sweep_cases] of $sweep_cases cases"
        }
        foreach name {errors periods resets ready_max_us simulated_us} {
            puts "${name}_$image = [dict get $figures $name]"
        }
        incr errors [dict get $figures errors]
        lappend periods [dict get $figures periods]
    }

    # periods counts what each netlist ran and checked
    puts "errors = $errors"
    puts "periods = [tcl::mathfunc::min {*}$periods]"
    puts "unknown_outputs = [seq::reset_test $folder]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {seq::main} message]} {
        puts stderr "seq_bench: $message"
        exit 1
    }
}
