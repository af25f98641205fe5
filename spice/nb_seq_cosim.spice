* ---------------------------------------------------------------------------
* nb_seq_cosim.spice: sequencer gate netlist co-simulated in Icarus
* ---------------------------------------------------------------------------
* The whole-rail decks run the sequencer's Yosys netlist on the kit's
* functional cell models through d_cosim, because a transistor sequencer in a
* long deck loses its state numerically (design note 6.8). The bridges
* switch at VDD/2 and drive the corner's VDD. The sequencer's transistors,
* and the current they draw, are measured in benches/logic.spice.

.subckt nb_seq VDD VSS CLK RST_N EN PUMP PCLK PRE_N PRE_O DIV_EN CMP_EN READY

* Input pins of the flow's final netlist, from the typical Liberty: the
* clock gate on CLK and a port buffer (buf_2) on each other input
cin_clk    CLK    VSS  4.2f
cin_rst_n  RST_N  VSS  1.7f
cin_en     EN     VSS  1.7f
cin_pump   PUMP   VSS  1.7f

ain   [CLK RST_N EN PUMP] [clk_d rst_n_d en_d pump_d] nb_seq_in
aseq  [clk_d rst_n_d en_d pump_d] [pclk_d pre_n_d pre_o_d div_en_d cmp_en_d ready_d] nb_seq_logic
apclk   [pclk_d]   [PCLK]   nb_seq_pclk
apre_n  [pre_n_d]  [PRE_N]  nb_seq_pre_n
apre_o  [pre_o_d]  [PRE_O]  nb_seq_pre_o
adiv_en [div_en_d] [DIV_EN] nb_seq_div_en
acmp_en [cmp_en_d] [CMP_EN] nb_seq_cmp_en
aready  [ready_d]  [READY]  nb_seq_ready

.model nb_seq_in    adc_bridge in_low={vdd/2} in_high={vdd/2}
.model nb_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/nb_seq_gates.vvp"]

* Output edges, 0 to 100%, from the final netlist's own 10 to 90% edges
* into the rail's loads in the logic deck at tt (benches/logic.spice), over
* 0.8. A port buffer (buf_2) drives each output.
.model nb_seq_pclk   dac_bridge out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.09n
.model nb_seq_pre_n  dac_bridge out_low=0 out_high={vdd} t_rise=0.71n t_fall=0.30n
.model nb_seq_pre_o  dac_bridge out_low=0 out_high={vdd} t_rise=0.71n t_fall=0.31n
.model nb_seq_div_en dac_bridge out_low=0 out_high={vdd} t_rise=0.43n t_fall=0.19n
.model nb_seq_cmp_en dac_bridge out_low=0 out_high={vdd} t_rise=0.19n t_fall=0.11n
.model nb_seq_ready  dac_bridge out_low=0 out_high={vdd} t_rise=0.22n t_fall=0.12n

.ends nb_seq
