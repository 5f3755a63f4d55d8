Thuvex 2.4 GHz down-conversion mixer
====================================

Thuvex is an inductorless down-conversion mixer for the 2.4 GHz receiver of
a wearable health patch, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A
common-gate and common-source active balun takes a single-ended 0 dBm LO,
matches it to 50 ohm and drives a single-balanced switching pair. A
common-source transconductor gives a high-gain range and, with the range pin
high, a high-linearity range about 10 dB lower. The IF leaves through NMOS
source followers, DC coupled, for a next stage of 1 pF and 10 kohm per leg.

Function
--------

::

   rf ─┤50Ω├─┤C├─► rf_gm ──tail──► switch_pair ──ifxp, ifxn──► if_buffer ──► ifp, ifn
                   ▲   ▲ bleed         ▲     ▲
     hilin ────────┤   │          lop  │     │ lon
                   │   │               │     │
   lo ─┤C├─► lo_balun (common gate + common source) ──► switch-gate bias vsw
   iref ──► bias_tree ──► vbn, vbp, vg_a, vg_b

The RF pin is terminated by a 50 ohm rppd resistor and coupled by cap_cmim to
the transconductor rf_gm. Its drain current is commutated by the switching
pair switch_pair into two 2.2 kohm rppd loads with a 0.22 pF differential
filter. The balun lo_balun drives the switch gates in antiphase around a
shared bias vsw, clamped below the supply by two diode-connected NMOS. The
range pin hilin switches the transconductor's source degeneration and its
bias replicas in bias_tree. The followers of if_buffer take their sink bias
from the same tree, which is fed by the reference current at iref.

lo_balun, switch_pair and rf_gm are drawn in Magic (doc/layout_lo_balun.png,
doc/layout_switch_pair.png, doc/layout_rf_gm.png). bias_tree and if_buffer
are schematics with estimated wire loads.

Ports
-----

========== ========= ===============================================================
Port       Direction Description
========== ========= ===============================================================
rf         input     RF input, 50 ohm rppd termination at the pin, cap_cmim coupled
lo         input     LO input, single-ended, cap_cmim coupled, 0 dBm nominal
ifp, ifn   output    differential IF, DC coupled, 1 pF and 10 kohm to vss per leg
hilin      input     range select, CMOS level, high selects the high-linearity range
iref       input     bias reference, 50 uA drawn out of the pin to vss
vdd, vss   supply    1.2 V nominal
========== ========= ===============================================================

Operating conditions
--------------------

=============================== ======== ======== ======== ======
Parameter                       Minimum  Typical  Maximum  Unit
=============================== ======== ======== ======== ======
Supply vdd                      1.08     1.2      1.32     V
Temperature                     -20      27       85       C
RF and LO frequency                      2.44              GHz
LO available power from 50 ohm  -6       0        +3       dBm
Reference current into iref              50                uA
IF load per leg                          1 pF and 10 kohm
=============================== ======== ======== ======== ======

The corners of the characterisation are tt (1.2 V, 27 C), ss_hot (1.08 V,
85 C, bcs resistors, wcs capacitors), ss_cold (1.08 V, -20 C, wcs passives)
and ff_cold (1.32 V, -20 C, bcs passives). Every limit in the tables below is
the specification's. RF and LO are characterised at 2.44 GHz, and the
two-tone and example runs put the RF up to 40 MHz above the LO.

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures come from ``signoff run
signoff/thuvex.toml`` in ``.ci/run`` on a clean clone of commit 0fef087, with
lo_balun, switch_pair and rf_gm extracted from their layouts and bias_tree and
if_buffer on their schematics. Gain is the zero-IF conversion voltage gain from the RF pin to the
differential IF, RF and LO at 2.44 GHz, from the IF DC at 0 and 90 degrees of
RF phase less an RF-off run, with -30 dBm available at the RF source. The
offset and mismatch rows take 30 fixed seeds.

============================================== ======= ======= ======= ====== ================= =============
Parameter                                      Minimum Typical Maximum Unit   Limit             Worst corner
============================================== ======= ======= ======= ====== ================= =============
Conversion gain, high-gain range               13.95   16.20   17.91   dB     at least 10       ss_hot
Conversion gain, high-linearity range          4.85    6.28    7.12    dB                       ss_hot
Gain step between the ranges                   9.10    9.92    10.79   dB     8 to 12           ss_hot
Input P1dB, high-linearity range (available)   -9.44   -6.82   -6.82   dBm    at least -10      ss_cold
Balun phase error at 2.44 GHz                  1.62    2.02    3.51    deg    at most 6         ss_hot
Balun phase error, 30 seeds at tt              1.47            2.57    deg    at most 6
Balun amplitude imbalance (stretch)            0.02    0.08    0.38    dB     at most 0.5       ff_cold
IF offset, 30 seeds at tt                      0.43            23.9    mV     at most 30
IF offset, 30 seeds at every corner            0.37            23.9    mV     at most 30
Supply power, high-linearity range, LO on              7.05            mW     at most 11 at tt
Supply power, high-gain range, LO on           6.08    7.55    8.98    mW
Noise figure, SSB, high gain, estimate         14.2    15.5    16.9    dB     at most 14        ss_hot
============================================== ======= ======= ======= ====== ================= =============

The P1dB maximum is the tt figure because ff_cold gives -6.97 dBm and ss_hot
-7.39 dBm. Supply power at the other corners is 5.99 to 8.43 mW in the
high-linearity range. The offset's standard deviation over the 30 seeds is
7.9 to 9.8 mV, with the worst sample 23.2 mV at ss_hot, 23.8 mV at ss_cold
and 19.7 mV at ff_cold. Without mismatch the offset is at most 3.5 mV at the
four corners, but the crossings of the ranges take it to 17.2 mV at ff,
85 C and 1.08 V, where the worst of 30 seeds is 35.3 mV (runs/crossings.txt,
extracted). That crossing is outside the specification's four corners and is
listed in signoff/pending.

The noise figure row is a stretch goal of the specification, like the
imbalance row. It is an estimate from two .noise runs with the LO held at
each switching state, because ngspice has no periodic noise analysis. It
misses the specification's stretch goal of 14 dB.

Linearity
~~~~~~~~~

``make iip3`` (runs/iip3.txt) runs two equal tones at 2.47 and 2.48 GHz
against the 2.44 GHz LO on the transistors at tt with the extracted cores.
The IF tones fall at 30 and 40 MHz and the third-order products at 20 and
50 MHz, all inside the IF bandwidth, and each level is read over 100 ns, one
period of the tone spacing. The intercept comes from lines of slope 1 and 3
fitted through four levels 3 dB apart.

=================== ============ ============= ========= ========== ============
Range               Tones (dBm)  IIP3          OIP3      Slope 1    Slope 3
=================== ============ ============= ========= ========== ============
High gain           -40 to -31   -5.4 dBm      -0.4 dBV  0.99       2.93
High linearity      -30 to -21   +1.9 dBm      -2.7 dBV  0.99       2.96
=================== ============ ============= ========= ========== ============

OIP3 is given as the differential IF amplitude. ``make gain-power``
(runs/gain_power.txt) steps the RF from -40 to 0 dBm in the zero-IF method on
the same netlists and gives an input P1dB of -13.8 dBm in the high-gain range
and -6.9 dBm in the high-linearity range (-6.8 dBm in the signoff run's
compress bench). The gain at -40 dBm is 16.1 dB and 6.1 dB.

.. image:: gain_power.png

.. image:: iip3.png

IF output
~~~~~~~~~

The outputs sit at a common mode set by the switch-drain level less one
follower gate-source voltage. With the LO on it is 0.42 V (high gain) and
0.39 V (high linearity) at tt, 0.30 to 0.35 V at ss_hot, 0.19 to 0.24 V at
ss_cold and 0.54 to 0.57 V at ff_cold (idle benches of the run named above,
mean of ifp and ifn). A next stage must accept 0.19 to 0.57 V of input common
mode. The IF pole of the switch-drain loads is 155 MHz at tt (the model
bench's ac run of the extracted switch_pair in the run named above, 4.09
kohm differential and 251 fF). The
lowest switch-drain level at the high-linearity P1dB is 0.59 V at ss_cold,
which keeps the follower sinks saturated.

Input match
~~~~~~~~~~~

============================= ======== ======== ======== ======== ====== ====================================
Parameter                     tt       ss_hot   ss_cold  ff_cold  Unit   Source
============================= ======== ======== ======== ======== ====== ====================================
LO return loss, 0 dBm drive   5.4      5.2      5.3      5.6      dB     idle bench, fundamental at the pin
RF return loss, small signal  14.7     14.1     14.8     13.8     dB     input shunt fitted by the model bench
============================= ======== ======== ======== ======== ====== ====================================

Both rows come from the signoff run named above, on the extracted cores.
The LO pin is the common-gate input of the balun and, at 0 dBm, loads the
source with about 150 ohm in parallel with 0.42 pF (model bench, tt), so
most of the drive is reflected. The balun is sized for the switch-gate swing,
not for match, and the gain holds over the LO range below. The RF pin is the
50 ohm rppd termination in parallel with the coupling capacitor and the
transconductor's gate. The RF return loss is computed from the shunt
resistance and capacitance that the model bench fits from the rf_gm block run
at -36 dBm with the LO on (36.7 to 41.0 ohm with 393 to 466 fF), at the
corners of the model run named under Behavioural model.

LO drive
~~~~~~~~

``make lo-drive`` (runs/lo_drive.txt) runs the zero-IF bench at tt on the
extracted cores for four LO levels.

================ ========= ========= ========= ========= ======
LO available     -6        -3        0         +3        dBm
================ ========= ========= ========= ========= ======
High-gain gain   15.06     15.71     16.20     16.45     dB
High-linearity   5.37      5.85      6.28      6.55      dB
Gain step        9.68      9.86      9.92      9.90      dB
================ ========= ========= ========= ========= ======

Characteristics over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: gain_corners.png

.. image:: balun_corners.png

.. image:: offset_samples.png

The three plots are drawn by ``make plots`` (tcl/plots.tcl) from the
values.csv of the signoff run named above. The same command draws the two
linearity plots from runs/gain_power.txt and runs/iip3.txt, and the pictures
of the cores from the flat copies that ``make check-rules`` writes of the
layouts of commit 0fef087.

Behavioural model
-----------------

model/thuvex.va is a Verilog-A model of the whole mixer with the same eight
ports, compiled by ``make model`` with OpenVAF into build/model/thuvex.osdi.
It holds:

- the RF input as a shunt resistance and capacitance (rin, cin),
- a transconductance per range with a cubic term, i = g1 v + g3 v^3, held at
  the cubic's peak so that it never folds back, and the DC tail current,
- the LO input as a shunt (rlo, clo) and the switching function
  tanh(v(lo)/vlo) per range,
- the differential switch-drain load rload with its IF pole capacitance
  cload,
- the followers as an open-circuit differential gain av with the output
  common mode vocm per range and an output resistance rout.

The range pin blends the two parameter sets around vdd/2. The parameters
are fitted at each corner by ``tclsh tcl/model.tcl fit HEADER NETLIST DIR``
from three block benches (benches/model/): rf_gm loaded by the switching pair
with the LO on, at four levels per range; switch_pair with its loads, filter
and followers driven by lo_balun, with its tail fed by the transconductor's
currents; and if_buffer at the switch-drain common mode of each range. The
follower gain is taken from the switching bench's outputs, because the
followers rectify the LO ripple on the drains and lose about 0.7 dB against
their operating-point gain. DIR/model.spice then holds a subcircuit thuvex
that instantiates the model with the fitted parameters, which can replace
netlist/thuvex.spice in a receiver simulation. Its .spiceinit must load
build/model/thuvex.osdi (``osdi PATH``).

The model bench of ``signoff run`` (``tclsh tcl/model.tcl bench``) fits the
model and runs the zero-IF bench on the model and on the whole mixer at the
same corner, and the specification's model_agreement row holds the larger
difference to 1 dB. The signoff run named above gives:

========= ============ ============ ============ ============
Corner    High gain    High lin.    Error (hg)   Error (hl)
========= ============ ============ ============ ============
tt        16.20        6.28         +0.18        +0.38
ss_hot    13.95        4.85         +0.28        +0.54
ss_cold   17.91        7.12         +0.13        +0.30
ff_cold   16.12        6.42         +0.15        +0.36
========= ============ ============ ============ ============

The gains are the transistors' (extracted cores), the errors are the model
less the transistors. The remaining error in the high-linearity range is the
switching gain, which the whole mixer shows 0.3 dB lower than the block bench
with a current-source tail.

``make iip3-model`` (runs/iip3_model.txt) runs the two-tone bench on the
model at each corner. The model's intercept is 3.5 dB (high gain) and 3.0 dB
(high linearity) above the transistors at tt (-1.9 and +5.0 dBm), because its
cubic is the transconductor's alone and the switches and followers add
third-order products of their own. Use the transistor figures above for
linearity, and the model for gain, range, IF pole and compression of the
transconductor.

Integration
-----------

xschem/thuvex.sym places the mixer in an xschem testbench and netlists as
netlist/thuvex.spice, which needs the five leaf netlists (build/xschem/ or
the extracted cores). benches/example/thuvex_tb.sch is a testbench built on
it, with 50 ohm RF and LO sources, the reference, the range pin and the next
stage. ``make example`` runs it at tt with a 20 MHz IF on the schematic cores,
and a run on the sources of commit 0fef087 gave 62.3 mV of differential IF for 9.17 mV at the RF pin (16.6 dB).
