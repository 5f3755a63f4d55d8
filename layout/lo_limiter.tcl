set here [file dirname [file normalize [info script]]]
source $here/marks.tcl
source $here/draw.tcl

# load segment lengths, r_load_p trimmed against r_load_n to centre the offset
set load_n_length 3.6
set load_p_length 3.50

foreach stale [glob -nocomplain lo_limiter.mag lo_limiter.gds] {
    file delete $stale
}
drc off
load lo_limiter
box 0 0 0 0

# metal2 stub end on a metal3 track, long enough in y for the via2 endcap
proc land {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    via via2 $x $y 0.1
}

# generated device with its own origin at x y
proc device {name kind params x y} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}[dict merge [sg13g2::${kind}_defaults] $params]]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

set left -16.9
set right 16.9
set top 32.5

# substrate ring
foreach {x1 y1 x2 y2} [list $left 0 $right 0.6  $left [expr {$top - 0.6}] $right $top \
                           $left 0 [expr {$left + 0.6}] $top  [expr {$right - 0.6}] 0 $right $top] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# input pair: one row of sixteen 5 um fingers in eight two-finger units, each
# unit's drain on its middle strip and its sources shared with its neighbours
# The order A B B A B A A B is common centroid and also maps onto itself under
# the mirror with A and B swapped, so each half sees the other's surroundings.
set row 25.0
set pitch 1.02
set order {a b b a b a a b}
set finger {w 5 l 0.13 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
device m_pair sg13_lv_nmos [dict merge $finger {nf 16}] 0 $row
set gate_y [expr {$row + 2.545}]
set units {}
for {set k 0} {$k < 8} {incr k} {
    lappend units [lindex $order $k] [expr {($k - 3.5) * $pitch}]
}

# each end: a dummy finger and half the sink in one diffusion, 0.3 um from the row
# The dummy sits between two vss strips, so it is wholly on vss and drops out of LVS.
# A dummy that shared the row's end strip would sit on the tail, and Magic would
# then give it the whole tail's junction area a second time.
foreach side {-1 1} {
    device m_sink[expr {$side > 0}] sg13_lv_nmos [dict merge $finger {nf 3}] [expr {$side * 5.45}] $row
}

# tail bus under the row, from every source strip and both sinks' middle strips
set tail_bus [expr {$row - 3.2}]
rect metal1 -5.835 $tail_bus 5.835 [expr {$tail_bus + 0.3}]
foreach x [list -5.705 5.705 {*}[lmap j {0 2 4 6 8 10 12 14 16} {expr {($j - 8) * 0.51}}]] {
    rect metal1 [expr {$x - 0.13}] $tail_bus [expr {$x + 0.13}] [expr {$row - 2.4}]
}
mark tail metal1 0 [expr {$tail_bus + 0.15}]

# unit gates joined in pairs on metal1, each unit up on its own metal2 stub
foreach {kind x} $units {
    rect metal1 [expr {$x - 0.385}] $gate_y [expr {$x + 0.385}] [expr {$gate_y + 0.16}]
    via via1 $x [expr {$gate_y + 0.175}]
}

set bias_line 30.6
foreach side {-1 1} {
    # sink gates up to the bias line
    set sink [expr {$side * 5.705}]
    rect metal1 [expr {$sink - 0.385}] $gate_y [expr {$sink + 0.385}] [expr {$gate_y + 0.16}]
    via via1 $sink [expr {$gate_y + 0.175}]
    rect metal2 [expr {$sink - 0.1}] [expr {$gate_y + 0.1}] [expr {$sink + 0.1}] $bias_line
    land $sink $bias_line

    # vss strips on a metal2 bar over the tail strip, dummy gate down to it,
    # then a metal1 riser to the ring
    set riser [expr {$side * 7.5}]
    foreach strip {-1.02 -0.51 0.51} {
        via via1 [expr {$sink + $side * $strip}] [expr {$row - 2.0}]
    }
    set inner [expr {$sink - $side * 1.02}]
    rect metal2 [expr {min($inner, $riser) - 0.15}] [expr {$row - 2.15}] [expr {max($inner, $riser) + 0.15}] [expr {$row - 1.85}]
    via via1 $riser [expr {$row - 2.0}]
    rect metal1 [expr {$riser - 0.15}] [expr {$row - 2.15}] [expr {$riser + 0.15}] [expr {$top - 0.3}]
    set dummy [expr {$side * 4.94}]
    via via1 $dummy [expr {$gate_y + 0.175}]
    rect metal2 [expr {$dummy - 0.1}] [expr {$row - 1.85}] [expr {$dummy + 0.1}] [expr {$gate_y + 0.325}]
}

# gate tracks: lop far on the left and near on the right, lon the mirror image
set near 28.6
set middle 29.2
set far 29.8
proc track {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Each of the two crossovers below gives both nets about the same lengths of metal3 and
# metal4: one net jumps straight across on metal4 at the axis, the other steps through
# the middle track on two metal4 risers 0.9 um either side, clear of the stubs' vias.
proc crossover {upper lower} {
    global middle
    via via3 0 $upper
    via via3 0 $lower
    rect metal4 -0.15 [expr {$lower - 0.15}] 0.15 [expr {$upper + 0.15}]
    via via3 -0.9 $lower
    via via3 -0.9 $middle
    via via3 0.9 $middle
    via via3 0.9 $upper
    rect metal4 -1.05 [expr {$lower - 0.15}] -0.75 [expr {$middle + 0.15}]
    rect metal4 0.75 [expr {$middle - 0.15}] 1.05 [expr {$upper + 0.15}]
    track $middle -1.05 1.05
}

set span [expr {3.5 * $pitch + 0.15}]
track $far -$span 0.15
track $near -0.15 $span
track $near -$span -0.75
track $far 0.41 $span
crossover $far $near
foreach {kind x} $units {
    set y [expr {(($x < 0) == ($kind eq "a")) ? $far : $near}]
    rect metal2 [expr {$x - 0.1}] [expr {$gate_y + 0.1}] [expr {$x + 0.1}] $y
    land $x $y
}

# LO entries from the top edge onto the far tracks
foreach {name x} {lop -2.04 lon 2.04} {
    rect metal4 [expr {$x - 0.15}] [expr {$far - 0.15}] [expr {$x + 0.15}] $top
    via via3 $x $far
    pin $name metal4 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top
}

# drain tracks under the row: drain_n upper on the left and lower on the right,
# drain_p the mirror image, lower on the left and leaving to the left
set upper 21.3
set middle 20.7
set lower 20.1
set descent 6.4
set reach [expr {3.5 * 1.2 + 0.15}]
track $upper -$reach 0.15
track $lower -0.15 [expr {$descent + 0.15}]
track $lower [expr {-$descent - 0.15}] -0.75
track $upper 0.41 $reach
crossover $upper $lower
mark drain_p metal3 -5.0 $lower
mark drain_n metal3 5.0 $lower
proc drain_track {kind x} {
    global upper lower
    return [expr {(($x < 0) == ($kind eq "a")) ? $upper : $lower}]
}
foreach {kind x} $units {
    set y [drain_track $kind $x]
    via via1 $x [expr {$row - 2.0}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$row - 1.85}]
    land $x $y
}

# loads: each the schematic's 2 um width as four parallel 0.5 um segments, at a
# 1.2 um pitch in the pair's order, a dummy tied to vdd at each end, bottom heads
# on the vdd bar
set heads 14.8
set loads {}
for {set k -1} {$k <= 8} {incr k} {
    set x [expr {($k - 3.5) * 1.2}]
    if {$k < 0 || $k > 7} {
        set kind dummy
        set name r_dummy$k
        set length $load_n_length
    } else {
        set kind [lindex $order $k]
        set name [expr {$kind eq "a" ? "r_load_n$k" : "r_load_p$k"}]
        set length [expr {$kind eq "a" ? $load_n_length : $load_p_length}]
    }
    set centre [expr {$heads + $length / 2 + 0.28}]
    device $name rppd [list w 0.5 l $length guard 0 bar 0] $x $centre
    lappend loads $x $centre $length
    rect metal2 [expr {$x - 0.18}] [expr {$heads - 0.25}] [expr {$x + 0.18}] [expr {$heads + 0.25}]
    set tophead [expr {$heads + $length + 0.56}]
    if {$kind eq "dummy"} {
        rect metal2 [expr {$x - 0.18}] [expr {$tophead - 0.25}] [expr {$x + 0.18}] [expr {$tophead + 0.25}]
        set outside [expr {$x + ($x < 0 ? -0.7 : 0.7)}]
        rect metal1 [expr {min($x, $outside) - 0.15}] [expr {$tophead - 0.145}] [expr {max($x, $outside) + 0.15}] [expr {$tophead + 0.145}]
        rect metal1 [expr {$outside - 0.15}] $heads [expr {$outside + 0.15}] [expr {$tophead + 0.145}]
    } else {
        set y [drain_track $kind $x]
        rect metal2 [expr {$x - 0.1}] [expr {$tophead - 0.1}] [expr {$x + 0.1}] $y
        set joined 0
        foreach {unit xu} $units {
            if {$unit eq $kind && abs($xu - $x) < 0.4} {
                rect metal2 [expr {min($x, $xu) - 0.1}] [expr {$y - 0.15}] [expr {max($x, $xu) + 0.1}] [expr {$y + 0.15}]
                set joined 1
            }
        }
        if {!$joined} {
            land $x $y
        }
    }
}
rect metal1 -14.2 [expr {$heads - 0.2}] 14.2 [expr {$heads + 0.2}]

# coupling capacitors, drain on the top plate through a stack beside the track's end,
# gate on the bottom plate straight down to the edge
set stack_y 13.8
foreach {name gate side} {c_out_p gatep -1 c_out_n gaten 1} {
    set x [expr {$side * 7.34}]
    device $name cap_cmim {w 10 l 10} $x 7.0
    set xd [expr {$side * $descent}]
    rect metal3 [expr {$xd - 0.15}] [expr {$stack_y - 0.2}] [expr {$xd + 0.15}] [expr {$lower + 0.15}]
    via via3 $xd $stack_y 0.2
    via via4 $xd $stack_y 0.2
    via via5 $xd $stack_y 0.5
    rect metal6 [expr {$xd - 0.82}] 6.0 [expr {$xd + 0.82}] [expr {$stack_y + 0.82}]

    set xg [expr {$side * 2.04}]
    rect metal4 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] 1.85
    via via4 $xg 1.7
    pin $gate metal4 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] 0.3

    # gate feed beside the capacitor, vsw at its top head
    set xr [expr {$side * 14.4}]
    set xs [expr {$side * 13.3}]
    device r_out[expr {$side > 0 ? "n" : "p"}] rppd {w 1 l 6.9 guard 0 bar 0} $xr 7.0
    rect metal5 [expr {min($xs, $side * 12.9) - 0.2}] 2.9 [expr {max($xs, $side * 12.9) + 0.2}] 3.7
    foreach layer {via2 via3 via4} {
        via $layer $xs 3.3 0.2
    }
    rect metal2 [expr {min($xr, $xs) - 0.2}] 3.125 [expr {max($xr, $xs) + 0.2}] 3.495
    set xv [expr {$side * 15.6}]
    rect metal2 [expr {min($xr, $xv) - 0.15}] 10.55 [expr {max($xr, $xv) + 0.15}] 10.85
    rect metal2 [expr {$xv - 0.15}] 10.55 [expr {$xv + 0.15}] 31.45
}

# vsw from the top edge across to the risers
rect metal2 -15.75 31.15 15.75 31.45
rect metal2 -0.15 31.15 0.15 $top
pin vsw metal2 -0.15 [expr {$top - 0.3}] 0.15 $top

# bias source from vbp, in its own well with a tap row under it
set pmos_x -12.2
set pmos_y 25.2
device m_bias_source sg13_lv_pmos {w 4 l 0.5 nf 4 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0} $pmos_x $pmos_y
rect nwell -14.62 21.2 -9.98 [expr {$pmos_y + 2.215}]
rect nsd -14.2 21.5 -10.3 22.3
rect metal1 -14.2 21.5 -10.3 22.3
rect nsc -14.05 21.65 -10.45 22.15
foreach strip {-0.88 0.88} {
    set x [expr {$pmos_x + $strip}]
    rect metal1 [expr {$x - 0.13}] 22.0 [expr {$x + 0.13}] [expr {$pmos_y - 1.9}]
}
foreach strip {-1.76 0 1.76} {
    via via1 [expr {$pmos_x + $strip}] $pmos_y
}
rect metal2 -14.11 [expr {$pmos_y - 0.15}] -9.0 [expr {$pmos_y + 0.15}]
rect metal1 [expr {$pmos_x - 1.55}] [expr {$pmos_y + 2.045}] [expr {$pmos_x + 1.55}] [expr {$pmos_y + 2.205}]
via via1 $pmos_x [expr {$pmos_y + 2.25}] 0.2
via via2 $pmos_x [expr {$pmos_y + 2.25}] 0.2
rect metal3 $left [expr {$pmos_y + 2.1}] [expr {$pmos_x + 0.15}] [expr {$pmos_y + 2.4}]
pin vbp metal3 $left [expr {$pmos_y + 2.1}] [expr {$left + 0.3}] [expr {$pmos_y + 2.4}]

# diode beside the left sink: drain strip up to its gate, source across to the vss riser
set diode_x -9.0
device m_bias sg13_lv_nmos {w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0} $diode_x $row
rect metal1 [expr {$diode_x - 0.385}] [expr {$row + 0.8}] [expr {$diode_x - 0.125}] [expr {$row + 1.205}]
rect metal1 [expr {$diode_x - 0.385}] [expr {$row + 1.045}] [expr {$diode_x + 0.13}] [expr {$row + 1.5}]
via via1 [expr {$diode_x - 0.13}] [expr {$row + 1.35}]
rect metal2 [expr {$diode_x - 0.23}] [expr {$pmos_y - 0.15}] [expr {$diode_x - 0.03}] $bias_line
land [expr {$diode_x - 0.13}] $bias_line
rect metal3 [expr {$diode_x - 0.23}] [expr {$bias_line - 0.15}] 6.35 [expr {$bias_line + 0.15}]
mark bias metal3 -3.0 $bias_line
rect metal1 [expr {$diode_x + 0.125}] [expr {$row - 1.6}] [expr {$diode_x + 0.385}] [expr {$row - 0.9}]
rect metal1 [expr {$diode_x + 0.125}] [expr {$row - 1.6}] -7.35 [expr {$row - 1.3}]

# vdd: pin at the tap, down the left side to the load bar
rect metal3 $left 21.75 -13.85 22.05
pin vdd metal3 $left 21.75 [expr {$left + 0.3}] 22.05
via via1 -14.0 21.9 0.2
via via2 -14.0 21.9 0.2
rect metal3 -14.15 [expr {$heads - 0.15}] -13.85 22.05
via via1 -14.0 $heads 0.2
via via2 -14.0 $heads 0.2

pin vss metal1 $left 0 $right 0.3

select top cell
writeall force
gds write lo_limiter.gds

# extension blocking over every poly resistor, equal to its pSD
set marks {}
foreach {x centre length} $loads {
    lappend marks [list 111 0 [expr {$x - 0.43}] [expr {$centre - $length / 2 - 0.61}] [expr {$x + 0.43}] [expr {$centre + $length / 2 + 0.61}]]
}
foreach x {-14.4 14.4} {
    lappend marks [list 111 0 [expr {$x - 0.68}] [expr {7.0 - 4.06}] [expr {$x + 0.68}] [expr {7.0 + 4.06}]]
}
gds_add_boxes lo_limiter.gds lo_limiter $marks
quit -noprompt
