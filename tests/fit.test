source [file join [file dirname [file normalize [info script]]] common.tcl]

source [file join [file dirname $tests_dir] tcl model.tcl]

set pi [expr {acos(-1.0)}]
set flo 2.44e9

# synthetic transients, written as ascii raw files

proc write_raw {path names times script} {
    set channel [open $path w]
    puts $channel "Title: synthetic case written by tests/fit.test"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [llength $names]"
    puts $channel "No. Points: [llength $times]"
    puts $channel "Variables:"
    set index 0
    foreach name $names {
        puts $channel "\t$index\t$name\t[expr {$index ? "voltage" : "time"}]"
        incr index
    }
    puts $channel "Values:"
    set point 0
    foreach t $times {
        set values [list $t {*}[apply [list t $script] $t]]
        puts $channel " $point\t[format %.15e [lindex $values 0]]"
        foreach value [lrange $values 1 end] {
            puts $channel "\t[format %.15e $value]"
        }
        incr point
    }
    close $channel
}

proc times {start stop} {
    set step [expr {1.0 / $::flo / 32}]
    set times {}
    for {set k 0} {$start + $k * $step < $stop} {incr k} {
        lappend times [expr {$start + $k * $step}]
    }
    lappend times $stop
    return $times
}

proc wave {amplitude degrees t {harmonic 1}} {
    return [expr {$amplitude * cos(2.0 * $::pi * $harmonic * $::flo * $t + $degrees * $::pi / 180.0)}]
}

# transconductor levels of i = g1*v + g3*v^3 at the pin, with the LO's own
# tail current of 5 uA at 30 degrees on every level
proc transconductor_case {dir range g1 g3 itail pins} {
    file mkdir $dir
    set level 0
    foreach pin [concat 0 $pins] {
        write_raw [file join $dir gm_${range}_$level.raw] {time v(rfs) v(rf) i(vtail)} \
                [times 0 8e-9] [format {
            set v [wave %s 0 $t]
            set i [expr {%s * $v + %s * $v ** 3}]
            list [expr {2.0 * $v}] $v [expr {-%s - $i + [wave 5e-6 30 $t]}]
        } $pin $g1 $g3 $itail]
        incr level
    }
}

# switching runs with a known drain and output response at each phase
proc switching_case {dir range drains outputs lo} {
    file mkdir $dir
    foreach run {0 90 off} {
        set phase [expr {$run eq "off" ? 0.0 : $run}]
        set on [expr {$run ne "off"}]
        write_raw [file join $dir sw_${range}_$run.raw] \
                {time v(los) v(lo) v(ifxp) v(ifxn) v(ifp) v(ifn)} [times 15.9e-9 22e-9] [format {
            set d [expr {%s * %s * cos((%s - 20.0) * $::pi / 180.0)}]
            set o [expr {%s * %s * cos((%s - 20.0) * $::pi / 180.0)}]
            list [wave 0.632 0 $t] [wave %s 0 $t] \
                    [expr {0.9 + 0.5 * $d + [wave 0.02 0 $t]}] [expr {0.9 - 0.5 * $d - [wave 0.02 0 $t]}] \
                    [expr {0.42 + 0.5 * $o}] [expr {0.42 - 0.5 * $o}]
        } $on $drains $phase $on $outputs $phase $lo]
    }
}

# pure fits

test fit-1.1 {a line is recovered} -body {
    fit::line {1 2 3 4} {3 5 7 9}
} -match near -result {{1 2} 1e-12}

test fit-1.2 {a line needs two distinct x} -body {
    fit::line {2 2} {1 3}
} -returnCodes error -result {x takes a single value}

test fit-1.3 {missing data fails} -body {
    fit::line {} {}
} -returnCodes error -match glob -result {x: 0 values*}

test fit-1.4 {a word in the data fails} -body {
    fit::cubic {0.01 none 0.03} {1 2 3}
} -returnCodes error -result {amplitude: "none" is not a number}

test fit-1.5 {a NaN in the data fails} -body {
    fit::cubic {0.01 0.02 0.03} {1 NaN 3}
} -returnCodes error -result {transconductance: "NaN" is not a number}

test fit-2.1 {the cubic is recovered from describing transconductances} -body {
    set amplitudes {0.005 0.02 0.05 0.12}
    fit::cubic $amplitudes [lmap a $amplitudes {expr {6.8e-3 - 0.75 * 0.18 * $a * $a}}]
} -match near -result {{6.8e-3 -0.18} 1e-12}

test fit-2.2 {compression keeps its sign} -body {
    set amplitudes {0.01 0.05 0.1}
    lassign [fit::cubic $amplitudes [lmap a $amplitudes {expr {2e-3 - 0.75 * 0.012 * $a * $a}}]] g1 g3
    expr {$g3 < 0}
} -result 1

test fit-3.1 {a hard switch converts by 2/pi} -body {
    fit::switching_gain 1e4
} -match near -result [list [expr {2.0 / $pi}] 1e-3]

test fit-3.2 {a weak switch converts by a/2} -body {
    fit::switching_gain 1e-3
} -match near -result {5e-4 1e-9}

test fit-3.3 {the LO scale inverts the switching gain} -body {
    fit::lo_scale 0.46 [fit::switching_gain [expr {0.46 / 0.687}]]
} -match near -result {0.687 1e-6}

test fit-3.4 {a switching gain above 2/pi fails} -body {
    fit::lo_scale 0.46 0.7
} -returnCodes error -match glob -result {switching gain 0.7 is outside*}

test fit-3.5 {a negative switching gain fails} -body {
    fit::lo_scale 0.46 -0.3
} -returnCodes error -match glob -result {switching gain -0.3 is outside*}

test fit-4.1 {shunt resistance and capacitance behind 50 ohm} -body {
    set omega [expr {2.0 * $pi * $flo}]
    set yr [expr {1.0 / 40.0}]
    set yi [expr {$omega * 430e-15}]
    # pin = source / (1 + 50 y)
    set dr [expr {1.0 + 50.0 * $yr}]
    set di [expr {50.0 * $yi}]
    set m [expr {$dr * $dr + $di * $di}]
    lassign [fit::shunt {1 0} [list [expr {$dr / $m}] [expr {-$di / $m}]] 50 $omega] r c
    list $r [expr {$c * 1e15}]
} -match near -result {{40 430} 1e-9}

test fit-4.2 {a pin above its source fails} -body {
    fit::shunt {1 0} {1.2 0} 50 1e9
} -returnCodes error -match glob -result {pin conductance * is not positive}

test fit-5.1 {load resistance and pole} -body {
    set frequencies {}
    set magnitudes {}
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {1e6 * 10 ** ($k / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {4094.0 / hypot(1.0, $f / 155e6)}]
    }
    lassign [fit::pole $frequencies $magnitudes] r pole
    list [expr {$r / 4094.0}] [expr {$pole / 155e6}]
} -match near -result {{1 1} 3e-3}

test fit-5.2 {a load without a pole in the sweep fails} -body {
    fit::pole {1e6 1e9} {100 99}
} -returnCodes error -match glob -result {impedance stays above*}

test fit-6.1 {follower source resistance} -body {
    fit::follower 0.8 [expr {0.8 * 10188.0 / 10000.0}] 10e3
} -match near -result {188 1e-9}

test fit-6.2 {a follower that gains into a load fails} -body {
    fit::follower 0.9 0.8 10e3
} -returnCodes error -match glob -result {follower gains*}

# fits from synthetic transients

test fit-7.1 {transconductor fit from the tail current, LO share taken off} -body {
    set dir [file join $scratch gm]
    transconductor_case $dir hg 6.8e-3 -0.18 0.29e-3 {0.005 0.02 0.05}
    set result [model::transconductance $dir hg]
    list [expr {[dict get $result g1] * 1e3}] [dict get $result g3] \
            [expr {[dict get $result itail] * 1e3}]
} -match near -result {{6.8 -0.18 0.29} 2e-3}

test fit-7.2 {a doubled tail current shows} -body {
    set dir [file join $scratch gm_doubled]
    transconductor_case $dir hg 13.6e-3 -0.18 0.29e-3 {0.005 0.02 0.05}
    expr {[dict get [model::transconductance $dir hg] g1] * 1e3}
} -match near -result {13.6 2e-3}

test fit-7.3 {two levels are too few} -body {
    set dir [file join $scratch gm_short]
    transconductor_case $dir hl 2.2e-3 -0.012 0.33e-3 {0.01 0.05}
    model::transconductance $dir hl
} -returnCodes error -match glob -result {*2 transconductor levels in range hl*}

test fit-7.4 {a missing RF-off run fails} -body {
    set dir [file join $scratch gm]
    file delete [file join $dir gm_hg_0.raw]
    model::transconductance $dir hg
} -returnCodes error -match glob -result {*gm_hg_0.raw: file not found}

test fit-8.1 {switching gain and follower gain from the zero-IF runs} -body {
    set dir [file join $scratch switching]
    # 0.3 of 4094 ohm on 30 uA at the drains, 0.78 of that at the outputs
    set drains [expr {0.3 * 4094.0 * 30e-6}]
    switching_case $dir hg $drains [expr {0.78 * $drains}] 0.46
    set result [model::switching $dir hg 30e-6 4094.0]
    list [dict get $result ratio] [dict get $result follower] [dict get $result vcm] \
            [dict get $result lo_amplitude]
} -match near -result {{0.3 0.78 0.9 0.46} 1e-4}

test fit-8.2 {swapped drains do not change the magnitude} -body {
    set dir [file join $scratch switching_swapped]
    set drains [expr {-0.3 * 4094.0 * 30e-6}]
    switching_case $dir hg $drains [expr {0.78 * $drains}] 0.46
    dict get [model::switching $dir hg 30e-6 4094.0] ratio
} -match near -result {0.3 1e-4}

test fit-8.3 {a truncated switching run fails} -body {
    set dir [file join $scratch switching]
    set path [file join $dir sw_hg_90.raw]
    set bytes [slurp $path]
    spill $path [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    model::switching $dir hg 30e-6 4094.0
} -returnCodes error -match glob -result {*sw_hg_90.raw*}

# the command

test fit-9.1 {a missing header fails before any simulation} -body {
    set errors [file join $scratch model_stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join [file dirname $tests_dir] tcl model.tcl] \
                fit [file join $scratch nokit.spice] [file join $scratch nokit.spice] \
                [file join $scratch run] 2> $errors
    }]
    list $status [string trim [slurp $errors]]
} -match glob -result {1 {model: *nokit.spice not found}}

test fit-9.2 {an unknown command prints the usage} -body {
    set status [catch {
        exec [info nameofexecutable] [file join [file dirname $tests_dir] tcl model.tcl] \
                trim a b c 2> [file join $scratch model_stderr.txt]
    }]
    list $status [lindex [split [slurp [file join $scratch model_stderr.txt]] \n] 0]
} -result {1 {usage: tclsh model.tcl fit HEADER NETLIST DIR}}

finish
