ports {ifxp in} {ifxn in} {ifp out} {ifn out} {vbn in} {vdd inout} {vss inout}

nmos m_folp {d=vdd g=ifxp s=ifp b=vss} {w=40u l=0.13u ng=20} "wide for a low Vgs, so the follower works with its gate near 0.75 V at ss_cold"
nmos m_foln {d=vdd g=ifxn s=ifn b=vss} {w=40u l=0.13u ng=20} "matched to m_folp"
nmos m_sinkp {d=ifp g=vbn s=vss b=vss} {w=12u l=0.5u ng=6} "six unit fingers of the bias diode for 0.3 mA"
nmos m_sinkn {d=ifn g=vbn s=vss b=vss} {w=12u l=0.5u ng=6} "matched to m_sinkp"

cpara c_wifp {p=ifp m=vss} {C=10f} "wire load to the pad side"
cpara c_wifn {p=ifn m=vss} {C=10f} "wire load to the pad side"
