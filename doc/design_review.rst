Design review
=============

The plan was reviewed before design work by reading and hand calculation, with
concrete cases worked through for headroom, range, budgets and run time. A
second reading of the plan and the specification added C1 and C2. Each finding
below gives the failing case, its severity, the fix or the reason for none, and
the run or test that covers it. Figures quoted as results are from the schematic
netlists in ``signoff run signoff/thuvex.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The high-gain gain falls to about 10 dB at ss_hot before extraction,
       the series switch and the weaker LO at the switch gates are counted.
     - high
     - A PMOS bleed carries part of the transconductor current so the loads
       can be larger at the same drop. The typical schematic must reach 15 dB.
       It gives 17.0 dB at tt and 14.8 dB at ss_hot. The balun gives 0.370 V
       at the switch gates at ss_hot.
     - zeroif (conversion_gain, function_tt) at every corner, and gate_amp_v
       printed by idle at every corner.
   * - R2
     - A step made by degeneration alone falls below 8 dB at ss_hot, because
       gm Rs falls with the corner.
     - high
     - rf_gm switches off 6 of 16 fingers (4.1 dB) and switches 165 ohm of
       degeneration into the rest. The step is 9.9 to 11.6 dB over the
       corners.
     - zeroif step_db (gain_step) at every corner.
   * - R3
     - With 1 mA in the high-linearity range the IF nodes sit near 0.6 V at
       ss_cold, and the IF swing at compression was left out of the headroom.
     - high
     - The high-linearity transconductor runs at 0.5 mA with 0.2 mA of bleed
       left on. compress prints the lowest switch-drain node at the
       compression point, 0.561 V at ss_cold.
     - compress if_min_v (project row if_headroom, at least 0.56 V) and p1db
       at every corner.
   * - R4
     - A 0 dBm LO drives the balun into rectification, so the LO-on supply
       power exceeds the quiescent budget.
     - high
     - Both balun devices sit on mirrored 2 mA sinks, so their averages are
       pinned. Power is taken from the LO-on transient, 6.16 mW at tt. The
       large-signal return loss is 6.5 dB at tt and is stated, not judged.
     - idle power_hl_mw (power) and lo_rl_db.
   * - R5
     - Separate switch-gate dividers add gate-bias mismatch, and the balun's
       differential second harmonic adds a systematic offset.
     - high
     - One divider (``vsw``) feeds both gates through two equal rhigh
       resistors. The offset without mismatch turned out to follow the balun
       amplitude and phase balance more than its second harmonic. It is 4.3 to
       8.6 mV over the corners against the 5 mV budget and stays open.
     - idle offset_mv over 30 samples (offset), offset_mv without mismatch
       (project row offset_systematic) and gate_h2_pct at every corner.
   * - R6
     - A .noise run with the LO held treats the RF coupling capacitor as open
       at the IF, so the source and termination drop out.
     - low
     - Two held-LO .noise runs: the transconductor side at 2.44 GHz with the
       real input network, folded by pi^2/4, and the loads, switches and
       followers at 2 MHz, referred to the source through a zero-IF gain that
       the bench measures itself. The estimate is 14.5 dB at tt.
     - noise nf_ssb_db (stretch row noise_figure).
   * - C1
     - With the bleed on in the high-linearity range the switches carry only
       0.2 mA, under the RF current peak at -10 dBm, so compression cannot
       reach -10 dBm. The case held for the plan.
     - high
     - The bleed is split. 0.2 mA stays on in both ranges and 0.45 mA is
       added in the high-gain range only, so the switches carry 0.3 mA in the
       high-linearity range. P1dB is -7.1 dBm at tt and -8.7 dBm at ss_cold.
     - compress p1db and if_min_v (p1db, if_headroom) at every corner.
   * - C2
     - The offset row runs its seeds at tt only, so a corner with a large
       systematic offset would pass. The case held: the offset without
       mismatch is largest away from tt.
     - high
     - A project row holds the offset without mismatch to 5 mV at every corner,
       and a second project row runs the 30 seeds at ss_cold. The worst sample
       there is 27.9 mV against 30 mV. The 5 mV row is still missed.
     - offset_systematic at every corner and offset_ss_cold (30 samples).

The replica cascodes in bias_tree close a local loop around each replica
finger, which the plan did not have. A step of iref from 0 to 50 uA was run
once outside CI at ss_cold, tt and ff_cold with lo_balun supplying ``vsw``.
Both replica voltages settle without ringing, with at most 3 mV (vg_hg) and
20 mV (vg_hl, ss_cold) above their final values. Nothing in the tree is
self-biased, so no start-up circuit is needed.
