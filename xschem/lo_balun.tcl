ports {lo in} {lop out} {lon out} {vbn in} {vsw out} {vdd inout} {vss inout}

# input coupling
cmim c_in {p=lo m=input} {w=60u l=60u} "5.4 pF, 12 ohm at 2.44 GHz"

# common gate side
nmos m_cg {d=cg_drain g=vdd s=input b=vss} {w=64u l=0.13u ng=16} "gm + gmb near 20 mS at 2 mA for the 50 ohm match"
nmos m_cg_sink {d=input g=vbn s=vss b=vss} {w=80u l=0.5u ng=40} "40 vbn units, pins the CG average at 2 mA"
rppd r_cg {p=vdd m=cg_drain} {w=4u l=2.05u} "150 ohm, 0.35 V fundamental at the gate in ss_hot, trimmed to centre the offset over the corners"

# common source side
cmim c_cs {p=input m=cs_gate} {w=26u l=26u} "1 pF, 3 ns with the gate divider"
rhigh r_cs_bias_top {p=vdd m=cs_gate} {w=1u l=2.52u} "0.73 vdd gate bias, 3 kohm source"
rhigh r_cs_bias_bottom {p=cs_gate m=vss} {w=1u l=7.67u} "sets CS headroom so its H2 tracks the CG side"
nmos m_cs {d=cs_drain g=cs_gate s=cs_source b=vss} {w=48u l=0.13u ng=12} "equal H2 shape and phase to the CG side"
nmos m_cs_sink {d=cs_source g=vbn s=vss b=vss} {w=80u l=0.5u ng=40} "pins the CS average at 2 mA"
cmim c_cs_source {p=cs_source m=vss} {w=80u l=80u} "9.6 pF source bypass, 7 ohm"
rppd r_cs {p=vdd m=cs_drain} {w=4u l=2.45u} "176 ohm, balances the amplitudes"

# switch gate coupling and bias
cmim c_lop {p=cg_drain m=lop} {w=25u l=25u} "0.94 pF, 2 % loss into the switch gate"
cmim c_lon {p=cs_drain m=lon} {w=25u l=25u} "0.94 pF, 2 % loss into the switch gate"
rhigh r_lop {p=vsw m=lop} {w=0.5u l=2u} "6.8 kohm, carries no DC"
rhigh r_lon {p=vsw m=lon} {w=0.5u l=2u} "6.8 kohm, carries no DC"
rhigh r_top {p=vdd m=vsw} {w=1u l=3.6u} "divider top, 62 uA"
rhigh r_bottom {p=vsw m=vss} {w=1u l=9.6u} "vsw near 0.87 V, shared with the replica cascodes"

# wire loads
cpara c_wire_input {p=input m=vss} {C=5f} "wire load"
cpara c_wire_cg_drain {p=cg_drain m=vss} {C=5f} "wire load"
cpara c_wire_cs_drain {p=cs_drain m=vss} {C=5f} "wire load"
cpara c_wire_cs_gate {p=cs_gate m=vss} {C=3f} "wire load"
cpara c_wire_lop {p=lop m=vss} {C=5f} "wire load"
cpara c_wire_lon {p=lon m=vss} {C=5f} "wire load"
