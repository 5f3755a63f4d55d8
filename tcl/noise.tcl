#!/usr/bin/env tclsh
# Single-sideband noise figure of the mixer, estimated from two .noise runs with
# the LO held and a zero-IF conversion gain: tclsh tcl/noise.tcl DIR
#
# ngspice has no periodic noise analysis, so this is an estimate. The noise of
# the transconductor side at the RF is folded to the IF by ideal hard switching
# of white noise (pi^2/4 relative to the signal sideband), and the noise of the
# loads, switches and followers is taken at the IF with one switch held on.

source [file join [file dirname [info script]] measure.tcl]

namespace eval noise {
    variable fold [expr {acos(-1.0) ** 2 / 4}]
    variable spectra {frequency inoise_spectrum onoise_spectrum}
}

# device totals, squared: a name that extends another name is one of its parts
proc noise::totals {plot} {
    variable spectra
    set names {}
    foreach name [dict keys [dict get $plot vectors]] {
        if {$name ni $spectra} {
            lappend names $name
        }
    }
    set totals [dict create]
    foreach name $names {
        set part 0
        foreach other $names {
            if {$other ne $name && ([string first "${other}_" $name] == 0
                    || [string first "$other " $name] == 0)} {
                set part 1
                break
            }
        }
        if {!$part} {
            set value [lindex [dict get $plot vectors $name] 0]
            dict set totals $name [expr {$value * $value}]
        }
    }

    # the parts must add up to the total output noise
    set output [lindex [measure::vector $plot onoise_spectrum] 0]
    set sum [tcl::mathop::+ 0.0 {*}[dict values $totals]]
    if {$output <= 0 || abs($sum / ($output * $output) - 1) > 0.02} {
        measure::fail [dict get $plot path] \
                "device noise adds up to [format %.4g [expr {sqrt($sum)}]] V/rtHz, not $output"
    }
    return $totals
}

proc noise::group {totals patterns} {
    set sum 0.0
    dict for {name value} $totals {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                set sum [expr {$sum + $value}]
                break
            }
        }
    }
    return $sum
}

proc noise::spectrum {path} {
    foreach plot [measure::read_raw $path] {
        if {[string match -nocase *noise* [dict get $plot plotname]]} {
            return $plot
        }
    }
    measure::fail $path "no noise plot"
}

proc noise::estimate {dir} {
    variable fold

    # conversion gain from the source's open-circuit voltage
    set plots [lmap run {0 90 off} {measure::transient [file join $dir hg_$run.raw]}]
    set freq 2.44e9
    set settle 16e-9
    set zeroif [measure::plot_zeroif $plots $freq $settle]
    set source [lindex [measure::plot_tone [lindex $plots 0] rfs $freq $settle] 0]
    set gain [expr {[dict get $zeroif gain] * [dict get $zeroif rf_pin] / $source}]

    # transconductor side at the RF, referred to the source
    set rf [spectrum [file join $dir noise_rf.raw]]
    set rfpath [dict get $rf path]
    set totals [totals $rf]
    set output [lindex [measure::vector $rf onoise_spectrum] 0]
    set input [lindex [measure::vector $rf inoise_spectrum] 0]
    set transfer [expr {($output / $input) ** 2}]
    set own [expr {[group $totals {onoise_rrf}] / $transfer}]
    set front [expr {[group $totals {onoise_rrf *.xdut.xgm.* *.xdut.xbias.*}] / $transfer}]
    if {$own <= 0} {
        measure::fail $rfpath "the source resistor makes no noise"
    }
    if {[group $totals {*.xdut.xgm.*nr1}] <= 0} {
        measure::fail $rfpath "the poly resistors of rf_gm make no noise"
    }

    # loads, switches and followers at the IF
    set if [spectrum [file join $dir noise_if.raw]]
    set back [group [totals $if] {*.xdut.xsw.* *.xdut.xbuf.*}]
    if {[group [totals $if] {*.xdut.xsw.*nr1}] <= 0} {
        measure::fail [dict get $if path] "the load resistors make no noise"
    }
    set back [expr {$back / ($gain * $gain)}]

    set factor [expr {($fold * $front + $back) / $own}]
    return [list nf_ssb_db [expr {10 * log10($factor)}] \
            nf_front_db [expr {10 * log10($fold * $front / $own)}] \
            back_share_pct [expr {100 * $back / ($fold * $front + $back)}] \
            gain_source_db [expr {20 * log10($gain)}]]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tcl/noise.tcl DIR"
        exit 1
    }
    if {[catch {noise::estimate [lindex $::argv 0]} figures]} {
        puts stderr "noise: $figures"
        exit 1
    }
    foreach {name value} $figures {
        if {![measure::finite $value]} {
            puts stderr "noise: $name is not a finite number ($value)"
            exit 1
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.7g" $name $value]
    }
}
