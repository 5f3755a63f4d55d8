* thuvex idle: LO on, RF off, in both ranges

.include ../netlist/thuvex.spice

.param freq=2.44g range=0

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}

vlo los vss sin(0 0.632 {freq} 0 0 0)
rlo los lo 50
rrf rf vss 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* widest terminal-pair voltage of a device, over the whole run
define upper(a, b) (a + (b - a) * (b > a))
define lower(a, b) (a + (b - a) * (b < a))
define spread(d, g, s, b) (upper(upper(d, g), upper(s, b)) - lower(lower(d, g), lower(s, b)))

foreach range 0 1
  if $range = 0
    set name = hg
  else
    set name = hl
  end
  alterparam range = $range
  reset
  save v(lo) v(los) v(xdut.lop) v(xdut.lon) v(ifp) v(ifn) v(vdd) i(vdd) v(vss) v(xdut.vbn) v(xdut.vbp)
  save v(xdut.gatep) v(xdut.gaten) v(xdut.xlimit.drain_p) v(xdut.xlimit.drain_n) v(xdut.xlimit.tail) v(xdut.xlimit.bias)
  save v(xdut.tail) v(xdut.ifxp) v(xdut.ifxn) v(xdut.xbalun.input) v(xdut.xbalun.cg_drain)
  save v(xdut.xbalun.cs_gate) v(xdut.xbalun.cs_drain) v(xdut.xbalun.cs_source) v(xdut.xbalun.cs_bias)
  save v(xdut.vsw) v(xdut.xbalun.clamp_mid) v(enable) v(xdut.xbalun.clamp_gate) v(xdut.xbalun.cs_replica_source)
  save v(xdut.xbalun.replica_foot) v(xdut.xbalun.divider_foot) v(xdut.xbuf.source_p) v(xdut.xbuf.source_n)
  * 6 ps steps read the offset within 0.4 mV and the phase within 0.03 deg of 2 ps
  tran 1p 18n 0 6p

  let stress = vecmax(spread(v(xdut.xbalun.cg_drain), v(vdd), v(xdut.xbalun.input), v(vss)))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.input), v(xdut.vbn), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.cs_drain), v(xdut.xbalun.cs_gate), v(xdut.xbalun.cs_source), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.cs_source), v(xdut.vbn), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.cs_bias), v(xdut.vbp), v(vdd), v(vdd))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.cs_bias), v(xdut.xbalun.cs_bias), v(xdut.xbalun.cs_replica_source), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.replica_foot), v(enable), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.input), v(enable), v(xdut.xbalun.cs_bias), v(vdd))))
  let stress = upper(stress, vecmax(spread(v(lo), v(xdut.xbalun.clamp_gate), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.input), v(xdut.xbalun.divider_foot), v(xdut.xbalun.clamp_gate), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.clamp_gate), v(xdut.vbn), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.vsw), v(xdut.vsw), v(xdut.xbalun.clamp_mid), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.clamp_mid), v(xdut.xbalun.clamp_mid), v(xdut.xbalun.divider_foot), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbalun.divider_foot), v(enable), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xlimit.drain_n), v(xdut.lop), v(xdut.xlimit.tail), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xlimit.drain_p), v(xdut.lon), v(xdut.xlimit.tail), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xlimit.tail), v(xdut.xlimit.bias), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xlimit.bias), v(xdut.vbp), v(vdd), v(vdd))))
  let stress = upper(stress, vecmax(spread(v(xdut.ifxn), v(xdut.gatep), v(xdut.tail), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.ifxp), v(xdut.gaten), v(xdut.tail), v(vss))))
  let stress = upper(stress, vecmax(spread(v(vdd), v(xdut.ifxp), v(xdut.xbuf.source_p), v(vss))))
  let stress = upper(stress, vecmax(spread(v(vdd), v(xdut.ifxn), v(xdut.xbuf.source_n), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbuf.source_p), v(xdut.vbn), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbuf.source_n), v(xdut.vbn), v(vss), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbuf.source_p), v(enable), v(ifp), v(vss))))
  let stress = upper(stress, vecmax(spread(v(xdut.xbuf.source_n), v(enable), v(ifn), v(vss))))
  let stress_v = stress
  print stress_v

  let lop = v(xdut.lop)
  let lon = v(xdut.lon)
  let gatep = v(xdut.gatep)
  let gaten = v(xdut.gaten)
  write idle_{$name}.raw v(lo) v(los) lop lon v(ifp) v(ifn) v(vdd) i(vdd) gatep gaten
  destroy all
end
.endc

.end
