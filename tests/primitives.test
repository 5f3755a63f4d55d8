source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi [expr {acos(-1.0)}]

# jittered time grid with a signal given as an expression of t
proc synth {stop step seed expression} {
    expr {srand($seed)}
    set times {}
    set t 0.0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $step * (0.4 + 1.2 * rand())}]
    }
    lappend times $stop
    set values [lmap t $times {expr $expression}]
    return [list $times $values]
}

# window

set steps {0.0 0.3 0.9 1.7 2.2 3.05 3.6 4.4 5.2}

test window-1.1 {whole periods ending at the last point} -body {
    lassign [measure::window $steps 1.0 0.5] start stop periods
    list [format %.9f $start] [format %.9f $stop] $periods
} -result {1.200000000 5.200000000 4}

test window-1.2 {whole periods ending at a given stop} -body {
    lassign [measure::window $steps 2.0 0.5 3.3] start stop periods
    list [format %.9f $start] [format %.9f $stop] $periods
} -result {0.800000000 3.300000000 5}

test window-1.3 {start before the first point is clamped} -body {
    lassign [measure::window $steps 1.0 -3.0] start stop periods
    list [format %.9f $start] $periods
} -result {0.200000000 5}

test window-1.4 {window shorter than one period} -body {
    measure::window $steps 1.0 4.5
} -returnCodes error -match glob -result "*shorter than one period*"

test window-1.5 {stop past the last point} -body {
    measure::window $steps 1.0 0.0 6.0
} -returnCodes error -match glob -result "*past the last point*"

test window-1.6 {stop a rounding error past the last point is accepted} -body {
    lindex [measure::window $steps 1.0 0.0 [expr {5.2 + 1e-9}]] 1
} -result 5.2

# Trapezoid integration with interpolated edges is exact for a ramp.
test mean-1.1 {mean of a ramp over an unaligned window} -body {
    measure::mean $steps $steps 1.0 0.5
} -match near -result {3.2 1e-12}

test mean-1.2 {mean of a ramp up to a given stop} -body {
    measure::mean $steps [lmap t $steps {expr {2.0 * $t - 1.0}}] 2.0 0.5 3.3
} -match near -result {3.1 1e-12}

test mean-1.3 {mean removes a large tone only over whole periods} -body {
    lassign [synth 4.6 0.02 1 {0.1 + cos(2.0 * $::pi * $t + 0.3)}] times values
    measure::mean $times $values 1.0 0.9
} -match near -result {0.1 1e-3}

# tone

proc tone_case {amplitude degrees {offset 0.0} {seed 2}} {
    set expression [format {%.17g + %.17g * cos(2.0 * $::pi * 1e9 * $t + %.17g)} \
            $offset $amplitude [expr {$degrees * $::pi / 180.0}]]
    return [synth 12e-9 2.5e-11 $seed $expression]
}

foreach {name amplitude degrees} {
    positive 0.25 40.0
    negative 1.5 -150.0
    near_180 0.1 179.0
    near_minus_180 2.0 -179.0
    zero 0.5 0.0
} {
    test tone-1.1-$name "amplitude of A cos(wt + phi), phi $degrees" -body {
        lassign [tone_case $amplitude $degrees 0.3] times values
        lindex [measure::tone $times $values 1e9 2e-9] 0
    } -match near -result [list $amplitude [expr {$amplitude * 2e-3}]]

    test tone-1.2-$name "phase of A cos(wt + phi), phi $degrees" -body {
        lassign [tone_case $amplitude $degrees 0.3] times values
        lindex [measure::tone $times $values 1e9 2e-9] 1
    } -match near -result [list $degrees 0.1]
}

test tone-1.3 {the window ends at the given stop} -body {
    lassign [synth 12e-9 2.5e-11 3 {($t < 7e-9 ? 0.2 : 0.4) * cos(2.0 * $::pi * 1e9 * $t)}] \
            times values
    list [lindex [measure::tone $times $values 1e9 1e-9 6.95e-9] 0] \
            [lindex [measure::tone $times $values 1e9 7.05e-9] 0]
} -match near -result {{0.2 0.4} 1e-3}

test tone-1.4 {harmonics use the window of the fundamental} -body {
    lassign [synth 12e-9 1e-11 4 {0.5 * cos(2.0 * $::pi * 1e9 * $t)
            + 0.05 * cos(2.0 * $::pi * 2e9 * $t - 1.0)}] times values
    lassign [measure::tone $times $values 1e9 2.3e-9 "" 2] amplitude degrees
    list [format %.3f $amplitude] [format %.1f $degrees]
} -result {0.050 -57.3}

test tone-1.5 {phasor of a sine} -body {
    lassign [synth 12e-9 2e-11 5 {0.2 * sin(2.0 * $::pi * 1e9 * $t)}] times values
    lmap part [measure::phasor $times $values 1e9 2e-9] {format %.3f $part}
} -result {0.000 -0.200}

# tone case files, binary and ascii

foreach file {tone_bin.raw tone_ascii.raw} {
    set plot [measure::transient [case $file]]
    set time [measure::vector $plot time]
    set a [measure::vector $plot a]
    set b [measure::vector $plot b]

    # Fewer points per period at the harmonics widen the trapezoid error.
    foreach {harmonic amplitude degrees relative angle} {
        1 0.25 40.0 5e-3 0.3
        2 0.05 -120.0 1e-2 0.6
        3 0.02 75.0 3e-2 3.0
    } {
        test tone-2.1-$file-$harmonic "$file harmonic $harmonic amplitude" -body {
            lindex [measure::tone $time $a 2.44e9 10e-9 "" $harmonic] 0
        } -match near -result [list $amplitude [expr {$amplitude * $relative}]]

        test tone-2.2-$file-$harmonic "$file harmonic $harmonic phase" -body {
            lindex [measure::tone $time $a 2.44e9 10e-9 "" $harmonic] 1
        } -match near -result [list $degrees $angle]
    }

    test tone-2.3-$file "$file second vector amplitude" -body {
        lindex [measure::tone $time $b 2.44e9 10e-9] 0
    } -match near -result {0.125 6e-4}

    test tone-2.4-$file "$file second vector phase" -body {
        lindex [measure::tone $time $b 2.44e9 10e-9] 1
    } -match near -result {-135.0 0.3}

    test tone-2.5-$file "$file means" -body {
        list [measure::mean $time $a 2.44e9 10e-9] [measure::mean $time $b 2.44e9 10e-9]
    } -match near -result {{0.3 -0.1} 2e-4}
}

# zero-IF gain

foreach {name degrees} {first 35.0 second 150.0 third -120.0 fourth -50.0} {
    test zeroif-1.1-$name "gain and conversion phase $degrees" -body {
        set k 0.08
        set offset 3e-3
        set d0 [expr {$offset + $k * cos($degrees * $pi / 180.0)}]
        set d90 [expr {$offset - $k * sin($degrees * $pi / 180.0)}]
        set result [measure::zeroif_gain $d0 $d90 $offset 0.02]
        lmap key {gain gain_db phase_deg} {format %.4f [dict get $result $key]}
    } -result [list 4.0000 12.0412 [format %.4f $degrees]]
}

test zeroif-1.2 {exchanged outputs turn the conversion phase by 180 degrees} -body {
    set result [measure::zeroif_gain -0.0625 0.0435 0.002 0.02]
    set swapped [measure::zeroif_gain 0.0625 -0.0435 -0.002 0.02]
    list [format %.3f [dict get $result gain_db]] [format %.3f [dict get $swapped gain_db]] \
            [format %.2f [measure::wrap [expr {[dict get $swapped phase_deg]
            - [dict get $result phase_deg]}]]]
} -result {11.675 11.675 180.00}

test zeroif-1.3 {no IF response} -body {
    measure::zeroif_gain 0.01 0.01 0.01 0.02
} -returnCodes error -result "no IF response"

test zeroif-1.4 {zero RF amplitude} -body {
    measure::zeroif_gain 0.02 0.01 0.0 0.0
} -returnCodes error -match glob -result "RF amplitude*"

# phase wrapping and balun

foreach {input output} {
    0.0 0.0  180.0 180.0  -180.0 180.0  190.0 -170.0  -190.0 170.0
    540.0 180.0  -359.0 1.0  359.0 -1.0  720.5 0.5
} {
    test wrap-1.1-$input "wrap $input" -body {
        measure::wrap $input
    } -match near -result [list $output 1e-9]
}

test balun-1.1 {gates nearly in antiphase, plus leading} -body {
    set result [measure::balun {0.6 10.0} {0.55 -166.0}]
    lmap key {diff_deg err_deg imbalance_db} {format %.4f [dict get $result $key]}
} -result {176.0000 -4.0000 0.7558}

test balun-1.2 {exchanged gates flip the signs} -body {
    set result [measure::balun {0.55 -166.0} {0.6 10.0}]
    lmap key {diff_deg err_deg imbalance_db} {format %.4f [dict get $result $key]}
} -result {-176.0000 4.0000 -0.7558}

test balun-1.3 {difference across the +-180 seam} -body {
    set result [measure::balun {0.52 20.0} {0.62 -163.0}]
    lmap key {diff_deg err_deg imbalance_db} {format %.4f [dict get $result $key]}
} -result {-177.0000 3.0000 -1.5278}

test balun-1.4 {exact antiphase} -body {
    set result [measure::balun {0.5 90.0} {0.5 -90.0}]
    lmap key {diff_deg err_deg imbalance_db} {format %.4f [dict get $result $key]}
} -result {180.0000 0.0000 0.0000}

# worst-of picks

test worst-1.1 {largest magnitude, negative second} -body {
    measure::worst_magnitude {1.0 -3.0}
} -result -3.0

test worst-1.2 {largest magnitude, negative first} -body {
    measure::worst_magnitude {-3.0 1.0}
} -result -3.0

test worst-1.3 {largest magnitude, positive first} -body {
    measure::worst_magnitude {3.0 -1.0}
} -result 3.0

test worst-1.4 {largest magnitude, positive second} -body {
    measure::worst_magnitude {-1.0 3.0}
} -result 3.0

test worst-1.5 {smallest, first} -body {
    measure::smallest {1.5 2.5}
} -result 1.5

test worst-1.6 {smallest, second} -body {
    measure::smallest {2.5 1.5}
} -result 1.5

test worst-1.7 {smallest of signed values} -body {
    list [measure::smallest {-2.0 1.0}] [measure::smallest {1.0 -2.0}]
} -result {-2.0 -2.0}

test worst-1.8 {largest, both orders} -body {
    list [measure::largest {0.9 2.6}] [measure::largest {2.6 0.9}]
} -result {2.6 2.6}

# return loss

test return-1.1 {reflection of 0.1 at 30 degrees} -body {
    set a [list [expr {0.4 * cos(0.1)}] [expr {0.4 * sin(0.1)}]]
    set gamma [list [expr {0.1 * cos($pi / 6)}] [expr {0.1 * sin($pi / 6)}]]
    lassign $a ar ai
    lassign $gamma gr gi
    set lo [list [expr {$ar + $ar * $gr - $ai * $gi}] [expr {$ai + $ar * $gi + $ai * $gr}]]
    measure::return_loss $lo [list [expr {2 * $ar}] [expr {2 * $ai}]]
} -match near -result {20.0 1e-9}

test return-1.2 {a pin at half the open-circuit voltage is matched well} -body {
    measure::return_loss {0.2 0.001} {0.4 0.0}
} -match near -result {46.02 0.01}

finish
