namespace eval symmetry {
    variable usage {usage: tclsh symmetry.tcl NETLIST
       tclsh symmetry.tcl -top CELL NETLIST}

    # mirror images of nets across the LO paths, every other net maps to itself
    variable mirror {lop lon lon lop ifxp ifxn ifxn ifxp cg_drain cs_drain cs_drain cg_drain}
    variable pairs {lo_balun switch_pair}
    variable tails {switch_pair rf_gm}

    # the whole mixer extracted flat, with the instance names of netlist/thuvex.spice
    variable top_mirror {
        lop lon lon lop gatep gaten gaten gatep ifxp ifxn ifxn ifxp ifp ifn ifn ifp
        xbalun_cg_drain xbalun_cs_drain xbalun_cs_drain xbalun_cg_drain
        xlimit_drain_p xlimit_drain_n xlimit_drain_n xlimit_drain_p
        xbuf_source_p xbuf_source_n xbuf_source_n xbuf_source_p
    }
    variable top_pairs {lo {lop lon} gate {gatep gaten}}
}

proc symmetry::fail {path problem} {
    return -code error -errorcode {SYMMETRY} "$path: $problem"
}

# capacitors of each subcircuit as a dict: cell -> list of {a b farads}
proc symmetry::read_netlist {path} {
    if {![file exists $path]} {
        fail $path "no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cells [dict create]
    set cell ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
            dict set cells $cell {}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set cell ""
            continue
        }
        if {$cell eq "" || ![regexp -nocase {^c} $line]} {
            continue
        }
        if {[llength $line] != 4} {
            fail $path "line $number is not a plain capacitor: $line"
        }
        lassign $line -> a b value
        set farads [number $value]
        if {$farads eq ""} {
            fail $path "line $number has no value that reads as a capacitance: $line"
        }
        dict lappend cells $cell [list [string tolower $a] [string tolower $b] $farads]
    }
    return $cells
}

# SPICE number with an optional scale suffix, "" when it does not read
proc symmetry::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$} $text -> mantissa suffix]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# extracted names of unlabelled nets (resistor bodies and the like) count as one
proc symmetry::canonical {net} {
    if {[string match net_* $net]} {
        return unnamed
    }
    return $net
}

# capacitance from one net to every other, in fF
proc symmetry::coupling {capacitors net} {
    set result [dict create]
    foreach item $capacitors {
        lassign $item a b farads
        if {$a eq $b} {
            continue
        }
        if {$a eq $net} {
            set other [canonical $b]
        } elseif {$b eq $net} {
            set other [canonical $a]
        } else {
            continue
        }
        if {![dict exists $result $other]} {
            dict set result $other 0.0
        }
        dict set result $other [expr {[dict get $result $other] + 1e15 * $farads}]
    }
    return $result
}

proc symmetry::image {net {map ""}} {
    variable mirror
    if {$map eq ""} {
        set map $mirror
    }
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
}

# largest difference between lop to a net and lon to its mirror image
proc symmetry::worst_pair {path cells cell {first lop} {second lon} {map ""}} {
    if {![dict exists $cells $cell]} {
        fail $path "no subcircuit $cell"
    }
    set capacitors [dict get $cells $cell]
    set plus [coupling $capacitors $first]
    set minus [coupling $capacitors $second]
    if {![dict size $plus] || ![dict size $minus]} {
        fail $path "$cell has no extracted capacitance on $first or $second"
    }
    set worst 0.0
    set where ""
    foreach net [lsort -unique [concat [dict keys $plus] [lmap net [dict keys $minus] {image $net $map}]]] {
        if {$net in [list $first $second]} {
            continue
        }
        set a [expr {[dict exists $plus $net] ? [dict get $plus $net] : 0.0}]
        set other [image $net $map]
        set b [expr {[dict exists $minus $other] ? [dict get $minus $other] : 0.0}]
        if {abs($a - $b) > abs($worst)} {
            set worst [expr {$a - $b}]
            set where "$first to $net against $second to $other"
        }
    }
    return [list [expr {abs($worst)}] $where]
}

proc symmetry::tail {path cells cell} {
    if {![dict exists $cells $cell]} {
        fail $path "no subcircuit $cell"
    }
    set total 0.0
    dict for {net femtofarads} [coupling [dict get $cells $cell] tail] {
        set total [expr {$total + $femtofarads}]
    }
    if {$total == 0} {
        fail $path "$cell has no extracted capacitance on tail"
    }
    return $total
}

# the mirror pairs and the tail of the whole mixer, wires between the cells included
proc symmetry::top {path cells cell} {
    variable top_mirror
    variable top_pairs
    set figures {}
    set notes {}
    set worst 0.0
    dict for {name nets} $top_pairs {
        lassign [worst_pair $path $cells $cell {*}$nets $top_mirror] difference where
        lappend figures sym_${name}_ff $difference
        lappend notes "$cell: $where"
        set worst [expr {max($worst, $difference)}]
    }
    lappend figures sym_max_ff $worst tail_cap_ff [tail $path $cells $cell]
    return [list $figures $notes]
}

proc symmetry::main {arguments} {
    variable usage
    variable pairs
    variable tails
    set top ""
    if {[lindex $arguments 0] eq "-top" && [llength $arguments] == 3} {
        set top [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr $usage
        return 1
    }
    set path [lindex $arguments 0]
    if {[catch {
        set cells [read_netlist $path]
        if {$top ne ""} {
            lassign [top $path $cells $top] figures notes
        } else {
            set figures {}
            set worst 0.0
            foreach cell $pairs {
                lassign [worst_pair $path $cells $cell] difference where
                lappend figures sym_${cell}_ff $difference
                lappend notes "$cell: $where"
                set worst [expr {max($worst, $difference)}]
            }
            lappend figures sym_max_ff $worst
            set sum 0.0
            foreach cell $tails {
                set capacitance [tail $path $cells $cell]
                lappend figures tail_${cell}_ff $capacitance
                set sum [expr {$sum + $capacitance}]
            }
            lappend figures tail_cap_ff $sum
        }
    } message details]} {
        if {[dict get $details -errorcode] ne "SYMMETRY"} {
            set message "$path: $message"
        }
        puts stderr "symmetry: $message"
        return 1
    }
    foreach note $notes {
        puts "worst pair in $note"
    }
    foreach {name value} $figures {
        puts [format "%s = %.5g" $name $value]
    }
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [symmetry::main $::argv]
}
