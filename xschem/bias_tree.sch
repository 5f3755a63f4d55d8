v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
N -600 -400 1400 -400 {lab=vdd}
N -600 400 1400 400 {lab=vss}
N -200 -350 880 -350 {lab=vbp}
N -20 -300 -20 -350 {lab=vbp}
N 280 -300 280 -350 {lab=vbp}
N 580 -300 580 -350 {lab=vbp}
N 880 -300 880 -350 {lab=vbp}
N 20 -330 20 -400 {lab=vdd}
N 320 -330 320 -400 {lab=vdd}
N 620 -330 620 -400 {lab=vdd}
N 920 -330 920 -400 {lab=vdd}
N 1270 -330 1270 -400 {lab=vdd}
N 20 -270 20 -220 {lab=vbp}
N 20 -220 -60 -220 {lab=vbp}
N -60 -220 -60 -350 {lab=vbp}
N -140 -320 -140 -400 {lab=vdd}
N -140 -260 -140 -220 {lab=vbp}
N -140 -220 -60 -220 {lab=vbp}
N 20 -160 20 -130 {lab=iref_inner}
N 20 -70 20 270 {lab=iref}
N -600 -40 20 -40 {lab=iref}
N 20 330 20 400 {lab=vss}
N 320 -270 320 -30 {lab=vbn}
N 280 0 240 0 {lab=vbn}
N 240 0 240 -60 {lab=vbn}
N 240 -60 320 -60 {lab=vbn}
N 200 70 200 0 {lab=vbn}
N 200 0 240 0 {lab=vbn}
N 200 130 200 400 {lab=vss}
N 320 30 320 400 {lab=vss}
N 320 -150 400 -150 {lab=vbn}
N 500 -180 880 -180 {lab=vsw}
N 580 -100 580 -180 {lab=vsw}
N 880 -100 880 -180 {lab=vsw}
N 620 -270 620 -130 {lab=vg_b}
N 620 -70 620 70 {lab=b_drain}
N 620 130 620 400 {lab=vss}
N 580 100 540 100 {lab=vg_b}
N 540 100 540 -220 {lab=vg_b}
N 540 -220 620 -220 {lab=vg_b}
N 700 -230 620 -230 {lab=vg_b}
N 620 -250 760 -250 {lab=vg_b}
N 620 0 700 0 {lab=b_drain}
N 920 -270 920 -130 {lab=vg_a}
N 920 -70 920 70 {lab=a_drain}
N 880 100 840 100 {lab=vg_a}
N 840 100 840 -220 {lab=vg_a}
N 840 -220 920 -220 {lab=vg_a}
N 1000 -230 920 -230 {lab=vg_a}
N 920 -250 1060 -250 {lab=vg_a}
N 920 0 1000 0 {lab=a_drain}
N 920 130 920 170 {lab=replica_source}
N 920 150 1020 150 {lab=replica_source}
N 1020 150 1020 170 {lab=replica_source}
N 1020 150 1080 150 {lab=replica_source}
N 920 230 920 400 {lab=vss}
N 1020 230 1020 400 {lab=vss}
N 1270 -270 1270 -30 {lab=higain}
N 1270 30 1270 400 {lab=vss}
N 1230 -300 1190 -300 {lab=hilin}
N 1190 -300 1190 0 {lab=hilin}
N 1190 0 1230 0 {lab=hilin}
N 1120 -150 1190 -150 {lab=hilin}
N 1270 -100 1320 -100 {lab=higain}
N 1320 -100 1320 300 {lab=higain}
N 1320 300 960 300 {lab=higain}
N 960 300 960 200 {lab=higain}
N 960 200 980 200 {lab=higain}
C {iopin.sym} -600 -400 2 0 {name=p8 lab=vdd}
C {iopin.sym} -600 400 2 0 {name=p9 lab=vss}
C {iopin.sym} -600 -40 2 0 {name=p1 lab=iref}
C {opin.sym} -200 -350 2 0 {name=p3 lab=vbp}
C {opin.sym} 400 -150 0 0 {name=p2 lab=vbn}
C {ipin.sym} 500 -180 0 0 {name=p7 lab=vsw}
C {opin.sym} 760 -250 0 0 {name=p5 lab=vg_b}
C {opin.sym} 1060 -250 0 0 {name=p4 lab=vg_a}
C {ipin.sym} 1120 -150 0 0 {name=p6 lab=hilin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=m_ref l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -300 0 1 {name=l1 lab=vdd}
N 20 -300 60 -300 {lab=vdd}
C {sg13g2_pr/rppd.sym} 20 -190 0 0 {name=r_iref w=2u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -140 -290 2 0 {name=c_vbp model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=m_vbn_source l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -300 360 -300 {lab=vdd}
C {lab_pin.sym} 360 -300 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=m_vbn l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 0 360 0 {lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=c_vbn model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=m_b_source l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -300 660 -300 {lab=vdd}
C {lab_pin.sym} 660 -300 0 1 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=m_b_cascode l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -100 660 -100 {lab=vss}
C {lab_pin.sym} 660 -100 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=m_b_replica l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 100 660 100 {lab=vss}
C {lab_pin.sym} 660 100 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=c_vg_b model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -170 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=m_a_source l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -300 960 -300 {lab=vdd}
C {lab_pin.sym} 960 -300 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=m_a_cascode l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -100 960 -100 {lab=vss}
C {lab_pin.sym} 960 -100 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=m_a_replica l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 100 960 100 {lab=vss}
C {lab_pin.sym} 960 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 920 200 0 0 {name=r_replica w=2u l=12.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=m_replica_bypass l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 200 1060 200 {lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=c_vg_a model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -170 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=m_invert_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1270 -300 1310 -300 {lab=vdd}
C {lab_pin.sym} 1310 -300 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=m_invert_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1270 0 1310 0 {lab=vss}
C {lab_pin.sym} 1310 0 0 1 {name=l18 lab=vss}
T {unit pmos diode, 50 uA from iref} 40 -300 0 0 0.2 0.2 {}
T {about 290 ohm, keeps the pin
off the vbp net} 40 -210 0 0 0.2 0.2 {}
T {0.34 pF decoupling} -200 -200 0 0 0.2 0.2 {}
T {four units, 200 uA, so the
vbn diode matches four times better} 340 -260 0 0 0.2 0.2 {}
T {four nmos unit fingers,
vbn for every sink} 340 20 0 0 0.2 0.2 {}
T {0.34 pF, vbn passes the LO nets} 80 150 0 0 0.2 0.2 {}
T {one unit, 50 uA per finger} 640 -330 0 0 0.2 0.2 {}
T {switch cell on vsw, holds the
finger drain at the tail voltage} 640 -140 0 0 0.2 0.2 {}
T {one transconductor finger,
group b level} 640 130 0 0 0.2 0.2 {}
T {0.34 pF, dominant pole
of the replica loop} 720 -200 0 0 0.2 0.2 {}
T {one finger, group a level} 940 130 0 0 0.2 0.2 {}
T {one unit of r_degen,
ten times its 165 ohm} 940 230 0 0 0.2 0.2 {}
T {a tenth of m_bypass, shorts the
degeneration in the high-gain range} 1040 240 0 0 0.2 0.2 {}
T {static levels} 1290 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -100 0 1 {name=l19 lab=higain}
C {lab_pin.sym} 700 0 0 1 {name=l20 lab=b_drain}
C {lab_pin.sym} 1000 0 0 1 {name=l21 lab=a_drain}
C {lab_pin.sym} 1080 150 0 1 {name=l22 lab=replica_source}
C {ipin.sym} -600 200 0 0 {name=p10 lab=enable}
N -600 200 -520 200 {lab=enable}
N -520 -300 -520 300 {lab=enable}
N -520 -300 -300 -300 {lab=enable}
N -520 -100 -20 -100 {lab=enable}
N -520 100 -480 100 {lab=enable}
N -520 300 -480 300 {lab=enable}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 100 0 0 {name=m_enable_invert_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -440 70 -440 -400 {lab=vdd}
N -440 100 -400 100 {lab=vdd}
C {lab_pin.sym} -400 100 0 1 {name=l23 lab=vdd}
N -440 130 -440 270 {lab=disable}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 300 0 0 {name=m_enable_invert_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -440 330 -440 400 {lab=vss}
N -440 300 -400 300 {lab=vss}
C {lab_pin.sym} -400 300 0 1 {name=l24 lab=vss}
N -440 230 -380 230 {lab=disable}
N -380 230 -380 360 {lab=disable}
N -380 360 800 360 {lab=disable}
C {lab_pin.sym} -380 360 0 0 {name=l25 lab=disable}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -300 0 0 {name=m_vbp_off l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -260 -330 -260 -400 {lab=vdd}
N -260 -300 -220 -300 {lab=vdd}
C {lab_pin.sym} -220 -300 0 1 {name=l26 lab=vdd}
N -260 -270 -260 -220 {lab=vbp}
N -260 -220 -140 -220 {lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=m_iref_switch l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -100 60 -100 {lab=vss}
C {lab_pin.sym} 60 -100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 -145 0 1 {name=l28 lab=iref_inner}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=m_iref_hold l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 300 60 300 {lab=vss}
C {lab_pin.sym} 60 300 0 1 {name=l29 lab=vss}
N -20 300 -20 360 {lab=disable}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 300 0 0 {name=m_vbn_off l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -150 400 270 {lab=vbn}
N 400 330 400 400 {lab=vss}
N 400 300 440 300 {lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l30 lab=vss}
N 360 300 360 360 {lab=disable}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=m_vg_b_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 100 540 270 {lab=vg_b}
N 540 330 540 400 {lab=vss}
N 540 300 580 300 {lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l31 lab=vss}
N 500 300 500 360 {lab=disable}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 300 0 0 {name=m_vg_a_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 100 840 270 {lab=vg_a}
N 840 330 840 400 {lab=vss}
N 840 300 880 300 {lab=vss}
C {lab_pin.sym} 880 300 0 1 {name=l32 lab=vss}
N 800 300 800 360 {lab=disable}
T {local inverse of enable,
sized as the range inverter} -420 150 0 0 0.2 0.2 {}
T {vbp to vdd when off, so no
pmos mirror conducts; 8 um holds
it within 2 mV of vdd against
the LO left running} -420 -180 0 0 0.2 0.2 {}
T {190 ohm, 9 mV off the pin;
l=0.13u leaks least off} 100 -90 0 0 0.2 0.2 {}
T {holds the pin side at vss
when off, so a running sink
carries nothing} -250 230 0 0 0.2 0.2 {}
T {pull-downs on vbn (8 um, the
balun sinks couple the LO into it),
vg_b and vg_a (1 um): clear the
node in ns, leak < 1 nA each} 640 170 0 0 0.2 0.2 {}
