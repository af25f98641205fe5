# ---------------------------------------------------------------------------
# nb_seq.mk: sequencer synthesis, SPICE subcircuit and co-simulation images
# ---------------------------------------------------------------------------
YOSYS       ?= yosys
TCLSH       ?= tclsh
IVERILOG    ?= iverilog
SEQ_RTL     := rtl/nb_seq.sv rtl/nb_clock_gate_sky130.sv
SEQ_TOOLS   := tools/synth_seq.tcl tools/gate_spice.tcl
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_IMAGES  := $(BUILD)/seq/nb_seq_gates.vvp $(BUILD)/seq/nb_seq_rtl.vvp

.PHONY: seq

seq: $(BUILD)/seq/nb_seq.spice $(SEQ_IMAGES)

$(BUILD)/seq/nb_seq.v: $(SEQ_RTL) tools/synth_seq.tcl
	@mkdir -p $(@D)
	BUILD=$(BUILD) TMPDIR=/tmp $(YOSYS) -q -l $(@D)/synth.log -c tools/synth_seq.tcl

$(BUILD)/seq/nb_seq.spice: $(BUILD)/seq/nb_seq.v tools/gate_spice.tcl
	$(TCLSH) tools/gate_spice.tcl $< $@

# ---------------------------------------------------------------------------
# Icarus images for ngspice's d_cosim
# ---------------------------------------------------------------------------
# The whole-rail decks run the gate netlist on the kit's functional models,
# and the logic deck checks its transistors against the RTL.
$(BUILD)/seq/nb_seq_gates.vvp: rtl/nb_seq_cosim.sv $(BUILD)/seq/nb_seq.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -s nb_seq_cosim -o $@ \
	  rtl/nb_seq_cosim.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(BUILD)/seq/nb_seq.v

$(BUILD)/seq/nb_seq_rtl.vvp: rtl/nb_seq_cosim.sv rtl/nb_seq.sv rtl/nb_clock_gate.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s nb_seq_cosim -o $@ rtl/nb_seq_cosim.sv rtl/nb_seq.sv rtl/nb_clock_gate.sv
