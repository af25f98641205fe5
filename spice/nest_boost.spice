* ---------------------------------------------------------------------------
* nest_boost.spice: 6.0 V charge-pump rail, top level
* ---------------------------------------------------------------------------

.subckt nest_boost VDD VSS CLK RST_N EN VREF PDIS VOUT READY

* Sequencer
xseq    VDD VSS CLK RST_N EN pump pclk pre_n pre_o div_en cmp_en READY nb_seq

* Clock driver
xclk    VDD VSS pclk pump cmp_en ph1 ph2 gp1 gp2 nb_clkgen

* Pump core
xpump   VDD VSS ph1 ph2 gp1 gp2 pre_n pre_o PDIS VOUT nb_pump

* Regulation loop
xdiv    VOUT tap div_en VSS nb_divider
xcmp    VDD VSS VREF tap cmp_en pump nb_comparator

* Estimated wire loads
* The phase and gate-phase lines along the pump row are drawn in the core and
* come with its extracted netlist.
cw_pclk   pclk   VSS  10f
cw_pump   pump   VSS  15f
cw_pre_n  pre_n  VSS  20f
cw_pre_o  pre_o  VSS  20f
cw_div_en div_en VSS  10f
cw_cmp_en cmp_en VSS  10f
cw_vout   VOUT   VSS  40f
* The tap is kept short beside the comparator, because the divider's speed-up
* capacitor is sized against the tap's own capacitance.
cw_tap    tap    VSS   3f

.ends nest_boost
