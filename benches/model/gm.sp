* thuvex rf_gm transconductance against input amplitude, both ranges, LO on

.param freq=2.44g rfamp=0.01 range=0

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss {range*vdd}
venable enable vss {vdd}
xtree iref vbn vbp vg_a vg_b hilin enable vsw vdd vss bias_tree

* rf from 50 ohm
vrf rfs vss sin(0 {rfamp} {freq} 0 0 0)
rrf rfs rf 50
xgm rf drain hilin vg_b vg_a vbp vdd vss rf_gm

* next stage, the switching pair driven by the balun and limiter from a 0 dBm LO
vtail drain tail 0
vlo los vss sin(0 0.632 {freq} 0 0 0)
rlo los lo 50
xbalun lo lop lon vbn vbp vsw enable vdd vss lo_balun
xlimit lop lon gatep gaten vsw vbp vdd vss lo_limiter
xsw tail gatep gaten ifxp ifxn vdd vss switch_pair
xbuf ifxp ifxn ifp ifn vbn enable vdd vss if_buffer
cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
* level 0 is RF off, for the LO's own share of the tail current, then
* open-circuit amplitudes from -36 to -16 dBm in the high-gain range and
* from -30 to -7 dBm in the high-linearity range
* one range a run with ngspice -D ranges=N, both by default
if $?ranges = 0
  set ranges = ( 0 1 )
end
foreach range $ranges
  if $range = 0
    set name = hg
    set amplitudes = ( 0 0.01 0.04 0.1 )
  else
    set name = hl
    set amplitudes = ( 0 0.02 0.1 0.283 )
  end
  alterparam range = $range
  let level = 0
  foreach amplitude $amplitudes
    alterparam rfamp = $amplitude
    reset
    save v(rfs) v(rf) i(vtail)
    * the tail current is read from 5 ns, within 0.3 % of its value at 10 ns
    tran 1p 8n 0 8p
    set step = "$&level"
    write gm_{$name}_{$step}.raw v(rfs) v(rf) i(vtail)
    destroy all
    let level = level + 1
  end
end
.endc

.end
