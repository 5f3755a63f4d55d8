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

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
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

# follower row: dummy, A B B A B A A B five times, dummy, two fingers per unit
# The order maps onto itself when turned half a turn about the row's centre with p
# and n swapped. A units take their gate from above and drop their strips below, B
# units the reverse, so the p and n paths are the same wiring turned the same way.
# A unit's diffusion sits 0.095 um off its cell centre, away from the gate contact.
set pitch 1.6
set first 3.0
set follower {w 2 l 0.13 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0}
set order [concat dummy_b [lrepeat 5 a b b a b a a b] dummy_a]
for {set index 0} {$index < [llength $order]} {incr index} {
    set kind [lindex $order $index]
    set x [expr {$first + $index * $pitch}]
    switch $kind {
        a {
            device m_folp$index sg13_lv_nmos [dict merge $follower {topc 1 botc 0}] $x [expr {$axis + 0.095}]
            riser $x [expr {$axis + 1.3}] $gate_p
            leg [expr {$x - 0.51}] [expr {$axis - 0.7}] $source_p
            leg $x [expr {$axis - 0.7}] $vdd_p
            leg [expr {$x + 0.51}] [expr {$axis - 0.7}] $source_p
        }
        b {
            device m_foln$index sg13_lv_nmos [dict merge $follower {topc 0 botc 1}] $x [expr {$axis - 0.095}]
            riser $x [expr {$axis - 1.3}] $gate_n
            leg [expr {$x - 0.51}] [expr {$axis + 0.7}] $source_n
            leg $x [expr {$axis + 0.7}] $vdd_n
            leg [expr {$x + 0.51}] [expr {$axis + 0.7}] $source_n
        }
        dummy_b {
            device m_dummy$index sg13_lv_nmos [dict merge $follower {topc 0 botc 1 viagate 0}] $x [expr {$axis - 0.095}]
            paint_box m1 [expr {$x - 0.13}] [expr {$axis - 1.2}] [expr {$x + 0.13}] [expr {$axis - 0.9}]
            foreach strip {-0.51 0 0.51} {
                paint_box m1 [expr {$x + $strip - 0.13}] [expr {$axis + 0.9}] [expr {$x + $strip + 0.13}] [expr {$axis + 1.44}]
            }
            paint_box m1 0.5 [expr {$axis + 1.14}] [expr {$x + 0.64}] [expr {$axis + 1.44}]
        }
        dummy_a {
            device m_dummy$index sg13_lv_nmos [dict merge $follower {topc 1 botc 0 viagate 0}] $x [expr {$axis + 0.095}]
            paint_box m1 [expr {$x - 0.13}] [expr {$axis + 0.9}] [expr {$x + 0.13}] [expr {$axis + 1.2}]
            foreach strip {-0.51 0 0.51} {
                paint_box m1 [expr {$x + $strip - 0.13}] [expr {$axis - 1.44}] [expr {$x + $strip + 0.13}] [expr {$axis - 0.9}]
            }
        }
    }
}
set last [expr {$first + ([llength $order] - 1) * $pitch}]

# row tracks: gates from the left edge, supply joined at the left end
set row_end [expr {$last - $pitch + 0.7}]
foreach track [list $gate_p $gate_n $vdd_p $vdd_n] {
    paint_box m3 0 [lindex $track 0] $row_end [lindex $track 1]
}
via 3 1.35 [expr {[lindex $vdd_n 0] + 0.15}] 1.85 [expr {[lindex $vdd_n 1] - 0.15}]
via 3 1.35 [expr {[lindex $vdd_p 0] + 0.15}] 1.85 [expr {[lindex $vdd_p 1] - 0.15}]
paint_box m4 1.2 [lindex $vdd_p 0] 2.0 [lindex $vdd_n 1]

# output region: the sinks on the axis between the two output switches
set centre 81.0
set plate_left [expr {$centre - 8.6}]
set plate_right [expr {$centre + 8.5}]
set source_n_plate [above 1.6 4.9]
set source_p_plate [below 1.6 4.9]
set ifn_track [above 5.3 7.4]
set ifp_track [below 5.3 7.4]
foreach {track plate} [list $source_n $source_n_plate $source_p $source_p_plate] {
    paint_box m3 [expr {$first + $pitch - 0.7}] [lindex $track 0] $plate_left [lindex $track 1]
    paint_box m3 $plate_left [lindex $plate 0] $plate_right [lindex $plate 1]
}

# sinks: dummy, A B B A, dummy, two fingers per unit, gates on one vbn bar above
set sink {w 2 l 0.5 nf 2 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set sink_pitch 2.5
set sink_order {dummy a b b a dummy}
for {set index 0} {$index < 6} {incr index} {
    set kind [lindex $sink_order $index]
    set x [expr {$centre + ($index - 2.5) * $sink_pitch}]
    if {$kind eq "dummy"} {
        device m_sink_dummy$index sg13_lv_nmos [dict merge $sink {topc 0 botc 1}] $x [expr {$axis - 0.095}]
        foreach strip {-0.88 0 0.88} {
            paint_box m1 [expr {$x + $strip - 0.13}] [expr {$axis - 1.2}] [expr {$x + $strip + 0.13}] [expr {$axis - 0.9}]
        }
        continue
    }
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

# vss bar under the sinks and the last dummy, down to the ring
set sink_end [expr {$centre + 2.5 * $sink_pitch + 1.03}]
paint_box m1 [expr {$last - 0.64}] [expr {$axis - 1.5}] $sink_end [expr {$axis - 1.2}]
paint_box m1 70.0 0.5 70.6 [expr {$axis - 1.2}]

# vbn bar over the sinks, down to the bottom edge on metal2
paint_box m1 71.2 [expr {$axis + 1.14}] [expr {$centre + 1.5 * $sink_pitch + 0.88}] [expr {$axis + 1.44}]
via 1 71.4 [expr {$axis + 1.19}] 71.6 [expr {$axis + 1.39}]
paint_box m2 71.3 0 71.7 [expr {$axis + 1.45}]
pin vbn m2 71.3 0 71.7 0.4

# output switches, mirror images about the axis: odd strips on the source
# plate, even strips on the output track
set output_switch {w 5 l 0.13 nf 32 guard 0 conn_gates 1 viagate 0}
device m_outn sg13_lv_nmos [dict merge $output_switch {topc 1 botc 0}] $centre [expr {$axis + 5.195}]
device m_outp sg13_lv_nmos [dict merge $output_switch {topc 0 botc 1}] $centre [expr {$axis - 5.195}]
for {set index -16} {$index <= 16} {incr index} {
    set x [expr {$centre + 0.51 * $index}]
    if {$index % 2} {
        paint_box v2 [expr {$x - 0.1}] [expr {$axis + 2.8}] [expr {$x + 0.1}] [expr {$axis + 4.7}]
        paint_box v2 [expr {$x - 0.1}] [expr {$axis - 4.7}] [expr {$x + 0.1}] [expr {$axis - 2.8}]
    } else {
        paint_box v2 [expr {$x - 0.1}] [expr {$axis + 5.4}] [expr {$x + 0.1}] [expr {$axis + 7.3}]
        paint_box v2 [expr {$x - 0.1}] [expr {$axis - 7.3}] [expr {$x + 0.1}] [expr {$axis - 5.4}]
    }
}
paint_box m3 $plate_left [lindex $ifn_track 0] $width [lindex $ifn_track 1]
paint_box m3 $plate_left [lindex $ifp_track 0] $width [lindex $ifp_track 1]

# enable: both gate bars out to a metal2 column at the right
set column 90.2
foreach side {1 -1} {
    set inner [expr {$axis + $side * 7.74}]
    set outer [expr {$axis + $side * 8.04}]
    paint_box m1 [expr {$centre - 8.16}] [expr {min($inner, $outer)}] [expr {$column + 0.2}] [expr {max($inner, $outer)}]
    via 1 [expr {$column - 0.1}] [expr {min($inner, $outer) + 0.05}] [expr {$column + 0.1}] [expr {max($inner, $outer) - 0.05}]
}
paint_box m2 [expr {$column - 0.2}] 0 [expr {$column + 0.2}] [expr {$axis + 8.04}]
pin enable m2 [expr {$column - 0.2}] 0 [expr {$column + 0.2}] 0.4

# ports
pin ifxp m3 0 [lindex $gate_p 0] 0.5 [lindex $gate_p 1]
pin ifxn m3 0 [lindex $gate_n 0] 0.5 [lindex $gate_n 1]
pin vdd m3 0 [lindex $vdd_n 0] 0.5 [lindex $vdd_n 1]
pin ifp m3 [expr {$width - 0.5}] [lindex $ifp_track 0] $width [lindex $ifp_track 1]
pin ifn m3 [expr {$width - 0.5}] [lindex $ifn_track 0] $width [lindex $ifn_track 1]
pin vss m1 0.12 0.12 [expr {$width - 0.12}] 0.52

# inner nets for probes
mark source_p m3 [expr {$centre - 6.0}] [expr {$axis - 3.0}]
mark source_n m3 [expr {$centre - 6.0}] [expr {$axis + 3.0}]

select top cell
writeall force
gds write if_buffer
quit -noprompt
