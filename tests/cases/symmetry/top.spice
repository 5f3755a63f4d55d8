* whole mixer extracted flat, with known mirror differences, written by hand for the symmetry tests
.subckt thuvex rf lo ifp ifn hilin enable iref vdd vss
X0 xlimit_drain_n gaten cap_cmim l=10u w=10u
C0 lop vss 1.0f
C1 lon vss 1.1f
C2 gatep xlimit_drain_n 0.5f
C3 gaten xlimit_drain_p 0.3f
C4 lop lon 0.2f
C5 gatep ifxn 4e-17
C6 gaten ifxp 4e-17
C7 tail vss 2f
C8 tail net_3_1_88_2 1f
.ends
