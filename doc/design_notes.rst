=====================================
Nest-boost design notes
=====================================

Each note gives a failure met during design, its cause and its fix, with the
run that showed it. Figures are from the schematic at the typical corner
unless a note says otherwise.

1 Divider
=========

1.1 Tap lagging a VOUT step
---------------------------

With the speed-up capacitor sized against the tap's own capacitance alone
(5.2 x 5.2 um), a 100 mV step at VOUT reached the tap at 85% within 20 ns and
crept the rest of the way with about 150 ns, because the comparator's input
pair adds tens of femtofarads to the tap. The capacitor was resized with the
comparator in place (divider bench, step_immediate_pct) to 6.4 x 6.4 um, which
gives 101%.

1.2 Switch charge below VSS
---------------------------

When DIV_EN fell, the channel charge of the 20/0.5 um switch went into the
bottom of the string, which has only its own junction and wiring
capacitance, and took it 0.31 V below VSS at tt and 0.37 V at ss_cold
(divider and comparator benches, forward_bias_v across the switch's drain
junction). A MIM capacitor (C3) from that node to VSS now takes the charge.
A 10 x 10 um one brought the dip to 41 mV, but it raised the divider's
standby current at ff_hot from 7.6 to 37 nA, because the string then
charges the larger node for microseconds after the switch opens. With 5 x
5 um the dip is 0.13 V at ss_cold and 0.09 V at ff_hot and the standby
current 13 nA (scratch copies of the comparator bench of this build). The
node sits at VSS while the divider is on, so the capacitor moves neither
the ratio nor the time constant.

2 Clock driver
==============

2.1 Non-overlap of a quarter nanosecond
---------------------------------------

The first cut fed each phase's fall straight back to the other phase's start,
and the clock driver bench measured 0.25 ns between the phases at 10% of VDD.
The second inverter of each feedback path was given L = 4 um, which sets
2.3 ns at tt, 3.3 ns at ss_cold and 1.8 ns at ff_hot.

2.2 PH2 held high by a stopped clock
------------------------------------

PH2 is the complement of PCLK, so a PCLK stopped low would have left PH2 high
for as long as the rail was off, against the plan's stop with both phases
low. A res_high_po and MIM timer cuts PH2 once PCLK has been low for about
100 ns (stop_ns, 98 to 106 ns over the three corners). A running PCLK is low
for 50 ns only and never trips it.

2.3 Standby current of the drivers
----------------------------------

With PCLK and PUMP low the first cut drew 9.10 uA at ff_hot (a scratch
transient of the first-cut netlist, averaged over 0.5 us after 1.5 us in
standby). A pfet_01v8 of L = 0.15 um leaks about 44 nA/um when off at
ff_hot, and the two 100 um final PMOS and the two 6.4 um pre-driver PMOS were
off. Every PMOS of L = 0.15 um is now pfet_01v8_hvt, which leaks about
6 pA/um, and the driver PMOS are 1.4 times wider for the same drive. A new
input ON gates PUMP and holds the gate phases low, so every output is held
low by its final NMOS in standby. The clock driver bench now reads
0.0034 uA at ff_hot (standby_ua). High-threshold devices were chosen over a
header because they add no series resistance to the 10.6 pF edges and leave
no cut rail to recharge at wake-up, which takes 1.9 to 3.1 ns over the
corners (wake_ns).

2.4 Gate phase rising after its phase had fallen
------------------------------------------------

GP1 rises three gate delays after start1 falls, and PH1 falls only when a
late copy of start1 has fallen too. With the late copy built from a 0.42/1 um
PMOS and a minimum NMOS, the clock driver bench gave gp_lead_ns = -0.64 ns
at tt. The copy fell 0.4 ns after start1, far less than the 1.1 ns rise of
GP1 into its 2.2 pF. A 0.42/3 um PMOS gave 0.13 ns. A 0.42/4 um PMOS with a
0.42/1 um NMOS delays the fall by 2.3 ns at tt, and the lead is now 1.45 ns
at tt, 2.57 ns at ss_cold and 0.85 ns at ff_hot.

2.5 Feedback nodes driven past the rails
----------------------------------------

The L = 4 um feedback inverters of 2.1 coupled their own outputs through
their gate-drain capacitance, so fb1 and fb2 swung to 2.55 V and -0.86 V
every cycle at tt (2.70 V and -0.81 V at ff_hot), and the late copies of
2.4 took s1x to 2.24 V and -0.65 V. Junctions of the block were
forward-biased by up to 0.89 V (clock driver bench, every node saved in a
scratch copy of the deck). Each delay is now a minimum inverter driving a
res_high_po_0p35 into a 5 x 5 um MIM capacitor, 35 um of resistor for fb1
and fb2 and 55 um for the late copies. fb1 follows PH1 by 1.7 ns falling and
2.4 ns rising at tt. The same scan found the inner node of each phase-request
NMOS stack below -0.3 V when PUMP fell with the clock NMOS off, so the clock
NMOS of each stack is now 3 um wide over a 0.42 um run_d NMOS. Over the three
corners every node of the block stays within 0.19 V of its rails in the
clock driver bench, with nonoverlap_ns from 2.41 to 4.15 ns and gp_lead_ns
from 1.80 to 2.24 ns.

2.6 Phases overlapping after a late PUMP rise
---------------------------------------------

PUMP gates the phase requests asynchronously, and each phase waited only for
the other's feedback copy (fb1, fb2) to fall. When PUMP rose while PCLK was
high and less than about 2 ns before its fall, start1 rose and was
withdrawn by the PCLK fall within a nanosecond or two. PH1 was then a runt
that lifted fb1 by a few hundred millivolts at most, and start2 rose while
PH1 was still high. The clock driver bench now sweeps PUMP from 3 ns before
to 3 ns after both PCLK edges, in 50 ps steps from 1 ns before to 0.1 ns
after, with the step held to 50 ps. On the first clock driver its shortest
handoff at 10% of VDD was -0.90, -0.91 and -1.05 ns (tt, ss_cold, ff_hot),
set by PUMP rising 1.6 to 1.7 ns before the PCLK fall, and both phases
stood together at up to 0.77, 0.62 and 0.94 V (nonoverlap_ns and
both_peak_v, `signoff sim` of the bench with the first clock driver).

A started phase is now held until its own feedback copy is high. start1
clears on req1 falling only through an NMOS on fb1, or through one on its
own inverse while it is already low, and the weak keeper Mk1 (0.42/1 um)
holds it high meanwhile. start1 and start2 also hold each other off
directly, through a third series PMOS and a parallel NMOS. Every phase
therefore reaches full height and raises its copy fully, and the other
phase waits for that copy to fall, as in steady running.

Three cuts of the new stacks failed on their inner nodes:

1. With the req1 NMOS above the fb1 and inverse NMOS, their common node
   floated at VSS when PUMP rose with PCLK high. Both gates above it fell
   within a nanosecond, and the rail at ff_hot read the node 0.33 V below
   VSS (excursion_v, over its 0.3 V row). With the req1 NMOS at the bottom
   it still read 0.29 V.
2. With the inverse NMOS tied to VSS as a keeper, start1 became a ratioed
   node, and at ss_cold the three series PMOS lifted it to 0.5 V only, so
   no phase ran (clock driver bench).
3. With the req1 PMOS on top of its stack, a PUMP fall just after a PCLK
   rise, while fb2 was still high, turned it off with its drain floating
   at VDD, and the rail at ss_cold read that node 0.35 V above VDD. The
   two-PMOS stack of the first clock driver has the same node.

The req1 NMOS is now 0.42 um under a 3 um fb1 NMOS and a 0.42 um inverse
NMOS, so the junction of the fb1 NMOS holds their common node, and the fb2
PMOS is at the top of its stack, so the req1 PMOS turns off with its source
at start1's low level. Over the sweep the shortest handoff is now 2.62, 4.69 and 1.68 ns,
and both phases stay below 1 mV together. Against the first clock driver
on the same bench, the phase and gate-phase edges moved by 0.002 ns or
less, the gate-phase lag and lead grew by up to 0.14 ns, and the wake-up
by up to 0.49 ns, to 3.40 ns at ss_cold, because start1 now rises through
three series PMOS (`signoff sim` of the clock driver bench at each corner,
with the capacitors of 2.7).

2.7 Request stack node below VSS when PUMP falls on a PCLK edge
---------------------------------------------------------------

Each phase request is a NAND of the delayed PCLK and run_d, with the clock
NMOS (3 um) above the run_d NMOS (0.42 um, 2.5). When PUMP fell within a
fraction of a nanosecond of the PCLK edge that ends the request, both NMOS
turned off together and their common node (g1_s1, g2_s1) took the channel
charge of the 3 um device with nothing to drive it. The rail at ss_cold
read g2_s1 0.45 V below VSS (excursion_v) once the clock driver of 2.6 had
moved the comparator's timing onto that coincidence. A scratch deck at a
20 ps step that drops PUMP within 0.4 ns of both PCLK edges gave 0.40 V
below VSS at ss_cold and 0.32 V at ff_hot on the first clock driver as
well. A 3 x 3 um MIM capacitor (about 20 fF) from each node to VSS now
takes the charge. With the clock NMOS still 3 um, the rail at ff_hot then
read req1_b 0.31 V above VDD where PCLK and PUMP rose within picoseconds of
each other, where the scratch deck gives 0.15 to 0.17 V with or without
the capacitor and on the first clock driver alike. The clock NMOS is now
1 um, which the capacitor allows, and the deck reads the nodes 0.08 and
0.07 V below VSS and req1_b and req2_b 0.12 V below VSS at most.

3 Comparator
============

3.1 Slow ramp response with cross-coupled loads
-----------------------------------------------

The first comparator took its hysteresis from a cross-coupled PMOS pair
1.12 times the size of the diode loads. It gave 9.2 mV of hysteresis and
257 ns on the 48 uV/ns ramp at tt (comparator bench), because positive
feedback at a ratio near one regenerates slowly. Plain pfet_01v8_lvt diode
loads with a 0.1 uA sink steered by OUT onto the winning side gave 5.1 mV and
25 ns.

3.2 Sink and NOR nodes above VDD at enable and disable
------------------------------------------------------

The node hyst joins the 0.42/9 sink M11 to the steering switches M12 and
M13 and carried only about 1 fF. In standby M13 held it a threshold below
VDD from underneath, and nothing pulled it down. As nbias rose at enable,
M11 drew part of its channel charge from hyst while M13 was cut off with
pair_n still at VDD, so hyst rose to 3.29 V at tt, 2.60 V at ss_cold and
3.98 V at ff_hot (comparator bench of c15ed9e, excursion_v). M27, a minimum
PMOS like M16, now holds hyst at VDD in standby, and M28, a 1/2 um
nfet_01v8 used as a capacitor of about 15 fF, takes the charge at enable.
The capacitor lowered the hysteresis at tt from 5.04 to 4.31 mV, because
hyst follows pump_b down before a trip and the capacitor's current is then
taken from the sink, so M11 was shortened to L = 8 um to restore it.

The node nor_mid, between M23 and M24 in the output NOR, floated when both
turned off within the same nanosecond at disable, and their gate charge
lifted it 0.35 V above VDD at tt and 0.46 V at ss_cold. Driving OUT from M24
alone leaked 100 nA in standby at ff_hot, so M29, the same device as M28,
was placed on nor_mid instead. The table below gives the comparator bench
of this build, one run a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Highest hyst above VDD (V)
     - 0.085
     - 0.078
     - 0.088
   * - Highest nor_mid above VDD (V)
     - 0.144
     - 0.087
     - 0.109
   * - Worst comparator junction (V)
     - 0.144
     - 0.110
     - 0.133
   * - Hysteresis (mV)
     - 4.81
     - 3.67
     - 5.85
   * - Step delay (ns)
     - 19.1
     - 19.7
     - 19.4

The offset over 30 mismatch samples at tt is 9.24 mV, mean plus three sigma.

The whole rail at ff_hot then read excursion_v = 0.31 V on bias_top, which
M14's gate charge lifted above VDD when CMP_EN fell in 0.23 ns (sign-off run
of 24ef14f), an edge that the comparator bench's 5 ns EN through 1 kOhm does
not give. M30, a 2/2 um nfet_01v8 of about 30 fF on bias_top, takes that
charge. On a copy of the comparator bench at ff_hot with a 0.2 ns EN edge,
bias_top went from 0.33 V above VDD to within 0.12 V, and no comparator
figure moved.

4 Sequencer
===========

4.1 Tail length that moved with the time step
---------------------------------------------

The 32-cycle exit tail of the transistor-level sequencer ran 31, 32, 34 or
40 cycles depending on the transient's step and tolerance (a standalone
sequencer deck at tt, 12.2 us), and a 0.5 ns maximum step, which gave the
right count, cost about 50 s of CPU per simulated microsecond. The kit's SPICE
cell netlists carry no junction areas, so the flops' inner nodes held almost
no charge. Every kit cell is now simulated from its own layout extracted with
capacitance (a [[cell]] entry with parasitics = "c" for each), which gave
exactly 32 cycles with a 10 ns maximum step in 160 s for 12.2 us.

4.2 Short EN pulse stopping the clock
-------------------------------------

With busy taken from the state alone, a pulse caught by the first
synchroniser flop left it set with the clock stopped (61 failures in an RTL
sweep of 9 pulse widths by 15 phases in Icarus). Both synchroniser flops are
now part of busy, and the same sweep passes.

4.3 Sequencer clock while regulating
------------------------------------

A rail run at tt spent about four fifths of its CPU time in the sequencer:
the first 25 us took 1,087 s with the sequencer and 232 s with it replaced
by ideal sources (a timing experiment only, scratch copies of the rail
deck). Every one of the 17 flops toggled its clock nodes on every edge,
although none of them changes while the rail regulates. A third clock gate
now stops the flops once READY is up, with both synchroniser stages and the
raw EN high, and the raw EN restarts it, so the synchronisers see a fall of
EN on the same edges as before. In Icarus, the new RTL and its gate netlist
(kit functional models) gave the same outputs as the previous RTL at every
change over 3,000 random enable periods with short pulses, re-enables inside
the tail and resets, for two seeds (scratch testbench outside the sign-off).

The gate did not shorten the run. A whole rail run at tt took 39 minutes of
CPU with it and about 40 minutes without it, eight runs sharing the cores,
because ngspice evaluates every device at every time point whether it
switches or not (matrix load was 183 s of 245 s in an 8 us scratch run).
The gate stays, because it also stops the flops' switching current while
the rail regulates.

4.4 Sequencer size
------------------

The sign-off of commit 7152c94 took 99 minutes on the CI machine (5949 s),
above its 90-minute budget, and the sequencer's cells are most of each long
run's device evaluation (6.1, 6.2). PRE_N, PRE_O and the divider enable each
had a flop of their own beside a 3-bit binary state, and every state was
decoded in full. They are now three bits of a 5-bit state code in which
every state is told apart by one or two bits, and the tail count clears
itself outside TAIL (rtl/nb_seq.sv). The gate netlist fell from 67 cells and
870 transistors (17 flops) to 47 cells and 695 transistors (16 flops).

The change was checked in Icarus with a scratch testbench outside the
sign-off: 400,000 random events of EN, PUMP and RST_N at random times against
the 10 MHz clock, among them short EN pulses, re-enables inside the tail and
resets in every state. The new RTL gave the same outputs as the RTL of
7152c94 at every one of 6.0 million output changes, and the new gate netlist
the same as the previous one on the kit's functional Verilog models. The
two designs differ only in the 26 unused state codes, each of which reaches
one of the six states within three cycles (enumerated).

On the first 9 us of the rail deck at tt (scratch copies, xmu = 0.45, six
or seven runs sharing the cores) the run took 332 s with the new sequencer
against 393 s, with 44,950 against 45,194 Newton iterations and 8,966
against 8,991 time points, so the 15% saved is device evaluation alone.

4.5 Unused state held with the clock stopped
--------------------------------------------

In the sign-off of 6521bc3 the rail with pdis = 1 at ff_hot was upset at
14.52 us: READY, DIV_EN and PRE_N changed at once with no clock edge, READY
came back 6 ns later, and the sequencer then stayed with PRE_N high and the
divider off until EN fell at 40 us (mean 2.79 V; stress 6.08 V in that
stretch run). The upset itself is the fault of 6.4 and 6.6. It lasted
because the core clock stops on the RUN bit alone (steady in
rtl/nb_seq.sv), so an unused code with that bit and READY set stops the
clock that would carry it back to a used state. The full-decode sequencer
before 4.4 stopped the clock only on the exact RUN code.

The clock-stop term now takes the full RUN code, which brought the gate
netlist to 48 cells and 704 transistors. In a scratch Icarus testbench each
of the 26 unused codes was written into the state register while the
sequencer sat in RUN with READY up and its core clock stopped. With the RUN
bit alone 15 of them were still held ten cycles later; with the full code
every one had reached a used state. Against the RTL of 7152c94, the new RTL and its gate netlist
gave the same outputs at each of 6.0 million checks over 400,000 random
events, with every input edge kept at least 0.1 ns from a clock edge.

The same run, and the run of 658465f with xmu = 0.3, also lost the EN
synchroniser's state at the clock edge at 5.35 us, the first edge after
SETTLE. A scratch copy of that deck with the 704-transistor sequencer, run
to 7 us with the sequencer's nets saved, went from SETTLE to RUN at that edge
with both synchroniser flops high and no other change, so the event did not
repeat once the netlist had changed.

4.6 Unknown outputs in Icarus
-----------------------------

Icarus 13 returned 1 from $isunknown on a concatenation of known wires, so
a reset test that checks the outputs as one vector would fail a clean
netlist. The sequencer's reset test checks each output on its own with
=== 1'bx and === 1'bz.

4.7 Clock tree of the stock flow
--------------------------------

With the flow's own clock tree settings, CTS balanced the branch that feeds
the PCLK clock gate against the flops behind the core clock gate, and put
eight clkbuf_8 in series ahead of it, although PCLK has no sink inside the
block. The final netlist had 81 cells, 14 of them clkbuf_8, and every one
of those switches at 10 MHz whenever the sequencer runs. With clkbuf_2 as
the only tree buffer, no dummy loads and no latency balancing
(-no_insertion_delay in flow/config.mk) the tree is six clkbuf_2 and the
final netlist 69 cells. A delay-buffer derate of 0 alone left the padding
in place (ten clkbuf_2). The same first run buffered all nine signal ports
with clkdlybuf4s15_1, a delay cell. The ports now get buf_2, the buffer
that tools/synth_seq.tcl places on its ports.

4.8 Logic deck on the flow's netlist
------------------------------------

The logic deck now runs the flow's final netlist, converted by
tools/gate_spice.tcl, in place of the Yosys netlist. It has 69 cells and
854 transistors against 48 cells and 704, because of the nine port buffers
and the six clkbuf_2 of the clock tree. The whole-rail decks still
co-simulate the Yosys netlist. The rail bench gave the figures below at tt,
one run on each netlist, and each logic deck was run again alone on one
core for its CPU time.

.. list-table::
   :header-rows: 1

   * - Rail bench at tt
     - Yosys netlist
     - Flow's netlist
   * - idd_logic_ua
     - 1.1919
     - 2.1350
   * - istandby_logic_ua
     - 0.15745
     - 0.15815
   * - logic_errors
     - 0
     - 0
   * - idd_ua (IP)
     - 92.374
     - 93.317
   * - efficiency_pct
     - 36.129
     - 35.764
   * - edge_rise_pre_n_ns
     - 1.152
     - 0.568
   * - Logic deck CPU (s)
     - 52.5
     - 63.2

The clock tree and the port buffers switch at 10 MHz while the rail
regulates, so the logic's supply current rose by 0.94 uA and stays within
its 5 uA share. Standby moved by 0.7 nA, since the tree stops with the
clock gate ahead of it. The port buffers sharpen the outputs' edges into
the rail's loads.

4.9 Stock flow under a parallel make
------------------------------------

With the builds run side by side (`make -j 2 all` at e3d2110),
the stock flow stopped at its floorplan with "No rule to make target
2_1_floorplan.sdc", because the parallel make above handed its job slots
down and the flow's own rules raced on their intermediate files.
tools/flow.tcl now clears MAKEFLAGS, MFLAGS and MAKELEVEL and runs the flow
with -j 1. The next run gave the same slacks (3.0328 and 0.1716 ns).

5 Pump core
===========

5.1 Well diodes at their drawn area
-----------------------------------

The kit's pw2dn and ps2dn models carry a series resistance of 900e-12 ohm
divided by the area in um2, so a 200 um2 p-well got 4.5 pOhm. Its inner node
made the standby operating point of one stage draw 72 uA of rounding current
from VIN and left the gate latch in a false state, and 100 ns of standby took
over 300 s. Each well diode now keeps its capacitance (about 98 fF for the
pair's p-well) with an area of 1e-9 um2 and the area part folded into an
equivalent perimeter. The stage then draws 26 pA in standby. The area part of
the saturation current is left out by this, so a forward-biased well conducts
less in simulation than in silicon. That is listed on signoff/pending.

5.2 Forward-biased wells stop the run
-------------------------------------

Every kit level-3 diode with a perimeter stalls ngspice ("timestep too
small") once forward-biased by about 0.27 V. With a 0.8 pF capacitor on W and
wider pump PMOS, V(k-1) led W by 0.36 V at the first clock edge and the run
stopped at 0.545 us. W lost its capacitor, the deep n-well was sized to the
NMOS pair (15 x 10 um) and the well-bias devices MWA and MWB became 6 um wide.
The worst V(k-1) - W is now 0.24 V (stage 4, first edge, tt). A forward-biased
well therefore ends a run rather than passing unseen.

5.3 Floating n-well in standby
------------------------------

With every node at VDD the bulk-biasing PMOS were all off, W had no DC path
and the operating point did not converge. MWG ties W to the stage output
while the switch gate is low (standby and exit).

5.4 Switch gates held low at enable
-----------------------------------

With a long-L latch (two 0.42/20 PMOS in series) the switch gate stayed near
0 V for 200 ns after PRE_N fell, every stage was shorted at the first clock
edges and VOUT crawled. MPA (0.42/1) now lifts the gate to W within about
10 ns, and CLOSE kicks GB up through a 4 x 4 um MIM (3.5 x 3.5 um since
5.13) so that MPA is off while the 2 uA ladder pulls the gate down in the
exit.

5.5 Ladder node floating up
---------------------------

The cascode p-well sat over a deep n-well on W, whose reverse leakage charged
the ladder node until MNE of stage 4 saw 5.5 V from drain to source. The
cascode p-wells now sit over a deep n-well on CAS, so the node stays below
CAS + 0.3 V and MNE sees 4.08 V at most (tt).

5.6 Stage-4 well forward-biased in the exit
-------------------------------------------

The output switch pulled VOUT 0.29 V below V(3) while the chain collapsed.
MSO was made three times wider (6 um), and V(3) - W4 now stays below 0.1 V in
the exit.

5.7 Pump PMOS gate drive
------------------------

At the end of each transfer a pump PMOS sees only V(k) - V(k-1), about
1.05 V, against \|Vtp\| of 1.0 to 1.2 V. At 40 uA the tt pump collapsed to
2.5 V and start-up took 8 us. MP1 and MP2 became 3 x 10/0.5, which brought
start-up to 5.76 V down to 7.0 us after enable at tt (scratch deck with a
behavioural clock gate). At ss_cold the same deck took 15.3 us, so start-up
at ss_cold is open and listed on signoff/pending. A PMOS gate drive below
VIN is the likely cure.

5.8 Pump pair gate drive
------------------------

The pump bench of the first cut, with VOUT held by a DC source and ideal
phases, gave 22.3, 21.9, 20.4 and 14.8 uA at 4.0, 5.0, 6.0 and 6.5 V at
ss_cold, because each pump PMOS took its gate from the opposite node of its
own stage and stopped once its node had fallen to V(k-1) + \|Vtp\|. Four
attempts followed, each on a scratch deck of nb_pump with ideal phases and
VOUT forced.

1. The PMOS gates were AC-coupled from two new gate phases GP1 and GP2, which
   are low only inside their phase's high time, and clamped to VOUT through
   a PMOS gated by the node. The tt current at 5.0 V fell from 42.3 to
   38.3 uA. The PMOS now emptied its node into VOUT, so the opposite node
   ended at VOUT and the cross-coupled NMOS that refills from VIN was left
   with V(k) - V(k-1) of gate drive.
2. The NMOS gates were AC-coupled from the opposite phase as well and
   clamped to VIN through an NMOS gated by the node. At 6.0 V the tt current
   fell to 25.8 uA. Both clamps need a stage step above a threshold to
   conduct, so the gate nodes drifted (one PMOS gate sat at 0.64 V with its
   node at 5.2 V).
3. Each pair of gate nodes got cross-coupled clamps, MKA/MKB to VOUT and
   MLA/MLB to VIN, so that a gate is reset exactly while the other one is
   driven. The load line reached 44.1, 33.1 and 22.1 uA at 4.0, 5.0 and
   6.0 V at ss_cold, within 10% of a lossless stage, and 48.1 uA at 5.0 V at
   tt. Started from standby, the first clock edges stopped the run at
   ss_cold (see 5.9).
4. With the deep n-well on VIN and the well bias on the boosted gates (5.9)
   the scratch start-up from standby reached 5.76 V in 7.4 us of pumping at
   ss_cold, and 7.6 us with the gate phases moved to the very edges of their
   phases.

The bootstrap capacitors are 16 x 16 um (PMOS gates, about 0.55 pF against
0.1 pF of gate) and 9 x 9 um (NMOS gates). The pump bench, now driven by
nb_clkgen, gives 68.6, 54.4, 44.1, 33.1, 22.2, 19.6 and 16.8 uA at VDD, 3,
4, 5, 6.0, 6.24 and 6.5 V at ss_cold, with a start-up integral of 7.78 us,
and 4.92 us at tt (`signoff sim signoff/nest_boost.toml pump`, schematic).

5.9 Stage input above its well at the first edges
-------------------------------------------------

With the deep n-well of each pair on W, the scratch start-up from standby
stopped within the first clock cycle at every corner ("timestep too small").
The boosted PMOS of stage k lifts V(k) with its node, while W of stage k+1
follows its own nodes only through MWA and MWB, which needed a threshold of
difference between A and B. V(3) rose 0.27 V above W(4) and the pw2dn diode
stalled the solver, as in 5.2. In silicon that junction would forward-bias
and inject into the substrate. MWA and MWB 12 and 20 um wide did not cure it
once the gate phases moved. The deep n-well now sits on VIN with the pair's
p-well, so that junction has no bias at all, and W is a plain n-well. MWA and
MWB take their gates from the boosted PMOS gates, so W follows a node exactly
while that node transfers. The kit's substrate diode (ps2dn) stands for both
the deep n-well and the n-well junctions to the substrate.
5.10 Pump capacitors above the generator's limit
------------------------------------------------

Magic's MIM generator in the PDK clamps each side to 30 um, and CA and CB are
35 x 35 um. The layout script lifts that limit for them, because neither the
KLayout deck nor Magic's full rules has a largest MIM size, and the drawn
core passes drc in signoff/nb_pump.toml. Each pump capacitor is extracted as
one 35 x 35 um device, as the schematic has it.

5.11 Well diodes in the LVS reference
-------------------------------------

Magic extracts no device for a well junction, so the parasitic well diodes of
the schematic (D1 to D4 in each stage, DO1 and DO2) had nothing to match in
the layout. On a one-transistor case (an nfet_g5v0d10v5 in a p-well over a
deep n-well) signoff's lvs failed with "model__parasitic__diode_ps2dn: 0 in
the layout, 1 in the schematic" and passed with the two diode instances
taken out of the reference. The diodes have left the schematics. Every bench
now runs on the extracted core, which keeps each well junction as a
capacitance only, so a forward-biased well no longer stops a run (5.2). The
pair's p-well cannot forward-bias into its deep n-well, which sits on the
same net (5.9), and the cascode p-wells sit below the deep n-well on CAS,
because each is the source of an NMOS whose gate is CAS.

5.12 Boosted NMOS gate left high through the exit
-------------------------------------------------

The re-enable bench at tt read stress_v = 5.53 V, across gate and source of
MN1 in stage 4 at 8.16 us, 0.5 us into the restart at the minimum off time
(`signoff sim`, reenable, tt, extracted core). The clamps MLA and MLB hold
one gate node at VIN while the other one is high, so when the clock stopped
the node that was high last (NGA of stage 4 at 4.55 V) stayed there while
the stage collapsed to 1.85 V. The first PH1 edge of the restart lifted it
to 6.2 V with A pushed below VDD. Each stage now has two more exit switches,
MSNA and MSNB (1/0.5 um PMOS on W, gate on G), that tie NGA and NGB to VIN
whenever the other switches close. The drawn core passes drc and lvs with
them (`signoff run signoff/nb_pump.toml --only drc,lvs,pex`).

5.13 Kick node above its n-well in the exit
-------------------------------------------

The switch latch node GB has no pull-down in regulation, so it stays where
the MCH diodes and the last OPEN pulse left it. Scratch copies of the stage
and pump benches with every node saved (build of 6c6ac59) showed GB rising
above W in two ways. Once G had fallen, GB followed the collapsing W only
through MPB, and the 0.42/8 device let it lag by up to 0.43 V (stage 4,
stage bench at ff_hot). On the CLOSE edge itself, the pump bench at ff_hot
took GB of stage 3 to 0.84 V above W at 19.108 us, because the forced step
of VOUT from 6.5 to 6.0 V and the clock stop had lowered W by about 1.2 V
while GB stayed put. MPB is now 0.42/4 and CK 3.5 x 3.5 um. The table below
gives the largest GB - W of any stage (scratch copies of the `signoff sim`
runs of this build).

.. list-table::
   :header-rows: 1

   * - Case (V)
     - 0.42/8, 4 um
     - 0.42/4, 3.5 um
   * - Collapse, stage bench, tt / ss_cold / ff_hot
     - 0.32 / 0.22 / 0.43
     - 0.13 / 0.09 / 0.19
   * - Collapse, pump bench, tt / ff_hot
     - 0.31 / 0.37
     - 0.13 / 0.16
   * - CLOSE edge, stage bench, ff_hot
     - 0.28
     - 0.19
   * - CLOSE edge, pump bench, ff_hot
     - 0.84
     - 0.78

The 0.85 V kick at ss_cold still turns MPA off, and every stage and pump row
is met at the three corners. The pump bench at ff_hot is not cured. A kick
small enough for it (2 x 2 um, 0.29 V above W) leaves MPA on at ss_cold
until the output switch has pulled VOUT down, after 294 ns, so no capacitor
size serves both benches. GB needs a pull-down that follows W in
regulation, and gb_kick stays on signoff/pending.

5.14 Bootstrapped nodes beyond their wells at every clock edge
--------------------------------------------------------------

The junction scan that every bench now prints (forward_bias_v) reads 1.15
to 1.26 V in each bench that holds the pump core, at every corner: 1.20 to
1.26 V in the pump bench, 1.16 to 1.18 V in the stage bench and 1.16 to
1.19 V in the rail, re-enable and reset benches (sign-off of be54ea1, Gear
rule). The trapezoidal rule read 1.05 to 1.13 V in the same benches. The
forward bias is
a clock-edge transient of the stage itself. A rising phase lifts A or B by
nearly the full swing before its gate phase turns the pump PMOS and MWA or
MWB on, so the node runs about 1 V above W for a few nanoseconds. A falling
phase takes the node as far below VIN, the pair's p-well, before the
boosted NMOS refills it, and the boosted gate nodes PGA, PGB, NGA and NGB
are kicked past W in the same way through the devices that clamp them
(MKA, MKB, MSNA, MSNB). Three attempts, each on scratch copies of the pump
bench at tt with the stage edited in its schematic netlist and the
trapezoidal rule, are given below with the largest forward bias over the
whole run and over the forced-VOUT part (8 to 20 us).

1. The kick and latch of 5.13 (committed): 1.09 V, the same as before, set
   by the pair's NMOS drain below VIN (MN2 of stage 1).
2. Cross-coupled well devices beside MWA and MWB (a 6 um PMOS from A to W
   with its gate on B, and its twin), so that W follows the rising node
   during the phase edge: 1.13 V over the run and 0.99 V in regulation. A
   above W is gone in regulation, and the NMOS drains below VIN and the
   boosted gate nodes remain. With 12 um devices, 1.18 and 0.99 V.
3. Attempt 2 with the pair's p-well moved off VIN onto a node held at the
   lower of A and B by cross-coupled 6 um NMOS: 1.11 V over the run and
   0.99 V in regulation, now set only by the boosted gate nodes above W
   (MSNA, MSNB, MKA and MKB). The load line moved by less than 1%
   (startup_us 4.86 against 4.83 us).

Keeping every junction within 0.3 V needs each bootstrapped node clamped to
a well that follows it, which is a new stage and a new layout. The rows
stage_forward_bias, pump_forward_bias, rail_forward_bias,
reenable_forward_bias and reset_forward_bias stay on signoff/pending with
these figures.

6 Rail testbench
================

6.1 Run time of the rail
------------------------

A rail run is budgeted at 15 minutes of one core. Three settings were tried.
With the kit's plain cells, a 2 ns maximum step and default tolerances, the
sequencer alone took about 28 s of CPU per simulated microsecond, about
21 minutes for the 46 us timeline before any analog block. With extracted
kit cells and a 10 ns maximum step, the first 4 us of the whole rail took
148 s (KLU) with 3,761 timepoints. With reltol = 3e-3 as well, the same 4 us
took 108 s with 2,357 timepoints, and the whole run at tt took 25 minutes
with eight rail runs sharing eight cores (sign-off run of commit 4217d8f).
The target is still missed and stands on signoff/pending. The sequencer's
829 transistors are most of the load, so a smaller sequencer is the next
step.

6.2 Run time at the default tolerance
-------------------------------------

At the default tolerance a whole rail run takes 39 to 43 minutes of one core
at each corner with eight runs sharing the cores (`signoff sim` runs of this
build). Scratch copies of the rail deck at tt gave the split below.

.. list-table::
   :header-rows: 1

   * - Deck, first 8 us at tt
     - CPU (s)
   * - default, 10 ns largest step
     - 273
   * - 5 ns largest step
     - 268
   * - 2 ns largest step
     - 305
   * - `.option bypass=1`
     - 256
   * - standby only (EN low)
     - 99
   * - sequencer replaced by ideal sources
     - 29

Matrix load, which is device evaluation, took 183 s of 245 s, and the
sequencer holds about 800 of the 1,200 transistors. Over the first 25 us
bypass saved 12% (990 s against 1,123 s). It is not used, because its effect
on the rail's figures was not measured in full. The locked rows need eleven
rail runs and the project rows six more re-enable and reset runs, so the
whole sign-off is well above its 45 minute aim (see the README).

6.3 Sequencer flops losing their state in a long step
-----------------------------------------------------

At ff_hot, in a quiet window between bursts, one 10 ns step took every
sequencer flop to its reset state with no input moving: PRE_N and PRE_O rose
together at 16.1 us with EN high and VOUT fell to VDD (rail run, ff_hot,
default tolerance). The same deck run again to 16.3 us with more nets saved
did not repeat it, so the event follows the step sequence, not the circuit.
In the reset bench a 10 ns step lost the tail count after a reset at tt, so
DIV_EN never fell. The rail bench now holds the step to 5 ns, which cost no
time in the scratch runs above, and the re-enable and reset benches to 2 ns.
The rail at ff_hot then regulated (5.994 V mean, 92.6 mV ripple).

6.4 Trapezoidal ringing that flipped single flops
-------------------------------------------------

The 5 ns step of 6.3 did not cure the lost states. The sign-off run of commit
8976188 read a ripple of 2002 mV at ss_cold, and the same deck run here
(`signoff sim`, rail, ss_cold) gave a mean of 4.53 V: at 23.23 us the flop
that drives CMP_EN and DIV_EN fell from 1 to 0 within one 1.56 ns step, with
its clock stopped, its D input high, SET_B at 1.62 V and no other flop moving.
The divider opened and the clock driver stopped with READY still high. The
run repeats bit for bit on this machine, so a copy with the flop's inner nets
saved showed the step. For tens of steps before it, every logic node of the
sequencer alternated in sign from one step to the next by 40 to 50 uV and
never decayed, which is the trapezoidal rule's undamped mode on nodes of a
few femtofarads. Their charge is far below chgtol, so the truncation error
test never sees them, and at the step where VOUT moved the Newton solution
landed in the latch's other state. Two scratch runs at tt with the supply at
1.62 V lost flops in the same way: with a 10 ns step PRE_O, DIV_EN and PRE_N
changed at 21.5 us, and with the sequencer's clock gates rewired (a timing
trial) PRE_O rose alone at 23.9 us.

ngspice's xmu option damps the trapezoidal rule: with xmu = 0.45 the undamped
mode shrinks by a factor of 0.82 in every step. The three decks that lost a
flop ran through with xmu = 0.45 and kept every state. The same 25 us deck at
tt gave the figures below (scratch runs of this build, 1.62 V supply).

.. list-table::
   :header-rows: 1

   * - Figure, 15 to 25 us
     - xmu = 0.5
     - xmu = 0.45
   * - Mean VOUT (V)
     - 5.9929
     - 5.9928
   * - Settling time (us)
     - 6.866
     - 6.865
   * - Ripple (mV)
     - 53.9
     - 59.0
   * - Newton iterations
     - 163,983
     - 144,801
   * - Rejected time points
     - 8,219
     - 6,074

The ripple over a 10 us window is set by where the few largest bursts fall
against the clock, and it moved by 9%; which of the two is nearer the truth
was not measured. The whole rail deck with xmu = 0.45 then regulated at all
three corners with no flop lost (`signoff sim`, rail, commit 225cd57, one run
a corner): 6.004 V and 61.0 mV at tt, 5.997 V and 50.0 mV at ss_cold, and
5.993 V and 60.2 mV at ff_hot. With xmu = 0.45 a 5 ns step in place of 2 ns
moved no figure of the re-enable or reset bench at tt by more than 0.1% and
saved only 7% of their time, so both keep 2 ns.

The damping does not remove the fault. In the whole sign-off of commit
7214080 the rail runs with pdis = 1 at ss_cold and ff_hot lost the state of
the EN synchroniser with EN high: READY fell at a clock edge (32.25 and
27.25 us), the stop sequence ran, and the rail restarted, which gave 829 and
2626 mV of ripple in those two runs. The other fifteen long runs, every one
behind a binding row among them, kept every state. The fault stays on
signoff/pending (sequencer_flips). The option is kept because the plain rule loses the
sequencer's state, not for the time it saves. It is set in the three decks
that hold the transistor sequencer (rail, reenable, reset); the block
benches, which have no flop, run the plain rule.

6.5 Length of the whole sign-off
--------------------------------

The sign-off run of commit 8976188 took 7130 s and failed on the ss_cold
ripple of 6.4. With the eight cores taken one run each, the eleven rail runs
came in two waves behind one another. Three changes were tried against that:

1. The stress routine reads a rail raw file in 36 s in place of 113 s
   (same output, tcltest cases pass). Kept.
2. xmu = 0.45 cut the Newton iterations of a rail run by 12% (6.4). Kept
   for the flops' sake.
3. `make test` started up to 16 runs at once (`signoff run -j 16`), so that
   the seventeen long runs would share the cores from the start. In the
   whole `make test` of commit 7214080 on a clean clone (started 22:02,
   with the crossed-corner sweep of 225cd57 beside it on one core), each run
   got about half a core and took the wall time below (run.sp written to
   run.log last written). The rail with a 30 uA load pumps almost without
   pause and was still running after 115 minutes. The pump bench,
   started late behind the long runs, reached its 30-minute time-out at tt
   and ss_cold, so that run failed. Taken back: `make test` again runs one
   run a core.

.. list-table::
   :header-rows: 1

   * - Bench, commit 7214080, 16 runs at once
     - Runs
     - Wall time each (min)
   * - rail
     - 11
     - 82 to 103, and the 30 uA run 115
   * - reenable
     - 3
     - 66 to 78
   * - reset
     - 3
     - 42 to 48
   * - stage
     - 3
     - 15 to 19
   * - pump
     - 3
     - 28 at ff_hot; killed at 30 at tt and ss_cold
   * - clkgen, divider, comparator (33 runs)
     - 39
     - 2 or less

Commit 7152c94, with changes 1 and 2 and one run a core, took 99 minutes
on the CI machine (5949 s), still above the 90-minute budget. Notes 4.4 and
6.6 give what followed.

6.6 Stronger damping tried and taken back
-----------------------------------------

The sign-off of commit 7152c94 took 99 minutes on the CI machine (5949 s),
still above the 90-minute budget, and at xmu = 0.45 two stretch runs of the
sign-off of 7214080 had lost a flop's state (6.4). With xmu = 0.45 a ringing
mode shrinks only by a factor of 0.82 from one step to the next, and with
xmu = 0.3 by 0.43. Commit 658465f set xmu = 0.3 in the three decks that hold
the sequencer, with the smaller sequencer of 4.4. The 25 us deck of 6.4 with
the new sequencer gave the figures below at tt and 1.8 V (scratch copies of
the rail deck, four runs sharing the cores). The last column is a finer run:
the plain rule with reltol = 1e-4, ten times tighter than the default.

.. list-table::
   :header-rows: 1

   * - Figure, 15 to 25 us
     - xmu = 0.5
     - xmu = 0.45
     - xmu = 0.3
     - finer run
   * - Mean VOUT (V)
     - 6.0040
     - 6.0040
     - 6.0032
     - 6.0046
   * - Ripple (mV)
     - 61.7
     - 59.4
     - 59.0
     - 62.1
   * - Settling time (us)
     - 5.013
     - 5.013
     - 5.058
     - 5.059
   * - Newton iterations
     - 132,998
     - 126,347
     - 124,704
     - 389,933
   * - Time points
     - 28,330
     - 25,756
     - 23,654
     - 89,265
   * - CPU (s)
     - 870
     - 830
     - 808
     - 3,040

Against the finer run, every setting gives the mean within 0.02%; the
settling time of xmu = 0.3 is within 0.02%, where the plain rule and
xmu = 0.45 read one half-cycle (46 ns) early; the ripple of xmu = 0.45 and
0.3 reads 2.7 and 3.1 mV (4 to 5%) low. The ripple over a 10 us window moves
by up to 9% with any change of the step sequence (6.4), so one run each does
not show a bias.

The whole `make test` of 658465f on a clean clone failed. Six of its
seventeen long runs lost or disturbed the sequencer's state, against two at
xmu = 0.45 in the sign-off of 7214080:

- rail, mismatch sample 1, tt: at 25.36 us, within one 2.1 ns step and with
  no clock edge, every logic node of the sequencer took its opposite value
  at once (enable_meta, pump_meta, READY, the state bits and the gated
  clocks among them) as the comparator reached its trip point. The stop
  sequence ran and the rail restarted: mean 5.528 V and ripple 4025 mV,
  which failed the rows vout_mean_mismatch and ripple_mismatch. A copy of
  that deck, run again with every net saved, repeated the event at the same
  time point.
- rail, 30 uA, tt: the EN synchroniser read low at the clock edge at
  16.55 us with EN high, and the enable sequence ran twice (ripple 1230 mV).
- rail, pdis = 1, ss_cold: the same at the clock edges at 22.35 and
  29.75 us (ripple 759 mV).
- rail, pdis = 1, ff_hot: the same at 5.35 us, and at 39.53 us READY and
  DIV_EN fell and rose again within 6 ns (ripple 179 mV).
- reenable, ss_cold: DIV_EN fell for 40 ns at 4.91 us during the first
  start, which then took 9.86 us against 7.87 us before.

That run took 92 minutes (5494 s), with one or two scratch runs beside it
for about an hour (the finer run above and the copy of sample 1). A whole
rail run took 37 to 46 minutes of wall time with the 10 uA load and the 30 uA run
53 minutes, against 82 to 115 minutes with 16 runs at once in the sign-off
of 7214080.

The decks are back at xmu = 0.45, with the smaller sequencer kept. The whole
`make test` of that commit, 6521bc3, on a clean clone ended SIGNOFF OPEN,
with every binding and mismatch row met, and one long run (rail, pdis = 1,
ff_hot) lost the sequencer's state (4.5). It took 94 minutes (5664 s), with
two crossed-corner pump runs beside it for 16 minutes (7.1), still above the
90-minute budget. Each run took the wall time below, one run a core.

.. list-table::
   :header-rows: 1

   * - Bench, commit 6521bc3, one run a core
     - Runs
     - Wall time each (min)
   * - rail
     - 11
     - 36 to 49, and the 30 uA run 64
   * - reenable
     - 3
     - 30 to 35
   * - reset
     - 3
     - 16 to 19
   * - pump
     - 3
     - 9
   * - stage
     - 3
     - 5 to 6
   * - clkgen, divider, comparator (39 runs)
     - 39
     - 1 or less

The flips stay on signoff/pending (sequencer_flips), and so does the run
time (rail_runtime).

6.7 Flops lost in the step where PUMP fell
------------------------------------------

The whole `make test` of 807ac69 (the 704-transistor sequencer of 4.5) on a
clean clone was stopped after 62 minutes, because two of its first nine
rail runs had lost the sequencer's state and failed binding rows: the rail
at ss_cold (mean 5.381 V, ripple 4002 mV) and the 30 uA stretch run at tt
(5.486 V, 4103 mV). In both, READY, PRE_N and DIV_EN changed at once
(30.236 and 36.134 us) in the one step in which the comparator's output
fell from VDD to ground, a step of 3.4 ns at ss_cold and 3.9 ns at tt. The
next clock edge took the unused code to TAIL, since the clock now runs
on any code but RUN (4.5), and pumping began again 0.22 us later from a
partly discharged VOUT, inside the regulated window. The case of 6.6
(mismatch sample 1, 2.1 ns step) fell at the comparator's trip in the same
way.

The ss_cold deck repeats the event at the same time point. A copy with the
sequencer's nets saved shows twelve of its sixteen flops taking their
opposite state within that step (the four synchroniser flops, armed, READY,
three state bits and three bits of the tail count), while EN, CLK and VDD
stayed within 0.6 mV. The trip is the comparator's positive feedback
resolving in much less than a nanosecond. The trapezoidal rule with a step
many times that time constant can resolve a regenerative node either way,
and the Newton solution of that step landed with the latches inverted; this
reading was not tested further. The same deck was run to 31 us with only
the largest step changed (scratch copies, seven runs sharing the cores):

.. list-table::
   :header-rows: 1

   * - Rail at ss_cold, to 31 us
     - 5 ns (deck of 807ac69)
     - 2 ns
     - 1 ns
   * - Sequencer state
     - lost at 30.236 us
     - kept
     - kept
   * - Mean VOUT, 20 to 30 us (V)
     - 5.99798
     - 5.99752
     - 5.99757
   * - Ripple, 20 to 30 us (mV)
     - 52.08
     - 53.34
     - 51.58
   * - Time to 5.76 V (us)
     - 7.8657
     - 7.8656
     - 7.8670
   * - Time points
     - 37,143
     - 43,532
     - 55,032
   * - CPU (s)
     - 1,419
     - 1,548
     - 1,700

The Gear rule (method = gear), which damps stiff modes, had not reached
31 us on the same deck after 37 minutes, against 24 minutes for the
5 ns setting, so it would not fit the sign-off's time and was
stopped there.

The rail deck was then held to 2 ns, as the re-enable and reset decks have
been since 6.3. Those six runs, at xmu = 0.45 and 2 ns, had kept every state
in the sign-offs of 7214080 and 6521bc3, where the rail runs at 5 ns lost it
three times in twenty-two. The whole `make test` of 6cb3d30 with that deck
took 88 minutes (5296 s) here with nothing beside it, and ended SIGNOFF FAIL
on one run: the rail at ff_hot lost the sequencer's state at 35.528 us, in a
1.2 ns step two steps after the comparator's output had fallen (mean
5.697 V, ripple 3810 mV). The other sixteen long runs kept every state and
met their rows, the rail at ss_cold and the 30 uA run among them. The 2 ns
step therefore moves the fault rather than removing it. It is kept, at 9%
more CPU, because it removed the one event that repeats bit for bit.
Against the 5 ns runs of 6521bc3, whose sequencer was still the
695-transistor one, the means at tt and ss_cold moved by 0.02% or less, the ripples
by up to 3.6%, and the settling time at ff_hot from 3.906 to 3.557 us. This
is the fourth recorded attempt, and sequencer_flips stays on
signoff/pending. Each run of that sign-off took the wall time below, one
run a core (run.sp written to run.log last written).

.. list-table::
   :header-rows: 1

   * - Bench, commit 6cb3d30, one run a core
     - Runs
     - Wall time each (min)
   * - rail
     - 11
     - 33 to 45, and the 30 uA run 56
   * - reenable
     - 3
     - 26 to 29
   * - reset
     - 3
     - 15 to 16
   * - pump
     - 3
     - 10 to 11
   * - stage
     - 3
     - 6 to 7
   * - clkgen, divider, comparator
     - 39
     - 1 or less


6.8 Lost sequencer states closed by co-simulation
-------------------------------------------------

Notes 6.3 to 6.7 tried a shorter step, two damping factors of the
trapezoidal rule and a smaller sequencer, and each moved the lost states
without removing them. The flops of the transistor sequencer took their
opposite state in one time step, with no clock edge and no input moving,
and the same deck lost its state at different times on different machines
(35.53 us at ff_hot on one, none to 37 us on another). The cause is
numerical: nodes of a few femtofarads whose charge lies far below chgtol,
in a deck of 46 us with steps many times their time constants.

The rail, re-enable and reset decks now run the sequencer's Yosys gate
netlist on the kit's functional cell models in Icarus, through ngspice's
d_cosim (spice/nb_seq_cosim.spice). The bridges switch at VDD/2, drive the
corner's VDD with the edges that the kit cells give into the rail's loads
(benches/logic.spice at tt), and load each input with the kit cells' pin
capacitance. Each deck sets xtrtol = 7, because any XSPICE device lowers
trtol to 1 for the whole circuit. The sequencer's transistors, extracted
from the kit's layout, run alone in the logic deck, whose outputs are
checked edge by edge against the RTL and whose current the rail bench adds
to the analog current (rows logic_errors, logic_current and logic_standby).
The table below compares the co-simulated rail, on the circuit of 6cb3d30
with the plain trapezoidal rule and the 2 ns step (`signoff sim` of scratch
builds of this work, before the clock driver of 2.5), with the transistor
sequencer in the sign-off of 6cb3d30.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, transistor
     - tt, co-simulated
     - ss_cold, transistor
     - ss_cold, co-simulated
     - ff_hot, transistor
     - ff_hot, co-simulated
   * - Mean VOUT (V)
     - 6.004
     - 6.0041
     - 5.997
     - 5.9973
     - 5.697 (state lost)
     - 5.9937
   * - Ripple (mV)
     - 60.65
     - 61.01
     - 53.34
     - 51.65
     - 3810 (state lost)
     - 84.34
   * - Settling time (us)
     - 5.014
     - 5.061
     - 7.865
     - 7.867
     - 3.557
     - 3.559
   * - Discharge time (us)
     - 0.6777
     - 0.6781
     - 0.7383
     - 0.7364
     - 0.6505
     - 0.6540
   * - Stress (V)
     - 4.239
     - 4.241
     - 4.406
     - 4.408
     - 4.296
     - 4.324

The co-simulated supply current is the analog part alone (94.7 uA at tt
against 95.4 uA with the transistor sequencer), and the logic deck gives
the sequencer's 1.2 uA beside it. At ff_hot the sign-off of 6521bc3, whose
sequencer kept its state, read 5.993 V and 70.9 mV; the ripple over the
window moves with where the largest bursts fall (6.4). No co-simulated
whole-rail run of this work has lost a sequencer state, and the lost states
are closed: the logic deck's error row and the rail's count of precharge
commands while enabled (precharge_commands) guard what is left, the
latches of the stages and the comparator, which stay transistors.

6.9 Clock driver node thrown past the rails by the trapezoidal rule
-------------------------------------------------------------------

With the sequencer co-simulated and the plain trapezoidal rule, the rail
at ff_hot read excursion_v = 3.88 V: in the one 1.06 ns step that followed
the comparator's output falling, the inner node of a phase-request NMOS
stack of nb_clkgen (g1_s1) went from 1.14 to 5.84 V, and the clock
driver's nodes rang in sign from step to step afterwards, as the
sequencer's had in 6.4. With the resized stacks of 2.5 the same deck read
3.37 V at 15.0 us, a 1 ns step still read 2.23 V, and the clock driver
bench with its 0.1 ns steps never showed it. The node had both of its
NMOS off or weakly on, so nothing but a femtofarad of junction held it,
and the rule's undamped mode, excited by the comparator's sub-nanosecond
edge, put the Newton solution 4.7 V away.

The three whole-rail decks now integrate with the Gear rule
(method = gear), which damps that mode, and keep the 2 ns step. The table
below compares the rules on the rail at tt with this clock driver
(scratch copies of the rail deck of this build, one run a core with six
or seven runs sharing the machine). The finer run is the trapezoidal rule
with reltol = 1e-4.

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - Trapezoidal
     - Gear
     - Finer run
   * - Mean VOUT (V)
     - 6.00462
     - 6.00475
     - 6.00472
   * - Ripple (mV)
     - 61.45
     - 62.16
     - 62.06
   * - Settling time (us)
     - 5.0599
     - 5.0147
     - 5.0601
   * - Discharge time (us)
     - 0.6775
     - 0.6780
     - 0.6781
   * - Analog supply current (uA)
     - 95.96
     - 91.76
     - 94.48
   * - Stress (V)
     - 4.2382
     - 4.2426
     - 4.2431
   * - Clock driver excursion (V)
     - 3.00
     - 0.20
     - 0.21
   * - CPU (s)
     - 404
     - 610
     - 912

The Gear rule gives the mean, ripple, discharge and stress within 0.2% of
the finer run, reads the settling time 0.9% early and the supply current
2.9% low, and costs half as much CPU again as the trapezoidal rule. The
finer run is no option at eleven rail runs a sign-off. The rows that these
figures bear on keep large margins (5.02 against 15 us, 92 against
250 uA), and the settling and current figures of the README name this
reading.

The whole sign-off of 24ef14f, with the block benches still on the
trapezoidal rule, found the same fault in the stage and pump benches at
ff_hot: at a rising PCLK edge the inner node of the PMOS stack that starts
PH2 (n2_s1) went from 1.98 to -0.72 V in three steps of 0.16 ns while the
clock driver's nodes rang, and stayed there (excursion_v 0.96 and 0.73 V).
Both benches now use the Gear rule at their own 0.5 ns step. On copies of
those runs at ff_hot the excursion fell to 0.26 and 0.27 V. The Gear rule
moved the pump's load line by 1.0 to 1.5% (69.1 against 68.2 uA at 5.0 V,
startup_us 3.28 against 3.32 us) and the stage's exit distances by less
than 0.1%, and it read the top stage's reverse charge as 0.002% of the
forward charge where the trapezoidal rule read 0.28%, both far inside the
5% row. With a 2 ns step the Gear rule read the load line 5% low, so the
block benches keep 0.5 ns. The clock driver bench, whose 0.1 ns step never
showed the fault, keeps the trapezoidal rule.

6.10 Length of the whole sign-off
---------------------------------

The whole `make test` of be54ea1 on a clean clone took 44.3 minutes
(2656 s) on eight cores here, with nothing beside it, against 88 minutes
for 6cb3d30 with the transistor sequencer. The two configurations run side
by side, and the rows are ordered so that the longest runs start first.
The table below gives each bench's runs in that sign-off (wall time from
the run's netlist to its last file, one run a core).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time each (min)
     - Total (core-min)
   * - rail (rail deck, stress routine, logic deck)
     - 11
     - 15 to 19, and the 30 uA run 23
     - 188
   * - pump
     - 3
     - 15 to 16
     - 46
   * - stage
     - 3
     - 10 to 11
     - 31
   * - reenable
     - 3
     - 8 to 10
     - 27
   * - reset
     - 3
     - 4 to 6
     - 15
   * - comparator (30 mismatch samples among them)
     - 33
     - 0.6 to 1.0
     - 25
   * - clkgen, divider
     - 6
     - 1.3 or less
     - 3

In each rail run the rail deck takes about 11 minutes with the Gear rule,
the logic deck about 3 minutes and the stress routine about 10 s, where the
interpreted routine of 6.5 took more than two minutes with the junction
figures added (it now compiles one scan procedure for the raw file's
columns). The margin against the 45-minute budget is small. The Gear rule
costs half as much CPU again as the trapezoidal rule (6.9), and
`.option bypass=1`, which saved 26% of a rail run at tt, moved the ripple by
7.5% and the standby stress by 4.6%, so it was not kept. KLU saved 26% of
the pump bench and 15% of the stage bench but moved their exit distances of
about 1 uV by 7%, and the comparator ran slower with it, so neither bench
takes it.

6.11 Bridges from the netlist that ships
----------------------------------------

The logic deck now runs the flow's final netlist, whose port buffers (buf_2)
and clock tree switch the outputs about twice as fast as the Yosys cells
did, while the whole-rail decks' bridges still took their edges from the
Yosys netlist (PRE_N rose in 1.44 ns against 0.71 ns). The bridges and the
input loads now come from the final netlist's logic deck at tt. On scratch
copies of beaf3a5 at ff_hot, where the faster edges matter most, the rail
read VOUT, ripple, settling and stress within 0.2% of the sign-off of
be54ea1, 0.2456 V of excursion against 0.2453 V and no logic error. The
re-enable and reset benches read 0.2465 V of excursion against 0.2463 V,
and the reset bench's stress fell from 4.30 to 4.17 V.

6.12 Length of the whole sign-off with the model and the sequencer
-------------------------------------------------------------------

The whole `make test` of 54916eb on a clean clone took 24.6 minutes (1473 s)
on eight cores here, with nothing beside it. The builds (xschem, Magic,
extraction, synthesis and the stock flow) run side by side with `make -j 4`
and took about a minute and a half. The rail bench runs its logic deck at
each corner itself and not again for the four mismatch samples, the 30 uA
load or PDIS high, whose rows read none of its figures, which leaves three
of the eleven rail runs with it. The table below gives each bench's runs in
that sign-off (wall time from the run's first file to its last, one run a
core). The same decks ran two to three times faster than in the sign-off of
be54ea1 (6.10), and a scratch rail run at tt earlier on the same day took
about 12 minutes with other work beside it, so the machine's speed, not the
decks, accounts for most of that.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time each (min)
     - Total (core-min)
   * - rail (rail deck, stress routine, logic deck at the three corners)
     - 11
     - 3.8 to 7.1
     - 54
   * - pump
     - 3
     - 5.0 to 5.1
     - 15
   * - model (load line, comparator, transistor start-up, model)
     - 3
     - 3.4 to 4.1
     - 11
   * - stage
     - 3
     - 3.4 to 3.5
     - 10
   * - reenable
     - 3
     - 2.6 to 3.5
     - 9
   * - reset
     - 3
     - 1.4 to 1.9
     - 5
   * - comparator (30 mismatch samples among them)
     - 33
     - 0.3
     - 10
   * - clkgen, divider, seq, flow
     - 8
     - 0.4 or less
     - 2

The three planted faults of signoff/nest_boost.toml took 498 s after the
rows, most of it the model bench at the three corners with the smaller pump
capacitors, whose transistor start-up at ss_cold runs to 19 us.

7 Crossed corners
=================

7.1 Pump bench cut off at the fast crossings
--------------------------------------------

The sweep of 225cd57 (`make crossed`, doc/crossed_corners.txt) ran beside a
whole sign-off on a full machine, and the pump bench at both fast crossings
(ff with 1.62 V and 85 C, and ff with res high and cap low) reached its
30-minute time-out after about 14 minutes of CPU, so no figure came out.
Both were run again with `signoff sim tests/crossed/crossed.toml pump
--corner NAME --samples 0 -j 1` on commit 658465f, whose blocks are those of
225cd57, two runs beside a whole sign-off (743 and 765 s of CPU, 15 and
16 minutes of wall time). Every pump row was met:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 85 C
     - ff, res high, cap low
     - Limit
   * - Start-up integral (us)
     - 5.48
     - 4.20
     - 10.5 or less
   * - Packet (mV)
     - 26.7
     - 39.9
     - 56 or less
   * - Current at 6.24 V (uA)
     - 25.4
     - 40.3
     - 12 or more
   * - Output switch (kOhm)
     - 1.25
     - 0.98
     - 9 or less
   * - Pumping nodes after the exit, A and B (mV)
     - 0.0016, 0.0017
     - 0.0012, 0.0012
     - 100 or less
   * - Stage outputs after the exit (mV)
     - 3.18
     - 2.34
     - 100 or less
   * - VOUT after the exit (mV)
     - 12.3
     - 9.2
     - 200 or less

The committed doc/crossed_corners.txt is the whole sweep of 225cd57 and
still shows those two runs as not measured; the sweep itself has not been
run again whole.

7.2 Crossed corners after the junction fixes
--------------------------------------------

The clock driver, comparator, divider and stage changed after the sweep of
225cd57, so the block benches were run again at the four crossed corners of
tests/crossed/crossed.toml, eight runs at once (`signoff sim
tests/crossed/crossed.toml clkgen stage pump divider comparator --corner
ss_cold_high,ff_hot_low,ss_cold_swap,ff_hot_swap --samples 0 -j 8` on
be54ea1). doc/crossed_corners.txt, which `make crossed` writes one run at a
time, still holds the sweep of 225cd57. Every row was met at every crossing
but two. The comparator drew 14.29 uA at ss with 1.98 V and -40 C and
13.38 uA at ss with 1.62 V, -40 C, res low and cap high (10.25 and 10.63 uA
at the fast crossings), above the 12 uA share that its row holds at tt
only, as in 225cd57. The stage and pump benches read forward_bias_v of up
to 1.30 and 1.37 V, the clock-edge forward bias of 5.14. Every excursion
row was met, the worst 0.27 V in the pump bench at ff with 1.98 V, 85 C,
res high and cap low.


8 Rail model
============

8.1 Stage capacitance twice the budget's estimate
-------------------------------------------------

The start-up budget and the pump bench's start-up integral take about 4 pF
of stage capacitance beside the 50 pF load. The model bench measures it as
the charge that the pump core takes from VOUT, beyond its settled load
line, when the held VOUT steps from one level to the next, summed from VDD
to 6 V. Most of that charge fills the inner stage nodes, which no sum of
capacitors at VOUT shows. It came to 9.68 pF at tt, 8.52 pF at ss_cold and
10.92 pF at ff_hot (`signoff sim signoff/nest_boost.toml model --corner
tt,ss_cold,ff_hot -j 2` on 06be608), and each of the five steps read within
0.3 pF of the others at tt. With it the model's start-up came within 4% of
the transistors at every corner, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (us)
     - Transistors (us)
     - Error (%)
   * - tt
     - 5.198
     - 5.014
     - 3.66
   * - ss_cold
     - 7.998
     - 7.864
     - 1.71
   * - ff_hot
     - 3.698
     - 3.560
     - 3.87

The pump bench's integral (4.71 us at tt against 5.01 us on the rail) is
still taken over 54 pF.

8.2 Load line at a coarser step
-------------------------------

The model bench's pump deck holds six levels (the pump bench's 6.24 V level
lies on the straight line between 6.0 and 6.5 V to 0.01%), lets each later
level settle for 1.3 us and averages the last 0.5 us, and saves only VOUT
and the source current. At a 1 ns step it read the load line 1.0 to 2.1%
below the pump bench at tt, so it keeps the 0.5 ns step. The currents of
the settings kept are compared with the pump bench at tt below.

.. list-table::
   :header-rows: 1

   * - Level
     - Pump bench (uA)
     - Model bench (uA)
     - Difference (%)
   * - VDD
     - 91.452
     - 91.403
     - -0.05
   * - 3.0 V
     - 76.261
     - 76.094
     - -0.22
   * - 4.0 V
     - 62.496
     - 62.380
     - -0.19
   * - 5.0 V
     - 49.468
     - 49.324
     - -0.29
   * - 6.0 V
     - 36.730
     - 36.588
     - -0.39
   * - 6.5 V
     - 30.353
     - 30.259
     - -0.31

Runs with 2.5 us levels at ss_cold and ff_hot showed the same settling. A
window ending 1.5 us after a step read within 0.34% of the settled current
from 3 to 5 V at both corners. The pump deck took 151 to 161 s of CPU at
the three corners, against 389 s for the pump bench at tt.

8.3 String parameter passed down in Icarus
------------------------------------------

Icarus 13 stops with "Unable to bind variable" when a module passes its own
string parameter to the model's CORNER, and takes it only as a literal.
The start-up testbench therefore gets its corner as a macro
(NB_RAIL_CORNER). Verilator takes either form.

8.4 Start-up runs ended at the row's limit
------------------------------------------

The model bench's transistor start-up deck ended 15 us after EN, and the
model's start-up testbench stopped at the same time, so a pump too weak for
the 15 us row stopped the bench with no figure rather than failing the row.
With the pump capacitors drawn at half their area (a scratch copy of
d54aa51 at ss_cold) the bench printed only "VOUT did not reach 5.76 V
within 15.0 us". The deck now runs to 40 us after EN, ending at its stop
once VOUT passes 5.8 V, and the testbench to 100 us, so that a start-up
past the row is measured and fails it. At half area the model then did not
reach 5.76 V within 100 us at ss_cold, where the pump's current at 5.76 V
falls below the 10 uA load and the divider's current together, so the
planted fault draws the pump capacitors at 60% of their area. There the
model read 19.85 us against 18.47 us for the transistors at ss_cold (7.5%
apart), which fails the 15 us row, and 6.40 us at ff_hot (scratch copies,
`signoff sim signoff/nest_boost.toml model` at each corner).
