=====================================
Nest-boost design review
=====================================

1 Scope
=======

The plan was read against the specification by reviewers who took no part in
it, each working concrete cases by hand (headroom, range, start-up and
stability at the worst corner, the sequencer's sequences and the CPU time of
the longest run). Nothing was simulated at review time. A second reading of
the plan added two cases (R2.1 and R2.2). The first whole rail was then read
as netlists and waveforms, and the changed plan read once more, which added
R3.1 to R3.10. The corner closure was run again on a clean clone, with the
transistor sequencer and with its gate netlist co-simulated, and the changed
plan had a second reading, which added R4.1 to R4.12. The plan carries every
accepted fix.

2 Findings on the plan
======================

The table below gives each failing case, its severity, the fix and the test or
run that covers it, with its state in the current build. Unless a state says
otherwise it comes from the whole sign-off run of commit 7214080 on a clean
clone (`make test` with 16 runs at once), on the extracted pump core; that
run failed only through pump-bench time-outs (design note 6.5). States that
name 6521bc3 come from the whole `make test` of that commit on a clean clone,
one run a core, which ended SIGNOFF OPEN with every binding and mismatch row
met (README). States that name 6cb3d30 come from the whole `make test` of
that commit on a clean clone, one run a core, which ended SIGNOFF FAIL
because the rail at ff_hot lost the sequencer's state (design note 6.7).
"pending" means the covering run does not exist yet and the item is on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - DR1
     - The exit tied A and B to V(k-1) but left the stage outputs V(1) to V(3)
       charged, about 1.1 V above their inputs at ss_cold. The stage-4 p-well
       then sat 3.3 V above a deep n-well on VOUT, and a re-enable at ff_hot
       put 5.0 V on a stage-4 PMOS.
     - serious
     - A third precharge switch per stage from V(k) to V(k-1). The deep n-well
       under the pair now sits on VIN with the pair's p-well, so that junction
       has no bias (design note 5.9), and the well diodes have left the
       netlist because the layout cannot carry them (5.11). Exit switches on
       the boosted NMOS gates (5.12).
     - Rail figure standby_stage_excess_mv (0.2 V or less): met at every corner, 0.001 mV at most (ss_cold).
       Re-enable bench stress_v: 4.24 V at tt, 4.41 V at ss_cold, 4.20 V at ff_hot, met.
   * - DR2
     - A precharge switch whose gate drive stays inside the stage window never
       gets below V(k-1) and stops 1.18 V above it, so stress_v would read the
       same with PDIS high and low.
     - serious
     - The switch gate is pulled toward VSS through a clamped, cascoded path
       held no lower than W - 4.5 V. Every 5 V device is designed for 4.5 V
       between any two terminals.
     - Stage bench distances at the end of the exit, rows stage_exit_a,
       stage_exit_b and stage_exit_out: met at every corner, worst 0.0012 mV (A and B) and 3.41 mV (output, ss_cold). Rail stress_v with
       pdis = 1 (stress_conventional, printed), 6cb3d30: 4.33 V at tt, 4.48 V at ss_cold, 4.39 V at ff_hot, each run with every sequencer state kept.
   * - DR3
     - EN at 1 us fell inside the 32-cycle tail that follows reset and was
       acted on 2.7 us late, which pushed t_settle at ss_cold to 11.2 us.
     - serious
     - A rise of EN ends the tail at once. Only the stop, PRE_N and PRE_O
       steps cannot be interrupted.
     - Re-enable bench, both starts: first start 5.06, 7.87 and 3.61 us, restart 5.04, 7.75 and 3.55 us (tt, ss_cold, ff_hot), met.
   * - DR4
     - At 1.62 V and -40 C the nfet_01v8 pair's tail sits at 0.59 V and
       ordinary pfet_01v8 loads leave the drains at 0.44 V, so the pair is in
       triode.
     - fatal if drawn the usual way
     - pfet_01v8_lvt loads or a folded stage.
     - Comparator figure sat_margin_mv: 177.9 mV at ss_cold, the worst corner, met.
   * - DR5
     - Two synchroniser flops and a clock gate clocked at 10 MHz in standby put
       the standby current at 1.77 to 2.03 uA at ff_hot.
     - serious
     - One clock-gate cell, enabled by EN or a busy flag, is the only load on
       CLK in standby.
     - Locked row standby_current at ff_hot: 0.45 uA, met.
   * - DR6
     - PRE_O closes 0.4 to 0.5 us after EN falls, and a 15 kOhm switch then
       needs 2.3 to 2.4 us more, 2.7 to 2.9 us in all at ss_cold.
     - serious
     - Output switch of 9 kOhm or less at ss_cold with VOUT = VDD + 0.2 V.
     - Locked row t_discharge: 0.68, 0.74 and 0.65 us (tt, ss_cold, ff_hot), met. Pump bench rswitch_kohm:
       0.98 kOhm at ff_hot; 1.08 and 1.28 kOhm at tt and ss_cold from `signoff sim` of a2f9e91 (time-out in the whole run, design note 6.5), met.
   * - DR7
     - TAP falls at about 48 uV/ns at the lower trip, so a comparator
       specified only on a 20 mV step is 180 ns late and ripple reaches 183 to
       194 mV at ff_hot.
     - serious
     - Hysteresis of 5 mV at the input, comparator delay specified on the
       48 uV/ns ramp (100 ns) and for a 10 mV step (40 ns), overshoot budgeted
       as two packets.
     - Locked rows ripple (61.0, 50.0 and 60.2 mV at tt, ss_cold and ff_hot, met) and ripple_mismatch (71.0 mV at worst, met).
       Comparator delays, worst corner: 19.8 ns for the step and 37.0 ns on the ramp, both at ss_cold, met.
   * - DR8
     - With the MIM at its low corner the ideal output resistance is 90 kOhm,
       above the 85 kOhm budget, and a model fitted to 50 pF alone runs 7%
       fast.
     - serious
     - A budget on the start-up time that the forced-VOUT load line implies,
       10.5 us at ss_cold (R3.6), and the stage capacitance in the model.
     - Pump bench startup_us: 3.28 us at ff_hot; at tt and ss_cold the bench reached its time-out in this run (design note 6.5), and alone afterwards (`signoff sim` of a2f9e91) it gave 4.64 and 7.33 us, met. Locked row t_settle: 5.01, 7.87 and 3.81 us (tt, ss_cold, ff_hot), met.
       model_startup: pending (model not written).
   * - DR9
     - The supply-current split summed to 125 uA (26.7% efficiency), and the
       30 uA load needs more charge than 2.5 pF nodes give.
     - serious for the stretch rows
     - Supply-current target of 110 uA. The 30 uA row is not chased before
       every binding row is met.
     - Locked row supply_current at tt: 95.1 uA, met. Stretch rows efficiency
       (35.1%) and vout_mean_30ua (5.985 V), printed.
   * - Rejected
     - The claim that 12 uA drains 50 pF at 0.24 mV/us, so no regulation
       cycle falls in the window.
     - none
     - None. The rate is 0.24 V/us and the window holds many bursts.
     - Rail figure pump_bursts: 67, 78 and 80 (tt, ss_cold, ff_hot).
   * - R2.1
     - Reset enters the exit with the divider and comparator on, and EN at
       1 us ends that exit, so the rail bench never starts from standby and
       t_settle never includes waking the comparator bias, divider and gated
       clock.
     - serious
     - The rail bench raises EN at 5 us, after the post-reset exit has ended
       in standby (R3.1). The start inside the post-reset exit is the
       re-enable bench's first start.
     - Locked row t_settle: 5.01, 7.87 and 3.81 us (tt, ss_cold, ff_hot), met. Re-enable first start: see DR3.
   * - R2.2
     - An EN pulse of 200 to 300 ns can fall as the third clock edge arrives,
       while busy is still low, so the clock gate's latch passes a runt pulse
       and the clock can stop with blocks left on.
     - serious
     - Both EN synchroniser flops are part of the busy flag, so the clock runs
       until the state machine has handled the pulse and is back in standby.
     - Sequencer RTL, shown by an Icarus sweep of 9 pulse widths by 15 phases
       on the RTL and on the gate netlist outside the sign-off. A gate-level
       short-pulse case in the sequencer bench: pending.

3 Findings on the first build
=============================

The table below gives the findings R3.1 to R3.10 in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R3.1
     - With reltol = 3e-3 every sequencer flop fell to its reset state within
       one 10 ns step with no input moving, at tt from standby and at ss_cold,
       and the rail lost regulation.
     - serious
     - Every transistor bench runs at the default tolerances. The rail bench
       raises EN at 5 us. At the default tolerance single flops still
       jumped to their other state within one step (design notes 6.3 and
       6.4): the trapezoidal rule rang undamped on the sequencer's logic
       nodes. The three decks that hold the sequencer damp it with
       xmu = 0.45 and hold the step to 2 ns (6.7). Stronger damping
       (xmu = 0.3) lost the state more often and was taken back (6.6).
     - Rail rows at every corner and the three mismatch rows, 6521bc3: every binding row met at tt, ss_cold and ff_hot; over the four samples mean VOUT 5.959 to 6.012 V, ripple 72.4 mV or less and stress 4.25 V or less, met. One stretch run (pdis = 1, ff_hot) lost the sequencer's state, and with xmu = 0.3 (658465f) six long runs did, one of them a mismatch sample. With the 704-transistor sequencer (clock stop on the full RUN code, design note 4.5) two rail runs of 807ac69 lost it with a 5 ns step, and with a 2 ns step the rail at ff_hot of 6cb3d30 did, failing vout_mean and ripple (5.697 V, 3810 mV); every other row of that run was met, the mismatch rows among them: open as sequencer_flips (design note 6.7).
   * - R3.2
     - The pump gave 20.4 uA at 6.0 V at ss_cold with VOUT forced, because a
       pump PMOS stops at V(k-1) + Vtp, and start-up took 20.4 us.
     - serious
     - Pump PMOS gates boosted a VDD below VOUT from two gate phases, NMOS
       gates boosted a VDD above VIN from the opposite phase, cross-coupled
       clamps (design note 5.8).
     - Pump bench startup_us at every corner: 3.28 us at ff_hot; at tt and ss_cold the bench reached its time-out in this run (design note 6.5), and alone afterwards (`signoff sim` of a2f9e91) it gave 4.64 and 7.33 us, met. Locked row t_settle
       at ss_cold: 7.87 us.
   * - R3.3
     - The pump bench pushed an ideal 75 uA into VOUT and extrapolated a
       straight load line, which predicted a 6 us start-up at ss_cold.
     - serious for the model
     - The pump bench is driven by nb_clkgen and holds VOUT with a DC source
       at VDD, 3, 4, 5, 6.0, 6.24 and 6.5 V. It injects no current.
     - Pump bench rows pump_startup, pump_packet and pump_current_top at every
       corner: at ff_hot startup 3.28 us, packet 50.4 mV and 50.9 uA at 6.24 V, met; tt and ss_cold reached the bench time-out in this run (design note 6.5); alone afterwards (`signoff sim` of a2f9e91) 34.5 and 21.1 mV and 34.2 and 20.1 uA, met. Model: pending.
   * - R3.4
     - In standby at ff_hot the clock driver drew 9.10 uA through its off
       pfet_01v8 drivers.
     - serious
     - Every short-channel PMOS of the driver chain is pfet_01v8_hvt, and
       a new input ON holds every output low (design note 2.3).
     - Clock driver row clkgen_standby: 0.0034 uA at ff_hot, met. Locked row
       standby_current at ff_hot: 0.45 uA, met.
   * - R3.5
     - A rail run took about 15 minutes of one core at the default
       tolerance, and the locked rows need eleven.
     - serious for landing
     - Re-enable and reset benches of 24 and 19 us, faults aimed at block
       benches, run time recorded, a faster stress routine, a sequencer of
       704 transistors in place of 870 (design notes 4.3, 4.4, 4.5, 6.2,
       6.4 and 6.5); starting every long run at once was tried and taken
       back.
     - The sign-off of c2711e6 took 84 minutes (5049 s) on the CI machine,
       and the whole `make test` of 6cb3d30 88 minutes (5296 s) here. A
       rail run took 33 to 45 minutes of wall time one run a core (design
       note 6.7), against the plan's 15 minutes: open on signoff/pending
       (rail_runtime).
   * - R3.6
     - A lossless stage gives only 2fC (swing - dV), so the first load-line
       floors were beyond reach.
     - serious
     - The budget is the start-up integral over the measured load line,
       10.5 us at ss_cold.
     - Pump bench row pump_startup: 3.28 us at ff_hot; at tt and ss_cold the bench reached its time-out in this run (design note 6.5), and alone afterwards (`signoff sim` of a2f9e91) it gave 4.64 and 7.33 us, met.
   * - R3.7
     - A 25 us re-enable bench could not hold both starts at ss_cold.
     - serious
     - The start after a full exit is the rail bench's own. The re-enable
       bench starts inside the post-reset exit and restarts at the minimum
       off time. The disable follows the rail's first crossing of 5.76 V.
     - Re-enable rows at every corner: first start 5.06, 7.87 and 3.61 us, restart 5.04, 7.75 and 3.55 us (tt, ss_cold, ff_hot), met.
   * - R3.8
     - A PMOS gate taken from the stage below conducts backwards for most of
       each half-cycle.
     - serious
     - The gate is AC-coupled from a gate phase that is low only inside its
       node's high phase, and clamped to VOUT by the other gate node.
     - Stage bench reverse_pct (row stage_reverse_charge): 0.24% at tt, 0.09% at ss_cold and 0.14% at ff_hot, met.
   * - R3.9
     - The pre-drivers leak too, 0.27 uA each at ff_hot.
     - serious
     - The whole driver chain is built from high-threshold PMOS.
     - Clock driver row clkgen_standby: 0.0034 uA at ff_hot, met.
   * - R3.10
     - The CI budget left runs out.
     - minor
     - Every run counted, faults on block benches, KLU kept.
     - Not met: see R3.5.

4 Findings on the corner closure
================================

The table below gives the findings R4.1 to R4.12 in the same form. Unless a
state says otherwise it comes from the whole `make test` of be54ea1 on a
clean clone (README), in which every whole-rail deck co-simulates the
sequencer and integrates with the Gear rule.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R4.1
     - The transistor sequencer's flops took their opposite state in one
       time step with no clock edge and no input moving, at times that
       changed with the machine.
     - serious
     - The rail, re-enable and reset decks co-simulate the sequencer's gate
       netlist in Icarus (design note 6.8). The logic deck checks the
       transistor sequencer's output edges against the RTL, and the rail
       counts rises of the stages' precharge command while enabled.
     - Seventeen co-simulated whole-rail runs in that sign-off, and as many in
       that of 24ef14f, kept every state. Row logic_errors: 0 at every corner;
       row precharge_commands: 0 at every corner; met.
   * - R4.2
     - Any XSPICE device lowers trtol to 1 for the whole circuit, which
       doubled the rail's CPU time.
     - serious
     - Every deck with a bridge sets xtrtol = 7. The co-simulated rail is
       compared with the transistor runs at three corners in design note
       6.8.
     - Design note 6.8: mean, settling, discharge and stress within 0.2%
       and ripple within 3% of the transistor runs at tt and ss_cold; the
       transistor run at ff_hot lost its state. CPU time: a rail deck of about 11 minutes in that sign-off with the Gear
       rule (6.9), against 30 to 45 minutes with the transistor sequencer.
   * - R4.3
     - The locked current rows would read the analog blocks alone, and a
       split judged on the Yosys netlist would not bound the shipped logic.
     - serious
     - The rail bench runs the co-simulated rail deck and the logic deck at
       the same corner and sample, and prints idd_ua, istandby_ua and
       efficiency_pct as the IP's totals with both parts beside them.
     - Rows supply_current (92.4 uA at tt, of which the logic 1.2 uA)
       and standby_current (0.50 uA at ff_hot, of which the logic 0.18 uA),
       met; rows logic_current (1.19 uA, 5 uA or less) and logic_standby
       (0.18 uA, 0.7 uA or less), met.
   * - R4.4
     - stress_v covers the whole run and is pinned by the output switch, so
       it would not move if the stage precharge failed.
     - serious
     - The stress routine takes a time window and a device set. The rail
       prints stress_exit_v, stress_exit_chain_v and stress_standby_v, both
       ways (README, first table).
     - Rows stress_exit (4.25, 4.40 and 4.23 V), stress_exit_chain (3.67,
       3.82 and 3.89 V) and stress_standby (2.06, 1.78 and 2.16 V) at tt,
       ss_cold and ff_hot, met. With PDIS high (printed): 4.34, 4.50 and
       4.17 V; 4.05, 4.32 and 3.62 V; 3.03, 3.33 and 2.98 V.
   * - R4.5
     - The clock driver's feedback nodes swung to +2.73 V and -0.86 V every
       cycle at ff_hot.
     - serious
     - RC delays in place of the long-channel inverters, and resized
       request stacks (design note 2.5). The scan also found the
       comparator's hysteresis node 1.5 V above VDD at each enable and the
       divider's string 0.31 V below VSS when DIV_EN fell (design notes 3.2
       and 1.2), and a clock driver node thrown past its rail by the
       trapezoidal rule in the rail (6.9).
     - Rows clkgen_excursion (0.18 V at worst), comparator_excursion
       (0.14 V), divider_excursion (0.13 V), and the whole-rail excursion
       rows (0.25 V at worst, ff_hot), met at every corner.
   * - R4.6
     - The CLOSE-driven kick lifted GB 0.7 V above W at each exit.
     - serious
     - The kick trimmed to 3.5 x 3.5 um and MPB shortened to 0.42/4
       (design note 5.13).
     - Stage bench: GB within 0.19 V of W at every corner. Pump bench at
       ff_hot: 0.78 V above W on the CLOSE edge, open (gb_kick on
       signoff/pending).
   * - R4.7
     - Junction and rail checks in block benches miss the mode changes,
       which only the whole-rail decks drive.
     - serious
     - The routine that reads the terminals reads every MOS junction and
       1.8 V terminal, and the rail, re-enable and reset benches print
       forward_bias_v and excursion_v over the whole run.
     - Rows rail_excursion, reenable_excursion and reset_excursion
       (0.25 V at worst), met. Rows rail_forward_bias, reenable_forward_bias
       and reset_forward_bias read 1.16 to 1.19 V, the pump stages'
       bootstrapped nodes beyond their wells at every clock edge (design note
       5.14): open on signoff/pending after three attempts, as are the stage
       and pump benches' forward-bias rows.
   * - R4.8
     - A bridge draws nothing from a logic input left between the rails.
     - serious
     - The rail and reset decks print PUMP's distance from the nearer rail
       over the standby window.
     - Rows pump_standby_rail and reset_pump_standby_rail: 1 uV or less
       at every corner, met.
   * - R4.9
     - The damped trapezoidal rule read the ripple low.
     - minor
     - No damping factor. The plain rule itself threw a clock driver node
       past its rail, so the whole-rail decks use the Gear rule, which reads
       the ripple within 0.2% of a finer run (design note 6.9).
     - Design note 6.9.
   * - R4.10
     - The clock driver's stop timer takes the phases low within a few
       nanoseconds of PRE_N's rise, so a phase may fall after the switches
       have closed.
     - minor
     - None to the plan. The whole-rail decks judge the race by their
       junction rows.
     - Forward-bias rows of the rail and reset benches: open, set by
       the pump stages' clock edges, not by the stop (design note 5.14).
   * - R4.11
     - A mean of 6.10 V plus half the ripple at 1.62 V would put about 4.6 V
       across the output switch, over the design's 4.5 V rule.
     - minor
     - None until the stacked output switch.
     - Row stress_exit at ss_cold: 4.40 V, within the 4.5 V rule
       (stress_exit_rule, printed).
   * - R4.12
     - A start-up near 15 us would open the regulated window before
       regulation.
     - minor
     - None while t_settle stays at 8 us or less at every corner.
     - Row t_settle: 5.01, 7.86 and 3.56 us at tt, ss_cold and ff_hot,
       met, so the window stays.


5 Findings in use
=================

The table below gives a fault found in the built rail after its sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - U1
     - PUMP rising just before a PCLK fall left a runt phase, which the
       other phase overlapped.
     - minor
     - A started phase holds until its feedback copy is high (design note
       2.6).
     - Rows clkgen_nonoverlap, clkgen_overlap, rail_phase_overlap: met,
       sign-off of bd72a91.
