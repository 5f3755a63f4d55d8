* thuvex standby: enable low, LO off and then on at 0 dBm, RF off, high-gain range

.include ../netlist/thuvex.spice

.param freq=2.44g

vdd vdd 0 {vdd}
vss vss 0 0
* the level above's 50 uA reference sink left running, a mirror on its own
* supply, which stops at vss when the pin is held there
vsink sink_supply 0 {vdd}
isink sink_supply sink_gate 50u
xsink_diode sink_gate sink_gate vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
xsink iref_sink sink_gate vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
viref iref_sink iref 0
vhilin hilin vss 0
venable enable vss 0

vlo los vss sin(0 0.632 {freq} 30n 0 0)
rlo los lo 50
rrf rf vss 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
define upper(a, b) (a + (b - a) * (b > a))
define lower(a, b) (a + (b - a) * (b < a))
define spread(d, g, s, b) (upper(upper(d, g), upper(s, b)) - lower(lower(d, g), lower(s, b)))

save i(vdd) i(viref) v(vdd) v(vss) v(lo) v(ifp) v(ifn) v(hilin) v(enable)
save v(xdut.lop) v(xdut.lon) v(xdut.gatep) v(xdut.gaten) v(xdut.tail) v(xdut.ifxp) v(xdut.ifxn)
save v(xdut.vbn) v(xdut.vbp) v(xdut.vg_a) v(xdut.vg_b) v(xdut.vsw)
save v(xdut.xbalun.input) v(xdut.xbalun.cg_drain) v(xdut.xbalun.cs_gate) v(xdut.xbalun.cs_drain)
save v(xdut.xbalun.cs_source) v(xdut.xbalun.cs_bias) v(xdut.xbalun.cs_replica_source) v(xdut.xbalun.clamp_mid)
save v(xdut.xbalun.clamp_gate) v(xdut.xbalun.divider_foot) v(xdut.xbalun.replica_foot)
save v(xdut.xlimit.drain_p) v(xdut.xlimit.drain_n) v(xdut.xlimit.tail) v(xdut.xlimit.bias)
save v(xdut.xgm.gate_a) v(xdut.xgm.gate_b) v(xdut.xgm.source_a) v(xdut.xgm.source_b)
save v(xdut.xgm.higain) v(xdut.xgm.gate_bleed)
save v(xdut.xbuf.source_p) v(xdut.xbuf.source_n)
save v(xdut.xbias.a_drain) v(xdut.xbias.b_drain) v(xdut.xbias.replica_source) v(xdut.xbias.higain)
save v(iref) v(xdut.xbias.iref_inner) v(xdut.xbias.disable)

* ngspice -D stop=TIME runs the LO longer, as make standby-long does
set long = 0
if $?stop = 0
  set stop = 60n
else
  set long = 1
end

* 5 ps reads the LO-on peaks within 0.5 mV of a 2 ps run, 10 ps within 3.2 mV
tran 1p $stop 0 5p

* only current into the pin counts, because current out of it is the sink's own
let supply = -i(vdd) + upper(i(viref), 0)
meas tran supply_mean avg supply from=20n to=30n
let standby_ua = supply_mean * 1e6
print standby_ua

let vdd = v(vdd)
let vss = v(vss)
let lo = v(lo)
let enable = v(enable)
let hilin = v(hilin)
let ifp = v(ifp)
let ifn = v(ifn)
let lop = v(xdut.lop)
let lon = v(xdut.lon)
let gatep = v(xdut.gatep)
let gaten = v(xdut.gaten)
let tail = v(xdut.tail)
let ifxp = v(xdut.ifxp)
let ifxn = v(xdut.ifxn)
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vg_a = v(xdut.vg_a)
let vg_b = v(xdut.vg_b)
let vsw = v(xdut.vsw)

* lo_balun
let stress = spread(lo, v(xdut.xbalun.clamp_gate), vss, vss)
let stress = upper(stress, spread(v(xdut.xbalun.input), v(xdut.xbalun.divider_foot), v(xdut.xbalun.clamp_gate), vss))
let stress = upper(stress, spread(v(xdut.xbalun.clamp_gate), vbn, vss, vss))
let stress = upper(stress, spread(v(xdut.xbalun.cg_drain), vdd, v(xdut.xbalun.input), vss))
let stress = upper(stress, spread(v(xdut.xbalun.input), vbn, vss, vss))
let stress = upper(stress, spread(v(xdut.xbalun.cs_bias), vbp, vdd, vdd))
let stress = upper(stress, spread(v(xdut.xbalun.input), enable, v(xdut.xbalun.cs_bias), vdd))
let stress = upper(stress, spread(v(xdut.xbalun.cs_bias), v(xdut.xbalun.cs_bias), v(xdut.xbalun.cs_replica_source), vss))
let stress = upper(stress, spread(v(xdut.xbalun.replica_foot), enable, vss, vss))
let stress = upper(stress, spread(v(xdut.xbalun.cs_drain), v(xdut.xbalun.cs_gate), v(xdut.xbalun.cs_source), vss))
let stress = upper(stress, spread(v(xdut.xbalun.cs_source), vbn, vss, vss))
let stress = upper(stress, spread(v(xdut.xbalun.divider_foot), enable, vss, vss))
let stress = upper(stress, spread(vsw, vsw, v(xdut.xbalun.clamp_mid), vss))
let stress = upper(stress, spread(v(xdut.xbalun.clamp_mid), v(xdut.xbalun.clamp_mid), v(xdut.xbalun.divider_foot), vss))

* lo_limiter
let stress = upper(stress, spread(v(xdut.xlimit.drain_n), lop, v(xdut.xlimit.tail), vss))
let stress = upper(stress, spread(v(xdut.xlimit.drain_p), lon, v(xdut.xlimit.tail), vss))
let stress = upper(stress, spread(v(xdut.xlimit.tail), v(xdut.xlimit.bias), vss, vss))
let stress = upper(stress, spread(v(xdut.xlimit.bias), vbp, vdd, vdd))
let stress = upper(stress, spread(v(xdut.xlimit.bias), v(xdut.xlimit.bias), vss, vss))

* rf_gm
let stress = upper(stress, spread(tail, v(xdut.xgm.gate_a), v(xdut.xgm.source_a), vss))
let stress = upper(stress, spread(tail, v(xdut.xgm.gate_b), v(xdut.xgm.source_b), vss))
let stress = upper(stress, spread(v(xdut.xgm.source_a), v(xdut.xgm.higain), vss, vss))
let stress = upper(stress, spread(v(xdut.xgm.source_b), v(xdut.xgm.higain), vss, vss))
let stress = upper(stress, spread(tail, vbp, vdd, vdd))
let stress = upper(stress, spread(tail, v(xdut.xgm.gate_bleed), vdd, vdd))
let stress = upper(stress, spread(v(xdut.xgm.gate_bleed), v(xdut.xgm.higain), vdd, vdd))
let stress = upper(stress, spread(v(xdut.xgm.gate_bleed), v(xdut.xgm.higain), vbp, vss))
let stress = upper(stress, spread(v(xdut.xgm.gate_bleed), hilin, vbp, vdd))
let stress = upper(stress, spread(v(xdut.xgm.higain), hilin, vdd, vdd))
let stress = upper(stress, spread(v(xdut.xgm.higain), hilin, vss, vss))

* switch_pair
let stress = upper(stress, spread(ifxn, gatep, tail, vss))
let stress = upper(stress, spread(ifxp, gaten, tail, vss))

* if_buffer
let stress = upper(stress, spread(vdd, ifxp, v(xdut.xbuf.source_p), vss))
let stress = upper(stress, spread(vdd, ifxn, v(xdut.xbuf.source_n), vss))
let stress = upper(stress, spread(v(xdut.xbuf.source_p), vbn, vss, vss))
let stress = upper(stress, spread(v(xdut.xbuf.source_n), vbn, vss, vss))
let stress = upper(stress, spread(v(xdut.xbuf.source_p), enable, ifp, vss))
let stress = upper(stress, spread(v(xdut.xbuf.source_n), enable, ifn, vss))

* bias_tree
let stress = upper(stress, spread(vbp, vbp, vdd, vdd))
let stress = upper(stress, spread(vbn, vbp, vdd, vdd))
let stress = upper(stress, spread(vbn, vbn, vss, vss))
let stress = upper(stress, spread(vg_b, vbp, vdd, vdd))
let stress = upper(stress, spread(vg_b, vsw, v(xdut.xbias.b_drain), vss))
let stress = upper(stress, spread(v(xdut.xbias.b_drain), vg_b, vss, vss))
let stress = upper(stress, spread(vg_a, vbp, vdd, vdd))
let stress = upper(stress, spread(vg_a, vsw, v(xdut.xbias.a_drain), vss))
let stress = upper(stress, spread(v(xdut.xbias.a_drain), vg_a, v(xdut.xbias.replica_source), vss))
let stress = upper(stress, spread(v(xdut.xbias.replica_source), v(xdut.xbias.higain), vss, vss))
let stress = upper(stress, spread(v(xdut.xbias.higain), hilin, vdd, vdd))
let stress = upper(stress, spread(v(xdut.xbias.higain), hilin, vss, vss))
let stress = upper(stress, spread(v(xdut.xbias.disable), enable, vdd, vdd))
let stress = upper(stress, spread(v(xdut.xbias.disable), enable, vss, vss))
let stress = upper(stress, spread(vbp, enable, vdd, vdd))
let stress = upper(stress, spread(v(xdut.xbias.iref_inner), enable, v(iref), vss))
let stress = upper(stress, spread(v(iref), v(xdut.xbias.disable), vss, vss))
let stress = upper(stress, spread(vbn, v(xdut.xbias.disable), vss, vss))
let stress = upper(stress, spread(vg_b, v(xdut.xbias.disable), vss, vss))
let stress = upper(stress, spread(vg_a, v(xdut.xbias.disable), vss, vss))

meas tran stress_peak max stress from=30n to=$stop
let standby_stress_v = stress_peak
print standby_stress_v
if $long = 1
  let last = time[length(time) - 1] - 30n
  meas tran stress_first max stress from=30n to=60n
  meas tran stress_last max stress from=$&last to=$stop
end
.endc

.end
