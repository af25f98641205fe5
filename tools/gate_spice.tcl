#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# gate_spice.tcl: Yosys gate netlist to a SPICE subcircuit
# ---------------------------------------------------------------------------
# usage: tclsh gate_spice.tcl NETLIST.v OUTPUT.spice [CELLS.spice]

set top     nb_seq
set ports   {VDD VSS CLK RST_N EN PUMP PCLK PRE_N PRE_O DIV_EN CMP_EN READY}
set supply  {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc fail {message} {
    puts stderr "gate_spice: $message"
    exit 1
}

proc net_name {name} {
    regsub -all {[^A-Za-z0-9_]} [string trim $name] _ clean
    return $clean
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: gate_spice.tcl NETLIST.v OUTPUT.spice \[CELLS.spice\]"
}
lassign $argv netlist_file output_file cell_file
if {$cell_file eq ""} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set cell_file $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
}

# ---------------------------------------------------------------------------
# Kit cell pin order
# ---------------------------------------------------------------------------
set handle [open $cell_file]
set text [read $handle]
close $handle
regsub -all {\n\+} $text " " text

set current ""
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
        set current [lindex $words 1]
        set pins($current) {}
        set devices($current) 0
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend pins($current) $word
        }
    } elseif {$keyword eq ".ends"} {
        set current ""
    } elseif {$current ne "" && [regexp {^[XxMm]} $keyword]} {
        incr devices($current)
    }
}

# ---------------------------------------------------------------------------
# Gate netlist
# ---------------------------------------------------------------------------
set handle [open $netlist_file]
set text [read $handle]
close $handle

regsub -all {/\*.*?\*/} $text "" text
regsub -all {//[^\n]*} $text "" text
# Escaped identifiers end at white space, so they are cleaned before the
# statements are split.
while {[regexp -indices {\\(\S+)\s} $text match name]} {
    set clean [net_name [string range $text {*}$name]]
    set text [string replace $text {*}$match "$clean "]
}

set found_module 0
set instances {}
array set alias {}
set spare 0

foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
        set statement [string trim $rest]
        if {$statement eq ""} {
            continue
        }
    }

    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> name port_list]} {
        if {$name ne $top} {
            fail "module $name found, $top expected"
        }
        set found_module 1
        set module_ports [lmap port [split $port_list ,] {string trim $port}]
        foreach port [lrange $ports 2 end] {
            if {$port ni $module_ports} {
                fail "port $port missing from $netlist_file"
            }
        }
        if {[llength $module_ports] != [llength $ports] - 2} {
            fail "unexpected ports: $module_ports"
        }
    } elseif {[regexp {^(input|output|inout|wire) } $statement]} {
        if {[regexp {\[} $statement]} {
            fail "multi-bit net left in the netlist: $statement"
        }
    } elseif {[regexp {^assign (\S+) ?= ?(\S+)$} $statement -> left right]} {
        if {[regexp {'} $right]} {
            fail "constant assign left in the netlist: $statement"
        }
        if {$left in $ports} {
            if {$right in $ports} {
                fail "two ports on one net: $statement"
            }
            set alias($right) $left
        } else {
            set alias($left) $right
        }
    } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell name connections]} {
        if {![info exists pins($cell)]} {
            fail "cell $cell is not in $cell_file"
        }
        set connected [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $connections] {
            dict set connected $pin [string trim $net]
        }
        lappend instances [list $cell $name $connected]
    } else {
        fail "unreadable statement: $statement"
    }
}
if {!$found_module} {
    fail "module $top not found in $netlist_file"
}

proc resolve {net} {
    global alias
    set seen 0
    while {[info exists alias($net)]} {
        set net $alias($net)
        if {[incr seen] > 100} {
            fail "assign loop at $net"
        }
    }
    return $net
}

# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------
set lines {}
set cell_count 0
set transistor_count 0
array set used {}

foreach instance $instances {
    lassign $instance cell name connected
    set nodes {}
    foreach pin $pins($cell) {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $connected $pin] && [dict get $connected $pin] ne ""} {
            lappend nodes [net_name [resolve [dict get $connected $pin]]]
        } elseif {[regexp {^(Q|Q_N|X|Y|HI|LO|GCLK)$} $pin]} {
            lappend nodes "open_[incr spare]"
        } else {
            fail "input $pin of $name ($cell) is not connected"
        }
    }
    set instance_name X[net_name $name]
    if {[info exists used($instance_name)]} {
        fail "instance name $instance_name used twice"
    }
    set used($instance_name) 1
    lappend lines "$instance_name [join $nodes] $cell"
    incr cell_count
    incr transistor_count $devices($cell)
}

set handle [open $output_file w]
puts $handle "* $top: generated by tools/gate_spice.tcl from [file tail $netlist_file], do not edit"
puts $handle "* $cell_count cells, $transistor_count transistors, sky130_fd_sc_hd cells supplied by the caller"
puts $handle ""
puts $handle ".subckt $top [join $ports]"
foreach line $lines {
    puts $handle $line
}
puts $handle ".ends $top"
close $handle

puts "gate_spice: $top $cell_count cells $transistor_count transistors"
