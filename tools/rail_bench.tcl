#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# rail_bench.tcl: rail, stress and logic runs at one corner
# ---------------------------------------------------------------------------
#
# Run by signoff as the command of the rail bench, from the project's root,
# with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.

namespace eval rail {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figures that each deck must print
    variable rail_figures {
        vout_mean_v ripple_mv t_settle_us t_discharge_us idd_analog_ua
        istandby_analog_ua power_in_analog_uw power_out_uw pump_bursts
        close_rises pump_standby_rail_v standby_stage_excess_mv
        t_off_us t_standby_us t_standby_end_us
    }
    variable logic_figures {idd_logic_ua istandby_logic_ua logic_errors}

    # devices of the four stages, without the output switch and its command path
    variable chain_nets {xnb.xpump.x[1-4][._]*}
}

proc rail::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc rail::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Body of a project deck: $ROOT filled in, project includes read in, and
# each d_cosim image linked into the run folder, because ngspice lowers the
# case of a path in sim_args.
proc rail::expand {path folder {depth 0}} {
    variable root
    if {$depth > 10} {
        error "includes nested deeper than 10 files at $path"
    }
    set text [string map [list "\$ROOT" $root] [rail::read_text $path]]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)} $line -> target]
            && [string match "$root/*" $target]} {
            lappend lines "* $line" [rail::expand $target $folder [expr {$depth + 1}]]
            continue
        }
        if {[regexp {sim_args\s*=\s*\[\s*"([^"]+)"} $line -> image]} {
            if {![file readable $image]} {
                error "co-simulation image $image is missing (make seq)"
            }
            set link [file join $folder [file tail $image]]
            file delete $link
            file link -symbolic $link $image
            set line [string map [list "\"$image\"" "\"./[file tail $image]\""] $line]
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# Parameters that the sign-off header sets for this corner and sample.
proc rail::header_parameters {header} {
    set names {}
    foreach {- assignments} [regexp -all -inline -line -nocase {^\s*\.param\s+(.*)$} [rail::read_text $header]] {
        foreach {- name} [regexp -all -inline {(\w+)\s*=} $assignments] {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# A run deck: the deck's title, the header and the cells, then its body with
# any default that the header sets taken out.
proc rail::compose {deck folder name} {
    set header $::env(SIGNOFF_HEADER)
    set given [rail::header_parameters $header]
    set body [split [rail::expand $deck $folder] "\n"]
    set lines [list [lindex $body 0] ".include \"$header\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            set kept {}
            foreach assignment [regexp -all -inline {\w+\s*=\s*(?:\{[^\}]*\}|\S+)} $assignments] {
                regexp {^(\w+)} $assignment -> parameter
                if {[string tolower $parameter] ni $given} {
                    lappend kept $assignment
                }
            }
            if {[llength $kept] == 0} { continue }
            set line ".param [join $kept { }]"
        }
        if {[string tolower [string trim $line]] eq ".end"} { continue }
        lappend lines $line
    }
    lappend lines ".end"
    set path [file join $folder $name.sp]
    rail::write_text $path "[join $lines \n]\n"
    return $path
}

# Run ngspice on a deck in the run folder and return its figures, failing on
# any error in its log or any expected figure left out.
proc rail::simulate {deck expected} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    set text [rail::read_text $log]
    set problems [regexp -all -inline -line -nocase \
        {^.*(?:^\s*error|timestep too small|simulation\(s\) aborted|failed!|no such vector|can't evaluate).*$} $text]
    if {$status || [llength $problems] > 0} {
        set first [expr {[llength $problems] ? [lindex $problems 0] : $message}]
        error "ngspice failed on [file tail $deck]: [string trim $first] (see $log)"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "[file tail $deck] printed no $name (see $log)"
        }
    }
    return $figures
}

# A mismatch sample, or a deck parameter that the sign-off sets away from
# the deck's own default, named for the log; empty for the corner itself.
proc rail::variant {deck} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return "mismatch sample $::env(SIGNOFF_SEED)"
    }
    set changed {}
    foreach {- assignments} [regexp -all -inline -line -nocase {^\s*\.param\s+(.*)$} [rail::read_text $deck]] {
        foreach {- name default} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
            set key SIGNOFF_[string toupper $name]
            if {![info exists ::env($key)]} { continue }
            set given $::env($key)
            set same [expr {$given eq $default}]
            if {!$same && [rail::number $given] ne "" && [rail::number $default] ne ""} {
                set same [expr {abs([rail::number $given] - [rail::number $default]) <= 1e-12 * abs([rail::number $default])}]
            }
            if {!$same} {
                lappend changed "$name = $given"
            }
        }
    }
    return [join $changed ", "]
}

# A SPICE number with its scale suffix, or empty
proc rail::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        return ""
    }
    if {![string is double -strict $mantissa]} {
        return ""
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc rail::print {figures names} {
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
}

# ---------------------------------------------------------------------------
# Stress, junctions and rails
# ---------------------------------------------------------------------------

proc rail::stress {deck raw windows} {
    variable root
    variable chain_nets
    lassign $windows off standby standby_end
    set command [list [info nameofexecutable] [file join $root tools stress.tcl] \
        -root $root -rails vdd vss -ip xnb.* \
        -figure stress_v            stress    -        -            * \
        -figure stress_exit_v       stress    $off     $standby     * \
        -figure stress_exit_chain_v stress    $off     $standby     $chain_nets \
        -figure stress_standby_v    stress    $standby $standby_end * \
        -figure forward_bias_v      forward   -        -            * \
        -figure excursion_v         excursion -        -            * \
        $deck $raw]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "stress routine failed: $output"
    }
    return $output
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc rail::main {} {
    variable root
    variable rail_figures
    variable logic_figures
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set folder $::env(SIGNOFF_DIR)

    # whole rail, co-simulated sequencer
    set deck [rail::compose [file join $root benches rail.spice] $folder rail]
    set analog [rail::simulate $deck $rail_figures]
    rail::print $analog [lrange $rail_figures 0 end-3]

    set windows [lmap name {t_off_us t_standby_us t_standby_end_us} {
        expr {[dict get $analog $name] * 1e-6}
    }]
    puts [rail::stress $deck [file join $folder rail.raw] $windows]

    # The logic deck drives PUMP from a source and holds no load or PDIS, so
    # its figures change with the corner alone. A mismatch sample or a load
    # or PDIS variant of the rail leaves it out, and prints the analog parts
    # only, because no row reads the logic or the totals there.
    set variant [rail::variant [file join $root benches rail.spice]]
    if {$variant ne ""} {
        puts "rail_bench: logic deck not run for $variant; totals not printed"
        return
    }

    # the sequencer's own transistors
    set deck [rail::compose [file join $root benches logic.spice] $folder logic]
    set logic [rail::simulate $deck $logic_figures]
    rail::print $logic [concat $logic_figures [lsearch -all -inline -regexp [dict keys $logic] {^edge_\w+_ns$}]]

    # the IP's totals
    set vdd $::env(SIGNOFF_VDD)
    set idd [expr {[dict get $analog idd_analog_ua] + [dict get $logic idd_logic_ua]}]
    set standby [expr {[dict get $analog istandby_analog_ua] + [dict get $logic istandby_logic_ua]}]
    set power_in [expr {[dict get $analog power_in_analog_uw] + $vdd * [dict get $logic idd_logic_ua]}]
    puts [format "idd_ua = %.6g" $idd]
    puts [format "istandby_ua = %.6g" $standby]
    puts [format "efficiency_pct = %.6g" [expr {100.0 * [dict get $analog power_out_uw] / $power_in}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rail::main} message]} {
        puts stderr "rail_bench: $message"
        exit 1
    }
}
