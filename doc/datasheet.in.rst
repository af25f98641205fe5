=====================================
Nest-boost 6.0 V charge-pump rail
=====================================

1 Description
=============

Nest-boost is a regulated 6.0 V rail for SKY130, run from one 1.62 to
1.98 V supply, for the gate of a high-side NMOS load switch. A four-stage
cross-coupled charge pump on 5 V devices is driven by a non-overlapping
two-phase clock from the chip's 10 MHz clock. A gated resistor divider feeds
VOUT/5 to a hysteretic comparator, which stops the pump clock while VOUT is
above its upper trip point. A synthesised sequencer starts and stops the
rail and raises READY once VOUT is in regulation.

On disable the rail leaves no 5 V device across a boosted node and a
collapsed one. The sequencer stops the pump clock, then closes exit
precharge switches that tie every pumping node and stage output to its own
stage's input, and one cycle later closes the output switch that ties VOUT
to VDD. The whole chain falls to VDD together. PDIS keeps the stage switches
open for test, so that the same silicon shows the conventional exit, in
which only VOUT is precharged.

2 Ports
=======

The IP has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Supply
   * - VSS
     - supply
     - 0 V
     - Ground and substrate
   * - CLK
     - input
     - VDD
     - 10 MHz clock, running in standby too
   * - RST_N
     - input
     - VDD
     - Asynchronous reset, active low, from the chip's power-on reset
   * - EN
     - input
     - VDD
     - Enable, asynchronous to CLK
   * - VREF
     - input
     - 1.2 V
     - Reference, no DC current drawn
   * - PDIS
     - input
     - VDD
     - Static test pin, high keeps the stage precharge switches open
   * - VOUT
     - output
     - 6.0 V
     - Rail, for 50 pF and 10 uA (30 uA at typical)
   * - READY
     - output
     - VDD
     - High once VOUT has reached regulation after enable

3 Operating conditions
======================

Every figure is given at the three corners below, with VOUT loaded by 50 pF
and a 10 uA sink, CLK at 10 MHz and VREF at 1.2 V. The sink follows EN, so
the standby current carries no load current. The 30 uA load is given at
the typical corner only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.62
     - -40
     - resistance high, capacitance low
   * - ff_hot
     - fast
     - 1.98
     - 85
     - resistance low, capacitance high

4 Operation
===========

4.1 Enable
----------

EN is synchronised by two flip-flops on CLK. PRE_N and PRE_O then fall, the
divider and comparator are switched on, and the pump clock starts two cycles
later, once the tap has settled. READY rises on the first fall of the
comparator output that follows a rise, so a tap that starts from VOUT at VDD
cannot raise it early. VOUT reaches 5.76 V within the start-up time of
section 5.

4.2 Regulation
--------------

The comparator gates the pump clock asynchronously between its two trip
points, about 5 mV apart at the tap. VOUT rises by one charge packet per
half-period while the clock runs and falls with the load and the divider's
2 uA while it is stopped. The loop has no linear amplifier, so its ripple
stands for its stability. A phase that has started always reaches full
height before it ends, and the other phase waits for it to fall, so a
comparator edge close to a clock edge never makes the two phases overlap.

4.3 Disable and standby
-----------------------

At the first clock edge after the synchronised EN falls, the pump clock
stops with both phases low and READY falls. PRE_N rises on the next edge and
PRE_O one edge later, and these three steps cannot be interrupted. The
divider and comparator stay on for 32 more cycles while VOUT returns to
VDD, and the sequencer then stops its own clock. A rise of EN during those
32 cycles starts the enable at once, so the minimum off time is about
0.5 us. In standby one clock-gate cell is the only load on CLK.

4.4 Reset
---------

RST_N low enters the exit with the clock stopped, both precharges closed at
once and the divider kept on, so a reset during regulation never opens the
divider while VOUT is high.

5 Electrical characteristics
============================

The table below gives every row of the specification at the three corners,
from @RUN@. Each value is the worst of its corner, with the four mismatch
samples of the typical corner folded into its column. The source column
says what was simulated: the xschem schematics, the pump core's layout
extracted with capacitance, the rail model against those transistors, or
the sequencer's logic and flow. The whole-rail decks co-simulate the
sequencer's gate netlist in Icarus, and the sequencer's own transistors run
in a logic deck at the same corner, whose current is added to the rail's.

.. results:: spec

6 Exit stress
=============

The table below gives the specification's main figure, the largest voltage
across any 5 V device from EN falling to the standby window, for the
proposed exit and for the conventional one (PDIS high), from @RUN@. It
also gives the same figure over the four stages alone, the standby state
that each exit leaves, and the highest stage output above VDD in standby.

.. results:: exits

Both exits are set by the output switch across VOUT - VDD, so the proposed
exit shows in the chain that it leaves. With the stage precharge every stage
output returns to VDD with VOUT, while the conventional exit leaves the
stage outputs 1.9 to 2.6 V above VDD in standby.

.. figure:: rail_exits.png
   :width: 90%

   Stage outputs and VOUT through the exit at tt, proposed and with PDIS
   high (rail bench, @RUN@).

7 Typical characteristics
=========================

The rail bench raises EN at 5 us, once the exit that follows reset has ended
in standby, and lowers it at 40 us.

.. figure:: rail_startup_exit.png
   :width: 90%

   VOUT from standby through start-up, regulation and exit at the three
   corners (rail bench, @RUN@).

The pump's load line is measured with VOUT held by a source at seven levels
and the pump driven by the clock driver, after the inner nodes have settled.
It sets the start-up time and the charge packet, and the rail model
interpolates it.

.. figure:: pump_load_line.png
   :width: 90%

   Average pump current into VOUT against the held VOUT at the three corners
   (pump bench, @RUN@).

8 Rail model
============

The rail model (model/nb_rail_model.sv) is real-number SystemVerilog for a
chip's own simulations, and runs in Icarus Verilog and in Verilator. It has
the IP's ports, with VDD, VREF and VOUT as real values, and one more real
input, ILOAD, the current that the chip draws from VOUT in amperes. The
sequencer's own RTL sits inside it, so READY and every internal command
follow the silicon's logic cycle for cycle.

The table below lists the model's parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - CORNER
     - "tt"
     - Corner of the parameter set: "tt", "ss_cold" or "ff_hot"
   * - C_LOAD
     - 50e-12
     - Capacitance on VOUT outside the IP, in farads

VOUT obeys (C_LOAD + C_stage) dVOUT/dt = I_pump(VOUT) - ILOAD - I_div -
I_switch. While the comparator output and the sequencer's pump clock both
run, each phase moves the pump's load-line current I_pump(VOUT) over half
a clock period into VOUT, interpolated straight between the levels
measured with VOUT held. The divider draws VOUT / R_div while it is on,
and the output switch draws (VOUT - VDD) / R_switch while PRE_O is high,
so VOUT relaxes to VDD on exit. The comparator switches at its two trip
points, which scale with VREF, after its own rise and fall delays. C_stage
is the charge that the inner stage nodes take as VOUT rises, measured in
the same runs.

Each corner's parameters come from the model bench, which simulates the
pump core (extracted), the divider and comparator and the output switch,
and they are written to model/nb_rail_params.svh by tools/model_params.tcl.
The bench also runs the whole rail from standby to 5.76 V in transistors,
with the sequencer co-simulated, and the model's start-up time against it
is the row model_startup of section 5.

A chip testbench compiles the model with the sequencer's RTL, for example::

   iverilog -g2012 -I model -o chip.vvp model/nb_rail_model.sv \
       rtl/nb_seq.sv rtl/nb_clock_gate.sv chip_tb.sv
   verilator --binary --timing -Imodel model/nb_rail_model.sv \
       rtl/nb_seq.sv rtl/nb_clock_gate.sv chip_tb.sv

Icarus 13 takes CORNER only as a literal string in the instance, not as a
parameter handed down from the instantiating module. The model gives no
supply current, no device stress, no ripple finer than one charge packet
and no noise, and it does not model PDIS: a start after a conventional exit
begins from charged stage outputs in silicon and reads slower in the
model.

9 Sequencer
===========

The sequencer (rtl/nb_seq.sv) is synthesised onto sky130_fd_sc_hd. Its
self-checking bench runs the rail model through at least 1,000 enable
periods with seeded random on and off times, re-enables inside the exit,
short EN pulses on the gate netlist and resets while regulating. The reset
test runs the flow's final netlist, and the stock OpenROAD flow places and
routes it with slow and fast corners and a 5% derate. The rows
sequencer_bench, sequencer_periods, sequencer_reset and flow_* of section 5
give the results.

The flow's final netlist holds 69 cells, with buf_2 on every port and a
clock tree of clkbuf_2, on a die of 2,725 um2 at 36% utilisation. The slow
corner is sky130_fd_sc_hd at ss, 1.60 V and -40 C, and the fast corner at
ff, 1.95 V and -40 C, both with a 5% derate and 0.1 ns of hold margin at
10 MHz. EN, PUMP and RST_N are asynchronous, so their paths are bounded to
5 ns rather than timed against CLK, and every other output must settle
within 10 ns of the clock edge.

10 Layout
=========

The pump core is drawn by a Magic script and measures 519.87 x 154.81 um.
The stages sit in a row in chain order, each in its own isolated p-well and
n-well with guard rings, with two equal 35 x 35 um MIM capacitors per stage
mirrored about the stage's axis. The core passes the kit's DRC and LVS in
signoff/nb_pump.toml, and every bench that holds it simulates its layout
extracted with capacitance.

.. figure:: nb_pump_layout.png
   :width: 100%

   Pump core layout.

11 Noise
========

No noise figure is given. ngspice has no periodic steady-state or periodic
noise analysis, so the noise of a switched rail like this one could only be
estimated from a .noise run about one operating point, and any such figure
would be an estimate.

12 Design rows
==============

The table below gives the design's own rows, which hold the block budgets,
the junctions and the exit's details, from @RUN@.

.. results:: project
