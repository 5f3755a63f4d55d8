#!/usr/bin/env tclsh

namespace eval rules {
    variable usage {usage: tclsh rules.tcl FLAT.mag}

    # um per lambda, from the scalefactor of the kit's cifoutput
    variable lambda {ihp-sg13g2 0.01}

    # source, drain and gate diffusion (the taps count only outside a well)
    variable nplus {
        ndiff ndiffc nmos hvndiff hvndiffc hvnmos hvnmosesd ndiode ndiodecont
        nsubdiff nsubdiffcont hvnsubdiff hvnsubdiffcont
        ntapdiff ntapdiffcont hvntapdiff hvntapdiffcont
    }
    variable ties {
        psubdiff psubdiffcont hvpsubdiff hvpsubdiffcont
        ptapdiff ptapdiffcont hvptapdiff hvptapdiffcont
    }

    # no pwell under these, so neither N+ nor ties there count
    variable wells {nwell obswell nbase pblock}

    # magic types drawn on each metal, following allmN in the cifoutput
    variable metals {
        m1 Metal1 {
            metal1 rmetal1 via1 sealvia1 polycont ndiffc pdiffc nsubdiffcont psubdiffcont
            ndiodecont pdiodecont schottkycont nemitterc ntapdiffcont ptapdiffcont
            varcontact hvndiffc hvpdiffc hvnsubdiffcont hvpsubdiffcont hvntapdiffcont
            hvptapdiffcont hvnemitterc
        }
        m2 Metal2 {metal2 rmetal2 via1 via2 sealvia1 sealvia2}
        m3 Metal3 {metal3 rmetal3 via2 via3 sealvia2 sealvia3}
        m4 Metal4 {metal4 rmetal4 via3 via4 sealvia3 sealvia4}
        m5 Metal5 {metal5 rm5 via4 via5 m5fill mimcap mimcapcontact sealvia4 sealvia5}
        tm2 TopMetal2 {metal7 rm7 via6 m7fill}
    }

    # rule, wider than, run above, space (um)
    variable wide {
        m1 {M1.e 0.3 1.0 0.22 M1.f 10.0 10.0 0.6}
        m2 {M2.e 0.39 1.0 0.24 M2.f 10.0 10.0 0.6}
        m3 {M3.e 0.39 1.0 0.24 M3.f 10.0 10.0 0.6}
        m4 {M4.e 0.39 1.0 0.24 M4.f 10.0 10.0 0.6}
        m5 {M5.e 0.39 1.0 0.24 M5.f 10.0 10.0 0.6}
        tm2 {TM2.bR 5.0 50.0 5.0}
    }

    variable latchup 20.0
    variable tolerance 0.001
    variable most_boxes 2000000
}

proc rules::fail {path problem} {
    return -code error -errorcode {RULES} "$path: $problem"
}

# reader

proc rules::read_flat {path} {
    variable lambda
    if {![file isfile $path]} {
        fail $path "no such file"
    }
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail $path "empty file"
    }

    set lines [split [string map {\r ""} $text] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        fail $path "not a magic file (first line \"[string range [lindex $lines 0] 0 40]\")"
    }
    set tech ""
    set scale {1 1}
    set layer ""
    set layers [dict create]
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
                break
            }
            set layer $section
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tech {
                set tech [lindex $words 1]
            }
            magscale {
                set scale [lrange $words 1 end]
                if {[llength $scale] != 2 || ![string is integer -strict [lindex $scale 0]]
                        || ![string is integer -strict [lindex $scale 1]]
                        || [lindex $scale 0] <= 0 || [lindex $scale 1] <= 0} {
                    fail $path "bad magscale at line $number"
                }
            }
            timestamp {}
            rect {
                if {$layer eq "" || $layer in {labels properties}} {
                    fail $path "rect outside a layer at line $number"
                }
                if {[llength $words] != 5} {
                    fail $path "bad rect at line $number"
                }
                foreach value [lrange $words 1 4] {
                    if {![string is integer -strict $value]} {
                        fail $path "bad rect at line $number"
                    }
                }
                lassign [lrange $words 1 4] x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    fail $path "empty rect at line $number"
                }
                dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            }
            tri {
                fail $path "non-Manhattan shape at line $number"
            }
            use {
                fail $path "not flat (use at line $number)"
            }
            rlabel - flabel - label - port - string {
                if {$layer ni {labels properties}} {
                    fail $path "[lindex $words 0] outside its section at line $number"
                }
            }
            default {
                fail $path "unreadable line $number \"[string range $line 0 40]\""
            }
        }
    }
    if {!$ended} {
        fail $path "truncated (no << end >>)"
    }
    if {![dict exists $lambda $tech]} {
        fail $path "unknown technology \"$tech\""
    }
    lassign $scale numerator denominator
    set unit [expr {[dict get $lambda $tech] * $numerator / double($denominator)}]
    return [dict create unit $unit layers $layers]
}

proc rules::gather {layers types} {
    set rects {}
    foreach type $types {
        if {[dict exists $layers $type]} {
            lappend rects {*}[dict get $layers $type]
        }
    }
    return $rects
}

# interval sets, sorted and disjoint

proc rules::merge_intervals {intervals} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval lo hi
        if {$hi <= $lo} {
            continue
        }
        if {[llength $merged] && $lo <= [lindex $merged end 1]} {
            if {$hi > [lindex $merged end 1]} {
                lset merged end 1 $hi
            }
        } else {
            lappend merged [list $lo $hi]
        }
    }
    return $merged
}

proc rules::interval_difference {first second} {
    set result {}
    set index 0
    set count [llength $second]
    foreach interval $first {
        lassign $interval lo hi
        while {$index < $count && [lindex $second $index 1] <= $lo} {
            incr index
        }
        set cut $index
        while {$cut < $count && [lindex $second $cut 0] < $hi} {
            lassign [lindex $second $cut] clo chi
            if {$clo > $lo} {
                lappend result [list $lo $clo]
            }
            set lo [expr {max($lo, $chi)}]
            incr cut
        }
        if {$lo < $hi} {
            lappend result [list $lo $hi]
        }
    }
    return $result
}

proc rules::interval_combine {op first second} {
    switch -- $op {
        or {
            return [merge_intervals [concat $first $second]]
        }
        not {
            return [interval_difference $first $second]
        }
        and {
            return [interval_difference $first [interval_difference $first $second]]
        }
    }
}

# rectangle sets, by horizontal slabs

# one entry per slab between successive y values: ylo yhi and the
# x intervals of each set
proc rules::slabs {sets} {
    set ys {}
    set sorted {}
    foreach rects $sets {
        foreach rect $rects {
            lappend ys [lindex $rect 1] [lindex $rect 3]
        }
        lappend sorted [lsort -real -index 1 $rects]
    }
    set ys [lsort -real -unique $ys]

    set count [llength $sets]
    set next [lrepeat $count 0]
    set active [lrepeat $count {}]
    set result {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set ylo [lindex $ys $i]
        set yhi [lindex $ys $i+1]
        set entry [list $ylo $yhi]
        for {set s 0} {$s < $count} {incr s} {
            set rects [lindex $sorted $s]
            set kept {}
            foreach rect [lindex $active $s] {
                if {[lindex $rect 3] > $ylo} {
                    lappend kept $rect
                }
            }
            set position [lindex $next $s]
            while {$position < [llength $rects] && [lindex $rects $position 1] <= $ylo} {
                set rect [lindex $rects $position]
                if {[lindex $rect 3] > $ylo} {
                    lappend kept $rect
                }
                incr position
            }
            lset next $s $position
            lset active $s $kept
            set intervals {}
            foreach rect $kept {
                lappend intervals [list [lindex $rect 0] [lindex $rect 2]]
            }
            lappend entry [merge_intervals $intervals]
        }
        lappend result $entry
    }
    return $result
}

# stack slab intervals into rectangles, joining equal intervals of adjacent slabs
proc rules::stack {slabs} {
    set rects {}
    set open [dict create]
    set last ""
    foreach slab $slabs {
        lassign $slab ylo yhi intervals
        set current [dict create]
        foreach interval $intervals {
            if {[dict exists $open $interval]} {
                dict set current $interval [dict get $open $interval]
                dict unset open $interval
            } else {
                dict set current $interval $ylo
            }
        }
        dict for {interval start} $open {
            lappend rects [list [lindex $interval 0] $start [lindex $interval 1] $ylo]
        }
        set open $current
        set last $yhi
    }
    dict for {interval start} $open {
        lappend rects [list [lindex $interval 0] $start [lindex $interval 1] $last]
    }
    return $rects
}

proc rules::boolean {op first second} {
    set slabs {}
    foreach slab [slabs [list $first $second]] {
        lassign $slab ylo yhi a b
        lappend slabs [list $ylo $yhi [interval_combine $op $a $b]]
    }
    return [stack $slabs]
}

proc rules::union {rects} {
    return [boolean or $rects {}]
}

proc rules::grow {rects amount} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
                [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
    }
    return $result
}

proc rules::bbox {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Parts of the set that lie in a square wider than width, as the kit's deck finds
# them (size down by half the width, then up). A line of exactly that width vanishes.
proc rules::opening {rects width} {
    if {![llength $rects]} {
        return {}
    }
    set half [expr {$width / 2.0}]
    set frame [grow [list [bbox $rects]] [expr {$width + 1}]]
    set outside [boolean not $frame $rects]
    set core [boolean not $frame [grow $outside $half]]
    return [union [grow $core $half]]
}

proc rules::components {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set order [lsort -real -index 0 -indices $rects]
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a]
        lassign [lindex $rects $i] x1 y1 x2 y2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b]
            lassign [lindex $rects $j] u1 v1 u2 v2
            if {$u1 > $x2} {
                break
            }
            # touching along a side joins, meeting at a corner does not
            set dx [expr {min($x2, $u2) - max($x1, $u1)}]
            set dy [expr {min($y2, $v2) - max($y1, $v1)}]
            if {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)} {
                set ri $i
                while {[lindex $parent $ri] != $ri} {
                    set ri [lindex $parent $ri]
                }
                set rj $j
                while {[lindex $parent $rj] != $rj} {
                    set rj [lindex $parent $rj]
                }
                lset parent $ri $rj
            }
        }
    }
    set roots 0
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $parent $i] == $i} {
            incr roots
        }
    }
    return $roots
}

# edges facing +x and -x, as {x ylo yhi}, joined where collinear
proc rules::vertical_edges {rects} {
    set swapped {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend swapped [list $y1 $x1 $y2 $x2]
    }
    set east {}
    set west {}
    set below {}
    set slabs [slabs [list $swapped]]
    lappend slabs [list [lindex $slabs end 1] {} {}]
    foreach slab $slabs {
        set x [lindex $slab 0]
        set above [lindex $slab 2]
        foreach interval [interval_difference $below $above] {
            lappend east [list $x {*}$interval]
        }
        foreach interval [interval_difference $above $below] {
            lappend west [list $x {*}$interval]
        }
        set below $above
    }
    return [list $east $west]
}

# mirror or turn a rectangle so that the given side faces +x
proc rules::turn {side rect} {
    lassign $rect x1 y1 x2 y2
    switch -- $side {
        east {return $rect}
        west {return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]}
        north {return [list $y1 $x1 $y2 $x2]}
        south {return [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]}
    }
}

proc rules::unturn {side x y} {
    switch -- $side {
        east {return [list $x $y]}
        west {return [list [expr {-$x}] $y]}
        north {return [list $y $x]}
        south {return [list $y [expr {-$x}]]}
    }
}

# wide-metal spacing

# buckets of rectangles along y, for the shielding test
proc rules::bucket {rects size} {
    set buckets [dict create]
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set b [expr {int(floor($y1 / $size))}]} {$b <= int(floor($y2 / $size))} {incr b} {
            dict lappend buckets $b $index
        }
        incr index
    }
    return $buckets
}

# longest part of ylo..yhi that no metal hides between x = near and x = far
proc rules::open_run {metal buckets size near far ylo yhi} {
    set hidden {}
    set seen [dict create]
    for {set b [expr {int(floor($ylo / $size))}]} {$b <= int(floor($yhi / $size))} {incr b} {
        if {![dict exists $buckets $b]} {
            continue
        }
        foreach index [dict get $buckets $b] {
            if {[dict exists $seen $index]} {
                continue
            }
            dict set seen $index 1
            lassign [lindex $metal $index] x1 y1 x2 y2
            if {$x1 < $far && $x2 > $near && $y1 < $yhi && $y2 > $ylo} {
                lappend hidden [list [expr {max($y1, $ylo)}] [expr {min($y2, $yhi)}]]
            }
        }
    }
    set run 0
    foreach interval [interval_difference [list [list $ylo $yhi]] [merge_intervals $hidden]] {
        set run [expr {max($run, [lindex $interval 1] - [lindex $interval 0])}]
    }
    return $run
}

# Every edge of a wide part is paired with each metal edge facing it, and a pair
# counts where its run, less any part hidden by metal between them, passes the limit.
proc rules::spacing {metal unit rule width run space worst_name} {
    upvar 1 $worst_name worst
    set snap [expr {64.0 / $unit}]
    set width [expr {round($width * $snap) / 64.0}]
    set run [expr {round($run * $snap) / 64.0}]
    set space [expr {round($space * $snap) / 64.0}]

    set wide [opening $metal $width]
    if {![llength $wide]} {
        return 0
    }
    foreach side {east west north south} {
        set turned {}
        foreach rect $metal {
            lappend turned [turn $side $rect]
        }
        set size [expr {2.0 / $unit}]
        set buckets [bucket $turned $size]
        set facing [lindex [vertical_edges $turned] 1]
        set facing [lsort -real -index 0 $facing]
        set positions {}
        foreach edge $facing {
            lappend positions [lindex $edge 0]
        }
        set turned_wide {}
        foreach rect $wide {
            lappend turned_wide [turn $side $rect]
        }
        foreach edge [lindex [vertical_edges $turned_wide] 0] {
            lassign $edge xe ylo yhi
            set start [lsearch -sorted -real -bisect $positions $xe]
            incr start
            for {set k $start} {$k < [llength $facing]} {incr k} {
                lassign [lindex $facing $k] xf flo fhi
                set gap [expr {$xf - $xe}]
                if {$gap <= 0} {
                    continue
                }
                set margin [expr {($gap - $space) * $unit}]
                if {[dict exists $worst margin] && $margin >= [dict get $worst margin]} {
                    break
                }
                set lo [expr {max($ylo, $flo)}]
                set hi [expr {min($yhi, $fhi)}]
                if {$hi - $lo <= $run} {
                    continue
                }
                set open [open_run $turned $buckets $size $xe $xf $lo $hi]
                if {$open <= $run} {
                    continue
                }
                lassign [unturn $side [expr {($xe + $xf) / 2.0}] [expr {($lo + $hi) / 2.0}]] x y
                set worst [dict create margin $margin space [expr {$gap * $unit}] \
                        run [expr {$open * $unit}] rule $rule x [expr {$x * $unit}] \
                        y [expr {$y * $unit}]]
            }
        }
    }
    return [components $wide]
}

# latch-up distance

proc rules::distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}]
}

proc rules::gap {box rect} {
    lassign $box a1 b1 a2 b2
    lassign $rect x1 y1 x2 y2
    return [expr {hypot(max($x1 - $a2, 0, $a1 - $x2), max($y1 - $b2, 0, $b1 - $y2))}]
}

# no point of the box is further from this tie than the result
proc rules::reach {box rect} {
    lassign $box a1 b1 a2 b2
    set far 0
    foreach {x y} [list $a1 $b1 $a2 $b1 $a1 $b2 $a2 $b2] {
        set far [expr {max($far, [distance $x $y $rect])}]
    }
    return $far
}

proc rules::nearest {x y ties} {
    set best Inf
    foreach rect $ties {
        set best [expr {min($best, [distance $x $y $rect])}]
    }
    return $best
}

# ties that can be nearest somewhere in the box, and the bound they give
proc rules::candidates {box ties} {
    set bound Inf
    foreach rect $ties {
        set bound [expr {min($bound, [reach $box $rect])}]
    }
    set kept {}
    foreach rect $ties {
        if {[gap $box $rect] <= $bound} {
            lappend kept $rect
        }
    }
    return [list $bound $kept]
}

# Branch and bound over each N+ box: the distance to the nearest tie is the lower
# bound at sampled points (corners and centres), and a box is split until its upper
# bound is within the tolerance of the worst point found.
proc rules::latchup {nplus ties unit} {
    variable tolerance
    variable most_boxes
    set slack [expr {$tolerance / $unit}]
    set visited 0
    set worst [dict create distance -1 x 0 y 0]

    set boxes {}
    foreach box $nplus {
        lassign [candidates $box $ties] bound kept
        lappend boxes [list $bound $box $kept]
    }
    foreach entry [lsort -real -decreasing -index 0 $boxes] {
        set stack [list [lrange $entry 1 2]]
        while {[llength $stack]} {
            lassign [lindex $stack end] box kept
            set stack [lrange $stack 0 end-1]
            if {[incr visited] > $most_boxes} {
                error "LU.b gave up after $most_boxes boxes"
            }
            lassign [candidates $box $kept] bound kept
            if {$bound <= [dict get $worst distance] + $slack} {
                continue
            }
            lassign $box x1 y1 x2 y2
            set xm [expr {($x1 + $x2) / 2.0}]
            set ym [expr {($y1 + $y2) / 2.0}]
            foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $xm $ym] {
                set d [nearest $x $y $kept]
                if {$d > [dict get $worst distance]} {
                    set worst [dict create distance $d x $x y $y]
                }
            }
            if {$bound <= [dict get $worst distance] + $slack} {
                continue
            }
            set width [expr {$x2 - $x1}]
            set height [expr {$y2 - $y1}]
            if {$width >= 2 * $height} {
                lappend stack [list [list $x1 $y1 $xm $y2] $kept] [list [list $xm $y1 $x2 $y2] $kept]
            } elseif {$height >= 2 * $width} {
                lappend stack [list [list $x1 $y1 $x2 $ym] $kept] [list [list $x1 $ym $x2 $y2] $kept]
            } else {
                foreach quarter [list [list $x1 $y1 $xm $ym] [list $xm $y1 $x2 $ym] \
                                     [list $x1 $ym $xm $y2] [list $xm $ym $x2 $y2]] {
                    lappend stack [list $quarter $kept]
                }
            }
        }
    }
    return [dict create distance [expr {[dict get $worst distance] * $unit}] \
            x [expr {[dict get $worst x] * $unit}] y [expr {[dict get $worst y] * $unit}]]
}

# both rules on one flat file

proc rules::check {path} {
    variable nplus
    variable ties
    variable wells
    variable metals
    variable wide
    variable latchup

    set flat [read_flat $path]
    set unit [dict get $flat unit]
    set layers [dict get $flat layers]

    set well [union [gather $layers $wells]]
    set active [boolean not [gather $layers $nplus] $well]
    set taps [boolean not [gather $layers $ties] $well]
    if {![llength $active]} {
        fail $path "no N+ diffusion outside a well"
    }
    if {![llength $taps]} {
        fail $path "no substrate tie outside a well"
    }

    set figures {}
    set violations {}
    set worst [latchup $active $taps $unit]
    foreach field {distance x y} {
        set $field [dict get $worst $field]
    }
    lappend figures lub_worst_um $distance lub_at_x_um $x lub_at_y_um $y
    if {$distance > $latchup + 1e-9} {
        lappend violations [format "LU.b: N+ at (%.3f, %.3f) um is %.3f um from the nearest tie, above %g um" \
                $x $y $distance $latchup]
    }

    foreach {key name types} $metals {
        set metal [union [gather $layers $types]]
        set lines 0
        set worst [dict create]
        foreach {rule width run space} [dict get $wide $key] {
            set count [spacing $metal $unit $rule $width $run $space worst]
            if {$rule eq [lindex [dict get $wide $key] 0]} {
                set lines $count
            }
        }
        lappend figures ${key}_wide_lines $lines
        if {![dict size $worst]} {
            continue
        }
        foreach field {margin space run rule x y} {
            set $field [dict get $worst $field]
        }
        lappend figures ${key}_margin_um $margin ${key}_space_um $space \
                ${key}_at_x_um $x ${key}_at_y_um $y
        if {$margin < -1e-9} {
            lappend violations [format "%s: %s space %.3f um at (%.3f, %.3f) um over a run of %.3f um, %.3f um short" \
                    $rule $name $space $x $y $run [expr {-$margin}]]
        }
    }
    return [dict create figures $figures violations $violations]
}

proc rules::main {arguments} {
    variable usage
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr $usage
        return 2
    }
    set path [lindex $arguments 0]
    if {[catch {check $path} result details]} {
        if {[dict get $details -errorcode] ne "RULES"} {
            set result "$path: $result"
        }
        puts stderr "rules: $result"
        return 2
    }
    foreach {name value} [dict get $result figures] {
        if {[string match *_wide_lines $name]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.3f" $name $value]
        }
    }
    foreach violation [dict get $result violations] {
        puts stderr "rules: $path: $violation"
    }
    return [expr {[llength [dict get $result violations]] > 0}]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [rules::main $::argv]
}
