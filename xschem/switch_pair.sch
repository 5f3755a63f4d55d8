v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=tail}
C {ipin.sym} -400 40 0 0 {name=p2 lab=lop}
C {ipin.sym} -400 80 0 0 {name=p3 lab=lon}
C {opin.sym} -400 120 0 0 {name=p4 lab=ifxp}
C {opin.sym} -400 160 0 0 {name=p5 lab=ifxn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=m_swp l=0.13u ng=5 m=1 w=10u model=sg13_lv_nmos spiceprefix=X}
N 20 -30 60 -30 {lab=ifxn}
C {lab_pin.sym} 60 -30 0 1 {name=l_m_swp_d lab=ifxn}
N -20 0 -60 0 {lab=lop}
C {lab_pin.sym} -60 0 0 0 {name=l_m_swp_g lab=lop}
N 20 30 60 30 {lab=tail}
C {lab_pin.sym} 60 30 0 1 {name=l_m_swp_s lab=tail}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l_m_swp_b lab=vss}
T {steers the tail on 0.35 V of LO; 2 um fingers keep Cgg near 15 fF} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=m_swn l=0.13u ng=5 m=1 w=10u model=sg13_lv_nmos spiceprefix=X}
N 540 -30 580 -30 {lab=ifxp}
C {lab_pin.sym} 580 -30 0 1 {name=l_m_swn_d lab=ifxp}
N 500 0 460 0 {lab=lon}
C {lab_pin.sym} 460 0 0 0 {name=l_m_swn_g lab=lon}
N 540 30 580 30 {lab=tail}
C {lab_pin.sym} 580 30 0 1 {name=l_m_swn_s lab=tail}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l_m_swn_b lab=vss}
T {mirror of m_swp, drawn common-centroid with it} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=r_loadp b=0 m=1 body=vss w=2u l=15.3u model=rppd spiceprefix=X}
N 1040 -30 1080 -30 {lab=vdd}
C {lab_pin.sym} 1080 -30 0 1 {name=l_r_loadp_p lab=vdd}
N 1040 30 1080 30 {lab=ifxp}
C {lab_pin.sym} 1080 30 0 1 {name=l_r_loadp_m lab=ifxp}
T {2.2 kohm with 0.1 to 0.2 mA a side, the bleed keeps the drop near 0.35 V} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=r_loadn b=0 m=1 body=vss w=2u l=15.3u model=rppd spiceprefix=X}
N 0 170 40 170 {lab=vdd}
C {lab_pin.sym} 40 170 0 1 {name=l_r_loadn_p lab=vdd}
N 0 230 40 230 {lab=ifxn}
C {lab_pin.sym} 40 230 0 1 {name=l_r_loadn_m lab=ifxn}
T {matched to r_loadp, drawn interleaved} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=c_filter m=1 w=12u l=12u model=cap_cmim spiceprefix=X}
N 520 170 560 170 {lab=ifxp}
C {lab_pin.sym} 560 170 0 1 {name=l_c_filter_p lab=ifxp}
N 520 230 560 230 {lab=ifxn}
C {lab_pin.sym} 560 230 0 1 {name=l_c_filter_m lab=ifxn}
T {0.22 pF across the 2.2 kohm loads puts the IF pole near 150 MHz} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 200 0 0 {name=c_wtail C=8f model=cparasitic spiceprefix=X}
N 1040 170 1080 170 {lab=tail}
C {lab_pin.sym} 1080 170 0 1 {name=l_c_wtail_p lab=tail}
N 1040 230 1080 230 {lab=vss}
C {lab_pin.sym} 1080 230 0 1 {name=l_c_wtail_m lab=vss}
T {wire load} 1190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=c_wifxp C=5f model=cparasitic spiceprefix=X}
N 0 370 40 370 {lab=ifxp}
C {lab_pin.sym} 40 370 0 1 {name=l_c_wifxp_p lab=ifxp}
N 0 430 40 430 {lab=vss}
C {lab_pin.sym} 40 430 0 1 {name=l_c_wifxp_m lab=vss}
T {wire load} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=c_wifxn C=5f model=cparasitic spiceprefix=X}
N 520 370 560 370 {lab=ifxn}
C {lab_pin.sym} 560 370 0 1 {name=l_c_wifxn_p lab=ifxn}
N 520 430 560 430 {lab=vss}
C {lab_pin.sym} 560 430 0 1 {name=l_c_wifxn_m lab=vss}
T {wire load} 670 340 0 0 0.2 0.2 {}
