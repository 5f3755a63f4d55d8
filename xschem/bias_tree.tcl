ports {iref inout} {vbn out} {vbp out} {vg_hg out} {vg_hl out} {vsw in} {vdd inout} {vss inout}

# reference
pmos m_ref {d=vbp g=vbp s=vdd b=vdd} {w=4u l=0.5u ng=1} "unit pmos diode, 50 uA"
rppd r_iref {p=vbp m=iref} {w=2u l=2u b=0} "about 290 ohm, 15 mV at 50 uA, keeps the pin off the vbp net"
cmim c_vbp {p=vbp m=vdd} {w=15u l=15u} "0.34 pF decoupling"

# nmos unit diode
pmos m_vbn_source {d=vbn g=vbp s=vdd b=vdd} {w=4u l=0.5u ng=1} "one unit, 50 uA"
nmos m_vbn {d=vbn g=vbn s=vss b=vss} {w=2u l=0.5u ng=1} "unit nmos diode"
cmim c_vbn {p=vbn m=vss} {w=15u l=15u} "0.34 pF, vbn is routed past the LO nets"

# high-gain replica
pmos m_hg_source {d=vg_hg g=vbp s=vdd b=vdd} {w=4u l=0.5u ng=1} "one unit, 50 uA per gm finger"
nmos m_hg_cascode {d=vg_hg g=vsw s=hg_drain b=vss} {w=5u l=0.13u ng=2} "switch cell near the switch current density on the switch-gate bias, holds the finger drain at the tail voltage"
nmos m_hg_replica {d=hg_drain g=vg_hg s=vss b=vss} {w=10u l=0.13u ng=1} "one gm finger"
cmim c_vg_hg {p=vg_hg m=vss} {w=15u l=15u} "0.34 pF, also the dominant pole of the replica loop"

# high-linearity replica
pmos m_hl_source {d=vg_hl g=vbp s=vdd b=vdd} {w=4u l=0.5u ng=1} "one unit, 50 uA per gm finger"
nmos m_hl_cascode {d=vg_hl g=vsw s=hl_drain b=vss} {w=5u l=0.13u ng=2} "as m_hg_cascode"
nmos m_hl_replica {d=hl_drain g=vg_hl s=replica_source b=vss} {w=10u l=0.13u ng=1} "one gm finger"
rppd r_replica {p=replica_source m=vss} {w=2u l=12.2u b=0} "one unit of r_degen, ten times its value for one of its ten fingers"
cmim c_vg_hl {p=vg_hl m=vss} {w=15u l=15u} "0.34 pF, also the dominant pole of the replica loop"

# wire loads
cpara c_wire_iref {p=iref m=vss} {C=5f} "wire load"
cpara c_wire_source {p=replica_source m=vss} {C=2f} "wire load"
cpara c_wire_hg_drain {p=hg_drain m=vss} {C=2f} "wire load"
cpara c_wire_hl_drain {p=hl_drain m=vss} {C=2f} "wire load"
