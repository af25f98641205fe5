#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# stress.tcl: worst terminal voltage across any 5 V device
# ---------------------------------------------------------------------------
#
# tclsh tools/stress.tcl ?-netlist FILE ...? ?-root DIR? DECK RAW
# tclsh tools/stress.tcl -saves ?-netlist FILE ...? ?-root DIR? DECK

namespace eval stress {
    variable device_pattern {^sky130_fd_pr__[np]fet_g5v0d10v5$}
    variable terminal_names {d g s b}
    variable chunk_points   2048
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

# Flatten to a list of devices, each {path master d g s b}, with nets
# named as ngspice names them (x1.x2.net).
proc stress::devices {netlist} {
    variable device_pattern
    set found {}
    stress::walk $netlist [dict get $netlist top] "" {} found 0
    return $found
}

proc stress::walk {netlist cards prefix map found_name depth} {
    variable device_pattern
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

        if {[regexp $device_pattern $master]} {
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
# Stress
# ---------------------------------------------------------------------------

# Column of a net in the raw file, or -1 for ground.
proc stress::column {names net globals} {
    if {$net in {0 gnd}} { return -1 }
    foreach candidate [list "v($net)" $net] {
        set index [lsearch -exact $names $candidate]
        if {$index >= 0} { return $index }
    }
    error "net $net is not in the raw file"
}

# Record of a new worst point: {spread time {high_terminal low_terminal}}.
proc stress::record {terminal_values time} {
    variable terminal_names
    set high [tcl::mathfunc::max {*}$terminal_values]
    set low [tcl::mathfunc::min {*}$terminal_values]
    return [list [expr {$high - $low}] $time [list \
        [lindex $terminal_names [lsearch -exact -real $terminal_values $high]] \
        [lindex $terminal_names [lsearch -exact -real $terminal_values $low]]]]
}

# Worst stress of every device over one chunk of points. It runs in a proc
# of its own, where Tcl compiles local variables into slots: in the chunk
# loop's frame the same code took about two minutes for a rail run.
proc stress::scan_chunk {values stride columns worst} {
    set count [expr {[llength $values] / $stride}]
    set device_index 0
    foreach indices $columns {
        set record [lindex $worst $device_index]
        set best [lindex $record 0]
        if {[llength $indices] == 4 && -1 ni $indices} {
            # four terminals, none on ground: the spread from expr alone
            lassign $indices d g s b
            for {set base 0} {$base < $count * $stride} {incr base $stride} {
                set vd [lindex $values [expr {$base + $d}]]
                set vg [lindex $values [expr {$base + $g}]]
                set vs [lindex $values [expr {$base + $s}]]
                set vb [lindex $values [expr {$base + $b}]]
                if {max($vd, $vg, $vs, $vb) - min($vd, $vg, $vs, $vb) > $best} {
                    set record [stress::record [list $vd $vg $vs $vb] [lindex $values $base]]
                    set best [lindex $record 0]
                }
            }
        } else {
            for {set base 0} {$base < $count * $stride} {incr base $stride} {
                set terminal_values {}
                foreach index $indices {
                    if {$index < 0} {
                        lappend terminal_values 0.0
                    } else {
                        lappend terminal_values [lindex $values [expr {$base + $index}]]
                    }
                }
                if {[tcl::mathfunc::max {*}$terminal_values] - [tcl::mathfunc::min {*}$terminal_values] > $best} {
                    set record [stress::record $terminal_values [lindex $values $base]]
                    set best [lindex $record 0]
                }
            }
        }
        lset worst $device_index $record
        incr device_index
    }
    return $worst
}

# Worst stress of every device: list of {stress device time pair}, worst first.
proc stress::measure {netlist raw} {
    variable terminal_names
    set devices [stress::devices $netlist]
    if {[llength $devices] == 0} {
        error "the netlist holds no 5 V device"
    }

    set columns {}
    set worst {}
    set path ""
    set header {}
    set values {}
    set first 1
    stress::each_chunk $raw header values {
        if {$first} {
            set names [dict get $header names]
            if {[lindex $names 0] ne "time"} {
                error "$raw does not start with time"
            }
            foreach device $devices {
                set indices {}
                foreach net [lrange $device 2 5] {
                    lappend indices [stress::column $names $net [dict get $netlist globals]]
                }
                lappend columns $indices
                lappend worst [list -1.0 0.0 {}]
            }
            set first 0
        }
        set worst [stress::scan_chunk $values [dict get $header variables] $columns $worst]
    }

    set result {}
    foreach device $devices record $worst {
        lassign $record best best_time best_pair
        lappend result [list $best [lindex $device 0] $best_time $best_pair]
    }
    return [lsort -real -decreasing -index 0 $result]
}

# Every net on a 5 V device terminal, for the deck's save list.
proc stress::nets {netlist} {
    set nets {}
    foreach device [stress::devices $netlist] {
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
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -netlist { set arguments [lassign $arguments file]; lappend netlists $file }
            -root    { set arguments [lassign $arguments root] }
            -saves   { set saves 1 }
            default  { lappend rest $word }
        }
    }
    if {(!$saves && [llength $rest] != 2) || ($saves && [llength $rest] != 1)} {
        error "usage: stress.tcl ?-saves? ?-netlist FILE ...? ?-root DIR? DECK ?RAW?"
    }

    set netlist ""
    foreach file $netlists {
        set netlist [stress::read_netlist $file $root $netlist]
    }
    set netlist [stress::read_netlist [lindex $rest 0] $root $netlist]

    if {$saves} {
        foreach net [stress::nets $netlist] {
            puts ".save v($net)"
        }
        return
    }

    set result [stress::measure $netlist [lindex $rest 1]]
    lassign [lindex $result 0] best device best_time pair
    puts [format "stress_v = %.4f" $best]
    puts [format "stress set by %s across %s-%s at %.4f us, %d devices read" \
        $device {*}$pair [expr {$best_time * 1e6}] [llength $result]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $::argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
