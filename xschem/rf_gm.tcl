ports {rf in} {tail out} {hilin in} {vg_hg in} {vg_hl in} {vbp in} {vdd inout} {vss inout}

# input
rppd r_term {p=rf m=vss} {w=10u l=1.65u b=0} "50 ohm at the pin"
cmim c_couple_a {p=rf m=gate_a} {w=32u l=32u} "1.5 pF, 0.88 of the pin voltage reaches the gate with the Miller load"
cmim c_couple_b {p=rf m=gate_b} {w=26u l=26u} "1 pF, same divider for the smaller group"

# transconductor
nmos m_gm_a {d=tail g=gate_a s=source_a b=vss} {w=100u l=0.13u ng=10} "10 of 16 fingers, 50 uA each at gm/Id near 16"
nmos m_gm_b {d=tail g=gate_b s=vss b=vss} {w=60u l=0.13u ng=6} "6 of 16 fingers, off in hl, 20log(16/10) = 4.1 dB"
rppd r_degen {p=source_a m=vss} {w=2u l=12.2u b=0 m=10} "165 ohm, gm*Rs near 1.1 at 0.5 mA, sized for a 10.7 dB step at tt"
nmos m_bypass {d=source_a g=higain s=vss b=vss} {w=240u l=0.13u ng=40} "3.6 ohm at ss_hot, vdd 1.08 V"

# gate bias
nmos m_select_hg {d=bias_a g=higain s=vg_hg b=vss} {w=1u l=0.13u ng=1} "DC path only"
nmos m_select_hl {d=bias_a g=hilin s=vg_hl b=vss} {w=1u l=0.13u ng=1} "DC path only"
rhigh r_bias_a {p=bias_a m=gate_a} {w=1u l=15u} "22 kohm, far above the coupling reactance"
nmos m_pass_b {d=bias_b g=higain s=vg_hg b=vss} {w=1u l=0.13u ng=1} "DC path only"
rhigh r_bias_b {p=bias_b m=gate_b} {w=1u l=15u} "22 kohm"
nmos m_off_b {d=gate_b g=hilin s=vss b=vss} {w=0.5u l=2u ng=1} "long and weak so the off fingers leave the pin unloaded"

# range inverter
pmos m_invert_p {d=higain g=hilin s=vdd b=vdd} {w=2u l=0.13u ng=1} "static level"
nmos m_invert_n {d=higain g=hilin s=vss b=vss} {w=1u l=0.13u ng=1} "static level"

# bleed
pmos m_bleed_fixed {d=tail g=vbp s=vdd b=vdd} {w=16u l=0.5u ng=4} "four vbp units, 0.2 mA in both ranges, so the switches carry 0.3 mA in hl"
pmos m_bleed {d=tail g=gate_bleed s=vdd b=vdd} {w=36u l=0.5u ng=9} "nine vbp units, 0.45 mA more in hg only, so the loads carry 0.15 mA"
nmos m_bleed_on_n {d=gate_bleed g=higain s=vbp b=vss} {w=1u l=0.13u ng=1} "DC path only"
pmos m_bleed_on_p {d=gate_bleed g=hilin s=vbp b=vdd} {w=1u l=0.13u ng=1} "DC path only"
pmos m_bleed_off {d=gate_bleed g=higain s=vdd b=vdd} {w=1u l=0.13u ng=1} "pulls the bleed gate to vdd in hl"
cmim c_bleed {p=gate_bleed m=vdd} {w=15u l=15u} "0.34 pF, holds the gate against the tail swing"

# wire loads
cpara c_wire_rf {p=rf m=vss} {C=10f} "wire load"
cpara c_wire_gate_a {p=gate_a m=vss} {C=20f} "wire load, gate bus over 10 fingers"
cpara c_wire_gate_b {p=gate_b m=vss} {C=15f} "wire load"
cpara c_wire_source_a {p=source_a m=vss} {C=10f} "wire load"
cpara c_wire_tail {p=tail m=vss} {C=10f} "wire load, drain bus"
cpara c_wire_bias_a {p=bias_a m=vss} {C=2f} "wire load"
cpara c_wire_bias_b {p=bias_b m=vss} {C=2f} "wire load"
cpara c_wire_higain {p=higain m=vss} {C=5f} "wire load"
cpara c_wire_bleed {p=gate_bleed m=vss} {C=3f} "wire load"
