source [file join [file dirname [file normalize [info script]]] common.tcl]

set twotone_script [file join [file dirname $tests_dir] tcl twotone.tcl]
source $twotone_script

proc run_twotone {args} {
    set measure $::measure_script
    set ::measure_script $::twotone_script
    try {
        return [run_cli {*}$args]
    } finally {
        set ::measure_script $measure
    }
}

# numbered output lines of a successful run
proc twotone_lines {args} {
    set run [run_twotone {*}$args]
    if {[dict get $run status] != 0} {
        error "twotone.tcl $args failed: [dict get $run stderr]"
    }
    return [split [string trim [dict get $run stdout]] \n]
}

# The cases scale the bench's frequencies down by the same offsets, so the IF
# plan stays 30 and 40 MHz with products at 20 and 50 MHz.
set plan {-flo 100e6 -rf1 130e6 -rf2 140e6 -start 16e-9}
set levels [lmap pin {-36 -33 -30 -27} {case twotone level_$pin.raw}]

# generator settings: 10 dB from dBm to dBV, IIP3 -5 dBm, tones 0.4 dB and
# 2 dB apart about their mean in dB
proc mean_offset {split} {
    return [expr {20.0 * log10((10 ** (-$split / 40.0) + 10 ** ($split / 40.0)) / 2.0)}]
}
set fundamental_offset [mean_offset 0.4]
set product_offset [mean_offset 2.0]
set iip3_dbm [expr {-5.0 + ($fundamental_offset - $product_offset) / 2.0}]

# levels

test twotone-1.1 {the bench plan reads 30 and 40 MHz tones and 20 and 50 MHz products over 100 ns} -body {
    set plan_dict [twotone::plan $twotone::defaults]
    list [lmap freq [dict get $plan_dict fundamentals] {format %.6g $freq}] \
            [lmap freq [dict get $plan_dict products] {format %.6g $freq}] \
            [format %.6g [expr {[dict get $plan_dict stop] - [dict get $plan_dict start]}]]
} -result {{3e+07 4e+07} {2e+07 5e+07} 1e-07}

foreach pin {-36 -33 -30 -27} index {0 1 2 3} {
    test twotone-1.2.$index "tone line of the $pin dBm level" -body {
        lrange [lindex [twotone_lines iip3 {*}$levels {*}$plan] $index] 1 end
    } -match near -result [list [list $pin [expr {$pin + 10.0 + $fundamental_offset}] \
            [expr {3.0 * $pin + 20.0 + $product_offset}]] 0.05]
}

test twotone-1.3 {intercept and slopes of the four levels} -body {
    lrange [lindex [twotone_lines iip3 {*}$levels {*}$plan] end] 1 end
} -match near -result [list [list $iip3_dbm [expr {$iip3_dbm + 10.0 + $fundamental_offset}] 1.0 3.0] 0.03]

test twotone-1.4 {lines carry the label and come in order of input power} -body {
    set lines [twotone_lines iip3 {*}[lreverse $levels] {*}$plan -label "model ss_hot hl"]
    list [llength $lines] [lmap line $lines {lrange $line 0 3}] \
            [regexp -all -line {^(tone|iip3) model ss_hot hl( -?[0-9]+\.[0-9]{3}){3,4}$} [join $lines \n]]
} -result {5 {{tone model ss_hot hl} {tone model ss_hot hl} {tone model ss_hot hl} {tone model ss_hot hl} {iip3 model ss_hot hl}} 5}

test twotone-1.5 {two levels are enough} -body {
    lindex [twotone_lines iip3 {*}[lrange $levels 1 2] {*}$plan] end 1
} -match near -result [list $iip3_dbm 0.03]

# The fixed-slope lines must be used for the intercept, and the free fit for
# the reported slopes. Worked by hand: output less input 10, 9.8 and 9.5 dB,
# product less three times input 10, 9.5 and 9 dB.
test twotone-1.6 {fixed-slope intercept and free slopes of bent lines} -body {
    dict values [twotone::intercept {{-30 -20 -80} {-27 -17.2 -71.5} {-24 -14.5 -63}}]
} -match near -result {{0.13333 9.9 0.91667 2.83333} 1e-4}

# refusals

set truncated [file join $scratch level_-30.raw]
spill $truncated [string range [slurp [case twotone level_-30.raw]] 0 30000]

foreach {name arguments pattern} [list \
    truncated [list iip3 [lindex $levels 0] $truncated {*}$plan] "*level_-30.raw: truncated data*" \
    missing_file [list iip3 [lindex $levels 0] [file join $scratch nothing.raw] {*}$plan] \
            "*nothing.raw: file not found*" \
    one_level [list iip3 [lindex $levels 2] {*}$plan] "*level_-30.raw: 1 level(s), the fit needs at least two*" \
    repeated_level [list iip3 [lindex $levels 2] [lindex $levels 2] {*}$plan] "*two levels share an input power*" \
    no_source_tone [list iip3 [lindex $levels 0] [case twotone no_source_tone.raw] {*}$plan] \
            "*no_source_tone.raw: no source tone at 140 MHz*" \
    no_if_tone [list iip3 [lindex $levels 0] [case twotone no_if_tone.raw] {*}$plan] \
            "*no_if_tone.raw: no IF tone at 40 MHz*" \
    short_run [list iip3 {*}$levels {*}$plan -start 36e-9] "*level_-36.raw: *past the last point*" \
    broken_window [list iip3 {*}$levels -rf2 2.485e9] "*no whole number of periods*" \
    no_files [list iip3 -label x] "*missing FILE*usage:*" \
    unknown_option [list iip3 {*}$levels -freq 1e9] "*unknown option -freq*usage:*" \
    not_a_number [list iip3 {*}$levels -start 36ns] "*needs a number*usage:*" \
    no_command [list] "*unknown command*usage:*" \
] {
    test twotone-2.1-$name "iip3 refuses $name" -body {
        refused [run_twotone {*}$arguments] $pattern
    } -result refused
}

# gain against input power

set sweep {-freq 100e6 -t0 10e-9 -dwell 30e-9 -hold 10e-9 -steps 6}
set compress [lmap run {0 90 off} {case twotone gain_$run.raw}]

test twotone-3.1 {gain per step and the 1 dB compression point, with the LO leakage removed} -body {
    set lines [twotone_lines gain {*}$compress {*}$sweep -label "transistors tt hl"]
    concat {*}[lmap line $lines {lrange $line 4 end}]
} -match near -result {{-40 6.0 -36 6.0 -32 5.9 -28 5.6 -24 4.8 -20 4.2 -25.0} 0.03}

test twotone-3.2 {gain lines carry the label} -body {
    lmap line [twotone_lines gain {*}$compress {*}$sweep -label "transistors tt hl"] {lrange $line 0 3}
} -result [concat [lrepeat 6 {gain transistors tt hl}] {{p1db transistors tt hl}}]

test twotone-3.3 {the measure.tcl compression case reads the same gains} -body {
    set lines [twotone_lines gain {*}[lmap run {0 90 off} {case compress cmp_$run.raw}] \
            -t0 2e-9 -dwell 3e-9 -hold 1e-9 -steps 8]
    concat {*}[lmap line $lines {lindex $line end}]
} -match near -result [list [list 10.0 9.95 9.8 9.5 9.2 8.5 7.5 6.0 [expr {-28.0 + 3.0 * 0.2 / 0.7}]] 0.02]

foreach {name arguments pattern} [list \
    no_compression [list gain {*}$compress {*}[lrange $sweep 0 end-1] 4] \
            "*gain_0.raw: the gain stays within 1 dB of the first step up to -28.0 dBm*" \
    two_files [list gain {*}[lrange $compress 0 1] {*}$sweep] "*gain takes three files*usage:*" \
    missing_file [list gain {*}[lrange $compress 0 1] [file join $scratch cmp_off.raw] {*}$sweep] \
            "*cmp_off.raw: file not found*" \
    without_t0 [list gain {*}$compress -freq 100e6 -dwell 30e-9 -hold 10e-9 -steps 6] "*gain needs -t0*usage:*" \
    one_step [list gain {*}$compress {*}[lrange $sweep 0 end-1] 1] "*-steps*usage:*" \
    hold_too_long [list gain {*}$compress -t0 10e-9 -dwell 30e-9 -hold 30e-9 -steps 6] \
            "*-dwell must be longer than -hold*usage:*" \
] {
    test twotone-4.1-$name "gain refuses $name" -body {
        refused [run_twotone {*}$arguments] $pattern
    } -result refused
}

finish
