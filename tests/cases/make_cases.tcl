# generates the synthetic raw files in this folder, run: tclsh tests/cases/make_cases.tcl

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]
set flo 2.44e9

# writers

proc header {title plotname flags names points} {
    set text "Title: $title, written by tests/cases/make_cases.tcl\nDate: Thu Jan  1 00:00:00  1970\nPlotname: $plotname\n"
    append text "Flags: $flags\nNo. Variables: [llength $names]\nNo. Points: $points\n"
    append text "Command: make_cases.tcl\nVariables:\n"
    set index 0
    foreach name $names {
        set type [expr {$index == 0 ? [string tolower [lindex $plotname 0]] : "voltage"}]
        if {$type eq "transient"} {
            set type time
        } elseif {$type eq "ac"} {
            set type frequency
        } elseif {[string match -nocase i(* $name] || [string match *#branch $name]} {
            set type current
        }
        append text "\t$index\t$name\t$type\n"
        incr index
    }
    return $text
}

# rows holds one list of values per point, complex values as {re im}
proc plot_text {format title plotname names rows {points ""}} {
    set complex [expr {[llength [lindex $rows 0 0]] == 2}]
    set flags [expr {$complex ? "complex" : "real"}]
    if {$points eq ""} {
        set points [llength $rows]
    }
    set text [header $title $plotname $flags $names $points]
    if {$format eq "binary"} {
        append text "Binary:\n"
        set flat {}
        foreach row $rows {
            lappend flat {*}[concat {*}$row]
        }
        return [encoding convertto iso8859-1 $text][binary format d* $flat]
    }
    append text "Values:\n"
    set index 0
    foreach row $rows {
        set first 1
        foreach value $row {
            set field [join [lmap part $value {format %.15e $part}] ,]
            if {$first} {
                append text " $index\t$field\n"
                set first 0
            } else {
                append text "\t$field\n"
            }
        }
        append text "\n"
        incr index
    }
    return [encoding convertto iso8859-1 $text]
}

proc save {name args} {
    set channel [open [file join $::here $name] wb]
    foreach part $args {
        puts -nonewline $channel $part
    }
    close $channel
}

# Steps are jittered between 0.4 and 1.6 of the nominal step, as the
# tone reader has to cope with the adaptive steps of ngspice.
proc grid {stop step seed} {
    expr {srand($seed)}
    set times {}
    set t 0.0
    while {$t < $stop - 0.2 * $step} {
        lappend times $t
        set t [expr {$t + $step * (0.4 + 1.2 * rand())}]
    }
    lappend times $stop
    return $times
}

proc cosine {amplitude freq degrees t} {
    return [expr {$amplitude * cos(2.0 * $::pi * $freq * $t + $degrees * $::pi / 180.0)}]
}

# pair is {amplitude degrees}
proc wave {pair freq t} {
    lassign $pair amplitude degrees
    return [cosine $amplitude $freq $degrees $t]
}

proc rows {times script} {
    lmap t $times {list $t {*}[apply [list t $script] $t]}
}

# tones

set tone_a {
    list [expr {0.3 + [cosine 0.25 $::flo 40 $t] + [cosine 0.05 [expr {2 * $::flo}] -120 $t]
            + [cosine 0.02 [expr {3 * $::flo}] 75 $t]}] \
         [expr {-0.1 + [cosine 0.125 $::flo -135 $t]}] \
         [expr {-2e-3 + [cosine 1e-4 $::flo 0 $t]}]
}
set times [grid 20e-9 [expr {1.0 / $flo / 60}] 11]
save tone_bin.raw [plot_text binary "tone case" "Transient Analysis" \
        {time v(a) v(b) i(vsup)} [rows $times $tone_a]]
set times [grid 15e-9 [expr {1.0 / $flo / 40}] 12]
save tone_ascii.raw [plot_text ascii "tone case" "Transient Analysis" \
        {time a B vsup#branch} [rows $times $tone_a]]

# several plots in one file

set ac_rows {
    {{1e6 0} {0.5 -0.25}}
    {{1e7 0} {0.25 0.125}}
}
set times [grid 12e-9 [expr {1.0 / $flo / 30}] 13]
foreach format {binary ascii} tail {bin ascii} {
    save multi_$tail.raw \
            [plot_text $format "multi case" "AC Analysis" {frequency v(rf)} $ac_rows] \
            [plot_text $format "multi case" "Transient Analysis" \
            {time v(a) v(b) i(vsup)} [rows $times $tone_a]]
}

# zero-IF runs

# Each range has its own gain, conversion phase and offset so that a swapped
# range or output pair shows up. The IF carries a 0.1 V step before 8 ns
# that must stay outside the measurement window. Every run's RF pin carries
# 1 mV of LO leakage, as the RF-off run shows it.
set zeroif {
    hg {gain_db 12.0 phase 35.0 offset 3e-3}
    hl {gain_db 2.0 phase -50.0 offset -1.5e-3}
}
set rf_pin 0.02
file mkdir [file join $here zeroif]
set seed 20
foreach range {hg hl} {
    dict with zeroif $range {}
    set k [expr {10 ** ($gain_db / 20.0) * $rf_pin}]
    foreach run {0 90 off} {
        if {$run eq "off"} {
            set amplitude 0.0
            set theta 0.0
        } else {
            set amplitude $rf_pin
            set theta $run
        }
        set d [expr {$offset + ($run eq "off" ? 0.0 : $k * cos(($theta + $phase) * $pi / 180.0))}]
        set script [string map [list @A $amplitude @T $theta @D $d] {
            set startup [expr {$t < 8e-9 ? 0.1 : 0.0}]
            set ripple [expr {[cosine 0.03 [expr {2 * $::flo}] 10 $t] + [cosine 0.01 $::flo 70 $t]}]
            list [expr {[cosine @A $::flo @T $t] + [cosine 1e-3 $::flo 40 $t]
                    + [cosine 0.002 [expr {2 * $::flo}] 0 $t]}] \
                 [expr {0.65 + @D / 2.0 + $ripple + $startup}] \
                 [expr {0.65 - @D / 2.0 + $ripple - [cosine 0.02 $::flo 0 $t]}]
        }]
        set times [grid 16e-9 [expr {1.0 / $flo / 32}] [incr seed]]
        set format [expr {"$range$run" eq "hloff" ? "ascii" : "binary"}]
        save zeroif/${range}_$run.raw [plot_text $format "zeroif $range $run" \
                "Transient Analysis" {time v(rf) v(ifp) v(ifn)} [rows $times $script]]
    }
}

# idle runs

# gamma is the LO pin reflection as {magnitude degrees}, plus and minus are
# the balun outputs and gates the switch gates after the limiter
set idle {
    hg {offset 1.5e-3 plus {0.60 10} minus {0.55 -166} h2 0.03 vdd 1.2
        current 4e-3 gamma {0.1 30} gates {{0.40 15} {0.38 -170}} gate_h2 0.02}
    hl {offset -2.5e-3 plus {0.52 20} minus {0.62 -163} h2 0.01 vdd 1.2
        current 3e-3 gamma {0.2 -60} gates {{0.36 25} {0.39 -158}} gate_h2 0.015}
}
file mkdir [file join $here idle]
set seed 40
foreach range {hg hl} {
    dict with idle $range {}
    lassign $gamma magnitude angle
    set incident {0.4 5}
    set reflected [list [expr {0.4 * $magnitude}] [expr {5 + $angle}]]
    lassign $gates gate_plus gate_minus
    set script [string map [list @O $offset @P $plus @M $minus @H $h2 @V $vdd \
            @C $current @I $incident @R $reflected @GP $gate_plus @GM $gate_minus \
            @GH $gate_h2] {
        set f2 [expr {2 * $::flo}]
        list [expr {[wave {@I} $::flo $t] + [wave {@R} $::flo $t]}] \
             [expr {2 * [wave {@I} $::flo $t]}] \
             [expr {0.75 + [wave {@P} $::flo $t] + [cosine @H $f2 30 $t]}] \
             [expr {0.75 + [wave {@M} $::flo $t]}] \
             [expr {0.6 + @O / 2.0 + [cosine 0.02 $f2 0 $t]}] \
             [expr {0.6 - @O / 2.0 + [cosine 0.02 $f2 0 $t]}] \
             [expr {@V + [cosine 0.01 $f2 0 $t]}] \
             [expr {-@C - [cosine 5e-4 $f2 60 $t]}] \
             [expr {0.9 + [wave {@GP} $::flo $t] + [cosine @GH $f2 -40 $t]}] \
             [expr {0.9 + [wave {@GM} $::flo $t]}]
    }]
    set times [grid 16e-9 [expr {1.0 / $flo / 32}] [incr seed]]
    save idle/idle_$range.raw [plot_text binary "idle $range" "Transient Analysis" \
            {time v(lo) v(los) v(lop) v(lon) v(ifp) v(ifn) v(vdd) i(vdd) v(gatep) v(gaten)} \
            [rows $times $script]]
}

# settling runs

# The offset decays to its final value from the LO start, with a 2f ripple on
# both outputs. A window from 16 to 22 ns is compared with the last 6 ns.
set settle {
    hg {final 2e-3 step 8e-3 tau 5e-9}
    hl {final -1e-3 step -40e-3 tau 4e-9}
}
file mkdir [file join $here settle]
set seed 50
foreach range {hg hl} {
    dict with settle $range {}
    set script [string map [list @F $final @S $step @T $tau] {
        set d [expr {@F + @S * exp(-$t / @T)}]
        set ripple [cosine 0.02 [expr {2 * $::flo}] 0 $t]
        list [expr {0.5 + $d / 2.0 + $ripple}] [expr {0.5 - $d / 2.0 + $ripple}]
    }]
    set times [grid 60e-9 [expr {1.0 / $flo / 24}] [incr seed]]
    save settle/settle_$range.raw [plot_text binary "settle $range" "Transient Analysis" \
            {time v(ifp) v(ifn)} [rows $times $script]]
}

# compression sweep

# The RF level steps every 3 ns from 2 ns on, and the first 0.5 ns of each
# step still carries the previous level to mimic settling inside the hold.
set t0 2e-9
set dwell 3e-9
set gains {10.0 9.95 9.8 9.5 9.2 8.5 7.5 6.0}
set compress_phase 25.0
file mkdir [file join $here compress]
set seed 60
foreach run {0 90 off} {
    set step_values {}
    set index 0
    foreach gain_db $gains {
        set power [expr {-40.0 + 3.0 * $index}]
        set source [expr {sqrt(8.0 * 50.0 * 1e-3 * 10 ** ($power / 10.0))}]
        if {$run eq "off"} {
            set source 0.0
        }
        set pin [expr {0.45 * $source}]
        set theta [expr {$run eq "90" ? 90.0 : 0.0}]
        set k [expr {10 ** ($gain_db / 20.0) * $pin}]
        set d [expr {2e-3 + $k * cos(($theta + $compress_phase) * $pi / 180.0)}]
        set xn [expr {$run eq "off" ? 0.5 : 0.9 - 0.025 * $index - ($run eq "90" ? 0.01 : 0.0)}]
        lappend step_values [list $source $pin $theta $d [expr {0.9 - 0.02 * $index}] $xn]
        incr index
    }
    set script {
        set step [expr {int(floor(($t - $::t0 - 0.5e-9) / $::dwell))}]
        set step [expr {min(max($step, 0), [llength $::step_values] - 1)}]
        lassign [lindex $::step_values $step] source pin theta d xp xn
        list [cosine $source $::flo $theta $t] [cosine $pin $::flo $theta $t] \
             [expr {1.0 + $d / 2.0 + [cosine 0.02 $::flo 0 $t]}] \
             [expr {1.0 - $d / 2.0 + [cosine 0.02 $::flo 0 $t]}] \
             [expr {$xp + [cosine 0.01 [expr {2 * $::flo}] 0 $t]}] $xn
    }
    set times [grid 26e-9 [expr {1.0 / $flo / 24}] [incr seed]]
    save compress/cmp_$run.raw [plot_text binary "compress $run" "Transient Analysis" \
            {time v(rfs) v(rf) v(ifp) v(ifn) v(ifxp) v(ifxn)} [rows $times $script]]
}

# 20 MHz IF run

# RF at 2.46 GHz against the LO at 2.44 GHz, 6 dB conversion gain. The 20 MHz
# IF keeps the file small, the tests pass -fif 20e6 and -freq 2.46e9.
set times [grid 60e-9 [expr {1.0 / 2.46e9 / 24}] 80]
save if2mhz.raw [plot_text binary "if case" "Transient Analysis" {time v(rf) v(ifp) v(ifn)} \
        [rows $times {
            set amplitude [expr {0.03 * 10 ** (6.0 / 20.0)}]
            list [cosine 0.03 2.46e9 20 $t] \
                 [expr {0.7 + [cosine [expr {$amplitude / 2}] 20e6 60 $t] + [cosine 0.02 $::flo 0 $t]}] \
                 [expr {0.7 - [cosine [expr {$amplitude / 2}] 20e6 60 $t] + [cosine 0.02 $::flo 30 $t]}]
        }]]

# broken files

file mkdir [file join $here bad]
set times [grid 4e-9 [expr {1.0 / $flo / 20}] 90]
set good [rows $times $tone_a]
set names {time v(a) v(b) i(vsup)}
set cut [expr {[llength $good] * 2 / 3}]
save bad/truncated_bin.raw [plot_text binary "truncated" "Transient Analysis" $names \
        [lrange $good 0 $cut] [llength $good]]
save bad/truncated_ascii.raw [plot_text ascii "truncated" "Transient Analysis" $names \
        [lrange $good 0 $cut] [llength $good]]
set text [plot_text binary "garbled" "Transient Analysis" $names $good]
save bad/garbled_header.raw [string map {"No. Points:" "No Points"} $text]
save bad/missing_header.raw [regsub {Flags: real\n} $text {}]
set text [plot_text ascii "bad number" "Transient Analysis" $names $good]
save bad/bad_number.raw [regsub {(\n 7\t[^\n]*\n\t)[^\n]*} $text {\11.5e-0x1}]
lset good 9 1 NaN
save bad/nan.raw [plot_text binary "nan" "Transient Analysis" $names $good]
lset good 9 1 0.0
lset good 12 0 [lindex $good 8 0]
save bad/backwards.raw [plot_text binary "backwards" "Transient Analysis" $names $good]
save bad/no_tran.raw [plot_text binary "ac only" "AC Analysis" {frequency v(rf)} $ac_rows]
