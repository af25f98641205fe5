# nest-boost

Nest-boost is a regulated 6.0 V charge-pump rail for SKY130, run from one
1.8 V supply, for the gate of a high-side NMOS load switch. A four-stage
cross-coupled pump with bulk-potential biasing is driven by a non-overlapping
two-phase clock and regulated by a hysteretic comparator that gates the clock.
The gates of each stage's pump pair are bootstrapped by a supply beyond their
stage window, the PMOS gates from two gate phases of the clock driver and the
NMOS gates from the opposite pump phase, so that both devices of a pair stay
fully on through the slow, cold corner.
On disable, exit precharge ties every pumping node and stage output to its own
stage's input while VOUT is tied to VDD, so the chain collapses together and
no 5 V device is left between a boosted node and a collapsed one. A
SystemVerilog sequencer, synthesised onto sky130_fd_sc_hd, orders the enable
and the exit and raises READY.

## 1 Block diagram

```
 CLK   ─►┌──────────┐  PCLK  ┌───────────┐ PH1,PH2 ┌──────────┐
 EN    ─►│          ├───────►│ nb_clkgen ├────────►│          │
 RST_N ─►│  nb_seq  │        └─────▲─────┘         │ nb_pump  ├─┬─► VOUT
 READY ◄─┤          ├─ PRE_N, PRE_O ┼──────────────►│          │ │
         │          │               │ PUMP          └──────────┘ │
         │          │◄──────────────┤                            │
         │          │         ┌─────┴─────────┐ TAP ┌──────────┐ │
         │          ├────────►│ nb_comparator │◄────┤nb_divider│◄┘
         │          │ CMP_EN  └─────▲─────────┘     └────▲─────┘
         │          ├───────────────┼────────────────────┘ DIV_EN
         └──────────┘              VREF
```

## 2 Results

Every figure below comes from the whole `make test` of commit be54ea1 on a
clean clone, written by `make results` from build/signoff/nest_boost/spec/
values.csv (runs in build/signoff/nest_boost/spec/BENCH/CORNER). The first
table gives the specification's main figure, the largest voltage across any
5 V device from EN falling to the standby window, for the proposed exit and
for the conventional one (PDIS high). It also gives the same figure over
the four stages alone, the standby state that each exit leaves, and the
highest stage output above VDD in standby.

| Corner | Exit (V), proposed | Exit (V), PDIS high | Exit, stages alone (V), proposed | Exit, stages alone (V), PDIS high | Standby (V), proposed | Standby (V), PDIS high | Stage excess in standby (mV), proposed | Stage excess in standby (mV), PDIS high |
|--------|------|------|------|------|------|------|------|------|
| tt | 4.247 | 4.343 | 3.672 | 4.045 | 2.058 | 3.03 | -0.028 | 2275 |
| ss_cold | 4.395 | 4.501 | 3.823 | 4.319 | 1.782 | 3.328 | 0 | 2598 |
| ff_hot | 4.226 | 4.169 | 3.889 | 3.619 | 2.164 | 2.982 | -0.016 | 1754 |

Both exits are set by the output switch across VOUT - VDD, so the proposed
exit shows in the chain that it leaves. In standby its stage devices see 1.8
to 2.2 V with every stage output at VDD, where the conventional exit leaves
the outputs 1.8 to 2.6 V above VDD and its devices at 3.0 to 3.3 V. Through
the exit itself the stages see 0.37 and 0.50 V less than with PDIS high at
tt and ss_cold, but 0.27 V more at ff_hot, where the figure is set by the
stage-4 ladder NMOS that pulls the switch gates down (MNE, 3.89 V from
drain to source), a device that only the proposed exit drives.

The second table gives every row of the sign-off at the three corners, the
worst value at each, with the mismatch samples at tt folded into the tt
column. The rail, re-enable, reset, stage and pump benches hold the drawn
pump core, extracted with capacitance; the clock driver, divider,
comparator and the stage bench's lone stage are simulated from their
schematics. The whole-rail decks co-simulate the sequencer's gate netlist in
Icarus and integrate with the Gear rule (design notes 6.8 and 6.9). The
sequencer's own transistors, kit cells extracted with capacitance, run in
the logic deck at the same corner and sample, and the rail bench adds their
current, so supply_current, standby_current and efficiency read the whole
IP. The rows of the model, the sequencer's own benches and its flow are not
built yet and have no value.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|-----|-------|-------|------|------|------|
| regulation_typical | rail | 5.76 to 6.24 V | 6.007 | - | - |
| vout_mean | rail | 5.76 to 6.24 V | 6.007 | 5.999 | 5.996 |
| ripple | rail | <= 200 mV | 65.77 | 51.44 | 61.45 |
| t_settle | rail | <= 15 us | 5.014 | 7.864 | 3.56 |
| stress | rail | <= 5.5 V | 4.247 | 4.404 | 4.226 |
| t_discharge | rail | <= 3 us | 0.6776 | 0.7351 | 0.6533 |
| supply_current | rail | <= 250 uA | 92.37 | - | - |
| standby_current | rail | <= 2 uA | - | - | 0.4969 |
| vout_mean_mismatch | rail | 5.76 to 6.24 V | 5.967 | - | - |
| ripple_mismatch | rail | <= 200 mV | 66.8 | - | - |
| stress_mismatch | rail | <= 5.5 V | 4.245 | - | - |
| efficiency (stretch) | rail | >= 25 % | 36.13 | - | - |
| vout_mean_30ua (stretch) | rail | 5.76 to 6.24 V | 5.985 | - | - |
| stress_conventional (stretch) | rail | printed | 4.343 | 4.501 | 4.169 |
| standby_stage_excess | rail | <= 200 mV | -0.028 | 0 | -0.016 |
| pump_bursts | rail | >= 5 | 67 | 86 | 80 |
| stress_exit | rail | <= 5.5 V | 4.247 | 4.395 | 4.226 |
| stress_exit_chain | rail | <= 5.5 V | 3.672 | 3.823 | 3.889 |
| stress_standby | rail | <= 5.5 V | 2.058 | 1.782 | 2.164 |
| stress_exit_rule (stretch) | rail | <= 4.5 V | 4.247 | 4.395 | 4.226 |
| stress_exit_chain_rule (stretch) | rail | <= 4.5 V | 3.672 | 3.823 | 3.889 |
| stress_standby_rule (stretch) | rail | <= 4.5 V | 2.058 | 1.782 | 2.164 |
| stress_exit_conventional (stretch) | rail | printed | 4.343 | 4.501 | 4.169 |
| stress_exit_chain_conventional (stretch) | rail | printed | 4.045 | 4.319 | 3.619 |
| stress_standby_conventional (stretch) | rail | printed | 3.03 | 3.328 | 2.982 |
| standby_stage_excess_conventional (stretch) | rail | printed | 2275 | 2598 | 1754 |
| rail_forward_bias | rail | <= 0.3 V | 1.163 | 1.155 | 1.181 |
| rail_excursion | rail | <= 0.3 V | 0.2043 | 0.2328 | 0.2453 |
| pump_standby_rail | rail | <= 0.162 V | 1.708e-9 | 1.082e-9 | 1.001e-6 |
| precharge_commands | rail | <= 0 | 0 | 0 | 0 |
| logic_errors | rail | <= 0 | 0 | 0 | 0 |
| logic_current | rail | <= 5 uA | 1.192 | - | - |
| logic_standby | rail | <= 0.7 uA | - | - | 0.1843 |
| pump_startup | pump | <= 10.5 us | 4.712 | 7.442 | 3.316 |
| pump_packet | pump | <= 56 mV | 34.01 | 20.87 | 49.66 |
| pump_current_top | pump | >= 12 uA | 33.67 | 19.81 | 50.19 |
| output_switch_resistance | pump | <= 9 kOhm | 1.083 | 1.283 | 0.9808 |
| pump_exit_nodes | pump | <= 100 mV | 0.001148 | 0.001158 | 0.001186 |
| pump_exit_nodes_b | pump | <= 100 mV | 0.001161 | 0.001175 | 0.001209 |
| pump_exit_outputs | pump | <= 100 mV | 2.676 | 3.413 | 2.355 |
| pump_exit_vout | pump | <= 200 mV | 10.44 | 13.32 | 9.19 |
| stage_reverse_charge | stage | <= 5 % | 0.005398 | 0.00766 | 0.002119 |
| stage_exit_a | stage | <= 100 mV | 0.00115 | 0.0008583 | 0.001197 |
| stage_exit_b | stage | <= 100 mV | 0.001167 | 0.0008814 | 0.001226 |
| stage_exit_out | stage | <= 100 mV | 2.676 | 3.405 | 2.356 |
| pump_forward_bias | pump | <= 0.3 V | 1.232 | 1.201 | 1.258 |
| pump_excursion | pump | <= 0.3 V | 0.242 | 0.2255 | 0.2675 |
| stage_forward_bias | stage | <= 0.3 V | 1.165 | 1.158 | 1.177 |
| stage_excursion | stage | <= 0.3 V | 0.24 | 0.2282 | 0.2643 |
| reenable_stress | reenable | <= 5.5 V | 4.244 | 4.419 | 4.068 |
| reenable_settle_first | reenable | <= 15 us | 5.06 | 7.864 | 3.609 |
| reenable_settle_restart | reenable | <= 15 us | 5.047 | 7.749 | 3.547 |
| reset_stress | reset | <= 5.5 V | 4.345 | 4.487 | 4.301 |
| reset_divider_open | reset | <= 0.5 V | -0.000575 | -0.000623 | -0.000609 |
| reenable_forward_bias | reenable | <= 0.3 V | 1.165 | 1.155 | 1.186 |
| reenable_excursion | reenable | <= 0.3 V | 0.2038 | 0.2359 | 0.2463 |
| reset_forward_bias | reset | <= 0.3 V | 1.166 | 1.155 | 1.186 |
| reset_excursion | reset | <= 0.3 V | 0.2035 | 0.2346 | 0.2463 |
| reset_pump_standby_rail | reset | <= 0.162 V | 1.715e-9 | 1.087e-9 | 9.886e-7 |
| comparator_hysteresis | comparator | 2.5 to 7.5 mV | 4.807 | 3.668 | 5.847 |
| comparator_step_delay | comparator | <= 40 ns | 19.14 | 19.7 | 19.39 |
| comparator_ramp_delay | comparator | <= 100 ns | 30.73 | 32.06 | 28.57 |
| comparator_saturation | comparator | >= 0 mV | 430.7 | 177.6 | 673.3 |
| comparator_current | comparator | <= 12 uA | 11.9 | - | - |
| comparator_standby | comparator | <= 50 nA | 0.7474 | 0.651 | 6.687 |
| divider_standby | comparator | <= 50 nA | 9.251 | 6.265 | 12.99 |
| comparator_offset | comparator | <= 15 mV | 8.322 | - | - |
| comparator_forward_bias | comparator | <= 0.3 V | 0.144 | 0.1321 | 0.1322 |
| comparator_excursion | comparator | <= 0.3 V | 0.144 | 0.1105 | 0.1322 |
| clkgen_nonoverlap | clkgen | >= 1 ns | 2.791 | 4.153 | 2.409 |
| clkgen_rise | clkgen | <= 5 ns | 1.238 | 1.732 | 1.198 |
| clkgen_fall | clkgen | <= 5 ns | 0.992 | 0.974 | 1.091 |
| clkgen_gated | clkgen | <= 50 mV | 0.0004659 | 0.0003567 | 0.0006198 |
| clkgen_stop | clkgen | <= 250 ns | 94.58 | 100.8 | 99.39 |
| clkgen_idle | clkgen | <= 50 mV | 4.6e-5 | 2.455e-5 | 5.52e-5 |
| clkgen_standby | clkgen | <= 0.3 uA | 0.0002802 | 0.0001913 | 0.003547 |
| clkgen_gate_lag | clkgen | >= 0.3 ns | 1.835 | 2.579 | 1.501 |
| clkgen_gate_lead | clkgen | >= 0.3 ns | 1.854 | 2.24 | 1.804 |
| clkgen_gate_rise | clkgen | <= 3 ns | 1.094 | 1.537 | 1.06 |
| clkgen_gate_fall | clkgen | <= 3 ns | 0.827 | 0.815 | 0.906 |
| clkgen_wake | clkgen | <= 200 ns | 2.038 | 2.946 | 1.857 |
| clkgen_forward_bias | clkgen | <= 0.3 V | 0.1671 | 0.1823 | 0.1736 |
| clkgen_excursion | clkgen | <= 0.3 V | 0.1671 | 0.1823 | 0.1736 |
| divider_ratio | divider | -0.3 to 0.3 % | 0.026 | 0.02478 | 0.02832 |
| divider_time_constant | divider | <= 15 ns | 0.2941 | 0.3036 | 0.2868 |
| divider_compensation | divider | 90 to 110 % | 100.9 | 96.8 | 104.1 |
| divider_current | divider | <= 2.5 uA | 1.997 | 1.866 | 2.191 |
| divider_forward_bias | divider | <= 0.3 V | 0.1188 | 0.1302 | 0.1265 |
| divider_excursion | divider | <= 0.3 V | 0.1188 | 0.0881 | 0.1265 |

That run ended SIGNOFF PASS on signoff/nb_pump.toml and SIGNOFF OPEN on
signoff/nest_boost.toml. Every locked binding row was met at every corner
on the extracted core, and so were the three mismatch rows with their four
samples. No whole-rail run raised a stage's precharge command while
enabled, and the logic deck's transistor sequencer matched the RTL edge for
edge at every corner (precharge_commands and logic_errors 0). The forward-bias rows of the five
benches that hold the pump core are not met: the stages' bootstrapped nodes
run 1.15 to 1.26 V beyond their wells at every clock edge, and three
recorded attempts (design note 5.14) did not bring them below 0.99 V. They
stand on signoff/pending with those figures, beside the seven locked rows of
parts not built yet.

The pump core passes drc and lvs in signoff/nb_pump.toml, and both planted
faults are caught. The block benches were run again at the four crossed
corners on be54ea1 (design note 7.2). Every row was met there but the
comparator's current at the two slow crossings (14.29 and 13.38 uA against
the 12 uA share held at tt), which stays listed, and the forward-bias rows
of the stage and pump benches.

The whole `make test` of be54ea1 took 44.3 minutes (2656 s) on eight cores
here, with nothing beside it, within the 45-minute budget with little
margin. Each bench's time is in design note 6.10. Every open item, with its
reason, is on signoff/pending.

## 3 Use

Five commands cover normal work, and a sixth runs the block testbenches at
crossed corners outside CI. Each one that simulates or draws builds what it
needs first (xschem netlists, the layout, the sequencer's gate netlists and
flow, and the save lists).

| Command        | What it does |
|----------------|--------------|
| `make rail`    | Runs the rail testbench at the typical corner and prints its figures |
| `make layout`  | Draws the pump core with Magic into build/layout/nb_pump.gds |
| `make flow`    | Takes the sequencer through the stock OpenROAD flow into build/flow and prints its violations and slack |
| `make test`    | Runs the stress routine's tests, prints signoff/pending and runs `signoff run` on every configuration |
| `make results` | Prints the two results tables below from the last whole sign-off run |
| `make crossed` | Runs each block testbench once at four crossed corners and writes doc/crossed_corners.txt (outside CI, about one hour of one core) |

The project needs the machine's `signoff` command, which is its sign-off. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on signoff/pending with its reason.
The other tools are ngspice, Icarus Verilog, xschem, Yosys, Magic, Netgen,
KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, tclsh
with tcllib and the SKY130 kit under `$PDK_ROOT`.

## 4 Files

The sources are laid out as follows.

| Path                       | Contents |
|----------------------------|----------|
| xschem/                    | Leaf schematics: nb_clkgen, nb_stage, nb_pump, nb_divider, nb_comparator |
| spice/nest_boost.spice     | Top level above the leaves, with the estimated wire loads |
| spice/nb_seq_cosim.spice   | Sequencer's gate netlist co-simulated in Icarus, for the whole-rail decks |
| layout/nb_pump.tcl         | Magic script that draws the pump core from the kit's device generators |
| rtl/                       | Sequencer RTL, its synthesis rules and the fixed-order top for co-simulation |
| benches/                   | ngspice testbenches, one per block, three for the whole rail (rail, reenable, reset) and the sequencer's logic deck, and the sequencer's Icarus reset testbench |
| tools/stress.tcl           | Device stress, junction bias and 1.8 V rail excursion from the netlists and a raw file |
| tools/rail_bench.tcl       | Rail bench: rail deck, stress routine and logic deck at one corner, with the IP's totals |
| tools/synth_seq.tcl        | Yosys synthesis of the sequencer |
| tools/gate_spice.tcl       | Gate netlist to SPICE subcircuit |
| tools/flow.tcl             | Stock OpenROAD flow of the sequencer, and the flow bench's figures from its reports |
| tools/seq_reset.tcl        | Sequencer reset test in Icarus on the flow's final netlist |
| flow/                      | Sequencer's flow configuration, SDC and per-corner slack report |
| tools/layout_png.py        | Picture of the pump core layout (doc/nb_pump_layout.png) |
| tools/crossed.tcl          | Crossed-corner sweep of the block testbenches |
| tools/results_table.tcl    | Results table of every row at each corner, from a sign-off run |
| tests/                     | tcltest cases of the stress routine, the rail bench, the flow's figures and the reset test, planted faults |
| tests/crossed/crossed.toml | Crossed corners over the sign-off configuration, kept out of CI |
| signoff/                   | Sign-off configurations, locked limits and the pending list |
| doc/                       | Design review, design notes, crossed-corner results and the layout picture |
