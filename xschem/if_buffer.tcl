ports {ifxp in} {ifxn in} {ifp out} {ifn out} {vbn in} {vdd inout} {vss inout}

nmos m_folp {d=vdd g=ifxp s=ifp b=vss} {w=80u l=0.13u ng=40} "wide and at 0.2 mA for a low Vgs, so the gain stays near 0.78 with its gate at 0.67 V at ss_cold"
nmos m_foln {d=vdd g=ifxn s=ifn b=vss} {w=80u l=0.13u ng=40} "matched to m_folp"
nmos m_sinkp {d=ifp g=vbn s=vss b=vss} {w=8u l=0.5u ng=4} "four unit fingers of the bias diode for 0.2 mA"
nmos m_sinkn {d=ifn g=vbn s=vss b=vss} {w=8u l=0.5u ng=4} "matched to m_sinkp"

cpara c_wifp {p=ifp m=vss} {C=10f} "wire load to the pad side"
cpara c_wifn {p=ifn m=vss} {C=10f} "wire load to the pad side"
