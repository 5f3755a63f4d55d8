# Writes xschem/NAME.sch and xschem/NAME.sym from the device list in
# xschem/NAME.tcl: tclsh xschem/draw.tcl xschem/NAME.tcl
#
# The .sch and .sym files are generated, so edit the device list and rerun.
# Every device pin gets a short wire and a net label, so the drawing needs no
# routed wires and the reason for each size is placed beside its device.

namespace eval draw {
    variable ports {}
    variable devices {}

    # pin offsets of the kit symbols, and the side the label wire leaves on
    variable symbols {
        nmos  {sym sg13g2_pr/sg13_lv_nmos.sym model sg13_lv_nmos
               pins {d {20 -30 r} g {-20 0 l} s {20 30 r} b {20 0 r}}}
        pmos  {sym sg13g2_pr/sg13_lv_pmos.sym model sg13_lv_pmos
               pins {d {20 30 r} g {-20 0 l} s {20 -30 r} b {20 0 r}}}
        rppd  {sym sg13g2_pr/rppd.sym model rppd
               pins {p {0 -30 r} m {0 30 r}}}
        rhigh {sym sg13g2_pr/rhigh.sym model rhigh
               pins {p {0 -30 r} m {0 30 r}}}
        cmim  {sym sg13g2_pr/cap_cmim.sym model cap_cmim
               pins {p {0 -30 r} m {0 30 r}}}
        cpara {sym sg13g2_pr/cap_cpara.sym model cparasitic
               pins {p {0 -30 r} m {0 30 r}}}
    }
}

proc ports {args} {
    set draw::ports $args
}

foreach kind {nmos pmos rppd rhigh cmim cpara} {
    proc $kind {name nets sizes reason} [format {
        lappend draw::devices [list %s $name $nets $sizes $reason]
    } $kind]
}

proc draw::attributes {kind name sizes} {
    variable symbols
    set model [dict get $symbols $kind model]
    switch $kind {
        nmos - pmos {
            set defaults [dict create l 0.13u ng 1 m 1]
        }
        rppd - rhigh {
            set defaults [dict create b 0 m 1 body vss]
        }
        cmim {
            set defaults [dict create m 1]
        }
        cpara {
            set defaults [dict create]
        }
    }
    foreach item $sizes {
        lassign [split $item =] key value
        dict set defaults $key $value
    }
    set text "name=$name"
    dict for {key value} $defaults {
        append text " $key=$value"
    }
    append text " model=$model spiceprefix=X"
    return $text
}

proc draw::schematic {cell} {
    variable ports
    variable devices
    variable symbols

    set out "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

    # ports down the left edge
    set y 0
    set index 0
    foreach port $ports {
        lassign $port name direction
        set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        append out "C {$sym} -400 $y 0 0 {name=p[incr index] lab=$name}\n"
        incr y 40
    }

    # devices on a grid, labels on every pin
    set column 0
    set row 0
    foreach device $devices {
        lassign $device kind name connections sizes reason
        set nets [dict create]
        foreach item $connections {
            lassign [split $item =] pin net
            dict set nets $pin $net
        }
        set x [expr {$column * 520}]
        set y [expr {$row * 200}]
        set sym [dict get $symbols $kind sym]
        append out "C {$sym} $x $y 0 0 {[attributes $kind $name $sizes]}\n"
        foreach {pin spot} [dict get $symbols $kind pins] {
            lassign $spot dx dy side
            if {![dict exists $nets $pin]} {
                error "$cell: $name has no net on pin $pin"
            }
            set net [dict get $nets $pin]
            set x1 [expr {$x + $dx}]
            set y1 [expr {$y + $dy}]
            set x2 [expr {$side eq "l" ? $x1 - 40 : $x1 + 40}]
            set flip [expr {$side eq "l" ? 0 : 1}]
            append out "N $x1 $y1 $x2 $y1 {lab=$net}\n"
            append out "C {lab_pin.sym} $x2 $y1 0 $flip {name=l_${name}_$pin lab=$net}\n"
        }
        append out "T {$reason} [expr {$x + 150}] [expr {$y - 60}] 0 0 0.2 0.2 {}\n"
        if {[incr column] == 3} {
            set column 0
            incr row
        }
    }
    return $out
}

proc draw::symbol {cell} {
    variable ports

    set count [llength $ports]
    set height [expr {$count * 20 + 20}]
    set out "v {xschem version=3.4.8RC file_version=1.3}\nG {}\n"
    append out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append out "V {}\nS {}\nE {}\n"
    append out "B 4 -80 -20 80 [expr {$height - 20}] {}\n"
    append out "T {@symname} -70 -40 0 0 0.3 0.3 {}\n"
    append out "T {@name} -70 [expr {$height - 15}] 0 0 0.25 0.25 {}\n"
    set y 0
    foreach port $ports {
        lassign $port name direction
        append out "L 7 -100 $y -80 $y {}\n"
        append out "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$name dir=$direction}\n"
        append out "T {$name} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        incr y 20
    }
    return $out
}

set source [lindex $argv 0]
set cell [file rootname [file tail $source]]
set folder [file dirname $source]
source $source
foreach {suffix maker} {sch schematic sym symbol} {
    set channel [open [file join $folder $cell.$suffix] w]
    puts -nonewline $channel [draw::$maker $cell]
    close $channel
}
