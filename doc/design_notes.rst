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
