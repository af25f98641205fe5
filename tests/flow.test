# ---------------------------------------------------------------------------
# flow.test: figures read from the flow's reports
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools flow.tcl]

set scratch [makeDirectory flow_scratch]

# Route metrics with the antenna figures written twice, as the router does
proc route_file {name {drc 2} {first_nets 3} {last_nets 1}} {
    set text [join [list \
        "\{" \
        "\t\"detailedroute__route__drc_errors__iter:0\": 7," \
        "\t\"detailedroute__route__drc_errors\": $drc," \
        "\t\"detailedroute__antenna__violating__nets\": $first_nets," \
        "\t\"detailedroute__antenna__violating__pins\": 4," \
        "\t\"detailedroute__antenna__violating__nets\": $last_nets," \
        "\t\"detailedroute__antenna__violating__pins\": 2" \
        "\}"] \n]
    return [makeFile $text $name $::scratch]
}

proc slack_file {name lines} {
    return [makeFile "# check corner worst_slack_ns\n[join $lines \n]" $name $::scratch]
}

set slow_worse {
    "setup slow  3.0328" "hold  slow  0.1716"
    "setup fast  4.5639" "hold  fast  0.6904"
}
set fast_worse {
    "setup slow  4.5639" "hold  slow  0.6904"
    "setup fast  -0.2500" "hold  fast  -0.0120"
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
test figures-1 {DRC and the last antenna count add up, worst slack at the slow corner} -body {
    set figures [flow::figures [route_file route.json] [slack_file slack.rpt $slow_worse]]
    list [dict get $figures route_violations] [dict get $figures antenna_pins] \
        [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {3 2 3.0328 0.1716}

test figures-2 {the worst slack is taken at the fast corner too, negative kept} -body {
    set figures [flow::figures [route_file route.json] [slack_file slack.rpt $fast_worse]]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
        [dict get $figures setup_slack_slow_ns] [dict get $figures hold_slack_fast_ns]
} -result {-0.2500 -0.0120 4.5639 -0.0120}

test figures-3 {a clean route counts zero} -body {
    set figures [flow::figures [route_file route.json 0 5 0] [slack_file slack.rpt $slow_worse]]
    dict get $figures route_violations
} -result 0

test figures-4 {antenna nets without DRC errors still count} -body {
    set figures [flow::figures [route_file route.json 0 0 4] [slack_file slack.rpt $slow_worse]]
    dict get $figures route_violations
} -result 4

# ---------------------------------------------------------------------------
# Missing and garbled reports
# ---------------------------------------------------------------------------
test missing-1 {a missing route metrics file fails} -body {
    flow::figures [file join $scratch absent.json] [slack_file slack.rpt $slow_worse]
} -returnCodes error -match glob -result {*cannot read*absent.json*}

test missing-2 {a missing slack report fails} -body {
    flow::figures [route_file route.json] [file join $scratch absent.rpt]
} -returnCodes error -match glob -result {*cannot read*absent.rpt*}

test missing-3 {route metrics without a DRC count fail} -body {
    flow::figures [makeFile "\{\"detailedroute__antenna__violating__nets\": 0\}" partial.json $scratch] \
        [slack_file slack.rpt $slow_worse]
} -returnCodes error -match glob -result {no detailedroute__route__drc_errors in *}

test missing-4 {a corner left out fails} -body {
    flow::figures [route_file route.json] [slack_file slack.rpt [lrange $slow_worse 0 1]]
} -returnCodes error -match glob -result {no setup slack at the fast corner in *}

test garbled-1 {an unparsed slack line fails} -body {
    flow::figures [route_file route.json] [slack_file slack.rpt [linsert $slow_worse 2 "setup fast  INF"]]
} -returnCodes error -match glob -result {unparsed line in *: setup fast  INF}

test garbled-2 {a truncated metrics file fails} -body {
    flow::figures [makeFile "\{\"detailedroute__route__drc_errors\": 0," cut.json $scratch] \
        [slack_file slack.rpt $slow_worse]
} -returnCodes error -match glob -result {unreadable *cut.json*}

test garbled-3 {a count that is not a whole number fails} -body {
    flow::figures [route_file route.json 1.5] [slack_file slack.rpt $slow_worse]
} -returnCodes error -match glob -result {detailedroute__route__drc_errors is not a count in *}

test garbled-4 {a corner that the flow does not time fails} -body {
    flow::figures [route_file route.json] [slack_file slack.rpt [concat $slow_worse {"hold  typ  0.5000"}]]
} -returnCodes error -match glob -result {unknown corner typ in *}

cleanupTests
