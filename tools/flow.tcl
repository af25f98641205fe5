#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl: stock OpenROAD flow of nb_seq and its figures
# ---------------------------------------------------------------------------
# usage: tclsh tools/flow.tcl          run the flow into build/flow
#        tclsh tools/flow.tcl -report  print the flow's figures

package require json
source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval flow {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable work    [file join $root build flow]
    variable config  [file join $root flow config.mk]
    variable variant sky130hd/nb_seq/base
    variable corners {slow fast}
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# The flow starts from an empty folder every time, because its own make
# rules follow the stage results and not the RTL, SDC or configuration.
# It runs on one thread, and two runs gave the same final netlist.
proc flow::run {} {
    variable work
    variable config
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    file delete -force $work
    file mkdir $work

    # A parallel make above would hand its job slots down, and the stock
    # flow's rules race on its own intermediate files when run in parallel.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    if {[catch {
        exec make -j 1 -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
            NUM_CORES=1 finish >@ stdout 2>@ stderr
    } message]} {
        error "stock flow failed: $message"
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# route_violations adds the detailed router's DRC count to the nets that
# fail the antenna check of the routed design, both from the route stage's
# metrics. The router writes the antenna figures twice, after its repair
# loop and after its last check, and the last pair is the one kept. Each
# slack is the worst of the two corners in flow/corner_report.tcl's report,
# written at the end of the flow on the final design with its extracted
# parasitics.
proc flow::count {metrics name path} {
    if {![dict exists $metrics $name]} {
        error "no $name in $path"
    }
    set value [dict get $metrics $name]
    if {![string is integer -strict $value] || $value < 0} {
        error "$name is not a count in $path: $value"
    }
    return $value
}

proc flow::figures {route_file slack_file} {
    variable corners

    # route metrics
    if {[catch {json::json2dict [deck::read_text $route_file]} route]} {
        error "unreadable $route_file: $route"
    }
    set drc     [flow::count $route detailedroute__route__drc_errors $route_file]
    set antenna [flow::count $route detailedroute__antenna__violating__nets $route_file]
    set pins    [flow::count $route detailedroute__antenna__violating__pins $route_file]

    # slack at each corner
    array set slack {}
    foreach line [split [deck::read_text $slack_file] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(setup|hold)\s+(\S+)\s+(-?[0-9]+\.[0-9]+)$} $line -> check corner value]} {
            error "unparsed line in $slack_file: $line"
        }
        if {$corner ni $corners} {
            error "unknown corner $corner in $slack_file"
        }
        set slack($check,$corner) $value
    }

    set figures {}
    foreach check {setup hold} {
        set worst ""
        foreach corner $corners {
            if {![info exists slack($check,$corner)]} {
                error "no $check slack at the $corner corner in $slack_file"
            }
            lappend figures ${check}_slack_${corner}_ns $slack($check,$corner)
            if {$worst eq "" || $slack($check,$corner) < $worst} {
                set worst $slack($check,$corner)
            }
        }
        set worst_slack($check) $worst
    }
    lappend figures drc_violations $drc antenna_nets $antenna antenna_pins $pins \
        route_violations [expr {$drc + $antenna}] \
        setup_slack_ns $worst_slack(setup) hold_slack_ns $worst_slack(hold)
    return $figures
}

proc flow::report {} {
    variable work
    variable variant
    set figures [flow::figures \
        [file join $work logs $variant 5_2_route.json] \
        [file join $work reports $variant 6_corner_slack.rpt]]
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- $argv {
            ""        { flow::run; flow::report }
            "-report" { flow::report }
            default   { error "usage: flow.tcl \[-report\]" }
        }
    } message]
    if {$status} {
        puts stderr "flow: $message"
        exit 1
    }
}
