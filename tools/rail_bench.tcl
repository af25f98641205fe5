#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# rail_bench.tcl: rail, stress and logic runs at one corner
# ---------------------------------------------------------------------------
#
# Run by signoff as the command of the rail bench, from the project's root,
# with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set.

source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval rail {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figures that each deck must print
    variable rail_figures {
        vout_mean_v ripple_mv t_settle_us t_discharge_us idd_analog_ua
        istandby_analog_ua power_in_analog_uw power_out_uw pump_bursts
        close_rises pump_standby_rail_v standby_stage_excess_mv phase_overlap_ns
        t_off_us t_standby_us t_standby_end_us
    }
    variable logic_figures {idd_logic_ua istandby_logic_ua logic_errors}

    # devices of the four stages, without the output switch and its command path
    variable chain_nets {xnb.xpump.x[1-4][._]*}
}

# A mismatch sample, or a deck parameter that the sign-off sets away from
# the deck's own default, named for the log; empty for the corner itself.
proc rail::variant {deck} {
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        return "mismatch sample $::env(SIGNOFF_SEED)"
    }
    set changed {}
    foreach {- assignments} [regexp -all -inline -line -nocase {^\s*\.param\s+(.*)$} [deck::read_text $deck]] {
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
    set deck [deck::compose [file join $root benches rail.spice] $folder rail]
    set analog [deck::simulate $deck $rail_figures]
    deck::print $analog [lrange $rail_figures 0 end-3]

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
    set deck [deck::compose [file join $root benches logic.spice] $folder logic]
    set logic [deck::simulate $deck $logic_figures]
    deck::print $logic [concat $logic_figures [lsearch -all -inline -regexp [dict keys $logic] {^edge_\w+_ns$}]]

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
