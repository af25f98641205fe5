# nest-boost

Nest-boost is a regulated 6.0 V charge-pump rail for SKY130, run from one
1.8 V supply, for the gate of a high-side NMOS load switch. A four-stage
cross-coupled pump with bulk-potential biasing is driven by a non-overlapping
two-phase clock and regulated by a hysteretic comparator that gates the clock.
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

RESULTS_TABLE

## 3 Use

Two commands cover normal work. Both build what they need first (xschem
netlists, the sequencer's gate netlist and the rail bench's save list).

| Command     | What it does |
|-------------|--------------|
| `make rail` | Runs the rail testbench at the typical corner and prints its figures |
| `make test` | Runs the stress routine's tests, prints signoff/pending and runs `signoff run` on the whole configuration |

The project needs the machine's `signoff` command, which is its sign-off. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on signoff/pending with its reason.
The other tools are ngspice, xschem, Yosys, tclsh with tcllib and the SKY130
kit under `$PDK_ROOT`.

## 4 Files

The sources are laid out as follows.

| Path                      | Contents |
|---------------------------|----------|
| xschem/                   | Leaf schematics: nb_clkgen, nb_stage, nb_pump, nb_divider, nb_comparator |
| spice/nest_boost.spice    | Top level above the leaves, with the estimated wire loads |
| rtl/                      | Sequencer RTL and its synthesis rules |
| benches/                  | ngspice testbenches, one per block and one for the rail |
| tools/stress.tcl          | Device stress from the netlists and a raw file |
| tools/synth_seq.tcl       | Yosys synthesis of the sequencer |
| tools/gate_spice.tcl      | Gate netlist to SPICE subcircuit |
| tests/                    | tcltest cases of the stress routine |
| signoff/                  | Sign-off configuration, locked limits and the pending list |
| doc/                      | Design review and design notes |
