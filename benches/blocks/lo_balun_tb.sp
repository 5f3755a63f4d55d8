Thuvex lo_balun block testbench, 0 dBm LO into the switching pair
* netlist: build/xschem/lo_balun.spice

* corner: tt, ss_hot, ss_cold, ff_cold as in the corner table
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2

.options method=gear reltol=1e-4
.include ../../build/xschem/lo_balun.spice

* supplies and bias
vdd_balun vdd_balun 0 {supply}
vdd vdd 0 {supply}
ibias vdd vbn 50u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* 0 dBm lo from 50 ohm
vlo los 0 dc 0 ac 1 sin(0 0.632 2.44g)
rsource los lo 50

xbalun lo lop lon vbn vdd_balun 0 lo_balun

* switching pair load
xswitch_p ifxn lop tail 0 sg13_lv_nmos w=10u l=0.13u ng=5
xswitch_n ifxp lon tail 0 sg13_lv_nmos w=10u l=0.13u ng=5
itail tail 0 0.5m
xload_n vdd ifxn 0 rppd w=1u l=4.73u b=0
xload_p vdd ifxp 0 rppd w=1u l=4.73u b=0

.control
op
let idd_dc = -i(vdd_balun)

* small-signal match
ac lin 1 2.44g 2.44g
let gamma = 2*v(lo) - 1
let s11_db = db(gamma)
let zin = 50*(1 + gamma)/(1 - gamma)

* 0 dBm transient, measured over the last ten periods
tran 1p 15n 0 2p
linearize v(lop) v(lon) v(lo) v(los) i(vdd_balun)
let f0 = 2.44e9
let window = time ge (15n - 10/f0)
let cos1 = cos(2*pi*f0*time)*window
let sin1 = sin(2*pi*f0*time)*window
let cos2 = cos(4*pi*f0*time)*window
let sin2 = sin(4*pi*f0*time)*window
let norm = mean(window)/2
let diff = v(lop) - v(lon)

* fundamental at each switch gate
let pa = mean(v(lop)*cos1)/norm
let pb = mean(v(lop)*sin1)/norm
let na = mean(v(lon)*cos1)/norm
let nb = mean(v(lon)*sin1)/norm
let amp_p = sqrt(pa^2 + pb^2)
let amp_n = sqrt(na^2 + nb^2)
let imbalance_db = 20*log10(amp_p/amp_n)
* lop leads for a positive error
let phase_error = atan((pb*na - pa*nb)/(-(pa*na + pb*nb)))*180/pi

* differential second harmonic
let d1 = sqrt((mean(diff*cos1)/norm)^2 + (mean(diff*sin1)/norm)^2)
let d2 = sqrt((mean(diff*cos2)/norm)^2 + (mean(diff*sin2)/norm)^2)
let h2_percent = 100*d2/d1

let idd_avg = -mean(i(vdd_balun)*window)/mean(window)

* large-signal reflection at the fundamental
let la = mean(v(lo)*cos1)/norm
let lb = mean(v(lo)*sin1)/norm
let sa = mean(v(los)*cos1)/norm/2
let sb = mean(v(los)*sin1)/norm/2
let gamma_large = sqrt((la - sa)^2 + (lb - sb)^2)/sqrt(sa^2 + sb^2)
let return_loss_db = -20*log10(gamma_large)

print op1.idd_dc ac1.s11_db ac1.zin
print phase_error imbalance_db amp_p amp_n h2_percent idd_avg return_loss_db
.endc

.end
