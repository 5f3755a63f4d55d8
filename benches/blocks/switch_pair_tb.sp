* switch_pair IF pole, one switch held on, tail from a transconductor finger, IF buffer load

vdd vdd 0 {vdd}
venable enable vss {vdd}
vss vss 0 0

* tail: one 10 um transconductor finger mirrored 4:1 from the 50 uA reference, RF coupled from 50 ohm
iref vdd bias 50u
xdiode bias bias vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xbias bias gate vss rhigh w=1u l=15u m=1 b=0
vtest source vss dc 0 ac 1m
rsource source rf 50
xcouple rf gate cap_cmim w=32u l=32u m=1
xfinger tail gate vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1

* switch gates: rhigh dividers as in the balun, on near the LO peak and off near its trough
xon_top vdd von vss rhigh w=1u l=1u m=1 b=0
xon_bottom von vss vss rhigh w=1u l=9.6u m=1 b=0
xoff_top vdd voff vss rhigh w=1u l=9.6u m=1 b=0
xoff_bottom voff vss vss rhigh w=1u l=4.8u m=1 b=0
xfeed_p von lop vss rhigh w=0.5u l=2u m=1 b=0
xfeed_n voff lon vss rhigh w=0.5u l=2u m=1 b=0

* balun side of the gates: coupling capacitors into the rppd drain loads
xc_lop lop balun_p cap_cmim w=25u l=25u m=1
xc_lon lon balun_n cap_cmim w=25u l=25u m=1
xr_balun_p vdd balun_p vss rppd w=4u l=2.05u m=1 b=0
xr_balun_n vdd balun_n vss rppd w=4u l=2.45u m=1 b=0

xdut tail lop lon ifxp ifxn vdd vss switch_pair

* IF buffer with its sink bias and the next stage
ibuffer vdd vbn 50u
xmirror vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xbuffer ifxp ifxn ifp ifn vbn enable vdd vss if_buffer
cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.control
save v(ifxp) v(ifxn) v(tail) v(gate)
op
print v(tail) v(ifxp) v(ifxn)
ac dec 100 1meg 10g
* per volt at the finger gate, so that the coupling high-pass at the input drops out
let drains = vdb(ifxp, ifxn) - vdb(gate)
meas ac drains_db find drains at=1meg
let corner = drains_db - 3
meas ac pole_hz when drains=corner fall=1
let if_pole_mhz = pole_hz / 1e6
print if_pole_mhz
.endc

.end
