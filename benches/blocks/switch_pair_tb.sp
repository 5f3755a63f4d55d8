Thuvex switch_pair and if_buffer block testbench, IF pole with one switch held on

* corner: tt, ss_hot, ss_cold, ff_cold as in the corner table
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param supply=1.2

.include ../../build/xschem/switch_pair.spice
.include ../../build/xschem/if_buffer.spice

vdd vdd 0 {supply}
ib vdd vbn 50u
xmr vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* tail current and switch gates at their idle levels
itail tail 0 0.15m
vlop lop 0 {0.727*supply}
vlon lon 0 {0.727*supply}

xsw tail lop lon ifxp ifxn vdd 0 switch_pair
xbuf ifxp ifxn ifp ifn vbn vdd 0 if_buffer

* differential test current into the switch drains
iinp 0 ifxp dc 0 ac 0.5
iinn 0 ifxn dc 0 ac -0.5

cp ifp 0 1p
rp ifp 0 10k
cn ifn 0 1p
rn ifn 0 10k

.control
op
print v(ifxp) v(ifp)
ac dec 50 1meg 10g
let drains = vdb(ifxp, ifxn)
let outputs = vdb(ifp, ifn) - vdb(ifxp, ifxn)
meas ac load_db find drains at=1meg
meas ac buffer_db find outputs at=1meg
let corner = load_db - 3
meas ac if_pole_hz when drains=corner
.endc

.end
