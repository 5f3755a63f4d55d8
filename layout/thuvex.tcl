source [file join [file dirname [file normalize [info script]]] draw.tcl]

foreach stale [glob -nocomplain thuvex.mag thuvex.gds] {
    file delete $stale
}
drc off

# the cells come in from their own GDS, so the marks added there are kept
gds readonly true
gds rescale false
foreach cell {lo_balun lo_limiter switch_pair rf_gm if_buffer bias_tree} {
    if {![file isfile $cell.gds]} {
        puts stderr "thuvex: no $cell.gds"
        exit 1
    }
    gds read $cell.gds
}

load thuvex
box 0 0 0 0

proc hwire {layer y1 y2 x1 x2} {
    rect $layer $x1 $y1 $x2 $y2
}

proc vwire {layer x1 x2 y1 y2} {
    rect $layer $x1 $y1 $x2 $y2
}

# cuts centred on x y, from metal a up to metal b
proc stack {a b x y {half 0.2}} {
    for {set level $a} {$level < $b} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a port on metal drawn at the top level
proc edge_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}

proc place {cell name x y {turn ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$turn eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell child 0 0 $turn
    }
    identify $name
    select clear
}

# floorplan: the LO path down the centre line x = 0, balun on top, the
# transconductor at the foot, bias on the left and the IF buffer on the right
set gm_y 0.0
set switch_y 89.0
set limiter_y 112.1
set balun_y 150.6
set buffer_x 20.2
set buffer_top 111.9
set bias_x -86.4
set bias_y 48.6
set left -96.0
set right 118.0

place rf_gm xgm -43.0 $gm_y
place switch_pair xsw 0 $switch_y
place lo_limiter xlimit 0 $limiter_y
place lo_balun xbalun 0 $balun_y
# upside down, so that ifxp and ifxn arrive in the switch pair's order
place if_buffer xbuf $buffer_x $buffer_top v
place bias_tree xbias $bias_x $bias_y

# tail: one wire from the switch pair's foot to the transconductor's spine
vwire metal2 -0.15 0.15 85.2 [expr {$switch_y + 0.3}]
stack 2 3 0 85.5 0.15
mark tail metal2 0 87.5

# an LO pair between two cells, x = -2.04 and +2.04, from y1 to y2, with a
# grounded metal4 wire on each outer side tied down at each given height
proc lo_pair {nets y1 y2 ties} {
    foreach net $nets side {-1 1} {
        set x [expr {$side * 2.04}]
        vwire metal4 [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$y1 - 0.3}] [expr {$y2 + 0.3}]
        mark $net metal4 $x [expr {($y1 + $y2) / 2.0}]
        set shield [expr {$side * 2.89}]
        vwire metal4 [expr {$shield - 0.15}] [expr {$shield + 0.15}] $y1 $y2
        foreach y $ties {
            stack 1 4 $shield $y
        }
    }
}

# ground strap from x = 2.64 to 16 on each side
proc strap {y1 y2} {
    foreach side {-1 1} {
        rect metal1 [expr {min($side * 2.64, $side * 16.0)}] $y1 [expr {max($side * 2.64, $side * 16.0)}] $y2
    }
}

# switch gates, shielded on the outer sides, with no wire between them
set gap_bottom [expr {$switch_y + 21.1}]
lo_pair {gatep gaten} $gap_bottom $limiter_y [list [expr {$gap_bottom + 1.0}]]
strap [expr {$gap_bottom - 0.1}] [expr {$limiter_y + 0.1}]

# LO from the balun, shielded alike through the bias channel
set channel [expr {$limiter_y + 32.5}]
lo_pair {lop lon} $channel $balun_y [list [expr {$channel + 0.4}] [expr {$balun_y - 0.4}]]
strap [expr {$channel - 0.1}] [expr {$channel + 0.8}]
strap [expr {$balun_y - 0.8}] [expr {$balun_y + 0.1}]
foreach side {-1 1} {
    rect metal1 [expr {min($side * 10.0, $side * 16.0)}] $channel [expr {max($side * 10.0, $side * 16.0)}] $balun_y
}

# bias channel between the limiter and the balun: vsw on metal2, then vbn,
# enable and vbp on metal3, each crossing lop and lon alike
set vsw_y [expr {$channel + 1.45}]
set vbn_y [expr {$channel + 2.2}]
set enable_y [expr {$channel + 3.1}]
set vbp_y [expr {$channel + 4.0}]

# vsw: bias tree, limiter and the balun's divider bar, reached on both sides
set bias_top [expr {$bias_y + 60.3}]
vwire metal2 -50.6 -50.2 [expr {$bias_top - 0.5}] [expr {$vsw_y + 0.15}]
stack 2 3 -50.4 [expr {$bias_top - 0.3}] 0.15
hwire metal2 [expr {$vsw_y - 0.15}] [expr {$vsw_y + 0.15}] -50.6 4.2
vwire metal2 -0.15 0.15 [expr {$channel - 0.3}] $vsw_y
foreach x {-4.0 4.0} {
    vwire metal2 [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {$vsw_y - 0.15}] [expr {$balun_y + 11.1}]
}
mark vsw metal2 -20.0 $vsw_y

# vbn: bias tree to the balun's left edge and the IF buffer's top edge
vwire metal4 -51.6 -51.2 [expr {$bias_top - 0.5}] [expr {$vbn_y + 0.2}]
stack 3 4 -51.4 [expr {$bias_top - 0.3}] 0.15
stack 3 4 -51.4 $vbn_y
hwire metal3 [expr {$vbn_y - 0.2}] [expr {$vbn_y + 0.2}] -64.2 91.9
set balun_vbn [expr {$balun_y + 38.3}]
vwire metal4 -64.2 -63.8 [expr {$vbn_y - 0.2}] [expr {$balun_vbn + 0.4}]
stack 3 4 -64.0 $vbn_y
stack 3 4 -64.0 $balun_vbn
hwire metal3 [expr {$balun_vbn - 0.4}] [expr {$balun_vbn + 0.4}] -64.2 -60.7
vwire metal2 91.5 91.9 [expr {$buffer_top - 0.4}] [expr {$vbn_y + 0.2}]
stack 2 3 91.7 $vbn_y
mark vbn metal3 -20.0 $vbn_y

# vbp: bias tree to the limiter's left edge and the balun's right edge
vwire metal4 -49.6 -49.2 [expr {$bias_top - 0.5}] [expr {$vbp_y + 0.2}]
stack 3 4 -49.4 [expr {$bias_top - 0.3}] 0.15
set limiter_vbp [expr {$limiter_y + 27.45}]
stack 3 4 -49.4 $limiter_vbp 0.15
hwire metal3 [expr {$limiter_vbp - 0.15}] [expr {$limiter_vbp + 0.15}] -49.6 -16.6
stack 3 4 -49.4 $vbp_y
hwire metal3 [expr {$vbp_y - 0.2}] [expr {$vbp_y + 0.2}] -49.6 64.2
set balun_vbp [expr {$balun_y + 49.3}]
vwire metal4 63.8 64.2 [expr {$vbp_y - 0.2}] [expr {$balun_vbp + 0.3}]
stack 3 4 64.0 $vbp_y
stack 3 4 64.0 $balun_vbp
hwire metal3 [expr {$balun_vbp - 0.3}] [expr {$balun_vbp + 0.3}] 61.2 64.2
stack 2 3 61.45 $balun_vbp 0.15
hwire metal2 [expr {$balun_vbp - 0.3}] [expr {$balun_vbp + 0.3}] 60.7 61.6
mark vbp metal3 -20.0 $vbp_y

# transconductor bias beside the bias tree's right edge
foreach {net y} {hilin 61.6 vg_a 62.4 vg_b 68.0 vbp 69.6} {
    hwire metal3 [expr {$y - 0.15}] [expr {$y + 0.15}] -46.3 -40.6
}
mark vg_a metal3 -44.5 62.4
mark vg_b metal3 -44.5 68.0

# enable: pin, bias tree, balun's left edge, IF buffer's top edge
set enable_pin 66.4
edge_pin enable metal3 $left [expr {$enable_pin - 0.15}] -85.8 [expr {$enable_pin + 0.15}]
set balun_enable [expr {$balun_y + 40.4}]
vwire metal4 -93.2 -92.8 [expr {$enable_pin - 0.15}] [expr {$balun_enable + 0.2}]
stack 3 4 -93.0 $enable_pin 0.15
stack 3 4 -93.0 $enable_y
stack 3 4 -93.0 $balun_enable
hwire metal3 [expr {$enable_y - 0.2}] [expr {$enable_y + 0.2}] -93.2 110.6
hwire metal3 [expr {$balun_enable - 0.2}] [expr {$balun_enable + 0.2}] -93.2 -61.25
stack 2 3 -61.45 $balun_enable
hwire metal2 [expr {$balun_enable - 0.2}] [expr {$balun_enable + 0.2}] -61.65 -60.7
vwire metal2 110.2 110.6 [expr {$buffer_top - 0.4}] [expr {$enable_y + 0.2}]
stack 2 3 110.4 $enable_y

# vdd: pin on the bias tree's rail, a trunk up the left side to the limiter
# and the balun, and across to the transconductor, switch pair and buffer
set vdd_pin 75.6
edge_pin vdd metal3 $left [expr {$vdd_pin - 0.5}] -85.8 [expr {$vdd_pin + 0.5}]
set balun_vdd [expr {$balun_y + 32.7}]
vwire metal4 -90.5 -89.5 [expr {$vdd_pin - 0.5}] [expr {$balun_vdd + 0.5}]
stack 3 4 -90.0 $vdd_pin 0.3
stack 3 4 -90.0 $balun_vdd 0.3
hwire metal3 [expr {$balun_vdd - 0.5}] [expr {$balun_vdd + 0.5}] -90.5 -60.7
set limiter_vdd [expr {$limiter_y + 21.9}]
stack 3 4 -90.0 $limiter_vdd 0.15
hwire metal3 [expr {$limiter_vdd - 0.15}] [expr {$limiter_vdd + 0.15}] -90.5 -16.6
hwire metal3 [expr {$vdd_pin - 0.5}] [expr {$vdd_pin + 0.5}] -46.2 -44.0
stack 3 4 -44.5 $vdd_pin 0.3
vwire metal4 -45.0 -44.0 [expr {$vdd_pin - 0.5}] 88.0
hwire metal4 87.0 88.0 -45.0 -4.5
vwire metal4 -6.0 -4.5 83.0 88.0
vwire metal4 18.8 19.6 82.0 98.55
stack 3 4 19.2 98.15
hwire metal3 99.2 99.5 15.9 17.6
vwire metal3 17.3 17.6 97.75 99.5
hwire metal3 97.75 98.55 17.3 20.7

# IF from the switch pair into the buffer, ifxn stepped up to its input
hwire metal3 100.6 100.9 15.9 20.7
hwire metal3 101.3 101.6 15.9 18.6
vwire metal3 18.3 18.6 101.3 104.75
hwire metal3 104.35 104.75 18.3 20.7
mark ifxp metal3 18.0 100.75
mark ifxn metal3 17.5 101.45

# substrate: the rings joined where cells face each other
rect metal1 2.0 85.5 15.0 [expr {$switch_y + 0.4}]
rect metal1 -15.0 85.5 -7.0 [expr {$switch_y + 0.4}]
rect metal1 16.0 94.0 20.5 96.0
rect metal1 -46.4 50.0 -42.8 58.0

# pins on the outer edges
edge_pin hilin metal3 $left 61.45 -85.8 61.75
edge_pin iref metal3 $left 63.05 -85.8 63.35
edge_pin rf metal2 $left 4.45 -39.5 5.45
edge_pin lo metal6 $left [expr {$balun_y + 55.5}] -60.4 [expr {$balun_y + 58.7}]
edge_pin ifp metal3 111.3 107.95 $right 110.05
edge_pin ifn metal3 111.3 95.25 $right 97.35
edge_pin vss metal1 -43.0 0.0 43.0 0.3

select top cell
save thuvex
gds write thuvex.gds
quit -noprompt
