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
C {ipin.sym} -400 200 0 0 {name=p6 lab=vsw}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=m_hg_source l=0.5u ng=1 m=1 w=4u model=sg13_lv_pmos spiceprefix=X}
N 20 430 60 430 {lab=vg_hg}
C {lab_pin.sym} 60 430 0 1 {name=l_m_hg_source_d lab=vg_hg}
N -20 400 -60 400 {lab=vbp}
C {lab_pin.sym} -60 400 0 0 {name=l_m_hg_source_g lab=vbp}
N 20 370 60 370 {lab=vdd}
C {lab_pin.sym} 60 370 0 1 {name=l_m_hg_source_s lab=vdd}
N 20 400 60 400 {lab=vdd}
C {lab_pin.sym} 60 400 0 1 {name=l_m_hg_source_b lab=vdd}
T {one unit, 50 uA per gm finger} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=m_hg_cascode l=0.13u ng=2 m=1 w=5u model=sg13_lv_nmos spiceprefix=X}
N 540 370 580 370 {lab=vg_hg}
C {lab_pin.sym} 580 370 0 1 {name=l_m_hg_cascode_d lab=vg_hg}
N 500 400 460 400 {lab=vsw}
C {lab_pin.sym} 460 400 0 0 {name=l_m_hg_cascode_g lab=vsw}
N 540 430 580 430 {lab=hg_drain}
C {lab_pin.sym} 580 430 0 1 {name=l_m_hg_cascode_s lab=hg_drain}
N 540 400 580 400 {lab=vss}
C {lab_pin.sym} 580 400 0 1 {name=l_m_hg_cascode_b lab=vss}
T {switch cell near the switch current density on the switch-gate bias, holds the finger drain at the tail voltage} 670 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=m_hg_replica l=0.13u ng=1 m=1 w=10u model=sg13_lv_nmos spiceprefix=X}
N 1060 370 1100 370 {lab=hg_drain}
C {lab_pin.sym} 1100 370 0 1 {name=l_m_hg_replica_d lab=hg_drain}
N 1020 400 980 400 {lab=vg_hg}
C {lab_pin.sym} 980 400 0 0 {name=l_m_hg_replica_g lab=vg_hg}
N 1060 430 1100 430 {lab=vss}
C {lab_pin.sym} 1100 430 0 1 {name=l_m_hg_replica_s lab=vss}
N 1060 400 1100 400 {lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l_m_hg_replica_b lab=vss}
T {one gm finger} 1190 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=c_vg_hg m=1 w=15u l=15u model=cap_cmim spiceprefix=X}
N 0 570 40 570 {lab=vg_hg}
C {lab_pin.sym} 40 570 0 1 {name=l_c_vg_hg_p lab=vg_hg}
N 0 630 40 630 {lab=vss}
C {lab_pin.sym} 40 630 0 1 {name=l_c_vg_hg_m lab=vss}
T {0.34 pF, also the dominant pole of the replica loop} 150 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=m_hl_source l=0.5u ng=1 m=1 w=4u model=sg13_lv_pmos spiceprefix=X}
N 540 630 580 630 {lab=vg_hl}
C {lab_pin.sym} 580 630 0 1 {name=l_m_hl_source_d lab=vg_hl}
N 500 600 460 600 {lab=vbp}
C {lab_pin.sym} 460 600 0 0 {name=l_m_hl_source_g lab=vbp}
N 540 570 580 570 {lab=vdd}
C {lab_pin.sym} 580 570 0 1 {name=l_m_hl_source_s lab=vdd}
N 540 600 580 600 {lab=vdd}
C {lab_pin.sym} 580 600 0 1 {name=l_m_hl_source_b lab=vdd}
T {one unit, 50 uA per gm finger} 670 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=m_hl_cascode l=0.13u ng=2 m=1 w=5u model=sg13_lv_nmos spiceprefix=X}
N 1060 570 1100 570 {lab=vg_hl}
C {lab_pin.sym} 1100 570 0 1 {name=l_m_hl_cascode_d lab=vg_hl}
N 1020 600 980 600 {lab=vsw}
C {lab_pin.sym} 980 600 0 0 {name=l_m_hl_cascode_g lab=vsw}
N 1060 630 1100 630 {lab=hl_drain}
C {lab_pin.sym} 1100 630 0 1 {name=l_m_hl_cascode_s lab=hl_drain}
N 1060 600 1100 600 {lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l_m_hl_cascode_b lab=vss}
T {as m_hg_cascode} 1190 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=m_hl_replica l=0.13u ng=1 m=1 w=10u model=sg13_lv_nmos spiceprefix=X}
N 20 770 60 770 {lab=hl_drain}
C {lab_pin.sym} 60 770 0 1 {name=l_m_hl_replica_d lab=hl_drain}
N -20 800 -60 800 {lab=vg_hl}
C {lab_pin.sym} -60 800 0 0 {name=l_m_hl_replica_g lab=vg_hl}
N 20 830 60 830 {lab=replica_source}
C {lab_pin.sym} 60 830 0 1 {name=l_m_hl_replica_s lab=replica_source}
N 20 800 60 800 {lab=vss}
C {lab_pin.sym} 60 800 0 1 {name=l_m_hl_replica_b lab=vss}
T {one gm finger} 150 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=r_replica b=0 m=1 body=vss w=2u l=12.2u model=rppd spiceprefix=X}
N 520 770 560 770 {lab=replica_source}
C {lab_pin.sym} 560 770 0 1 {name=l_r_replica_p lab=replica_source}
N 520 830 560 830 {lab=vss}
C {lab_pin.sym} 560 830 0 1 {name=l_r_replica_m lab=vss}
T {one unit of r_degen, ten times its value for one of its ten fingers} 670 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=c_vg_hl m=1 w=15u l=15u model=cap_cmim spiceprefix=X}
N 1040 770 1080 770 {lab=vg_hl}
C {lab_pin.sym} 1080 770 0 1 {name=l_c_vg_hl_p lab=vg_hl}
N 1040 830 1080 830 {lab=vss}
C {lab_pin.sym} 1080 830 0 1 {name=l_c_vg_hl_m lab=vss}
T {0.34 pF, also the dominant pole of the replica loop} 1190 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=c_wire_iref C=5f model=cparasitic spiceprefix=X}
N 0 970 40 970 {lab=iref}
C {lab_pin.sym} 40 970 0 1 {name=l_c_wire_iref_p lab=iref}
N 0 1030 40 1030 {lab=vss}
C {lab_pin.sym} 40 1030 0 1 {name=l_c_wire_iref_m lab=vss}
T {wire load} 150 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1000 0 0 {name=c_wire_source C=2f model=cparasitic spiceprefix=X}
N 520 970 560 970 {lab=replica_source}
C {lab_pin.sym} 560 970 0 1 {name=l_c_wire_source_p lab=replica_source}
N 520 1030 560 1030 {lab=vss}
C {lab_pin.sym} 560 1030 0 1 {name=l_c_wire_source_m lab=vss}
T {wire load} 670 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1000 0 0 {name=c_wire_hg_drain C=2f model=cparasitic spiceprefix=X}
N 1040 970 1080 970 {lab=hg_drain}
C {lab_pin.sym} 1080 970 0 1 {name=l_c_wire_hg_drain_p lab=hg_drain}
N 1040 1030 1080 1030 {lab=vss}
C {lab_pin.sym} 1080 1030 0 1 {name=l_c_wire_hg_drain_m lab=vss}
T {wire load} 1190 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=c_wire_hl_drain C=2f model=cparasitic spiceprefix=X}
N 0 1170 40 1170 {lab=hl_drain}
C {lab_pin.sym} 40 1170 0 1 {name=l_c_wire_hl_drain_p lab=hl_drain}
N 0 1230 40 1230 {lab=vss}
C {lab_pin.sym} 40 1230 0 1 {name=l_c_wire_hl_drain_m lab=vss}
T {wire load} 150 1140 0 0 0.2 0.2 {}
