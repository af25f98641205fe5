# ---------------------------------------------------------------------------
# nb_flow.mk: sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/nb_seq/base
FLOW_INPUTS  := flow/config.mk flow/nb_seq.sdc flow/corner_report.tcl tools/flow.tcl

.PHONY: flow

flow: $(FLOW_RESULTS)/6_final.v $(BUILD)/seq/nb_seq_flow.spice

# tools/flow.tcl empties build/flow and runs every stage on one thread.
$(FLOW_RESULTS)/6_final.v: $(SEQ_RTL) $(FLOW_INPUTS)
	$(TCLSH) tools/flow.tcl
	@test -s $@

# The logic deck's netlist. The final netlist leaves out the tap and fill
# cells, whose kit subcircuits hold no devices, and the flow places no
# decap cells.
$(BUILD)/seq/nb_seq_flow.spice: $(FLOW_RESULTS)/6_final.v tools/gate_spice.tcl
	@mkdir -p $(@D)
	$(TCLSH) tools/gate_spice.tcl $< $@
