* if_buffer follower gain at 2 MHz, enable high, driven by switch-drain loads

vdd vdd 0 {vdd}
vss vss 0 0
venable enable vss {vdd}

* sinks from the 50 uA reference, as in switch_pair_tb.sp
ibuffer vdd vbn 50u
xmirror vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* switch drains: the loads and crossed filter of switch_pair, each drain sinking
* 170 uA so that the loads drop near 0.35 V as in the mixer, driven in antiphase
xloadp1 vdd loadp vss rppd w=2u l=7.65u m=1 b=0
xloadp2 loadp ifxp vss rppd w=2u l=7.65u m=1 b=0
xloadn1 vdd loadn vss rppd w=2u l=7.65u m=1 b=0
xloadn2 loadn ifxn vss rppd w=2u l=7.65u m=1 b=0
xfilter_a ifxp ifxn cap_cmim w=8.4u l=8.4u m=1
xfilter_b ifxn ifxp cap_cmim w=8.4u l=8.4u m=1
idrain_p ifxp vss dc 170u ac 0.5u
idrain_n ifxn vss dc 170u ac 0.5u 180

xdut ifxp ifxn ifp ifn vbn enable vdd vss if_buffer

* next stage
cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.control
set num_threads=1
save v(ifxp) v(ifxn) v(ifp) v(ifn)
op
let input_v = v(ifxp)
let output_v = v(ifp)
echo "input_v = $&input_v"
echo "output_v = $&output_v"

* per volt between the inputs, so that the drive impedance drops out
ac lin 1 2meg 2meg
let follower_gain_db = db((v(ifp) - v(ifn))/(v(ifxp) - v(ifxn)))
echo "follower_gain_db = $&follower_gain_db"
.endc

.end
