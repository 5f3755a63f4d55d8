Design review
=============

The plan was reviewed before design work by reading and hand calculation, with
concrete cases worked through for headroom, range, budgets and run time. A
second reading of the plan and the specification added C1 and C2. The first
cut was then read and rerun, and the plan's settling, device-voltage and layout
parts were reviewed in the same way, which added R7 to R12, and the first
run of the crossings added R13. A third round read and reran the signed-off
mixer and reviewed the power-down, wake-up, match, drawing and CI plans,
which added R14 to R19. Each finding below
gives the failing case, its severity, the fix or the reason for none, and the
run or test that covers it. Figures quoted for R1 to R6, C1 and C2 are from the
first cut's schematic netlists in ``signoff run signoff/thuvex.toml``. Figures
for R7 to R19 are from the extracted cores, unless a row says otherwise, and
name their runs. The figures of R14 to R18 come from ``signoff run
signoff/thuvex.toml`` in ``.ci/run`` on commit f232f94, with lo_balun,
switch_pair and rf_gm extracted and lo_limiter, bias_tree and if_buffer on
their schematics, unless a row says otherwise. R19 and the CI figures of R17
come from ``.ci/run`` on commit a0201e4, with every cell drawn and
extracted.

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
       and a second project row runs the 30 seeds at every corner (it replaced
       the first cut's row at ss_cold alone).
     - offset_systematic at every corner and offset_corners (30 samples at
       every corner).
   * - R7
     - DC figures were read 10 to 16 ns after the LO start, inside the
       settling of the switch-gate coupling (about 9 ns at ss_cold). The
       offset at ss_cold read +7.1 mV and settled at -9.1 mV.
     - high
     - Every LO-disturbed network was brought to 3 ns or less at ss_cold
       (switch-gate coupling, vsw divider, balun gate and input networks,
       transconductor gate bias without pass switches) and the benches read
       from 16 to 22 ns. A settle bench compares that window with the end of a
       100 ns run. The offset work was redone on settled reads.
     - settle (0.5 mV at every corner, 0.20 mV worst at ss_cold), and the
       offset rows.
   * - R8
     - The offset turns LO-rate tail current into DC, so a one-sided fF on
       lop or lon, or LO coupling into the tail, shifts it by millivolts.
     - high
     - lop and lon are drawn as mirror images with grounded wires between the
       LO wires and the tail. A command bench reads the extracted mirror-pair
       capacitances of lop and lon in lo_balun and switch_pair (0.04 fF worst).
       The 30 offset seeds run at every corner on the extracted cores.
     - symmetry (0.2 fF), offset_corners and offset.
   * - R9
     - The tail pole costs 2 to 3.5 dB in the high-gain range, and each
       extracted fF on the tail about 0.04 dB more at ss_hot.
     - medium
     - switch_pair's tail leaves at the centre of its bottom edge and rf_gm's
       at the centre of its top edge. The extracted tail is 36.4 fF (5.9 fF in
       switch_pair, 30.5 fF in rf_gm) and is printed by the symmetry bench.
     - conversion_gain at ss_hot on the extracted cores, tail_cap_ff.
   * - R10
     - switch_pair is too small for a missing tie to break LU.b, so a layout
       fault planted there would not be caught.
     - medium
     - The layout fault leaves out the tie rows beside the balun's sinks, and
       tcl/rules.tcl measures every point of each N+ region against the
       nearest tie (36.98 um on the faulted balun, 17.8 um worst on the clean
       cores).
     - fault balun_ties (make check-rules), tests/rules.test.
   * - R11
     - The balun's common-source gate peaked at 1.46 V at ff_cold, above the
       1.32 V highest supply.
     - medium
     - The gate sees 0.7 of the input swing through a capacitive divider and
       is biased from a diode replica of the common-source device. The idle
       bench prints the largest terminal-pair voltage of the balun, switch
       and follower devices. Two diodes at the switch length clamp the
       switch-gate bias, which otherwise follows vdd, so the switch gates stay
       within the supply at ff, -20 C and 1.32 V with wcs passives.
     - stress (1.32 V at every corner), and runs/crossings.txt.
   * - R12
     - Settling every network inside each run would take CI to 120 to 180 CPU
       minutes.
     - medium
     - The networks were shortened rather than the runs lengthened. The idle
       bench runs 22 ns with steps of at most 6 ps, which reads the offset
       within 0.4 mV and the balun phase within 0.03 degrees of 2 ps steps
       (0.15 mV at 4 ps). zeroif, compress and settle run with 8 ps steps,
       which read the gains within 0.01 dB, the P1dB up to 0.07 dB higher and
       the settling within 0.001 mV of 4 ps (scratch copies of the signoff
       runs at tt and ss_cold or ss_hot, extracted).
     - ``.ci/run`` on commit f232f94 took 28.6 minutes on 8 cores on a
       clean clone, 176 CPU minutes (README).
   * - R13
     - The first ``make crossings`` gave 17.2 mV of offset without mismatch
       at ff, 85 C and 1.08 V, and 35.3 mV worst of 30 seeds there, because
       the balun's balance at the switch gates moves with supply and
       temperature.
     - high
     - lo_limiter, a differential pair with a short 2 mA sink, takes lop and
       lon after the balun's coupling capacitors and drives the switch gates,
       so their balance no longer follows the balun's. ``make crossings`` on
       commit 1249725 gives at most 4.71 mV without mismatch (0.90 mV at ff,
       85 C and 1.08 V) and 10.5 mV worst of the 30 seeds there.
     - offset_systematic and offset_corners, and runs/crossings.txt.
   * - R14
     - Tying the iref pin to vss in power-down with vbp pulled to vdd puts the
       supply across the reference diode and r_iref, about 0.2 to 1 mA.
     - high
     - bias_tree opens a 10 um NMOS between the pin and r_iref, pulls vbp to
       vdd and holds only the pin side at vss. The standby bench's reference
       sink, a mirror left running, then carries nothing. The standby current
       is 0.087 uA at tt and 0.17 uA at worst (ss_hot).
     - standby at every corner, and wake with iref 100 ns before, with and
       after enable.
   * - R15
     - An LO left running in power-down pumps the balun input to about vdd +
       0.75 V.
     - high
     - Power-down is defined with the LO stopped. With the LO left on, a
       60 um NMOS holds the lo pin near vss, its gate taken from the input
       node, and the common-source gate is held at the input node's level.
       The widest device voltage is 1.21 V at tt and 1.148 V and 1.110 V at
       ss_cold and ss_hot. At ff_cold it is 1.3252 V: the supply there is
       the row's limit, and the LO left at the pin puts a few mV of ripple on
       the loads tied to vdd. Three attempts are recorded in
       doc/design_notes.rst, and the row stands in signoff/pending. ``make
       standby-long`` (runs/standby_long.txt) runs 500 ns of LO at ff_cold,
       and the widest voltage over its last 30 ns is no higher than over its
       first.
     - standby_ua (LO off) and standby_stress_v (LO on) at every corner,
       runs/standby_long.txt, and the ff, 85 C, 1.32 V crossing of ``make
       crossings``.
   * - R16
     - The LO port is not matched: 8.4 to 9.1 dB of small-signal return loss.
     - medium
     - c_in grows to six 30 um units, 8.1 pF, because the pin clamp of R15
       costs 0.33 dB. The small-signal return loss is 11.41 dB at worst
       (ss_hot) and 11.67 dB at tt, and the RF pin's 14.8 dB (ff_cold). The
       balun phase is 4.33 degrees at ss_hot, the settling 0.12 mV and the
       offset without mismatch 3.46 mV at ss_cold, and the high-linearity
       P1dB -9.35 dBm at ss_cold, against -9.27 dBm before; the series
       output switches of if_buffer take 0.12 dB of it (doc/design_notes.rst,
       follower header gate in the LO ripple).
     - lo_return_loss and rf_return_loss at every corner, balun_phase,
       settle and offset_systematic.
   * - R17
     - The CI budget did not close: 177 CPU minutes against 30 minutes on 8
       cores, with 8 CPU minutes of new benches to come.
     - medium
     - Each new bench sets its steps and was timed at tt before it joined CI:
       standby 39 to 44 s (5 ps steps, within 0.5 mV of 2 ps), wake 14 to 20 s
       (1 ns steps, within 0.6 ns of 0.5 ns), match 5 s. With every cell
       drawn CI took 32.8 minutes (commit 09c118b). The idle and zero-IF
       benches now read 12 to 18 ns of an 18 ns run, held by the settle row
       and by a comparison of the windows within 0.023 dB, the model bench
       runs one ngspice run a range side by side, if_buffer is drawn with
       10 um fingers, and the range inverter fault runs in signoff/rf_gm.toml
       (doc/design_notes.rst). No corner, seed or row was cut.
     - ``.ci/run`` on commit a0201e4 took 28.6 minutes on 8 cores on a
       clean clone (README).
   * - R18
     - A switch in the 550 ohm vsw divider either lowers vsw where P1dB has
       0.73 dB of margin or leaks much of the standby budget.
     - low
     - The divider opens at its foot, with a 100 um NMOS on enable whose
       6 ohm is taken out of r_bottom, so vsw rises to vdd in power-down. vsw
       moves by 0.5 to 1.5 mV over the corners against the design before
       (scratch operating points, schematic balun). A PMOS on top, as first
       planned, puts its gate at the inverter's low level, which the LO
       ripple carried below vss (doc/design_notes.rst).
     - p1db and if_headroom at ss_cold, standby at the ff, 85 C, 1.32 V
       crossing.
   * - R19
     - Every row of the whole mixer is judged with lo_limiter, if_buffer and
       bias_tree on their schematics.
     - high
     - The three cells are drawn (layout/lo_limiter.tcl, if_buffer.tcl,
       bias_tree.tcl) without their estimated wire loads, and the whole
       mixer is drawn in layout/thuvex.tcl, with lop/lon and gatep/gaten as
       shielded mirror pairs and one tail joint. r_load_p is re-trimmed to
       3.50 um on the extracted cells (doc/design_notes.rst, limiter trim on
       the drawn cell).
     - signoff/thuvex.toml with every cell from its layout (no row on the
       schematic), signoff/lo_limiter.toml, if_buffer.toml and
       bias_tree.toml, and signoff/mixer.toml with the offset without
       mismatch and the symmetry over the whole path.
   * - R20
     - The LO was rated from -6 to +3 dBm but characterised there for its
       gain alone.
     - medium
     - The datasheet rates the LO at 0 dBm and states only the gain from -6
       to +3 dBm.
     - make lo-drive (gain only)

The replica cascodes in bias_tree close a local loop around each replica
finger, which the plan did not have. A step of iref from 0 to 50 uA was run
once outside CI at ss_cold, tt and ff_cold with lo_balun supplying ``vsw``.
Both replica voltages settled without ringing, with at most 3 mV and 20 mV
(ss_cold) above their final values. The step was run again, outside CI, once
the group-a replica gained its range switch: the whole mixer on its schematics
with the LO off, iref stepped from 0 to 50 uA in 1 ns, in both ranges at tt,
ss_cold and ff_cold (a scratch deck). vg_a and vg_b rise to their final values
within 200 ns with at most 0.7 mV of overshoot. Nothing in the tree is
self-biased, so no start-up circuit is needed.
