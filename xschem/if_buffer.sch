v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
N -200 -220 420 -220 {lab=vdd}
N 20 -220 20 -130 {lab=vdd}
N 340 -220 340 -130 {lab=vdd}
N -200 -100 -20 -100 {lab=ifxp}
N 420 -100 380 -100 {lab=ifxn}
N 20 -70 20 70 {lab=ifp}
N 340 -70 340 70 {lab=ifn}
N 20 0 -200 0 {lab=ifp}
N 340 0 420 0 {lab=ifn}
N -200 100 -20 100 {lab=vbn}
N -20 100 -20 160 {lab=vbn}
N -20 160 380 160 {lab=vbn}
N 380 160 380 100 {lab=vbn}
N 20 130 20 220 {lab=vss}
N 340 130 340 220 {lab=vss}
N -200 220 420 220 {lab=vss}
N 20 -100 60 -100 {lab=vss}
N 340 -100 300 -100 {lab=vss}
N 20 100 60 100 {lab=vss}
N 340 100 300 100 {lab=vss}
N 120 0 120 30 {lab=ifp}
N 120 90 120 220 {lab=vss}
N 240 0 240 30 {lab=ifn}
N 240 90 240 220 {lab=vss}
N 20 0 120 0 {lab=ifp}
N 340 0 240 0 {lab=ifn}
C {iopin.sym} -200 -220 2 0 {name=p6 lab=vdd}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=ifxp}
C {ipin.sym} 420 -100 2 0 {name=p2 lab=ifxn}
C {opin.sym} -200 0 2 0 {name=p3 lab=ifp}
C {opin.sym} 420 0 0 0 {name=p4 lab=ifn}
C {ipin.sym} -200 100 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 220 2 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=m_folp l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -100 0 1 {name=m_foln l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=m_sinkp l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 1 {name=m_sinkn l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 300 -100 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 60 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 300 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 60 0 0 {name=c_wifp model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 240 60 0 0 {name=c_wifn model=cparasitic C=10f spiceprefix=X}
T {80 um at 0.2 mA keeps Vgs low, so the gain
stays near 0.78 with the gate at 0.67 V at ss_cold} -420 -180 0 0 0.2 0.2 {}
T {matched to m_folp} 440 -150 0 0 0.2 0.2 {}
T {four vbn unit fingers, 0.2 mA} -420 130 0 0 0.2 0.2 {}
T {matched to m_sinkp} 440 130 0 0 0.2 0.2 {}
T {wire load to the pad side} 140 40 0 0 0.2 0.2 {}
C {ipin.sym} -200 190 0 0 {name=p8 lab=enable}
N -200 190 -140 190 {lab=enable}
