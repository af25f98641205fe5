=====================================
Nest-boost design review
=====================================

1 Scope
=======

The plan was read against the specification by reviewers who took no part in
it, each working concrete cases by hand (headroom, range, start-up and
stability at the worst corner, the sequencer's sequences and the CPU time of
the longest run). Nothing was simulated at review time. A second reading of
the plan added two cases (R2.1 and R2.2). The plan carries every accepted fix.

2 Findings
==========

The table below gives each failing case, its severity, the fix and the test or
run that covers it, with its state in the current build. A state names the
run that gave it, all from the schematic in one whole sign-off run of
commit 4217d8f; "pending" means the covering run does not exist yet and the
item is on signoff/pending.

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
     - A third precharge switch per stage from V(k) to V(k-1). Deep n-well on
       the stage's highest node. The kit's pw2dn diode is in the netlist.
     - Rail bench figure standby_stage_excess_mv (0.2 V or less): 0.003 mV
       at tt, 0.001 mV at ss_cold. Re-enable bench stress_v at every corner:
       pending.
   * - DR2
     - A precharge switch whose gate drive stays inside the stage window never
       gets below V(k-1) and stops 1.18 V above it, so stress_v would read the
       same with PDIS high and low.
     - serious
     - The switch gate is pulled toward VSS through a clamped, cascoded path
       held no lower than W - 4.5 V. Every 5 V device is designed for 4.5 V
       between any two terminals.
     - Stage bench node distances at the end of the exit (0.1 V or less),
       rows stage_exit_a, stage_exit_b and stage_exit_out. Rail stress_v with
       pdis = 0 against pdis = 1 (row stress_conventional, printed). The
       difference is expected at re-enable, which the re-enable bench will
       show: pending.
   * - DR3
     - EN at 1 us fell inside the 32-cycle tail that follows reset and was
       acted on 2.7 us late, which pushed t_settle at ss_cold to 11.2 us.
     - serious
     - A rise of EN ends the tail at once. Only the stop, PRE_N and PRE_O
       steps cannot be interrupted.
     - Rail t_settle at ss_cold: 19.3 us, unmet, because the pump is too weak
       at ss_cold (see the design notes). Re-enable bench at the minimum off
       time: pending.
   * - DR4
     - At 1.62 V and -40 C the nfet_01v8 pair's tail sits at 0.59 V and
       ordinary pfet_01v8 loads leave the drains at 0.44 V, so the pair is in
       triode.
     - fatal if drawn the usual way
     - pfet_01v8_lvt loads or a folded stage.
     - Comparator bench figure sat_margin_mv at every corner: 178 mV at
       ss_cold, met.
   * - DR5
     - Two synchroniser flops and a clock gate clocked at 10 MHz in standby put
       the standby current at 1.77 to 2.03 uA at ff_hot.
     - serious
     - One clock-gate cell, enabled by EN or a busy flag, is the only load on
       CLK in standby.
     - Locked row standby_current at ff_hot.
   * - DR6
     - PRE_O closes 0.4 to 0.5 us after EN falls, and a 15 kOhm switch then
       needs 2.3 to 2.4 us more, 2.7 to 2.9 us in all at ss_cold.
     - serious
     - Output switch of 9 kOhm or less at ss_cold with VOUT = VDD + 0.2 V.
     - Locked row t_discharge: 0.64 us at tt, 0.83 us at ss_cold. Pump bench
       figure rswitch_kohm: 1.31 kOhm at ss_cold.
   * - DR7
     - TAP falls at about 48 uV/ns at the lower trip, so a comparator
       specified only on a 20 mV step is 180 ns late and ripple reaches 183 to
       194 mV at ff_hot.
     - serious
     - Hysteresis of 5 mV at the input, comparator delay specified on the
       48 uV/ns ramp (100 ns) and for a 10 mV step (40 ns), overshoot budgeted
       as two packets.
     - Locked rows ripple (144 mV at tt) and ripple_mismatch (169 mV worst of
       four samples). Comparator bench delays at every corner: 19.8 ns on the
       step and 37.0 ns on the ramp at worst (ss_cold), met.
   * - DR8
     - With the MIM at its low corner the ideal output resistance is 90 kOhm,
       above the 85 kOhm budget, and a model fitted to 50 pF alone runs 7%
       fast.
     - serious
     - Budget of 95 kOhm and 10.5 us, and the stage capacitance in the model.
     - Locked rows t_settle at ss_cold (19.3 us, unmet) and model_startup
       (model pending).
   * - DR9
     - The supply-current split summed to 125 uA (26.7% efficiency), and the
       30 uA load needs more charge than 2.5 pF nodes give.
     - serious for the stretch rows
     - Supply-current target of 110 uA. The 30 uA row is expected to stay
       unmet and is not chased first.
     - Stretch rows efficiency (26.0% at tt) and vout_mean_30ua (5.35 V at
       tt, unmet as expected), printed.
   * - Rejected
     - The claim that 12 uA drains 50 pF at 0.24 mV/us, so no regulation
       cycle falls in the window.
     - none
     - None. The rate is 0.24 V/us and the window holds many bursts.
     - Rail bench figure pump_bursts: 164 at tt.
   * - R2.1
     - Reset enters the exit with the divider and comparator on, and EN at
       1 us ends that exit, so the rail bench never starts from standby and
       t_settle never includes waking the comparator bias, divider and gated
       clock.
     - serious
     - The rail bench takes the enable time as a parameter. The plan's
       timeline stays the default, and a project row runs the same bench with
       EN at 5 us, after the post-reset exit has ended in standby.
     - Project row t_settle_from_standby. Settling rows for both restarts of
       the re-enable bench: pending.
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
