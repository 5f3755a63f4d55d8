v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
N 0 -40 0 40 {lab=rf}
N 0 -40 460 -40 {lab=rf}
N 0 100 0 130 {lab=rfs}
N 120 -20 120 40 {lab=lo}
N 120 -20 460 -20 {lab=lo}
N 120 100 120 130 {lab=los}
N 240 20 240 130 {lab=hilin}
N 240 20 460 20 {lab=hilin}
N 360 40 360 130 {lab=iref}
N 360 40 460 40 {lab=iref}
N 420 60 420 130 {lab=enable}
N 420 60 460 60 {lab=enable}
N 0 190 120 190 {lab=vss}
N 120 190 240 190 {lab=vss}
N 240 190 360 190 {lab=vss}
N 360 190 420 190 {lab=vss}
N 420 190 560 190 {lab=vss}
N 560 100 560 190 {lab=vss}
N 560 190 760 190 {lab=vss}
N 760 190 840 190 {lab=vss}
N 560 -140 560 -100 {lab=vdd}
N 660 -20 760 -20 {lab=ifp}
N 760 -20 840 -20 {lab=ifp}
N 760 -20 760 10 {lab=ifp}
N 840 -20 840 10 {lab=ifp}
N 660 20 700 20 {lab=ifn}
N 700 20 700 100 {lab=ifn}
N 700 100 760 100 {lab=ifn}
N 760 100 840 100 {lab=ifn}
N 760 100 760 130 {lab=ifn}
N 840 100 840 130 {lab=ifn}
C {thuvex.sym} 560 0 0 0 {name=xdut}
C {vsource.sym} 0 160 0 0 {name=vrf value="sin(0 0.02 2.46g 0 0 0)"}
C {res.sym} 0 70 0 0 {name=rrf value=50 m=1}
C {vsource.sym} 120 160 0 0 {name=vlo value="sin(0 0.632 2.44g 0 0 0)"}
C {res.sym} 120 70 0 0 {name=rlo value=50 m=1}
C {vsource.sym} 240 160 0 0 {name=vhilin value=0}
C {isource.sym} 360 160 0 0 {name=iref value=50u}
C {vsource.sym} 420 160 0 0 {name=venable value=\{vdd\}}
C {capa.sym} 760 40 0 0 {name=cifp value=1p m=1}
C {res.sym} 840 40 0 0 {name=rifp value=10k m=1}
C {capa.sym} 760 160 0 0 {name=cifn value=1p m=1}
C {res.sym} 840 160 0 0 {name=rifn value=10k m=1}
C {vsource.sym} -280 160 0 0 {name=vdd value=\{vdd\}}
C {vsource.sym} -160 160 0 0 {name=vss value=0}
C {gnd.sym} -280 190 0 0 {name=l1 lab=GND}
C {gnd.sym} -160 190 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -280 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -160 130 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 560 -140 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 -40 0 0 {name=l6 lab=rf}
C {lab_pin.sym} 0 100 0 0 {name=l7 lab=rfs}
C {lab_pin.sym} 120 -20 0 0 {name=l8 lab=lo}
C {lab_pin.sym} 120 100 0 0 {name=l9 lab=los}
C {lab_pin.sym} 240 20 0 0 {name=l10 lab=hilin}
C {lab_pin.sym} 360 40 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 420 60 0 0 {name=l17 lab=enable}
C {lab_pin.sym} 0 190 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 840 -20 2 0 {name=l13 lab=ifp}
C {lab_pin.sym} 840 100 2 0 {name=l14 lab=ifn}
C {lab_pin.sym} 760 70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 840 70 2 0 {name=l16 lab=vss}
C {code_shown.sym} -300 -760 0 0 {name=models only_toplevel=true
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../xschem/bias_tree.spice
.include ../xschem/rf_gm.spice
.include ../xschem/lo_balun.spice
.include ../xschem/lo_limiter.spice
.include ../xschem/switch_pair.spice
.include ../xschem/if_buffer.spice

.options method=gear reltol=1e-4
"}
C {code_shown.sym} 300 -760 0 0 {name=control only_toplevel=true
value="
.control
save v(rf) v(ifp) v(ifn)
tran 1p 66n 0 8p
write thuvex_tb.raw v(rf) v(ifp) v(ifn)
let if_diff = v(ifp) - v(ifn)
* the default grid of 200 points aliases the LO ripple into the IF
set fourgridsize = 8192
fourier 20e6 if_diff
.endc
"}
T {-30 dBm RF at 2.46 GHz and 0 dBm LO at 2.44 GHz, both from 50 ohm,
so the 20 MHz IF has exactly one period in the window from 16 ns to 66 ns} -300 260 0 0 0.25 0.25 {}
T {next stage, 1 pF and 10 kohm per leg} 700 220 0 0 0.2 0.2 {}
