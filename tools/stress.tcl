#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# stress.tcl: device stress, junction bias and rail excursion
# ---------------------------------------------------------------------------
#
# tclsh tools/stress.tcl ?OPTIONS? DECK RAW
# tclsh tools/stress.tcl -saves ?OPTIONS? DECK
#
#   -netlist FILE                  more netlists to read ahead of the deck
#   -root DIR                      what $ROOT stands for in the deck
#   -rails HIGH LOW                supply nets of the 1.8 V devices
#   -ip GLOB                       instance paths of the devices read
#   -figure NAME KIND FROM TO NETS
#                                  KIND is stress, forward or excursion;
#                                  FROM and TO in seconds, - for either end
#                                  of the run; NETS keeps the devices with
#                                  a terminal on a matching net (* for all)

namespace eval stress {
    variable mos_pattern    {^sky130_fd_pr__([np])fet_(.+)$}
    variable terminal_names {d g s b}
    variable chunk_points   2048
}

# Polarity and rating of a kit MOS master, or nothing for another device.
proc stress::mos_class {master} {
    variable mos_pattern
    if {![regexp $mos_pattern $master -> polarity flavour]} {
        return {}
    }
    switch -regexp -- $flavour {
        {^g5v0d10v5$}        { return [list $polarity 5v0] }
        {^01v8(_lvt|_hvt)?$} { return [list $polarity 1v8] }
    }
    error "device master $master has no known voltage rating"
}

# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

# Split a card into tokens, keeping quoted and braced expressions whole.
proc stress::tokens {card} {
    set result {}
    set current ""
    set depth 0
    set quote ""
    foreach char [split $card ""] {
        if {$quote ne ""} {
            append current $char
            if {$char eq $quote} { set quote "" }
            continue
        }
        switch -- $char {
            "'" - "\"" { set quote $char; append current $char }
            "\{"       { incr depth; append current $char }
            "\}"       { incr depth -1; append current $char }
            " " - "\t" {
                if {$depth > 0} {
                    append current $char
                } elseif {$current ne ""} {
                    lappend result $current
                    set current ""
                }
            }
            default    { append current $char }
        }
    }
    if {$current ne ""} { lappend result $current }
    return $result
}

# Cards of one file, continuation lines joined and comments dropped.
proc stress::cards {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} { continue }
        regsub {\s(\$\s|;).*$} $trimmed "" trimmed
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "continuation line with nothing to continue in $path"
            }
            lset cards end "[lindex $cards end] [string range $trimmed 1 end]"
        } else {
            lappend cards $trimmed
        }
    }
    return $cards
}

# Kit model libraries hold no device of the design, and reading them costs
# seconds, so their includes are passed over.
proc stress::is_kit_models {path} {
    return [string match "*/libs.tech/*" $path]
}

# Read a deck and every file it includes into the netlist dictionary:
# subckts (name -> ports, cards), top (cards outside any subckt), globals.
proc stress::read_netlist {path root {netlist {}}} {
    if {$netlist eq ""} {
        set netlist [dict create subckts {} top {} globals {0 gnd}]
    }
    set current ""
    set in_control 0
    foreach card [stress::cards $path] {
        set card [string map [list "\$ROOT" $root] $card]
        set words [stress::tokens [string tolower $card]]
        set keyword [lindex $words 0]

        if {$in_control} {
            if {$keyword eq ".endc"} { set in_control 0 }
            continue
        }
        switch -- $keyword {
            .control { set in_control 1 }
            .include - .inc {
                set target [string trim [lindex [stress::tokens $card] 1] "\"'"]
                set target [string map [list "\$ROOT" $root] $target]
                if {[file pathtype $target] ne "absolute"} {
                    set target [file join [file dirname $path] $target]
                }
                if {![stress::is_kit_models $target]} {
                    set netlist [stress::read_netlist $target $root $netlist]
                }
            }
            .subckt {
                if {$current ne ""} {
                    error "subckt [lindex $words 1] opens inside $current in $path"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first "=" $word] >= 0 || $word eq "params:"} { break }
                    lappend ports $word
                }
                dict set netlist subckts $current [dict create ports $ports cards {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends with no open subckt in $path"
                }
                set current ""
            }
            .global {
                dict lappend netlist globals {*}[lrange $words 1 end]
            }
            default {
                if {[string index $keyword 0] eq "."} { continue }
                if {$current eq ""} {
                    dict lappend netlist top $words
                } else {
                    set body [dict get $netlist subckts $current cards]
                    lappend body $words
                    dict set netlist subckts $current cards $body
                }
            }
        }
    }
    if {$current ne ""} {
        error "subckt $current is never closed in $path"
    }
    return $netlist
}

# Nodes and master of an instance card: nodes run up to the master, which
# is the last word before the first parameter.
proc stress::split_instance {words} {
    set end [llength $words]
    for {set index 1} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[string first "=" $word] >= 0 || $word eq "params:"} {
            set end $index
            break
        }
    }
    set master [lindex $words [expr {$end - 1}]]
    set nodes [lrange $words 1 [expr {$end - 2}]]
    return [list $nodes $master]
}

# Flatten to a list of MOS devices, each {path master d g s b}, with nets
# named as ngspice names them (x1.x2.net).
proc stress::devices {netlist} {
    set found {}
    stress::walk $netlist [dict get $netlist top] "" {} found 0
    return $found
}

proc stress::walk {netlist cards prefix map found_name depth} {
    upvar $found_name found
    if {$depth > 50} {
        error "subckt nesting deeper than 50 levels at $prefix"
    }
    set globals [dict get $netlist globals]
    foreach words $cards {
        set name [lindex $words 0]
        set kind [string index $name 0]
        if {$kind ni {x m}} { continue }

        lassign [stress::split_instance $words] nodes master
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node in $globals} {
                lappend nets $node
            } else {
                lappend nets "$prefix$node"
            }
        }

        if {[llength [stress::mos_class $master]] > 0} {
            if {[llength $nets] != 4} {
                error "device $prefix$name has [llength $nets] terminals, not 4"
            }
            lappend found [list "$prefix$name" $master {*}$nets]
            continue
        }
        if {$kind eq "m"} { continue }
        if {![dict exists $netlist subckts $master]} {
            # a kit primitive of another kind (resistor, capacitor, 1.8 V device)
            if {[string match "sky130_fd_pr__*" $master]} { continue }
            error "instance $prefix$name uses subckt $master, which no netlist defines"
        }
        set ports [dict get $netlist subckts $master ports]
        if {[llength $ports] != [llength $nets]} {
            error "instance $prefix$name has [llength $nets] nodes, $master has [llength $ports] ports"
        }
        set inner {}
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        stress::walk $netlist [dict get $netlist subckts $master cards] \
            "$prefix$name." $inner found [expr {$depth + 1}]
    }
}

# ---------------------------------------------------------------------------
# Raw file reading
# ---------------------------------------------------------------------------

# Header of the first transient plot: names, points, format and data offset.
proc stress::read_header {channel path} {
    set header [dict create]
    set names {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "$path ends inside a header"
        }
        if {[regexp {^Plotname:\s*(.*)$} $line -> plot]} {
            dict set header plot [string trim $plot]
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            dict set header flags [string trim $flags]
        } elseif {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            dict set header variables $count
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> count]} {
            dict set header points $count
        } elseif {$line eq "Variables:"} {
            if {![dict exists $header variables]} {
                error "$path lists variables before their number"
            }
            for {set index 0} {$index < [dict get $header variables]} {incr index} {
                if {[gets $channel line] < 0} {
                    error "$path ends inside its variable list"
                }
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
                    error "$path has a garbled variable line: $line"
                }
                lappend names [string tolower [lindex $fields 1]]
            }
            dict set header names $names
        } elseif {$line eq "Binary:" || $line eq "Values:"} {
            dict set header format [string trimright $line ":"]
            break
        } elseif {![regexp {^(Title|Date|Command|Option|Offset):} $line]} {
            error "$path has an unknown header line: $line"
        }
    }
    foreach key {plot flags variables points names} {
        if {![dict exists $header $key]} {
            error "$path has no $key in its header"
        }
    }
    if {[string first "complex" [dict get $header flags]] >= 0} {
        error "$path holds complex data, not a transient"
    }
    if {[dict get $header points] == 0} {
        error "$path holds no points"
    }
    return $header
}

# Feed every point of the first transient plot to a script, a chunk at a
# time, as a flat list of values with the variable count as stride.
proc stress::each_chunk {path header_name values_name body} {
    variable chunk_points
    upvar $header_name header $values_name values
    if {![file readable $path]} {
        error "cannot read raw file $path"
    }
    set channel [open $path rb]
    try {
        set header [stress::read_header $channel $path]
        while {![string match "Transient*" [dict get $header plot]]} {
            stress::skip_data $channel $path $header
            set header [stress::read_header $channel $path]
        }
        set stride [dict get $header variables]
        set remaining [dict get $header points]
        if {[dict get $header format] eq "Binary"} {
            while {$remaining > 0} {
                set count [expr {min($remaining, $chunk_points)}]
                set bytes [read $channel [expr {$count * $stride * 8}]]
                if {[string length $bytes] != $count * $stride * 8} {
                    error "$path is truncated: [expr {[dict get $header points] - $remaining}] of [dict get $header points] points complete"
                }
                binary scan $bytes "q*" values
                uplevel 1 $body
                incr remaining -$count
            }
        } else {
            set values {}
            set point 0
            while {$point < [dict get $header points]} {
                set row {}
                for {set index 0} {$index < $stride} {incr index} {
                    if {[gets $channel line] < 0} {
                        error "$path is truncated: $point of [dict get $header points] points complete"
                    }
                    set fields [regexp -all -inline {\S+} $line]
                    if {$fields eq ""} { incr index -1; continue }
                    set value [lindex $fields end]
                    if {![string is double -strict $value]} {
                        error "$path has a garbled value line: $line"
                    }
                    lappend row $value
                }
                lappend values {*}$row
                incr point
                if {$point % $chunk_points == 0} {
                    uplevel 1 $body
                    set values {}
                }
            }
            if {[llength $values] > 0} { uplevel 1 $body }
        }
    } finally {
        close $channel
    }
}

proc stress::skip_data {channel path header} {
    set stride [dict get $header variables]
    set points [dict get $header points]
    if {[dict get $header format] eq "Binary"} {
        set bytes [expr {$points * $stride * 8}]
        if {[string length [read $channel $bytes]] != $bytes} {
            error "$path is truncated in plot [dict get $header plot]"
        }
    } else {
        for {set line_index 0} {$line_index < $points * $stride} {incr line_index} {
            if {[gets $channel line] < 0} {
                error "$path is truncated in plot [dict get $header plot]"
            }
            if {[string trim $line] eq ""} { incr line_index -1 }
        }
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# stress     largest difference between any two terminals of a 5 V device
# forward    largest forward bias of a MOS junction: source or drain to
#            bulk, and an n-well (PMOS bulk) to the substrate at LOW
# excursion  largest distance of a 1.8 V device terminal beyond HIGH or LOW

# Column of a net in the raw file, or -1 for ground.
proc stress::column {names net} {
    if {$net in {0 gnd}} { return -1 }
    foreach candidate [list "v($net)" $net] {
        set index [lsearch -exact $names $candidate]
        if {$index >= 0} { return $index }
    }
    error "net $net is not in the raw file"
}

# Devices of one figure, each {path polarity d g s b}.
proc stress::select {devices kind ip nets} {
    set chosen {}
    foreach device $devices {
        lassign [stress::mos_class [lindex $device 1]] polarity rating
        switch -- $kind {
            stress    { if {$rating ne "5v0"} { continue } }
            excursion { if {$rating ne "1v8"} { continue } }
            forward   {}
            default   { error "unknown figure kind $kind" }
        }
        set path [lindex $device 0]
        set inside 0
        foreach pattern $ip {
            if {[string match $pattern $path]} { set inside 1; break }
        }
        if {!$inside} { continue }
        set on [expr {$nets eq "*"}]
        foreach net [lrange $device 2 5] {
            if {[string match $nets $net]} { set on 1 }
        }
        if {$on} {
            lappend chosen [list $path $polarity {*}[lrange $device 2 5]]
        }
    }
    return $chosen
}

# The ordered pairs of columns whose difference makes up one device's
# value, each {high low label}, with -1 for ground. A device's value is the
# largest of its pairs' differences, and the largest over time of a largest
# is the largest of the pairs' largest over time, so each pair is scanned
# once for all the devices that share it.
proc stress::device_pairs {kind polarity columns rail_columns} {
    variable terminal_names
    lassign $columns vd vg vs vb
    lassign $rail_columns high low
    set pairs {}
    switch -- $kind {
        stress {
            foreach first $columns first_name $terminal_names {
                foreach second $columns second_name $terminal_names {
                    if {$first_name ne $second_name} {
                        lappend pairs [list $first $second [list $first_name $second_name]]
                    }
                }
            }
        }
        forward {
            if {$polarity eq "n"} {
                lappend pairs [list $vb $vs {b s}] [list $vb $vd {b d}]
            } else {
                lappend pairs [list $vs $vb {s b}] [list $vd $vb {d b}] [list $low $vb {substrate b}]
            }
        }
        excursion {
            foreach column $columns name $terminal_names {
                lappend pairs [list $column $high [list $name above]] [list $low $column [list $name below]]
            }
        }
    }
    return $pairs
}

# A scan procedure compiled for one raw file's columns and every figure's
# pairs. It walks a chunk with one foreach over all columns, so that each
# pair costs one compiled subtraction a point; the interpreted loop over
# devices that it replaced took more than two minutes for a rail run. The
# state is a flat list: for each figure its point count and first time, then
# the largest difference and its time for each of its pairs.
proc stress::compile_scan {stride plans} {
    set names {}
    for {set index 0} {$index < $stride} {incr index} {
        lappend names "c$index"
    }
    set state {}
    set body {}
    set slot 0
    foreach plan $plans {
        set count "s$slot"
        set first "s[expr {$slot + 1}]"
        lappend state $count $first
        incr slot 2
        set checks {}
        foreach key [dict keys [dict get $plan pairs]] {
            lassign $key high low
            set best "s$slot"
            set when "s[expr {$slot + 1}]"
            lappend state $best $when
            incr slot 2
            if {$high == $low} {
                lappend checks "if {\$$count == 1} { set $best 0.0; set $when \$c0 }"
                continue
            }
            set terms [lmap column $key { expr {$column < 0 ? "0.0" : "\$c$column"} }]
            lappend checks "if {[lindex $terms 0] - [lindex $terms 1] > \$$best} {" \
                "set $best \[expr {[lindex $terms 0] - [lindex $terms 1]}\]; set $when \$c0 }"
        }
        lappend body "if {\$c0 >= [dict get $plan from] && \$c0 <= [dict get $plan to]} {" \
            "if {\[incr $count\] == 1} { set $first \$c0 }" {*}$checks "}"
    }
    set text "lassign \$state [join $state { }]\n"
    append text "foreach {[join $names { }]} \$values {\n[join $body \n]\n}\n"
    append text "return \[list [join [lmap name $state { string cat \$ $name }] { }]\]"
    proc ::stress::scan_chunk {values state} $text
    return $state
}

# Every figure over one raw file. figures is a list of {name kind from to
# nets}, ip the instance paths read and rails {high low} (needed by forward
# and excursion). Returns name -> list of {value device time label}, worst
# first, one for each device.
proc stress::figures {netlist raw figures {ip {*}} {rails {}}} {
    set devices [stress::devices $netlist]
    set plans {}
    foreach figure $figures {
        lassign $figure name kind from to nets
        if {$nets eq ""} { set nets "*" }
        set chosen [stress::select $devices $kind $ip $nets]
        if {[llength $chosen] == 0} {
            if {$kind eq "stress" && $ip eq "*" && $nets eq "*"} {
                error "the netlist holds no 5 V device"
            }
            error "figure $name selects no device"
        }
        if {$kind ne "stress" && [llength $rails] != 2} {
            error "figure $name needs the rails"
        }
        set from [expr {$from eq "-" ? "-Inf" : $from}]
        set to [expr {$to eq "-" ? "Inf" : $to}]
        if {![string is double -strict $from] || ![string is double -strict $to] || $from > $to} {
            error "figure $name has no valid window: [lindex $figure 2] to [lindex $figure 3]"
        }
        lappend plans [dict create name $name kind $kind from $from to $to devices $chosen]
    }

    set first_chunk 1
    stress::each_chunk $raw header values {
        if {$first_chunk} {
            set stride [dict get $header variables]
            set names [dict get $header names]
            if {[lindex $names 0] ne "time"} {
                error "$raw does not start with time"
            }
            set rail_columns [lmap net $rails { stress::column $names $net }]
            if {[llength $rail_columns] == 0} { set rail_columns {-1 -1} }
            set index 0
            foreach plan $plans {
                set pairs [dict create]
                set references {}
                foreach device [dict get $plan devices] {
                    set columns [lmap net [lrange $device 2 5] { stress::column $names $net }]
                    set mine {}
                    foreach pair [stress::device_pairs [dict get $plan kind] [lindex $device 1] \
                            $columns $rail_columns] {
                        set key [lrange $pair 0 1]
                        dict set pairs $key 1
                        lappend mine [list $key [lindex $pair 2]]
                    }
                    lappend references $mine
                }
                dict set plan pairs $pairs
                dict set plan references $references
                lset plans $index $plan
                incr index
            }
            stress::compile_scan $stride $plans
            set state {}
            foreach plan $plans {
                lappend state 0 0.0 {*}[lrepeat [dict size [dict get $plan pairs]] -Inf 0.0]
            }
            set first_chunk 0
        }
        set state [stress::scan_chunk $values $state]
    }

    # each device's worst pair
    set index 0
    set number 0
    foreach plan $plans {
        dict set plan points [lindex $state $index]
        set found [dict create]
        foreach key [dict keys [dict get $plan pairs]] {value time} \
                [lrange $state [expr {$index + 2}] [expr {$index + 1 + 2 * [dict size [dict get $plan pairs]]}]] {
            dict set found $key [list $value $time]
        }
        set worst {}
        foreach mine [dict get $plan references] {
            set record [list -Inf 0.0 {}]
            foreach reference $mine {
                lassign $reference key label
                lassign [dict get $found $key] value time
                if {$value > [lindex $record 0]} {
                    set record [list $value $time $label]
                }
            }
            lappend worst $record
        }
        dict set plan worst $worst
        lset plans $number $plan
        incr number
        incr index [expr {2 + 2 * [dict size [dict get $plan pairs]]}]
    }

    set results {}
    foreach plan $plans {
        if {[dict get $plan points] == 0} {
            error "figure [dict get $plan name]: no point of $raw lies in its window"
        }
        set rows {}
        foreach device [dict get $plan devices] record [dict get $plan worst] {
            lassign $record value time label
            lappend rows [list $value [lindex $device 0] $time $label]
        }
        dict set results [dict get $plan name] [lsort -real -decreasing -index 0 $rows]
    }
    return $results
}

# Worst stress of every 5 V device over the whole run, worst first.
proc stress::measure {netlist raw} {
    return [dict get [stress::figures $netlist $raw {{stress_v stress - -}}] stress_v]
}

# Every net on a terminal of the devices read, for the deck's save list.
proc stress::nets {netlist {ip {*}}} {
    set nets {}
    foreach device [stress::select [stress::devices $netlist] forward $ip *] {
        foreach net [lrange $device 2 5] {
            if {$net ni {0 gnd} && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc stress::main {arguments} {
    set netlists {}
    set root [file dirname [file dirname [file normalize [info script]]]]
    set saves 0
    set ip {}
    set rails {}
    set figures {}
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -netlist { set arguments [lassign $arguments file]; lappend netlists $file }
            -root    { set arguments [lassign $arguments root] }
            -saves   { set saves 1 }
            -ip      { set arguments [lassign $arguments pattern]; lappend ip [string tolower $pattern] }
            -rails   { set arguments [lassign $arguments high low]; set rails [string tolower [list $high $low]] }
            -figure  {
                if {[llength $arguments] < 5} {
                    error "-figure takes NAME KIND FROM TO NETS"
                }
                set arguments [lassign $arguments name kind from to nets]
                lappend figures [list $name $kind $from $to [string tolower $nets]]
            }
            default  { lappend rest $word }
        }
    }
    if {(!$saves && [llength $rest] != 2) || ($saves && [llength $rest] != 1)} {
        error "usage: stress.tcl ?-saves? ?-netlist FILE ...? ?-root DIR? ?-rails HIGH LOW? ?-ip GLOB ...? ?-figure NAME KIND FROM TO NETS ...? DECK ?RAW?"
    }
    if {[llength $ip] == 0} { set ip {*} }
    if {[llength $figures] == 0} { set figures {{stress_v stress - - *}} }

    set netlist ""
    foreach file $netlists {
        set netlist [stress::read_netlist $file $root $netlist]
    }
    set netlist [stress::read_netlist [lindex $rest 0] $root $netlist]

    if {$saves} {
        foreach net [stress::nets $netlist $ip] {
            puts ".save v($net)"
        }
        return
    }

    set results [stress::figures $netlist [lindex $rest 1] $figures $ip $rails]
    foreach figure $figures {
        set name [lindex $figure 0]
        set rows [dict get $results $name]
        lassign [lindex $rows 0] best device best_time label
        puts [format "%s = %.4f" $name $best]
        switch -- [lindex $figure 1] {
            stress    { set where "across [join $label -]" }
            forward   { set where "junction [join $label -]" }
            excursion { set where "[lindex $label 0] [lindex $label 1] its rail" }
        }
        puts [format "%s set by %s %s at %.4f us, %d devices read" \
            $name $device $where [expr {$best_time * 1e6}] [llength $rows]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $::argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
