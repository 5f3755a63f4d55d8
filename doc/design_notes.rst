Design notes
============

Each note records a design failure met while building the mixer, with its
cause and its fix. The notes of the first cut, up to "Testbench control
scripts", use the schematic netlists. The balun notes there come from
benches/blocks/lo_balun_tb.sp and the replica notes from
benches/blocks/rf_gm_tb.sp, run outside CI at the corners named. The
whole-mixer figures come from the zeroif, compress and idle benches through
``signoff sim`` while sizing (outside CI), and the final ones from ``signoff run
signoff/thuvex.toml``.

The later notes name their runs. A scratch run is a plain ngspice deck made
from the idle bench (LO on, RF off, both ranges), with a longer transient where
the note says so, run outside CI on the netlists named. "Extracted" means that
lo_balun, switch_pair and rf_gm are the capacitance extractions that signoff
makes of the drawn cores, with lo_limiter, bias_tree and if_buffer on their
schematics (lo_limiter only in the notes that follow its own), up to the note
"Limiter trim on the drawn cell". From that note on, every cell is extracted.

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

The shared divider put the switch gates at 0.73 vdd, 0.79 V at 1.08 V (0.75 vdd
since the note on compression at ss_cold), and with the first switch currents the tail fell to 0.11 to 0.15 V at ss. The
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
The third trim was kept and the row stayed in signoff/pending. The next step
was a balun whose balance holds over the corners (the sections below).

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

DC figures read before the circuit settled
------------------------------------------

The first cut read every DC figure at 10 to 16 ns after the LO start. Scratch
runs of 100 ns on the first-cut schematics gave these differences between that
read and the end of the run (offset without mismatch, high-gain range):
1.8 mV at tt, 15.7 mV at ss_cold and 0.8 mV at ff_cold. Period-by-period means
of the inner nodes found five slow networks:

.. list-table::
   :header-rows: 1

   * - Network
     - First cut
     - Now
   * - Switch-gate coupling
     - 0.94 pF into 6.8 kohm rhigh, about 9 ns at ss_cold
     - 0.6 pF into 2 kohm rppd, 1.3 ns
   * - Shared switch-gate bias ``vsw``
     - 3.6 kohm divider under both gate networks, moved 24 mV over 10 ns
     - 550 ohm divider
   * - Common-source gate of the balun
     - 1 pF into a 2.6 kohm divider, 4.5 ns at ss_cold
     - 0.75 pF into 700 ohm from a diode replica, about 1.3 ns
   * - Balun input coupling
     - 5.4 pF, charged through the rectifying common-gate source
     - 2.7 pF
   * - Transconductor gate bias
     - 22 kohm behind NMOS pass switches
     - 1 kohm rppd straight from the bias lines

The pass switches of rf_gm were the slowest. They passed the replica level of
about 0.56 V with vdd on their gate, so at ss_cold (1.08 V, -20 C) they sat
near threshold, and gate_a drifted by 2.4 mV over 95 ns even with 20 um
switches. The range is now selected inside bias_tree, whose group-a replica has
its degeneration shorted by a switch in the high-gain range, so rf_gm's bias
lines need no switch. Group b keeps its gate biased and is turned off at its
source by m_source_b. With these changes the slowest term left is near 3 ns at
ss_cold, so every bench now reads from 16 to 22 ns, five time constants after
the LO start.

The settle bench compares the idle window with the last 6 ns of a 100 ns run.
On the extracted cores it gives 0.07 mV at tt, 0.05 mV at ss_hot, 0.20 mV at
ss_cold and 0.03 mV at ff_cold against the 0.5 mV row (``signoff run
signoff/thuvex.toml`` on commit 8e1879f).

With every cell drawn the idle bench became the largest cost of CI, so its
window moved to 12 to 18 ns and its run to 18 ns. Read again from the 100 ns
runs of the settle bench in ``.ci/run`` on commit f232f94 (lo_limiter,
bias_tree and if_buffer then on their schematics), the 12 to 18 ns
window differs from the end by 0.06 mV at tt, 0.10 mV at ss_hot, 0.18 mV at
ss_cold and 0.02 mV at ff_cold, against 0.03, 0.02, 0.12 and 0.002 mV for 16
to 22 ns and 0.38 mV at ss_cold for 10 to 16 ns. The settle bench now holds
the 12 to 18 ns window against the 0.5 mV row at every corner: 0.20 mV at
worst (ss_cold) with every cell extracted, ``.ci/run`` on commit a0201e4.

Common-source gate above the highest supply
-------------------------------------------

The balun's common-source gate was biased at 0.73 vdd and carried nearly the
whole LO swing at the input node, which reaches 0.5 V peak because the common
gate device is cut off for part of each cycle. Scratch runs of the first cut
gave gate peaks of 1.46 V at ff_cold, 1.40 V at tt and 1.34 V at ss_cold. The
gate now sees about 0.7 of the input swing through 0.6 pF with a 0.15 pF
shunt, and is biased from a diode replica of m_cs at the same current density
standing on a 625 ohm rppd. The replica tracks the threshold, so the source of
m_cs stays near 0.2 V at every corner and the gate DC sits at 0.73 to 0.82 V.
The idle bench's stress_v is now 1.20 V at tt and 1.32 V at ff_cold, where it
is set by the devices that sit between the rails (follower drain to bulk).
The balun's gate peaks at 1.24 V there.

Ratio-biased common-source gate starves its sink
------------------------------------------------

The first attempt at the gate voltage kept the rhigh divider and lowered it to
0.65 and then 0.68 vdd. At ss_cold the source of m_cs fell to 0.12 to 0.14 V,
m_cs_sink left saturation, and the common-source gain fell with it, so the
balun imbalance spread from +0.39 dB at ss_cold to -0.51 dB at ff_cold.
Shrinking the coupling capacitor instead of adding a shunt put the bias
network's high-pass corner near 200 MHz and gave 4 to 5.5 degrees of phase
lead at ff_cold. Both were dropped for the replica bias above (scratch runs,
schematic).

Offset without mismatch on settled reads
----------------------------------------

The project row holds the offset without mismatch to 5 mV at every corner, on
settled reads. The three trims of the first cut were made against the
transient and are not counted here. Four attempts were made:

1. Ratio-biased gate with a shunt capacitor (schematic, scratch runs, 100 ns):
   -6.0 mV (ff_cold) to +14.7 mV (ss_cold).
2. Replica-biased gate with every settling fix (schematic, idle window): 5.3 to
   11.7 mV in the high-gain range and 8.8 to 19.8 mV in the high-linearity
   range. About 11 mV (high gain) and 16 mV (high linearity) did not follow the
   balun balance at all. The same imbalance gave -5.6 mV with the first-cut
   gate network and +11.9 mV with the new one, so the shape of the
   common-source waveform, not its amplitude, carries this term. Scans of the
   shunt capacitor, the headroom resistor and the common-source width at tt
   moved the second harmonic between 0.4 and 5 % with little effect on it.
3. A 0.075 pF shunt, a 290 ohm headroom resistor and r_cs of 2.71 um
   (schematic): -3.6 to +4.2 mV. On the extracted cores the same values gave
   -5.6 mV at ss_cold, so they were not kept.
4. The balance retrimmed on the extracted cores with the shunt and headroom of
   attempt 2 and r_cs alone lengthened from 2.67 to 2.83 um: -3.4 to +3.6 mV
   over both ranges and the four corners (``signoff sim signoff/thuvex.toml
   idle --samples 0``, extracted). The row is met.

Offset sensitivity and the mismatch budget
------------------------------------------

Two skewed runs on the extracted cores at tt (r_cg 5 % longer, and 30 fF more
on cs_drain) give the offset's sensitivity to the balance at the switch gates:

.. list-table::
   :header-rows: 1

   * - Range
     - Per dB of imbalance
     - Per degree of phase error
   * - High gain
     - 34 mV
     - -1.3 mV
   * - High linearity
     - 29 mV
     - -1.9 mV

The phase term is a quarter of the 4 to 6 mV per degree once estimated by hand,
so the offset budget rests on the amplitude balance. The share of each matched
group in the mismatch was taken from ten seeds at tt with mm_ok=0 on every
other device (scratch runs, schematic cells after the settling fixes, with the
first-cut unit vbn diode):

.. list-table::
   :header-rows: 1

   * - Mismatched group
     - Standard deviation, high gain
     - High linearity
   * - Switches
     - 4.3 mV
     - 4.0 mV
   * - bias_tree
     - 3.2 mV
     - 3.2 mV
   * - Balun
     - 1.8 mV
     - 1.5 mV
   * - Followers
     - 1.6 mV
     - 1.6 mV
   * - Loads and filter
     - 0.9 mV
     - 1.0 mV
   * - Transconductor
     - under 0.1 mV
     - under 0.1 mV

Within bias_tree the unit vbn diode gave 1.6 mV and the reference 0.6 mV. The
vbn diode sets every sink, and the balun's common-source side no longer follows
vbn alone, so its mismatch now moves the balance. It was made four units wide
(8 um at 200 uA). The switches stay at 10 um, because twice their area would
double the LO load and add about 10 fF to the tail. The worst of 30 seeds is
23.9 mV at tt, 23.2 mV at ss_hot, 23.8 mV at ss_cold and 19.7 mV at ff_cold,
with standard deviations of 7.9 to 9.8 mV (``signoff run signoff/thuvex.toml``
on commit 8e1879f, extracted), under the 30 mV row at every corner and above
the 20 mV aim at three. On commit 8a0f03a, before the switch-gate clamp, the
same seeds gave 17.3 to 20.1 mV and 6.6 to 8.5 mV. The clamp adds two devices
to the netlist, which changes the order in which the mismatch is drawn: a
scratch copy of the 30 tt runs with the clamp disconnected from vsw gives the
same 23.9 mV and 8.7 and 8.5 mV, so the change is the sampling of 30 seeds
(about 13 % on a standard deviation), not the clamp.

Transconductance step read with the LO off
------------------------------------------

rf_gm's first block row read the step with the LO off. The switch gates then
sit at 0.73 vdd with both switches half on, so the tail fell to 0.14 V at
ss_cold and the degenerated fingers entered triode, which gave a 13.8 dB step,
while tt and ff_cold gave 7.4 to 7.6 dB. With the LO running (0.4 V at the
gates) the step is 9.2 to 10.7 dB on the extracted core, as in the whole mixer,
so the block bench now reads it in operation (``signoff run signoff/rf_gm.toml``).

Tail capacitance of the drawn cores
-----------------------------------

Metal2 on every source and drain strip put 8.6 fF on the switch_pair tail and
75 fF on the rf_gm tail. The strips now stay on Metal1 and the transconductor
fingers use 75 % contact coverage, which shortens the Metal1 that runs beside
the drains. The extracted tail is 5.9 fF in switch_pair and 30.5 fF in rf_gm,
of which 12.6 fF is to source_a and 7.3 fF to source_b inside the fingers
(symmetry bench). At about 0.04 dB per fF at ss_hot this costs the high-gain
range about 0.7 dB against the 18 fF of wire loads that the schematics carried
on the tail.

Two-finger devices from the generator
-------------------------------------

Magic's IHP generator places the two gate contacts of a two-finger device with
separate gates 0.08 um apart, which breaks the 0.18 um Metal1 spacing (M1.b).
The interleaved rows of switch_pair and rf_gm are therefore built from single
and two-finger devices with a shared gate, which LVS merges into the
schematic's devices.

High-linearity compression at ss_cold on the extracted cores
------------------------------------------------------------

With the cores extracted, the high-linearity input P1dB at ss_cold read
-10.05 dBm against the -10 dBm row (``signoff run signoff/thuvex.toml``, the
last run before this fix). The tail sits lowest at ss_cold, at the lowest
supply and the highest thresholds, and there the transconductor fingers run
out of drain-source voltage at the LO troughs before their gm compresses. The
share of the extraction in this, against the circuit changes made since the
schematic figure of -8.7 dBm, was not separated. Two changes were tried in
scratch compress runs at ss_cold on the extracted cores: 180 ohm of
degeneration in the high-linearity group gave -10.12 dBm, worse, because its
drop lowers the tail further; raising the switch-gate bias from 0.73 to
0.75 vdd (r_bottom of the vsw divider from 5.4 to 6 um), which raises the tail,
gave -9.52 dBm. The second was kept. With it, ``signoff sim
signoff/thuvex.toml compress --samples 0`` (extracted, 4 ps steps) gives
-9.52 dBm at ss_cold and -6.9 to -7.4 dBm at the other
corners, the idle bench keeps the largest device voltage at 1.32 V (ff_cold,
the supply itself across the rail devices) and the offset without mismatch
within 3.7 mV, the settle bench stays within 0.19 mV, and the zeroif bench
gives a high-gain gain of 13.95 dB at ss_hot (each through ``signoff sim
... --samples 0``, extracted).

Sign-off runs over the CI time budget
-------------------------------------

With every bench at 4 ps steps, the spec check of ``signoff run
signoff/thuvex.toml`` alone took 1510 s on 8 cores, half of the 30 minutes that
CI may take, ahead of the faults, the block configurations and the layout. The 30 idle seeds at four corners dominate
(124 idle runs of about 45 s each), and the compress, settle and zeroif runs
(350, 185 and 125 s at 4 ps) hold the rest. Scratch copies of the signoff run
folders (extracted) were rerun with longer steps, against 2 ps for the idle
bench and 4 ps for the others:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Step
     - Run time, six runs at once
     - Change in the figure
   * - idle, tt
     - 6 ps
     - 30 s (45 s at 4 ps, three at once)
     - offset -0.20 and -0.26 mV, phase +0.026 degrees
   * - idle, ss_cold
     - 6 ps
     - 30 s
     - offset -0.26 and -0.37 mV, phase +0.026 degrees
   * - idle, tt
     - 8 ps
     - 25 s
     - offset -0.34 and -0.47 mV
   * - zeroif, tt and ss_hot
     - 8 ps
     - 75 s (125 s)
     - gains within 0.01 dB
   * - compress, ss_cold
     - 8 ps
     - 208 s (350 s)
     - P1dB -9.45 against -9.52 dBm
   * - settle, tt and ss_cold
     - 8 ps
     - 110 s (185 s)
     - settle within 0.001 mV

The idle bench now runs with steps of at most 6 ps, since its offset is read
against the tightest rows, and the other three with 8 ps. The step errors are
small against the limits and their margins: 0.4 mV against 30 mV and 5 mV with
about 1.3 mV to spare, 0.07 dB against the 0.48 dB of P1dB margin at ss_cold. The
next ``signoff run signoff/thuvex.toml`` (commit 8a0f03a) took 14.7 minutes on
8 cores, 748 s of it in the spec check.

Balun balance over supply and temperature
-----------------------------------------

``make crossings`` (runs/crossings.txt) found two rows missed away from the
four corners. The offset without mismatch reads 17.2 mV at ff, 85 C and 1.08 V
and 7.1 mV at ff, -20 C and 1.32 V with wcs passives, against the 5 mV row.
Scratch idle runs made from the crossing run's deck (extracted, typical
passives, 6 ps steps) separate supply, temperature and process:

.. list-table::
   :header-rows: 1

   * - Process, temperature, supply
     - Offset, high gain and high linearity
     - Imbalance
     - Gate second harmonic
   * - ff, 27 C, 1.2 V
     - 3.2 and 5.0 mV
     - 0.06 dB
     - 3.1 %
   * - ff, 85 C, 1.2 V
     - 8.9 and 9.3 mV
     - 0.11 dB
     - 3.1 %
   * - ff, 27 C, 1.08 V
     - 10.6 and 13.4 mV
     - 0.26 dB
     - 6.2 %
   * - ff, 85 C, 1.08 V
     - 15.7 and 17.2 mV
     - 0.46 dB
     - 5.8 %
   * - tt, 85 C, 1.08 V
     - 13.1 and 14.9 mV
     - 0.37 dB
     - 5.9 %

The lowest supply doubles the differential second harmonic at the switch
gates and moves the offset most, at any process. The common-gate device has
its gate at vdd, so its drain-source voltage does not depend on the supply.
The common-source device stands on its sink with its source held near 0.2 V by
the replica, so its drain-source voltage falls one for one with vdd and its
drain clips at the LO troughs at 1.08 V. The balance trimmed at the four
corners, whose passives differ, therefore does not hold over the supply and
temperature range at typical passives.

Headroom is not the whole cause. A diagnostic scratch run fed r_cs alone from
an ideal source 0.15 V above vdd (tt, typical passives). The clipping went
(second harmonic 0.9 to 1.9 %), but the offset still moved from -13.5 mV
(27 C, 1.2 V) to -4.1 mV (85 C, 1.08 V) and -8.8 mV (85 C, 1.32 V), with the
imbalance between 0.32 and 0.60 dB. The gains of the two branches therefore
move apart with temperature and supply as well. The common-gate device runs
at another current density than m_cs and with its source near vdd minus its
Vgs, so their gm ratio need not track; this was not separated further. A fix
needs a common-source branch with the headroom of the common-gate one and a gm
ratio that tracks, which changes the drawn lo_balun and its trim at every
corner. It was not made: lo_limiter, below, takes the balance at the switch
gates off the balun's instead.

Three changes of the common-source branch were then tried in scratch idle runs
on the extracted netlists, edited in place, at nine conditions: tt at 27 C and
1.2 V, at 85 C and 1.08 V, at 85 C and 1.32 V and at -20 C and 1.08 V, the two
crossings above, and ss_hot, ss_cold and ff_cold. The spread of the
high-linearity offset over the nine was 23 mV before them (-5.9 to 17.2 mV).

1. More drive and a lower overdrive: the shunt at the common-source gate cut to
   a quarter (spread 27 mV), or m_cs widened from 48 to 72 um (26 mV). Both moved the
   centre and left the spread.
2. A grounded-source m_cs biased as a mirror of its replica, without the sink
   and the source capacitors, which gains about 0.2 V of headroom: with r_cs
   shortened to 1.7 um to rebalance, the spread grew to 34 mV.
3. Half the current in the common-source branch (sink, replica source and
   replica resistor scaled), so that its output is set by its current as the
   common-gate output is: the imbalance fell from 4.5 to 2.4 dB between r_cs
   of 2.83 and 4 um with a spread of 20 mV still at 2.4 dB. By extrapolation
   the r_cs that would rebalance it gives back the voltage drop that the
   change saved.

Diagnostics in the same runs point at the balun and not the IF side: 5 pF on
both switch drains moved the offset by at most 2.2 mV, and 25 % more fixed
bleed current moved every condition by 1 to 4 mV and left the spread. A 5 pF
capacitor on the tail widened the spread to 36 mV. With about 34 mV per dB at
tt, the 5 mV row needs the balance held to about 0.15 dB over the ranges, while
the imbalance spans 0.02 to 0.46 dB over the nine conditions.

4. A limiting differential pair between the balun and the switch-gate
   coupling, typed into the extracted lo_balun netlist for scratch idle runs
   at the same nine conditions. The balun drains drove its gates through
   0.15 pF with 1.8 kohm to vsw, a 64 um, 0.5 um sink mirrored from vbn fed
   its tail, and rppd loads of 0.33 to 0.5 kohm drove c_lop and c_lon. With
   10 um devices the spread of the high-linearity offset was 36 mV, and with
   40 um devices 19 to 22 mV about a centre near -22 mV, while the imbalance
   at the switch gates rose to 0.75 to 1.23 dB at every condition. The balun
   drains carry 24 to 37 % second harmonic of unequal size, which puts 20 to
   26 mV of LO-rate ripple on the stage's tail, and the sink's capacitance
   turns it into LO-rate current that the pair steers to one side, which is
   the mechanism of the mixer's own tail again. A 12 um sink of 0.13 um
   length, to cut that capacitance, starved the pair (0.03 to 0.06 V at the
   switch gates) and was not sized further.

A balance stage would therefore need a tail of far less capacitance than a
current sink of this size has, with its own power and headroom at 1.08 V. The
limiter of the next note is that stage.

The 30 mismatch seeds at ff, 85 C and 1.08 V (``signoff sim
benches/crossings.toml idle --corner ff_hot_low --samples 30``, extracted, with
the switch-gate clamp below) give means of 15.3 and 16.8 mV in the two ranges,
standard deviations of 7.9 and 7.6 mV, and a worst sample of 35.3 mV. One of
the 30 seeds exceeds the 30 mV that the specification sets for the mismatch
run at tt (two, with a worst of 31.1 mV, before the clamp), so the offset is
the figure that this crossing puts at risk.

Limiter between the balun and the switch gates
----------------------------------------------

lo_limiter now sits between lo_balun's outputs and the switch gates. Its pair
(40 um each) takes lop and lon as they leave the balun's coupling capacitors,
biased at vsw, and its drains drive the switch gates through 0.15 pF with the
same 1.8 kohm feeds to vsw. The 2 mA sink is 20 um long by 0.13 um, mirrored
1:10 from a diode of the same length fed with 0.2 mA from vbp. The short sink
is what made the stage work. Scratch idle runs on the extracted cores with the
stage typed in gave these figures at the nine conditions, with equal loads:

.. list-table::
   :header-rows: 1

   * - Stage
     - Spread of the offset, high gain and high linearity
     - Imbalance at the switch gates
   * - none (drawn balun alone)
     - 23 and 24 mV
     - 0.02 to 0.45 dB
   * - before c_lop, 64 um by 0.5 um sink from vbn (fourth attempt)
     - 24 and 22 mV
     - 0.75 to 1.23 dB
   * - after c_lop, 16 um by 0.13 um sink from its own diode
     - 3.8 and 2.6 mV
     - 0.03 to 0.17 dB
   * - after c_lop, 20 um by 0.13 um sink from its own diode
     - 5.5 and 4.2 mV
     - 0.03 to 0.16 dB

The tail ripple is unchanged, but a sink of a quarter the width and length has
a small fraction of the drain capacitance, so little LO-rate current is left
for the pair to steer to one side.

The remaining offset is systematic, from the balun's phase lag of 1 to 2
degrees that the pair passes on, and it changes sign with the LO polarity. It
is centred by r_load_p, 1.7 % shorter than r_load_n, whose higher pole takes
out that lag. In the scratch runs at tt a 2.4 % difference moved the offset by
3.6 mV, and with the trim the offset spans -2.9 to 2.5 mV (high gain) and 0.6
to 3.9 mV (high linearity) over eight of the nine conditions. The 2 mA sink was kept over 1.6 mA because the smaller drive left the
high-linearity P1dB at ss_cold at -9.64 dBm against -9.21 dBm. The limiter
adds 2.4 mW at tt in the high-linearity range.

The limiter also cuts the mismatch part of the offset, because the balun's
devices no longer reach the switch gates through an unbalanced drive. The
first ``signoff sim signoff/thuvex.toml idle --corner tt`` with lo_limiter
gave 1.5 mV without mismatch and 8.8 mV worst of the 30 seeds (standard
deviation 4.9 mV), against 3.4 and 23.9 mV before. The balun's own phase
error, read at its outputs now that the limiter loads them, is 3.1 degrees
there. lo_limiter is a schematic with estimated wire loads of 5 fF on each
drain and gate and 3 fF on its tail; its layout is not drawn yet and stands in
signoff/pending.

``make crossings`` on commit 1249725 (runs/crossings.txt, extracted cores,
schematic lo_limiter) meets every row that it runs at all five crossings. The
offset without mismatch is at most 4.71 mV (ss, -20 C, 1.08 V with bcs
passives) and 0.90 mV at ff, 85 C and 1.08 V, where it was 17.2 mV without
the limiter. The 30 mismatch seeds there (``signoff sim
benches/crossings.toml idle --corner ff_hot_low --samples 30``, extracted, on
commit 1249725) give 10.5 mV at worst with a standard deviation of 4.5 mV
(high linearity) and 4.7 mV (high gain), against 35.3 mV and 7.6 to 7.9 mV
without the limiter.

Balun imbalance at the hot, low crossing
----------------------------------------

The balun's amplitude imbalance, a stretch row of 0.5 dB at the
specification's four corners (0.35 dB at worst, ff_cold), reaches 0.52 dB at
ff, 85 C and 1.08 V in the idle bench of ``make crossings`` and 0.63 dB in the
balun's block bench there. It follows temperature: read with its sign (lop
over lon, a scratch Tcl reading of the crossing run's idle waveforms), it is
+0.52 dB at ff, 85 C and 1.08 V, -0.23 dB at ss, -20 C with bcs passives,
-0.27 dB at ff, -20 C with wcs passives and -0.04 to -0.08 dB at sf and fs.
With ff_cold at -0.35 dB the spread is 0.87 dB against the 1 dB window.

One attempt, on a scratch copy: r_cs 2.87 um long instead of 2.83 um, in the
schematic and the layout, to move every reading down by 0.05 dB. ``signoff
sim benches/crossings.toml idle --corner CORNER --samples 0`` (extracted) gave
0.48 dB at ff, 85 C and 1.08 V, but 0.42 dB at ff_cold in ``signoff sim
signoff/thuvex.toml idle --corner ff_cold --samples 0`` and 5.05 mV of offset
without mismatch at ss, -20 C and 1.08 V with bcs passives, over the 5 mV
row, because r_cs also sets the balun's phase that the limiter's r_load_p
trim centres. The attempt was not kept. A balance that holds over
temperature needs the two branches' gains to track, which this trim cannot
give; the case is listed in signoff/pending as a stretch row missed at a
crossing.

Switch gates above the supply at the fast, cold crossing
--------------------------------------------------------

The first ``make crossings`` also missed the stress row at ff, -20 C, 1.32 V
with wcs passives. The switch gates peaked at 1.342 V (lon) and 1.323 V (lop),
from vsw at 0.75 vdd (0.98 V) and the larger LO swing with wcs capacitors.
Before the switch-gate bias was raised for P1dB at ss_cold the peak would have
been about 26 mV lower, at the limit, so no ratio of the divider serves both
rows. A diode-connected NMOS under a shorter r_bottom (scratch, extracted)
raised vsw at 1.08 V to 0.83 to 0.87 V but left it at 0.97 V at the crossing,
because the divider still follows vdd from r_top.

Two diode-connected NMOS at the switch length (16 um each) in series from vsw
to vss now clamp the divider. Scratch idle runs (extracted) with widths of 1,
2, 4, 16 and 40 um showed that below 16 um the clamp pulls vsw down by 17 mV
at most, that 40 um pulls it down at tt as well (0.83 V), and that 16 um holds
vsw to 0.91 V at the crossing and 0.93 V at ff_cold against 0.98 V,
while at ss and 1.08 V it carries almost nothing and vsw stays at 0.80 V. The
clamp follows the NMOS threshold, so it sits lower at ff and hot, where the
switches need less gate voltage (0.76 V at ff, 85 C and 1.08 V). With it,
``signoff sim signoff/thuvex.toml BENCH --samples 0`` (extracted) gives a P1dB
of -9.44 dBm at ss_cold, gains within 0.03 dB of the runs without it, the
offset without mismatch within 3.6 mV and the settling within 0.20 mV, and
``make crossings`` meets the stress row at all five crossings (1.32 V, the
supply across the rail devices, at ff, -20 C and 1.32 V). The idle bench's stress_v
includes the clamp's two devices.

Model transconductance read with the LO off
-------------------------------------------

The first block fit of the model read rf_gm with the balun's LO source at
rest and the switching pair as its load. In that state the tail carries
0.17 mA in the high-gain range and the transconductance is 5.9 mS, while with
the LO on the tail carries 0.29 mA and the transconductance is 6.8 mS (scratch
runs at tt, extracted cores). The high-linearity range moved less (2.33 mS
against 2.25 mS), so the model's gain step came out 8.1 dB against 9.9 dB on
the transistors. The transconductor bench (benches/model/gm.sp) now drives
the balun with the 0 dBm LO, reads the tail current from 5 ns, and takes the
LO's own share of the tail current at 2.44 GHz (about 15 uA, half the signal
at -36 dBm) off each level with an RF-off run.

Model follower gain without the LO ripple
-----------------------------------------

With the transconductance read with the LO on, the model still gave 0.75 dB
(high gain) and 1.13 dB (high linearity) more than the transistors at tt,
against the 1 dB of model_agreement. A scratch run of the whole mixer
(extracted cores) with a current probe in the tail gave, in the high-gain range, 6.67 mS at the tail
and the same switching gain as the block fit (0.302 of the 4.09 kohm load),
but a follower gain of 0.783 from the switch drains to the outputs, where the
follower bench's operating points give 0.847 into the next stage. The drains
carry 14 to 40 mV of ripple at the LO frequency, whose amplitude on each leg
moves with the RF phase, and the followers rectify it, so part of the IF that
reaches the drains is lost at the outputs. The switching bench
(benches/model/switching.sp) loads the drains with the followers and the next
stage as the mixer does, and the fit now takes the follower gain from the
outputs of its zero-IF runs, while the follower bench gives the output
resistance and the common mode. The model's errors at tt are then +0.18 dB
(high gain) and +0.38 dB (high linearity), and 0.54 dB at worst (ss_hot), in
the model bench of the signoff run in .ci/run on commit 0fef087 (fit on the
extracted cores). The rest of the high-linearity
error is the switching gain, 0.291 in the whole mixer against 0.302 with a
current-source tail, which no block bench reproduces.

Model products on a numerical floor
-----------------------------------

The first two-tone run of the model (benches/iip3.sp, 8 ps steps, fitted at
tt) gave third-order slopes of 1.4 (high gain) and 1.8 (high linearity),
because its products sat near -93 dBV at the lowest levels. With 2 ps steps
the slopes are 3.00 in both ranges, and the run still takes seconds, so
``tclsh tcl/model.tcl iip3`` passes ``-D step=2p`` to the deck. The model's
intercept at tt was -1.9 and +5.0 dBm, 3.5 and 3.0 dB above the transistors',
because its cubic is the transconductor's alone. With lo_limiter (commit
1249725, runs/iip3_model.txt and runs/iip3.txt) it is -1.7 and +5.0 dBm, 2.6
and 2.0 dB above the transistors' -4.2 and +3.0 dBm.

Model fault too weak on the follower sinks
------------------------------------------

A top-level slip that biases the follower sinks from vbp or vg_a instead of
vbn moved the transistor gains by only 0.3 to 0.5 dB (scratch zero-IF runs
at tt, extracted cores), which the 1 dB row would not catch with the model
0.2 to 0.4 dB high already. Crossing vbn and vbp at lo_balun's pins moved
them by -2.9 dB (high gain) and -1.9 dB (high linearity), so
tests/faults/balun_bias.patch plants that slip, and CI caught it.


Balun input with the LO left on in power-down
---------------------------------------------

With enable low the balun's sinks are off, and an LO left running reaches
the input node through c_in. With the common-gate gate at vdd the node is
clamped at its troughs near vdd - Vth and its peaks rise to about vdd +
0.75 V. Three ways of holding the node within the supply were run in scratch
decks on the schematic cells, with c_in at 5.4 pF, the bias nodes forced to
their power-down levels and the LO at 0 dBm for 30 ns:

1. The common-gate gate taken to vss. The common-gate device and the sink
   then clamp the troughs near -0.43 V, so the common-gate device sees 1.66 V
   from drain to source and the common-source device 1.79 V from gate to
   drain at ff_cold.
2. An NMOS from the lo pin to vss, 60 um, with its gate at vdd. The pin stays
   within 0.11 V of vss and the input node within 1.02 to 1.20 V, but the
   pin's DC level is the LO source's, 0 V, so its troughs put 1.41 V across
   the clamp's own gate and drain at ff_cold. The common-source gate, held
   at vdd, reached 1.39 V.
3. The same clamp with its gate taken from the input node, which the
   common-gate device holds near vdd - Vth in power-down, and the
   common-source gate bias tied to the input node as well. Every terminal
   pair stays within the supply at tt, ss_hot and ss_cold (1.21 V at most,
   at tt). At ff_cold the widest pair is 1.3245 V: the 0.13 V of LO left at
   the pin reaches the common-source drain through the gate-drain
   capacitance, and the loads tied to vdd carry 4.5 mV of ripple above it.
   A 120 um and a 240 um clamp gave 1.322 V and 1.321 V, because the ripple
   scales with what is left at the pin.

The supply at ff_cold is the row's limit, 1.32 V, so any LO ripple on a node
tied to a rail puts some pair above it, whatever the clamp. The third
arrangement is built. Its clamp costs about 0.3 dB of small-signal LO return
loss and does not move the offset, the balun phase or the gate amplitude by
more than the run-to-run noise (idle at tt and ss_hot, scratch). The
standby_stress row at ff_cold stays in signoff/pending with its best figure.

Power-down switch gates in the LO ripple
----------------------------------------

The first cut of the balun's power-down opened the vsw divider with a PMOS
between vdd and r_top, driven by a local inverter of enable, and drove the
pin clamp's gate from a PMOS and an NMOS on enable. The idle bench's device
voltage rose to 1.409 V at ff_cold (scratch, schematic balun): the pin clamp's
gate node, held at vss when running, picks up 0.1 V of LO through the
clamp's gate-drain capacitance, and both drivers face it with a terminal at
vdd. The inverter's output under the divider switch also swung 0.33 mV below
vss. The divider is now opened at its foot by an NMOS whose gate is the
enable pin itself, with its 6 ohm taken out of r_bottom, so vsw rises to vdd
in power-down and moves by at most 1.5 mV over the corners when running. The
pin clamp's gate is passed from the input node by an NMOS gated from the
divider foot, which sits near 3 mV when running and at vdd in power-down, and
is held at vss by an NMOS on vbn. No gate at a rail then faces a node with LO
ripple, and the idle device voltage is 1.3200 V at ff_cold and 1.22 V at tt.

LO return loss short of its aim
-------------------------------

With c_in at 5.4 pF, four 30 um units, the extracted balun gave a
small-signal LO return loss of 10.65 dB at ss_hot and 10.75 dB at tt
(``signoff sim signoff/thuvex.toml match --samples 0`` on commit 1415a74),
which meets the 10 dB row but not the 11 dB aim at the worst corner. The pin
clamp of the power-down costs 0.33 dB of it (schematic match runs with and
without the clamp). Extra units added in parallel to a scratch copy of the
extracted balun gave 11.23 dB at ss_hot with one more and 11.64 dB with two
more, and moved the offset, the balun phase and the settling by under 0.1 mV,
0.1 degrees and 0.06 mV at ff_cold, ss_cold and ss_hot. c_in is now six units,
8.1 pF, drawn as three rows, and the match bench gives 11.41 dB at ss_hot.

Switch gate above the supply in the first LO period
---------------------------------------------------

``make crossings`` on commit 5a5391a gives an idle stress of 1.3227 V at
ff, -20 C and 1.32 V with the slow passives, in the high-linearity range,
against the stress row's 1.32 V (runs/crossings.txt). A scratch copy of that
run's deck, printing each terminal group of the stress list, puts the peak on
gaten against vss at 0.33 ns, in the first LO period, when the LO source
starts at full amplitude on the operating point. After 8 ns the widest group
is 1.3098 V. The record before the power-down (commit 1249725), with the
vsw clamp of the switch gates at that crossing (above), gave 1.32 V there;
which of the changes since then moved the first period was not separated,
and the record on commit a360a6a, after the output switches of if_buffer,
gives 1.3225 V. The four corners of the specification give at most 1.32 V (idle
at ff_cold, same commit). No fix is built; the crossing stands in
signoff/pending.

IF offset spread over the seeds
-------------------------------

The signoff run in ``.ci/run`` on commit 85c5ef0 gives a worst IF offset of
16.6 mV over the 30 seeds at tt and 18.5 mV at ss_hot, against 8.8 mV and
12.8 mV in the run on commit 1249725, and a sample standard deviation of 6.4
to 8.1 mV per range against 4.4 to 5.6 mV. The power-down adds devices to
the netlist, so each fixed seed now draws a different set of mismatches.
Scratch runs of ``signoff sim signoff/thuvex.toml idle --corner tt`` with 60
seeds give a standard deviation of 5.9 mV on commit b0b54ac, before the
power-down (4.9 mV over seeds 1 to 30, 6.6 mV over 31 to 60), and 7.1 mV on
commit 1415a74, with the balun's power-down. Scratch copies of the tt run
with a gate offset of one sigma on each MOS device of lo_balun, lo_limiter
and switch_pair move the offset by under 0.05 mV for any balun device, the
power-down devices included, by 0.23 mV for the limiter's input pair and by
3.4 mV for either switch, the same as on commit b0b54ac; 1 % on the
switch-pair and limiter load resistors moves it by 1.1 and 1.4 mV. The
spread is set by the switches and the loads, as before, and the change in
the 30-seed figures is mostly the draw of the seeds. No device is changed;
the offset rows keep 11 mV of margin at the worst corner.

Follower header gate in the LO ripple
-------------------------------------

The first power-down of if_buffer was a PMOS header on the follower drains,
gated from a local inverter, with 2 pF on the drains. The idle bench's
device list still took the follower drains at vdd. With the drain node in
the list, the idle bench at ff_cold gives 1.3213 V against the stress row's
1.32 V (``signoff sim signoff/thuvex.toml idle --corner ff_cold --samples
0`` on commit 3f90378 with the list changed): the drains carry LO ripple,
the header's gate-drain capacitance puts 0.95 mV of it on the inverter's
output after 8 ns, and that output, held at vss by a 0.5 um NMOS, dips below
vss while the inverter's gate sits at vdd. A stronger inverter or more
capacitance only shrinks the dip, and any dip fails at ff_cold, where the
supply is the row's limit. The header, its inverter and the 2 pF are
replaced by a series NMOS from each follower's source to its output, gated
by the enable pin, with the sinks on the followers' sources, so no gate at
a rail faces a node with LO ripple and the follower drains sit at vdd.
Scratch compress runs at ss_cold on the schematic if_buffer give a
high-linearity P1dB of -10.17, -9.78, -9.52 and -9.37 dBm with 20, 40, 80
and 160 um switches, against -9.25 dBm with the header, because the
switch's resistance moves with the output; 160 um is built. The idle
stress at ff_cold is then 1.32 V, and the standby current 0.087 uA at tt
and 0.167 uA at ss_hot. The enable_inverter fault moves to bias_tree, the
one cell left with an enable inverter: its reference switch takes the
inverter's output, and the standby bench reads 723 uA at tt.

Limiter trim on the drawn cell
------------------------------

The schematic lo_limiter carried 5 fF on each drain and gate and 3 fF on its
tail as estimated wire loads, and r_load_p was 1.7 % shorter than r_load_n
(3.54 um against 3.6 um). The drawn cell splits each load into four parallel
0.5 um segments placed in the pair's order, and its extraction puts 18.6 fF
on the tail (6.2 fF to each drain) and 13.6 fF on each drain (``signoff extract
signoff/lo_limiter.toml lo_limiter`` on the cell's first drawing, commit
1997a15). With the drawn
limiter extracted and the other two new cells still on their schematics,
``signoff sim benches/crossings.toml idle --corner ss_cold_bcs --samples 0``
gave 5.54 mV of offset without mismatch in the high-linearity range, over the
5 mV row. The attempts, each read at the four corners with ``signoff sim
signoff/thuvex.toml idle --samples 0`` and at the five crossings with
``signoff sim benches/crossings.toml idle --samples 0``, outside CI: the
first two on the limiter's own branch, between commits 1997a15 and a69d3e9 (with
if_buffer and bias_tree still schematics with their wire loads), the 3.50 um
run with every cell extracted on the merge of the redrawn if_buffer
(0b7db9f), and the 3.505 um run on commit be6fbfe:

.. list-table::
   :header-rows: 1

   * - r_load_p
     - Netlists
     - Offset without mismatch, both ranges
   * - 3.54 um
     - lo_limiter extracted, if_buffer and bias_tree schematic
     - -2.07 to 5.54 mV, over the row at ss, -20 C, 1.08 V, bcs
   * - 3.50 um
     - the same
     - -3.93 to 3.88 mV
   * - 3.50 um
     - every cell extracted
     - -4.40 to 3.79 mV (ss_cold high gain, ss_cold_bcs high linearity)
   * - 3.505 um
     - every cell extracted
     - -3.92 to 4.21 mV

3.505 um centres the spread, but its segments end off the 10 nm grid that
their extension-block marks are drawn on, so KLayout's Rppd.d fails by 2.5 nm
at each p segment. 3.50 um, 2.8 % shorter than r_load_n, is built. On the
drawn whole mixer (signoff/mixer.toml, with the wires between the cells,
``.ci/run`` on commit a0201e4) the offset without mismatch is within 0.05 mV
of the leaf cells' figure at each corner, -4.44 mV at worst (ss_cold, high
gain).

Extracted follower fingers in the run time
------------------------------------------

if_buffer was first drawn with the followers as 40 fingers of 2 um a side and
the output switches as 32 fingers of 5 um a side. Magic extracts every finger
as its own transistor, so the cell came out as 160 sg13_lv_nmos instances,
where the schematic had six devices with ng. Three idle runs at tt started
together (``signoff sim CONFIG idle --corner tt --samples 0``, 22 ns, on
commit 86f0043 with the three new layout keys added to signoff/thuvex.toml,
uncommitted, and two scratch copies of it without some of them) took 59 s with every cell extracted, 37 s with if_buffer
on its schematic and 35 s with lo_limiter, if_buffer and bias_tree on their
schematics. The idle bench runs 124 times in CI, which already took 28.6 of
its 30 minutes. The followers are now 8 fingers of 10 um and the output
switches 16 fingers of 10 um a side, 60 instances in all with the dummies,
and the follower gain rose by 0.06 to 0.29 dB over the corners (``signoff run
signoff/if_buffer.toml`` on the extracted cell, commits b0183dd and c022819,
-1.52 dB at worst, ss_cold).

Whole-mixer drawing, first pass
-------------------------------

The first layout/thuvex.tcl failed signoff/mixer.toml in two ways. The metal1
strap from bias_tree's ring to rf_gm's started 0.02 um short of the ring's
metal, so KLayout reported M1.b there and bias_tree's ring reached the rest
of vss only through the substrate; signoff's LVS refused the device at
(-77.8, 50.9) that the ring feeds, although netgen matched the netlists. The
strap now starts inside the ring. The via stacks that tie the LO shields to
ground were 0.3 um square, under the 0.144 um2 area of M2.d and M3.d, and
are 0.4 um square now. Both were found by ``signoff run signoff/mixer.toml
--only drc,lvs,pex`` on the first drawing, before commit bdf25b4.

Fault hidden by the drawn cell
------------------------------

The enable_inverter fault patched only bias_tree's schematic. With the cell
simulated from its layout, the patched schematic reaches LVS but not the
standby bench, so the fault would no longer have been caught. The patch now
also takes m_iref_switch's gate from the disable track in
layout/bias_tree.tcl and draws that track 2 um longer to reach it. A scratch
worktree with the patch applied passes LVS and DRC of bias_tree.toml and
reads 723 uA of standby at tt (``signoff sim signoff/thuvex.toml standby
--corner tt`` on commit be6fbfe with the patch), as the schematic fault did.

CI over its budget with every cell drawn
----------------------------------------

The first ``.ci/run`` with every cell drawn (commit 09c118b, clean clone,
empty HOME) passed in 32.8 minutes, over the 30 minutes allowed on 8 cores.
signoff/thuvex.toml ran its rows in 22.7 minutes and its faults in a further
9.8 minutes. Each fault reruns its row at the four corners one after another,
and two faults reran long benches: balun_bias the model bench, 2.4 minutes a
corner with its block fits in series, and range_inverter the zero-IF bench,
six 22 ns runs in one ngspice process, 8 minutes in all.

Three changes followed. The model bench starts one ngspice run for each range
side by side, for the transconductance and switching fits and for both
zero-IF runs, and takes 78 s at tt on an idle machine (``signoff sim
signoff/thuvex.toml model --corner tt``, 0.34 dB of model agreement). The
zero-IF bench reads its gains from 12 to 18 ns of an 18 ns run. Read from
the 22 ns runs of the CI run above, that window gives gains within 0.023 dB
of the 16 to 22 ns window at every corner (-0.019 dB at ss_cold and
+0.023 dB at ff_cold, high linearity). The range_inverter fault moved to
signoff/rf_gm.toml, where the block bench's transconductance step catches it
at the four corners in 89 s. No corner, seed or row was cut. ``.ci/run`` on
commit a0201e4 then took 28.6 minutes, and 28.4 minutes on commit 81743d4,
whose configuration queues the seeds at every corner after the short benches.
