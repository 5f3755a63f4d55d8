v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=lo}
C {opin.sym} -400 40 0 0 {name=p2 lab=lop}
C {opin.sym} -400 80 0 0 {name=p3 lab=lon}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 160 0 0 {name=p5 lab=vsw}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=c_in m=1 w=60u l=60u model=cap_cmim spiceprefix=X}
N 0 -30 40 -30 {lab=lo}
C {lab_pin.sym} 40 -30 0 1 {name=l_c_in_p lab=lo}
N 0 30 40 30 {lab=input}
C {lab_pin.sym} 40 30 0 1 {name=l_c_in_m lab=input}
T {5.4 pF, 12 ohm at 2.44 GHz} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=m_cg l=0.13u ng=16 m=1 w=64u model=sg13_lv_nmos spiceprefix=X}
N 540 -30 580 -30 {lab=cg_drain}
C {lab_pin.sym} 580 -30 0 1 {name=l_m_cg_d lab=cg_drain}
N 500 0 460 0 {lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l_m_cg_g lab=vdd}
N 540 30 580 30 {lab=input}
C {lab_pin.sym} 580 30 0 1 {name=l_m_cg_s lab=input}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l_m_cg_b lab=vss}
T {gm + gmb near 20 mS at 2 mA for the 50 ohm match} 670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=m_cg_sink l=0.5u ng=40 m=1 w=80u model=sg13_lv_nmos spiceprefix=X}
N 1060 -30 1100 -30 {lab=input}
C {lab_pin.sym} 1100 -30 0 1 {name=l_m_cg_sink_d lab=input}
N 1020 0 980 0 {lab=vbn}
C {lab_pin.sym} 980 0 0 0 {name=l_m_cg_sink_g lab=vbn}
N 1060 30 1100 30 {lab=vss}
C {lab_pin.sym} 1100 30 0 1 {name=l_m_cg_sink_s lab=vss}
N 1060 0 1100 0 {lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l_m_cg_sink_b lab=vss}
T {40 vbn units, pins the CG average at 2 mA} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=r_cg b=0 m=1 body=vss w=4u l=2.05u model=rppd spiceprefix=X}
N 0 170 40 170 {lab=vdd}
C {lab_pin.sym} 40 170 0 1 {name=l_r_cg_p lab=vdd}
N 0 230 40 230 {lab=cg_drain}
C {lab_pin.sym} 40 230 0 1 {name=l_r_cg_m lab=cg_drain}
T {150 ohm, 0.35 V fundamental at the gate in ss_hot, trimmed to centre the offset over the corners} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=c_cs m=1 w=26u l=26u model=cap_cmim spiceprefix=X}
N 520 170 560 170 {lab=input}
C {lab_pin.sym} 560 170 0 1 {name=l_c_cs_p lab=input}
N 520 230 560 230 {lab=cs_gate}
C {lab_pin.sym} 560 230 0 1 {name=l_c_cs_m lab=cs_gate}
T {1 pF, 3 ns with the gate divider} 670 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 200 0 0 {name=r_cs_bias_top b=0 m=1 body=vss w=1u l=2.52u model=rhigh spiceprefix=X}
N 1040 170 1080 170 {lab=vdd}
C {lab_pin.sym} 1080 170 0 1 {name=l_r_cs_bias_top_p lab=vdd}
N 1040 230 1080 230 {lab=cs_gate}
C {lab_pin.sym} 1080 230 0 1 {name=l_r_cs_bias_top_m lab=cs_gate}
T {0.73 vdd gate bias, 3 kohm source} 1190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=r_cs_bias_bottom b=0 m=1 body=vss w=1u l=7.67u model=rhigh spiceprefix=X}
N 0 370 40 370 {lab=cs_gate}
C {lab_pin.sym} 40 370 0 1 {name=l_r_cs_bias_bottom_p lab=cs_gate}
N 0 430 40 430 {lab=vss}
C {lab_pin.sym} 40 430 0 1 {name=l_r_cs_bias_bottom_m lab=vss}
T {sets CS headroom so its H2 tracks the CG side} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=m_cs l=0.13u ng=12 m=1 w=48u model=sg13_lv_nmos spiceprefix=X}
N 540 370 580 370 {lab=cs_drain}
C {lab_pin.sym} 580 370 0 1 {name=l_m_cs_d lab=cs_drain}
N 500 400 460 400 {lab=cs_gate}
C {lab_pin.sym} 460 400 0 0 {name=l_m_cs_g lab=cs_gate}
N 540 430 580 430 {lab=cs_source}
C {lab_pin.sym} 580 430 0 1 {name=l_m_cs_s lab=cs_source}
N 540 400 580 400 {lab=vss}
C {lab_pin.sym} 580 400 0 1 {name=l_m_cs_b lab=vss}
T {equal H2 shape and phase to the CG side} 670 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=m_cs_sink l=0.5u ng=40 m=1 w=80u model=sg13_lv_nmos spiceprefix=X}
N 1060 370 1100 370 {lab=cs_source}
C {lab_pin.sym} 1100 370 0 1 {name=l_m_cs_sink_d lab=cs_source}
N 1020 400 980 400 {lab=vbn}
C {lab_pin.sym} 980 400 0 0 {name=l_m_cs_sink_g lab=vbn}
N 1060 430 1100 430 {lab=vss}
C {lab_pin.sym} 1100 430 0 1 {name=l_m_cs_sink_s lab=vss}
N 1060 400 1100 400 {lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l_m_cs_sink_b lab=vss}
T {pins the CS average at 2 mA} 1190 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=c_cs_source m=1 w=80u l=80u model=cap_cmim spiceprefix=X}
N 0 570 40 570 {lab=cs_source}
C {lab_pin.sym} 40 570 0 1 {name=l_c_cs_source_p lab=cs_source}
N 0 630 40 630 {lab=vss}
C {lab_pin.sym} 40 630 0 1 {name=l_c_cs_source_m lab=vss}
T {9.6 pF source bypass, 7 ohm} 150 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=r_cs b=0 m=1 body=vss w=4u l=2.45u model=rppd spiceprefix=X}
N 520 570 560 570 {lab=vdd}
C {lab_pin.sym} 560 570 0 1 {name=l_r_cs_p lab=vdd}
N 520 630 560 630 {lab=cs_drain}
C {lab_pin.sym} 560 630 0 1 {name=l_r_cs_m lab=cs_drain}
T {176 ohm, balances the amplitudes} 670 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=c_lop m=1 w=25u l=25u model=cap_cmim spiceprefix=X}
N 1040 570 1080 570 {lab=cg_drain}
C {lab_pin.sym} 1080 570 0 1 {name=l_c_lop_p lab=cg_drain}
N 1040 630 1080 630 {lab=lop}
C {lab_pin.sym} 1080 630 0 1 {name=l_c_lop_m lab=lop}
T {0.94 pF, 2 % loss into the switch gate} 1190 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=c_lon m=1 w=25u l=25u model=cap_cmim spiceprefix=X}
N 0 770 40 770 {lab=cs_drain}
C {lab_pin.sym} 40 770 0 1 {name=l_c_lon_p lab=cs_drain}
N 0 830 40 830 {lab=lon}
C {lab_pin.sym} 40 830 0 1 {name=l_c_lon_m lab=lon}
T {0.94 pF, 2 % loss into the switch gate} 150 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 800 0 0 {name=r_lop b=0 m=1 body=vss w=0.5u l=2u model=rhigh spiceprefix=X}
N 520 770 560 770 {lab=vsw}
C {lab_pin.sym} 560 770 0 1 {name=l_r_lop_p lab=vsw}
N 520 830 560 830 {lab=lop}
C {lab_pin.sym} 560 830 0 1 {name=l_r_lop_m lab=lop}
T {6.8 kohm, carries no DC} 670 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 800 0 0 {name=r_lon b=0 m=1 body=vss w=0.5u l=2u model=rhigh spiceprefix=X}
N 1040 770 1080 770 {lab=vsw}
C {lab_pin.sym} 1080 770 0 1 {name=l_r_lon_p lab=vsw}
N 1040 830 1080 830 {lab=lon}
C {lab_pin.sym} 1080 830 0 1 {name=l_r_lon_m lab=lon}
T {6.8 kohm, carries no DC} 1190 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=r_top b=0 m=1 body=vss w=1u l=3.6u model=rhigh spiceprefix=X}
N 0 970 40 970 {lab=vdd}
C {lab_pin.sym} 40 970 0 1 {name=l_r_top_p lab=vdd}
N 0 1030 40 1030 {lab=vsw}
C {lab_pin.sym} 40 1030 0 1 {name=l_r_top_m lab=vsw}
T {divider top, 62 uA} 150 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 1000 0 0 {name=r_bottom b=0 m=1 body=vss w=1u l=9.6u model=rhigh spiceprefix=X}
N 520 970 560 970 {lab=vsw}
C {lab_pin.sym} 560 970 0 1 {name=l_r_bottom_p lab=vsw}
N 520 1030 560 1030 {lab=vss}
C {lab_pin.sym} 560 1030 0 1 {name=l_r_bottom_m lab=vss}
T {vsw near 0.87 V, shared with the replica cascodes} 670 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1000 0 0 {name=c_wire_input C=5f model=cparasitic spiceprefix=X}
N 1040 970 1080 970 {lab=input}
C {lab_pin.sym} 1080 970 0 1 {name=l_c_wire_input_p lab=input}
N 1040 1030 1080 1030 {lab=vss}
C {lab_pin.sym} 1080 1030 0 1 {name=l_c_wire_input_m lab=vss}
T {wire load} 1190 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=c_wire_cg_drain C=5f model=cparasitic spiceprefix=X}
N 0 1170 40 1170 {lab=cg_drain}
C {lab_pin.sym} 40 1170 0 1 {name=l_c_wire_cg_drain_p lab=cg_drain}
N 0 1230 40 1230 {lab=vss}
C {lab_pin.sym} 40 1230 0 1 {name=l_c_wire_cg_drain_m lab=vss}
T {wire load} 150 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1200 0 0 {name=c_wire_cs_drain C=5f model=cparasitic spiceprefix=X}
N 520 1170 560 1170 {lab=cs_drain}
C {lab_pin.sym} 560 1170 0 1 {name=l_c_wire_cs_drain_p lab=cs_drain}
N 520 1230 560 1230 {lab=vss}
C {lab_pin.sym} 560 1230 0 1 {name=l_c_wire_cs_drain_m lab=vss}
T {wire load} 670 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=c_wire_cs_gate C=3f model=cparasitic spiceprefix=X}
N 1040 1170 1080 1170 {lab=cs_gate}
C {lab_pin.sym} 1080 1170 0 1 {name=l_c_wire_cs_gate_p lab=cs_gate}
N 1040 1230 1080 1230 {lab=vss}
C {lab_pin.sym} 1080 1230 0 1 {name=l_c_wire_cs_gate_m lab=vss}
T {wire load} 1190 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=c_wire_lop C=5f model=cparasitic spiceprefix=X}
N 0 1370 40 1370 {lab=lop}
C {lab_pin.sym} 40 1370 0 1 {name=l_c_wire_lop_p lab=lop}
N 0 1430 40 1430 {lab=vss}
C {lab_pin.sym} 40 1430 0 1 {name=l_c_wire_lop_m lab=vss}
T {wire load} 150 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1400 0 0 {name=c_wire_lon C=5f model=cparasitic spiceprefix=X}
N 520 1370 560 1370 {lab=lon}
C {lab_pin.sym} 560 1370 0 1 {name=l_c_wire_lon_p lab=lon}
N 520 1430 560 1430 {lab=vss}
C {lab_pin.sym} 560 1430 0 1 {name=l_c_wire_lon_m lab=vss}
T {wire load} 670 1340 0 0 0.2 0.2 {}
