# ---------------------------------------------------------------------------
# nb_seq.mk: sequencer synthesis to a SPICE subcircuit
# ---------------------------------------------------------------------------
YOSYS     ?= yosys
TCLSH     ?= tclsh
SEQ_RTL   := rtl/nb_seq.sv rtl/nb_clock_gate_sky130.sv
SEQ_TOOLS := tools/synth_seq.tcl tools/gate_spice.tcl

.PHONY: seq

seq: $(BUILD)/seq/nb_seq.spice

$(BUILD)/seq/nb_seq.v: $(SEQ_RTL) tools/synth_seq.tcl
	@mkdir -p $(@D)
	BUILD=$(BUILD) TMPDIR=/tmp $(YOSYS) -q -l $(@D)/synth.log -c tools/synth_seq.tcl

$(BUILD)/seq/nb_seq.spice: $(BUILD)/seq/nb_seq.v tools/gate_spice.tcl
	$(TCLSH) tools/gate_spice.tcl $< $@
