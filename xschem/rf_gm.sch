v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rf}
C {opin.sym} -400 40 0 0 {name=p2 lab=tail}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hilin}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vg_hg}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vg_hl}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=r_term b=0 m=1 body=vss w=10u l=1.65u model=rppd spiceprefix=X}
N 0 -30 40 -30 {lab=rf}
C {lab_pin.sym} 40 -30 0 1 {name=l_r_term_p lab=rf}
N 0 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l_r_term_m lab=vss}
T {50 ohm at the pin} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=c_couple_a m=1 w=32u l=32u model=cap_cmim spiceprefix=X}
N 520 -30 560 -30 {lab=rf}
C {lab_pin.sym} 560 -30 0 1 {name=l_c_couple_a_p lab=rf}
N 520 30 560 30 {lab=gate_a}
C {lab_pin.sym} 560 30 0 1 {name=l_c_couple_a_m lab=gate_a}
T {1.5 pF, 0.88 of the pin voltage reaches the gate with the Miller load} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=c_couple_b m=1 w=26u l=26u model=cap_cmim spiceprefix=X}
N 1040 -30 1080 -30 {lab=rf}
C {lab_pin.sym} 1080 -30 0 1 {name=l_c_couple_b_p lab=rf}
N 1040 30 1080 30 {lab=gate_b}
C {lab_pin.sym} 1080 30 0 1 {name=l_c_couple_b_m lab=gate_b}
T {1 pF, same divider for the smaller group} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=m_gm_a l=0.13u ng=10 m=1 w=100u model=sg13_lv_nmos spiceprefix=X}
N 20 170 60 170 {lab=tail}
C {lab_pin.sym} 60 170 0 1 {name=l_m_gm_a_d lab=tail}
N -20 200 -60 200 {lab=gate_a}
C {lab_pin.sym} -60 200 0 0 {name=l_m_gm_a_g lab=gate_a}
N 20 230 60 230 {lab=source_a}
C {lab_pin.sym} 60 230 0 1 {name=l_m_gm_a_s lab=source_a}
N 20 200 60 200 {lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l_m_gm_a_b lab=vss}
T {10 of 16 fingers, 50 uA each at gm/Id near 16} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=m_gm_b l=0.13u ng=6 m=1 w=60u model=sg13_lv_nmos spiceprefix=X}
N 540 170 580 170 {lab=tail}
C {lab_pin.sym} 580 170 0 1 {name=l_m_gm_b_d lab=tail}
N 500 200 460 200 {lab=gate_b}
C {lab_pin.sym} 460 200 0 0 {name=l_m_gm_b_g lab=gate_b}
N 540 230 580 230 {lab=vss}
C {lab_pin.sym} 580 230 0 1 {name=l_m_gm_b_s lab=vss}
N 540 200 580 200 {lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l_m_gm_b_b lab=vss}
T {6 of 16 fingers, off in hl, 20log(16/10) = 4.1 dB} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=r_degen b=0 m=10 body=vss w=2u l=12.2u model=rppd spiceprefix=X}
N 1040 170 1080 170 {lab=source_a}
C {lab_pin.sym} 1080 170 0 1 {name=l_r_degen_p lab=source_a}
N 1040 230 1080 230 {lab=vss}
C {lab_pin.sym} 1080 230 0 1 {name=l_r_degen_m lab=vss}
T {165 ohm, gm*Rs near 1.1 at 0.5 mA, sized for a 10.7 dB step at tt} 1190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=m_bypass l=0.13u ng=40 m=1 w=240u model=sg13_lv_nmos spiceprefix=X}
N 20 370 60 370 {lab=source_a}
C {lab_pin.sym} 60 370 0 1 {name=l_m_bypass_d lab=source_a}
N -20 400 -60 400 {lab=higain}
C {lab_pin.sym} -60 400 0 0 {name=l_m_bypass_g lab=higain}
N 20 430 60 430 {lab=vss}
C {lab_pin.sym} 60 430 0 1 {name=l_m_bypass_s lab=vss}
N 20 400 60 400 {lab=vss}
C {lab_pin.sym} 60 400 0 1 {name=l_m_bypass_b lab=vss}
T {3.6 ohm at ss_hot, vdd 1.08 V} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=m_select_hg l=0.13u ng=1 m=1 w=1u model=sg13_lv_nmos spiceprefix=X}
N 540 370 580 370 {lab=bias_a}
C {lab_pin.sym} 580 370 0 1 {name=l_m_select_hg_d lab=bias_a}
N 500 400 460 400 {lab=higain}
C {lab_pin.sym} 460 400 0 0 {name=l_m_select_hg_g lab=higain}
N 540 430 580 430 {lab=vg_hg}
C {lab_pin.sym} 580 430 0 1 {name=l_m_select_hg_s lab=vg_hg}
N 540 400 580 400 {lab=vss}
C {lab_pin.sym} 580 400 0 1 {name=l_m_select_hg_b lab=vss}
T {DC path only} 670 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=m_select_hl l=0.13u ng=1 m=1 w=1u model=sg13_lv_nmos spiceprefix=X}
N 1060 370 1100 370 {lab=bias_a}
C {lab_pin.sym} 1100 370 0 1 {name=l_m_select_hl_d lab=bias_a}
N 1020 400 980 400 {lab=hilin}
C {lab_pin.sym} 980 400 0 0 {name=l_m_select_hl_g lab=hilin}
N 1060 430 1100 430 {lab=vg_hl}
C {lab_pin.sym} 1100 430 0 1 {name=l_m_select_hl_s lab=vg_hl}
N 1060 400 1100 400 {lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l_m_select_hl_b lab=vss}
T {DC path only} 1190 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=r_bias_a b=0 m=1 body=vss w=1u l=15u model=rhigh spiceprefix=X}
N 0 570 40 570 {lab=bias_a}
C {lab_pin.sym} 40 570 0 1 {name=l_r_bias_a_p lab=bias_a}
N 0 630 40 630 {lab=gate_a}
C {lab_pin.sym} 40 630 0 1 {name=l_r_bias_a_m lab=gate_a}
T {22 kohm, far above the coupling reactance} 150 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=m_pass_b l=0.13u ng=1 m=1 w=1u model=sg13_lv_nmos spiceprefix=X}
N 540 570 580 570 {lab=bias_b}
C {lab_pin.sym} 580 570 0 1 {name=l_m_pass_b_d lab=bias_b}
N 500 600 460 600 {lab=higain}
C {lab_pin.sym} 460 600 0 0 {name=l_m_pass_b_g lab=higain}
N 540 630 580 630 {lab=vg_hg}
C {lab_pin.sym} 580 630 0 1 {name=l_m_pass_b_s lab=vg_hg}
N 540 600 580 600 {lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l_m_pass_b_b lab=vss}
T {DC path only} 670 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 600 0 0 {name=r_bias_b b=0 m=1 body=vss w=1u l=15u model=rhigh spiceprefix=X}
N 1040 570 1080 570 {lab=bias_b}
C {lab_pin.sym} 1080 570 0 1 {name=l_r_bias_b_p lab=bias_b}
N 1040 630 1080 630 {lab=gate_b}
C {lab_pin.sym} 1080 630 0 1 {name=l_r_bias_b_m lab=gate_b}
T {22 kohm} 1190 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=m_off_b l=2u ng=1 m=1 w=0.5u model=sg13_lv_nmos spiceprefix=X}
N 20 770 60 770 {lab=gate_b}
C {lab_pin.sym} 60 770 0 1 {name=l_m_off_b_d lab=gate_b}
N -20 800 -60 800 {lab=hilin}
C {lab_pin.sym} -60 800 0 0 {name=l_m_off_b_g lab=hilin}
N 20 830 60 830 {lab=vss}
C {lab_pin.sym} 60 830 0 1 {name=l_m_off_b_s lab=vss}
N 20 800 60 800 {lab=vss}
C {lab_pin.sym} 60 800 0 1 {name=l_m_off_b_b lab=vss}
T {long and weak so the off fingers leave the pin unloaded} 150 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=m_invert_p l=0.13u ng=1 m=1 w=2u model=sg13_lv_pmos spiceprefix=X}
N 540 830 580 830 {lab=higain}
C {lab_pin.sym} 580 830 0 1 {name=l_m_invert_p_d lab=higain}
N 500 800 460 800 {lab=hilin}
C {lab_pin.sym} 460 800 0 0 {name=l_m_invert_p_g lab=hilin}
N 540 770 580 770 {lab=vdd}
C {lab_pin.sym} 580 770 0 1 {name=l_m_invert_p_s lab=vdd}
N 540 800 580 800 {lab=vdd}
C {lab_pin.sym} 580 800 0 1 {name=l_m_invert_p_b lab=vdd}
T {static level} 670 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=m_invert_n l=0.13u ng=1 m=1 w=1u model=sg13_lv_nmos spiceprefix=X}
N 1060 770 1100 770 {lab=higain}
C {lab_pin.sym} 1100 770 0 1 {name=l_m_invert_n_d lab=higain}
N 1020 800 980 800 {lab=hilin}
C {lab_pin.sym} 980 800 0 0 {name=l_m_invert_n_g lab=hilin}
N 1060 830 1100 830 {lab=vss}
C {lab_pin.sym} 1100 830 0 1 {name=l_m_invert_n_s lab=vss}
N 1060 800 1100 800 {lab=vss}
C {lab_pin.sym} 1100 800 0 1 {name=l_m_invert_n_b lab=vss}
T {static level} 1190 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=m_bleed_fixed l=0.5u ng=4 m=1 w=16u model=sg13_lv_pmos spiceprefix=X}
N 20 1030 60 1030 {lab=tail}
C {lab_pin.sym} 60 1030 0 1 {name=l_m_bleed_fixed_d lab=tail}
N -20 1000 -60 1000 {lab=vbp}
C {lab_pin.sym} -60 1000 0 0 {name=l_m_bleed_fixed_g lab=vbp}
N 20 970 60 970 {lab=vdd}
C {lab_pin.sym} 60 970 0 1 {name=l_m_bleed_fixed_s lab=vdd}
N 20 1000 60 1000 {lab=vdd}
C {lab_pin.sym} 60 1000 0 1 {name=l_m_bleed_fixed_b lab=vdd}
T {four vbp units, 0.2 mA in both ranges, so the switches carry 0.3 mA in hl} 150 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=m_bleed l=0.5u ng=9 m=1 w=36u model=sg13_lv_pmos spiceprefix=X}
N 540 1030 580 1030 {lab=tail}
C {lab_pin.sym} 580 1030 0 1 {name=l_m_bleed_d lab=tail}
N 500 1000 460 1000 {lab=gate_bleed}
C {lab_pin.sym} 460 1000 0 0 {name=l_m_bleed_g lab=gate_bleed}
N 540 970 580 970 {lab=vdd}
C {lab_pin.sym} 580 970 0 1 {name=l_m_bleed_s lab=vdd}
N 540 1000 580 1000 {lab=vdd}
C {lab_pin.sym} 580 1000 0 1 {name=l_m_bleed_b lab=vdd}
T {nine vbp units, 0.45 mA more in hg only, so the loads carry 0.15 mA} 670 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=m_bleed_on_n l=0.13u ng=1 m=1 w=1u model=sg13_lv_nmos spiceprefix=X}
N 1060 970 1100 970 {lab=gate_bleed}
C {lab_pin.sym} 1100 970 0 1 {name=l_m_bleed_on_n_d lab=gate_bleed}
N 1020 1000 980 1000 {lab=higain}
C {lab_pin.sym} 980 1000 0 0 {name=l_m_bleed_on_n_g lab=higain}
N 1060 1030 1100 1030 {lab=vbp}
C {lab_pin.sym} 1100 1030 0 1 {name=l_m_bleed_on_n_s lab=vbp}
N 1060 1000 1100 1000 {lab=vss}
C {lab_pin.sym} 1100 1000 0 1 {name=l_m_bleed_on_n_b lab=vss}
T {DC path only} 1190 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=m_bleed_on_p l=0.13u ng=1 m=1 w=1u model=sg13_lv_pmos spiceprefix=X}
N 20 1230 60 1230 {lab=gate_bleed}
C {lab_pin.sym} 60 1230 0 1 {name=l_m_bleed_on_p_d lab=gate_bleed}
N -20 1200 -60 1200 {lab=hilin}
C {lab_pin.sym} -60 1200 0 0 {name=l_m_bleed_on_p_g lab=hilin}
N 20 1170 60 1170 {lab=vbp}
C {lab_pin.sym} 60 1170 0 1 {name=l_m_bleed_on_p_s lab=vbp}
N 20 1200 60 1200 {lab=vdd}
C {lab_pin.sym} 60 1200 0 1 {name=l_m_bleed_on_p_b lab=vdd}
T {DC path only} 150 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=m_bleed_off l=0.13u ng=1 m=1 w=1u model=sg13_lv_pmos spiceprefix=X}
N 540 1230 580 1230 {lab=gate_bleed}
C {lab_pin.sym} 580 1230 0 1 {name=l_m_bleed_off_d lab=gate_bleed}
N 500 1200 460 1200 {lab=higain}
C {lab_pin.sym} 460 1200 0 0 {name=l_m_bleed_off_g lab=higain}
N 540 1170 580 1170 {lab=vdd}
C {lab_pin.sym} 580 1170 0 1 {name=l_m_bleed_off_s lab=vdd}
N 540 1200 580 1200 {lab=vdd}
C {lab_pin.sym} 580 1200 0 1 {name=l_m_bleed_off_b lab=vdd}
T {pulls the bleed gate to vdd in hl} 670 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=c_bleed m=1 w=15u l=15u model=cap_cmim spiceprefix=X}
N 1040 1170 1080 1170 {lab=gate_bleed}
C {lab_pin.sym} 1080 1170 0 1 {name=l_c_bleed_p lab=gate_bleed}
N 1040 1230 1080 1230 {lab=vdd}
C {lab_pin.sym} 1080 1230 0 1 {name=l_c_bleed_m lab=vdd}
T {0.34 pF, holds the gate against the tail swing} 1190 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=c_wire_rf C=10f model=cparasitic spiceprefix=X}
N 0 1370 40 1370 {lab=rf}
C {lab_pin.sym} 40 1370 0 1 {name=l_c_wire_rf_p lab=rf}
N 0 1430 40 1430 {lab=vss}
C {lab_pin.sym} 40 1430 0 1 {name=l_c_wire_rf_m lab=vss}
T {wire load} 150 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1400 0 0 {name=c_wire_gate_a C=20f model=cparasitic spiceprefix=X}
N 520 1370 560 1370 {lab=gate_a}
C {lab_pin.sym} 560 1370 0 1 {name=l_c_wire_gate_a_p lab=gate_a}
N 520 1430 560 1430 {lab=vss}
C {lab_pin.sym} 560 1430 0 1 {name=l_c_wire_gate_a_m lab=vss}
T {wire load, gate bus over 10 fingers} 670 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1400 0 0 {name=c_wire_gate_b C=15f model=cparasitic spiceprefix=X}
N 1040 1370 1080 1370 {lab=gate_b}
C {lab_pin.sym} 1080 1370 0 1 {name=l_c_wire_gate_b_p lab=gate_b}
N 1040 1430 1080 1430 {lab=vss}
C {lab_pin.sym} 1080 1430 0 1 {name=l_c_wire_gate_b_m lab=vss}
T {wire load} 1190 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=c_wire_source_a C=10f model=cparasitic spiceprefix=X}
N 0 1570 40 1570 {lab=source_a}
C {lab_pin.sym} 40 1570 0 1 {name=l_c_wire_source_a_p lab=source_a}
N 0 1630 40 1630 {lab=vss}
C {lab_pin.sym} 40 1630 0 1 {name=l_c_wire_source_a_m lab=vss}
T {wire load} 150 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1600 0 0 {name=c_wire_tail C=10f model=cparasitic spiceprefix=X}
N 520 1570 560 1570 {lab=tail}
C {lab_pin.sym} 560 1570 0 1 {name=l_c_wire_tail_p lab=tail}
N 520 1630 560 1630 {lab=vss}
C {lab_pin.sym} 560 1630 0 1 {name=l_c_wire_tail_m lab=vss}
T {wire load, drain bus} 670 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1600 0 0 {name=c_wire_bias_a C=2f model=cparasitic spiceprefix=X}
N 1040 1570 1080 1570 {lab=bias_a}
C {lab_pin.sym} 1080 1570 0 1 {name=l_c_wire_bias_a_p lab=bias_a}
N 1040 1630 1080 1630 {lab=vss}
C {lab_pin.sym} 1080 1630 0 1 {name=l_c_wire_bias_a_m lab=vss}
T {wire load} 1190 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=c_wire_bias_b C=2f model=cparasitic spiceprefix=X}
N 0 1770 40 1770 {lab=bias_b}
C {lab_pin.sym} 40 1770 0 1 {name=l_c_wire_bias_b_p lab=bias_b}
N 0 1830 40 1830 {lab=vss}
C {lab_pin.sym} 40 1830 0 1 {name=l_c_wire_bias_b_m lab=vss}
T {wire load} 150 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1800 0 0 {name=c_wire_higain C=5f model=cparasitic spiceprefix=X}
N 520 1770 560 1770 {lab=higain}
C {lab_pin.sym} 560 1770 0 1 {name=l_c_wire_higain_p lab=higain}
N 520 1830 560 1830 {lab=vss}
C {lab_pin.sym} 560 1830 0 1 {name=l_c_wire_higain_m lab=vss}
T {wire load} 670 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=c_wire_bleed C=3f model=cparasitic spiceprefix=X}
N 1040 1770 1080 1770 {lab=gate_bleed}
C {lab_pin.sym} 1080 1770 0 1 {name=l_c_wire_bleed_p lab=gate_bleed}
N 1040 1830 1080 1830 {lab=vss}
C {lab_pin.sym} 1080 1830 0 1 {name=l_c_wire_bleed_m lab=vss}
T {wire load} 1190 1740 0 0 0.2 0.2 {}
