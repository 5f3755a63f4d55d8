Design notes
============

Each note records a design failure met while building the mixer, with its
cause and its fix. Every figure is from the schematic netlists in ngspice. The
balun notes come from benches/blocks/lo_balun_tb.sp and the replica notes from
benches/blocks/rf_gm_tb.sp, run outside CI at the corners named. The whole-mixer
figures come from the zeroif, compress and idle benches through ``signoff sim``
while sizing (outside CI), and the final ones from ``signoff run
signoff/thuvex.toml``.

Floating resistor bodies
------------------------

The first netlists left the third terminal of every rppd and rhigh on the
xschem default net ``sub!``, which is local to each subcircuit. The kit's
r3_cmc model hangs its body capacitance on that terminal, so the operating
point failed and ngspice fell back to a transient start. The schematic
generator now ties every resistor body to ``vss``.

Balun: common-source gate at vdd
--------------------------------

With the common-source gate biased from vdd, its source sat near 0.6 V and the
device clamped hard in triode at the LO peaks. The differential second
harmonic at the switch gates was 15.6 % and the imbalance 1.6 dB. The gate is
now AC coupled and biased at 0.73 vdd from its own rhigh divider, which matches
the clipping of the two sides and brings the second harmonic near 1 %.

Balun: second harmonic does not cancel by itself
------------------------------------------------

Each switch gate carries 30 to 38 % second harmonic at 0 dBm drive. The
common-gate current is linear in the input current and clips at zero, while the
common-source device follows the distorted input voltage, so the two waveforms
are not mirror images. The differential second harmonic stays under 1.5 % only
because the common-source width, gate bias and load are tuned so that the two
sides' harmonics match. Source degeneration on the common-source device made it
worse (up to 20 %). The balance is sensitive: 2.5 % more common-source current
raises the ratio from 1.09 % to 1.54 % at tt.

Balun: results taken before the bias settled
--------------------------------------------

A 36 ns time constant on the common-source gate made 15 ns transients read a
second harmonic near 1 % that settled to 2.4 to 3.9 %. The gate is now fed from
a 3 kohm divider through 1 pF (3 ns), and the design was retuned after that.

Balun: bias from a resistor and a mirrored current
--------------------------------------------------

Biasing the common-source gate with a mirrored current into an rhigh resistor
moved the gate by 0.1 V over the sheet-resistance corners and the second
harmonic reached 6.7 %. A ratio divider, whose ratio does not follow the sheet
resistance, replaced it.

Balun: 120 ohm loads
--------------------

With 120 ohm loads the fundamental at the switch gates was only 0.29 to 0.32 V
at ss_hot. The loads are now 150 ohm (common gate) and 176 ohm (common
source), which give 0.370 V at ss_hot.

Transconductor replicas at the wrong drain voltage
--------------------------------------------------

Plain diode replicas set only 0.61 mA in the high-gain range and 0.41 mA in the
high-linearity range, because the fingers sit at a drain voltage near 0.26 V
against 0.46 V in the diode, and gds/Id at l = 0.13 um is about 1.4 /V. Each
replica now has a cascode whose gate is the shared switch-gate bias (``vsw``),
so the replica drain sits at the tail voltage. This brought the currents to
0.81 and 0.50 mA.

Gain step short with the planned degeneration
---------------------------------------------

With gm Rs at 1.1 (133 ohm) the step measured at the tail was only 8 dB,
because current division at the tail costs the high-gain range more than the
degenerated range. Rs was raised to 190 ohm. After the loads and bleed changed
(below) the step at ss_cold reached 12.7 dB, so Rs was trimmed to 165 ohm,
which gives 9.8 to 11.5 dB over the corners.

Switch-gate bias too low at the slow corners
--------------------------------------------

The shared divider puts the switch gates at 0.73 vdd, 0.79 V at 1.08 V, and
with the first switch currents the tail fell to 0.11 to 0.15 V at ss. The
transconductor fingers entered triode and the high-linearity gm collapsed, so
the step reached 20 dB at ss_cold. Raising the divider to 1.01 V at tt was tried
and lost 1.2 dB of high-gain gain at tt, because the switches then enter triode
at the LO peaks. The divider was kept, and the tail was raised instead by
letting the bleed carry more of the transconductor current (below), which lowers
the switch Vgs. With the LO on, the tail then sat at 0.30 V at ss_cold and
0.45 V at tt (breakdown deck run outside CI, before the last balun trim).

High-gain gain of 13.3 dB at tt
-------------------------------

The first whole mixer gave 13.3 dB at tt against the 15 dB that the typical
schematic must reach. A breakdown with the LO on (RF pin to gate 0.88, device
to switch current 0.83, switching 0.88, loads 1.25 kohm, buffer 0.71) showed
the source followers as the largest loss. Their gates sat at 0.79 V with the LO
on, the body effect and a sink near triode cut the gain to 0.71. The fix has
three parts. The loads went from 1.35 to 2.2 kohm. The bleed went from 0.3 to
0.65 mA in the high-gain range, so the load drop stays near 0.35 V. The
followers went from 40 um at 0.3 mA to 80 um at 0.2 mA, so their gain holds
0.78 with the gates at 0.67 V at ss_cold. The high-gain gain is now 17.0 dB at
tt and 14.8 dB at ss_hot.

Bleed switched off starves the high-linearity range
---------------------------------------------------

Switching the whole bleed off in the high-linearity range puts the full 0.5 mA
through the 2.2 kohm loads and drops the IF nodes to about 0.6 V at ss_cold,
where the followers stop working. Leaving the whole bleed on starves the
switches instead (0.5 mA less 0.3 mA leaves 0.2 mA, under the 0.25 mA RF peak at
-10 dBm). The bleed is now split: 0.2 mA is always on and 0.45 mA is added in
the high-gain range only. The switches then carry 0.3 mA in the
high-linearity range, above the RF peak, and P1dB is -8.7 dBm at ss_cold and
-7.1 dBm at tt.

IF offset follows the balun balance
-----------------------------------

The offset without mismatch tracks the amplitude and phase balance of the
switch gates, about 37 mV for each dB of imbalance at tt. The first balun gave
0.26 dB and 9.6 mV at tt. Longer transconductor fingers (0.2 and 0.3 um) and
less tail capacitance left it unchanged, while removing the IF filter capacitor
cut it to 4 mV, so the LO coupled through the switch Cgd into the filtered drain
nodes is the likely path. Three attempts were made against the 5 mV budget at
every corner (idle bench, schematic; the first two were run outside CI with the
earlier 0.39 pF IF filter):

1. Trim the common-gate load to null the tt imbalance (153 ohm): 0.3 mV at tt,
   1.5 mV at ss_hot, 4.1 mV at ff_cold, 14.2 mV at ss_cold.
2. Trim to 146 ohm: 2.3 mV at ss_cold but 10.6 mV at tt.
3. Trim to 150 ohm, which centres the spread: -8.6 mV at ff_cold to +6.6 mV at
   ss_cold.

No trim holds 5 mV at every corner, because the balun's balance itself moves
with the corner (0.01 dB at ss_cold, 0.33 dB at ff_cold with the last trim).
The third trim is kept and the row stays in signoff/pending. The next step is a
balun whose balance holds over the corners.

IF filter pole below 100 MHz
----------------------------

The 0.39 pF filter, sized for 1.3 kohm loads, put the IF pole near 93 MHz once
the loads became 2.2 kohm. It is now 0.22 pF, and the switch_pair block bench
gives 153, 183 and 221 MHz at the slow, typical and fast corners.

Testbench control scripts
-------------------------

Three bench faults were met. ngspice's ``if`` cannot compare strings, so a loop
over ``0 90 off`` treated every run as RF-on; the runs are now numbered, with
-1 for RF off. A ``meas`` result is a vector of the transient plot, so the noise
bench lost the held gate levels when it destroyed that plot; they are now copied
into variables first. The 2 MHz IF record named the source as dirty because the
record file itself was being written when git was asked; the record is now
written under build/ and copied afterwards.
