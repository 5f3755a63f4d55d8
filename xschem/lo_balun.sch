v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=lo}
C {opin.sym} 1780 -240 0 0 {name=p2 lab=lop}
C {opin.sym} 1780 0 0 0 {name=p3 lab=lon}
C {ipin.sym} -400 330 0 0 {name=p4 lab=vbn}
C {ipin.sym} 680 -300 0 0 {name=p5 lab=vbp}
C {opin.sym} 2300 -120 0 0 {name=p6 lab=vsw}
C {iopin.sym} -400 -460 0 1 {name=p7 lab=vdd}
C {iopin.sym} -400 460 0 1 {name=p8 lab=vss}
N -400 -460 1900 -460 {lab=vdd}
N -400 460 1900 460 {lab=vss}
N -400 -60 -300 -60 {lab=lo}
N -300 -60 0 -60 {lab=lo}
N 0 -60 0 -30 {lab=lo}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=c_in w=30u l=30u m=6 model=cap_cmim spiceprefix=X}
T {8.1 pF as six 30 um units,
8 ohm at 2.44 GHz, so the LO
return loss clears 11 dB} 20 -50 0 0 0.2 0.2 {}
N -300 -60 -300 -10 {lab=lo}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 20 0 1 {name=m_pin_clamp w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 20 0 0 {name=l17 lab=vss}
N -300 50 -300 80 {lab=vss}
C {lab_pin.sym} -300 80 0 0 {name=l18 lab=vss}
T {about 10 ohm in power-down,
holds the pin within 0.12 V
of vss with the LO left on} -560 90 0 0 0.2 0.2 {}
N -260 20 -240 20 {lab=clamp_gate}
N -240 20 -240 170 {lab=clamp_gate}
N -240 170 -200 170 {lab=clamp_gate}
C {lab_wire.sym} -240 100 3 0 {name=l19 lab=clamp_gate}
N 0 60 -200 60 {lab=input}
N -200 60 -200 90 {lab=input}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 120 0 1 {name=m_clamp_on w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 120 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -160 120 0 1 {name=l21 lab=divider_foot}
N -200 150 -200 190 {lab=clamp_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 220 0 1 {name=m_clamp_off w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 220 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -160 220 0 1 {name=l23 lab=vbn}
N -200 250 -200 270 {lab=vss}
C {lab_pin.sym} -200 270 0 0 {name=l24 lab=vss}
T {the clamp gate takes the input node
in power-down and vbn holds it at vss
when running; no gate here sits at a
rail across the LO ripple of the clamp
gate, so no pair exceeds the supply} -130 140 0 0 0.2 0.2 {}
N 0 30 0 60 {lab=input}
N 0 60 200 60 {lab=input}
N 200 60 480 60 {lab=input}
C {lab_wire.sym} 100 60 0 0 {name=l1 lab=input}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=r_cg w=4u l=2.05u m=1 b=0 body=vss model=rppd spiceprefix=X}
T {150 ohm load} 50 -320 0 0 0.2 0.2 {}
N 200 -460 200 -330 {lab=vdd}
N 200 -270 200 -130 {lab=cg_drain}
C {lab_wire.sym} 200 -200 3 0 {name=l2 lab=cg_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=m_cg w=64u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -100 0 0 {name=l3 lab=vss}
N 240 -100 280 -100 {lab=vdd}
N 280 -100 280 -460 {lab=vdd}
T {common gate, gm + gmb near
20 mS at 2 mA for the
50 ohm match} 300 -140 0 0 0.2 0.2 {}
N 200 -70 200 60 {lab=input}
N 200 60 200 170 {lab=input}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 200 0 0 {name=m_cg_sink w=80u l=0.5u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 200 0 1 {name=l4 lab=vss}
T {40 vbn units, pins the
CG average at 2 mA} 230 250 0 0 0.2 0.2 {}
N 200 230 200 460 {lab=vss}
N -400 330 140 330 {lab=vbn}
N 140 330 140 200 {lab=vbn}
N 140 200 160 200 {lab=vbn}
N 480 60 480 90 {lab=input}
C {sg13g2_pr/cap_cmim.sym} 480 120 0 0 {name=c_cs w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {0.6 pF} 400 110 0 0 0.2 0.2 {}
N 480 150 480 200 {lab=cs_gate}
N 480 200 560 200 {lab=cs_gate}
N 560 200 700 200 {lab=cs_gate}
N 700 200 1140 200 {lab=cs_gate}
C {lab_wire.sym} 820 200 0 0 {name=l5 lab=cs_gate}
N 560 200 560 270 {lab=cs_gate}
C {sg13g2_pr/cap_cmim.sym} 560 300 0 0 {name=c_cs_shunt w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {0.15 pF, with c_cs passes 0.7
of the input swing, so the
gate peak stays under 1.32 V
at ff_cold} 590 345 0 0 0.2 0.2 {}
N 560 330 560 460 {lab=vss}
N 680 -300 760 -300 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=m_cs_bias_source w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -300 0 1 {name=l6 lab=vdd}
T {eight vbp units, 0.4 mA} 830 -350 0 0 0.2 0.2 {}
N 800 -460 800 -330 {lab=vdd}
N 800 -270 800 -200 {lab=cs_bias}
N 800 -200 800 -150 {lab=cs_bias}
C {lab_wire.sym} 800 -240 3 0 {name=l7 lab=cs_bias}
N 600 -200 700 -200 {lab=cs_bias}
N 700 -200 740 -200 {lab=cs_bias}
N 600 -200 600 -70 {lab=cs_bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -40 0 0 {name=m_cs_bias_hold w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -40 0 0 {name=l25 lab=enable}
C {lab_pin.sym} 600 -40 0 1 {name=l26 lab=vdd}
N 600 -10 600 60 {lab=input}
N 480 60 600 60 {lab=input}
T {holds the CS gate at the
input level in power-down} 380 -110 0 0 0.2 0.2 {}
N 740 -200 800 -200 {lab=cs_bias}
N 740 -200 740 -120 {lab=cs_bias}
N 740 -120 760 -120 {lab=cs_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -120 0 0 {name=m_cs_replica w=9.6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -120 0 1 {name=l8 lab=vss}
T {1/5 of m_cs at the same
current density, diode
connected} 910 -150 0 0 0.2 0.2 {}
N 800 -90 800 -30 {lab=cs_replica_source}
C {lab_wire.sym} 800 -60 3 0 {name=l16 lab=cs_replica_source}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=r_cs_headroom w=2u l=4.07u m=1 b=0 body=vss model=rppd spiceprefix=X}
N 800 30 800 70 {lab=replica_foot}
C {lab_wire.sym} 800 50 3 0 {name=l35 lab=replica_foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=m_replica_switch w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 100 0 0 {name=l27 lab=enable}
C {lab_pin.sym} 800 100 0 1 {name=l28 lab=vss}
N 800 130 800 150 {lab=vss}
C {lab_pin.sym} 800 150 0 1 {name=l9 lab=vss}
T {about 30 ohm, taken out of
r_cs_headroom; opens the
replica in power-down} 830 80 0 0 0.2 0.2 {}
T {625 ohm lifts the bias,
the CS source sits near
0.25 V and m_cs_sink stays
saturated at ss_cold} 910 -30 0 0 0.2 0.2 {}
N 700 -200 700 70 {lab=cs_bias}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=r_cs_feed w=2u l=4.8u m=1 b=0 body=vss model=rppd spiceprefix=X}
T {700 ohm, the gate network
settles in 1.3 ns} 720 140 0 0 0.2 0.2 {}
N 700 130 700 200 {lab=cs_gate}
C {sg13g2_pr/rppd.sym} 1180 -300 0 0 {name=r_cs w=4u l=2.83u m=1 b=0 body=vss model=rppd spiceprefix=X}
T {about 200 ohm, trimmed on the
extracted core to centre the offset} 1210 -410 0 0 0.2 0.2 {}
N 1180 -460 1180 -330 {lab=vdd}
N 1180 -270 1180 -120 {lab=cs_drain}
N 1180 -120 1180 170 {lab=cs_drain}
C {lab_wire.sym} 1300 -120 0 0 {name=l10 lab=cs_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=m_cs w=48u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 1 {name=l11 lab=vss}
T {common source, 2 mA,
gm sets the CS amplitude
against r_cs} 1210 235 0 0 0.2 0.2 {}
N 1180 230 1180 300 {lab=cs_source}
N 1180 300 1180 330 {lab=cs_source}
N 1180 300 1320 300 {lab=cs_source}
C {lab_wire.sym} 1230 300 0 0 {name=l12 lab=cs_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 360 0 0 {name=m_cs_sink w=80u l=0.5u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 360 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1180 360 0 1 {name=l14 lab=vss}
T {pins the CS
average at 2 mA} 830 380 0 0 0.2 0.2 {}
N 1180 390 1180 460 {lab=vss}
N 1320 300 1320 330 {lab=cs_source}
C {sg13g2_pr/cap_cmim.sym} 1320 360 0 0 {name=c_cs_source w=28u l=28u m=8 model=cap_cmim spiceprefix=X}
T {9.4 pF source bypass
as eight 28 um units} 1340 400 0 0 0.2 0.2 {}
N 1320 390 1320 460 {lab=vss}
C {lab_pin.sym} 1500 -330 0 0 {name=l15 lab=cg_drain}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=c_lop w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {0.6 pF into
the switch gate} 1520 -410 0 0 0.2 0.2 {}
N 1500 -270 1500 -240 {lab=lop}
N 1500 -240 1700 -240 {lab=lop}
N 1700 -240 1780 -240 {lab=lop}
N 1180 -120 1500 -120 {lab=cs_drain}
N 1500 -120 1500 -90 {lab=cs_drain}
C {sg13g2_pr/cap_cmim.sym} 1500 -60 0 0 {name=c_lon w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {same as c_lop} 1350 -70 0 0 0.2 0.2 {}
N 1500 -30 1500 0 {lab=lon}
N 1500 0 1700 0 {lab=lon}
N 1700 0 1780 0 {lab=lon}
C {sg13g2_pr/rppd.sym} 1700 -180 2 0 {name=r_lop w=1u l=6.9u m=1 b=0 body=vss model=rppd spiceprefix=X}
N 1700 -240 1700 -210 {lab=lop}
N 1700 -150 1700 -120 {lab=vsw}
C {sg13g2_pr/rppd.sym} 1700 -60 0 0 {name=r_lon w=1u l=6.9u m=1 b=0 body=vss model=rppd spiceprefix=X}
N 1700 -120 1700 -90 {lab=vsw}
N 1700 -30 1700 0 {lab=lon}
T {2 kohm each, carry no DC,
1.3 ns with the coupling caps} 1420 30 0 0 0.2 0.2 {}
N 1700 -120 1900 -120 {lab=vsw}
N 1900 -120 2160 -120 {lab=vsw}
N 2160 -120 2300 -120 {lab=vsw}
C {sg13g2_pr/rhigh.sym} 1900 -300 0 0 {name=r_top w=4u l=2u m=1 b=0 body=vss model=rhigh spiceprefix=X}
N 1900 -460 1900 -330 {lab=vdd}
N 1900 -270 1900 -120 {lab=vsw}
C {sg13g2_pr/rhigh.sym} 1900 200 0 0 {name=r_bottom w=4u l=5.98u m=1 b=0 body=vss model=rhigh spiceprefix=X}
N 1900 -120 1900 170 {lab=vsw}
N 1900 230 1900 240 {lab=divider_foot}
N 1900 240 1900 260 {lab=divider_foot}
C {lab_wire.sym} 1900 250 3 0 {name=l36 lab=divider_foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 290 0 0 {name=m_divider_switch w=100u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 290 0 1 {name=l30 lab=vss}
N 1900 320 1900 460 {lab=vss}
C {ipin.sym} 1800 290 0 0 {name=p9 lab=enable}
N 1800 290 1860 290 {lab=enable}
T {about 6 ohm at tt, taken out of r_bottom;
opens the divider and the clamp in
power-down, vsw moves under 1.5 mV
over the corners} 1560 330 0 0 0.2 0.2 {}
T {vsw near 0.75 vdd from
about 550 ohm, so the shared
switch-gate bias settles fast} 1930 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -40 0 0 {name=m_clamp_top w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -40 0 1 {name=l40 lab=vss}
N 2160 -120 2160 -90 {lab=vsw}
N 2160 -90 2160 -70 {lab=vsw}
N 2120 -90 2160 -90 {lab=vsw}
N 2120 -90 2120 -40 {lab=vsw}
N 2160 -10 2160 40 {lab=clamp_mid}
C {lab_wire.sym} 2160 20 3 0 {name=l42 lab=clamp_mid}
N 2160 40 2160 70 {lab=clamp_mid}
N 2120 40 2160 40 {lab=clamp_mid}
N 2120 40 2120 100 {lab=clamp_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 100 0 0 {name=m_clamp_bottom w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 100 0 1 {name=l41 lab=vss}
N 2160 130 2160 240 {lab=divider_foot}
N 2160 240 1900 240 {lab=divider_foot}
T {two diodes at the switch length
hold vsw under two thresholds
at ff and 1.32 V, so the switch
gates stay within the supply;
idle at ss} 2200 0 0 0 0.2 0.2 {}

