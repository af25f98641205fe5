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
<!-- end results -->

@EXITS@

The second table gives every row of the specification at the three
corners, the worst value at each, with the mismatch samples at tt folded
into the tt column, and what it was simulated on.

<!-- results: spec -->
<!-- end results -->

@SUMMARY@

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
