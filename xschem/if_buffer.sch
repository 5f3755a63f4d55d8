v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
N -200 -420 420 -420 {lab=vdd}
N -80 -420 -80 -400 {lab=vdd}
N 180 -420 180 -360 {lab=vdd}
N -200 -330 -120 -330 {lab=enable}
N -120 -370 -120 -330 {lab=enable}
N -120 -330 -120 -290 {lab=enable}
N -80 -340 -80 -330 {lab=enable_n}
N -80 -330 -80 -320 {lab=enable_n}
N -80 -330 140 -330 {lab=enable_n}
N -80 -370 -40 -370 {lab=vdd}
N -80 -290 -40 -290 {lab=vss}
N -80 -260 -40 -260 {lab=vss}
N -40 -290 -40 -260 {lab=vss}
N 180 -330 220 -330 {lab=vdd}
N 180 -300 180 -260 {lab=follower_drain}
N 20 -260 340 -260 {lab=follower_drain}
N 20 -260 20 -130 {lab=follower_drain}
N 340 -260 340 -130 {lab=follower_drain}
N 260 -260 260 -230 {lab=follower_drain}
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
C {iopin.sym} -200 -420 2 0 {name=p6 lab=vdd}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=ifxp}
C {ipin.sym} 420 -100 2 0 {name=p2 lab=ifxn}
C {opin.sym} -200 0 2 0 {name=p3 lab=ifp}
C {opin.sym} 420 0 0 0 {name=p4 lab=ifn}
C {ipin.sym} -200 100 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 220 2 0 {name=p7 lab=vss}
C {ipin.sym} -200 -330 0 0 {name=p8 lab=enable}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -370 0 0 {name=m_invert_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -290 0 0 {name=m_invert_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -370 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -40 -260 0 1 {name=l6 lab=vss}
C {lab_wire.sym} -80 -330 0 0 {name=l7 lab=enable_n}
T {enable inverter, static level,
small for leakage} -420 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -330 0 0 {name=m_header l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l8 lab=vdd}
C {lab_wire.sym} 100 -260 0 0 {name=l9 lab=follower_drain}
T {8 um drops 0.15 V at ss_cold with both followers,
leaks 30 nA off at ff, 85 C and 1.32 V} 240 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -200 0 0 {name=c_drain w=26u l=26u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 260 -170 0 1 {name=l10 lab=vss}
T {2 pF holds the drains at LO rate, without it
the header moves the gain by 0.4 dB} 290 -230 0 0 0.2 0.2 {}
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
