v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
N -300 -300 340 -300 {lab=vdd}
N 20 -300 20 -180 {lab=vdd}
N 340 -300 340 -180 {lab=vdd}
N -300 -150 -20 -150 {lab=ifxp}
N 620 -150 380 -150 {lab=ifxn}
N 20 -150 60 -150 {lab=vss}
N 340 -150 300 -150 {lab=vss}
N 20 -120 20 150 {lab=source_p}
N 340 -120 340 150 {lab=source_n}
N 20 0 -80 0 {lab=source_p}
N 340 0 440 0 {lab=source_n}
N -300 30 -120 30 {lab=enable}
N 480 30 520 30 {lab=enable}
N -80 30 -40 30 {lab=vss}
N 440 30 400 30 {lab=vss}
N -80 60 -300 60 {lab=ifp}
N 440 60 620 60 {lab=ifn}
N -300 180 -20 180 {lab=vbn}
N -20 180 -20 240 {lab=vbn}
N -20 240 380 240 {lab=vbn}
N 380 240 380 180 {lab=vbn}
N 20 180 60 180 {lab=vss}
N 340 180 300 180 {lab=vss}
N 20 210 20 300 {lab=vss}
N 340 210 340 300 {lab=vss}
N -300 300 340 300 {lab=vss}
C {iopin.sym} -300 -300 2 0 {name=p6 lab=vdd}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=ifxp}
C {ipin.sym} 620 -150 2 0 {name=p2 lab=ifxn}
C {ipin.sym} -300 30 0 0 {name=p8 lab=enable}
C {opin.sym} -300 60 2 0 {name=p3 lab=ifp}
C {opin.sym} 620 60 0 0 {name=p4 lab=ifn}
C {ipin.sym} -300 180 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 300 2 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=m_folp l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -150 0 1 {name=m_foln l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -150 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 300 -150 0 0 {name=l2 lab=vss}
C {lab_wire.sym} -30 0 0 0 {name=l9 lab=source_p}
C {lab_wire.sym} 390 0 0 0 {name=l10 lab=source_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 30 0 0 {name=m_outp l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 30 0 1 {name=m_outn l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 520 30 0 1 {name=l13 lab=enable}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=m_sinkp l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 180 0 1 {name=m_sinkn l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 180 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 300 180 0 0 {name=l4 lab=vss}
T {80 um at 0.2 mA keeps Vgs low, so the gain
stays near 0.78 with the gate at 0.67 V at ss_cold;
drains on vdd, with no header to drop} 60 -230 0 0 0.2 0.2 {}
T {matched to m_folp} 400 -230 0 0 0.2 0.2 {}
T {series switch on the enable pin, off in
power-down so the follower cannot feed the
next stage's load; 160 um for 7 ohm, P1dB at
ss_cold -9.37 dBm (80 um -9.52, 20 um -10.17);
its gate faces no rail-tied node with LO ripple} -560 -100 0 0 0.2 0.2 {}
T {matched to m_outp} 500 -40 0 0 0.2 0.2 {}
T {four vbn unit fingers, 0.2 mA} 60 200 0 0 0.2 0.2 {}
T {matched to m_sinkp} 400 200 0 0 0.2 0.2 {}
