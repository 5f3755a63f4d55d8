# drawing helpers shared by the layout scripts, coordinates in um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# a label without a port, for inner nets that benches probe
proc mark {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
