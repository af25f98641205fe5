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
worst value at each, from the whole `make test` of commit 7214080 on a clean
clone (written by `make results` from build/signoff/nest_boost/spec/
values.csv; runs in build/signoff/nest_boost/spec/BENCH/CORNER). The
mismatch samples at tt are folded into the tt column. The rail, re-enable,
reset and pump benches hold the drawn pump core, extracted with capacitance;
the clock driver, divider, comparator and the stage bench's lone stage are
simulated from their schematics; the sequencer is kit standard cells
extracted with capacitance. The three decks that hold the sequencer damp the
trapezoidal rule (xmu = 0.45, design note 6.4). The rows of the model,
the sequencer's own benches and its flow are not built yet, and the pump
bench's rows have no value in that run (below).

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|-----|-------|-------|------|------|------|
| regulation_typical | rail | 5.76 to 6.24 V | 6.004 | - | - |
| vout_mean | rail | 5.76 to 6.24 V | 6.004 | 5.997 | 5.993 |
| ripple | rail | <= 200 mV | 61.02 | 50.03 | 60.18 |
| t_settle | rail | <= 15 us | 5.014 | 7.866 | 3.805 |
| stress | rail | <= 5.5 V | 4.238 | 4.402 | 4.321 |
| t_discharge | rail | <= 3 us | 0.6779 | 0.7377 | 0.6532 |
| supply_current | rail | <= 250 uA | 95.12 | - | - |
| standby_current | rail | <= 2 uA | - | - | 0.4504 |
| vout_mean_mismatch | rail | 5.76 to 6.24 V | 6.044 | - | - |
| ripple_mismatch | rail | <= 200 mV | 70.99 | - | - |
| stress_mismatch | rail | <= 5.5 V | 4.274 | - | - |
| efficiency (stretch) | rail | >= 25 % | 35.07 | - | - |
| vout_mean_30ua (stretch) | rail | 5.76 to 6.24 V | 5.985 | - | - |
| stress_conventional (stretch) | rail | printed | 4.33 | 4.476 | 4.332 |
| standby_stage_excess | rail | <= 200 mV | -0.032 | 0.001 | -0.015 |
| pump_bursts | rail | >= 5 | 67 | 78 | 80 |
| reenable_stress | reenable | <= 5.5 V | 4.24 | 4.407 | 4.203 |
| reenable_settle_first | reenable | <= 15 us | 5.06 | 7.872 | 3.607 |
| reenable_settle_restart | reenable | <= 15 us | 5.044 | 7.749 | 3.546 |
| reset_stress | reset | <= 5.5 V | 4.312 | 4.458 | 4.26 |
| reset_divider_open | reset | <= 0.5 V | 0.000349 | -0.000336 | 0.002975 |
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

That run ended SIGNOFF FAIL. Every row with a value above is met, and so
are the three mismatch rows with their four samples. The pump bench rows have
no value: that run started 16 runs at once on the eight cores, and the pump
bench reached its 30-minute time-out at tt and ss_cold (design note 6.5). At
ff_hot it printed a start-up of 3.28 us, a packet of 50.4 mV, 50.9 uA at
6.24 V and an output switch of 0.98 kOhm, all within their rows; run alone
afterwards (`signoff sim` of a2f9e91, one run a core, 9 minutes each) the
pump bench met every row at tt (start-up 4.64 us, packet 34.5 mV, 34.2 uA at
6.24 V, 1.08 kOhm) and at ss_cold (7.33 us, 21.1 mV, 20.1 uA, 1.28 kOhm).
The present commit runs one
run a core again and has not been run whole. The pump core passes drc and
lvs in signoff/nb_pump.toml (519.87 x 154.81 um), and both planted faults
are caught. Of the stretch rows, the efficiency and the 30 uA load are met;
the conventional pump (pdis = 1) prints its stress, but at ss_cold and ff_hot
the sequencer lost a flop's state in those runs (design note 6.4 and
signoff/pending).

The whole `make test` took 121 minutes (7243 s) on eight cores, with the
crossed-corner sweep running beside it on one core, above the 90-minute
budget; each bench's time is in design note 6.5. Every open item, with its
reason, is on signoff/pending.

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
| `make results` | Prints the results table below from the last whole sign-off run |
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
| layout/nb_pump.tcl         | Magic script that draws the pump core from the kit's device generators |
| rtl/                       | Sequencer RTL and its synthesis rules |
| benches/                   | ngspice testbenches, one per block and three for the whole rail (rail, reenable, reset) |
| tools/stress.tcl           | Device stress from the netlists and a raw file |
| tools/synth_seq.tcl        | Yosys synthesis of the sequencer |
| tools/gate_spice.tcl       | Gate netlist to SPICE subcircuit |
| tools/layout_png.py        | Picture of the pump core layout (doc/nb_pump_layout.png) |
| tools/crossed.tcl          | Crossed-corner sweep of the block testbenches |
| tools/results_table.tcl    | Results table of every row at each corner, from a sign-off run |
| tests/                     | tcltest cases of the stress routine, planted faults |
| tests/crossed/crossed.toml | Crossed corners over the sign-off configuration, kept out of CI |
| signoff/                   | Sign-off configurations, locked limits and the pending list |
| doc/                       | Design review, design notes, crossed-corner results and the layout picture |
