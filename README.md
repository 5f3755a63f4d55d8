# Thuvex

Thuvex is an inductorless 2.44 GHz down-conversion mixer IP for the receiver of a wearable health patch, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A common-gate and common-source active balun takes a 0 dBm single-ended LO and matches it to 50 ohm, and a limiting differential pair restores its balance and drives a single-balanced switching pair. A common-source transconductor with a range pin gives a high-gain range and a high-linearity range about 10 dB lower. The IF leaves through NMOS source followers, DC coupled. The enable pin powers the mixer down to a standby current under 1 uA.

```
 rf ─┤50Ω├─┤C├─► rf_gm ──tail──► switch_pair ──ifxp, ifxn──► if_buffer ──► ifp, ifn
                 ▲   ▲ bleed         ▲     ▲     (2.2 kΩ loads,             (1 pF ∥ 10 kΩ
   hilin ────────┤   │        gatep  │     │ gaten 0.22 pF filter)            per leg)
                 │   │               │     │
                 │   │        lo_limiter (pair with a short sink, 2 mA)
                 │   │               ▲     ▲
                 │   │           lop │     │ lon
 lo ─┤C├─► lo_balun (common gate + common source) ──► shared switch-gate bias vsw
 iref ──► bias_tree ──► vbn, vbp, vg_a, vg_b (replicas of the transconductor fingers)
 enable ──► bias_tree, lo_balun, if_buffer (power-down)
```

## Results

Figures with every cell extracted from its layout, settled, from `signoff run signoff/thuvex.toml` and, for the two rows that name it, `signoff run signoff/mixer.toml` (the drawn whole mixer extracted flat), both in `.ci/run` on commit a0201e4 (thuvex.toml SIGNOFF OPEN: 20 of 21 rows met and 4 of 4 faults caught, with the standby stress at ff_cold listed in signoff/pending; every other configuration SIGNOFF PASS). The mismatch rows take 30 fixed seeds. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The balun figures are read at the balun's outputs (lop, lon), and the gate figures at the switch gates (gatep, gaten).

| Figure | tt | Worst corner | Limit |
|---|---|---|---|
| Conversion gain, high-gain range | 16.4 dB | 14.1 dB (ss_hot) | at least 10 dB |
| Conversion gain, high-linearity range | 6.5 dB | 5.1 dB (ss_hot) | |
| Gain step | 9.9 dB | 9.0 to 10.6 dB | 8 to 12 dB |
| Input P1dB, high-linearity range | -6.5 dBm | -9.17 dBm (ss_cold) | at least -10 dBm |
| Balun phase error | 3.4 deg | 4.5 deg (ss_hot) | at most 6 deg |
| Balun phase error, worst of 30 samples | 3.9 deg | | at most 6 deg |
| Balun amplitude imbalance (stretch) | 0.09 dB | 0.42 dB (ff_cold) | at most 0.5 dB |
| IF offset, worst of 30 samples | 14.9 mV | 19.4 mV (ss_cold) | at most 30 mV |
| IF offset without mismatch, worse range | 1.6 mV | 4.4 mV (ss_cold) | 5 mV, project row |
| IF offset without mismatch, drawn whole mixer | 1.7 mV | 4.4 mV (ss_cold) | 5 mV, project row (signoff/mixer.toml) |
| Mirror-pair capacitance difference, lop/lon and gatep/gaten, whole path | | 0.08 fF | 0.2 fF, project row (signoff/mixer.toml) |
| Offset settling, idle window against 100 ns | 0.06 mV | 0.20 mV (ss_cold) | 0.5 mV, project row |
| Largest device terminal-pair voltage | 1.20 V | 1.32 V (ff_cold) | 1.32 V, project row |
| Lowest switch drain at the high-linearity P1dB | 0.67 V | 0.567 V (ss_cold) | 0.56 V, project row |
| Supply power, high-linearity range, LO on | 9.50 mW | | at most 11 mW |
| SSB noise figure, estimate (stretch) | 15.4 dB | 17.0 dB (ss_hot) | at most 14 dB |
| LO return loss at the fundamental, 0 dBm drive | 6.1 dB | 5.9 dB (ss_hot) | stated |
| LO return loss, small signal | 11.65 dB | 11.40 dB (ss_hot) | at least 10 dB, project row |
| RF return loss, small signal, worse range | 16.04 dB | 14.84 dB (ff_cold) | at least 10 dB, project row |
| Standby current, LO off | 0.092 uA | 0.173 uA (ss_hot) | at most 1 uA, project row |
| Widest device voltage in power-down, LO left on | 1.207 V | 1.325 V (ff_cold), listed in signoff/pending | 1.32 V, project row |
| Wake-up time, worst of three orders | 52.4 ns | 63.6 ns (ss_cold) | at most 1 us, project row |
| Overshoot of vg_a and vg_b after wake-up | 0.10 % | 0.16 % (ff_cold) | at most 10 %, project row |
| Model against transistors, zero-IF gain, worse range | 0.34 dB | 0.53 dB (ss_cold) | at most 1 dB |

The offset's sample standard deviation over the 30 seeds is 6.3 to 7.9 mV per range, and the worst sample is 19.4 mV at ss_cold, 14.9 mV at tt, 14.5 mV at ss_hot and 13.7 mV at ff_cold (a scratch reading of the run's idle figures); doc/design_notes.rst says why it is wider than the 4.4 to 5.6 mV of the runs before the power-down. The zero-IF gain takes the RF-off run's pin phasor off the RF pin, so that the LO leakage there is not counted as RF.

The whole mixer is drawn as one layout of 214 by 352 um (75,341 um2), with the six cells placed down the LO path and every port on an edge (doc/datasheet.rst, Layout). Its own configuration, signoff/mixer.toml, passes DRC and LVS and holds the offset without mismatch, with the wires between the cells, at every corner (1.48 to 4.44 mV), and the mirror-pair capacitances of lop/lon and gatep/gaten over the whole path (0.08 fF worst, lop and lon to vsw). The tail carries 36.7 fF of extracted wiring. These figures come from the mixer.toml run in `.ci/run` on commit a0201e4, on the flat extraction of the whole layout.

The model row comes from the same run (fit on the extracted cells, model minus transistors, +0.15 to +0.53 dB in the high-gain range and -0.10 to +0.43 dB in the high-linearity range). The two-tone IIP3 at tt is -4.1 dBm (high gain) and +3.0 dBm (high linearity) per tone (runs/iip3.txt), and the gain holds within 0.2 dB for an LO from -6 to +3 dBm (runs/lo_drive.txt), both recorded on commit e8417a2 with every cell extracted. doc/datasheet.rst gives every figure with its run.

The 2 MHz IF run (`make if2mhz`, RF 2.44 GHz against LO 2.438 GHz at tt, every cell extracted) is recorded in runs/if2mhz.txt with the command that made it. On commit e8417a2 it gives 60.0 mV of differential IF for 9.06 mV at the RF pin, 16.4 dB, the same as at zero IF.

`make crossings` runs the whole mixer's idle, zeroif and compress benches and the block benches of lo_balun, switch_pair and rf_gm once at five crossings of the ranges, and the standby bench also at ff, 85 C and 1.32 V (runs/crossings.txt, commit e8417a2, every cell extracted). The offset without mismatch is at most 3.8 mV (ss, -20 C, 1.08 V with bcs passives), and the stress row holds at every crossing (1.32 V at ff, -20 C, 1.32 V with the slow passives). Two rows of benches/crossings.toml miss and are listed in signoff/pending: the standby current (4.28 uA at ff, 85 C, 1.32 V and 3.66 uA at 1.08 V) and the standby stress at the two 1.32 V crossings (1.3263 V at most), as at ff_cold. doc/design_notes.rst records the limiter, its trim on the drawn cell and the attempts before it.

Open items, including every unmet row and every part not built yet, are listed in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | input | RF input, 50 ohm rppd termination at the pin, cap_cmim coupled |
| lo | input | LO input, single-ended, 0 dBm nominal, cap_cmim coupled, 50 ohm at small signal |
| ifp, ifn | output | Differential IF, DC coupled, each leg rated for 1 pF and 10 kohm to vss |
| hilin | input | Range select, CMOS level: high selects the high-linearity range |
| enable | input | CMOS level: high runs the mixer, low powers it down |
| iref | input | Bias reference, 50 uA sunk out of the pin by the next level, held at vss when enable is low |
| vdd, vss | supply | 1.2 V nominal, 1.08 V to 1.32 V |

The IF common mode with the LO on is 0.45 V (high gain) and 0.42 V (high linearity) at tt, 0.22 to 0.28 V at ss_cold, 0.33 to 0.39 V at ss_hot and 0.57 to 0.60 V at ff_cold (idle benches of the run named under Results, mean of ifp and ifn from 12 to 18 ns, a scratch reading of their waveforms), because the bleed keeps the load current between 0.15 and 0.3 mA in both ranges.

## Use

On a fresh machine with the tools below, the main job runs the zero-IF bench at typical with every cell extracted and prints the gains:

    make sim

and the tests, the same as CI, are:

    make test

`make test` netlists the schematics and the example testbench, draws the six cells and the whole mixer, compiles the Verilog-A model, runs the Tcl tests (`make check-measure`) and the project's own rule measurement (`make check-rules`), and then `signoff run` on every configuration in signoff/, all of them side by side, printing each log whole when they are done. CI runs .ci/run, which installs the Debian packages it needs, runs `make test` and prints signoff/pending. On commit a0201e4, .ci/run on a clean clone with an empty HOME took 28.6 minutes on 8 cores, and on commit 81743d4, which queues the seeds at every corner last and changes only documents otherwise, 28.4 minutes with the same figures.

| Target | What it does |
|---|---|
| netlist | netlists the xschem leaf cells into build/xschem |
| model | compiles model/thuvex.va with OpenVAF into build/model/thuvex.osdi |
| layout | runs layout/NAME.tcl in Magic for each of the six cells and then for the whole mixer, thuvex, into build/layout |
| extracted | writes signoff's extraction of the six cells to build/extracted |
| sim | zeroif bench at tt through `signoff sim` |
| check-measure | tcltest suites of tcl/measure.tcl, tcl/fit.tcl and tcl/model.tcl, tcl/twotone.tcl, tcl/plots.tcl, tcl/symmetry.tcl and tcl/rules.tcl on cases in tests/cases and generated ones |
| check-rules | LU.b and the wide-metal spacing measured by tcl/rules.tcl on a flat copy of each cell and of the whole mixer |
| test | all of the above, then `signoff run` on each configuration |
| block-lo_balun, block-lo_limiter, block-switch_pair, block-rf_gm, block-if_buffer, block-bias_tree | the block's own bench at tt on its extracted cell |
| if2mhz | 2 MHz IF run at tt, recorded in runs/if2mhz.txt |
| wake | wake-up at tt with the LO on, enable and iref raised together, recorded in runs/wake.txt and plotted in doc/wake.png |
| standby-long | the standby bench at ff_cold with 500 ns of LO left on in power-down, recorded in runs/standby_long.txt |
| example | netlists benches/example/thuvex_tb.sch, the drawn testbench around the thuvex symbol, and runs it at tt on the schematic cells with a 20 MHz IF |
| example-netlist | netlists that testbench only, and fails when the thuvex instance or its include is missing |
| crossings | the whole mixer's and each block's bench at the crossings of the ranges, recorded in runs/crossings.txt |
| iip3 | two-tone IIP3 in both ranges at tt with every cell extracted, recorded in runs/iip3.txt |
| iip3-model | two-tone IIP3 of the model fitted at each of the four corners, recorded in runs/iip3_model.txt |
| lo-drive | zero-IF gain at tt for an LO of -6, -3, 0 and +3 dBm with every cell extracted, recorded in runs/lo_drive.txt |
| gain-power | zero-IF gain against RF input power from -40 to 0 dBm in both ranges at tt with every cell extracted, recorded in runs/gain_power.txt |
| redraw | netgen comparison of each drawn schematic with the one it replaced, recorded in runs/redraw.txt |
| plots | datasheet plots in doc/ from the last signoff run, runs/gain_power.txt, runs/iip3.txt, runs/wake.txt and the flat layouts, by tcl/plots.tcl |
| clean | removes build/ |

## Sign-off

`signoff` is a tool that the project needs. It runs the benches of signoff/thuvex.toml at the corners and mismatch seeds of the locked limits in signoff/thuvex.limits.toml and judges every row, with all six cells simulated from their extracted layouts. Each cell also has a configuration of kind analog (signoff/lo_balun.toml, lo_limiter.toml, switch_pair.toml, rf_gm.toml, if_buffer.toml and bias_tree.toml), which checks its DRC and LVS and holds one row on the cell alone. The whole mixer's layout has one more, signoff/mixer.toml, which checks its DRC and LVS against netlist/thuvex.spice with the leaf netlists and holds two rows on it: the offset without mismatch at every corner, with the wires between the cells, and the mirror-pair capacitances of lop/lon and gatep/gaten over the whole path. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Tools

ngspice 45 with the kit's OSDI models, OpenVAF, xschem, Magic, netgen, Tcl 8.6 with tcltest, GNU make, signoff, gnuplot for `make plots` only, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk). The leaf schematics are drawn in xschem, the top level netlist/thuvex.spice is hand-written, and each cell is one Magic Tcl script that places the kit's device generators and draws every wire. The whole mixer's script reads the six cells' GDS, places them and draws the wires between them.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, thuvex.sym (the whole mixer, netlisted from netlist/thuvex.spice), and xschemrc |
| netlist/ | thuvex.spice, the top level |
| model/ | thuvex.va, the Verilog-A model of the whole mixer |
| layout/ | Magic scripts of the six cells and of the whole mixer (thuvex.tcl), draw.tcl with the drawing helpers that switch_pair, lo_limiter and thuvex share, and marks.tcl, which adds the resistor marker layers to the GDS |
| benches/ | zeroif, compress, idle, settle and noise decks, the standby, wake and match decks, the LO-on wake deck wake_lo.sp and the header of the long standby run standby_long.sp, the 2 MHz IF deck, the two-tone deck iip3.sp, the gain sweep gain_power.sp, the whole-mixer idle deck mixer_idle.sp, the block benches in blocks/, the model's block benches in model/ with iip3_model.toml, the LO drive deck lo_drive.sp, the drawn testbench in example/, and crossings.toml |
| tcl/ | measure.tcl (raw file reader and figures), model.tcl and fit.tcl (the model's block fit and comparison), twotone.tcl (two-tone intercept and gain against input power), noise.tcl (noise figure estimate), symmetry.tcl (mirror-pair capacitances), rules.tcl and flatten.tcl (rule measurement), redraw.tcl, plots.tcl (datasheet plots) |
| tests/ | tcltest suites, their cases and generators, fault patches |
| signoff/ | locked limits copy, the whole mixer's rows (thuvex.toml), the drawn whole mixer (mixer.toml), one configuration for each cell, pending list |
| doc/ | datasheet.rst, design_review.rst and design_notes.rst, and the datasheet plots (PNG) |
| runs/ | recorded results of the long make targets |
