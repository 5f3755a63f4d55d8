# generates the synthetic two-tone raw files in this folder, run: tclsh tests/cases/twotone/make_cases.tcl

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

# The frequencies are scaled down to keep the files small: LO 100 MHz, RF
# 130 and 140 MHz, so the IF plan (30 and 40 MHz, products at 20 and 50 MHz,
# 100 ns window) is that of the bench.
set flo 100e6
set rf1 130e6
set rf2 140e6

# Output is 10 dB above the available input power of a tone (dBV against
# dBm) and the intercept is at -5 dBm. Each tone is offset from the mean by
# a fixed step, the lower in dB of each pair first.
set gain_db 10.0
set iip3_dbm -5.0
set fundamental_split 0.4
set product_split 2.0

proc amplitude {dbv} {
    return [expr {10 ** ($dbv / 20.0)}]
}

proc source_amplitude {dbm} {
    return [expr {sqrt(8.0 * 50.0 * 1e-3 * 10 ** ($dbm / 10.0))}]
}

proc binary_raw {file title names rows} {
    set text "Title: $title, written by tests/cases/twotone/make_cases.tcl\n"
    append text "Date: Thu Jan  1 00:00:00  1970\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\t[expr {$index ? "voltage" : "time"}]\n"
        incr index
    }
    append text "Binary:\n"
    set channel [open [file join $::here $file] wb]
    puts -nonewline $channel [encoding convertto iso8859-1 $text]
    puts -nonewline $channel [binary format d* [concat {*}$rows]]
    close $channel
}

# Jittered steps of 0.6 to 1.4 times 100 ps, as ngspice steps adaptively.
proc grid {stop seed} {
    expr {srand($seed)}
    set times {}
    for {set t 0.0} {$t < $stop - 20e-12} {set t [expr {$t + 100e-12 * (0.6 + 0.8 * rand())}]} {
        lappend times $t
    }
    lappend times $stop
    return $times
}

# tones is a list of {frequency amplitude degrees}
proc waveform {tones t} {
    set sum 0.0
    foreach tone $tones {
        lassign $tone freq amplitude degrees
        set sum [expr {$sum + $amplitude * cos(2.0 * $::pi * $freq * $t + $degrees * $::pi / 180.0)}]
    }
    return $sum
}

# Second-order products, harmonics and LO feedthrough sit in the other bins,
# and a 0.1 V step before 10 ns must stay outside the window from 16 ns.
proc level {name pin_dbm seed {sources {1 1}} {outputs {1 1}}} {
    global flo rf1 rf2 gain_db iip3_dbm fundamental_split product_split
    lassign $sources first second
    set source [source_amplitude $pin_dbm]
    set fundamental [expr {$pin_dbm + $gain_db}]
    set product [expr {3.0 * $pin_dbm + $gain_db - 2.0 * $iip3_dbm}]
    set rfs [list [list $rf1 [expr {$first * $source}] 0] [list $rf2 [expr {$second * $source}] 0]]
    set rf [list [list $rf1 [expr {0.5 * $first * $source}] -8] [list $rf2 [expr {0.5 * $second * $source}] -9]]
    set differential [list \
        [list 30e6 [expr {[lindex $outputs 0] * [amplitude [expr {$fundamental - $fundamental_split / 2}]]}] 35] \
        [list 40e6 [expr {[lindex $outputs 1] * [amplitude [expr {$fundamental + $fundamental_split / 2}]]}] -70] \
        [list 20e6 [amplitude [expr {$product - $product_split / 2}]] 120] \
        [list 50e6 [amplitude [expr {$product + $product_split / 2}]] -15] \
        [list 10e6 [amplitude [expr {$product + 12}]] 0] \
        [list 60e6 [amplitude [expr {$product + 6}]] 45] \
        [list 70e6 [amplitude [expr {$product + 9}]] 90] \
        [list 80e6 [amplitude [expr {$product + 3}]] 0] \
        [list 100e6 3e-3 10] \
        [list 110e6 [amplitude [expr {$product + 15}]] 0] \
    ]
    set common [list [list 100e6 0.02 0] [list 200e6 0.01 30] [list 10e6 1e-3 0]]
    set rows [lmap t [grid 116e-9 $seed] {
        set startup [expr {$t < 10e-9 ? 0.1 : 0.0}]
        set middle [expr {0.4 + [waveform $common $t] + $startup}]
        set half [expr {(2e-3 + [waveform $differential $t]) / 2.0}]
        list $t [waveform $rfs $t] [waveform $rf $t] [expr {$middle + $half}] [expr {$middle - $half}]
    }]
    binary_raw $name "two-tone case $pin_dbm dBm" {time v(rfs) v(rf) v(ifp) v(ifn)} $rows
}

# slope 1 and slope 3 levels
set seed 100
foreach pin {-36 -33 -30 -27} {
    level level_$pin.raw $pin [incr seed]
}

# a level without the second RF tone, and one without the 40 MHz IF tone
level no_source_tone.raw -30 [incr seed] {1 0} {1 0}
level no_if_tone.raw -30 [incr seed] {1 1} {1 0}

# gain against input power

# Six steps of 4 dB from -40 dBm, 30 ns each from 10 ns, at a 100 MHz RF and
# LO. The pin carries 0.45 of the source and a fixed 0.6 mV of LO leakage in
# all three runs, which must come out with the RF-off run.
set step_gains {6.0 6.0 5.9 5.6 4.8 4.2}
set conversion_phase 25.0
foreach run {0 90 off} seed {111 112 113} {
    set steps {}
    set index 0
    foreach gain_db $step_gains {
        set source [source_amplitude [expr {-40.0 + 4.0 * $index}]]
        if {$run eq "off"} {
            set source 0.0
        }
        set theta [expr {$run eq "90" ? 90.0 : 0.0}]
        set swing [expr {10 ** ($gain_db / 20.0) * 0.45 * $source}]
        lappend steps [list $source $theta [expr {2e-3 + $swing * cos(($theta + $conversion_phase) * $pi / 180.0)}]]
        incr index
    }
    set rows [lmap t [grid 190e-9 $seed] {
        set index [expr {min(max(int(floor(($t - 10e-9) / 30e-9)), 0), 5)}]
        lassign [lindex $steps $index] source theta dc
        set startup [expr {$t < 10e-9 ? 0.1 : 0.0}]
        set ripple [waveform {{100e6 0.02 0} {200e6 0.01 40}} $t]
        set rf [waveform [list [list 100e6 [expr {0.45 * $source}] $theta] {100e6 6e-4 70}] $t]
        list $t [waveform [list [list 100e6 $source $theta]] $t] $rf \
                [expr {0.4 + $dc / 2.0 + $ripple + $startup}] [expr {0.4 - $dc / 2.0 + $ripple}]
    }]
    binary_raw gain_$run.raw "gain case $run" {time v(rfs) v(rf) v(ifp) v(ifn)} $rows
}
