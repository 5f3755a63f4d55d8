Thuvex rf_gm transconductance step between the ranges, LO on

.param freq=2.44g rfamp=0 rfphase=0 range=0 loamp=0.44

.include ../../build/xschem/bias_tree.spice

* supplies, reference and range pin
vdd vdd 0 {vdd}
iref iref 0 50u
vhilin hilin 0 {range*vdd}
venable enable 0 {vdd}

xtree iref vbn vbp vg_a vg_b hilin enable vsw vdd 0 bias_tree
xgm rf tail hilin vg_b vg_a vbp vdd 0 rf_gm

* rf from 50 ohm, -30 dBm available is 20 mV open circuit
vrf rfs 0 sin(0 {rfamp} {freq} 0 0 {rfphase})
rrf rfs rf 50

* switching pair stand-in, sized as switch_pair
vtail pair tail 0
xswp ifxn lop pair 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
xswn ifxp lon pair 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
xloadn1 vdd loadn 0 rppd w=2u l=7.65u m=1 b=0
xloadn2 loadn ifxn 0 rppd w=2u l=7.65u m=1 b=0
xloadp1 vdd loadp 0 rppd w=2u l=7.65u m=1 b=0
xloadp2 loadp ifxp 0 rppd w=2u l=7.65u m=1 b=0
xfilter_a ifxp ifxn cap_cmim w=8.4u l=8.4u m=1
xfilter_b ifxn ifxp cap_cmim w=8.4u l=8.4u m=1

* lo drive at the switch gates, antiphase through a drain resistance and coupling,
* a stand-in for lo_limiter's outputs: loamp puts 0.40 V of fundamental on each
* switch gate, where lo_limiter gives 0.36 V at tt (idle bench)
vdrive_p drive_p 0 sin({vdd} {loamp} {freq} 0 0 0)
vdrive_n drive_n 0 sin({vdd} {loamp} {freq} 0 0 180)
xr_drive_p drive_p balun_p 0 rppd w=4u l=2.05u m=1 b=0
xr_drive_n drive_n balun_n 0 rppd w=4u l=2.05u m=1 b=0
xc_lop balun_p lop cap_cmim w=20u l=20u m=1
xc_lon balun_n lon cap_cmim w=20u l=20u m=1

* switch-gate bias, divider and feeds as in lo_balun
xr_top vdd vsw 0 rhigh w=4u l=2u m=1 b=0
xr_bottom vsw 0 0 rhigh w=4u l=6u m=1 b=0
xclamp_top vsw vsw clamp_mid 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xclamp_bottom clamp_mid clamp_mid 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xr_lop vsw lop 0 rppd w=1u l=6.9u m=1 b=0
xr_lon vsw lon 0 rppd w=1u l=6.9u m=1 b=0

.options method=gear reltol=1e-4

.control
set num_threads=1

* each range from its own operating point; phase -1 is the rf-off run
foreach range 0 1
  alterparam range = $range
  foreach phase -1 0 90
    if $phase < 0
      alterparam rfamp = 0
      alterparam rfphase = 0
    else
      alterparam rfamp = 0.02
      alterparam rfphase = $phase
    end
    reset
    save i(vtail) v(rf) v(lop) v(tail)
    tran 1p 22n 0 2p
    linearize i(vtail) v(rf) v(lop) v(tail)

    * fourteen whole periods from 16 ns
    let f0 = 2.44e9
    let start = 16e-9
    let stop = start + 14/f0
    let window = (time ge start) * (time lt stop)
    let norm = mean(window)/2
    let cos1 = cos(2*pi*f0*time)*window
    let sin1 = sin(2*pi*f0*time)*window
    let ix = mean(i(vtail)*cos1)/norm
    let iy = mean(i(vtail)*sin1)/norm
    let vx = mean(v(rf)*cos1)/norm
    let vy = mean(v(rf)*sin1)/norm
    let lo_v = sqrt((mean(v(lop)*cos1)/norm)^2 + (mean(v(lop)*sin1)/norm)^2)
    let tail_v = mean(v(tail)*window)/mean(window)
    if $phase < 0
      set ix_off = "$&ix"
      set iy_off = "$&iy"
      set vx_off = "$&vx"
      set vy_off = "$&vy"
      echo "range $range: lo_amplitude_v $&lo_v tail_v $&tail_v"
    end
    if $phase = 0
      set ix_0 = "$&ix"
      set iy_0 = "$&iy"
      set vx_0 = "$&vx"
      set vy_0 = "$&vy"
    end
    if $phase = 90
      set ix_90 = "$&ix"
      set iy_90 = "$&iy"
    end
    destroy all
  end

  * the switching pair mixes a tone at 2 flo - frf onto frf, with the opposite phase
  * dependence, so the 0 and 90 degree runs separate the direct term c(0) - j c(90)
  let re_0 = $ix_0 - $ix_off
  let im_0 = $iy_off - $iy_0
  let re_90 = $ix_90 - $ix_off
  let im_90 = $iy_off - $iy_90
  let direct = sqrt((re_0 + im_90)^2 + (im_0 - re_90)^2)/2
  let pin = sqrt(($vx_0 - $vx_off)^2 + ($vy_0 - $vy_off)^2)
  let gm_ms = 1e3*direct/pin
  if $range = 0
    set gm_hg = "$&gm_ms"
  else
    set gm_hl = "$&gm_ms"
  end
end

let gm_hg_ms = $gm_hg
let gm_hl_ms = $gm_hl
let gm_step_db = 20*log10(gm_hg_ms/gm_hl_ms)
echo "gm_hg_ms = $&gm_hg_ms"
echo "gm_hl_ms = $&gm_hl_ms"
echo "gm_step_db = $&gm_step_db"
.endc
.end
