#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model_bench.tcl: rail model against the transistors at one corner
# ---------------------------------------------------------------------------
#
# Run by signoff as the command of the model bench, from the project's root,
# with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and
# SIGNOFF_VDD set.

source [file join [file dirname [file normalize [info script]]] decks.tcl]
source [file join [file dirname [file normalize [info script]]] model_params.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable pump_figures {
        level_vdd_v iout_vdd_ua iout_3v_ua iout_4v_ua iout_5v_ua iout_6v_ua
        iout_6v5_ua c_stage_pf r_switch_kohm
    }
    variable comparator_figures {
        pump_rest delay_wake_ns trip_up_v trip_down_v r_divider_mohm
        delay_fall_ns delay_rise_ns
    }
    variable startup_figures {startup_transistor_us}

    # VREF in the comparator deck
    variable vref 1.2

    variable sources {model/nb_rail_model.sv rtl/nb_seq.sv rtl/nb_clock_gate.sv model/nb_rail_startup_tb.sv}
}

# CPU seconds of this process's finished children, from /proc
proc model::child_cpu {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    # cutime and cstime, in clock ticks of 1/100 s
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# A deck run, with its CPU time added to its figures as cpu_<name>_s
proc model::run_deck {name expected} {
    variable root
    set folder $::env(SIGNOFF_DIR)
    set deck [deck::compose [file join $root benches model_$name.spice] $folder model_$name]
    set before [model::child_cpu]
    set figures [deck::simulate $deck $expected]
    dict set figures cpu_${name}_s [format %.1f [expr {[model::child_cpu] - $before}]]
    return $figures
}

# The signoff command that started this run, from the process tree
proc model::command {} {
    set pid [pid]
    for {set depth 0} {$depth < 4 && $pid > 1} {incr depth} {
        if {[catch {
            set channel [open /proc/$pid/cmdline r]
            fconfigure $channel -translation binary
            set words [split [string trimright [read $channel] "\0"] "\0"]
            close $channel
            set channel [open /proc/$pid/stat r]
            set stat [read $channel]
            close $channel
        }]} {
            break
        }
        set index [lsearch -regexp $words {(^|/)signoff$}]
        if {$index >= 0} {
            return [join [concat signoff [lrange $words [expr {$index + 1}] end]] " "]
        }
        set pid [lindex [split [string range $stat [expr {[string last ")" $stat] + 2}] end]] 1]
    }
    return "signoff, command line not found"
}

proc model::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        return "unknown"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# ---------------------------------------------------------------------------
# Model in Icarus
# ---------------------------------------------------------------------------

proc model::run_model {folder corner vdd} {
    variable root
    variable sources
    set image [file join $folder model_startup.vvp]
    set log [file join $folder model_startup.log]
    set command [list iverilog -g2012 -DNB_RAIL_CORNER="$corner" -DNB_RAIL_VDD=$vdd \
        -I $folder -s nb_rail_startup_tb -o $image]
    foreach source $sources {
        lappend command [file join $root $source]
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set before [model::child_cpu]
    set status [catch {exec vvp -n $image >& $log} message]
    set cpu [expr {[model::child_cpu] - $before}]
    set text [deck::read_text $log]
    if {$status || [regexp -line -nocase {^.*error.*$} $text problem]} {
        set first [expr {[info exists problem] ? $problem : $message}]
        error "model run failed: [string trim $first] (see $log)"
    }
    if {![regexp -line {^startup_model_us = (\S+)$} $text -> startup] || ![string is double -strict $startup]} {
        error "model run printed no startup_model_us (see $log)"
    }
    return [list $startup $cpu]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc model::main {} {
    variable pump_figures
    variable comparator_figures
    variable startup_figures
    variable vref
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)

    # block parameters
    set pump [model::run_deck pump $pump_figures]
    set comparator [model::run_deck comparator $comparator_figures]

    set values [dict create corner $corner commit [model::commit] command [model::command]]
    foreach name $pump_figures {
        dict set values $name [dict get $pump $name]
    }
    foreach name $comparator_figures {
        dict set values $name [dict get $comparator $name]
    }
    dict set values trip_up_gain [expr {[dict get $comparator trip_up_v] / $vref}]
    dict set values trip_down_gain [expr {[dict get $comparator trip_down_v] / $vref}]
    params::store [file join $folder model_params.txt] $values
    set channel [open [file join $folder nb_rail_params.svh] w]
    puts -nonewline $channel [params::include_text [dict create $corner $values]]
    close $channel

    # model and transistors from standby
    lassign [model::run_model $folder $corner $vdd] model_us model_cpu
    set startup [model::run_deck startup $startup_figures]
    set transistor_us [dict get $startup startup_transistor_us]
    if {$transistor_us <= 0} {
        error "transistor start-up of $transistor_us us"
    }

    puts [format "startup_error_pct = %.4g" [expr {100.0 * abs($model_us - $transistor_us) / $transistor_us}]]
    puts [format "model_startup_us = %.6g" $model_us]
    puts [format "startup_transistor_us = %.6g" $transistor_us]
    foreach name [concat $pump_figures $comparator_figures] {
        set figures [expr {$name in $pump_figures ? $pump : $comparator}]
        puts "$name = [dict get $figures $name]"
    }
    puts "cpu_pump_s = [dict get $pump cpu_pump_s]"
    puts "cpu_comparator_s = [dict get $comparator cpu_comparator_s]"
    puts "cpu_startup_s = [dict get $startup cpu_startup_s]"
    puts [format "cpu_model_s = %.1f" $model_cpu]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
