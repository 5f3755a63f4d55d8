v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
N -160 -260 180 -260 {lab=vdd}
N 20 -260 20 -210 {lab=vdd}
N 180 -260 180 -210 {lab=vdd}
N 20 -150 20 -130 {}
N 180 -150 180 -130 {}
N 20 -70 20 -50 {lab=ifxn}
N 20 -50 20 -30 {lab=ifxn}
N 180 -70 180 -50 {lab=ifxp}
N 180 -50 180 -30 {lab=ifxp}
N -160 -50 20 -50 {lab=ifxn}
N 20 -50 50 -50 {lab=ifxn}
N 50 -95 50 -5 {lab=ifxn}
N 50 -95 120 -95 {lab=ifxn}
N 120 -95 120 -80 {lab=ifxn}
N 50 -5 80 -5 {lab=ifxn}
N 80 -20 80 -5 {lab=ifxn}
N 180 -50 360 -50 {lab=ifxp}
N 150 -50 180 -50 {lab=ifxp}
N 150 -110 150 5 {lab=ifxp}
N 80 -110 150 -110 {lab=ifxp}
N 80 -110 80 -80 {lab=ifxp}
N 120 5 150 5 {lab=ifxp}
N 120 -20 120 5 {lab=ifxp}
N -160 0 -20 0 {lab=lop}
N 220 0 360 0 {lab=lon}
N 20 30 20 80 {lab=tail}
N 180 30 180 80 {lab=tail}
N 20 80 180 80 {lab=tail}
N 100 80 100 160 {lab=tail}
C {ipin.sym} 100 160 3 0 {name=p1 lab=tail}
C {ipin.sym} -160 0 0 0 {name=p2 lab=lop}
C {ipin.sym} 360 0 2 0 {name=p3 lab=lon}
C {opin.sym} 360 -50 0 0 {name=p4 lab=ifxp}
C {opin.sym} -160 -50 2 0 {name=p5 lab=ifxn}
C {iopin.sym} -160 -260 2 0 {name=p6 lab=vdd}
C {iopin.sym} -160 200 2 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -180 0 0 {name=r_loadn1 w=2u l=7.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 -100 0 0 {name=r_loadn2 w=2u l=7.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 180 -180 0 0 {name=r_loadp1 w=2u l=7.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 180 -100 0 0 {name=r_loadp2 w=2u l=7.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 80 -50 0 0 {name=c_filter_a model=cap_cmim w=8.4e-6 l=8.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -50 0 0 {name=c_filter_b model=cap_cmim w=8.4e-6 l=8.4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=m_swp l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=m_swn l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vss}
T {2.2 kohm a side as two 7.65 um segments,
drawn A B B A between dummy strips;
0.1 to 0.2 mA keeps the drop near 0.35 V} -330 -200 0 0 0.2 0.2 {}
T {0.22 pF in two 8.4 um halves with their
plates crossed, so each IF node carries one
top and one bottom plate; IF pole near 150 MHz} 200 -150 0 0 0.2 0.2 {}
T {10 um as four 2.5 um fingers: the row
A B B A B A A B is common centroid and
mirrors onto itself with p and n swapped;
steers the tail on 0.35 V of LO, Cgg near 15 fF} -330 40 0 0 0.2 0.2 {}
T {mirror of m_swp, interleaved with it
in one row with a dummy at each end} 240 40 0 0 0.2 0.2 {}
