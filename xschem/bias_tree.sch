v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 120 0 0 {name=p4 lab=vg_hg}
C {opin.sym} -400 160 0 0 {name=p5 lab=vg_hl}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=m_ref l=0.5u ng=1 m=1 w=4u model=sg13_lv_pmos spiceprefix=X}
N 20 30 60 30 {lab=vbp}
C {lab_pin.sym} 60 30 0 1 {name=l_m_ref_d lab=vbp}
N -20 0 -60 0 {lab=vbp}
C {lab_pin.sym} -60 0 0 0 {name=l_m_ref_g lab=vbp}
N 20 -30 60 -30 {lab=vdd}
C {lab_pin.sym} 60 -30 0 1 {name=l_m_ref_s lab=vdd}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l_m_ref_b lab=vdd}
T {unit pmos diode, 50 uA} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=r_iref b=0 m=1 body=vss w=2u l=2u model=rppd spiceprefix=X}
N 520 -30 560 -30 {lab=vbp}
C {lab_pin.sym} 560 -30 0 1 {name=l_r_iref_p lab=vbp}
N 520 30 560 30 {lab=iref}
C {lab_pin.sym} 560 30 0 1 {name=l_r_iref_m lab=iref}
T {about 290 ohm, 15 mV at 50 uA, keeps the pin off the vbp net} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=c_vbp m=1 w=15u l=15u model=cap_cmim spiceprefix=X}
N 1040 -30 1080 -30 {lab=vbp}
C {lab_pin.sym} 1080 -30 0 1 {name=l_c_vbp_p lab=vbp}
N 1040 30 1080 30 {lab=vdd}
C {lab_pin.sym} 1080 30 0 1 {name=l_c_vbp_m lab=vdd}
T {0.34 pF decoupling} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=m_vbn_source l=0.5u ng=1 m=1 w=4u model=sg13_lv_pmos spiceprefix=X}
N 20 230 60 230 {lab=vbn}
C {lab_pin.sym} 60 230 0 1 {name=l_m_vbn_source_d lab=vbn}
N -20 200 -60 200 {lab=vbp}
C {lab_pin.sym} -60 200 0 0 {name=l_m_vbn_source_g lab=vbp}
N 20 170 60 170 {lab=vdd}
C {lab_pin.sym} 60 170 0 1 {name=l_m_vbn_source_s lab=vdd}
N 20 200 60 200 {lab=vdd}
C {lab_pin.sym} 60 200 0 1 {name=l_m_vbn_source_b lab=vdd}
T {one unit, 50 uA} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=m_vbn l=0.5u ng=1 m=1 w=2u model=sg13_lv_nmos spiceprefix=X}
N 540 170 580 170 {lab=vbn}
C {lab_pin.sym} 580 170 0 1 {name=l_m_vbn_d lab=vbn}
N 500 200 460 200 {lab=vbn}
C {lab_pin.sym} 460 200 0 0 {name=l_m_vbn_g lab=vbn}
N 540 230 580 230 {lab=vss}
C {lab_pin.sym} 580 230 0 1 {name=l_m_vbn_s lab=vss}
N 540 200 580 200 {lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l_m_vbn_b lab=vss}
T {unit nmos diode} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=c_vbn m=1 w=15u l=15u model=cap_cmim spiceprefix=X}
N 1040 170 1080 170 {lab=vbn}
C {lab_pin.sym} 1080 170 0 1 {name=l_c_vbn_p lab=vbn}
N 1040 230 1080 230 {lab=vss}
C {lab_pin.sym} 1080 230 0 1 {name=l_c_vbn_m lab=vss}
T {0.34 pF, vbn is routed past the LO nets} 1190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=r_tap_top_1 b=0 m=1 body=vss w=0.5u l=1.6u model=rhigh spiceprefix=X}
N 0 370 40 370 {lab=vdd}
C {lab_pin.sym} 40 370 0 1 {name=l_r_tap_top_1_p lab=vdd}
N 0 430 40 430 {lab=tap_upper}
C {lab_pin.sym} 40 430 0 1 {name=l_r_tap_top_1_m lab=tap_upper}
T {same cells as the LO tap divider, two in series for half the current} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 400 0 0 {name=r_tap_top_2 b=0 m=1 body=vss w=0.5u l=1.6u model=rhigh spiceprefix=X}
N 520 370 560 370 {lab=tap_upper}
C {lab_pin.sym} 560 370 0 1 {name=l_r_tap_top_2_p lab=tap_upper}
N 520 430 560 430 {lab=switch_bias}
C {lab_pin.sym} 560 430 0 1 {name=l_r_tap_top_2_m lab=switch_bias}
T {as r_tap_top_1} 670 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 400 0 0 {name=r_tap_bottom_1 b=0 m=1 body=vss w=0.5u l=5u model=rhigh spiceprefix=X}
N 1040 370 1080 370 {lab=switch_bias}
C {lab_pin.sym} 1080 370 0 1 {name=l_r_tap_bottom_1_p lab=switch_bias}
N 1040 430 1080 430 {lab=tap_lower}
C {lab_pin.sym} 1080 430 0 1 {name=l_r_tap_bottom_1_m lab=tap_lower}
T {same cells as the LO tap divider} 1190 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=r_tap_bottom_2 b=0 m=1 body=vss w=0.5u l=5u model=rhigh spiceprefix=X}
N 0 570 40 570 {lab=tap_lower}
C {lab_pin.sym} 40 570 0 1 {name=l_r_tap_bottom_2_p lab=tap_lower}
N 0 630 40 630 {lab=vss}
C {lab_pin.sym} 40 630 0 1 {name=l_r_tap_bottom_2_m lab=vss}
T {as r_tap_bottom_1} 150 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=m_hg_source l=0.5u ng=1 m=1 w=4u model=sg13_lv_pmos spiceprefix=X}
N 540 630 580 630 {lab=vg_hg}
C {lab_pin.sym} 580 630 0 1 {name=l_m_hg_source_d lab=vg_hg}
N 500 600 460 600 {lab=vbp}
C {lab_pin.sym} 460 600 0 0 {name=l_m_hg_source_g lab=vbp}
N 540 570 580 570 {lab=vdd}
C {lab_pin.sym} 580 570 0 1 {name=l_m_hg_source_s lab=vdd}
N 540 600 580 600 {lab=vdd}
C {lab_pin.sym} 580 600 0 1 {name=l_m_hg_source_b lab=vdd}
T {one unit, 50 uA per gm finger} 670 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=m_hg_cascode l=0.13u ng=1 m=1 w=2u model=sg13_lv_nmos spiceprefix=X}
N 1060 570 1100 570 {lab=vg_hg}
C {lab_pin.sym} 1100 570 0 1 {name=l_m_hg_cascode_d lab=vg_hg}
N 1020 600 980 600 {lab=switch_bias}
C {lab_pin.sym} 980 600 0 0 {name=l_m_hg_cascode_g lab=switch_bias}
N 1060 630 1100 630 {lab=hg_drain}
C {lab_pin.sym} 1100 630 0 1 {name=l_m_hg_cascode_s lab=hg_drain}
N 1060 600 1100 600 {lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l_m_hg_cascode_b lab=vss}
T {switch cell at the switch current density, holds the finger drain at the tail voltage} 1190 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=m_hg_replica l=0.13u ng=1 m=1 w=10u model=sg13_lv_nmos spiceprefix=X}
N 20 770 60 770 {lab=hg_drain}
C {lab_pin.sym} 60 770 0 1 {name=l_m_hg_replica_d lab=hg_drain}
N -20 800 -60 800 {lab=vg_hg}
C {lab_pin.sym} -60 800 0 0 {name=l_m_hg_replica_g lab=vg_hg}
N 20 830 60 830 {lab=vss}
C {lab_pin.sym} 60 830 0 1 {name=l_m_hg_replica_s lab=vss}
N 20 800 60 800 {lab=vss}
C {lab_pin.sym} 60 800 0 1 {name=l_m_hg_replica_b lab=vss}
T {one gm finger} 150 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=c_vg_hg m=1 w=15u l=15u model=cap_cmim spiceprefix=X}
N 520 770 560 770 {lab=vg_hg}
C {lab_pin.sym} 560 770 0 1 {name=l_c_vg_hg_p lab=vg_hg}
N 520 830 560 830 {lab=vss}
C {lab_pin.sym} 560 830 0 1 {name=l_c_vg_hg_m lab=vss}
T {0.34 pF, also the dominant pole of the replica loop} 670 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=m_hl_source l=0.5u ng=1 m=1 w=4u model=sg13_lv_pmos spiceprefix=X}
N 1060 830 1100 830 {lab=vg_hl}
C {lab_pin.sym} 1100 830 0 1 {name=l_m_hl_source_d lab=vg_hl}
N 1020 800 980 800 {lab=vbp}
C {lab_pin.sym} 980 800 0 0 {name=l_m_hl_source_g lab=vbp}
N 1060 770 1100 770 {lab=vdd}
C {lab_pin.sym} 1100 770 0 1 {name=l_m_hl_source_s lab=vdd}
N 1060 800 1100 800 {lab=vdd}
C {lab_pin.sym} 1100 800 0 1 {name=l_m_hl_source_b lab=vdd}
T {one unit, 50 uA per gm finger} 1190 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=m_hl_cascode l=0.13u ng=1 m=1 w=2u model=sg13_lv_nmos spiceprefix=X}
N 20 970 60 970 {lab=vg_hl}
C {lab_pin.sym} 60 970 0 1 {name=l_m_hl_cascode_d lab=vg_hl}
N -20 1000 -60 1000 {lab=switch_bias}
C {lab_pin.sym} -60 1000 0 0 {name=l_m_hl_cascode_g lab=switch_bias}
N 20 1030 60 1030 {lab=hl_drain}
C {lab_pin.sym} 60 1030 0 1 {name=l_m_hl_cascode_s lab=hl_drain}
N 20 1000 60 1000 {lab=vss}
C {lab_pin.sym} 60 1000 0 1 {name=l_m_hl_cascode_b lab=vss}
T {as m_hg_cascode} 150 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=m_hl_replica l=0.13u ng=1 m=1 w=10u model=sg13_lv_nmos spiceprefix=X}
N 540 970 580 970 {lab=hl_drain}
C {lab_pin.sym} 580 970 0 1 {name=l_m_hl_replica_d lab=hl_drain}
N 500 1000 460 1000 {lab=vg_hl}
C {lab_pin.sym} 460 1000 0 0 {name=l_m_hl_replica_g lab=vg_hl}
N 540 1030 580 1030 {lab=replica_source}
C {lab_pin.sym} 580 1030 0 1 {name=l_m_hl_replica_s lab=replica_source}
N 540 1000 580 1000 {lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l_m_hl_replica_b lab=vss}
T {one gm finger} 670 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=r_replica b=0 m=1 body=vss w=2u l=14.4u model=rppd spiceprefix=X}
N 1040 970 1080 970 {lab=replica_source}
C {lab_pin.sym} 1080 970 0 1 {name=l_r_replica_p lab=replica_source}
N 1040 1030 1080 1030 {lab=vss}
C {lab_pin.sym} 1080 1030 0 1 {name=l_r_replica_m lab=vss}
T {one unit of r_degen, ten times its value for one of its ten fingers} 1190 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=c_vg_hl m=1 w=15u l=15u model=cap_cmim spiceprefix=X}
N 0 1170 40 1170 {lab=vg_hl}
C {lab_pin.sym} 40 1170 0 1 {name=l_c_vg_hl_p lab=vg_hl}
N 0 1230 40 1230 {lab=vss}
C {lab_pin.sym} 40 1230 0 1 {name=l_c_vg_hl_m lab=vss}
T {0.34 pF, also the dominant pole of the replica loop} 150 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1200 0 0 {name=c_wire_iref C=5f model=cparasitic spiceprefix=X}
N 520 1170 560 1170 {lab=iref}
C {lab_pin.sym} 560 1170 0 1 {name=l_c_wire_iref_p lab=iref}
N 520 1230 560 1230 {lab=vss}
C {lab_pin.sym} 560 1230 0 1 {name=l_c_wire_iref_m lab=vss}
T {wire load} 670 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=c_wire_source C=2f model=cparasitic spiceprefix=X}
N 1040 1170 1080 1170 {lab=replica_source}
C {lab_pin.sym} 1080 1170 0 1 {name=l_c_wire_source_p lab=replica_source}
N 1040 1230 1080 1230 {lab=vss}
C {lab_pin.sym} 1080 1230 0 1 {name=l_c_wire_source_m lab=vss}
T {wire load} 1190 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=c_wire_hg_drain C=2f model=cparasitic spiceprefix=X}
N 0 1370 40 1370 {lab=hg_drain}
C {lab_pin.sym} 40 1370 0 1 {name=l_c_wire_hg_drain_p lab=hg_drain}
N 0 1430 40 1430 {lab=vss}
C {lab_pin.sym} 40 1430 0 1 {name=l_c_wire_hg_drain_m lab=vss}
T {wire load} 150 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1400 0 0 {name=c_wire_hl_drain C=2f model=cparasitic spiceprefix=X}
N 520 1370 560 1370 {lab=hl_drain}
C {lab_pin.sym} 560 1370 0 1 {name=l_c_wire_hl_drain_p lab=hl_drain}
N 520 1430 560 1430 {lab=vss}
C {lab_pin.sym} 560 1430 0 1 {name=l_c_wire_hl_drain_m lab=vss}
T {wire load} 670 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1400 0 0 {name=c_wire_switch_bias C=3f model=cparasitic spiceprefix=X}
N 1040 1370 1080 1370 {lab=switch_bias}
C {lab_pin.sym} 1080 1370 0 1 {name=l_c_wire_switch_bias_p lab=switch_bias}
N 1040 1430 1080 1430 {lab=vss}
C {lab_pin.sym} 1080 1430 0 1 {name=l_c_wire_switch_bias_m lab=vss}
T {wire load} 1190 1340 0 0 0.2 0.2 {}
