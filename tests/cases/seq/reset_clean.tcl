# ---------------------------------------------------------------------------
# reset_clean.tcl: reset test stand-in with a figure
# ---------------------------------------------------------------------------
puts "reset test in [lindex $argv 0]"
puts "unknown_outputs = 3"
