# ---------------------------------------------------------------------------
# all.tcl: runs every tcltest file of the project
# ---------------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set log [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tcltest.[pid].log]
configure -testdir $here -singleproc 1 -tmpdir [file join $here .. build tests] -outfile $log
file mkdir [file join $here .. build tests]
configure {*}$argv
set failed [runAllTests]

set channel [open $log]
set report [read $channel]
close $channel
file delete $log
puts -nonewline $report

# closing count line
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $report -> total passed skipped failures]} {
    puts "tcltest: no summary line in the report"
    exit 1
}
puts "tcltest: $passed passed, $failures failed"
exit [expr {$failed || $failures > 0 || $skipped > 0 || $total == 0}]
