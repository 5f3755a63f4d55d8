Thuvex lo_balun block testbench, 0 dBm LO into the limiter and switching pair

.param freq=2.44g

* typical corner for a plain run, replaced by signoff at each corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../build/xschem/lo_balun.spice
.include ../../build/xschem/lo_limiter.spice

* supplies and bias mirror from the 50 uA reference
vdd vdd 0 {vdd}
venable enable 0 {vdd}
iref vdd vbn 50u
xvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xvbp_sink vbp vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xvbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* 0 dBm lo from 50 ohm, started at t = 0
vlo los 0 dc 0 sin(0 0.632 {freq})
rsource los lo 50

xbalun lo lop lon vbn vbp vsw enable vdd 0 lo_balun

* limiter on its own supply, so that supply_ma stays the balun's
vdd_limit vdd_limit 0 {vdd}
xlimit lop lon gatep gaten vsw vbp vdd_limit 0 lo_limiter

* switching pair as drawn, tail from a six-unit sink
xswp ifxn gatep tail 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
xswn ifxp gaten tail 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
xtail tail vbn 0 0 sg13_lv_nmos w=12u l=0.5u ng=6 m=1
xloadn1 vdd loadn 0 rppd w=2u l=7.65u m=1 b=0
xloadn2 loadn ifxn 0 rppd w=2u l=7.65u m=1 b=0
xloadp1 vdd loadp 0 rppd w=2u l=7.65u m=1 b=0
xloadp2 loadp ifxp 0 rppd w=2u l=7.65u m=1 b=0
xfilter_a ifxp ifxn cap_cmim w=8.4u l=8.4u m=1
xfilter_b ifxn ifxp cap_cmim w=8.4u l=8.4u m=1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(lo) v(los) v(lop) v(lon) i(vdd) v(xbalun.cs_gate) v(xbalun.input) v(xbalun.cg_drain) v(xbalun.cs_drain) v(xbalun.cs_source)
tran 1p 22n 0 2p
linearize v(lo) v(los) v(lop) v(lon) i(vdd) v(xbalun.cs_gate) v(xbalun.input) v(xbalun.cg_drain) v(xbalun.cs_drain) v(xbalun.cs_source)

* fourteen whole lo periods from 16 ns
let f0 = 2.44e9
let start = 16e-9
let stop = start + 14/f0
let window = (time ge start) * (time lt stop)
let cos1 = cos(2*pi*f0*time)*window
let sin1 = sin(2*pi*f0*time)*window
let norm = mean(window)/2

* fundamental at each balun output
let pa = mean(v(lop)*cos1)/norm
let pb = mean(v(lop)*sin1)/norm
let na = mean(v(lon)*cos1)/norm
let nb = mean(v(lon)*sin1)/norm
let lop_amplitude_v = sqrt(pa^2 + pb^2)
let lon_amplitude_v = sqrt(na^2 + nb^2)
let balun_imbalance_db = 20*log10(lop_amplitude_v/lon_amplitude_v)

* lop ahead of lon by more than 180 degrees reads positive
let balun_phase_deg = atan((pb*na - pa*nb)/(-(pa*na + pb*nb)))*180/pi
let balun_phase_err_deg = abs(balun_phase_deg)

* large-signal return loss at the fundamental
let la = mean(v(lo)*cos1)/norm
let lb = mean(v(lo)*sin1)/norm
let sa = mean(v(los)*cos1)/norm/2
let sb = mean(v(los)*sin1)/norm/2
let return_loss_db = -20*log10(sqrt((la - sa)^2 + (lb - sb)^2)/sqrt(sa^2 + sb^2))

* supply current and the highest cs gate level over the window
let supply_ma = -1e3*mean(i(vdd)*window)/mean(window)
let cs_gate_peak_v = vecmax(v(xbalun.cs_gate)*window)

echo "balun_phase_err_deg = $&balun_phase_err_deg"
echo "balun_phase_deg = $&balun_phase_deg"
echo "balun_imbalance_db = $&balun_imbalance_db"
echo "lop_amplitude_v = $&lop_amplitude_v"
echo "lon_amplitude_v = $&lon_amplitude_v"
echo "return_loss_db = $&return_loss_db"
echo "supply_ma = $&supply_ma"
echo "cs_gate_peak_v = $&cs_gate_peak_v"
.endc

.end
