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

The table below gives every row of the sign-off at the three corners, the
worst value at each, from the whole `make test` of commit 6cb3d30 on a clean
clone (written by `make results` from build/signoff/nest_boost/spec/
values.csv; runs in build/signoff/nest_boost/spec/BENCH/CORNER). The
mismatch samples at tt are folded into the tt column. The rail, re-enable,
reset and pump benches hold the drawn pump core, extracted with capacitance;
the clock driver, divider, comparator and the stage bench's lone stage are
simulated from their schematics; the sequencer is kit standard cells
extracted with capacitance. The three decks that hold the sequencer damp the
trapezoidal rule (xmu = 0.45, design notes 6.4 and 6.6). The rows of the
model, the sequencer's own benches and its flow are not built yet and have
no value.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|-----|-------|-------|------|------|------|
| regulation_typical | rail | 5.76 to 6.24 V | 6.004 | - | - |
| vout_mean | rail | 5.76 to 6.24 V | 6.004 | 5.997 | 5.697 |
| ripple | rail | <= 200 mV | 60.65 | 53.34 | 3810 |
| t_settle | rail | <= 15 us | 5.014 | 7.865 | 3.557 |
| stress | rail | <= 5.5 V | 4.239 | 4.406 | 4.296 |
| t_discharge | rail | <= 3 us | 0.6777 | 0.7383 | 0.6505 |
| supply_current | rail | <= 250 uA | 95.37 | - | - |
| standby_current | rail | <= 2 uA | - | - | 0.4487 |
| vout_mean_mismatch | rail | 5.76 to 6.24 V | 6.025 | - | - |
| ripple_mismatch | rail | <= 200 mV | 69.77 | - | - |
| stress_mismatch | rail | <= 5.5 V | 4.256 | - | - |
| efficiency (stretch) | rail | >= 25 % | 34.98 | - | - |
| vout_mean_30ua (stretch) | rail | 5.76 to 6.24 V | 5.983 | - | - |
| stress_conventional (stretch) | rail | printed | 4.33 | 4.483 | 4.394 |
| standby_stage_excess | rail | <= 200 mV | -0.032 | 0.001 | -0.015 |
| pump_bursts | rail | >= 5 | 67 | 74 | 65 |
| reenable_stress | reenable | <= 5.5 V | 4.235 | 4.406 | 4.238 |
| reenable_settle_first | reenable | <= 15 us | 5.06 | 7.871 | 3.607 |
| reenable_settle_restart | reenable | <= 15 us | 5.094 | 7.749 | 3.546 |
| reset_stress | reset | <= 5.5 V | 4.312 | 4.46 | 4.221 |
| reset_divider_open | reset | <= 0.5 V | -3e-5 | -0.000289 | 0.000485 |
| clkgen_nonoverlap | clkgen | >= 1 ns | 3.485 | 4.839 | 2.683 |
| clkgen_rise | clkgen | <= 5 ns | 1.239 | 1.733 | 1.195 |
| clkgen_fall | clkgen | <= 5 ns | 0.992 | 0.97 | 1.092 |
| clkgen_gated | clkgen | <= 50 mV | 0.0004616 | 0.0003184 | 0.0006802 |
| clkgen_stop | clkgen | <= 250 ns | 94.14 | 101.1 | 98.6 |
| clkgen_idle | clkgen | <= 50 mV | 5.734e-5 | 4.232e-5 | 8.73e-5 |
| clkgen_standby | clkgen | <= 0.3 uA | 0.0002432 | 0.0001833 | 0.003423 |
| clkgen_gate_lag | clkgen | >= 0.3 ns | 2.427 | 5.04 | 1.397 |
| clkgen_gate_lead | clkgen | >= 0.3 ns | 1.45 | 2.565 | 0.849 |
| clkgen_gate_rise | clkgen | <= 3 ns | 1.095 | 1.535 | 1.06 |
| clkgen_gate_fall | clkgen | <= 3 ns | 0.826 | 0.812 | 0.906 |
| clkgen_wake | clkgen | <= 200 ns | 2.115 | 3.104 | 1.921 |
| pump_startup | pump | <= 10.5 us | 4.645 | 7.328 | 3.276 |
| pump_packet | pump | <= 56 mV | 34.49 | 21.14 | 50.37 |
| pump_current_top | pump | >= 12 uA | 34.16 | 20.06 | 50.94 |
| output_switch_resistance | pump | <= 9 kOhm | 1.083 | 1.283 | 0.9808 |
| pump_exit_nodes | pump | <= 100 mV | 0.00115 | 0.001162 | 0.001189 |
| pump_exit_nodes_b | pump | <= 100 mV | 0.00116 | 0.001173 | 0.001208 |
| pump_exit_outputs | pump | <= 100 mV | 2.676 | 3.413 | 2.355 |
| pump_exit_vout | pump | <= 200 mV | 10.44 | 13.32 | 9.19 |
| stage_reverse_charge | stage | <= 5 % | 0.2368 | 0.08789 | 0.1436 |
| stage_exit_a | stage | <= 100 mV | 0.001059 | 0.0008613 | 0.001201 |
| stage_exit_b | stage | <= 100 mV | 0.001074 | 0.0008792 | 0.001225 |
| stage_exit_out | stage | <= 100 mV | 2.677 | 3.405 | 2.356 |
| comparator_hysteresis | comparator | 2.5 to 7.5 mV | 5.042 | 3.412 | 6.551 |
| comparator_step_delay | comparator | <= 40 ns | 17.39 | 19.82 | 16.72 |
| comparator_ramp_delay | comparator | <= 100 ns | 25.34 | 36.98 | 22.13 |
| comparator_saturation | comparator | >= 0 mV | 431.4 | 177.9 | 678 |
| comparator_current | comparator | <= 12 uA | 11.88 | - | - |
| comparator_standby | comparator | <= 50 nA | 0.6567 | 0.5881 | 6.601 |
| divider_standby | comparator | <= 50 nA | 5.188 | 3.445 | 7.598 |
| comparator_offset | comparator | <= 15 mV | 8.944 | - | - |
| divider_ratio | divider | -0.3 to 0.3 % | 0.026 | 0.02478 | 0.02832 |
| divider_time_constant | divider | <= 15 ns | 0.2941 | 0.3036 | 0.2868 |
| divider_compensation | divider | 90 to 110 % | 100.9 | 96.8 | 104.1 |
| divider_current | divider | <= 2.5 uA | 1.997 | 1.866 | 2.191 |

That run ended SIGNOFF PASS on signoff/nb_pump.toml and SIGNOFF FAIL on
signoff/nest_boost.toml. Every binding row was met at tt and ss_cold on the
extracted core, and so were the three mismatch rows with their four samples,
but the rail at ff_hot failed vout_mean and ripple (5.697 V, 3810 mV): its
sequencer lost its state at 35.53 us, just after the comparator's output had
fallen, and the rail restarted inside the regulated window (design note
6.7). Both rows are now on signoff/pending with that figure and its cause.
The whole `make test` of 807ac69, the same design with the rail deck's step
held to 5 ns, was stopped after two rail runs (ss_cold and the 30 uA run)
had failed in the same way. The last whole run with every binding row met
is that of 6521bc3, whose sequencer still stopped its clock on the RUN bit
alone (design note 4.5). Any transistor run of the sequencer can still lose
its state (sequencer_flips on signoff/pending). The rows without a value are
the seven locked rows of parts not built yet.

The pump core passes drc and lvs in signoff/nb_pump.toml, and both planted
faults are caught. The pump bench met every row at the two fast crossed
corners when run again (design note 7.1); the comparator's current at
the two slow crossings stays listed.

The whole `make test` of 6cb3d30 took 88 minutes (5296 s) on eight cores
here, with nothing beside it. The sign-off of c2711e6 took 84 minutes
(5049 s) on the CI machine. Each bench's time is in design notes 6.5, 6.6
and 6.7. Every open item, with its reason, is on signoff/pending.

## 3 Use

Four commands cover normal work, and a fifth runs the block testbenches at
crossed corners outside CI. Each one that simulates or draws builds what it
needs first (xschem netlists, the layout, the sequencer's gate netlist and
the save lists).

| Command        | What it does |
|----------------|--------------|
| `make rail`    | Runs the rail testbench at the typical corner and prints its figures |
| `make layout`  | Draws the pump core with Magic into build/layout/nb_pump.gds |
| `make test`    | Runs the stress routine's tests, prints signoff/pending and runs `signoff run` on every configuration |
| `make results` | Prints the two results tables below from the last whole sign-off run |
| `make crossed` | Runs each block testbench once at four crossed corners and writes doc/crossed_corners.txt (outside CI, about one hour of one core) |

The project needs the machine's `signoff` command, which is its sign-off. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on signoff/pending with its reason.
The other tools are ngspice, xschem, Yosys, Magic, Netgen, KLayout, tclsh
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
| benches/                   | ngspice testbenches, one per block, three for the whole rail (rail, reenable, reset) and the sequencer's logic deck |
| tools/stress.tcl           | Device stress, junction bias and 1.8 V rail excursion from the netlists and a raw file |
| tools/rail_bench.tcl       | Rail bench: rail deck, stress routine and logic deck at one corner, with the IP's totals |
| tools/synth_seq.tcl        | Yosys synthesis of the sequencer |
| tools/gate_spice.tcl       | Gate netlist to SPICE subcircuit |
| tools/layout_png.py        | Picture of the pump core layout (doc/nb_pump_layout.png) |
| tools/crossed.tcl          | Crossed-corner sweep of the block testbenches |
| tools/results_table.tcl    | Results table of every row at each corner, from a sign-off run |
| tests/                     | tcltest cases of the stress routine and the rail bench, planted faults |
| tests/crossed/crossed.toml | Crossed corners over the sign-off configuration, kept out of CI |
| signoff/                   | Sign-off configurations, locked limits and the pending list |
| doc/                       | Design review, design notes, crossed-corner results and the layout picture |
