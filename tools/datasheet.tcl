#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# datasheet.tcl: datasheet and README tables from a sign-off run
# ---------------------------------------------------------------------------
#
# tclsh tools/datasheet.tcl -config CONFIG -values VALUES_CSV -run TEXT
#                           -template IN -out RST -readme README
#
# Each table holds the worst value of a row at each corner in VALUES_CSV
# (spec/values.csv of a `signoff run`), with the mismatch samples folded
# into the typical corner's column. A ".. results:: NAME" line of the
# template becomes that table in reStructuredText, and the lines between
# "<!-- results: NAME -->" and "<!-- end results -->" in the README become
# the same table in Markdown. A row of a table with no value fails.

package require csv
package require fileutil

namespace eval results {
    variable corners {tt ss_cold ff_hot}

    # the exit figures, each beside its twin with PDIS high
    variable exit_columns {
        stress_exit          "Exit (V)"
        stress_exit_chain    "Exit, stages alone (V)"
        stress_standby       "Standby (V)"
        standby_stage_excess "Stage excess in standby (mV)"
    }

    # benches whose figures come from no transistor netlist alone
    variable sources {
        model "model against extracted core"
        seq   "logic simulation"
        flow  "OpenROAD flow"
    }
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Rows in order, each a dict of name about unit figure min max stretch locked
proc results::rows {config} {
    set rows {}
    set files [list $config]
    set text [fileutil::cat $config]
    if {[regexp {(?n)^include\s*=\s*"([^"]+)"} $text -> included]} {
        set files [list $included $config]
    }
    foreach path $files {
        set locked [expr {$path ne $config}]
        set text [fileutil::cat $path]
        foreach block [lrange [split [string map [list {[[spec]]} "\x01"] $text] "\x01"] 1 end] {
            set block [lindex [split [string map [list "\n\[" "\x02"] $block] "\x02"] 0]
            set entry [dict create name "" about "" unit "" figure "" min "" max "" stretch 0 locked $locked]
            foreach key {name about unit figure} {
                if {[regexp "(?n)^$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value]} {
                    dict set entry $key $value
                }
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

# {row {corner {value netlist ...}}} from values.csv
proc results::values {path} {
    set values [dict create]
    set lines [split [string trim [fileutil::cat $path]] "\n"]
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "$path does not start with row,where,value,unit,netlist"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path has a value that is no number: $line"
        }
        set corner [lindex [split $where " ,"] 0]
        dict lappend values $row $corner [list $value $netlist]
    }
    return $values
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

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

# The row's worst value at one corner, or "-"
proc results::cell {entry values corner} {
    set numbers {}
    foreach {where pair} [dict get $values [dict get $entry name]] {
        if {$where eq $corner} { lappend numbers [lindex $pair 0] }
    }
    if {[llength $numbers] == 0} { return "-" }
    return [worst $entry $numbers]
}

# Blocks that the configuration simulates from their layout
proc results::drawn {config} {
    set cells {}
    foreach block [lrange [split [string map [list {[[cell]]} "\x01"] [fileutil::cat $config]] "\x01"] 1 end] {
        set block [lindex [split [string map [list "\n\[" "\x02"] $block] "\x02"] 0]
        if {[regexp {(?n)^name\s*=\s*"([^"]+)"} $block -> name] && [regexp {(?n)^layout\s*=} $block]} {
            lappend cells $name
        }
    }
    return $cells
}

# A deck's text with the project's own includes read in
proc results::deck_text {path {depth 0}} {
    if {$depth > 10} {
        error "includes nested deeper than 10 files at $path"
    }
    set text [fileutil::cat $path]
    foreach {- target} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+\$ROOT/(\S+)} $text] {
        append text "\n" [deck_text $target [expr {$depth + 1}]]
    }
    return $text
}

# Whether a bench simulates a drawn block: its command lists the cell, or
# its deck instantiates it.
proc results::holds_drawn {config bench} {
    set text [fileutil::cat $config]
    foreach block [lrange [split [string map [list {[[bench]]} "\x01"] $text] "\x01"] 1 end] {
        set block [lindex [split [string map [list "\n\[\[" "\x02"] $block] "\x02"] 0]
        if {![regexp {(?n)^name\s*=\s*"([^"]+)"} $block -> name] || $name ne $bench} {
            continue
        }
        set listed ""
        regexp {(?s)\ncell\s*=\s*\[([^\]]*)\]} "\n$block" -> listed
        set deck ""
        if {[regexp {(?n)^deck\s*=\s*"([^"]+)"} $block -> path]} {
            set deck [deck_text $path]
        }
        foreach cell [drawn $config] {
            if {[string first "\"$cell\"" $listed] >= 0 || [regexp "\\m$cell\\M" $deck]} {
                return 1
            }
        }
        return 0
    }
    error "no bench named $bench in $config"
}

# What the row's figure was simulated on
proc results::source {entry config} {
    variable sources
    set bench [lindex [split [dict get $entry figure] .] 0]
    if {[dict exists $sources $bench]} {
        return [dict get $sources $bench]
    }
    if {[holds_drawn $config $bench]} {
        return "extracted core, schematic blocks"
    }
    return "schematic"
}

# ---------------------------------------------------------------------------
# Tables, as a header and lines of cells
# ---------------------------------------------------------------------------

proc results::table {name config values} {
    set entries [rows $config]
    set locked {}
    set own {}
    foreach entry $entries {
        if {[dict get $entry locked]} { lappend locked $entry } else { lappend own $entry }
    }
    switch -- $name {
        spec    { return [rows_table $locked $values $config] }
        project { return [rows_table $own $values $config] }
        exits   { return [exits_table $entries $values] }
        default { error "no table named $name" }
    }
}

proc results::rows_table {entries values config} {
    variable corners
    set lines {}
    foreach entry $entries {
        set name [dict get $entry name]
        if {![dict exists $values $name]} {
            error "no value for row $name"
        }
        set label $name
        if {[dict get $entry stretch]} { append label " (stretch)" }
        set cells [list $label [dict get $entry about] [limit $entry]]
        foreach corner $corners {
            lappend cells [cell $entry $values $corner]
        }
        lappend cells [source $entry $config]
        lappend lines $cells
    }
    return [list [concat {Row Figure Limit} $corners Source] $lines]
}

proc results::exits_table {entries values} {
    variable corners
    variable exit_columns
    set named [dict create]
    foreach entry $entries {
        dict set named [dict get $entry name] $entry
    }
    set header {Corner}
    foreach {name title} $exit_columns {
        lappend header "$title, proposed" "$title, PDIS high"
    }
    set lines {}
    foreach corner $corners {
        set cells [list $corner]
        foreach {name title} $exit_columns {
            foreach row [list $name ${name}_conventional] {
                if {![dict exists $values $row] || ![dict exists $named $row]} {
                    error "no value or no row for $row"
                }
                lappend cells [cell [dict get $named $row] $values $corner]
            }
        }
        lappend lines $cells
    }
    return [list $header $lines]
}

# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

proc results::markdown {table} {
    lassign $table header lines
    set text "| [join $header { | }] |\n|[string repeat {------|} [llength $header]]\n"
    foreach cells $lines {
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

proc results::rst {table indent} {
    lassign $table header lines
    set pad [string repeat " " $indent]
    set text "$pad.. list-table::\n$pad   :header-rows: 1\n\n"
    foreach cells [concat [list $header] $lines] {
        set first 1
        foreach cell $cells {
            append text "$pad   [expr {$first ? {* -} : {  -}}] $cell\n"
            set first 0
        }
    }
    return $text
}

proc results::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The template with each results line made a table
proc results::datasheet {template config values run} {
    set out "..\n   Generated by tools/datasheet.tcl (make datasheet) from\n"
    append out "   [file tail $template] and $run; do not edit.\n\n"
    set used {}
    foreach line [split [string trimright [fileutil::cat $template] "\n"] "\n"] {
        if {[regexp {^(\s*)\.\. results:: (\w+)\s*$} $line -> indent name]} {
            append out [rst [table $name $config $values] [string length $indent]]
            lappend used $name
            continue
        }
        append out "[string map [list @RUN@ $run] $line]\n"
    }
    if {[llength $used] == 0} {
        error "$template holds no results line"
    }
    return $out
}

# The README with each marked block renewed
proc results::readme {path config values run} {
    set out ""
    set inside ""
    set used 0
    foreach line [split [string trimright [fileutil::cat $path] "\n"] "\n"] {
        if {$inside ne ""} {
            if {[string trim $line] eq "<!-- end results -->"} {
                append out "From $run.\n\n" [markdown [table $inside $config $values]] "$line\n"
                set inside ""
            }
            continue
        }
        append out "$line\n"
        if {[regexp {^<!-- results: (\w+) -->$} [string trim $line] -> name]} {
            set inside $name
            incr used
        }
    }
    if {$inside ne ""} {
        error "$path: results block $inside has no end"
    }
    if {$used == 0} {
        error "$path holds no results block"
    }
    return $out
}

proc results::main {arguments} {
    set options [dict create]
    foreach {key value} $arguments {
        if {$key ni {-config -values -run -template -out -readme}} {
            error "unknown option $key"
        }
        dict set options [string range $key 1 end] $value
    }
    foreach key {config values run template out readme} {
        if {![dict exists $options $key]} {
            error "usage: tclsh tools/datasheet.tcl -config CONFIG -values VALUES_CSV -run TEXT -template IN -out RST -readme README"
        }
    }
    set config [dict get $options config]
    set values [values [dict get $options values]]
    set run [dict get $options run]
    set sheet [datasheet [dict get $options template] $config $values $run]
    set readme [readme [dict get $options readme] $config $values $run]
    write [dict get $options out] $sheet
    write [dict get $options readme] $readme
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {results::main $::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
