v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -300 -600 2000 -600 {lab=vdd}
N -300 600 2000 600 {lab=vss}
N -300 0 0 0 {lab=rf}
N 0 0 200 0 {lab=rf}
N 200 0 400 0 {lab=rf}
N 0 0 0 70 {lab=rf}
N 0 130 0 600 {lab=vss}
N 200 0 200 30 {lab=rf}
N 400 0 400 -30 {lab=rf}
N 200 90 200 200 {lab=gate_a}
N 200 200 300 200 {lab=gate_a}
N 300 200 680 200 {lab=gate_a}
N 300 200 300 270 {lab=gate_a}
N 400 -90 400 -150 {lab=gate_b}
N 400 -150 600 -150 {lab=gate_b}
N 600 -150 800 -150 {lab=gate_b}
N 800 -150 900 -150 {lab=gate_b}
N 900 -150 900 200 {lab=gate_b}
N 900 200 980 200 {lab=gate_b}
N 600 -210 600 -150 {lab=gate_b}
N 720 170 720 100 {lab=tail}
N 1020 170 1020 100 {lab=tail}
N 720 100 1020 100 {lab=tail}
N 1020 100 1120 100 {lab=tail}
N 1120 100 1620 100 {lab=tail}
N 1620 100 1680 100 {lab=tail}
N 1120 -270 1120 100 {lab=tail}
N 1620 -270 1620 100 {lab=tail}
N 720 230 720 300 {lab=source_a}
N 720 300 720 330 {lab=source_a}
N 720 300 840 300 {lab=source_a}
N 840 300 840 370 {lab=source_a}
N 720 390 720 600 {lab=vss}
N 840 430 840 600 {lab=vss}
N 840 400 860 400 {lab=vss}
N 860 400 860 430 {lab=vss}
N 860 430 840 430 {lab=vss}
N 1120 -330 1120 -600 {lab=vdd}
N 1120 -300 1140 -300 {lab=vdd}
N 1140 -300 1140 -330 {lab=vdd}
N 1140 -330 1120 -330 {lab=vdd}
N 950 -300 1080 -300 {lab=vbp}
N 1620 -330 1620 -600 {lab=vdd}
N 1620 -300 1640 -300 {lab=vdd}
N 1640 -300 1640 -330 {lab=vdd}
N 1640 -330 1620 -330 {lab=vdd}
N 1320 -220 1420 -220 {lab=gate_bleed}
N 1420 -220 1500 -220 {lab=gate_bleed}
N 1500 -220 1500 -300 {lab=gate_bleed}
N 1500 -300 1580 -300 {lab=gate_bleed}
N 1320 -220 1320 -180 {lab=gate_bleed}
N 1420 -220 1420 -180 {lab=gate_bleed}
N 1420 -370 1420 -220 {lab=gate_bleed}
N 1500 -370 1500 -300 {lab=gate_bleed}
N 1500 -430 1500 -600 {lab=vdd}
N 1420 -430 1420 -600 {lab=vdd}
N 1420 -400 1440 -400 {lab=vdd}
N 1440 -400 1440 -430 {lab=vdd}
N 1440 -430 1420 -430 {lab=vdd}
N 1320 -120 1420 -120 {lab=vbp}
N 1320 -120 1320 -80 {lab=vbp}
N 1800 0 1860 0 {lab=hilin}
N 1860 -100 1860 0 {lab=hilin}
N 1860 0 1860 100 {lab=hilin}
N 1860 -100 1880 -100 {lab=hilin}
N 1860 100 1880 100 {lab=hilin}
N 1920 -130 1920 -600 {lab=vdd}
N 1920 -100 1940 -100 {lab=vdd}
N 1940 -100 1940 -130 {lab=vdd}
N 1940 -130 1920 -130 {lab=vdd}
N 1920 -70 1920 0 {lab=higain}
N 1920 0 1920 70 {lab=higain}
N 1920 0 1980 0 {lab=higain}
N 1920 130 1920 600 {lab=vss}
N 300 330 300 520 {lab=vg_a}
N 240 520 300 520 {lab=vg_a}
N 600 -330 600 -270 {lab=vg_b}
N 540 -330 600 -330 {lab=vg_b}
N 1020 230 1020 420 {lab=source_b}
N 1020 480 1020 600 {lab=vss}
N 1920 100 1940 100 {lab=vss}
N 1940 100 1940 130 {lab=vss}
N 1940 130 1920 130 {lab=vss}
C {iopin.sym} -300 -600 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 600 0 1 {name=p8 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p1 lab=rf}
C {opin.sym} 1680 100 0 0 {name=p2 lab=tail}
C {ipin.sym} 1800 0 0 0 {name=p3 lab=hilin}
C {ipin.sym} 540 -330 0 0 {name=p4 lab=vg_b}
C {ipin.sym} 240 520 0 0 {name=p5 lab=vg_a}
C {ipin.sym} 950 -300 0 0 {name=p6 lab=vbp}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=r_term w=10u l=1.65u m=1 b=0 body=vss model=rppd spiceprefix=X}
T {50 ohm at the pin} 30 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=c_couple_a w=22.6u l=22.6u m=2 model=cap_cmim spiceprefix=X}
T {1.5 pF as two equal units, 0.88 of the pin voltage reaches the gate} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -60 2 0 {name=c_couple_b w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
T {1 pF, same divider for the smaller group} 430 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 2 0 {name=r_bias_a w=1u l=3u m=1 b=0 body=vss model=rppd spiceprefix=X}
T {1 kohm straight from vg_a with no switch,
settles with the 1.5 pF in 1.5 ns} 330 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -240 0 0 {name=r_bias_b w=1u l=3u m=1 b=0 body=vss model=rppd spiceprefix=X}
T {1 kohm straight from vg_b, 1 ns with the 1 pF} 630 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=m_gm_a w=100u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 200 0 1 {name=l11 lab=vss}
T {10 of 16 fingers, 50 uA each at gm/Id near 16} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=m_gm_b w=60u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 1 {name=l1 lab=vss}
T {6 of 16 fingers, 20log(16/10) = 4.1 dB} 1060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 360 0 0 {name=r_degen w=2u l=12.2u m=10 b=0 body=vss model=rppd spiceprefix=X}
T {165 ohm in 10 segments, gm*Rs near 1.1 at 0.5 mA, sets the 10.7 dB step at tt} 560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=m_bypass w=240u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 400 0 0 {name=l12 lab=higain}
T {3.6 ohm at ss_hot
and 1.08 V} 870 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=m_source_b w=48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l2 lab=higain}
C {lab_pin.sym} 1020 450 0 1 {name=l3 lab=vss}
T {about 20 ohm, opens the source of group b in hl,
so gate_b stays biased and rf sees no switched load} 1060 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=m_bleed_fixed w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four vbp units, 0.2 mA in both ranges, so the switches carry 0.3 mA in hl} 1000 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=m_bleed w=36u l=0.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nine vbp units, 0.45 mA more in hg only, so the loads carry 0.15 mA} 1660 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 2 0 {name=c_bleed w=15u l=15u m=1 model=cap_cmim spiceprefix=X}
T {0.34 pF, holds the gate against the tail swing} 1520 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=m_bleed_off w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l13 lab=higain}
T {pulls the bleed gate to vdd in hl} 1200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=m_bleed_on_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -150 0 0 {name=l14 lab=higain}
C {lab_pin.sym} 1320 -150 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 2 1 {name=m_bleed_on_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=l16 lab=hilin}
C {lab_pin.sym} 1420 -150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1320 -80 0 1 {name=l18 lab=vbp}
T {passes vbp to the bleed gate in hg, DC path only} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=m_invert_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=m_invert_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 1 {name=l19 lab=higain}
T {range inverter, static level} 1960 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 200 0 0 {name=l20 lab=gate_a}
C {lab_wire.sym} 900 -150 0 0 {name=l21 lab=gate_b}
C {lab_wire.sym} 720 300 0 0 {name=l22 lab=source_a}
C {lab_wire.sym} 1020 320 0 0 {name=l4 lab=source_b}
C {lab_wire.sym} 1500 -220 0 0 {name=l25 lab=gate_bleed}
