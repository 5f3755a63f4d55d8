set here [file dirname [file normalize [info script]]]
source $here/marks.tcl
source $here/draw.tcl

foreach stale [glob -nocomplain switch_pair.mag switch_pair.gds] {
    file delete $stale
}
drc off
load switch_pair
box 0 0 0 0

# place a generated device with the centre of its own drawing at x y
proc place {device name x y halfwidth halfheight params} {
    box [expr {$x - $halfwidth}]um [expr {$y - $halfheight}]um [expr {$x - $halfwidth}]um [expr {$y - $halfheight}]um
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
}

# outline
set left -16.2
set right 16.2
set top 21.1

# row of fingers, 2.5 um each, pitch 1.02 um
# The order A B B A B A A B is common centroid and also maps onto itself under the
# mirror with p and n swapped, so lop and lon see mirrored surroundings.
set row 15.4
set pitch 1.02
set order {a b b a b a a b}
set fet {w 2.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0}
for {set i 0} {$i < 8} {incr i} {
    place sg13_lv_nmos m_[lindex $order $i]$i [expr {($i - 3.5) * $pitch}] $row 0.405 1.525 $fet
}
foreach side {-1 1} {
    place sg13_lv_nmos m_dummy[expr {$side > 0}] [expr {$side * 4.5 * $pitch}] $row 0.405 1.525 $fet
}

# loads: two 7.65 um segments a side, dummy strip at each end
set loads 6.185
set segment {w 2 l 7.65 guard 0 bar 0}
set strips {-7.6 dummy -4.8 n -2.0 p 2.0 p 4.8 n 7.6 dummy}
set count 0
foreach {x kind} $strips {
    place rppd r_$kind$count $x $loads 1.0 4.255 $segment
    incr count
}

# filter halves, top plates crossed
set filter 15.6
place cap_cmim c_filter_a -10.4 $filter 4.8 4.8 {w 8.4 l 8.4}
place cap_cmim c_filter_b 10.4 $filter 4.8 4.8 {w 8.4 l 8.4}

# substrate ring
foreach {x1 y1 x2 y2} [list $left 0 $right 0.6  $left 20.5 $right $top \
                           $left 0 [expr {$left + 0.6}] $top  [expr {$right - 0.6}] 0 $right $top] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# tail: source strips down to a bus under the row, then down the centre
set tailbus [expr {$row - 2.1}]
rect metal1 -3.445 $tailbus 3.445 [expr {$tailbus + 0.3}]
foreach x {-3.315 -2.805 -1.275 -0.765 0.765 1.275 2.805 3.315} {
    rect metal1 [expr {$x - 0.13}] $tailbus [expr {$x + 0.13}] [expr {$row - 1.2}]
}
rect metal1 -0.13 10.6 0.13 $tailbus
via via1 0 10.76
rect metal2 -0.15 0 0.15 10.92
pin tail metal2 -0.15 0 0.15 0.3

# drains down to the IF buses, metal1 only along the fingers to keep the tail light
set busp 11.6
set busn 12.3
rect metal3 $left $busp $right [expr {$busp + 0.3}]
rect metal3 $left $busn $right [expr {$busn + 0.3}]
pin ifxn metal3 $left $busn [expr {$left + 0.3}] [expr {$busn + 0.3}]
pin ifxp metal3 [expr {$right - 0.3}] $busp $right [expr {$busp + 0.3}]
foreach {x bus} [list -3.825 $busn -0.255 $busn 1.785 $busn 2.295 $busn \
                      -2.295 $busp -1.785 $busp 0.255 $busp 3.825 $busp] {
    rect metal2 [expr {$x - 0.1}] [expr {$bus - 0.01}] [expr {$x + 0.1}] [expr {$row - 0.95}]
    via via2 $x [expr {$bus + 0.15}]
    via via1 $x [expr {$row - 1.1}]
}
rect metal2 -2.295 [expr {$busp - 0.01}] -1.785 [expr {$busp + 0.31}]
rect metal2 1.785 [expr {$busn - 0.01}] 2.295 [expr {$busn + 0.31}]

# vdd rail over the top heads of the loads
set rail 10.2
rect metal3 $left $rail $right [expr {$rail + 0.3}]
pin vdd metal3 $left $rail [expr {$left + 0.3}] [expr {$rail + 0.3}]
set tophead [expr {$loads + 4.065}]
foreach x {-2.0 4.8} {
    via via2 $x [expr {$rail + 0.15}]
}
rect metal2 -5.0 $tophead -4.6 [expr {$busn + 0.31}]
via via2 -4.8 [expr {$busn + 0.15}]
rect metal2 1.8 $tophead 2.2 [expr {$busp + 0.31}]
via via2 2.0 [expr {$busp + 0.15}]

# series jumpers under the loads
set bottomhead [expr {$loads - 4.21}]
rect metal1 -2.98 $bottomhead 2.98 [expr {$bottomhead + 0.29}]
rect metal1 -5.0 1.1 5.0 1.4
foreach x {-4.8 4.8} {
    rect metal1 [expr {$x - 0.2}] 1.1 [expr {$x + 0.2}] [expr {$bottomhead + 0.29}]
}

# dummy strips to the ring
foreach x {-7.6 7.6} {
    rect metal1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$bottomhead + 0.29}]
}
rect metal1 [expr {$left + 0.3}] [expr {$loads + 3.92}] -7.6 [expr {$loads + 4.21}]
rect metal1 7.6 [expr {$loads + 3.92}] [expr {$right - 0.3}] [expr {$loads + 4.21}]

# dummy fingers and LO shields to vss
foreach side {-1 1} {
    set xd [expr {$side * 4.5 * $pitch}]
    set spine [expr {$side * 5.35}]
    rect metal1 [expr {$spine - 0.15}] [expr {$row - 1.75}] [expr {$spine + 0.15}] 20.6
    rect metal2 [expr {$xd - 0.1}] [expr {$row + 1.23}] [expr {$xd + 0.1}] [expr {$row + 2.0}]
    rect metal1 [expr {min($xd - 0.215, $spine - 0.15)}] [expr {$row + 1.27}] [expr {max($xd + 0.215, $spine + 0.15)}] [expr {$row + 1.48}]
    rect metal1 [expr {min($xd - 0.385, $spine - 0.15)}] [expr {$row - 1.75}] [expr {max($xd + 0.385, $spine + 0.15)}] [expr {$row - 1.5}]
    foreach strip {-0.255 0.255} {
        rect metal1 [expr {$xd + $strip - 0.13}] [expr {$row - 1.75}] [expr {$xd + $strip + 0.13}] [expr {$row - 1.2}]
    }
    set bar [expr {$side * 4.7}]
    rect metal3 [expr {$bar - 0.15}] 17.3 [expr {$bar + 0.15}] 20.91
    via via2 $bar 20.75
    via via1 $bar 20.75
    rect metal2 [expr {$bar - 0.2}] 20.55 [expr {$bar + 0.2}] 20.95
}
foreach y {17.3 18.5 19.7} {
    rect metal3 -4.85 $y 4.85 [expr {$y + 0.3}]
}

# LO buses: lop near on the left and far on the right, lon the mirror image
set near 17.9
set far 19.1
set span [expr {3.5 * $pitch + 0.16}]
rect metal3 -$span $near -0.2 [expr {$near + 0.3}]
rect metal3 0.2 $near $span [expr {$near + 0.3}]
rect metal3 -$span $far -0.2 [expr {$far + 0.3}]
rect metal3 0.2 $far $span [expr {$far + 0.3}]
for {set i 0} {$i < 8} {incr i} {
    set x [expr {($i - 3.5) * $pitch}]
    set bus [expr {(($i < 4) == ([lindex $order $i] eq "a")) ? $near : $far}]
    rect metal2 [expr {$x - 0.1}] [expr {$row + 1.23}] [expr {$x + 0.1}] [expr {$bus + 0.31}]
    via via2 $x [expr {$bus + 0.15}]
}

# crossover at the centre: lop on metal4 over the shield, lon on metal2 under it
via via3 -0.36 [expr {$near + 0.15}]
rect metal4 -0.51 [expr {$near - 0.01}] -0.21 18.8
rect metal4 -0.51 18.5 0.51 18.8
rect metal4 0.21 18.5 0.51 [expr {$far + 0.31}]
via via3 0.36 [expr {$far + 0.15}]
via via2 -0.36 [expr {$far + 0.15}]
rect metal2 -0.46 18.5 -0.26 [expr {$far + 0.31}]
rect metal2 -0.46 18.5 0.46 18.7
rect metal2 0.26 [expr {$near - 0.01}] 0.46 18.7
via via2 0.36 [expr {$near + 0.15}]

# LO entries from the top edge
foreach {name x} {lop -2.04 lon 2.04} {
    rect metal4 [expr {$x - 0.15}] [expr {$near - 0.01}] [expr {$x + 0.15}] $top
    via via3 $x [expr {$near + 0.15}]
    pin $name metal4 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top
}

# filter plates to the IF buses
foreach {side bottom topplate} [list -1 [expr {$busp + 0.15}] [expr {$busn + 0.15}] 1 [expr {$busn + 0.15}] [expr {$busp + 0.15}]] {
    set xv [expr {$side * 5.9}]
    via via4 $xv 11.1
    rect metal4 [expr {$xv - 0.16}] 10.94 [expr {$xv + 0.16}] [expr {$bottom + 0.16}]
    via via3 $xv $bottom
    set xi [expr {$side * 4.5}]
    rect metal6 [expr {min($side * 6.5, $side * 3.65)}] 11.95 [expr {max($side * 6.5, $side * 3.65)}] 13.65
    rect metal5 [expr {min($side * 5.35, $side * 3.65)}] 11.95 [expr {max($side * 5.35, $side * 3.65)}] 13.65
    via via5 $xi 12.9 0.5
    via via4 $xi 12.45
    rect metal4 [expr {$xi - 0.25}] 12.2 [expr {$xi + 0.25}] 12.7
    rect metal4 [expr {$xi - 0.16}] [expr {min($topplate, 12.45) - 0.16}] [expr {$xi + 0.16}] [expr {max($topplate, 12.45) + 0.16}]
    via via3 $xi $topplate
}

pin vss metal1 $left 0 $right 0.3

select top cell
writeall force
gds write switch_pair.gds

# extension blocking over the rppd strips, equal to their pSD
set marks {}
foreach {x kind} $strips {
    lappend marks [list 111 0 [expr {$x - 1.18}] [expr {$loads - 4.435}] [expr {$x + 1.18}] [expr {$loads + 4.435}]]
}
gds_add_boxes switch_pair.gds switch_pair $marks
quit -noprompt
