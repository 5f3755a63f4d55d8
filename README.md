# Thuvex

Thuvex is an inductorless 2.44 GHz down-conversion mixer IP for the receiver of a wearable health patch, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A common-gate and common-source active balun takes a 0 dBm single-ended LO, matches it to 50 ohm and drives a single-balanced switching pair. A common-source transconductor with a range pin gives a high-gain range and a high-linearity range about 10 dB lower. The IF leaves through NMOS source followers, DC coupled.

```
 rf ─┤50Ω├─┤C├─► rf_gm ──tail──► switch_pair ──ifxp, ifxn──► if_buffer ──► ifp, ifn
                 ▲   ▲ bleed         ▲     ▲     (2.2 kΩ loads,             (1 pF ∥ 10 kΩ
   hilin ────────┘   │          lop  │     │ lon   0.22 pF filter)            per leg)
                     │               │     │
 lo ─┤C├─► lo_balun (common gate + common source) ──► shared switch-gate bias vsw
 iref ──► bias_tree ──► vbn, vbp, vg_hg, vg_hl (replicas of the transconductor fingers)
```

## Results

Figures at the typical corner (tt, 1.2 V, 27 C) on the schematic netlists, from `signoff run signoff/thuvex.toml` on the sources of commit "Trim the balun and IF filter" (the commit that adds this table). The mismatch rows take 30 fixed seeds. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Figure | tt | Worst corner | Limit |
|---|---|---|---|
| Conversion gain, high-gain range | 17.0 dB | 14.8 dB (ss_hot) | at least 10 dB |
| Conversion gain, high-linearity range | 6.3 dB | 5.0 dB (ss_hot) | |
| Gain step | 10.8 dB | 9.9 to 11.6 dB | 8 to 12 dB |
| Input P1dB, high-linearity range | -7.1 dBm | -8.7 dBm (ss_cold) | at least -10 dBm |
| Balun phase error | 0.44 deg | 2.0 deg (ss_cold) | at most 6 deg |
| Balun phase error, worst of 30 samples | 1.17 deg | | at most 6 deg |
| Balun amplitude imbalance (stretch) | 0.14 dB | 0.33 dB (ff_cold) | at most 0.5 dB |
| IF offset, worst of 30 samples | 17.6 mV | 27.9 mV (ss_cold) | at most 30 mV |
| IF offset without mismatch | 5.0 mV | 8.6 mV (ff_cold) | 5 mV budget, open |
| Supply power, high-linearity range, LO on | 6.16 mW | | at most 11 mW |
| SSB noise figure, estimate (stretch) | 14.5 dB | 15.7 dB (ss_hot) | at most 14 dB |
| LO return loss at the fundamental, 0 dBm drive | 6.5 dB | 6.3 dB (ss_cold) | stated |

The 2 MHz IF run (`make if2mhz`, RF 2.44 GHz against LO 2.438 GHz at tt, schematic) is recorded in runs/if2mhz.txt with the command that made it. It gives 65.9 mV of differential IF for 9.5 mV at the RF pin, 16.8 dB, against 17.0 dB at zero IF.

Open items, including every unmet row and every part not built yet, are listed in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | input | RF input, 50 ohm rppd termination at the pin, cap_cmim coupled |
| lo | input | LO input, single-ended, 0 dBm nominal, cap_cmim coupled, 50 ohm at small signal |
| ifp, ifn | output | Differential IF, DC coupled, each leg rated for 1 pF and 10 kohm to vss |
| hilin | input | Range select, CMOS level: high selects the high-linearity range |
| iref | input | Bias reference, 50 uA sunk out of the pin by the next level |
| vdd, vss | supply | 1.2 V nominal, 1.08 V to 1.32 V |

The IF common mode with the LO on is about 0.38 V at tt in both ranges and 0.17 to 0.20 V at ss_cold (idle bench, schematic), because the bleed keeps the load current between 0.15 and 0.3 mA in both ranges.

## Use

On a fresh machine with the tools below, the main job runs the zero-IF bench at typical and prints the gains:

    make sim

and the tests, the same as CI, are:

    make test

`make test` runs the measurement tests (`make check-measure`) and then `signoff run` on every configuration in signoff/. CI runs .ci/run, which installs the Debian packages it needs, netlists the schematics, runs `make test` and prints signoff/pending.

| Target | What it does |
|---|---|
| netlist | netlists the xschem leaf cells into build/xschem |
| schematics | regenerates xschem/NAME.sch and NAME.sym from the device lists xschem/NAME.tcl |
| sim | zeroif bench at tt through `signoff sim` |
| check-measure | tcltest suite of tcl/measure.tcl on synthetic tones in tests/cases |
| test | check-measure, then `signoff run` on each configuration |
| if2mhz | 2 MHz IF run at tt, recorded in runs/if2mhz.txt |
| block-NAME | block testbench benches/blocks/NAME_tb.sp at tt |
| clean | removes build/ |

## Sign-off

`signoff` is a tool that the project needs. It runs the benches of signoff/thuvex.toml at the corners and mismatch seeds of the locked limits in signoff/thuvex.limits.toml and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

## Tools

ngspice 45 with the kit's OSDI models, xschem, Tcl 8.6 with tcltest, GNU make, signoff, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk). The schematics are xschem files written by xschem/draw.tcl from the device lists beside them, and the top level netlist/thuvex.spice is hand-written.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (device lists, generated schematics and symbols), the generator and xschemrc |
| netlist/ | thuvex.spice, the top level |
| benches/ | zeroif, compress, idle and noise decks, the 2 MHz IF deck, and block testbenches in blocks/ |
| tcl/ | measure.tcl (raw file reader and figures) and noise.tcl (noise figure estimate) |
| tests/ | tcltest suite, synthetic cases and their generator, fault patches |
| signoff/ | locked limits copy, configuration, pending list |
| doc/ | design_review.rst and design_notes.rst |
| runs/ | recorded results of the long make targets |
