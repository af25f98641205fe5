# ---------------------------------------------------------------------------
# config.mk: stock-flow configuration of nb_seq on sky130hd
# ---------------------------------------------------------------------------
NB_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
NB_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = nb_seq
export DESIGN_NICKNAME    = nb_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(NB_ROOT)/rtl/nb_seq.sv $(NB_ROOT)/rtl/nb_clock_gate_sky130.sv
export SDC_FILE           = $(NB_ROOT)/flow/nb_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# Both libraries are at -40 C, where the cells are slowest at 1.60 V and
# fastest at 1.95 V for short paths (temperature inversion).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(NB_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(NB_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.5

# Port buffers
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2

# Clock tree
# Every buffer of the tree switches at 10 MHz whenever the sequencer runs,
# against a few microamperes for the whole logic, and 16 flops in 50 um need
# little drive. The tree is built from small buffers without dummy loads,
# and without the latency balancing across clock gates, which otherwise
# pads PCLK's branch with eight clkbuf_8 to match the flops' latency,
# although PCLK has no sink in this block.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -buf_list sky130_fd_sc_hd__clkbuf_2 \
                            -dont_use_dummy_load -no_insertion_delay

# Own reports
export POST_FINAL_REPORT_TCL = $(NB_ROOT)/flow/corner_report.tcl
