#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# results_table.tcl: README results table from a sign-off run
# ---------------------------------------------------------------------------
#
# tclsh tools/results_table.tcl ?-exits? CONFIG VALUES_CSV
#
# Prints a Markdown table with one line for each [[spec]] row of CONFIG and
# the files it includes, in their order, with the bench that prints its
# figure, and one column for each corner: the
# worst value of the row at that corner in VALUES_CSV (spec/values.csv of a
# `signoff run`), mismatch samples folded into the typical corner's column.
# A row or corner with no value prints "-"; a row with no value at all is
# left out and named on stderr. With -exits it prints the two exits side by
# side instead, one line a corner.

package require csv
package require fileutil

namespace eval results {
    variable corners {tt ss_cold ff_hot}
}

# Rows in order, each a dict of name about unit figure min max stretch
proc results::rows {config} {
    set rows {}
    set files [list $config]
    set text [fileutil::cat $config]
    if {[regexp {(?n)^include\s*=\s*"([^"]+)"} $text -> included]} {
        set files [list $included $config]
    }
    foreach path $files {
        set text [fileutil::cat $path]
        foreach block [lrange [split [string map [list {[[spec]]} "\x01"] $text] "\x01"] 1 end] {
            set block [lindex [split [string map [list "\n\[" "\x02"] $block] "\x02"] 0]
            set entry [dict create name "" about "" unit "" figure "" min "" max "" stretch 0]
            foreach key {name about unit figure} {
                regexp "(?n)^$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value
                if {[info exists value]} { dict set entry $key $value; unset value }
            }
            foreach key {min max} {
                if {[regexp "(?n)^$key\\s*=\\s*(\[-0-9.eE+\]+)" $block -> value]} {
                    dict set entry $key $value
                }
            }
            if {[regexp {(?n)^stretch\s*=\s*true} $block]} { dict set entry stretch 1 }
            lappend rows $entry
        }
    }
    return $rows
}

# {row {corner {value ...}}} from values.csv
proc results::values {path} {
    set values [dict create]
    set lines [split [string trim [fileutil::cat $path]] "\n"]
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "$path does not start with row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value
        if {![string is double -strict $value]} {
            error "$path has a value that is no number: $line"
        }
        set corner [lindex [split $where " ,"] 0]
        dict lappend values $row $corner $value
    }
    return $values
}

proc results::limit {entry} {
    set low [dict get $entry min]
    set high [dict get $entry max]
    set unit [dict get $entry unit]
    if {$low ne "" && $high ne ""} { return [string trim "$low to $high $unit"] }
    if {$high ne ""} { return [string trim "<= $high $unit"] }
    if {$low ne ""} { return [string trim ">= $low $unit"] }
    return "printed"
}

# Worst of several values against the row's limits: the one farthest out.
proc results::worst {entry numbers} {
    set low [dict get $entry min]
    set high [dict get $entry max]
    set worst [lindex $numbers 0]
    foreach number $numbers {
        if {$high ne "" && $low eq ""} {
            if {$number > $worst} { set worst $number }
        } elseif {$low ne "" && $high eq ""} {
            if {$number < $worst} { set worst $number }
        } elseif {$low ne "" && $high ne ""} {
            set centre [expr {($low + $high) / 2.0}]
            if {abs($number - $centre) > abs($worst - $centre)} { set worst $number }
        } elseif {$number > $worst} {
            set worst $number
        }
    }
    return [format %.4g $worst]
}

# The proposed exit against the conventional one (PDIS high), one line a
# corner, each pair of columns from a row and its conventional twin.
proc results::exits {config values} {
    variable corners
    set columns {
        stress_exit          "Exit (V)"
        stress_exit_chain    "Exit, stages alone (V)"
        stress_standby       "Standby (V)"
        standby_stage_excess "Stage excess in standby (mV)"
    }
    set entries [dict create]
    foreach entry [rows $config] {
        dict set entries [dict get $entry name] $entry
    }
    set header {}
    foreach {name title} $columns {
        lappend header "$title, proposed" "$title, PDIS high"
    }
    puts "| Corner | [join $header { | }] |"
    puts "|--------|[string repeat {------|} [llength $header]]"
    foreach corner $corners {
        set cells {}
        foreach {name title} $columns {
            foreach row [list $name ${name}_conventional] {
                if {![dict exists $values $row] || ![dict exists $entries $row]} {
                    error "no value or no row for $row"
                }
                set numbers {}
                foreach {where value} [dict get $values $row] {
                    if {$where eq $corner} { lappend numbers $value }
                }
                lappend cells [expr {[llength $numbers] ? [worst [dict get $entries $row] $numbers] : "-"}]
            }
        }
        puts "| $corner | [join $cells { | }] |"
    }
}

proc results::main {arguments} {
    variable corners
    set exits 0
    if {[lindex $arguments 0] eq "-exits"} {
        set exits 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh tools/results_table.tcl ?-exits? CONFIG VALUES_CSV"
        exit 2
    }
    lassign $arguments config path
    set values [values $path]
    if {$exits} {
        exits $config $values
        return
    }
    puts "| Row | Bench | Limit | [join $corners { | }] |"
    puts "|-----|-------|-------|[string repeat {------|} [llength $corners]]"
    foreach entry [rows $config] {
        set name [dict get $entry name]
        if {![dict exists $values $name]} {
            puts stderr "no value: $name"
            continue
        }
        set cells {}
        foreach corner $corners {
            set numbers {}
            foreach {where value} [dict get $values $name] {
                if {$where eq $corner} { lappend numbers $value }
            }
            lappend cells [expr {[llength $numbers] ? [worst $entry $numbers] : "-"}]
        }
        set label $name
        if {[dict get $entry stretch]} { append label " (stretch)" }
        set bench [lindex [split [dict get $entry figure] .] 0]
        puts "| $label | $bench | [limit $entry] | [join $cells { | }] |"
    }
}

results::main $argv
