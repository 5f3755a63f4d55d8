v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path thuvex.sym]]/../netlist/thuvex.spice])"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} -80 85 0 0 0.25 0.25 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rf dir=in}
T {rf} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lo dir=in}
T {lo} -75 -26 0 0 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ifp dir=out}
T {ifp} 75 -26 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ifn dir=out}
T {ifn} 75 14 0 1 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=hilin dir=in}
T {hilin} -75 14 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=enable dir=in}
T {enable} -75 54 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=in}
T {iref} -75 34 0 0 0.2 0.2 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
