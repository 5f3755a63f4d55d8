source [file join [file dirname [file normalize [info script]]] marks.tcl]

drc off
file delete -force bias_tree.mag
load bias_tree
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut centred on x y, a TopVia1 at level 5
proc cut {level x y} {
    set half [expr {$level == 5 ? 0.31 : 0.1}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cuts from metal FROM up to metal TO, with pads large enough for the area rule between
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        cut $level $x $y
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc mark {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc tap {type x1 y1 x2 y2} {
    rect [dict get {p psd n nsd} $type] $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect [dict get {p psc n nsc} $type] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

# device with its origin at x y
proc device {name kind params x y} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}[dict merge [sg13g2::${kind}_defaults] $params]]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

set width 40.4
set height 60.3
set nbottom 1.8
set pbottom 22.0
set ring_vss 0.3
set tap_vdd 26.8

# metal3 tracks between the rows, 0.8 um apart. hilin, vg_a, vg_b and vbp
# keep the spacing of rf_gm's left edge, so the wires between the cells run straight.
set tracks {
    hilin 13.0 vg_a 13.8 iref 14.6 vsw 16.2 higain 17.0
    enable 17.8 disable 18.6 vg_b 19.4 vbn 20.2 vbp 21.0
}

proc leg {x from net} {
    global tracks
    set y [dict get $tracks $net]
    rect metal2 [expr {$x - 0.1}] [expr {min($from, $y) - 0.15}] [expr {$x + 0.1}] [expr {max($from, $y) + 0.15}]
    cut 2 $x $y
}

# A transistor of the lower row (nmos, gates on top) or the upper row (pmos,
# gates below), placed by the edge of its diffusion. Each strip, left to
# right, takes a leg to its track, runs to vss or vdd on metal1, or is left
# for a local wire (-). The gate heads are joined, and a gate on a track
# leaves beside the strips on the given side.
proc fet {name kind w l nf x edge gate side strips} {
    global ring_vss tap_vdd
    set pitch [expr {$l + 0.38}]
    set head [expr {($l > 0.16 ? $l / 2 - 0.07 : 0.08) + 0.05}]
    set params [list w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0]
    set bottom $edge
    set top [expr {$edge + $w}]
    if {$kind eq "sg13_lv_nmos"} {
        device $name $kind [concat $params {topc 1 botc 0}] $x [expr {$edge + $w / 2.0 + 0.095}]
        set bar [list [expr {$top + 0.14}] [expr {$top + 0.44}]]
        set tap [expr {$top - 0.25}]
    } else {
        device $name $kind [concat $params {topc 0 botc 1}] $x [expr {$edge + $w / 2.0 - 0.095}]
        set bar [list [expr {$bottom - 0.44}] [expr {$bottom - 0.14}]]
        set tap [expr {$bottom + 0.25}]
    }
    set first [expr {$x - $nf * $pitch / 2}]
    set last [expr {$x + $nf * $pitch / 2}]
    for {set index 0} {$index <= $nf} {incr index} {
        set strip [expr {$first + $index * $pitch}]
        set net [lindex $strips $index]
        switch -- $net {
            - {}
            vss {rect metal1 [expr {$strip - 0.13}] $ring_vss [expr {$strip + 0.13}] [expr {$bottom + 0.1}]}
            vdd {rect metal1 [expr {$strip - 0.13}] [expr {$top - 0.1}] [expr {$strip + 0.13}] $tap_vdd}
            default {
                cut 1 $strip $tap
                leg $strip $tap $net
            }
        }
    }
    if {$gate eq "-"} {
        return
    }
    lassign $bar y1 y2
    set x1 [expr {$first + $pitch / 2 - $head}]
    set x2 [expr {$last - $pitch / 2 + $head}]
    set exit [expr {$side eq "right" ? $last + 0.55 : $first - 0.55}]
    rect metal1 [expr {min($x1, $exit - 0.16)}] $y1 [expr {max($x2, $exit + 0.16)}] $y2
    set middle [expr {($y1 + $y2) / 2}]
    cut 1 $exit $middle
    leg $exit $middle $gate
}

# substrate ring
tap p 0 0 $width 0.64
tap p 0 [expr {$height - 0.64}] $width $height
tap p 0 0 0.64 $height
tap p [expr {$width - 0.64}] 0 $width $height

# reference resistor, pin switch and pin hold, the resistor's foot on the switch drains
device r_iref rppd {w 2 l 2 bar 0 guard 0} 2.2 3.2
fet m_iref_switch sg13_lv_nmos 5 0.13 2 4.4 $nbottom enable right {- iref -}
fet m_iref_hold sg13_lv_nmos 2 0.13 1 6.6 $nbottom disable right {iref vss}
leg 2.2 4.4 vbp
rect metal2 1.27 1.85 5.01 2.25
cut 1 3.89 2.05
cut 1 4.91 2.05

# enable and range inverters, the nmos under the pmos of each
fet m_enable_invert_n sg13_lv_nmos 1 0.13 1 8.6 $nbottom enable right {disable vss}
fet m_invert_n sg13_lv_nmos 1 0.13 1 10.6 $nbottom hilin right {higain vss}
fet m_vbp_off sg13_lv_pmos 4 0.13 2 5.0 $pbottom enable right {vbp vdd vbp}
fet m_enable_invert_p sg13_lv_pmos 2 0.13 1 8.6 $pbottom enable right {disable vdd}
fet m_invert_p sg13_lv_pmos 2 0.13 1 10.6 $pbottom hilin right {higain vdd}

# vbn diode in four fingers between dummies, drains and gates joined on one bar
fet m_vbn_off sg13_lv_nmos 4 0.13 2 12.8 $nbottom disable right {vbn vss vbn}
fet m_vbn_dummy0 sg13_lv_nmos 2 0.5 1 15.2 $nbottom - - {vss vss}
fet m_vbn sg13_lv_nmos 2 0.5 4 18.0 $nbottom - - {- vss - vss -}
fet m_vbn_dummy1 sg13_lv_nmos 2 0.5 1 20.8 $nbottom - - {vss vss}
rect metal1 16.11 3.94 19.89 4.24
foreach x {16.24 18.0 19.76} {
    rect metal1 [expr {$x - 0.13}] 3.6 [expr {$x + 0.13}] 4.24
}
cut 1 18.0 4.09
leg 18.0 4.09 vbn

# dummy gates to their inner strips
rect metal1 14.97 3.94 15.77 4.1
rect metal1 15.51 3.6 15.77 4.1
rect metal1 20.23 3.94 21.03 4.1
rect metal1 20.23 3.6 20.49 4.1

# pull-downs of the transconductor biases
fet m_vg_b_off sg13_lv_nmos 1 0.13 1 22.6 $nbottom disable right {vg_b vss}
fet m_vg_a_off sg13_lv_nmos 1 0.13 1 24.6 $nbottom disable right {vg_a vss}

# replica branches, drawn alike: cascode on the left, its source to the
# replica's drain on metal2 low in the row
foreach {group x source} {b 27.3 vss a 31.3 -} {
    fet m_${group}_cascode sg13_lv_nmos 2.5 0.13 2 $x $nbottom vsw left [list vg_$group - vg_$group]
    fet m_${group}_replica sg13_lv_nmos 10 0.13 1 [expr {$x + 1.5}] $nbottom vg_$group right [list - $source]
    cut 1 $x 2.2
    cut 1 [expr {$x + 1.245}] 2.2
    rect metal2 [expr {$x - 0.1}] 2.05 [expr {$x + 1.345}] 2.35
}

# group a degeneration and its bypass, sources joined low in the row;
# the resistor's far end reaches the ring on metal1
device r_replica rppd {w 2 l 12.2 bar 0 guard 0} 35.2 7.83
fet m_replica_bypass sg13_lv_nmos 6 0.13 4 38.1 $nbottom higain left {- vss - vss -}
rect metal2 32.955 1.9 39.22 2.3
rect metal2 34.27 1.305 36.13 2.3
foreach x {33.055 37.08 38.1 39.12} {
    cut 1 $x 2.1
}
rect metal1 35.5 14.02 [expr {$width - 0.3}] 14.32

# pmos mirror row: dummy, vbn, b, vbn, reference, vbn, a, vbn, dummy
set units {
    m_source_dummy0 {vdd vdd} m_vbn_source0 {vbn vdd} m_b_source {vg_b vdd}
    m_vbn_source1 {vbn vdd} m_ref {vbp vdd} m_vbn_source2 {vbn vdd}
    m_a_source {vg_a vdd} m_vbn_source3 {vbn vdd} m_source_dummy1 {vdd vdd}
}
set x 12.0
foreach {name strips} $units {
    fet $name sg13_lv_pmos 4 0.5 1 $x $pbottom - - $strips
    set x [expr {$x + 1.6}]
}

# gates on one bar with the reference drain, dummy gates to vdd
rect metal1 13.37 21.56 23.43 21.86
rect metal1 17.83 21.56 18.09 22.1
rect metal1 11.77 21.7 12.57 21.86
rect metal1 12.31 21.7 12.57 22.1
rect metal1 24.23 21.7 25.03 21.86
rect metal1 24.23 21.7 24.49 22.1

# well, tap row and vdd rail
rect nwell 3.9 21.6 25.8 27.6
tap n 4.3 26.6 25.4 27.24
rect metal3 0 26.5 $width 27.5
foreach x {5.0 8.9 12.9 16.9 20.9 24.9} {
    stack 1 3 $x 26.92
}

# tracks, with the pins' ends at the cell edges
foreach {net x1 x2} [list hilin 0 $width vg_a 20.3 $width iref 0 6.55 vsw 26.0 36.25 \
        higain 10.15 36.75 enable 0 9.6 disable 7.2 25.6 vg_b 14.55 $width \
        vbn 12.1 35.25 vbp 2.0 $width] {
    set y [dict get $tracks $net]
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# capacitors: vbp and vbn below, vg_b and vg_a above
device c_vbp cap_cmim {w 15 l 15} 8.3 35.0
device c_vbn cap_cmim {w 15 l 15} 32.1 35.0
device c_vg_b cap_cmim {w 15 l 15} 8.3 52.0
device c_vg_a cap_cmim {w 15 l 15} 32.1 52.0

# top plates: metal4 risers from the tracks to TopVia1 islands in the
# middle, each island joined to its plate on TopMetal1
foreach {net riser island y} {vbp 19.3 17.95 31.0 vg_b 19.9 17.95 48.0 vg_a 20.5 22.45 56.0 vbn 21.1 22.45 39.0} {
    set bottom [dict get $tracks $net]
    cut 3 $riser $bottom
    rect metal4 [expr {$riser - 0.15}] [expr {$bottom - 0.15}] [expr {$riser + 0.15}] [expr {$y + 0.15}]
    rect metal4 [expr {min($riser, $island) - 0.15}] [expr {$y - 0.15}] [expr {max($riser, $island) + 0.15}] [expr {$y + 0.15}]
    rect metal4 [expr {$island - 0.2}] [expr {$y - 0.2}] [expr {$island + 0.2}] [expr {$y + 0.2}]
    cut 4 $island $y
    cut 5 $island $y
    set plate [expr {$island < 20 ? 15.0 : 25.2}]
    rect metal6 [expr {min($plate, $island - 0.9)}] [expr {$y - 0.9}] [expr {max($plate, $island + 0.9)}] [expr {$y + 0.9}]
}

# bottom plates: c_vbp on the vdd rail, the others on the ring
foreach x {2.0 4.0 6.0 8.0 10.0 12.0 14.0} {
    stack 3 5 $x 27.2
}
foreach y {28.5 32.0 35.5 39.0 42.5} {
    stack 1 5 [expr {$width - 0.32}] $y
}
foreach x {2.0 5.0 8.0 11.0 14.0 26.0 29.0 32.0} {
    stack 1 5 $x [expr {$height - 0.32}]
}

# vbn, vsw and vbp up to the top edge
foreach {net x} {vbn 35.0 vsw 36.0 vbp 37.0} {
    set bottom [dict get $tracks $net]
    cut 3 $x $bottom
    rect metal4 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$height - 0.1}]
    cut 3 $x [expr {$height - 0.3}]
    pin $net metal3 [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
}

# pins
foreach net {hilin iref enable} {
    set y [dict get $tracks $net]
    pin $net metal3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}
foreach net {hilin vg_a vg_b vbp} {
    set y [dict get $tracks $net]
    pin $net metal3 [expr {$width - 0.6}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}
pin vdd metal3 0 26.5 0.6 27.5
pin vss metal1 0.12 0.12 [expr {$width - 0.12}] 0.52

# inner nets for probes
mark iref_inner metal2 3.0 2.05
mark b_drain metal2 27.9 2.2
mark a_drain metal2 31.9 2.2
mark replica_source metal2 34.0 2.1
mark higain metal3 20.0 17.0
mark disable metal3 15.0 18.6

select top cell
writeall force
gds write bias_tree

# extraction blocks over both poly resistors
gds_add_boxes bias_tree.gds bias_tree [list \
    {111 0 1.02 1.59 3.38 4.81} \
    {111 0 34.02 1.12 36.38 14.54}]

quit -noprompt
