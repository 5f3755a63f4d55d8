source [file join [file dirname [file normalize [info script]]] marks.tcl]

# start from an empty cell, never from the copy that the last run wrote
drc off
file delete -force rf_gm.mag
load rf_gm
box 0 0 0 0

# device centred at x y
proc device {name kind params x y} {
    set params [dict merge [sg13g2::${kind}_defaults] $params]
    if {[string match *mos $kind]} {
        dict set params viagate 0
    }
    set cell [magic::gencell_makecell sg13g2::$kind {*}$params]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metal below and above grow past the cut so every enclosure rule holds
proc via {level x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5 m6}
    set grow [expr {$level == 5 ? 0.35 : 0.06}]
    paint_box [lindex $metals [expr {$level - 1}]] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    paint_box [lindex $metals $level] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    paint_box v$level $x1 $y1 $x2 $y2
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

proc tap {type x1 y1 x2 y2} {
    set diffusion [dict get {p psd n nsd} $type]
    paint_box $diffusion $x1 $y1 $x2 $y2
    paint_box m1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    paint_box [dict get {p psc n nsc} $type] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set width 86.0
set height 86.0
set centre 43.0
set row 49.5
set bypass_y 40.0
set bleed_y 62.5

# substrate ring and tie row
tap p 0 0 $width 0.64
tap p 0 [expr {$height - 0.64}] $width $height
tap p 0 0 0.64 $height
tap p [expr {$width - 0.64}] 0 $width $height
tap p 0 35.8 $width 36.64
tap p 0 72.8 20.8 73.44

# coupling capacitors, gate_b group on the left
device c_couple_b cap_cmim {w 26 l 26} 16.6 21.1
device c_couple_a1 cap_cmim {w 22.6 l 22.6} 44.3 19.4
device c_couple_a2 cap_cmim {w 22.6 l 22.6} 70.3 19.4
paint_box m5 56.1 17.4 58.5 21.4

# termination and rf bus on top metal
device r_term rppd {w 10 l 1.65 bar 0 guard 0} 8.0 3.0
paint_box m1 3.1 0.3 12.9 2.1
paint_box m2 1.0 3.9 12.9 6.0
stack 2 6 4.4 4.2 11.6 5.6
paint_box m6 4.0 3.85 72.0 5.95
foreach x {16.6 44.3 70.3} {
    paint_box m6 [expr {$x - 1.5}] 3.85 [expr {$x + 1.5}] 16.0
}
pin rf m2 1.0 3.9 3.5 6.0

# transconductor row: dummy, A B A A B A B A, dummy, two fingers per unit
set order {dummy a b a a b a b a dummy}
set pitch 1.8
set units {}
for {set index 0} {$index < 10} {incr index} {
    set kind [lindex $order $index]
    set x [expr {$centre + ($index - 4.5) * $pitch}]
    lappend units [list $kind $x]
    switch $kind {
        a {device m_gm_a$index sg13_lv_nmos {w 10 l 0.13 nf 2 diffcov 75 guard 0 botc 0 viasrc 0 viadrn 0} $x $row}
        b {device m_gm_b$index sg13_lv_nmos {w 10 l 0.13 nf 2 diffcov 75 guard 0 topc 0 viasrc 0 viadrn 0} $x [expr {$row - 0.19}]}
        dummy {
            # left dummy contacts its gate on top, right one below, clear of the gate bars
            if {$index == 0} {
                device m_dummy$index sg13_lv_nmos {w 10 l 0.13 nf 1 guard 0 botc 0 viasrc 0 viadrn 0} $x $row
            } else {
                device m_dummy$index sg13_lv_nmos {w 10 l 0.13 nf 1 guard 0 topc 0 viasrc 0 viadrn 0} $x [expr {$row - 0.19}]
            }
        }
    }
}

# the strips carry metal1 only, with short metal2 pads at the buses, to keep the tail small
# row buses on metal3: tail on top, source_a in the middle, source_b below
# source_b runs on to the group b switch at the left edge, dummies ride on it
set source_b_bus [list [expr {$row - 4.4}] [expr {$row - 2.2}]]
set source_bus [list [expr {$row - 1.2}] [expr {$row + 1.6}]]
set tail_bus [list [expr {$row + 2.6}] [expr {$row + 3.8}]]
paint_box m3 3.1 [lindex $source_b_bus 0] 51.8 [lindex $source_b_bus 1]
paint_box m3 29.9 [lindex $source_bus 0] 56.1 [lindex $source_bus 1]
paint_box m3 36.5 [lindex $tail_bus 0] 49.5 [lindex $tail_bus 1]

proc strap {x bus} {
    lassign $bus bottom top
    paint_box v2 [expr {$x - 0.1}] [expr {$bottom + 0.1}] [expr {$x + 0.1}] [expr {$top - 0.1}]
}

proc pad {x bus} {
    lassign $bus bottom top
    paint_box m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    set middle [expr {($bottom + $top) / 2}]
    paint_box v1 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
    strap $x $bus
}

foreach unit $units {
    lassign $unit kind x
    switch $kind {
        a {
            pad [expr {$x - 0.51}] $source_bus
            pad [expr {$x + 0.51}] $source_bus
            pad $x $tail_bus
        }
        b {
            pad [expr {$x - 0.51}] $source_b_bus
            pad [expr {$x + 0.51}] $source_b_bus
            pad $x $tail_bus
        }
        dummy {
            pad [expr {$x - 0.255}] $source_b_bus
            pad [expr {$x + 0.255}] $source_b_bus
            if {$x < $centre} {
                paint_box m1 [expr {$x - 0.385}] [expr {$row + 4.6}] [expr {$x + 0.385}] [expr {$row + 5.3}]
            } else {
                paint_box m1 [expr {$x - 0.385}] [expr {$row - 5.42}] [expr {$x + 0.385}] [expr {$row - 4.6}]
            }
        }
    }
}

# gate bars: gate_a on top to the right, gate_b below to the left
paint_box m1 [expr {$centre - 6.3 - 0.47}] [expr {$row + 5.02}] 59.45 [expr {$row + 5.4}]
paint_box m1 12.0 [expr {$row - 5.6}] [expr {$centre + 4.5 + 0.47}] [expr {$row - 5.21}]

# degeneration: five segments each side, tops on source_a, bottoms on vss
foreach side {-1 1} {
    for {set index 0} {$index < 5} {incr index} {
        set x [expr {$centre + $side * (12.0 + 3.0 * $index)}]
        device r_degen[expr {$side < 0 ? "l" : "r"}]$index rppd {w 2 l 12.2 bar 0 guard 0} $x $row
    }
    set near [expr {$centre + $side * 12.0}]
    set far [expr {$centre + $side * 24.0}]
    paint_box m2 [expr {min($near, $far) - 0.93}] [expr {$row + 6.155}] [expr {max($near, $far) + 0.93}] [expr {$row + 6.525}]
    paint_box m2 [expr {min($near, $far) - 0.93}] [expr {$row - 6.525}] [expr {max($near, $far) + 0.93}] [expr {$row - 6.155}]

    # vss column down to the tie row, source_a column up to the segment tops
    set x1 [expr {$near - ($side < 0 ? 1.1 : 0.5)}]
    set x2 [expr {$near + ($side < 0 ? 0.5 : 1.1)}]
    paint_box m3 $x1 35.9 $x2 [expr {$row - 6.0}]
    paint_box m3 $x1 [lindex $source_bus 0] $x2 [expr {$row + 6.525}]
    paint_box v2 [expr {$near - 0.45}] [expr {$row - 6.44}] [expr {$near + 0.45}] [expr {$row - 6.24}]
    paint_box v2 [expr {$near - 0.45}] [expr {$row + 6.24}] [expr {$near + 0.45}] [expr {$row + 6.44}]
    stack 1 3 [expr {$near - 0.45}] 36.0 [expr {$near + 0.45}] 36.44
}

# bypass switch below the row, drains on source_a, sources on vss
device m_bypass sg13_lv_nmos {w 6 l 0.13 nf 40 guard 0 topc 0} $centre $bypass_y
set bypass_source [list [expr {$bypass_y + 0.4}] [expr {$bypass_y + 2.6}]]
set bypass_vss [list [expr {$bypass_y - 2.6}] [expr {$bypass_y - 0.4}]]
paint_box m3 32.55 [lindex $bypass_source 0] 53.45 [lindex $bypass_source 1]
paint_box m3 29.9 [lindex $bypass_vss 0] 56.1 [lindex $bypass_vss 1]
for {set index 0} {$index <= 40} {incr index} {
    set x [expr {$centre - 10.2 + 0.51 * $index}]
    strap $x [expr {$index % 2 == 0 ? $bypass_source : $bypass_vss}]
}
foreach x {34.5 38.0 41.5 45.0 48.5 52.0} {
    paint_box m4 [expr {$x - 0.5}] [lindex $bypass_source 0] [expr {$x + 0.5}] [lindex $source_bus 1]
    paint_box v3 [expr {$x - 0.3}] [expr {[lindex $bypass_source 0] + 0.3}] [expr {$x + 0.3}] [expr {[lindex $bypass_source 1] - 0.3}]
    paint_box v3 [expr {$x - 0.3}] [expr {[lindex $source_bus 0] + 0.3}] [expr {$x + 0.3}] [expr {[lindex $source_bus 1] - 0.3}]
}

# gate stacks: gate_a to the right onto c_couple_a2, gate_b to the left onto c_couple_b
stack 1 5 59.2 54.45 59.8 54.95
paint_box m5 59.14 30.0 59.86 55.01
stack 1 5 12.3 43.95 13.7 44.25
paint_box m5 12.24 34.0 13.76 44.31

# bias resistors beside their gate stacks, vg_a arrives on metal4 and vg_b on metal2
device r_bias_a rppd {w 1 l 3 bar 0 guard 0} 72.0 52.5
paint_box m2 59.14 54.06 72.43 54.5
stack 2 4 71.6 50.62 72.4 50.9
paint_box m4 71.6 50.56 72.4 76.4
device r_bias_b rppd {w 1 l 3 bar 0 guard 0} 9.0 45.5
paint_box m2 8.57 43.6 12.4 44.31
paint_box m2 8.6 47.06 9.4 68.15
paint_box v2 8.8 67.9 9.2 68.1

# group b source switch at the left edge: drains on source_b, sources to the ring
set switch_x 5.0
set switch_y 48.2
set switch_vss [list 48.6 50.8]
device m_source_b sg13_lv_nmos {w 6 l 0.13 nf 8 guard 0 botc 0} $switch_x $switch_y
paint_box m3 0.17 [lindex $switch_vss 0] 7.35 [lindex $switch_vss 1]
stack 1 3 0.2 49.5 0.45 49.9
for {set index 0} {$index <= 8} {incr index} {
    set x [expr {$switch_x - 2.04 + 0.51 * $index}]
    strap $x [expr {$index % 2 == 0 ? $switch_vss : $source_b_bus}]
}
paint_box m1 1.39 [expr {$switch_y + 3.02}] 7.3 [expr {$switch_y + 3.23}]
via 1 1.45 [expr {$switch_y + 3.1}] 1.85 [expr {$switch_y + 3.4}]
paint_box m2 1.39 [expr {$switch_y + 3.04}] 1.91 60.95
paint_box v2 1.55 60.7 1.75 60.9

# bypass gate bar and higain riser
paint_box m1 16.9 [expr {$bypass_y - 3.23}] 53.25 [expr {$bypass_y - 3.02}]
paint_box m1 16.9 36.72 17.7 37.3
stack 1 4 17.0 36.8 17.6 37.2
paint_box m4 16.94 36.74 17.66 60.95

# bleed: one nwell with an ntap ring, shared with the small pmos
paint_box nwell 21.6 57.6 51.0 72.4
tap n 22.0 58.0 50.6 58.64
tap n 22.0 71.36 50.6 72.0
tap n 22.0 58.0 22.64 72.0
tap n 49.96 58.0 50.6 72.0
device m_bleed sg13_lv_pmos {w 4 l 0.5 nf 9 diffcov 75 guard 0 topc 0 viasrc 0 viadrn 0} 37.4 $bleed_y
device m_bleed_fixed sg13_lv_pmos {w 4 l 0.5 nf 4 diffcov 75 guard 0 topc 0 viasrc 0 viadrn 0} 46.6 $bleed_y
set bleed_tail [list [expr {$bleed_y - 0.6}] [expr {$bleed_y + 0.8}]]
paint_box m3 33.3 [lindex $bleed_tail 0] 48.5 [lindex $bleed_tail 1]
foreach {first count} {33.44 10 44.84 5} {
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$first + 0.88 * $index}]
        if {$index % 2 == 0} {
            pad $x $bleed_tail
        } else {
            paint_box m1 [expr {$x - 0.13}] [expr {$bleed_y + 1.3}] [expr {$x + 0.13}] 71.7
        }
    }
}

# bleed gates: gate_bleed leaves left, vbp leaves right
set bar [list [expr {$bleed_y - 2.3}] [expr {$bleed_y - 2.02}]]
set cut [list [expr {$bleed_y - 2.25}] [expr {$bleed_y - 2.05}]]
paint_box m1 31.8 [lindex $bar 0] 41.8 [lindex $bar 1]
stack 1 4 31.9 [lindex $cut 0] 32.3 [lindex $cut 1]
paint_box m1 44.5 [lindex $bar 0] 49.4 [lindex $bar 1]
via 1 49.0 [lindex $cut 0] 49.3 [lindex $cut 1]
paint_box m2 48.94 [expr {$bleed_y - 2.31}] 51.46 [expr {$bleed_y - 1.99}]
via 2 51.1 [lindex $cut 0] 51.4 [lindex $cut 1]
paint_box m3 51.04 [expr {$bleed_y - 2.31}] 51.46 74.4
via 3 51.1 74.05 51.4 74.35
paint_box m4 28.5 74.0 51.46 74.4

# tail spine to the top edge
paint_box m3 42.4 [lindex $tail_bus 0] 43.6 $height
pin tail m3 42.4 [expr {$height - 1.0}] 43.6 $height

# gate_bleed on metal4 to the hold capacitor
paint_box m4 31.84 [expr {$bleed_y - 2.31}] 53.46 [expr {$bleed_y - 1.99}]
device c_bleed cap_cmim {w 15 l 15} 64.0 67.5
stack 4 6 52.0 59.6 53.4 61.0
paint_box m6 51.65 59.25 58.2 62.0

# vdd riser and track, hold capacitor bottom plate
via 1 36.2 71.5 37.8 71.85
paint_box m2 36.14 71.44 37.86 84.0
stack 2 4 36.2 82.2 37.8 83.8
paint_box m4 35.5 82.0 68.0 84.0
paint_box m5 60.0 75.0 68.0 84.0
via 4 60.5 82.3 67.5 83.7
pin vdd m4 35.5 82.0 40.0 84.0

# control row: switches, range inverter and bleed gate switches
# lower tracks on metal3, gate and drain legs drop to them, source legs rise
set control_y 66.0
set lower {gate_bleed 60.0 higain 60.8 hilin 61.6 vg_a 62.4}
set upper {vg_b 68.0 vbp 69.6 vss 70.4}
set tracks [dict merge $lower $upper]

# leg offsets: drain x, source x, gate via box, gate pad extension, drain and source y
set shapes {
    short {-0.255 0.255 {0.7 -0.8 0.9 -0.6} {0.0 -0.85 1.0 -0.545}}
    wide {-0.255 0.255 {0.7 -1.3 0.9 -1.1} {0.0 -1.35 1.0 -1.045}}
    long {-1.19 1.19 {-0.1 -0.75 0.1 -0.55} {-0.5 -0.8 0.5 -0.295}}
}

proc leg {x from net} {
    global tracks
    set y [dict get $tracks $net]
    paint_box m2 [expr {$x - 0.1}] [expr {min($from, $y - 0.15)}] [expr {$x + 0.1}] [expr {max($from, $y + 0.15)}]
    paint_box v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc switch_device {name kind params shape x drain gate source} {
    global control_y shapes
    device $name $kind $params $x $control_y
    lassign [dict get $shapes $shape] drain_x source_x cut pad
    lassign $cut cx1 cy1 cx2 cy2
    lassign $pad px1 py1 px2 py2
    set y $control_y
    paint_box m1 [expr {$x + $px1}] [expr {$y + $py1}] [expr {$x + $px2}] [expr {$y + $py2}]
    via 1 [expr {$x + $cx1}] [expr {$y + $cy1}] [expr {$x + $cx2}] [expr {$y + $cy2}]
    leg [expr {$x + ($cx1 + $cx2) / 2}] [expr {$y + $cy1}] $gate
    leg [expr {$x + $drain_x}] [expr {$y + 0.1}] $drain
    if {$source eq "vdd"} {
        set sx [expr {$x + $source_x}]
        paint_box m2 [expr {$sx - 0.1}] [expr {$y + 0.1}] [expr {$sx + 0.1}] 71.85
        paint_box v1 [expr {$sx - 0.1}] 71.5 [expr {$sx + 0.1}] 71.7
    } else {
        leg [expr {$x + $source_x}] [expr {$y + 0.1}] $source
    }
}

switch_device m_bleed_on_n sg13_lv_nmos {w 1 l 0.13 nf 1 guard 0 topc 0} short 17.0 gate_bleed higain vbp
switch_device m_invert_n sg13_lv_nmos {w 1 l 0.13 nf 1 guard 0 topc 0} short 19.8 higain hilin vss
switch_device m_bleed_off sg13_lv_pmos {w 1 l 0.13 nf 1 guard 0 topc 0} short 24.5 gate_bleed higain vdd
switch_device m_bleed_on_p sg13_lv_pmos {w 1 l 0.13 nf 1 guard 0 topc 0} short 27.5 gate_bleed hilin vbp
switch_device m_invert_p sg13_lv_pmos {w 2 l 0.13 nf 1 guard 0 topc 0} wide 30.5 higain hilin vdd

# tracks, with their ends at the left edge for the pins
paint_box m3 16.5 59.85 32.36 60.15
paint_box m3 31.84 59.85 32.36 [expr {$bleed_y - 1.99}]
paint_box m3 1.4 60.65 31.6 60.95
paint_box m3 1.0 61.45 31.6 61.75
paint_box m3 1.0 62.25 27.6 62.55
paint_box m3 1.0 67.85 10.0 68.15
paint_box m3 1.0 69.45 29.2 69.75
paint_box m3 0.17 70.25 20.3 70.55
stack 1 3 0.2 70.2 0.45 70.6

# track ends: higain riser, vg_a over the bleed, vbp up
via 3 17.0 60.7 17.6 60.9
via 3 26.8 62.3 27.2 62.5
paint_box m4 26.6 62.2 27.4 76.4
paint_box m4 26.6 76.0 72.4 76.4
via 3 28.6 69.5 29.0 69.7
paint_box m4 28.5 69.44 29.1 74.4

pin hilin m3 1.0 61.45 2.4 61.75
pin vg_a m3 1.0 62.25 2.4 62.55
pin vg_b m3 1.0 67.85 2.4 68.15
pin vbp m3 1.0 69.45 2.4 69.75
pin vss m1 0.12 0.12 0.52 30.0

# inner nets for probes
proc mark {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
mark gate_a m1 52.0 [expr {$row + 5.2}]
mark gate_b m1 25.0 [expr {$row - 5.4}]
mark source_a m3 33.0 $row
mark source_b m3 20.0 [expr {$row - 3.3}]
mark higain m3 15.0 60.8

select top cell
writeall force
gds write rf_gm

# extraction blocks that magic leaves out of the gds, over every poly resistor
set blocks {}
proc block {x y half_width half_length {nsd 0}} {
    global blocks
    set box [list [expr {$x - $half_width - 0.18}] [expr {$y - $half_length - 0.18}] \
        [expr {$x + $half_width + 0.18}] [expr {$y + $half_length + 0.18}]]
    lappend blocks [list 111 0 {*}$box]
    if {$nsd} {
        lappend blocks [list 7 0 {*}$box]
    }
}
block 8.0 3.0 5.0 1.255
foreach side {-1 1} {
    for {set index 0} {$index < 5} {incr index} {
        block [expr {$centre + $side * (12.0 + 3.0 * $index)}] $row 1.0 6.53
    }
}
block 72.0 52.5 0.5 1.93
block 9.0 45.5 0.5 1.93
gds_add_boxes rf_gm.gds rf_gm $blocks

quit -noprompt
