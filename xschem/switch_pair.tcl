ports {tail in} {lop in} {lon in} {ifxp out} {ifxn out} {vdd inout} {vss inout}

nmos m_swp {d=ifxn g=lop s=tail b=vss} {w=10u l=0.13u ng=5} "steers the tail on 0.35 V of LO; 2 um fingers keep Cgg near 15 fF"
nmos m_swn {d=ifxp g=lon s=tail b=vss} {w=10u l=0.13u ng=5} "mirror of m_swp, drawn common-centroid with it"

rppd r_loadp {p=vdd m=ifxp} {w=2u l=15.3u b=0} "2.2 kohm with 0.1 to 0.2 mA a side, the bleed keeps the drop near 0.35 V"
rppd r_loadn {p=vdd m=ifxn} {w=2u l=15.3u b=0} "matched to r_loadp, drawn interleaved"

cmim c_filter {p=ifxp m=ifxn} {w=12u l=12u} "0.22 pF across the 2.2 kohm loads puts the IF pole near 150 MHz"

cpara c_wtail {p=tail m=vss} {C=8f} "wire load"
cpara c_wifxp {p=ifxp m=vss} {C=5f} "wire load"
cpara c_wifxn {p=ifxn m=vss} {C=5f} "wire load"
