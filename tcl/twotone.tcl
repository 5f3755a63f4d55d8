#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

# The two-tone window starts at 36 ns because the IF offset still settles by a
# few microvolts before then, which lifts the product bins by up to 1 dB.
namespace eval twotone {
    variable defaults {-flo 2.44e9 -rf1 2.47e9 -rf2 2.48e9 -start 36e-9 -freq 2.44e9 -label ""}
    variable usage {usage: tclsh twotone.tcl iip3 FILE... [-label TEXT] [-flo F] [-rf1 F] [-rf2 F] [-start T]
       tclsh twotone.tcl gain ON QUADRATURE OFF -t0 T0 -dwell TD -steps N -hold TS [-label TEXT] [-freq F]
defaults: -flo 2.44e9 -rf1 2.47e9 -rf2 2.48e9 -start 36e-9 -freq 2.44e9 (Hz, s)}
}

proc twotone::dbm {amplitude} {
    return [expr {10.0 * log10($amplitude ** 2 / (8.0 * 50.0) / 1e-3)}]
}

proc twotone::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc twotone::megahertz {freq} {
    return [format %.6g [expr {$freq / 1e6}]]
}

# IF tones and third-order products of the two RF tones

proc twotone::plan {options} {
    foreach name {flo rf1 rf2 start} {
        set $name [dict get $options -$name]
    }
    set spacing [expr {abs($rf2 - $rf1)}]
    if {!($spacing > 0)} {
        error "the RF tones must differ"
    }
    set if1 [expr {abs($rf1 - $flo)}]
    set if2 [expr {abs($rf2 - $flo)}]
    set low [expr {abs(2.0 * $if1 - $if2)}]
    set high [expr {abs(2.0 * $if2 - $if1)}]
    set window [expr {1.0 / $spacing}]

    # The window must hold whole periods of every tone, or the products pick up
    # the fundamentals.
    foreach freq [list $flo $rf1 $rf2 $if1 $if2 $low $high] {
        set periods [expr {$freq * $window}]
        if {!($freq > 0) || abs($periods - round($periods)) > 1e-6} {
            error "a window of [format %g $window] s holds no whole number of periods at [megahertz $freq] MHz"
        }
    }
    return [dict create rf [list $rf1 $rf2] fundamentals [list $if1 $if2] \
            products [list $low $high] start $start stop [expr {$start + $window}]]
}

proc twotone::if_amplitude {plot freq start stop} {
    return [measure::difference [measure::plot_phasor $plot ifp $freq $start $stop] \
            [measure::plot_phasor $plot ifn $freq $start $stop]]
}

# a tone more than 6 dB below the other counts as missing
proc twotone::present {path kind freqs amplitudes} {
    set largest [tcl::mathfunc::max {*}$amplitudes]
    foreach freq $freqs amplitude $amplitudes {
        if {!($amplitude > 0.5 * $largest)} {
            measure::fail $path "no $kind tone at [megahertz $freq] MHz"
        }
    }
}

# {pin_dbm fund_dbv im3_dbv} of one level, per tone
proc twotone::level {path plan} {
    set plot [measure::transient $path]
    dict with plan {}

    set sources [lmap freq $rf {
        lindex [measure::plot_tone $plot rfs $freq $start $stop] 0
    }]
    present $path source $rf $sources
    set imbalance [expr {abs([dbm [lindex $sources 0]] - [dbm [lindex $sources 1]])}]
    if {$imbalance > 0.1} {
        measure::fail $path "source tones differ by [format %.2f $imbalance] dB"
    }

    set tones [lmap freq $fundamentals {if_amplitude $plot $freq $start $stop}]
    present $path IF $fundamentals $tones
    set products [lmap freq $products {if_amplitude $plot $freq $start $stop}]
    if {!([tcl::mathfunc::min {*}$products] > 0)} {
        measure::fail $path "no third-order product"
    }

    set power [dbm [expr {sqrt([average [lmap amplitude $sources {expr {$amplitude ** 2}}]])}]]
    return [list $power [expr {20.0 * log10([average $tones])}] \
            [expr {20.0 * log10([average $products])}]]
}

# levels is a list of {pin_dbm fund_dbv im3_dbv}
proc twotone::intercept {levels} {
    if {[llength $levels] < 2} {
        error "[llength $levels] level(s), the fit needs at least two"
    }
    set pins [lmap level $levels {lindex $level 0}]
    set fundamentals [lmap level $levels {lindex $level 1}]
    set products [lmap level $levels {lindex $level 2}]
    if {[llength [lsort -unique -real $pins]] < [llength $pins]} {
        error "two levels share an input power"
    }
    set linear [average [lmap pin $pins out $fundamentals {expr {$out - $pin}}]]
    set cubic [average [lmap pin $pins out $products {expr {$out - 3.0 * $pin}}]]
    set iip3 [expr {($linear - $cubic) / 2.0}]
    return [dict create iip3_dbm $iip3 oip3_dbv [expr {$iip3 + $linear}] \
            slope1 [lindex [fit::line $pins $fundamentals] 1] \
            slope3 [lindex [fit::line $pins $products] 1]]
}

proc twotone::iip3 {files options} {
    set plan [plan $options]
    set levels {}
    set levels [lsort -real -index 0 [lmap path $files {level $path $plan}]]
    if {[catch {intercept $levels} fit]} {
        error "[join $files {, }]: $fit"
    }
    set lines [lmap level $levels {list tone {*}$level}]
    lappend lines [list iip3 {*}[dict values $fit]]
    return $lines
}

# gain against input power, stepped in one run as in the compress bench

proc twotone::gain {files options} {
    set freq [dict get $options -freq]
    foreach option {-t0 -dwell -steps -hold} {
        set [string range $option 1 end] [dict get $options $option]
    }
    set plots [lmap path $files {measure::transient $path}]
    set on [lindex $plots 0]

    set points {}
    for {set step 0} {$step < $steps} {incr step} {
        set stop [expr {$t0 + ($step + 1) * $dwell}]
        set start [expr {$stop - $dwell + $hold}]
        set source [lindex [measure::plot_tone $on rfs $freq $start $stop] 0]
        if {!($source > 0)} {
            measure::fail [dict get $on path] "no rfs signal in step $step"
        }
        lappend points [list [dbm $source] [zeroif_gain $plots $freq $start $stop]]
    }

    if {[catch {compression $points} p1db]} {
        measure::fail [dict get $on path] $p1db
    }
    set lines [lmap point $points {list gain {*}$point}]
    lappend lines [list p1db $p1db]
    return $lines
}

# The LO leaks onto the RF pin at the RF frequency, so the pin phasor of the
# RF-off run is subtracted before the gain is formed. Without this the gain
# reads 0.6 dB high at -40 dBm in the high-linearity range.
proc twotone::zeroif_gain {plots freq start stop} {
    lassign $plots on quadrature off
    set means [lmap plot $plots {
        expr {[measure::plot_mean $plot ifp $freq $start $stop]
                - [measure::plot_mean $plot ifn $freq $start $stop]}
    }]
    set pin [measure::difference [measure::plot_phasor $on rf $freq $start $stop] \
            [measure::plot_phasor $off rf $freq $start $stop]]
    try {
        return [dict get [measure::zeroif_gain {*}$means $pin] gain_db]
    } on error message {
        measure::fail [dict get $on path] $message
    }
}

# input power where the gain first falls 1 dB below the first step's
proc twotone::compression {points} {
    set target [expr {[lindex $points 0 1] - 1.0}]
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $point power gain
        if {$gain <= $target} {
            lassign $previous low above
            return [expr {$low + ($power - $low) * ($above - $target) / ($above - $gain)}]
        }
        set previous $point
    }
    error "the gain stays within 1 dB of the first step up to [format %.1f [lindex $previous 0]] dBm"
}

# command line

proc twotone::parse {arguments} {
    variable defaults
    set options $defaults
    set allowed [dict create iip3 {-flo -rf1 -rf2 -start -label} \
            gain {-t0 -dwell -steps -hold -freq -label}]
    set arguments [lassign $arguments command]
    if {![dict exists $allowed $command]} {
        error "unknown command \"$command\""
    }
    set targets {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            lappend targets $word
            continue
        }
        if {$word ni [dict get $allowed $command]} {
            error "unknown option $word"
        }
        if {![llength $arguments]} {
            error "option $word needs a value"
        }
        set arguments [lassign $arguments value]
        if {$word ne "-label" && ![string is double -strict $value]} {
            error "option $word needs a number, got \"$value\""
        }
        dict set options $word $value
    }

    if {$command eq "iip3"} {
        if {![llength $targets]} {
            error "missing FILE"
        }
        return [list $command $targets $options]
    }
    if {[llength $targets] != 3} {
        error "gain takes three files (RF at 0 and 90 degrees, RF off), got [llength $targets]"
    }
    foreach option {-t0 -dwell -steps -hold} {
        if {![dict exists $options $option]} {
            error "gain needs $option"
        }
    }
    if {![string is integer -strict [dict get $options -steps]]
            || [dict get $options -steps] < 2} {
        error "-steps needs an integer of at least 2"
    }
    if {!([dict get $options -dwell] > [dict get $options -hold])} {
        error "-dwell must be longer than -hold"
    }
    return [list $command $targets $options]
}

proc twotone::main {arguments} {
    variable usage
    if {[catch {parse $arguments} parsed]} {
        puts stderr "twotone: $parsed\n$usage"
        return 1
    }
    lassign $parsed command files options
    if {[catch {$command $files $options} lines]} {
        puts stderr "twotone: $lines"
        return 1
    }

    # Check every figure before printing any, so a bad run prints none.
    foreach line $lines {
        foreach value [lrange $line 1 end] {
            if {![measure::finite $value]} {
                puts stderr "twotone: [join $files {, }]: [lindex $line 0] is not a finite number ($value)"
                return 1
            }
        }
    }
    set label [dict get $options -label]
    foreach line $lines {
        set values [lmap value [lrange $line 1 end] {format %.3f $value}]
        puts [join [list [lindex $line 0] {*}[string trim $label] {*}$values]]
    }
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [twotone::main $::argv]
}
