set here [file dirname [file normalize [info script]]]
source $here/marks.tcl

# load lengths, r_cs trimmed on the extracted core to centre the offset
set r_cg_length 2.05
set r_cs_length 2.83

foreach stale [glob -nocomplain lo_balun.mag lo_balun.gds] {
    file delete $stale
}
drc off
load lo_balun
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias centred on x y, each given as layer or {layer half}
proc via {layers x y} {
    foreach entry $layers {
        lassign $entry layer half
        if {$half eq ""} {
            set half [expr {$layer eq "via5" ? 0.5 : 0.2}]
        }
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    if {"via5" in $layers} {
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    }
}

proc pin {name layer x1 y1 x2 y2 {port 1}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$port} {
        port make
    }
}

# generated device with the lower left corner of its bounding box at x y
proc place {device name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# strips of a 5 um finger nmos placed at x: sources, the even strips, on
# metal1 from y1 to y2, and drains, the odd strips, up through via2 at y
proc straps {x fingers y1 y2 y} {
    for {set i 0} {$i <= $fingers} {incr i} {
        set strip [expr {$x + 0.15 + $i * 0.51}]
        if {$i % 2} {
            via [list {via2 0.1}] $strip $y
        } else {
            rect metal1 [expr {$strip - 0.13}] $y1 [expr {$strip + 0.13}] $y2
        }
    }
}

set left -61.0
set right 61.0
set top 201.4
set stack {via1 via2 via3 via4}

# substrate ring and tie rows
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
tie $left 0 $right 0.6
tie $left [expr {$top - 0.6}] $right $top
tie $left 0 [expr {$left + 0.6}] $top
tie [expr {$right - 0.6}] 0 $right $top
foreach y {24.6 34.0 39.0} {
    tie [expr {$left + 0.6}] $y [expr {$right - 0.6}] [expr {$y + 0.6}]
}

# coupling capacitors, mirror images about x = 0
place cap_cmim c_lop -32.2 2.0 {w 20 l 20}
place cap_cmim c_lon 11.0 2.0 {w 20 l 20}
foreach {name side} {lop -1 lon 1} {
    set exit [expr {$side * 2.04}]
    rect metal4 [expr {$exit - 0.15}] 0 [expr {$exit + 0.15}] 4.0
    via via4 $exit 3.5
    rect metal5 [expr {min($side * 1.74, $side * 11.2)}] 3.0 [expr {max($side * 1.74, $side * 11.2)}] 4.0
    pin $name metal4 [expr {$exit - 0.15}] 0 [expr {$exit + 0.15}] 0.3
}

# switch gate feeds and the vsw divider on the centre line
place rppd r_lop -6.5 5.0 {w 1 l 6.9 guard 0 bar 0}
place rppd r_lon 5.5 5.0 {w 1 l 6.9 guard 0 bar 0}
place rhigh r_bottom -2.0 5.0 {w 4 l 5.98 guard 0 bar 0}
place rhigh r_top -2.0 13.0 {w 4 l 2 guard 0 bar 0}
foreach x {-6.0 6.0} {
    rect metal2 [expr {$x - 0.3}] 3.2 [expr {$x + 0.3}] 5.3
    via {via2 via3 via4} $x 3.5
}
rect metal2 -6.43 10.9 6.43 13.37
pin vsw metal2 -0.3 11.5 0.3 12.5
rect metal2 -0.3 15.5 0.3 33.0
via via2 0 32.7

# divider foot up the centre line on metal4
via [list {via2 0.1}] 0 5.19
rect metal3 -0.3 4.99 0.3 5.8
via via3 0 5.5
rect metal4 -0.2 5.3 0.2 41.2

# vsw clamp above the divider: two diodes in series, vsw on the left one's
# drains and gate, the middle node on a metal3 bar, the foot up to the switch
set clamp_fingers 4
set clamp [list w 4 l 0.13 nf $clamp_fingers guard 0 topc 1 botc 0 conn_gates 1]
set clamp_y 17.2
foreach {name x} {m_clamp_top -5.0 m_clamp_bottom 2.6} {
    place sg13_lv_nmos $name $x $clamp_y $clamp
    set centre [expr {$x + 0.15 + $clamp_fingers * 0.255}]
    rect metal2 [expr {$centre - $clamp_fingers * 0.255}] [expr {$clamp_y + 4.255}] [expr {$centre + $clamp_fingers * 0.255}] [expr {$clamp_y + 4.8}]
    for {set i 0} {$i <= $clamp_fingers} {incr i} {
        set strip [expr {$centre + ($i - $clamp_fingers / 2) * 0.51}]
        via [list {via2 0.1}] $strip [expr {$clamp_y + ($i % 2 ? 3.35 : 0.95)}]
    }
}
rect metal3 -5.9 [expr {$clamp_y + 0.75}] -2.7 [expr {$clamp_y + 1.15}]
via via2 -5.9 [expr {$clamp_y + 0.95}]
rect metal2 -6.2 [expr {$clamp_y + 4.255}] -3.8 [expr {$clamp_y + 4.8}]
rect metal2 -6.2 13.0 -5.6 [expr {$clamp_y + 4.8}]
rect metal3 -4.5 [expr {$clamp_y + 3.15}] 4.5 [expr {$clamp_y + 3.55}]
via via2 3.77 [expr {$clamp_y + 4.53}]
rect metal3 3.57 [expr {$clamp_y + 3.15}] 3.97 [expr {$clamp_y + 4.73}]
rect metal3 2.6 [expr {$clamp_y + 0.75}] 5.8 [expr {$clamp_y + 1.15}]
rect metal3 5.4 [expr {$clamp_y + 0.75}] 5.8 27.2

# divider switch in two mirrored halves either side of the vdd feed,
# sources down to the tie row, drains on a metal3 bar to the foot
set half_fingers 10
foreach {name x} {m_divider_left -11.4 m_divider_right 6.0} {
    place sg13_lv_nmos $name $x 26.0 [list w 5 l 0.13 nf $half_fingers guard 0 topc 1 botc 0 conn_gates 1]
    straps $x $half_fingers 24.9 26.3 27.0
    rect metal2 [expr {$x + 0.15}] 31.255 [expr {$x + 5.25}] 31.545
    set gate [expr {$x + 2.7}]
    via [list {via2 0.1}] $gate 31.4
    rect metal3 [expr {$gate - 0.2}] 31.3 [expr {$gate + 0.2}] 31.8
    via via3 $gate 31.6
    rect metal4 [expr {$gate - 0.2}] 31.4 [expr {$gate + 0.2}] 40.6
    via {via2 via3} $gate 40.4
}
rect metal3 -11.0 26.8 11.0 27.2
via via3 0 27.0

# load resistors, input transistors and supply bus
set load_y 27.4
place rppd r_cg -32.0 $load_y [list w 4 l $r_cg_length guard 0 bar 0]
place rppd r_cs 28.0 $load_y [list w 4 l $r_cs_length guard 0 bar 0]
place sg13_lv_nmos m_cg -25.83 27.0 {w 4 l 0.13 nf 16 guard 0 topc 1 botc 0 conn_gates 1}
place sg13_lv_nmos m_cs 18.39 27.0 {w 4 l 0.13 nf 12 guard 0 topc 1 botc 0 conn_gates 1}
rect metal3 $left 32.2 50.5 33.2
pin vdd metal3 $left 32.2 [expr {$left + 0.3}] 33.2

foreach {side fingers length} [list -1 16 $r_cg_length 1 12 $r_cs_length] {
    set centre [expr {$side * 21.6}]
    # drains on the lower bar, sources on the upper
    rect metal3 [expr {min($side * 31.9, $side * 17.37)}] 27.5 [expr {max($side * 31.9, $side * 17.37)}] 28.4
    rect metal3 [expr {$centre - 4.2}] 29.9 [expr {$centre + 4.2}] 30.8
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$centre + ($i - $fingers / 2) * 0.51}]
        via [list {via2 0.1}] $x [expr {$i % 2 ? 30.35 : 27.95}]
    }
    # gate pads joined on metal2
    rect metal2 [expr {$centre - $fingers * 0.255}] 31.255 [expr {$centre + $fingers * 0.255}] 31.8
    # load: bottom to the drain bar, top up to the supply bus
    set load [expr {$side * 30.0}]
    via via2 $load [expr {$load_y + 0.2}]
    set head [expr {$load_y + $length + 0.86 - 0.2}]
    rect metal2 [expr {$load - 0.3}] [expr {$head - 0.15}] [expr {$load + 0.3}] 33.0
    via via2 $load 32.7
    # drain up through the via stack, down onto the capacitor top plate
    via {via3 via4 via5} $centre 27.95
    rect metal6 [expr {$centre - 0.82}] 20.0 [expr {$centre + 0.82}] 28.77
}
via via2 -23.5 31.5
rect metal3 -23.65 31.35 -23.35 32.3

# tail sinks side by side, dummies at the ends and in the middle
set sink {w 2 l 0.5 nf 40 guard 0 topc 1 botc 0 conn_gates 1 viagate 0}
set dummy {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0 conn_gates 1 viagate 0}
place sg13_lv_nmos m_cg_sink -38.4 35.4 $sink
place sg13_lv_nmos m_cs_sink 2.9 35.4 $sink
set count 0
foreach x {-39.88 -2.6 1.42 38.7} {
    place sg13_lv_nmos m_dummy$count $x 35.4 $dummy
    incr count
    set centre [expr {$x + 0.59}]
    foreach strip {-0.44 0.44} {
        rect metal1 [expr {$centre + $strip - 0.13}] 34.5 [expr {$centre + $strip + 0.13}] 35.8
    }
    rect metal1 [expr {$centre - 0.6}] 37.72 [expr {$centre + 0.6}] 38.2
    rect metal1 [expr {$centre - 0.15}] 38.0 [expr {$centre + 0.15}] 39.1
}
foreach side {-1 1} {
    set centre [expr {$side * 20.65}]
    for {set i 0} {$i <= 40} {incr i} {
        set x [expr {$centre + ($i - 20) * 0.88}]
        if {$i % 2} {
            rect metal1 [expr {$x - 0.13}] 34.5 [expr {$x + 0.13}] 35.8
        } else {
            via [list {via2 0.1}] $x 36.6
        }
    }
    # gate heads joined on metal1, up to the vbn bar at three points
    rect metal1 [expr {$centre - 17.6}] 37.72 [expr {$centre + 17.6}] 38.2
    foreach offset {-12 0 12} {
        set x [expr {$centre + $offset}]
        via [list {via1 0.1}] $x 37.98
        rect metal2 [expr {$x - 0.1}] 37.83 [expr {$x + 0.1}] 38.6
        via via2 $x 38.3
    }
}
rect metal3 -38.45 36.2 -2.85 37.0
rect metal3 2.85 36.2 57.0 37.0
rect metal3 $left 37.9 38.0 38.7
pin vbn metal3 $left 37.9 [expr {$left + 0.3}] 38.7

# input node: transistor source, sink drain, input capacitor
rect metal4 -19.6 29.9 -18.6 42.0
via via3 -19.1 30.35
via via3 -19.1 36.6
via via4 -19.1 41.8
pin input metal4 -19.6 33.5 -18.6 34.0 0

# common source node up to its bypass array on the right
rect metal4 18.6 29.9 19.6 37.0
via via3 19.1 30.35
via via3 19.1 36.6
via {via3 via4 via5} 56.0 36.6
rect metal6 54.5 35.78 57.5 142.8
pin cs_source metal4 18.6 33.5 19.6 34.0 0

# common source gate: from its pads up to the coupling capacitor
via {via2 via3} 23.5 31.5
rect metal4 23.0 31.35 24.0 52.45
via via4 23.5 52.3
pin cs_gate metal4 23.0 33.5 24.0 34.0 0
pin cg_drain metal3 -31.0 27.5 -30.6 28.4 0
pin cs_drain metal3 30.6 27.5 31.0 28.4 0

# input capacitor, six units, lo on the left edge
place cap_cmim c_in -59.5 41.5 {w 30 l 30 nx 2 ny 3}
rect metal5 -28.5 44.0 -27.5 134.0
foreach y {54.0 86.0 118.0} {
    rect metal6 -29.5 $y -26.5 [expr {$y + 6.0}]
}
foreach x {-46.0 -14.0} {
    foreach y {70.0 101.8} {
        rect metal6 $x $y [expr {$x + 4.0}] [expr {$y + 6.0}]
    }
}
rect metal6 $left 55.5 -58.5 58.7
pin lo metal6 $left 55.5 [expr {$left + 0.6}] 58.7

# gate coupling and shunt capacitors
place cap_cmim c_cs 8.0 52.0 {w 20 l 20}
rect metal5 3.3 66.4 7.0 67.6
via via5 6.0 67.0
rect metal6 5.18 66.18 9.5 67.82
place cap_cmim c_cs_shunt 35.0 62.0 {w 10 l 10}
rect metal5 29.0 66.4 33.0 67.6
via via5 32.3 67.0
rect metal6 31.48 66.18 36.2 67.82
rect metal5 40.0 73.0 41.5 141.4

# gate bias: pmos source, diode replica, headroom resistor, feed resistor
place rppd r_cs_feed 26.0 42.0 {w 2 l 4.8 guard 0 bar 0}
place sg13_lv_nmos m_cs_replica 31.0 42.0 {w 4.8 l 0.13 nf 2 guard 0 topc 1 botc 0 conn_gates 1}
place rppd r_cs_headroom 34.5 42.0 {w 2 l 4.07 guard 0 bar 0}
place sg13_lv_pmos m_cs_bias_source 40.0 42.0 {w 4 l 0.5 nf 8 guard 0 topc 1 botc 0 conn_gates 1 viagate 0}

rect metal2 23.2 41.9 27.9 42.5
via {via2 via3} 23.5 42.2

# cs_bias: pmos drains, replica drains and gate, feed resistor top
rect metal3 29.6 43.0 47.8 43.8
rect metal3 29.6 43.0 30.2 47.6
rect metal2 26.0 47.25 32.4 47.65
via via2 29.9 47.45
foreach x {31.15 32.17} {
    via [list {via2 0.1}] $x 43.4
}
for {set i 0} {$i <= 8} {incr i 2} {
    via [list {via2 0.1}] [expr {43.98 + ($i - 4) * 0.88}] 43.4
}
pin cs_bias metal3 29.6 45.0 30.2 45.5 0

# replica source to the headroom resistor, its foot over to the switch
rect metal3 31.4 45.3 35.8 46.1
rect metal3 35.2 45.3 35.8 47.2
via [list {via2 0.1}] 31.66 45.7
via via2 35.5 46.74
via [list {via2 0.1}] 35.5 42.19
rect metal3 35.3 41.6 35.7 42.39
rect metal3 35.3 41.6 54.88 42.0

# replica switch, sources down to the tie row, gate on enable
place sg13_lv_nmos m_replica_switch 53.0 40.4 {w 5 l 0.13 nf 4 guard 0 topc 1 botc 0 conn_gates 1}
straps 53.0 4 39.3 40.8 41.8
via {via2 via3} 51.2 45.8
rect metal2 51.0 45.655 53.6 45.945

# pmos sources and well tap to vdd, gate out to the right edge
rect nwell 47.9 42.0 50.0 46.62
rect nsd 48.6 42.6 49.4 46.0
rect metal1 48.6 42.6 49.4 46.0
rect nsc 48.75 42.75 49.25 45.85
rect metal3 40.2 44.8 50.4 45.6
for {set i 1} {$i <= 7} {incr i 2} {
    via [list {via2 0.1}] [expr {43.98 + ($i - 4) * 0.88}] 45.2
}
rect metal1 48.6 44.9 50.1 45.5
via {via1 via2 via3} 49.9 45.2
rect metal4 49.4 32.2 50.4 53.0
via via3 49.9 32.7
rect metal1 40.46 46.45 47.5 46.95
via [list {via1 0.1}] 43.98 46.75
rect metal2 43.88 46.6 44.08 49.6
rect metal2 43.88 49.0 $right 49.6
pin vbp metal2 [expr {$right - 0.3}] 49.0 $right 49.6

# common source bypass, eight units joined into one plate pair
place cap_cmim c_cs_source -59.3 140.8 {w 28 l 28 nx 4 ny 2}
foreach x {-29.8 0 29.8} {
    rect metal5 [expr {$x - 0.5}] 143.8 [expr {$x + 0.5}] 196.8
    foreach y {155.7 185.5} {
        rect metal6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    }
}
foreach y {153.8 183.8} {
    rect metal5 $left [expr {$y - 1.0}] -59.0 [expr {$y + 1.0}]
    rect metal5 59.0 [expr {$y - 1.0}] $right [expr {$y + 1.0}]
    via $stack [expr {$left + 0.3}] $y
    via $stack [expr {$right - 0.3}] $y
}
foreach x {-44.7 -14.9 14.9 44.7} {
    rect metal5 [expr {$x - 1.0}] [expr {$top - 1.6}] [expr {$x + 1.0}] $top
    via $stack $x [expr {$top - 0.3}]
}

pin vss metal1 $left 0 $right 0.3

# enable along the foot of c_in, up the right side to the hold switch
rect metal2 $left 40.2 51.5 40.6
pin enable metal2 $left 40.2 [expr {$left + 0.3}] 40.6
via {via2 via3} 51.2 40.4
rect metal4 50.9 40.2 51.5 53.73

# cs_bias hold: input from the c_cs top plate, cs_bias from the feed
place sg13_lv_pmos m_cs_bias_hold 32.0 52.0 {w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 conn_gates 1}
rect metal6 28.0 54.6 31.82 56.24
via {via3 via4 via5} 31.0 55.42
rect metal3 30.8 52.6 31.2 55.62
rect metal3 30.8 52.6 32.56 53.0
via [list {via2 0.1}] 32.46 52.8
rect metal3 29.6 47.0 30.2 51.8
rect metal3 29.6 51.4 33.17 51.8
rect metal2 32.87 51.4 33.07 52.5
via [list {via2 0.1}] 32.97 51.6
rect metal2 32.46 53.385 51.4 53.675
via {via2 via3} 51.2 53.53
rect nwell 32.0 52.0 35.4 53.62
rect nsd 34.2 52.3 35.0 53.3
rect nsc 34.35 52.45 34.85 53.15
rect metal1 34.2 52.3 35.0 53.3
rect metal1 34.2 52.6 50.1 53.0
via {via1 via2 via3} 49.9 52.8

# foot of the divider over to the pin clamp group, vbn up from its bar
rect metal4 -0.2 40.8 5.7 41.2
rect metal4 5.3 40.8 5.7 85.9
via via3 5.5 85.7
rect metal3 5.3 85.5 6.6 85.9
via via3 37.3 38.3
rect metal4 37.1 38.1 37.5 85.9
via via3 37.3 85.7
rect metal3 14.4 85.5 37.5 85.9

# tie row under the pin clamp group
tie 4.5 74.4 [expr {$right - 0.6}] 75.0

# pin clamp: drains on the inner strips, up to lo on TopMetal1
set pin_fingers 12
place sg13_lv_nmos m_pin_clamp 6.0 76.0 [list w 5 l 0.13 nf $pin_fingers guard 0 topc 1 botc 0 conn_gates 1]
straps 6.0 $pin_fingers 74.7 76.3 78.5
rect metal3 6.46 78.2 11.96 78.8
rect metal2 6.15 81.255 12.27 81.545
via {via3 via4 via5} 6.66 78.5
rect metal6 2.0 77.68 7.48 79.32

# clamp gate held at vss by vbn while running
place sg13_lv_nmos m_clamp_off 13.5 76.0 {w 4 l 0.13 nf 1 guard 0 topc 1 botc 0 conn_gates 1}
rect metal1 13.52 74.7 13.78 76.3
via [list {via2 0.1}] 14.16 77.0
rect metal3 13.96 76.8 14.36 81.6
rect metal3 11.87 81.2 14.36 81.6
via [list {via2 0.1}] 12.07 81.4
rect metal2 13.65 80.255 14.7 80.545
rect metal2 14.5 80.255 14.7 85.9
via via2 14.6 85.7

# clamp gate taken to the input node by the divider foot in power-down
place sg13_lv_nmos m_clamp_on 6.0 83.0 {w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 conn_gates 1}
rect metal2 6.56 81.3 6.76 83.4
rect metal5 3.0 83.3 5.2 84.3
via {via3 via4} 4.8 83.8
rect metal3 4.6 83.6 6.35 84.0
via [list {via2 0.1}] 6.15 83.7
rect metal2 6.3 84.3 6.5 85.9
via via2 6.4 85.7

select top cell
writeall force
gds write lo_balun.gds

# extension blocking over every poly resistor, nSD as well over rhigh
set marks {}
foreach {kind x y width length} [list \
        rppd -6.5 5.0 1 6.9  rppd 5.5 5.0 1 6.9 \
        rhigh -2.0 5.0 4 5.98  rhigh -2.0 13.0 4 2 \
        rppd -32.0 $load_y 4 $r_cg_length  rppd 28.0 $load_y 4 $r_cs_length \
        rppd 26.0 42.0 2 4.8  rppd 34.5 42.0 2 4.07] {
    set box [list [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + $width + 0.18}] [expr {$y + $length + 0.86 + 0.18}]]
    lappend marks [list 111 0 {*}$box]
    if {$kind eq "rhigh"} {
        lappend marks [list 7 0 {*}$box]
    }
}
gds_add_boxes lo_balun.gds lo_balun $marks
quit -noprompt
