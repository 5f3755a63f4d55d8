Thuvex lo_limiter block testbench, antiphase LO from a balun stand-in into the switching pair

.param freq=2.44g loamp=0.445

* typical corner for a plain run, replaced by signoff at each corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../build/xschem/lo_limiter.spice
.include ../../build/xschem/switch_pair.spice

* supplies and the vbn and vbp mirrors from the 50 uA reference
vdd vdd 0 {vdd}
iref vdd vbn 50u
xvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xvbp_sink vbp vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xvbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* balun stand-in: antiphase drains behind lo_balun's load and coupling sizes,
* 0.445 V at the drains puts 0.365 V on lop and lon, as lo_balun does at tt
vdrive_p drive_p 0 sin({vdd} {loamp} {freq} 0 0 0)
vdrive_n drive_n 0 sin({vdd} {loamp} {freq} 0 0 180)
xr_drive_p drive_p balun_p 0 rppd w=4u l=2.05u m=1 b=0
xr_drive_n drive_n balun_n 0 rppd w=4u l=2.05u m=1 b=0
xc_lop balun_p lop cap_cmim w=20u l=20u m=1
xc_lon balun_n lon cap_cmim w=20u l=20u m=1

* switch-gate bias, divider and clamp as in lo_balun, and the balun's own feeds
xr_top vdd vsw 0 rhigh w=4u l=2u m=1 b=0
xr_bottom vsw 0 0 rhigh w=4u l=5.98u m=1 b=0
xclamp_top vsw vsw clamp_mid 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xclamp_bottom clamp_mid clamp_mid 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xr_lop vsw lop 0 rppd w=1u l=6.9u m=1 b=0
xr_lon vsw lon 0 rppd w=1u l=6.9u m=1 b=0

* limiter on its own supply, so that its current can be read apart
vdd_limit vdd_limit 0 {vdd}
xdut lop lon gatep gaten vsw vbp vdd_limit 0 lo_limiter

* switching pair with its loads, on a six-unit sink as the high-gain tail
xtail tail vbn 0 0 sg13_lv_nmos w=12u l=0.5u ng=6 m=1
xswitch tail gatep gaten ifxp ifxn vdd 0 switch_pair

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(gatep) v(gaten) i(vdd_limit)
* 5 ps steps read the amplitudes within 0.2 mV of 1 ps
tran 1p 8n 0 5p
linearize v(gatep) v(gaten) i(vdd_limit)

* eight whole lo periods from 4.5 ns
let f0 = 2.44e9
let start = 4.5e-9
let stop = start + 8/f0
let window = (time ge start) * (time lt stop)
let cos1 = cos(2*pi*f0*time)*window
let sin1 = sin(2*pi*f0*time)*window
let norm = mean(window)/2

* fundamental at each switch gate
let pa = mean(v(gatep)*cos1)/norm
let pb = mean(v(gatep)*sin1)/norm
let na = mean(v(gaten)*cos1)/norm
let nb = mean(v(gaten)*sin1)/norm
let gatep_amplitude_v = sqrt(pa^2 + pb^2)
let gaten_amplitude_v = sqrt(na^2 + nb^2)
let gate_amplitude_v = gatep_amplitude_v
if gaten_amplitude_v < gatep_amplitude_v
  let gate_amplitude_v = gaten_amplitude_v
end
let gate_imbalance_db = 20*log10(gatep_amplitude_v/gaten_amplitude_v)

* gatep ahead of gaten by more than 180 degrees reads positive
let gate_phase_deg = atan((pb*na - pa*nb)/(-(pa*na + pb*nb)))*180/pi
let limiter_ma = -1e3*mean(i(vdd_limit)*window)/mean(window)

echo "gate_amplitude_v = $&gate_amplitude_v"
echo "gatep_amplitude_v = $&gatep_amplitude_v"
echo "gaten_amplitude_v = $&gaten_amplitude_v"
echo "gate_imbalance_db = $&gate_imbalance_db"
echo "gate_phase_deg = $&gate_phase_deg"
echo "limiter_ma = $&limiter_ma"
.endc

.end
