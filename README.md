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

The table below gives the rail's figures at the typical corner (tt, 1.8 V,
27 C, 10 uA and 50 pF), from the schematic netlists with the sequencer as
kit standard cells extracted with capacitance. Every figure comes from the
rail testbench (benches/rail.spice) in one whole `signoff run
signoff/nest_boost.toml` on a clean clone of commit 4217d8f, run folder
build/signoff/nest_boost/spec/rail/tt. Nothing here is from a drawn layout
yet. The corners, mismatch and every open item are listed in signoff/pending.

| Figure           | Value    | Limit            | Row                |
|------------------|----------|------------------|--------------------|
| vout_mean_v      | 5.993 V  | 5.76 to 6.24 V   | regulation_typical |
| ripple_mv        | 144 mV   | 200 mV or less   | ripple             |
| t_settle_us      | 7.36 us  | 15 us or less    | t_settle           |
| stress_v         | 4.29 V   | 5.5 V or less    | stress             |
| t_discharge_us   | 0.64 us  | 3 us or less     | t_discharge        |
| idd_ua           | 127.9 uA | 250 uA or less   | supply_current     |
| istandby_ua      | 0.19 uA  | 2 uA or less (at ff_hot) | standby_current |
| efficiency_pct   | 26.0 %   | 25 % or more (stretch) | efficiency   |

The same run printed 164 pump bursts in the regulated window and a highest
stage output of 0.003 mV above VDD in the standby window. The worst stress
was 4.29 V across drain and source of the output switch (xnb.xpump.xmo) in
regulation. The stress routine read 101 devices of g5v0d10v5.

The same run met every binding row at ff_hot except standby current
(9.47 uA against 2 uA). At ss_cold the pump is too weak and VOUT reached only
a mean of 4.60 V, with start-up at 19.3 us. Both stand on signoff/pending with
their causes, as do the parts not built yet (layout, model, sequencer bench
and flow, re-enable and reset benches, planted faults and datasheet).

One rail run at tt took 25 minutes of one core in that run, with eight rail
runs sharing the eight cores, and the whole `make test` took 60 minutes. The
15 minute target of a rail run is not met and stands on signoff/pending.

## 3 Use

Two commands cover normal work, and a third runs the block testbenches at
crossed corners outside CI. Each builds what it needs first (xschem
netlists, the sequencer's gate netlist and the rail bench's save list).

| Command        | What it does |
|----------------|--------------|
| `make rail`    | Runs the rail testbench at the typical corner and prints its figures |
| `make layout`  | Draws the pump core with Magic into build/layout/nb_pump.gds |
| `make test`    | Runs the stress routine's tests, prints signoff/pending and runs `signoff run` on every configuration |
| `make crossed` | Runs each block testbench once at four crossed corners and writes doc/crossed_corners.txt (outside CI, about one hour of one core) |

The project needs the machine's `signoff` command, which is its sign-off. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on signoff/pending with its reason.
The other tools are ngspice, xschem, Yosys, tclsh with tcllib and the SKY130
kit under `$PDK_ROOT`.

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
| tests/                     | tcltest cases of the stress routine, planted faults |
| tests/crossed/crossed.toml | Crossed corners over the sign-off configuration, kept out of CI |
| signoff/                   | Sign-off configurations, locked limits and the pending list |
| doc/                       | Design review, design notes, crossed-corner results and the layout picture |
