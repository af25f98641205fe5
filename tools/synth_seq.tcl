# ---------------------------------------------------------------------------
# synth_seq.tcl: maps nb_seq onto sky130_fd_sc_hd
# ---------------------------------------------------------------------------
yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set build   [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
set out_dir [file join $root $build seq]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $out_dir

# Cells kept out of the map
# Scan, enable and dual-rail flops and every other latch are excluded, so
# the only storage left is dfrtp, dfstp and the two dlclkp gates.
set dont_use {
    *__dfbbn_* *__dfbbp_* *__dfrbp_* *__dfsbp_* *__dfxbp_* *__dfxtp_*
    *__dfrtn_* *__edfxtp_* *__edfxbp_* *__sdf* *__sedf* *__dl* *__sdl*
    *__probe_* *__lpflow_* *__clkdly* *__dlygate* *__dlymetal*
}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

# ---------------------------------------------------------------------------
# Read
# ---------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang $root/rtl/nb_seq.sv $root/rtl/nb_clock_gate_sky130.sv --top nb_seq
hierarchy -check -top nb_seq

# ---------------------------------------------------------------------------
# Synthesise
# ---------------------------------------------------------------------------
synth -top nb_seq -flatten
select -assert-none t:\$dlatch t:\$_DLATCH_*_ t:\$sr t:\$_SR_*_

dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# Ties and port aliases
# DIV_EN and CMP_EN share one flop, so a buffer is placed on each port to
# keep two ports off one net in the SPICE subcircuit.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
splitnets -format __
opt_clean -purge

# ---------------------------------------------------------------------------
# Check and write
# ---------------------------------------------------------------------------
check -assert
select -assert-none t:\$*
tee -o $out_dir/nb_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nodec -nohex $out_dir/nb_seq.v
