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

Figures on the extracted cores (lo_balun, switch_pair and rf_gm from their layouts, lo_limiter, bias_tree and if_buffer on their schematics), settled, from `signoff run signoff/thuvex.toml` in `.ci/run` on commit f232f94 (SIGNOFF OPEN: 21 of 22 rows met and 5 of 5 faults caught, with the standby stress at ff_cold listed in signoff/pending). The mismatch rows take 30 fixed seeds. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The balun figures are read at the balun's outputs (lop, lon), and the gate figures at the switch gates (gatep, gaten).

| Figure | tt | Worst corner | Limit |
|---|---|---|---|
| Conversion gain, high-gain range | 16.2 dB | 14.0 dB (ss_hot) | at least 10 dB |
| Conversion gain, high-linearity range | 6.2 dB | 4.9 dB (ss_hot) | |
| Gain step | 10.0 dB | 9.1 to 10.8 dB | 8 to 12 dB |
| Input P1dB, high-linearity range | -6.8 dBm | -9.35 dBm (ss_cold) | at least -10 dBm |
| Balun phase error | 3.2 deg | 4.3 deg (ss_hot) | at most 6 deg |
| Balun phase error, worst of 30 samples | 3.7 deg | | at most 6 deg |
| Balun amplitude imbalance (stretch) | 0.08 dB | 0.41 dB (ff_cold) | at most 0.5 dB |
| IF offset, worst of 30 samples | 14.4 mV | 17.3 mV (ss_cold) | at most 30 mV |
| IF offset without mismatch, worse range | 1.1 mV | 3.5 mV (ss_cold) | 5 mV, project row |
| Offset settling, idle window against 100 ns | 0.03 mV | 0.12 mV (ss_cold) | 0.5 mV, project row |
| Largest device terminal-pair voltage | 1.20 V | 1.32 V (ff_cold) | 1.32 V, project row |
| Lowest switch drain at the high-linearity P1dB | 0.67 V | 0.57 V (ss_cold) | 0.56 V, project row |
| Supply power, high-linearity range, LO on | 9.48 mW | | at most 11 mW |
| SSB noise figure, estimate (stretch) | 15.4 dB | 17.0 dB (ss_hot) | at most 14 dB |
| LO return loss at the fundamental, 0 dBm drive | 6.2 dB | 5.9 dB (ss_hot) | stated |
| LO return loss, small signal | 11.67 dB | 11.41 dB (ss_hot) | at least 10 dB, project row |
| RF return loss, small signal, worse range | 16.03 dB | 14.83 dB (ff_cold) | at least 10 dB, project row |
| Standby current, LO off | 0.087 uA | 0.167 uA (ss_hot) | at most 1 uA, project row |
| Widest device voltage in power-down, LO left on | 1.207 V | 1.325 V (ff_cold), listed in signoff/pending | 1.32 V, project row |
| Wake-up time, worst of three orders | 52.3 ns | 63.7 ns (ss_cold) | at most 1 us, project row |
| Overshoot of vg_a and vg_b after wake-up | 0.09 % | 0.15 % (ff_cold) | at most 10 %, project row |
| Model against transistors, zero-IF gain, worse range | 0.27 dB | 0.48 dB (ss_cold) | at most 1 dB |

The offset's sample standard deviation over the 30 seeds is 6.5 to 8.3 mV per range, and the worst sample is 17.3 mV at ss_cold, 16.2 mV at ss_hot and 14.5 mV at ff_cold (a scratch reading of the run's idle figures); doc/design_notes.rst says why it is wider than the 4.4 to 5.6 mV of the runs before the power-down. The extracted mirror-pair capacitances of lop and lon differ by at most 0.04 fF. The zero-IF gain takes the RF-off run's pin phasor off the RF pin, so that the LO leakage there is not counted as RF.

The model row comes from the same run (fit on the extracted cores, model minus transistors, +0.07 to +0.48 dB in the high-gain range and -0.15 to +0.35 dB in the high-linearity range). The two-tone IIP3 at tt on the extracted cores is -5.2 dBm (high gain) and +2.8 dBm (high linearity) per tone (runs/iip3.txt), and the gain holds within 0.2 dB for an LO from -6 to +3 dBm (runs/lo_drive.txt), both recorded on commit a360a6a. doc/datasheet.rst gives every figure with its run.

The 2 MHz IF run (`make if2mhz`, RF 2.44 GHz against LO 2.438 GHz at tt, extracted cores) is recorded in runs/if2mhz.txt with the command that made it. On commit a360a6a it gives 58.5 mV of differential IF for 9.06 mV at the RF pin, 16.2 dB, the same as at zero IF.

`make crossings` runs the whole mixer's idle, zeroif and compress benches and each core's block bench once at five crossings of the ranges, and the standby bench also at ff, 85 C and 1.32 V (runs/crossings.txt, commit a360a6a, extracted cores with lo_limiter, bias_tree and if_buffer on their schematics). The offset without mismatch is at most 4.5 mV (ss, -20 C, 1.08 V with bcs passives), and at ff, 85 C and 1.08 V, where it reached 17.2 mV before lo_limiter, it is 0.9 mV. The 30 mismatch seeds there give 14.2 mV at worst (`signoff sim benches/crossings.toml idle --corner ff_hot_low --samples 30` on commit dd8ded4). Three rows of benches/crossings.toml miss and are listed in signoff/pending: the stress row at ff, -20 C and 1.32 V with the slow passives (1.3225 V, in the first LO period), the standby current (4.07 uA at ff, 85 C, 1.32 V and 3.47 uA at 1.08 V), and the standby stress at the two 1.32 V crossings (1.3263 V at most), as at ff_cold. The balun's amplitude imbalance, a stretch row at the specification's corners only, reaches 0.56 dB at ff, 85 C and 1.08 V in the balun's block bench. doc/design_notes.rst records the limiter and the attempts before it.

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

The IF common mode with the LO on is 0.42 V (high gain) and 0.39 V (high linearity) at tt, 0.19 to 0.25 V at ss_cold, 0.30 to 0.36 V at ss_hot and 0.54 to 0.57 V at ff_cold (idle benches of the run named under Results, mean of ifp and ifn from 16 to 22 ns, a scratch reading of their waveforms), because the bleed keeps the load current between 0.15 and 0.3 mA in both ranges.

## Use

On a fresh machine with the tools below, the main job runs the zero-IF bench at typical on the extracted cores and prints the gains:

    make sim

and the tests, the same as CI, are:

    make test

`make test` netlists the schematics and the example testbench, draws the three cores, compiles the Verilog-A model, runs the Tcl tests (`make check-measure`) and the project's own rule measurement (`make check-rules`), and then `signoff run` on every configuration in signoff/. CI runs .ci/run, which installs the Debian packages it needs, runs `make test` and prints signoff/pending. On commit f232f94, .ci/run on a clean clone with an empty HOME took 28.6 minutes on 8 cores (176 CPU minutes).

| Target | What it does |
|---|---|
| netlist | netlists the xschem leaf cells into build/xschem |
| model | compiles model/thuvex.va with OpenVAF into build/model/thuvex.osdi |
| layout | runs layout/NAME.tcl in Magic for lo_balun, switch_pair and rf_gm, into build/layout |
| extracted | writes signoff's extraction of the three cores to build/extracted |
| sim | zeroif bench at tt through `signoff sim` |
| check-measure | tcltest suites of tcl/measure.tcl, tcl/fit.tcl and tcl/model.tcl, tcl/twotone.tcl, tcl/plots.tcl, tcl/symmetry.tcl and tcl/rules.tcl on cases in tests/cases and generated ones |
| check-rules | LU.b and the wide-metal spacing measured by tcl/rules.tcl on a flat copy of each core |
| test | all of the above, then `signoff run` on each configuration |
| block-lo_balun, block-switch_pair, block-rf_gm | the block's own bench at tt on its extracted core |
| if2mhz | 2 MHz IF run at tt, recorded in runs/if2mhz.txt |
| wake | wake-up at tt with the LO on, enable and iref raised together, recorded in runs/wake.txt and plotted in doc/wake.png |
| standby-long | the standby bench at ff_cold with 500 ns of LO left on in power-down, recorded in runs/standby_long.txt |
| example | netlists benches/example/thuvex_tb.sch, the drawn testbench around the thuvex symbol, and runs it at tt on the schematic cores with a 20 MHz IF |
| example-netlist | netlists that testbench only, and fails when the thuvex instance or its include is missing |
| crossings | the whole mixer's and each block's bench at the crossings of the ranges, recorded in runs/crossings.txt |
| iip3 | two-tone IIP3 in both ranges at tt on the extracted cores, recorded in runs/iip3.txt |
| iip3-model | two-tone IIP3 of the model fitted at each of the four corners, recorded in runs/iip3_model.txt |
| lo-drive | zero-IF gain at tt for an LO of -6, -3, 0 and +3 dBm on the extracted cores, recorded in runs/lo_drive.txt |
| gain-power | zero-IF gain against RF input power from -40 to 0 dBm in both ranges at tt on the extracted cores, recorded in runs/gain_power.txt |
| redraw | netgen comparison of each drawn schematic with the one it replaced, recorded in runs/redraw.txt |
| plots | datasheet plots in doc/ from the last signoff run, runs/gain_power.txt, runs/iip3.txt and the flat cores, by tcl/plots.tcl |
| clean | removes build/ |

## Sign-off

`signoff` is a tool that the project needs. It runs the benches of signoff/thuvex.toml at the corners and mismatch seeds of the locked limits in signoff/thuvex.limits.toml and judges every row, with lo_balun, switch_pair and rf_gm simulated from their extracted layouts. Each drawn core also has a configuration of kind analog (signoff/lo_balun.toml, signoff/switch_pair.toml, signoff/rf_gm.toml), which checks its DRC and LVS and holds one row on the block alone. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Tools

ngspice 45 with the kit's OSDI models, OpenVAF, xschem, Magic, netgen, Tcl 8.6 with tcltest, GNU make, signoff, gnuplot for `make plots` only, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk). The leaf schematics are drawn in xschem, the top level netlist/thuvex.spice is hand-written, and each drawn core is one Magic Tcl script that places the kit's device generators and draws every wire.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, thuvex.sym (the whole mixer, netlisted from netlist/thuvex.spice), and xschemrc |
| netlist/ | thuvex.spice, the top level |
| model/ | thuvex.va, the Verilog-A model of the whole mixer |
| layout/ | Magic scripts of lo_balun, switch_pair and rf_gm, and marks.tcl, which adds the resistor marker layers to the GDS |
| benches/ | zeroif, compress, idle, settle and noise decks, the standby, wake and match decks, the LO-on wake deck wake_lo.sp and the header of the long standby run standby_long.sp, the 2 MHz IF deck, the two-tone deck iip3.sp, the gain sweep gain_power.sp, the block benches in blocks/, the model's block benches in model/ with iip3_model.toml, the LO drive deck lo_drive.sp, the drawn testbench in example/, and crossings.toml |
| tcl/ | measure.tcl (raw file reader and figures), model.tcl and fit.tcl (the model's block fit and comparison), twotone.tcl (two-tone intercept and gain against input power), noise.tcl (noise figure estimate), symmetry.tcl (mirror-pair capacitances), rules.tcl and flatten.tcl (rule measurement), redraw.tcl, plots.tcl (datasheet plots) |
| tests/ | tcltest suites, their cases and generators, fault patches |
| signoff/ | locked limits copy, configurations, pending list |
| doc/ | datasheet.rst, design_review.rst and design_notes.rst, and the datasheet plots (PNG) |
| runs/ | recorded results of the long make targets |
