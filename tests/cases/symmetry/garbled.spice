* a garbled value, written by hand for the symmetry tests
.subckt lo_balun lo lop lon vbn vbp vsw vdd vss
X0 cg_drain lop cap_cmim l=20u w=20u
X1 cs_drain lon cap_cmim l=20u w=20u
C0 cg_drain lop 1.7e-15
C1 cs_drain lon 1.6f
C2 lop vss 6.85e-15
C3 lon vss 6.8x-15
C4 lop net_12_3_40 1.0e-16
C5 lon net_n12_3_40 0.12f
C6 lon lop 7e-17
C7 cg_drain vss 5e-15
.ends
.subckt switch_pair tail lop lon ifxp ifxn vdd vss
C0 ifxn lop 1.95e-16
C1 ifxp lon 1.89e-16
C2 lop tail 3.0e-16
C3 lon tail 1.0e-16
C4 ifxp tail 1.75e-15
C5 tail vss 1.5e-15
C6 ifxn ifxp 7.4e-15
.ends
.subckt rf_gm rf tail hilin vg_a vg_b vbp vdd vss
C0 source_a tail 16.3f
C1 tail vss 11.6e-15
C2 tail vdd 5.7e-15
.ends
