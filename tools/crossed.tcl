#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# crossed.tcl: block benches at the crossed corners
# ---------------------------------------------------------------------------
#
# tclsh tools/crossed.tcl -config FILE -out FILE -core N BENCH ...

namespace eval crossed {
    variable signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
    variable logs    build/crossed
}

proc crossed::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# Only the corners written in the file itself are swept, not the included
# locked ones.
proc crossed::corners {config} {
    set corners {}
    set text [read_text $config]
    foreach block [lrange [split [string map [list {[[corner]]} "\x01"] $text] "\x01"] 1 end] {
        set block [lindex [split [string map [list "\n\[" "\x02"] $block] "\x02"] 0]
        set corner [dict create]
        foreach key {name process vdd temp res cap} {
            if {[regexp "(?n)^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                dict set corner $key $value
            } else {
                dict set corner $key -
            }
        }
        lappend corners $corner
    }
    return $corners
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Rows of the configuration and the files it includes, with the corners and
# samples that each row names for itself.
proc crossed::rows {config} {
    set rows [dict create]
    set path $config
    while {$path ne ""} {
        set text [read_text $path]
        set path ""
        regexp {(?n)^include\s*=\s*"([^"]+)"} $text -> path
        foreach block [lrange [split [string map [list {[[spec]]} "\x01"] $text] "\x01"] 1 end] {
            set block [lindex [split [string map [list "\n\[" "\x02"] $block] "\x02"] 0]
            if {![regexp {(?n)^name\s*=\s*"([^"]+)"} $block -> name]} { continue }
            set row [dict create figure "" corners "" samples ""]
            if {[regexp {(?n)^figure\s*=\s*"([^"]+)"} $block -> figure]} {
                dict set row figure $figure
            }
            if {[regexp {(?n)^corners\s*=\s*\[([^\]]*)\]} $block -> corners]} {
                dict set row corners [string map {\" "" , " "} $corners]
            }
            if {[regexp {(?n)^samples\s*=\s*(\d+)} $block -> samples]} {
                dict set row samples $samples
            }
            dict set rows $name $row
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

# Every "name = value" line of the ngspice log, the values of a name that is
# printed more than once kept in order.
proc crossed::log_figures {path} {
    set names {}
    set values [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
            && [string is double -strict $value]} {
            if {![dict exists $values $name]} { lappend names $name }
            dict lappend values $name $value
        }
    }
    set figures {}
    foreach name $names {
        lappend figures [list $name [join [dict get $values $name] ", "]]
    }
    return $figures
}

proc crossed::run {config core bench corner} {
    variable signoff
    variable logs

    set out  [file join $logs $bench.$corner]
    set log  $out.log
    set time $out.time
    file delete -force $out $log $time

    set code 0
    if {[catch {exec taskset -c $core /usr/bin/time -f "%U %S" -o $time \
                    $signoff sim $config $bench --corner $corner --samples 0 \
                    -j 1 --out $out >& $log} message options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        } else {
            set code -1
            set handle [open $log a]
            puts $handle $message
            close $handle
        }
    }

    set cpu 0.0
    if {[file readable $time]} {
        # /usr/bin/time writes a status line first when the command fails
        set words [lrange [string trim [read_text $time]] end-1 end]
        if {[string is double -strict [lindex $words 0]]
            && [string is double -strict [lindex $words 1]]} {
            set cpu [expr {[lindex $words 0] + [lindex $words 1]}]
        }
    }

    # signoff shortens its figure line, so the figures are read from the
    # bench's own log and the line only tells whether signoff took any.
    set printed 0
    set rows {}
    set other {}
    set output [expr {[file readable $log] ? [read_text $log] : ""}]
    foreach line [split $output "\n"] {
        set line [string trimright $line]
        if {$line eq "" || [string match "Not a sign-off.*" $line]} { continue }
        if {[string match "$bench $corner: *=*" $line]} {
            set printed 1
        } elseif {[string match "row *" $line]} {
            lappend rows $line
        } else {
            lappend other $line
        }
    }

    set figures {}
    set runlog [file join $out spec $bench $corner run.log]
    if {[file readable $runlog]} {
        set figures [log_figures $runlog]
    }

    # signoff sim also exits 1 when a row is missed, which is a result and not
    # a failure, so exit 1 counts as a run only with a row not met.
    set unmet 0
    foreach line $rows {
        if {![string match "met*" [lindex [row_parts $line] 1]]} { incr unmet }
    }
    if {$code != 0 && !($code == 1 && $unmet > 0)} {
        set state "failed to run, exit $code"
    } elseif {!$printed || [llength $figures] == 0} {
        set state "failed to run, no figure printed"
    } elseif {$unmet == 1} {
        set state "ran, 1 row not met"
    } elseif {$unmet > 1} {
        set state "ran, $unmet rows not met"
    } else {
        set state ran
    }
    return [dict create bench $bench corner $corner state $state cpu $cpu \
                figures $figures rows $rows other $other log $log runlog $runlog]
}

# Row lines read "row NAME, VERDICT: FIGURE (LIMIT) at CORNER".
proc crossed::row_parts {line} {
    if {[regexp {^row ([^,]+), ([^:]+):\s*(.*?)(?:\s+at\s+(\S+))?$} $line -> name verdict rest]} {
        set figure $rest
        set limit ""
        regexp {^(.*?)\s*\(([^()]*)\)$} $rest -> figure limit
        return [list $name $verdict $figure $limit]
    }
    return [list ? $line "" ""]
}

# ---------------------------------------------------------------------------
# Results file
# ---------------------------------------------------------------------------

proc crossed::table {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set lines {}
    set first 1
    foreach row $rows {
        set cells {}
        set column 0
        foreach cell $row {
            lappend cells [format "%-*s" [lindex $widths $column] $cell]
            incr column
        }
        lappend lines [string trimright "| [join $cells { | }] |"]
        if {$first} {
            set rule {}
            foreach width $widths { lappend rule [string repeat - $width] }
            lappend lines "|-[join $rule -|-]-|"
            set first 0
        }
    }
    return [join $lines "\n"]
}

# The results file is left out of the change count, because a sweep that has
# not been committed yet leaves it changed.
proc crossed::commit {out} {
    set head [string trim [exec git rev-parse HEAD]]
    set changes 0
    foreach line [split [exec git status --porcelain --untracked-files=no] "\n"] {
        if {$line ne "" && [string range $line 3 end] ne $out} { incr changes }
    }
    switch -- $changes {
        0       { return "$head, with no uncommitted change" }
        1       { return "$head, with uncommitted changes to 1 tracked file" }
        default { return "$head, with uncommitted changes to $changes tracked files" }
    }
}

proc crossed::write {path config commit corners rows runs} {
    set total 0.0
    foreach run $runs { set total [expr {$total + [dict get $run cpu]}] }

    set text "Generated by `make crossed` (tools/crossed.tcl). Do not edit.\n"
    append text "Commit $commit.\n\n"

    append text "1 Corners\n\n"
    append text "The block benches were run with `signoff sim $config BENCH --corner NAME --samples 0`\n"
    append text "on the schematic netlists, one run at a time on one core, at the corners below.\n\n"
    set lines [list {Corner Process "VDD (V)" "Temp (C)" Res Cap}]
    foreach corner $corners {
        lappend lines [list [dict get $corner name] [dict get $corner process] \
                           [dict get $corner vdd] [dict get $corner temp] \
                           [dict get $corner res] [dict get $corner cap]]
    }
    append text [table $lines] "\n\n"

    append text "2 Runs\n\n"
    append text "Each run is listed below with its CPU time (user plus system, signoff and ngspice).\n\n"
    set lines [list {Bench Corner State "CPU (s)"}]
    foreach run $runs {
        lappend lines [list [dict get $run bench] [dict get $run corner] \
                           [dict get $run state] [format %.1f [dict get $run cpu]]]
    }
    lappend lines [list total "" "" [format %.1f $total]]
    append text [table $lines] "\n\n"

    append text "3 Rows not met\n\n"
    append text "Every row that signoff did not print as met is listed below. Note that `--corner`\n"
    append text "judges every row at the named corner, also a row that sign-off holds at fewer\n"
    append text "corners (its own corners are given in the last column).\n\n"
    set lines [list {Bench Corner Row Verdict Figure Limit "Own corners"}]
    foreach run $runs {
        foreach line [dict get $run rows] {
            lassign [row_parts $line] name verdict figure limit
            if {![string match "met*" $verdict]} {
                set own every
                if {[dict exists $rows $name] && [dict get $rows $name corners] ne ""} {
                    set own [join [dict get $rows $name corners] ", "]
                }
                lappend lines [list [dict get $run bench] [dict get $run corner] \
                                   $name $verdict $figure $limit $own]
            }
        }
        if {![string match "ran*" [dict get $run state]]} {
            lappend lines [list [dict get $run bench] [dict get $run corner] \
                               "(every row)" [dict get $run state] "" "" ""]
        }
    }
    if {[llength $lines] == 1} {
        append text "None.\n\n"
    } else {
        append text [table $lines] "\n\n"
    }

    set benches {}
    foreach run $runs { lappend benches [dict get $run bench] }
    set sampled {}
    dict for {name row} $rows {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[dict get $row samples] ne "" && $bench in $benches} { lappend sampled $name }
    }
    if {[llength $sampled] > 0} {
        append text "Rows over mismatch samples are left out by `--samples 0`:\n"
        append text "[join $sampled {, }].\n\n"
    }

    append text "4 Figures and rows\n\n"
    append text "Each bench and corner gives every figure that the bench printed in its ngspice\n"
    append text "log (every value of a figure printed more than once), then every row as signoff\n"
    append text "printed it. Any other line of signoff's output follows the rows.\n"
    set section 0
    foreach run $runs {
        incr section
        append text "\n4.$section [dict get $run bench] at [dict get $run corner]\n\n"
        if {![string match "ran*" [dict get $run state]]} {
            append text "[string totitle [dict get $run state] 0 0]. Its output is in [dict get $run log].\n\n"
        }
        set width 0
        foreach figure [dict get $run figures] {
            set width [expr {max($width, [string length [lindex $figure 0]])}]
        }
        foreach figure [dict get $run figures] {
            append text [format "    %-*s = %s\n" $width {*}$figure]
        }
        if {[llength [dict get $run figures]] == 0} {
            append text "    (no figure printed)\n"
        }
        append text "\n"
        foreach line [dict get $run rows] {
            append text "    $line\n"
        }
        if {[llength [dict get $run rows]] == 0} {
            append text "    (no row printed)\n"
        }
        if {[llength [dict get $run other]] > 0} {
            append text "\n"
            foreach line [dict get $run other] {
                append text "    $line\n"
            }
        }
    }

    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
    return $total
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc crossed::main {argv} {
    variable logs

    set config ""
    set out ""
    set core ""
    set benches {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            -config { set argv [lassign $argv config] }
            -out    { set argv [lassign $argv out] }
            -core   { set argv [lassign $argv core] }
            default { lappend benches $word }
        }
    }
    if {$config eq "" || $out eq "" || $core eq "" || [llength $benches] == 0} {
        puts stderr "usage: tclsh tools/crossed.tcl -config FILE -out FILE -core N BENCH ..."
        exit 2
    }

    set corners [corners $config]
    set rows [rows $config]
    if {[llength $corners] == 0} {
        puts stderr "crossed: $config names no corner of its own"
        exit 2
    }

    set commit [commit $out]
    file mkdir $logs

    set runs {}
    set failed 0
    foreach bench $benches {
        foreach corner $corners {
            set name [dict get $corner name]
            puts "crossed: $bench at $name"
            set run [run $config $core $bench $name]
            puts "crossed: $bench at $name [dict get $run state],\
                  [format %.1f [dict get $run cpu]] s"
            if {![string match "ran*" [dict get $run state]]} { incr failed }
            lappend runs $run
        }
    }

    set total [write $out $config $commit $corners $rows $runs]
    puts "crossed: [llength $runs] runs, $failed failed to run,\
          [format %.1f $total] s of CPU, results in $out"
    exit [expr {$failed > 0}]
}

crossed::main $argv
