drc off
file delete -force if_buffer.mag
load if_buffer
box 0 0 0 0

# device centred at x y
proc device {name kind params x y} {
    set params [dict merge [sg13g2::${kind}_defaults] $params]
    set cell [magic::gencell_makecell sg13g2::$kind {*}$params]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# corners in either order, snapped to the 5 nm grid
proc paint_box {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend corners [format %.3fum [expr {round($value * 200) / 200.0}]]
    }
    box values {*}$corners
    paint $layer
}

# metal below and above grow past the cut so every enclosure rule holds
proc via {level x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4}
    paint_box [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    paint_box [lindex $metals $level] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    paint_box v$level $x1 $y1 $x2 $y2
}

proc tap {x1 y1 x2 y2} {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box m1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    paint_box psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc mark {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# a strip's via1 and its metal2 leg to a metal3 track, the leg
# starting at y and the track given as {bottom top}
proc leg {x y track} {
    lassign $track bottom top
    set middle [expr {($bottom + $top) / 2}]
    paint_box m2 [expr {$x - 0.1}] [expr {min($y, $middle) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $middle) + 0.15}]
    paint_box v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint_box v2 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
}

# a strip joined to the track over it, the via1 set 0.45 um toward the axis
# because Magic cannot hold via1 and via2 on one spot of a cell, and the
# leg's metal2 then meets the minimum area
proc tie {x track} {
    global axis
    lassign $track bottom top
    set middle [expr {($bottom + $top) / 2}]
    leg $x [expr {$middle > $axis ? $middle - 0.45 : $middle + 0.45}] $track
}

# a unit's gate vias, covered whole on metal2 to leave no notch, up or down to a metal3 track
proc riser {x y track} {
    lassign $track bottom top
    set middle [expr {($bottom + $top) / 2}]
    paint_box m2 [expr {$x - 0.51}] [expr {$y - 0.225}] [expr {$x + 0.51}] [expr {$y + 0.225}]
    paint_box m2 [expr {$x - 0.1}] [expr {min($y, $middle) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $middle) + 0.15}]
    paint_box v2 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
}

set width 91.6
set height 18.5
set axis 9.25

# substrate ring
tap 0 0 $width 0.64
tap 0 [expr {$height - 0.64}] $width $height
tap 0 0 0.64 $height
tap [expr {$width - 0.64}] 0 $width $height

# tracks either side of the axis, the n side above and the p side below
proc above {near far} {
    global axis
    return [list [expr {$axis + $near}] [expr {$axis + $far}]]
}
proc below {near far} {
    global axis
    return [list [expr {$axis - $far}] [expr {$axis - $near}]]
}
set gate_p [above 1.7 2.1]
set gate_n [below 1.7 2.1]
set source_n [above 2.7 3.5]
set source_p [below 2.7 3.5]
set vdd_n [above 4.1 4.9]
set vdd_p [below 4.1 4.9]

# follower row: dummy, A B B A B A A B, dummy, two 10 um fingers per unit
# The order maps onto itself when turned half a turn about the row's centre with p
# and n swapped. A units take their gate from above and their strips below, B units
# the reverse, so the p and n paths are the same wiring turned the same way.
# A unit's diffusion sits 0.095 um off its cell centre, away from the gate contact.
set pitch 1.6
set first 4.0
set follower {w 10 l 0.13 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0}
set order {a b b a b a a b}
for {set index 0} {$index < [llength $order]} {incr index} {
    set x [expr {$first + $index * $pitch}]
    if {[lindex $order $index] eq "a"} {
        device m_folp$index sg13_lv_nmos [dict merge $follower {topc 1 botc 0}] $x [expr {$axis + 0.095}]
        riser $x [expr {$axis + 5.3}] $gate_p
        tie [expr {$x - 0.51}] $source_p
        tie $x $vdd_p
        tie [expr {$x + 0.51}] $source_p
    } else {
        device m_foln$index sg13_lv_nmos [dict merge $follower {topc 0 botc 1}] $x [expr {$axis - 0.095}]
        riser $x [expr {$axis - 5.3}] $gate_n
        tie [expr {$x - 0.51}] $source_n
        tie $x $vdd_n
        tie [expr {$x + 0.51}] $source_n
    }
}
set last [expr {$first + ([llength $order] - 1) * $pitch}]

# one-finger dummies, their diffusion as far from the row as the units are
# apart, each with its gate and strips in one metal1 block down or up to the ring
set dummy {w 10 l 0.13 nf 1 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set offset 1.345
set x [expr {$first - $offset}]
device m_dummy0 sg13_lv_nmos [dict merge $dummy {topc 0 botc 1}] $x [expr {$axis - 0.095}]
paint_box m1 [expr {$x - 0.385}] 0.5 [expr {$x + 0.385}] [expr {$axis - 4.9}]
set x [expr {$last + $offset}]
device m_dummy1 sg13_lv_nmos [dict merge $dummy {topc 1 botc 0}] $x [expr {$axis + 0.095}]
paint_box m1 [expr {$x - 0.385}] [expr {$axis + 4.9}] [expr {$x + 0.385}] [expr {$height - 0.5}]

# row tracks: gates from the left edge, supply joined at the left end
set row_end [expr {$last + 0.7}]
foreach track [list $gate_p $gate_n $vdd_p $vdd_n] {
    paint_box m3 0 [lindex $track 0] $row_end [lindex $track 1]
}
via 3 1.35 [expr {[lindex $vdd_n 0] + 0.15}] 1.85 [expr {[lindex $vdd_n 1] - 0.15}]
via 3 1.35 [expr {[lindex $vdd_p 0] + 0.15}] 1.85 [expr {[lindex $vdd_p 1] - 0.15}]
paint_box m4 1.2 [lindex $vdd_p 0] 2.0 [lindex $vdd_n 1]

# output region: m_outp left, the sinks in the middle, m_outn right
# Two 10 um switches do not fit above and below the axis, so the region is
# drawn to map onto itself turned half a turn about its centre, p and n swapped.
set centre 74.0
set switch_offset 11.23
set plate_left [expr {$centre - 15.6}]
set plate_right [expr {$centre + 15.6}]
set band_left [expr {2 * $centre - $width}]
set source_n_plate [above 1.6 4.9]
set source_p_plate [below 1.6 4.9]
set ifn_track [above 5.3 7.4]
set ifp_track [below 5.3 7.4]
foreach {track plate} [list $source_n $source_n_plate $source_p $source_p_plate] {
    paint_box m3 [expr {$first - 0.7}] [lindex $track 0] $plate_left [lindex $track 1]
    paint_box m3 $plate_left [lindex $plate 0] $plate_right [lindex $plate 1]
}
paint_box m3 $band_left [lindex $ifn_track 0] $width [lindex $ifn_track 1]
paint_box m3 $band_left [lindex $ifp_track 0] $width [lindex $ifp_track 1]

# sinks: dummy, A B B A, dummy, gates on one vbn bar above
set sink {w 2 l 0.5 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set sink_pitch 2.5
set sink_order {a b b a}
for {set index 0} {$index < 4} {incr index} {
    set kind [lindex $sink_order $index]
    set x [expr {$centre + ($index - 1.5) * $sink_pitch}]
    device m_sink$kind$index sg13_lv_nmos [dict merge $sink {topc 1 botc 0}] $x [expr {$axis + 0.095}]
    foreach strip {-0.88 0.88} {
        paint_box m1 [expr {$x + $strip - 0.13}] [expr {$axis - 1.2}] [expr {$x + $strip + 0.13}] [expr {$axis - 0.9}]
    }
    if {$kind eq "a"} {
        leg $x [expr {$axis - 0.7}] [below 1.7 2.1]
    } else {
        leg $x [expr {$axis + 0.7}] [above 1.7 2.1]
    }
}
set sink_dummy {w 2 l 0.5 nf 1 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}
set sink_offset [expr {1.5 * $sink_pitch + 2.06}]
foreach side {-1 1} {
    set x [expr {$centre + $side * $sink_offset}]
    device m_sink_dummy[expr {$side > 0}] sg13_lv_nmos $sink_dummy $x [expr {$axis - 0.095}]
    foreach strip {-0.44 0.44} {
        paint_box m1 [expr {$x + $strip - 0.13}] [expr {$axis - 1.2}] [expr {$x + $strip + 0.13}] [expr {$axis - 0.9}]
    }
}

# vss bar under the sinks, on a metal2 column through the centre to both rings
# The vias sit on metal1 tabs off the ring, because a via1 inside the vss
# port shrinks its label to the ring's first sliver.
set sink_end [expr {$sink_offset + 0.57}]
paint_box m1 [expr {$centre - $sink_end}] [expr {$axis - 1.52}] [expr {$centre + $sink_end}] [expr {$axis - 1.2}]
via 1 [expr {$centre - 0.1}] [expr {$axis - 1.46}] [expr {$centre + 0.1}] [expr {$axis - 1.26}]
foreach y [list 0.72 [expr {$height - 0.72}]] {
    paint_box m1 [expr {$centre - 0.16}] [expr {$y - 0.3}] [expr {$centre + 0.16}] [expr {$y + 0.3}]
    via 1 [expr {$centre - 0.1}] [expr {$y - 0.1}] [expr {$centre + 0.1}] [expr {$y + 0.1}]
}
paint_box m2 [expr {$centre - 0.2}] 0.56 [expr {$centre + 0.2}] [expr {$height - 0.56}]

# vbn bar over the sinks, down to the bottom edge on metal2
set sink_reach [expr {1.5 * $sink_pitch + 0.88}]
paint_box m1 [expr {$centre - $sink_reach}] [expr {$axis + 1.14}] [expr {$centre + $sink_reach}] [expr {$axis + 1.44}]
via 1 71.4 [expr {$axis + 1.19}] 71.6 [expr {$axis + 1.39}]
paint_box m2 71.3 0 71.7 [expr {$axis + 1.45}]
pin vbn m2 71.3 0 71.7 0.4

# The vbn column passes under the p plate and the ifp band, so a stub of
# the same length, turned half a turn, goes up under the n side to match it.
set stub [expr {2 * $centre - 71.5}]
via 1 [expr {$stub - 0.1}] [expr {$axis + 1.19}] [expr {$stub + 0.1}] [expr {$axis + 1.39}]
paint_box m2 [expr {$stub - 0.2}] [expr {$axis - 1.45}] [expr {$stub + 0.2}] [expr {$height - 0.16}]

# output switches, 16 fingers of 10 um: odd strips on the source plate,
# even strips down or out to the output band
set output_switch {w 10 l 0.13 nf 16 guard 0 conn_gates 1 viagate 0}
set outp_x [expr {$centre - $switch_offset}]
set outn_x [expr {$centre + $switch_offset}]
device m_outp sg13_lv_nmos [dict merge $output_switch {topc 1 botc 0}] $outp_x [expr {$axis + 0.095}]
device m_outn sg13_lv_nmos [dict merge $output_switch {topc 0 botc 1}] $outn_x [expr {$axis - 0.095}]
foreach {side middle} [list 1 $outp_x -1 $outn_x] {
    for {set index -8} {$index <= 8} {incr index} {
        set x [expr {$middle + $side * 0.51 * $index}]
        if {$index % 2} {
            paint_box v2 [expr {$x - 0.1}] [expr {$axis - $side * 1.8}] [expr {$x + 0.1}] [expr {$axis - $side * 4.7}]
        } else {
            paint_box m2 [expr {$x - 0.1}] [expr {$axis - $side * 4.8}] [expr {$x + 0.1}] [expr {$axis - $side * 7.3}]
            paint_box v2 [expr {$x - 0.1}] [expr {$axis - $side * 5.4}] [expr {$x + 0.1}] [expr {$axis - $side * 7.2}]
        }
    }
}

# enable: a gate bar above and one below, across the whole region, to a
# metal2 column at each end, the left one beside m_outp as the right one
# is beside m_outn
set column 90.2
set left_column [expr {2 * $centre - $column}]
foreach side {1 -1} {
    set inner [expr {$axis + $side * 5.17}]
    set outer [expr {$axis + $side * 5.47}]
    paint_box m1 [expr {$left_column - 0.2}] $inner [expr {$column + 0.2}] $outer
    foreach x [list $left_column $column] {
        via 1 [expr {$x - 0.1}] [expr {min($inner, $outer) + 0.05}] [expr {$x + 0.1}] [expr {max($inner, $outer) - 0.05}]
    }
}
paint_box m2 [expr {$column - 0.2}] 0 [expr {$column + 0.2}] [expr {$axis + 5.47}]
paint_box m2 [expr {$left_column - 0.2}] [expr {$axis - 5.47}] [expr {$left_column + 0.2}] [expr {$height - 0.16}]
pin enable m2 [expr {$column - 0.2}] 0 [expr {$column + 0.2}] 0.4

# ports
pin ifxp m3 0 [lindex $gate_p 0] 0.5 [lindex $gate_p 1]
pin ifxn m3 0 [lindex $gate_n 0] 0.5 [lindex $gate_n 1]
pin vdd m3 0 [lindex $vdd_n 0] 0.5 [lindex $vdd_n 1]
pin ifp m3 [expr {$width - 0.5}] [lindex $ifp_track 0] $width [lindex $ifp_track 1]
pin ifn m3 [expr {$width - 0.5}] [lindex $ifn_track 0] $width [lindex $ifn_track 1]
pin vss m1 0.12 0.12 [expr {$width - 0.12}] 0.52

# inner nets for probes
mark source_p m3 40.0 [expr {$axis - 3.1}]
mark source_n m3 40.0 [expr {$axis + 3.1}]

select top cell
writeall force
gds write if_buffer
quit -noprompt
