# ---------------------------------------------------------------------------
# reset_silent.tcl: reset test stand-in that prints no figure
# ---------------------------------------------------------------------------
puts "reset test in [lindex $argv 0]"
