* thuvex 2 MHz IF at typical, RF 2.44 GHz against LO 2.438 GHz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../build/extracted/bias_tree.spice
.include ../build/extracted/rf_gm.spice
.include ../build/extracted/lo_balun.spice
.include ../build/extracted/switch_pair.spice
.include ../build/extracted/lo_limiter.spice
.include ../build/extracted/if_buffer.spice
.include ../netlist/thuvex.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 50u
vhilin hilin vss 0
venable enable vss {vdd}

* 0 dBm LO, -30 dBm RF, both from 50 ohm
vlo los vss sin(0 0.632 2.438g 0 0 0)
rlo los lo 50
vrf rfs vss sin(0 0.02 2.44g 0 0 0)
rrf rfs rf 50

xdut rf lo ifp ifn hilin enable iref vdd vss thuvex

cifp ifp vss 1p
rifp ifp vss 10k
cifn ifn vss 1p
rifn ifn vss 10k

.options method=gear reltol=1e-4

.control
save v(rf) v(ifp) v(ifn)
tran 1p 520n 0 4p
write if2mhz.raw v(rf) v(ifp) v(ifn)
.endc

.end
