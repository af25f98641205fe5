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

The tables below come from the whole `make test` of the commit named in
each, on a clean clone, and are written by `make datasheet` from
build/signoff/nest_boost/spec/values.csv (runs in
build/signoff/nest_boost/spec/BENCH/CORNER). doc/datasheet.rst gives the
same tables with the design's own rows and the curves. The first table
gives the specification's main figure, the largest voltage across any 5 V
device from EN falling to the standby window, for the proposed exit and for
the conventional one (PDIS high). It also gives the same figure over the
four stages alone, the standby state that each exit leaves, and the highest
stage output above VDD in standby.

<!-- results: exits -->
From the sign-off of bd72a91.

| Corner | Exit (V), proposed | Exit (V), PDIS high | Exit, stages alone (V), proposed | Exit, stages alone (V), PDIS high | Standby (V), proposed | Standby (V), PDIS high | Stage excess in standby (mV), proposed | Stage excess in standby (mV), PDIS high |
|------|------|------|------|------|------|------|------|------|
| tt | 4.247 | 4.344 | 3.672 | 4.044 | 2.058 | 3.029 | -0.028 | 2278 |
| ss_cold | 4.401 | 4.489 | 3.824 | 4.313 | 1.783 | 3.321 | 0 | 2594 |
| ff_hot | 4.237 | 4.205 | 3.886 | 4.016 | 2.164 | 2.918 | -0.016 | 1887 |
<!-- end results -->

Both exits are set by the output switch across VOUT - VDD, so the proposed
exit shows in the chain that it leaves. In standby its stage devices see 1.8
to 2.2 V with every stage output at VDD, where the conventional exit leaves
the outputs 1.9 to 2.6 V above VDD and its devices at 2.9 to 3.3 V. Through
the exit itself the stages see 0.37, 0.49 and 0.13 V less than with PDIS
high at tt, ss_cold and ff_hot.

The second table gives every row of the specification at the three
corners, the worst value at each, with the mismatch samples at tt folded
into the tt column, and what it was simulated on.

<!-- results: spec -->
From the sign-off of bd72a91.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Source |
|------|------|------|------|------|------|------|
| regulation_typical | Mean VOUT over the regulated window, typical corner | 5.76 to 6.24 V | 6.007 | - | - | extracted core, schematic blocks |
| vout_mean | Mean VOUT over the regulated window, 10 uA and 50 pF | 5.76 to 6.24 V | 6.007 | 5.998 | 5.996 | extracted core, schematic blocks |
| ripple | VOUT ripple, peak to peak, over the regulated window | <= 200 mV | 65.64 | 53.22 | 65.66 | extracted core, schematic blocks |
| t_settle | Enable to VOUT entering 5.76 to 6.24 V | <= 15 us | 5.015 | 7.865 | 3.561 | extracted core, schematic blocks |
| stress | Largest voltage between any two terminals of any 5 V device, enable to standby | <= 5.5 V | 4.247 | 4.404 | 4.237 | extracted core, schematic blocks |
| t_discharge | Disable to VOUT within 0.2 V of VDD | <= 3 us | 0.677 | 0.7348 | 0.653 | extracted core, schematic blocks |
| supply_current | Supply current while regulating, typical, 1.8 V, 27 C | <= 250 uA | 93.56 | - | - | extracted core, schematic blocks |
| standby_current | Supply current in standby, fast corner, 1.98 V, 85 C | <= 2 uA | - | - | 0.4996 | extracted core, schematic blocks |
| vout_mean_mismatch | Mean VOUT over mismatch samples, typical corner | 5.76 to 6.24 V | 6.042 | - | - | extracted core, schematic blocks |
| ripple_mismatch | Ripple over mismatch samples, typical corner | <= 200 mV | 65.72 | - | - | extracted core, schematic blocks |
| stress_mismatch | Device stress over mismatch samples, typical corner | <= 5.5 V | 4.278 | - | - | extracted core, schematic blocks |
| model_startup | Model start-up time against the transistors, absolute error | <= 15 % | 3.636 | 1.695 | 3.853 | model against extracted core |
| sequencer_bench | Self-checking sequencer bench around the rail model, failed checks | <= 0 | 0 | - | - | logic simulation |
| sequencer_periods | Duty-cycled enable periods run by the sequencer bench | >= 1000 | 1000 | - | - | logic simulation |
| sequencer_reset | Sequencer outputs unknown after reset in Icarus | <= 0 | 0 | - | - | logic simulation |
| flow_violations | Routing and antenna violations of the sequencer after the stock flow | <= 0 | 0 | - | - | OpenROAD flow |
| flow_setup_slack | Worst setup slack, slow and fast corners, 5% derate | >= 0 ns | 3.033 | - | - | OpenROAD flow |
| flow_hold_slack | Worst hold slack, slow and fast corners, 5% derate | >= 0 ns | 0.1716 | - | - | OpenROAD flow |
| efficiency (stretch) | Output power over supply power while regulating, typical | >= 25 % | 35.67 | - | - | extracted core, schematic blocks |
| vout_mean_30ua (stretch) | Mean VOUT at a 30 uA load, typical | 5.76 to 6.24 V | 5.983 | - | - | extracted core, schematic blocks |
| stress_conventional (stretch) | Device stress with the exit precharge disabled (conventional pump) | printed | 4.344 | 4.489 | 4.205 | extracted core, schematic blocks |
<!-- end results -->

The rail, re-enable, reset, stage, pump and model benches hold the drawn
pump core, extracted with capacitance, and the clock driver, divider,
comparator and the stage bench's lone stage are simulated from their
schematics. The whole-rail decks
co-simulate the sequencer's gate netlist in Icarus and integrate with the
Gear rule (design notes 6.8 and 6.9). The sequencer's own transistors, the
flow's final netlist on kit cells extracted with capacitance, run in the
logic deck at the same corner, and the rail bench adds their current, so
supply_current, standby_current and efficiency read the whole IP.

That run ended SIGNOFF PASS on signoff/nb_pump.toml and SIGNOFF OPEN on
signoff/nest_boost.toml. Every row of the specification was met at every
corner. The rail model's start-up came within 1.7 to 3.9% of the
transistors, the sequencer bench ran 1,000 enable periods on the RTL and
on the gate netlist with no failed check, the flow's final netlist showed
no unknown output after reset, and the flow closed with no violation,
3.03 ns of setup slack and 0.17 ns of hold slack. With PUMP swept 3 ns
about both PCLK edges, the clock driver kept its phases 1.68 ns or more
apart at 10% of VDD, and neither it nor the rail ever had both phases above
VDD/2 together. The design's own rows that are not met are the forward-bias
rows of the five benches that hold the pump core. The stages' bootstrapped
nodes run 1.15 to 1.25 V beyond their wells at every clock edge, and three
recorded attempts (design note 5.14) did not bring them below 0.99 V. They
stand on signoff/pending with the figures of the sign-off of 54916eb.

The four planted faults were caught. The pump core without its pair-well
guard ring fails drc in signoff/nb_pump.toml, the clock driver's
low-threshold final PMOS fails its standby row, the pump capacitors drawn
at 60% of their area fail the model's start-up row at ss_cold (19.8 us),
and PRE_N and PRE_O swapped in the sequencer fail its bench. The block
benches were last run at the four crossed corners on be54ea1 (design note
7.2), where the comparator's current at the two slow crossings (14.29 and
13.38 uA against its 12 uA share at tt) stays listed.

The whole `make test` of bd72a91 on a clean clone took 39.1 minutes
(2347 s) on eight cores here, with nothing else running but a short
package install. Its rail and block runs took 1.4 to 1.8 times as long as
the same decks in the sign-off of 54916eb (design note 6.12), and the
clock driver bench now takes about 2.5 minutes a corner for its PUMP sweep,
against 0.4 minutes before. The model parameters are still those of the
sign-off of 54916eb. The commits after bd72a91 change only the documents
and the generated tables and curves, and CI was not run on them again.
Every open item, with its reason, is on signoff/pending.

## 3 Use

The commands below cover normal work, the datasheet, the rail model and
the crossed corners outside CI. Each one that simulates or draws builds
what it needs first (xschem netlists, the layout, the sequencer's gate
netlist and flow, and the save lists).

| Command                | What it does |
|------------------------|--------------|
| `make rail`            | Runs the rail testbench at the typical corner and prints its figures |
| `make layout`          | Draws the pump core with Magic into build/layout/nb_pump.gds |
| `make flow`            | Takes the sequencer through the stock OpenROAD flow into build/flow and prints its violations and slack |
| `make test`            | Builds, runs the tcltest cases, prints signoff/pending and runs `signoff run` on every configuration |
| `make datasheet`       | Writes doc/datasheet.rst and the tables of section 2 from a whole sign-off run (SPEC, RUN) |
| `make plots`           | Draws the datasheet's curves with ngspice's gnuplot command from the same run (needs gnuplot-nox) |
| `make crossed`         | Runs each block testbench once at four crossed corners and writes doc/crossed_corners.txt (outside CI, about one hour of one core) |
| `make model-params`    | Writes model/nb_rail_params.svh from the model bench's runs at tt, ss_cold and ff_hot (MODEL_RUNS, by default the last whole sign-off's) |
| `make model-lint`      | Lints the rail model and the sequencer's RTL with Verilator |
| `make model-verilator` | Builds the model's start-up testbench with Verilator and runs it at tt |

The project needs the machine's `signoff` command, which is its sign-off. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on signoff/pending with its reason.
The other tools are ngspice, Icarus Verilog, xschem, Yosys, Magic, Netgen,
KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, tclsh
with tcllib and the SKY130 kit under `$PDK_ROOT`, and Verilator for the two
model targets that name it.

## 4 Files

The sources are laid out as follows.

| Path                       | Contents |
|----------------------------|----------|
| xschem/                    | Leaf schematics: nb_clkgen, nb_stage, nb_pump, nb_divider, nb_comparator |
| spice/nest_boost.spice     | Top level above the leaves, with the estimated wire loads |
| spice/nb_seq_cosim.spice   | Sequencer's gate netlist co-simulated in Icarus, for the whole-rail decks |
| layout/nb_pump.tcl         | Magic script that draws the pump core from the kit's device generators |
| rtl/                       | Sequencer RTL, its synthesis rules and the fixed-order top for co-simulation |
| model/                     | Real-number SystemVerilog model of the rail, its corner parameters and its start-up testbench |
| benches/                   | ngspice testbenches, one per block, three for the whole rail (rail, reenable, reset), the sequencer's logic deck, the model bench's three decks, and the sequencer's Icarus testbenches |
| tools/stress.tcl           | Device stress, junction bias and 1.8 V rail excursion from the netlists and a raw file |
| tools/decks.tcl            | Run decks composed from the sign-off header and cells, for the command benches |
| tools/rail_bench.tcl       | Rail bench: rail deck, stress routine and logic deck at one corner, with the IP's totals |
| tools/model_bench.tcl      | Model bench: the model's block decks, the model in Icarus and a transistor start-up at one corner |
| tools/model_params.tcl     | Model parameters per corner from the model bench's runs |
| tools/synth_seq.tcl        | Yosys synthesis of the sequencer |
| tools/gate_spice.tcl       | Gate netlist to SPICE subcircuit |
| tools/flow.tcl             | Stock OpenROAD flow of the sequencer, and the flow bench's figures from its reports |
| tools/seq_reset.tcl        | Sequencer reset test in Icarus on the flow's final netlist |
| flow/                      | Sequencer's flow configuration, SDC and per-corner slack report |
| tools/layout_png.py        | Picture of the pump core layout (doc/nb_pump_layout.png) |
| tools/crossed.tcl          | Crossed-corner sweep of the block testbenches |
| tools/seq_bench.tcl        | Sequencer bench: the model testbench on the RTL and on the gate netlist, and the reset test |
| tools/datasheet.tcl        | Datasheet and README tables from a sign-off run |
| tools/plots.tcl            | Datasheet curves from a sign-off run |
| tests/                     | tcltest cases of the stress routine, the deck procedures, the rail bench, the model parameters, the flow's figures, the sequencer bench and the reset test, planted faults |
| tests/crossed/crossed.toml | Crossed corners over the sign-off configuration, kept out of CI |
| signoff/                   | Sign-off configurations, locked limits and the pending list |
| doc/                       | Datasheet and its template, design review, design notes, crossed-corner results, curves and the layout picture |
