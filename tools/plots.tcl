#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# plots.tcl: datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
#
# tclsh tools/plots.tcl -spec SPEC_FOLDER -run TEXT -out DOC_FOLDER
#
# SPEC_FOLDER is build/signoff/nest_boost/spec of a whole `signoff run`.
# The curves are drawn by ngspice's gnuplot command from the raw files and
# logs of the rail and pump runs there.

package require fileutil

namespace eval plots {
    variable corners {tt ss_cold ff_hot}

    # pump bench load line: figure and forced level
    variable levels {
        iout_vdd_ua   vdd
        iout_3v_ua    3
        iout_4v_ua    4
        iout_5v_ua    5
        iout_6v_ua    6
        iout_6v24_ua  6.24
        iout_6v5_ua   6.5
    }
}

proc plots::require {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# Figures printed as name = number in a run's log
proc plots::figures {path} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} [fileutil::cat [require $path]]] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc plots::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path prints no $name"
    }
    return [dict get $figures $name]
}

# Supply of a corner, from the run's own deck
proc plots::vdd {folder} {
    set deck [fileutil::cat [require [file join $folder run.sp]]]
    if {![regexp -nocase -line {^\.param\s+vdd\s*=\s*([0-9.]+)} $deck -> vdd]} {
        error "no vdd in $folder/run.sp"
    }
    return $vdd
}

# A row's value at one corner in the run's values.csv
proc plots::value {spec row corner} {
    foreach line [split [fileutil::cat [require [file join $spec values.csv]]] "\n"] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $row && [lindex [split [lindex $fields 1]] 0] eq $corner} {
            return [lindex $fields 2]
        }
    }
    error "no value of $row at $corner in [file join $spec values.csv]"
}

# ---------------------------------------------------------------------------
# Control script
# ---------------------------------------------------------------------------

proc plots::script {spec run out} {
    variable corners
    variable levels
    set lines [list "* datasheet curves" ".control" "set gnuplot_terminal=png/quit" "set xbrushwidth=2"]

    # Each curve is interpolated onto one even time scale, because a plot
    # holds one scale and every run has its own time points.
    # start-up and exit at each corner
    set index 0
    set traces {}
    foreach corner $corners {
        set raw [require [file join $spec rail $corner rail.raw]]
        lappend lines "load $raw"
        set plot($corner) [incr index]
    }
    lappend lines "setplot new" "let time = vector(2501) * 20n" "setscale time"
    foreach corner $corners {
        lappend lines "let $corner = interpolate(tran$plot($corner).v(vout))"
        lappend traces $corner
    }
    lappend lines "let time_us = time * 1e6" "setscale time_us"
    lappend lines "gnuplot [file join $out rail_startup_exit] [join $traces] ylimit 0 7 xlabel 'Time (us)' ylabel 'VOUT (V)' title 'Rail bench, EN at 5 us and 40 us, 10 uA and 50 pF ($run)'"

    # both exits at the typical corner
    # signoff names the folder tt_pdis_1 in a whole run, tt_pdis_1.0 in a single one
    set folders [glob -nocomplain -type d [file join $spec rail tt_pdis_1*]]
    if {[llength $folders] != 1} {
        error "no single PDIS-high run at tt in [file join $spec rail]"
    }
    set raw [require [file join [lindex $folders 0] rail.raw]]
    lappend lines "load $raw"
    set conventional [incr index]
    set traces {}
    lappend lines "setplot new" "let time = 39.5u + vector(1301) * 5n" "setscale time"
    foreach {name number} [list proposed $plot(tt) pdis_high $conventional] {
        foreach node {v1 v2 v3} {
            lappend lines "let ${node}_$name = interpolate(tran$number.v(xnb.xpump.$node))"
            lappend traces ${node}_$name
        }
        lappend lines "let vout_$name = interpolate(tran$number.v(vout))"
        lappend traces vout_$name
    }
    lappend lines "let time_us = time * 1e6" "setscale time_us"
    set proposed [value $spec stress_exit_chain tt]
    set pdis_high [value $spec stress_exit_chain_conventional tt]
    lappend lines "gnuplot [file join $out rail_exits] [join $traces] xlabel 'Time (us)' ylabel 'Stage outputs and VOUT (V)' title 'Exit at tt, stage stress [format %.2f $proposed] V proposed, [format %.2f $pdis_high] V with PDIS high ($run)'"

    # pump load line
    set traces {}
    foreach corner $corners {
        set folder [file join $spec pump $corner]
        set log [file join $folder run.log]
        set figures [figures $log]
        set volts {}
        set amps {}
        foreach {name level} $levels {
            lappend volts [expr {$level eq "vdd" ? [vdd $folder] : $level}]
            lappend amps [figure $figures $name $log]
        }
        lappend lines "compose v_$corner values [join $volts]" "compose $corner values [join $amps]"
        lappend traces "$corner vs v_$corner"
    }
    lappend lines "gnuplot [file join $out pump_load_line] [join $traces] xlabel 'VOUT held (V)' ylabel 'Pump current into VOUT (uA)' title 'Pump bench load line ($run)'"

    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc plots::main {arguments} {
    set options [dict create]
    foreach {key value} $arguments {
        if {$key ni {-spec -run -out}} {
            error "unknown option $key"
        }
        dict set options [string range $key 1 end] $value
    }
    foreach key {spec run out} {
        if {![dict exists $options $key]} {
            error "usage: tclsh tools/plots.tcl -spec SPEC_FOLDER -run TEXT -out DOC_FOLDER"
        }
    }
    set out [file normalize [dict get $options out]]
    set work [file normalize build/plots]
    file mkdir $work
    set deck [file join $work plots.cir]
    fileutil::writeFile $deck [script [file normalize [dict get $options spec]] [dict get $options run] $work]
    if {[catch {exec ngspice -b $deck >& [file join $work plots.log]}] } {
        error "ngspice failed, see [file join $work plots.log]"
    }
    foreach name {rail_startup_exit rail_exits pump_load_line} {
        set png [file join $work $name.png]
        if {![file exists $png] || [file size $png] == 0} {
            error "ngspice wrote no $name.png, see [file join $work plots.log]"
        }
        file copy -force $png [file join $out $name.png]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
