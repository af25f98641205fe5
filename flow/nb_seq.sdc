# ---------------------------------------------------------------------------
# nb_seq.sdc: sequencer constraints, 10 MHz CLK
# ---------------------------------------------------------------------------
current_design nb_seq

set period     100.0
set async_max  5.0
set output_max 10.0

set async_inputs [get_ports {EN PUMP RST_N}]
set outputs      [get_ports {PRE_N PRE_O DIV_EN CMP_EN READY}]

# Clock
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Drive and load
# The outputs drive the analog blocks' input gates and their wiring, the
# largest being DIV_EN on the divider's 20 um g5v0d10v5 switch.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------
# EN and PUMP change at any time against CLK. Each is taken by the first flop
# of a two-flop synchroniser, and EN also opens the clock gates directly, so
# that the raw EN restarts a stopped clock. Their paths are bounded rather
# than timed against CLK, and carry no hold check. The input delay only
# gives every input a clock. The bound replaces its setup check.
set_input_delay 0 -clock clk $async_inputs
set_max_delay $async_max -ignore_clock_latency -from [get_ports {EN PUMP}]
set_false_path -hold -from [get_ports {EN PUMP}]

# RST_N comes from the chip's power-on reset and is released at any time
# against CLK. In the first cycle after release every flop loads its reset
# value again, apart from the first synchroniser stages, which sample EN and
# PUMP anyway, and the tail counter's low bit. A recovery miss therefore
# lengthens the 32-cycle tail by one cycle at most. The reset tree is
# bounded instead, and its removal check is dropped.
set_max_delay $async_max -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# PCLK is CLK gated twice and drives the clock driver, so it is declared as
# a clock on its port and carries no data check.
create_generated_clock -name pclk -source [get_ports CLK] -combinational [get_ports PCLK]

# The analog blocks take the other outputs without a clock. Each must settle
# within a tenth of the period after CLK rises at the pin, so that every
# step keeps its whole cycle. No minimum is set, because nothing samples
# them.
set_output_delay -max [expr {$period - $output_max}] -clock clk $outputs
