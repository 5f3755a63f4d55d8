v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 2 0 {name=p7 lab=vdd}
C {ipin.sym} -800 0 0 0 {name=p1 lab=lop}
C {ipin.sym} -800 180 0 0 {name=p2 lab=lon}
C {ipin.sym} -800 280 0 0 {name=p6 lab=vbp}
C {iopin.sym} -800 560 2 0 {name=p8 lab=vss}
C {opin.sym} 1040 -240 0 0 {name=p3 lab=gatep}
C {ipin.sym} 1040 -150 2 0 {name=p5 lab=vsw}
C {opin.sym} 1040 -60 0 0 {name=p4 lab=gaten}
N -800 -600 160 -600 {lab=vdd}
N -800 560 160 560 {lab=vss}
C {sg13g2_pr/rppd.sym} -160 -470 0 0 {name=r_load_n w=2u l=3.6u m=1 b=0 body=vss model=rppd spiceprefix=X}
T {about 0.5 kohm, pole
well above the LO} -420 -530 0 0 0.2 0.2 {}
N -160 -600 -160 -500 {lab=vdd}
C {sg13g2_pr/rppd.sym} 160 -470 0 0 {name=r_load_p w=2u l=3.5u m=1 b=0 body=vss model=rppd spiceprefix=X}
T {2.8 % shorter than r_load_n, so its
pole sits higher and takes out the
balun's phase lag, trimmed on the
extracted cell} 200 -580 0 0 0.2 0.2 {}
N 160 -600 160 -500 {lab=vdd}
N -160 -440 -160 -120 {lab=drain_n}
N -160 -120 -160 -30 {lab=drain_n}
C {lab_wire.sym} -160 -430 3 0 {name=l1 lab=drain_n}
N 160 -440 160 -300 {lab=drain_p}
N 160 -300 160 -30 {lab=drain_p}
C {lab_wire.sym} 160 -430 3 0 {name=l2 lab=drain_p}
N -800 0 -200 0 {lab=lop}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 0 {name=m_in_p w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -160 0 -120 0 {lab=vss}
C {lab_pin.sym} -120 0 0 1 {name=l3 lab=vss}
T {40 um steers the full
2 mA with 0.3 V of drive} -480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 1 {name=m_in_n w=40u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 160 0 120 0 {lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
T {matched to m_in_p} 190 -64 0 0 0.2 0.2 {}
N -800 180 320 180 {lab=lon}
N 320 180 320 0 {lab=lon}
N 320 0 200 0 {lab=lon}
N -160 30 -160 100 {lab=tail}
N 160 30 160 100 {lab=tail}
N -160 100 0 100 {lab=tail}
N 0 100 160 100 {lab=tail}
C {lab_wire.sym} -80 100 0 0 {name=l5 lab=tail}
N 0 100 0 370 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 400 0 0 {name=m_sink w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 400 40 400 {lab=vss}
C {lab_pin.sym} 40 400 0 1 {name=l6 lab=vss}
T {short, keeps the tail capacitance
low and with it the LO-rate tail
current that unbalances the outputs} -300 440 0 0 0.2 0.2 {}
N 0 430 0 560 {lab=vss}
N -800 280 -400 280 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 280 0 0 {name=m_bias_source w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -360 280 -320 280 {lab=vdd}
C {lab_pin.sym} -320 280 0 1 {name=l7 lab=vdd}
T {0.2 mA from the vbp mirror} -700 230 0 0 0.2 0.2 {}
N -360 250 -360 220 {lab=vdd}
C {lab_pin.sym} -360 220 0 1 {name=l8 lab=vdd}
N -360 310 -360 340 {lab=bias}
N -360 340 -360 370 {lab=bias}
N -360 340 -280 340 {lab=bias}
N -280 340 -280 400 {lab=bias}
N -320 400 -280 400 {lab=bias}
N -280 400 -40 400 {lab=bias}
C {lab_wire.sym} -180 400 0 0 {name=l9 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 400 0 1 {name=m_bias w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -360 400 -400 400 {lab=vss}
C {lab_pin.sym} -400 400 0 0 {name=l10 lab=vss}
T {1:10 with m_sink} -660 390 0 0 0.2 0.2 {}
N -360 430 -360 560 {lab=vss}
N 160 -300 560 -300 {lab=drain_p}
C {sg13g2_pr/cap_cmim.sym} 560 -270 0 0 {name=c_out_p w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {0.15 pF against about
25 fF of switch gate} 600 -370 0 0 0.2 0.2 {}
N 560 -240 840 -240 {lab=gatep}
N 840 -240 1040 -240 {lab=gatep}
C {sg13g2_pr/rppd.sym} 840 -200 2 0 {name=r_out_p w=1u l=6.9u m=1 b=0 body=vss model=rppd spiceprefix=X}
N 840 -240 840 -230 {lab=gatep}
N 840 -170 840 -150 {lab=vsw}
N 840 -150 1040 -150 {lab=vsw}
C {sg13g2_pr/rppd.sym} 840 -100 0 0 {name=r_out_n w=1u l=6.9u m=1 b=0 body=vss model=rppd spiceprefix=X}
N 840 -150 840 -130 {lab=vsw}
N 840 -70 840 -60 {lab=gaten}
T {same feed as lo_balun's
r_lop, to vsw} 860 -20 0 0 0.2 0.2 {}
N -160 -120 560 -120 {lab=drain_n}
C {sg13g2_pr/cap_cmim.sym} 560 -90 0 0 {name=c_out_n w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
N 560 -60 840 -60 {lab=gaten}
N 840 -60 1040 -60 {lab=gaten}
