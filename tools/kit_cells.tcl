#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# kit_cells.tcl: kit cells in netlists without an extracted entry
# ---------------------------------------------------------------------------
#
# tclsh tools/kit_cells.tcl CONFIG NETLIST ...

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Kit cells that the configuration simulates from their extracted layout
proc extracted_cells {config} {
    set cells {}
    set text [read_text $config]
    foreach block [lrange [split [string map [list {[[cell]]} "\x01"] $text] "\x01"] 1 end] {
        set block [lindex [split [string map [list "\n\[" "\x02"] $block] "\x02"] 0]
        if {[regexp {(?n)^name\s*=\s*"([^"]+)"} $block -> name]
            && [regexp {(?n)^parasitics\s*=\s*"c"} $block]} {
            lappend cells $name
        }
    }
    return $cells
}

proc main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: kit_cells.tcl CONFIG NETLIST ..."
    }
    set listed [extracted_cells [lindex $arguments 0]]
    set missing {}
    foreach netlist [lrange $arguments 1 end] {
        foreach cell [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [read_text $netlist]]] {
            if {$cell ni $listed && $cell ni $missing} {
                lappend missing $cell
            }
        }
    }
    if {[llength $missing] > 0} {
        error "no extracted \[\[cell\]\] entry for [join $missing {, }]"
    }
    puts "kit cells: [llength $listed] listed, every one in use is extracted"
}

if {[catch {main $argv} message]} {
    puts stderr "kit_cells: $message"
    exit 1
}
