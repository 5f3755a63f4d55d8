v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ifxp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ifxn}
C {opin.sym} -400 80 0 0 {name=p3 lab=ifp}
C {opin.sym} -400 120 0 0 {name=p4 lab=ifn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=m_folp l=0.13u ng=40 m=1 w=80u model=sg13_lv_nmos spiceprefix=X}
N 20 -30 60 -30 {lab=vdd}
C {lab_pin.sym} 60 -30 0 1 {name=l_m_folp_d lab=vdd}
N -20 0 -60 0 {lab=ifxp}
C {lab_pin.sym} -60 0 0 0 {name=l_m_folp_g lab=ifxp}
N 20 30 60 30 {lab=ifp}
C {lab_pin.sym} 60 30 0 1 {name=l_m_folp_s lab=ifp}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l_m_folp_b lab=vss}
T {wide and at 0.2 mA for a low Vgs, so the gain stays near 0.78 with its gate at 0.67 V at ss_cold} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=m_foln l=0.13u ng=40 m=1 w=80u model=sg13_lv_nmos spiceprefix=X}
N 540 -30 580 -30 {lab=vdd}
C {lab_pin.sym} 580 -30 0 1 {name=l_m_foln_d lab=vdd}
N 500 0 460 0 {lab=ifxn}
C {lab_pin.sym} 460 0 0 0 {name=l_m_foln_g lab=ifxn}
N 540 30 580 30 {lab=ifn}
C {lab_pin.sym} 580 30 0 1 {name=l_m_foln_s lab=ifn}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l_m_foln_b lab=vss}
T {matched to m_folp} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=m_sinkp l=0.5u ng=4 m=1 w=8u model=sg13_lv_nmos spiceprefix=X}
N 1060 -30 1100 -30 {lab=ifp}
C {lab_pin.sym} 1100 -30 0 1 {name=l_m_sinkp_d lab=ifp}
N 1020 0 980 0 {lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=l_m_sinkp_g lab=vbn}
N 1060 30 1100 30 {lab=vss}
C {lab_pin.sym} 1100 30 0 1 {name=l_m_sinkp_s lab=vss}
N 1060 0 1100 0 {lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l_m_sinkp_b lab=vss}
T {four unit fingers of the bias diode for 0.2 mA} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=m_sinkn l=0.5u ng=4 m=1 w=8u model=sg13_lv_nmos spiceprefix=X}
N 20 170 60 170 {lab=ifn}
C {lab_pin.sym} 60 170 0 1 {name=l_m_sinkn_d lab=ifn}
N -20 200 -60 200 {lab=vbn}
C {lab_pin.sym} -60 200 0 0 {name=l_m_sinkn_g lab=vbn}
N 20 230 60 230 {lab=vss}
C {lab_pin.sym} 60 230 0 1 {name=l_m_sinkn_s lab=vss}
N 20 200 60 200 {lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l_m_sinkn_b lab=vss}
T {matched to m_sinkp} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 200 0 0 {name=c_wifp C=10f model=cparasitic spiceprefix=X}
N 520 170 560 170 {lab=ifp}
C {lab_pin.sym} 560 170 0 1 {name=l_c_wifp_p lab=ifp}
N 520 230 560 230 {lab=vss}
C {lab_pin.sym} 560 230 0 1 {name=l_c_wifp_m lab=vss}
T {wire load to the pad side} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 200 0 0 {name=c_wifn C=10f model=cparasitic spiceprefix=X}
N 1040 170 1080 170 {lab=ifn}
C {lab_pin.sym} 1080 170 0 1 {name=l_c_wifn_p lab=ifn}
N 1040 230 1080 230 {lab=vss}
C {lab_pin.sym} 1080 230 0 1 {name=l_c_wifn_m lab=vss}
T {wire load to the pad side} 1190 140 0 0 0.2 0.2 {}
