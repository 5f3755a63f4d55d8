Thuvex 2.4 GHz down-conversion mixer
====================================

Thuvex is an inductorless down-conversion mixer for the 2.4 GHz receiver of
a wearable health patch, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A
common-gate and common-source active balun takes a single-ended 0 dBm LO
and matches it to 50 ohm, and a limiting differential pair restores its
balance and drives a single-balanced switching pair. A
common-source transconductor gives a high-gain range and, with the range pin
high, a high-linearity range about 10 dB lower. The IF leaves through NMOS
source followers, DC coupled, for a next stage of 1 pF and 10 kohm per leg.
The enable pin powers the mixer down to a standby current under 1 uA.

Function
--------

::

   rf ─┤50Ω├─┤C├─► rf_gm ──tail──► switch_pair ──ifxp, ifxn──► if_buffer ──► ifp, ifn
                   ▲   ▲ bleed         ▲     ▲
     hilin ────────┤   │        gatep  │     │ gaten
                   │   │               │     │
                   │   │        lo_limiter (pair with a short sink, 2 mA)
                   │   │               ▲     ▲
                   │   │           lop │     │ lon
   lo ─┤C├─► lo_balun (common gate + common source) ──► switch-gate bias vsw
   iref ──► bias_tree ──► vbn, vbp, vg_a, vg_b

The RF pin is terminated by a 50 ohm rppd resistor and coupled by cap_cmim to
the transconductor rf_gm. Its drain current is commutated by the switching
pair switch_pair into two 2.2 kohm rppd loads with a 0.22 pF differential
filter. The balun lo_balun turns the LO into two antiphase outputs, lop and
lon, around a shared bias vsw, clamped below the supply by two
diode-connected NMOS. The limiter lo_limiter, a differential pair with a
short 2 mA sink and rppd loads, takes lop and lon and drives the switch
gates around vsw, so that the balance at the gates does not follow the
balun's over supply and temperature. The
range pin hilin switches the transconductor's source degeneration and its
bias replicas in bias_tree. The followers of if_buffer take their sink bias
from the same tree, which is fed by the reference current at iref. With
enable low, bias_tree opens the reference and takes every bias to its rail,
lo_balun opens the vsw divider and clamps the LO pin, and if_buffer opens a
series switch between each follower and its output.

Every cell is drawn in Magic, and so is the whole mixer, which places the six
cells and wires them (Layout, below).

Ports
-----

========== ========= ===============================================================
Port       Direction Description
========== ========= ===============================================================
rf         input     RF input, 50 ohm rppd termination at the pin, cap_cmim coupled
lo         input     LO input, single-ended, cap_cmim coupled, 0 dBm nominal
ifp, ifn   output    differential IF, DC coupled, 1 pF and 10 kohm to vss per leg
hilin      input     range select, CMOS level, high selects the high-linearity range
enable     input     CMOS level, high runs the mixer, low powers it down
iref       input     bias reference, 50 uA drawn out of the pin to vss, held at vss
                     when enable is low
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
LO available power from 50 ohm           0                 dBm
Reference current into iref              50                uA
IF load per leg                          1 pF and 10 kohm
=============================== ======== ======== ======== ======

The tables hold at an LO of 0 dBm. Only the gain is characterised from -6 to
+3 dBm (LO drive). At +3 dBm the balun phase error exceeds 6 deg and the
balun's common-gate sink sees more than 1.32 V, and at -6 dBm the IF offset
without mismatch exceeds 5 mV.

The corners of the characterisation are tt (1.2 V, 27 C), ss_hot (1.08 V,
85 C, bcs resistors, wcs capacitors), ss_cold (1.08 V, -20 C, wcs passives)
and ff_cold (1.32 V, -20 C, bcs passives). Every limit in the tables below is
the specification's. RF and LO are characterised at 2.44 GHz, and the
two-tone and example runs put the RF up to 40 MHz above the LO.

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures come from ``signoff run
signoff/thuvex.toml`` in ``.ci/run`` on commit a0201e4 (SIGNOFF OPEN: every
row met but the standby stress at ff_cold, which is listed in
signoff/pending), with every cell extracted from its layout. Gain is the zero-IF conversion voltage gain from the RF pin to the
differential IF, RF and LO at 2.44 GHz, from the IF DC at 0 and 90 degrees of
RF phase less an RF-off run, with -30 dBm available at the RF source. The
offset and mismatch rows take 30 fixed seeds.

============================================== ======= ======= ======= ====== ================= =============
Parameter                                      Minimum Typical Maximum Unit   Limit             Worst corner
============================================== ======= ======= ======= ====== ================= =============
Conversion gain, high-gain range               14.14   16.39   17.97   dB     at least 10       ss_hot
Conversion gain, high-linearity range          5.14    6.51    7.37    dB                       ss_hot
Gain step between the ranges                   8.99    9.88    10.59   dB     8 to 12           ss_hot
Input P1dB, high-linearity range (available)   -9.17   -6.51   -6.44   dBm    at least -10      ss_cold
Balun phase error at 2.44 GHz                  2.98    3.35    4.52    deg    at most 6         ss_hot
Balun phase error, 30 seeds at tt              2.96            3.91    deg    at most 6
Balun amplitude imbalance (stretch)            0.01    0.09    0.42    dB     at most 0.5       ff_cold
IF offset, 30 seeds at tt                      1.09            14.88   mV     at most 30
IF offset, 30 seeds at every corner            0.99            19.43   mV     at most 30        ss_cold
Supply power, high-linearity range, LO on              9.50            mW     at most 11 at tt
Supply power, high-gain range, LO on           7.97    9.99    11.92   mW
Noise figure, SSB, high gain, estimate         14.29   15.38   17.01   dB     at most 14        ss_hot
============================================== ======= ======= ======= ====== ================= =============

The balun figures are read at the balun's outputs, lop and lon, where the
limiter loads them. Supply power at the other corners is 7.53 to 11.38 mW in
the high-linearity range, the highest at ff_cold. The limiter takes 2.4 mW
at tt: the signoff run on commit 0fef087, before it, gave 7.05 mW there. The offset's sample standard deviation over the 30 seeds is 6.3 to
7.9 mV per range, with the worst sample 19.43 mV at ss_cold, 14.53 mV at
ss_hot and 13.68 mV at ff_cold (a scratch reading of the run's idle
figures). Runs of 60 seeds at tt give 5.9 mV before the power-down and
7.1 mV after it, and the 30 seeds before gave 4.4 to 5.6 mV
(doc/design_notes.rst, IF offset spread over the seeds). Without mismatch the
offset is at most 4.4 mV at the four corners (4.44 mV on the drawn whole
mixer, signoff/mixer.toml)
and at most 3.8 mV at the five crossings of ``make crossings``
(runs/crossings.txt, commit e8417a2, every cell extracted). There every row
of benches/crossings.toml holds but two, which are listed in
signoff/pending: the standby
current at ff and 85 C, and the standby stress at the two 1.32 V crossings
(see Power-down). The worst of 30 seeds at ff,
85 C and 1.08 V was 14.2 mV, with a standard deviation of 6.6 to 6.8 mV
(``signoff sim benches/crossings.toml idle --corner ff_hot_low --samples
30`` on commit dd8ded4, with lo_limiter, bias_tree and if_buffer on their
schematics, scratch reading of its figures); it was not rerun with every
cell drawn. The balun's imbalance reaches 0.46 dB at that crossing in the
idle bench, under the stretch goal's 0.5 dB, which the specification sets
at its four corners only.

The noise figure row is a stretch goal of the specification, like the
imbalance row. It is an estimate from two .noise runs with the LO held at
each switching state, because ngspice has no periodic noise analysis. It
misses the specification's stretch goal of 14 dB.

Linearity
~~~~~~~~~

``make iip3`` (runs/iip3.txt, commit e8417a2) runs two equal tones at 2.47 and 2.48 GHz
against the 2.44 GHz LO on the transistors at tt with every cell extracted.
The IF tones fall at 30 and 40 MHz and the third-order products at 20 and
50 MHz, all inside the IF bandwidth, and each level is read over 100 ns, one
period of the tone spacing. The intercept comes from lines of slope 1 and 3
fitted through four levels 3 dB apart.

=================== ============ ============= ========= ========== ============
Range               Tones (dBm)  IIP3          OIP3      Slope 1    Slope 3
=================== ============ ============= ========= ========== ============
High gain           -40 to -31   -4.1 dBm      +1.2 dBV  0.99       2.97
High linearity      -30 to -21   +3.0 dBm      -1.3 dBV  0.99       3.01
=================== ============ ============= ========= ========== ============

OIP3 is given as the differential IF amplitude. ``make gain-power``
(runs/gain_power.txt, commit e8417a2) steps the RF from -40 to 0 dBm in the
zero-IF method on the same netlists and gives an input P1dB of -14.1 dBm in
the high-gain range and -6.6 dBm in the high-linearity range (P1DB_TT dBm in
the signoff run's compress bench). The gain at -40 dBm is 16.4 dB and 6.5 dB.

.. image:: gain_power.png

.. image:: iip3.png

IF output
~~~~~~~~~

The outputs sit at a common mode set by the switch-drain level less one
follower gate-source voltage. With the LO on it is 0.45 V (high gain) and
0.42 V (high linearity) at tt, 0.33 to 0.39 V at ss_hot, 0.22 to 0.28 V at
ss_cold and 0.57 to 0.60 V at ff_cold (idle benches of the run named above,
mean of ifp and ifn from 12 to 18 ns, a scratch reading of their
waveforms). A next stage must accept 0.22 to 0.60 V of input common mode.
The IF pole of the switch-drain loads is 151 MHz at tt (the model bench's
ac run of the extracted switch_pair in the run named above, 4.09 kohm
differential and 257 fF). The lowest switch-drain level at the
high-linearity P1dB is 0.567 V at ss_cold,
which keeps the follower sinks saturated.

Input match
~~~~~~~~~~~

=============================== ======== ======== ======== ======== ====== ===========
Parameter                       tt       ss_hot   ss_cold  ff_cold  Unit   Limit
=============================== ======== ======== ======== ======== ====== ===========
LO return loss, small signal    11.65    11.40    11.83    11.87    dB     at least 10
RF return loss, high gain       16.04    15.10    16.42    14.84    dB     at least 10
RF return loss, high linearity  19.39    17.46    20.56    17.43    dB     at least 10
LO return loss, 0 dBm drive     6.15     5.91     5.93     6.63     dB     stated
=============================== ======== ======== ======== ======== ====== ===========

The small-signal rows come from the match bench, an .ac run at 2.44 GHz
with 50 ohm ports at the operating point with the LO off, in the signoff
run named at the head of this section (every cell extracted). The LO pin is the common-gate input of the
balun, whose 1/gm sets the real part near 50 ohm, behind 8.1 pF of c_in. The
RF pin is the 50 ohm rppd termination in parallel with the coupling
capacitor and the transconductor's gates. The last row is the fundamental at
the LO pin at full drive, from the idle bench of the signoff run named at the
head of this section. A 2 mA common-gate device cannot stay matched across
the LO's peak current, so most of the drive is reflected there, and the gain
holds over the LO range below.

LO drive
~~~~~~~~

``make lo-drive`` (runs/lo_drive.txt, commit e8417a2) runs the zero-IF
bench at tt with every cell extracted for four LO levels. The limiter holds the
switch-gate swing, so the gain moves by 0.2 dB at most over the range.

================ ========= ========= ========= ========= ======
LO available     -6        -3        0         +3        dBm
================ ========= ========= ========= ========= ======
High-gain gain   16.19     16.33     16.39     16.38     dB
High-linearity   6.38      6.48      6.51      6.49      dB
Gain step        9.81      9.85      9.88      9.89      dB
================ ========= ========= ========= ========= ======

The other rows are characterised at 0 dBm only.

Power-down
~~~~~~~~~~

With enable low every current of the mixer stops. bias_tree opens a switch
between the iref pin and its reference diode, holds the pin at vss and takes
vbp to vdd and vbn, vg_a and vg_b to vss, so every mirror, sink and bleed is
off. lo_balun opens its vsw divider at the foot, so vsw rises to vdd, and
if_buffer opens the series switches between the followers and the outputs,
so ifp and ifn fall to vss through the next stage. A reference sink that keeps running at the level
above carries nothing, because the pin is held at vss.

The level above stops the LO before it lowers enable, and raises enable
before it starts the LO. The standby current is specified with the LO
stopped. An LO left running does no harm: a clamp on the lo pin, driven from
the balun's input node, keeps that node within the supply, and no device
sees more than 1.21 V at tt.

================================================ ======== ======== ======== ======== ====== ===========
Parameter                                        tt       ss_hot   ss_cold  ff_cold  Unit   Limit
================================================ ======== ======== ======== ======== ====== ===========
Standby current, vdd and iref, LO off            0.092    0.173    0.002    0.111    uA     at most 1
Widest device voltage, LO left on at 0 dBm       1.207    1.110    1.148    1.325    V      at most 1.32
Wake-up time, every bias node within 1 %         52.4     61.5     63.6     43.1     ns     at most 1000
Overshoot of vg_a and vg_b after wake-up         0.10     0.06     0.07     0.16     %      at most 10
================================================ ======== ======== ======== ======== ====== ===========

The rows come from the signoff run named under Electrical characteristics
(every cell extracted). The standby bench starts in power-down, reads the
supply current plus any current into the iref pin over 20 to 30 ns with the
LO off, then runs the LO at 0 dBm for 30 ns. Its reference is a 50 uA mirror
that stays on. The widest device voltage at ff_cold, 1.325 V, misses the
1.32 V of its project row, because the supply there is itself 1.32 V and the
LO left at the pin puts a few mV of ripple on the balun loads above it. The
row is listed in signoff/pending. ``make standby-long`` (runs/standby_long.txt,
commit e8417a2) runs 500 ns of LO at ff_cold, and the widest voltage over its last 30 ns is
no higher than over its first 30 ns. At ff, 85 C and 1.32 V, outside the
characterised corners, the standby current is 4.28 uA, and 3.66 uA at ff,
85 C and 1.08 V (``make crossings``, runs/crossings.txt, commit e8417a2).
It is subthreshold leakage: scratch runs with each cell on its own supply put
2.2 uA of the 3.23 uA of the record before the output switches (commit
5a5391a) in lo_balun, and the switches add 0.84 uA between the two records.

The wake bench starts in power-down with the LO off and raises enable and
iref with 1 ns edges in three orders: together, iref 100 ns early and iref
100 ns late. The wake-up time is counted from the later edge until vbn, vbp,
vg_a, vg_b, vsw, the balun's common-source bias, the limiter's bias, the tail
and the IF common mode stay within 1 % of their final values. The table gives
the worst order. The LO-on settling after that is the 12 ns of the settle
bench, so the IF is usable about 80 ns after the later edge.

.. image:: wake.png

``make wake`` (runs/wake.txt, commit e8417a2) runs the wake-up at tt with the LO on from the
start, enable and iref raised together at 100 ns. The IF offset swings to
about -4.6 mV 41 ns after the edge and is within 0.01 mV of its final value
70 ns after it.

Characteristics over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: gain_corners.png

.. image:: balun_corners.png

.. image:: offset_samples.png

The three plots are drawn by ``make plots`` (tcl/plots.tcl) from the
values.csv of the signoff run named above. The same command draws the two
linearity plots from runs/gain_power.txt and runs/iip3.txt, and the pictures
of the cells and of the whole mixer (Layout, below) from the flat copies that
``make check-rules`` writes of their layouts, each drawn in the commit that
last changed its layout script.

Behavioural model
-----------------

model/thuvex.va is a Verilog-A model of the whole mixer with the same nine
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
  common mode vocm per range and an output resistance rout,
- the supply current idd and the reference pin as a resistance riref to vdd,
- the enable pin, which with enable low takes away the transconductance and
  the switching, opens the followers so that the outputs follow their load,
  draws the standby current istandby (76 nA, the tt figure) from vdd and
  holds the iref pin at vss through rpin.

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
tt        16.39        6.51         +0.34        +0.12
ss_hot    14.14        5.14         +0.21        +0.15
ss_cold   17.97        7.37         +0.53        +0.43
ff_cold   16.35        6.68         +0.15        -0.10
========= ============ ============ ============ ============

The gains are the transistors' (every cell extracted), the errors are the
model less the transistors. The largest error, +0.53 dB at ss_cold in the
high-gain range, is within the 1 dB of model_agreement. The model has no
lo_limiter of its own: its switching function is fitted from the switching
bench, which drives the switch gates through the limiter as the mixer does.

``make iip3-model`` (runs/iip3_model.txt, commit e8417a2) runs the two-tone
bench on the model at each corner. The model's intercept is 1.8 dB (high
gain) and 1.7 dB (high linearity) above the transistors at tt (-2.3 and
+4.7 dBm), because its
cubic is the transconductor's alone and the switches and followers add
third-order products of their own. Use the transistor figures above for
linearity, and the model for gain, range, IF pole and compression of the
transconductor.

Layout
------

The whole mixer, layout/thuvex.tcl, is 214 by 352 um (75,341 um2 as signoff
measures it). The LO path runs down one centre line: lo_balun at the top,
lo_limiter, switch_pair and rf_gm below it, with bias_tree to the left of
rf_gm and if_buffer, turned upside down, to the right of switch_pair. lop and
lon, and gatep and gaten, run straight between the cells as mirrored metal4
pairs 4.08 um apart, each with a grounded metal4 wire on its outer side and
nothing between them. rf_gm's tail meets switch_pair's in one via below the
switch pair. vsw, vbn, enable and vbp cross the LO pair once each, both
wires alike, in a channel between the limiter and the balun. The pins lie on
the edges: lo (TopMetal1), rf, hilin, iref, enable and vdd on the left, ifp
and ifn on the right, vss on the ring along the bottom.

============ ============ =====================================================
Cell         Size (um)    Matching
============ ============ =====================================================
lo_balun     122 x 201.4  LO paths and coupling capacitors mirrored about x = 0
lo_limiter   33.8 x 32.5  pair interleaved A B B A B A A B with dummies, load
                          segments in the pair's order, mirrored output paths
switch_pair  32.4 x 21.1  common-centroid switches and loads, crossed filter halves
rf_gm        86 x 86      interleaved transconductor groups
if_buffer    91.6 x 18.5  followers and sinks interleaved with dummies
bias_tree    40.4 x 60.3  mirror devices in one row with dummies, replica
                          branches drawn alike
============ ============ =====================================================

The extracted mirror pairs of lop/lon and of gatep/gaten differ by at most
0.08 fF over the whole path (lop against lon, to vsw), against the 0.2 fF
of the symmetry row, and the tail carries 36.7 fF of wiring from both cells
and the joint (``signoff run signoff/mixer.toml`` in ``.ci/run`` on commit
a0201e4, flat extraction of the whole layout). With the wires between the
cells the offset without mismatch is within 0.05 mV of the figure from the
leaf cells alone at each corner (the same CI run's mixer.toml and
thuvex.toml idle figures).

.. image:: layout_thuvex.png

.. image:: layout_lo_balun.png

.. image:: layout_lo_limiter.png

.. image:: layout_switch_pair.png

.. image:: layout_rf_gm.png

.. image:: layout_if_buffer.png

.. image:: layout_bias_tree.png

Integration
-----------

xschem/thuvex.sym places the mixer in an xschem testbench and netlists as
netlist/thuvex.spice, which needs the six leaf netlists (build/xschem/ or
the extracted cells in build/extracted/). benches/example/thuvex_tb.sch is a
testbench built on it, with 50 ohm RF and LO sources, the reference, the
range pin and the next stage. ``make example`` runs it at tt with a 20 MHz IF
on the schematic cells, and a run on the sources of commit a0201e4 gave
63.6 mV of differential IF for 9.13 mV at the RF pin (16.9 dB). The drawn
whole mixer, build/layout/thuvex.gds with its pins as in Layout above, is the
view to place; its extraction (``signoff extract signoff/mixer.toml
thuvex``, build/extracted/thuvex.spice) is a flat subcircuit thuvex with the
same nine ports.
