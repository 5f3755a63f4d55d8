#!/usr/bin/env tclsh

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
    variable defaults {-freq 2.44e9 -settle 10e-9 -fif 2e6}
    variable usage {usage: tclsh measure.tcl zeroif DIR [-freq F] [-settle T]
       tclsh measure.tcl compress DIR -t0 T0 -dwell TD -steps N -hold TS [-freq F]
       tclsh measure.tcl idle DIR [-freq F] [-settle T]
       tclsh measure.tcl settle DIR -stop T [-freq F] [-settle T]
       tclsh measure.tcl if2mhz FILE [-fif F] [-freq F] [-settle T]
defaults: -freq 2.44e9 -settle 10e-9 -fif 2e6 (Hz, s)}
}

proc measure::fail {path problem} {
    return -code error -errorcode {MEASURE} "$path: $problem"
}

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} ok]} {
        return 0
    }
    return $ok
}

# raw file reader

proc measure::canonical {name} {
    set name [string tolower [string trim $name]]
    if {[regexp {^v\((.*)\)$} $name -> inner]} {
        return $inner
    }
    if {[regexp {^i\((.*)\)$} $name -> inner]} {
        return "$inner#branch"
    }
    return $name
}

proc measure::read_raw {path} {
    if {![file exists $path]} {
        fail $path "file not found"
    }
    if {[catch {open $path rb} channel]} {
        fail $path "cannot open ($channel)"
    }
    set bytes [read $channel]
    close $channel

    set plots {}
    set position 0
    while {[regexp -indices -start $position {\S} $bytes found]} {
        set position [lindex $found 0]
        lappend plots [read_plot $path $bytes position]
    }
    if {![llength $plots]} {
        fail $path "empty file"
    }
    return $plots
}

proc measure::header_line {path bytes positionName} {
    upvar 1 $positionName position
    set eol [string first "\n" $bytes $position]
    if {$eol < 0} {
        fail $path "truncated header"
    }
    set line [string trim [string range $bytes $position $eol-1]]
    set position [expr {$eol + 1}]
    return $line
}

proc measure::quote {text} {
    set text [regsub -all {[^[:print:]]} [string range $text 0 39] ?]
    return "\"$text\""
}

proc measure::read_plot {path bytes positionName} {
    upvar 1 $positionName position
    set header [dict create]
    set names {}

    # header
    while 1 {
        set line [header_line $path $bytes position]
        if {$line in {Binary: Values:}} {
            break
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            fail $path "garbled header line [quote $line]"
        }
        set key [string tolower $key]
        if {$key in {"no. variables" "no. points"} && ![string is digit -strict $value]} {
            fail $path "garbled header line [quote $line]"
        }
        if {$key eq "variables"} {
            if {![dict exists $header "no. variables"]} {
                fail $path "Variables: comes before No. Variables:"
            }
            set count [dict get $header "no. variables"]
            for {set index 0} {$index < $count} {incr index} {
                set line [header_line $path $bytes position]

                # noise contributions carry spaces in their names, so fields are split at tabs
                set fields {}
                foreach field [split $line \t] {
                    if {[string trim $field] ne ""} {
                        lappend fields [string trim $field]
                    }
                }
                if {[llength $fields] < 3} {
                    set fields [regexp -all -inline {\S+} $line]
                }
                lassign $fields number name
                if {[llength $fields] < 3 || ![string is digit -strict $number]
                        || $number != $index} {
                    fail $path "garbled variable line [quote $line]"
                }
                lappend names $name
            }
        }
        dict set header $key $value
    }
    foreach key {Title Plotname Flags "No. Variables" "No. Points" Variables} {
        if {![dict exists $header [string tolower $key]]} {
            fail $path "missing header line \"$key:\""
        }
    }
    set nvars [scan [dict get $header "no. variables"] %d]
    set npoints [scan [dict get $header "no. points"] %d]
    if {$nvars < 1} {
        fail $path "plot without variables"
    }
    set flags [string tolower [dict get $header flags]]
    set complex [expr {"complex" in $flags}]
    if {!$complex && "real" ni $flags} {
        fail $path "garbled header \"Flags: $flags\""
    }

    # data
    set parts [expr {$complex ? 2 : 1}]
    if {$line eq "Binary:"} {
        set count [expr {$npoints * $nvars * $parts}]
        set available [expr {([string length $bytes] - $position) / 8}]
        if {$available < $count} {
            fail $path "truncated data: [expr {$available / ($nvars * $parts)}]\
                    of $npoints points"
        }
        binary scan $bytes @${position}d$count flat
        incr position [expr {8 * $count}]
        set columns [deinterleave $flat [expr {$nvars * $parts}]]
    } else {
        if {[regexp -indices -start $position {\n[A-Za-z]} $bytes found]} {
            set end [lindex $found 0]
        } else {
            set end [string length $bytes]
        }
        set tokens [regexp -all -inline {\S+} [string range $bytes $position $end-1]]
        set position $end
        set stride [expr {$nvars + 1}]
        if {[llength $tokens] < $npoints * $stride} {
            fail $path "truncated data: [expr {[llength $tokens] / $stride}]\
                    of $npoints points"
        }
        if {[llength $tokens] > $npoints * $stride} {
            fail $path "garbled data: more values than $npoints points"
        }
        set columns [lassign [deinterleave $tokens $stride] indices]
        set point 0
        foreach index $indices {
            if {$index ne $point} {
                fail $path "garbled data: point $point is numbered [quote $index]"
            }
            incr point
        }
        if {$complex} {
            set split {}
            foreach column $columns {
                set real {}
                set imaginary {}
                foreach value $column {
                    set parts [split $value ,]
                    if {[llength $parts] != 2} {
                        fail $path "garbled complex value [quote $value]"
                    }
                    lappend real [lindex $parts 0]
                    lappend imaginary [lindex $parts 1]
                }
                lappend split $real $imaginary
            }
            set columns $split
        }
    }

    # vectors
    set vectors [dict create]
    foreach name $names {
        if {$complex} {
            set columns [lassign $columns real imaginary]
            check_numbers $path $name $real
            check_numbers $path $name $imaginary
            set values [lmap re $real im $imaginary {list $re $im}]
        } else {
            set columns [lassign $columns values]
            check_numbers $path $name $values
        }
        set key [canonical $name]
        if {![dict exists $vectors $key]} {
            dict set vectors $key $values
        }
    }
    return [dict create path $path plotname [dict get $header plotname] \
            complex $complex npoints $npoints names $names vectors $vectors]
}

# Split a point-major list into one list per variable. The loop is built as
# a lambda so that it gets compiled with local variables, which is about 50
# times faster than a foreach with a computed variable list.
proc measure::deinterleave {flat stride} {
    set names {}
    set script {}
    set body {}
    set result list
    for {set index 0} {$index < $stride} {incr index} {
        lappend names value$index
        append script "set column$index {}\n"
        append body "lappend column$index \$value$index\n"
        append result " \$column$index"
    }
    append script "foreach {$names} \$flat {\n$body}\n$result"
    return [apply [list flat $script] $flat]
}

proc measure::check_numbers {path name values} {
    if {![catch {::tcl::mathop::+ 0.0 {*}$values} sum] && [finite $sum]} {
        return
    }
    set point 0
    foreach value $values {
        if {![finite $value]} {
            fail $path "bad number [quote $value] at point $point of $name"
        }
        incr point
    }
    fail $path "values of $name overflow"
}

proc measure::transient {path} {
    foreach plot [read_raw $path] {
        if {![dict get $plot complex]
                && [string match -nocase *transient* [dict get $plot plotname]]} {
            set time [vector $plot time]
            if {[llength $time] < 2} {
                fail $path "transient plot has fewer than two points"
            }
            set previous [lindex $time 0]
            set point 0
            foreach value $time {
                if {$value < $previous} {
                    fail $path "time is not monotonic at point $point"
                }
                set previous $value
                incr point
            }
            return $plot
        }
    }
    fail $path "no transient plot"
}

proc measure::vector {plot name} {
    set key [canonical $name]
    if {![dict exists $plot vectors $key]} {
        fail [dict get $plot path] "no vector $name in [dict get $plot plotname]"
    }
    return [dict get $plot vectors $key]
}

# whole-period window and integration

proc measure::window {time freq start {stop ""}} {
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$stop eq ""} {
        set stop $last
    }
    if {$start < $first} {
        set start $first
    }

    # Allow a computed stop time to overshoot the last point by rounding.
    if {$stop > $last} {
        if {$stop - $last > 1e-3 / $freq} {
            error "window end $stop s is past the last point at $last s"
        }
        set stop $last
    }
    set periods [expr {int(floor(($stop - $start) * $freq + 1e-9))}]
    if {$periods < 1} {
        error "window from $start s to $stop s is shorter than one period at $freq Hz"
    }
    return [list [expr {$stop - $periods / double($freq)}] $stop $periods]
}

proc measure::interpolate {time values index at} {
    set t0 [lindex $time $index]
    set x0 [lindex $values $index]
    if {$at == $t0} {
        return $x0
    }
    set t1 [lindex $time $index+1]
    set x1 [lindex $values $index+1]
    return [expr {$x0 + ($x1 - $x0) * ($at - $t0) / ($t1 - $t0)}]
}

# samples in [start, stop] with interpolated end points and trapezoid weights
proc measure::samples {time values start stop} {
    if {[llength $time] != [llength $values]} {
        error "time and value lists differ in length"
    }
    set low [lsearch -sorted -real -bisect $time $start]
    set high [lsearch -sorted -real -bisect $time $stop]
    set times [list $start {*}[lrange $time $low+1 $high] $stop]
    set xs [list [interpolate $time $values $low $start] \
            {*}[lrange $values $low+1 $high] \
            [interpolate $time $values $high $stop]]
    if {[lindex $time $high] == $stop} {
        set times [lreplace $times end-1 end-1]
        set xs [lreplace $xs end-1 end-1]
    }

    set weights {}
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        lappend weights [expr {0.5 * ($t - $previous)}]
        set previous $t
    }
    lappend weights 0.0
    set before 0.0
    set index 0
    foreach half $weights {
        lset weights $index [expr {$half + $before}]
        set before $half
        incr index
    }
    return [list $times $xs $weights]
}

proc measure::phasor {time values freq start {stop ""} {harmonic 1}} {
    variable pi
    lassign [window $time $freq $start $stop] start stop
    lassign [samples $time $values $start $stop] times xs weights
    set omega [expr {2.0 * $pi * $freq * $harmonic}]
    set re 0.0
    set im 0.0
    foreach t $times x $xs w $weights {
        set re [expr {$re + $w * $x * cos($omega * $t)}]
        set im [expr {$im - $w * $x * sin($omega * $t)}]
    }
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

proc measure::polar {phasor} {
    variable pi
    lassign $phasor re im
    set phase [wrap [expr {atan2($im, $re) * 180.0 / $pi}]]
    return [list [expr {hypot($re, $im)}] $phase]
}

proc measure::tone {time values freq start {stop ""} {harmonic 1}} {
    return [polar [phasor $time $values $freq $start $stop $harmonic]]
}

proc measure::mean {time values freq start {stop ""}} {
    lassign [window $time $freq $start $stop] start stop
    lassign [samples $time $values $start $stop] times xs weights
    set sum 0.0
    foreach x $xs w $weights {
        set sum [expr {$sum + $w * $x}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# figures

proc measure::wrap {degrees} {
    return [expr {$degrees - 360.0 * ceil(($degrees - 180.0) / 360.0)}]
}

proc measure::zeroif_gain {d0 d90 doff amplitude} {
    variable pi
    if {!($amplitude > 0)} {
        error "RF amplitude $amplitude is not positive"
    }
    set i [expr {$d0 - $doff}]
    set q [expr {$d90 - $doff}]
    set k [expr {hypot($i, $q)}]
    if {$k == 0} {
        error "no IF response"
    }
    set gain [expr {$k / $amplitude}]
    return [dict create gain $gain gain_db [expr {20.0 * log10($gain)}] \
            phase_deg [wrap [expr {atan2(-$q, $i) * 180.0 / $pi}]]]
}

# plus and minus are {amplitude phase_deg} of the two switch gates
proc measure::balun {plus minus} {
    lassign $plus ap pp
    lassign $minus an pn
    set difference [wrap [expr {$pp - $pn}]]
    return [dict create diff_deg $difference \
            err_deg [wrap [expr {$difference - 180.0}]] \
            imbalance_db [expr {20.0 * log10(double($ap) / $an)}]]
}

proc measure::worst_magnitude {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::smallest {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc measure::largest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# magnitude of the difference of two phasors
proc measure::difference {first second} {
    lassign $first re1 im1
    lassign $second re2 im2
    return [expr {hypot($re1 - $re2, $im1 - $im2)}]
}

# lo and los are phasors at the LO pin and at the open-circuit source node
proc measure::return_loss {lo los} {
    lassign $lo vr vi
    lassign $los sr si
    set ar [expr {$sr / 2.0}]
    set ai [expr {$si / 2.0}]
    set magnitude [expr {hypot($vr - $ar, $vi - $ai) / hypot($ar, $ai)}]
    return [expr {-20.0 * log10($magnitude)}]
}

# plot helpers, errors name the file

proc measure::plot_phasor {plot name freq start {stop ""} {harmonic 1}} {
    set values [vector $plot $name]
    try {
        return [phasor [vector $plot time] $values $freq $start $stop $harmonic]
    } on error message {
        fail [dict get $plot path] "$name: $message"
    }
}

proc measure::plot_tone {plot name freq start {stop ""}} {
    return [polar [plot_phasor $plot $name $freq $start $stop]]
}

proc measure::plot_mean {plot name freq start {stop ""}} {
    return [plot_average $plot $name [vector $plot $name] $freq $start $stop]
}

proc measure::plot_average {plot name values freq start {stop ""}} {
    try {
        return [mean [vector $plot time] $values $freq $start $stop]
    } on error message {
        fail [dict get $plot path] "$name: $message"
    }
}

proc measure::plot_zeroif {plots freq start {stop ""}} {
    lassign $plots on quadrature off
    foreach plot $plots {
        lappend means [expr {[plot_mean $plot ifp $freq $start $stop]
                - [plot_mean $plot ifn $freq $start $stop]}]
    }
    # the RF-off run's pin carries the LO leakage, which is taken off the RF pin
    set amplitude [difference [plot_phasor $on rf $freq $start $stop] \
            [plot_phasor $off rf $freq $start $stop]]
    try {
        set result [zeroif_gain {*}$means $amplitude]
    } on error message {
        fail [dict get $on path] $message
    }
    dict set result rf_pin $amplitude
    return $result
}

# subcommands, each returns a list of figure names and values

proc measure::settings {options} {
    variable defaults
    return [dict merge $defaults $options]
}

proc measure::zeroif {dir {options {}}} {
    set options [settings $options]
    set freq [dict get $options -freq]
    set settle [dict get $options -settle]
    foreach range {hg hl} {
        set plots [lmap run {0 90 off} {
            transient [file join $dir ${range}_$run.raw]
        }]
        set result($range) [plot_zeroif $plots $freq $settle]
    }
    set hg [dict get $result(hg) gain_db]
    set hl [dict get $result(hl) gain_db]
    return [list gain_hg_db $hg gain_hl_db $hl step_db [expr {$hg - $hl}] \
            phase_hg_deg [dict get $result(hg) phase_deg] \
            phase_hl_deg [dict get $result(hl) phase_deg] \
            rf_pin_mv [expr {1e3 * [dict get $result(hg) rf_pin]}]]
}

proc measure::compress {dir options} {
    set options [settings $options]
    set freq [dict get $options -freq]
    foreach option {-t0 -dwell -steps -hold} {
        if {![dict exists $options $option]} {
            error "compress needs $option"
        }
        set [string range $option 1 end] [dict get $options $option]
    }
    set plots [lmap run {0 90 off} {transient [file join $dir cmp_$run.raw]}]
    set on [lindex $plots 0]

    # per step power and gain
    set powers {}
    set gains {}
    for {set step 0} {$step < $steps} {incr step} {
        set start [expr {$t0 + $step * $dwell + $hold}]
        set stop [expr {$t0 + ($step + 1) * $dwell}]
        set swing [lindex [plot_tone $on rfs $freq $start $stop] 0]
        if {!($swing > 0)} {
            fail [dict get $on path] "no rfs signal in step $step"
        }
        lappend powers [expr {10.0 * log10($swing ** 2 / (8.0 * 50.0) / 1e-3)}]
        lappend gains [dict get [plot_zeroif $plots $freq $start $stop] gain_db]
    }

    # first step at or past 1 dB compression
    set target [expr {[lindex $gains 0] - 1.0}]
    set beyond 1
    set compressed [expr {$steps - 1}]
    set p1db [lindex $powers end]
    for {set step 1} {$step < $steps} {incr step} {
        set gain [lindex $gains $step]
        if {$gain <= $target} {
            set previous [lindex $gains $step-1]
            set low [lindex $powers $step-1]
            set high [lindex $powers $step]
            set p1db [expr {$low + ($high - $low) * ($previous - $target)
                    / ($previous - $gain)}]
            set compressed $step
            set beyond 0
            break
        }
    }

    set start [expr {$t0 + $compressed * $dwell + $hold}]
    set stop [expr {$t0 + ($compressed + 1) * $dwell}]
    # switch drains and follower outputs
    set drains {}
    set outputs {}
    foreach plot [lrange $plots 0 1] {
        foreach name {ifxp ifxn} {
            lappend drains [plot_mean $plot $name $freq $start $stop]
        }
        foreach name {ifp ifn} {
            lappend outputs [plot_mean $plot $name $freq $start $stop]
        }
    }
    return [list gain_ss_db [lindex $gains 0] p1db_dbm $p1db \
            p1db_beyond_sweep $beyond if_min_v [smallest $drains] \
            out_min_v [smallest $outputs]]
}

proc measure::idle {dir {options {}}} {
    set options [settings $options]
    set freq [dict get $options -freq]
    set settle [dict get $options -settle]
    foreach range {hg hl} {
        set plot [transient [file join $dir idle_$range.raw]]
        set offset($range) [expr {1e3 * ([plot_mean $plot ifp $freq $settle]
                - [plot_mean $plot ifn $freq $settle])}]

        set balun($range) [balun [plot_tone $plot lop $freq $settle] \
                [plot_tone $plot lon $freq $settle]]
        foreach name {gatep gaten} {
            lappend amplitudes [lindex [plot_tone $plot $name $freq $settle] 0]
        }

        set supply [lmap v [vector $plot vdd] i [vector $plot i(vdd)] {
            expr {$v * $i}
        }]
        set power($range) [expr {-1e3 * [plot_average $plot "supply power" \
                $supply $freq $settle]}]

        # switch-gate differential harmonic ratio
        foreach harmonic {1 2} {
            set gate($harmonic) [difference \
                    [plot_phasor $plot gatep $freq $settle "" $harmonic] \
                    [plot_phasor $plot gaten $freq $settle "" $harmonic]]
        }
        lappend ratios [expr {100.0 * $gate(2) / $gate(1)}]

        lappend losses [return_loss [plot_phasor $plot lo $freq $settle] \
                [plot_phasor $plot los $freq $settle]]
    }

    set offset_mv [worst_magnitude [list $offset(hg) $offset(hl)]]
    set error_deg [worst_magnitude [lmap range {hg hl} {
        dict get $balun($range) err_deg
    }]]
    set worst [expr {$error_deg == [dict get $balun(hg) err_deg] ? "hg" : "hl"}]
    set imbalance [worst_magnitude [lmap range {hg hl} {
        dict get $balun($range) imbalance_db
    }]]
    return [list offset_hg_mv $offset(hg) offset_hl_mv $offset(hl) \
            offset_mv [expr {abs($offset_mv)}] \
            balun_phase_diff_deg [dict get $balun($worst) diff_deg] \
            balun_phase_err_deg [expr {abs($error_deg)}] \
            balun_imbalance_db [expr {abs($imbalance)}] \
            power_hl_mw $power(hl) power_hg_mw $power(hg) \
            gate_amp_v [smallest $amplitudes] \
            gate_h2_pct [largest $ratios] \
            lo_rl_db [smallest $losses]]
}

# The idle window, from -settle to -stop, against a window of the same length
# at the end of a long run.
proc measure::settle {dir options} {
    set options [settings $options]
    if {![dict exists $options -stop]} {
        error "settle needs -stop"
    }
    set freq [dict get $options -freq]
    set settle [dict get $options -settle]
    set stop [dict get $options -stop]
    if {!($stop > $settle)} {
        error "-stop must come after -settle"
    }
    foreach range {hg hl} {
        set plot [transient [file join $dir settle_$range.raw]]
        set end [lindex [vector $plot time] end]
        set start [expr {$end - ($stop - $settle)}]
        if {$start < $stop} {
            fail [dict get $plot path] "run ends at $end s, too short to compare with the window up to $stop s"
        }
        set early [expr {1e3 * ([plot_mean $plot ifp $freq $settle $stop]
                - [plot_mean $plot ifn $freq $settle $stop])}]
        set late($range) [expr {1e3 * ([plot_mean $plot ifp $freq $start $end]
                - [plot_mean $plot ifn $freq $start $end])}]
        set drift($range) [expr {$early - $late($range)}]
    }
    set worst [worst_magnitude [list $drift(hg) $drift(hl)]]
    return [list settle_hg_mv $drift(hg) settle_hl_mv $drift(hl) \
            settle_mv [expr {abs($worst)}] \
            offset_end_hg_mv $late(hg) offset_end_hl_mv $late(hl)]
}

proc measure::if2mhz {file {options {}}} {
    set options [settings $options]
    set freq [dict get $options -freq]
    set fif [dict get $options -fif]
    set settle [dict get $options -settle]
    set plot [transient $file]
    set output [difference [plot_phasor $plot ifp $fif $settle] \
            [plot_phasor $plot ifn $fif $settle]]
    set input [lindex [plot_tone $plot rf $freq $settle] 0]
    if {!($output > 0 && $input > 0)} {
        fail $file "no IF or RF signal"
    }
    return [list if_amp_mv [expr {1e3 * $output}] rf_pin_mv [expr {1e3 * $input}] \
            gain_db [expr {20.0 * log10($output / $input)}]]
}

# command line

proc measure::parse {command arguments} {
    set options [dict create]
    set allowed {-freq -settle}
    switch -- $command {
        compress {lappend allowed -t0 -dwell -steps -hold}
        if2mhz {lappend allowed -fif}
        settle {lappend allowed -stop}
    }
    set target {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {$word ni $allowed} {
                error "unknown option $word"
            }
            if {![llength $arguments]} {
                error "option $word needs a value"
            }
            set arguments [lassign $arguments value]
            if {![string is double -strict $value]} {
                error "option $word needs a number, got \"$value\""
            }
            dict set options $word $value
        } elseif {$target eq ""} {
            set target $word
        } else {
            error "unexpected argument \"$word\""
        }
    }
    if {$target eq ""} {
        error "missing [expr {$command eq "if2mhz" ? "FILE" : "DIR"}]"
    }
    if {$command eq "settle" && ![dict exists $options -stop]} {
        error "settle needs -stop"
    }
    if {$command eq "compress"} {
        foreach option {-t0 -dwell -steps -hold} {
            if {![dict exists $options $option]} {
                error "compress needs $option"
            }
        }
        set steps [dict get $options -steps]
        if {![string is integer -strict $steps] || $steps < 1} {
            error "-steps needs a positive integer"
        }
    }
    foreach option {-freq -fif -dwell} {
        if {[dict exists $options $option] && !([dict get $options $option] > 0)} {
            error "$option must be positive"
        }
    }
    return [list $target $options]
}

proc measure::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    if {$command ni {zeroif compress idle settle if2mhz}} {
        puts stderr $usage
        return 1
    }
    if {[catch {parse $command $arguments} parsed]} {
        puts stderr "measure: $parsed"
        puts stderr $usage
        return 1
    }
    lassign $parsed target options
    if {[catch {$command $target $options} figures details]} {
        if {[dict get $details -errorcode] ne "MEASURE"} {
            set figures "$target: $figures"
        }
        puts stderr "measure: $figures"
        return 1
    }

    return [report measure $target $figures]
}

# Check every figure before printing any, so a bad run prints none.
proc measure::report {tool target figures} {
    foreach {name value} $figures {
        if {![finite $value]} {
            puts stderr "$tool: $target: $name is not a finite number ($value)"
            return 1
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.7g" $name $value]
    }
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [measure::main $::argv]
}
