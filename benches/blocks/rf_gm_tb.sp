Thuvex rf_gm and bias_tree block testbench

* corner: tt, ss_hot, ss_cold, ff_cold as in the corner table
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2

.options method=gear reltol=1e-4
.include ../../build/xschem/bias_tree.spice
.include ../../build/xschem/rf_gm.spice

.param frf=2.44e9 range=0 lo_amp=0

* supplies and reference
vdd vdd 0 {supply}
vdd_tree vdd_tree 0 {supply}
iref iref 0 50u
vhilin hilin 0 {range*supply}

* device under test
xtree iref vbn vbp vg_hg vg_hl tap vdd_tree 0 bias_tree
xgm rf tail hilin vg_hg vg_hl vbp vdd 0 rf_gm

* switch pair stand-in, gates on a copy of the LO switch-gate divider
vtail pair tail 0
xswp ifxn lop pair 0 sg13_lv_nmos w=10u l=0.13u ng=5
xswn ifxp lon pair 0 sg13_lv_nmos w=10u l=0.13u ng=5
xloadp vdd ifxp 0 rppd w=2u l=15.3u b=0
xloadn vdd ifxn 0 rppd w=2u l=15.3u b=0
xtap_top vdd tap 0 rhigh w=1u l=3.6u b=0
xtap_bottom tap 0 0 rhigh w=1u l=9.6u b=0
vlop lop tap dc 0 sin(0 {lo_amp} {frf} 0 0 0)
vlon lon tap dc 0 sin(0 {lo_amp} {frf} 0 0 180)

* 50 ohm source
vrf source 0 dc 0 ac 1 sin(0 0 {frf})
rsource source rf 50

* first harmonic of the pin voltage and tail current
bvc vc 0 v = v(rf)*cos(2*pi*frf*time)
bvs vs 0 v = v(rf)*sin(2*pi*frf*time)
bic ic 0 v = i(vtail)*cos(2*pi*frf*time)
bis is 0 v = i(vtail)*sin(2*pi*frf*time)

.control
set noaskquit
let period = 1/2.44e9
let tstep = period/100
let tstop = 16*period
let tfrom = 8*period
let gm_ac = vector(2)
let gm_10 = vector(2)
let gm_10_lo = vector(2)
let index = 0
let amplitude = 0
let p = 0
let g = 0
let d = 0
let d_last = 0
let g_small = 1
let p1db = 99
let gm_hg_small = 0
let gm_hl_small = 0
let gm_hg_10 = 0
let gm_hl_10 = 0
let gm_hg_lo = 0
let gm_hl_lo = 0
let step_small = 0
let step_10 = 0
let step_lo = 0

* both ranges, high gain first
foreach hl 0 1
  alterparam range=$hl
  alterparam lo_amp=0
  reset

  op
  let i_gm_ma = 1e3*(@n.xgm.xm_gm_a.nsg13_lv_nmos[ids] + @n.xgm.xm_gm_b.nsg13_lv_nmos[ids])
  let i_bleed_ma = -1e3*@n.xgm.xm_bleed.nsg13_lv_pmos[ids]
  let i_tree_ma = -1e3*i(vdd_tree)
  let i_switch_ma = 1e3*i(vtail)
  let v_tail = v(tail)
  let v_source_a = v(xgm.source_a)
  let margin_a = v(tail) - v(xgm.source_a) - @n.xgm.xm_gm_a.nsg13_lv_nmos[vdss]
  let r_bypass = v(xgm.source_a)/@n.xgm.xm_bypass.nsg13_lv_nmos[ids]
  let gm_device_ms = 1e3*(@n.xgm.xm_gm_a.nsg13_lv_nmos[gm] + @n.xgm.xm_gm_b.nsg13_lv_nmos[gm])
  let gm_rs = @n.xgm.xm_gm_a.nsg13_lv_nmos[gm]*v(xgm.source_a)/(@n.xgm.xm_gm_a.nsg13_lv_nmos[ids] + 1e-12)
  let v_hg = v(vg_hg)
  let v_hl = v(vg_hl)
  let v_bn = v(vbn)
  let v_bp = v(vbp)
  echo "dc hilin=$hl i_gm_ma=$&i_gm_ma i_bleed_ma=$&i_bleed_ma i_switch_ma=$&i_switch_ma i_tree_ma=$&i_tree_ma"
  echo "dc hilin=$hl v_tail=$&v_tail v_source_a=$&v_source_a margin_a=$&margin_a r_bypass=$&r_bypass"
  echo "dc hilin=$hl gm_device_ms=$&gm_device_ms gm_rs=$&gm_rs"
  echo "dc hilin=$hl vg_hg=$&v_hg vg_hl=$&v_hl vbn=$&v_bn vbp=$&v_bp"

  ac lin 1 2.44e9 2.44e9
  let gm_ac[index] = mag(i(vtail))/mag(v(rf))

  * -10 dBm available power, LO held at its DC bias
  alter @vrf[sin] = [ 0 0.2 2.44e9 ]
  tran $&tstep $&tstop
  meas tran vc1 integ v(vc) from=$&tfrom to=$&tstop
  meas tran vs1 integ v(vs) from=$&tfrom to=$&tstop
  meas tran ic1 integ v(ic) from=$&tfrom to=$&tstop
  meas tran is1 integ v(is) from=$&tfrom to=$&tstop
  let gm_10[index] = sqrt(ic1^2 + is1^2)/sqrt(vc1^2 + vs1^2)

  * small signal with the LO running
  alterparam lo_amp=0.4
  reset
  alter @vrf[sin] = [ 0 0.02 2.44e9 ]
  tran $&tstep $&tstop
  meas tran vc1 integ v(vc) from=$&tfrom to=$&tstop
  meas tran vs1 integ v(vs) from=$&tfrom to=$&tstop
  meas tran ic1 integ v(ic) from=$&tfrom to=$&tstop
  meas tran is1 integ v(is) from=$&tfrom to=$&tstop
  let gm_10_lo[index] = sqrt(ic1^2 + is1^2)/sqrt(vc1^2 + vs1^2)
  let index = index + 1
end

let gm_hg_small = 1e3*gm_ac[0]
let gm_hl_small = 1e3*gm_ac[1]
let gm_hg_10 = 1e3*gm_10[0]
let gm_hl_10 = 1e3*gm_10[1]
let gm_hg_lo = 1e3*gm_10_lo[0]
let gm_hl_lo = 1e3*gm_10_lo[1]
let step_small = 20*log10(gm_ac[0]/gm_ac[1])
let step_10 = 20*log10(gm_10[0]/gm_10[1])
let step_lo = 20*log10(gm_10_lo[0]/gm_10_lo[1])
echo "gm hilin=0 small_ms=$&gm_hg_small at_-10dbm_ms=$&gm_hg_10 lo_on_small_ms=$&gm_hg_lo"
echo "gm hilin=1 small_ms=$&gm_hl_small at_-10dbm_ms=$&gm_hl_10 lo_on_small_ms=$&gm_hl_lo"
echo "step small_db=$&step_small at_-10dbm_db=$&step_10 lo_on_small_db=$&step_lo"

* compression of the high-linearity range
alterparam range=1
alterparam lo_amp=0
reset
foreach pdbm -30 -20 -16 -13 -10 -8 -6 -4 -2 0 2
  let amplitude = sqrt(8*50*1e-3*10^($pdbm/10))
  alter @vrf[sin] = [ 0 $&amplitude 2.44e9 ]
  tran $&tstep $&tstop
  meas tran vc1 integ v(vc) from=$&tfrom to=$&tstop
  meas tran vs1 integ v(vs) from=$&tfrom to=$&tstop
  meas tran ic1 integ v(ic) from=$&tfrom to=$&tstop
  meas tran is1 integ v(is) from=$&tfrom to=$&tstop
  let g = 1e3*sqrt(ic1^2 + is1^2)/sqrt(vc1^2 + vs1^2)
  if $pdbm = -30
    let g_small = g
  end
  let d = 20*log10(g/g_small)
  echo "sweep pav_dbm=$pdbm gm_ms=$&g change_db=$&d"

  * -1 dB point by linear interpolation
  if p1db > 90
    if d < -1
      let p1db = p + ($pdbm - p)*(-1 - d_last)/(d - d_last)
    end
  end
  let p = $pdbm
  let d_last = d
end
echo "compression p1db_dbm=$&p1db"
.endc
.end
