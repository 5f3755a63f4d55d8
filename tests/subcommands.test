source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi [expr {acos(-1.0)}]

# zeroif

set zeroif [list zeroif [case zeroif]]

foreach {name value tolerance} {
    gain_hg_db 12.0 0.05
    gain_hl_db 2.0 0.05
    step_db 10.0 0.05
    phase_hg_deg 35.0 0.3
    phase_hl_deg -50.0 0.3
    rf_pin_mv 20.0 0.1
} {
    test zeroif-2.1-$name "zeroif $name" -body {
        figure $name {*}$zeroif
    } -match near -result [list $value $tolerance]
}

test zeroif-2.2 {zeroif prints exactly its figures in order} -body {
    dict keys [figures {*}$zeroif]
} -result {gain_hg_db gain_hl_db step_db phase_hg_deg phase_hl_deg rf_pin_mv}

test zeroif-2.3 {zeroif output lines are name = number} -body {
    set run [run_cli {*}$zeroif]
    list [dict get $run status] [dict get $run stderr] \
            [regexp -all -line {^[a-z0-9_]+ = -?[0-9.]+(e[-+][0-9]+)?$} [dict get $run stdout]]
} -result {0 {} 6}

test zeroif-2.4 {exchanged ranges show in the gains} -setup {
    set dir [scratch_copy swapped_ranges zeroif]
    foreach run {0 90 off} {
        file rename [file join $dir hg_$run.raw] [file join $dir tmp_$run.raw]
        file rename [file join $dir hl_$run.raw] [file join $dir hg_$run.raw]
        file rename [file join $dir tmp_$run.raw] [file join $dir hl_$run.raw]
    }
} -body {
    set result [figures zeroif $dir]
    lmap name {gain_hg_db gain_hl_db step_db phase_hg_deg} {
        format %.1f [dict get $result $name]
    }
} -result {2.0 12.0 -10.0 -50.0}

test zeroif-2.5 {the library proc returns the same figures} -body {
    set result [measure::zeroif [case zeroif]]
    expr {abs([dict get $result gain_hg_db] - [figure gain_hg_db {*}$zeroif]) < 1e-5}
} -result 1

test zeroif-2.6 {library options override the defaults} -body {
    set result [measure::zeroif [case zeroif] {-settle 12e-9}]
    format %.1f [dict get $result phase_hg_deg]
} -result 35.0

test zeroif-2.7 {a later settle time keeps the figures} -body {
    figure phase_hl_deg zeroif [case zeroif] -settle 12e-9
} -match near -result {-50.0 0.3}

# idle

set idle [list idle [case idle]]

proc gate_ratio {plus minus h2} {
    lassign $plus ap dp
    lassign $minus an dn
    set re [expr {$ap * cos($dp * $::pi / 180) - $an * cos($dn * $::pi / 180)}]
    set im [expr {$ap * sin($dp * $::pi / 180) - $an * sin($dn * $::pi / 180)}]
    return [expr {100.0 * $h2 / hypot($re, $im)}]
}
set h2_pct [expr {max([gate_ratio {0.40 15} {0.38 -170} 0.02],
        [gate_ratio {0.36 25} {0.39 -158} 0.015])}]

foreach {name value tolerance} [list \
    offset_hg_mv 1.5 0.01 \
    offset_hl_mv -2.5 0.01 \
    offset_mv 2.5 0.01 \
    balun_phase_diff_deg 176.0 0.2 \
    balun_phase_err_deg 4.0 0.2 \
    balun_imbalance_db [expr {20 * log10(0.62 / 0.52)}] 0.02 \
    power_hl_mw 3.60125 0.005 \
    power_hg_mw 4.80125 0.005 \
    gate_amp_v 0.36 0.003 \
    gate_h2_pct $h2_pct 0.05 \
    lo_rl_db [expr {-20 * log10(0.2)}] 0.05 \
] {
    test idle-1.1-$name "idle $name" -body {
        figure $name {*}$idle
    } -match near -result [list $value $tolerance]
}

test idle-1.2 {idle prints exactly its figures in order} -body {
    dict keys [figures {*}$idle]
} -result {offset_hg_mv offset_hl_mv offset_mv balun_phase_diff_deg balun_phase_err_deg\
        balun_imbalance_db power_hl_mw power_hg_mw gate_amp_v gate_h2_pct lo_rl_db}

# The worst-of picks must not depend on which range holds the worse value.
test idle-1.3 {exchanged ranges keep the worst-of figures} -setup {
    set dir [scratch_copy swapped_idle idle]
    file rename [file join $dir idle_hg.raw] [file join $dir idle_tmp.raw]
    file rename [file join $dir idle_hl.raw] [file join $dir idle_hg.raw]
    file rename [file join $dir idle_tmp.raw] [file join $dir idle_hl.raw]
} -body {
    set swapped [figures idle $dir]
    set reference [figures {*}$idle]
    set changed {}
    foreach name {offset_mv balun_phase_diff_deg balun_phase_err_deg balun_imbalance_db
            gate_amp_v gate_h2_pct lo_rl_db} {
        if {abs([dict get $swapped $name] - [dict get $reference $name]) > 1e-9} {
            lappend changed $name
        }
    }
    list $changed [format %.1f [dict get $swapped offset_hg_mv]] \
            [format %.1f [dict get $swapped power_hg_mw]]
} -result {{} -2.5 3.6}

# settle

set pi_settle [expr {acos(-1.0)}]
set flo_settle 2.44e9

# whole-period window ending at stop, as the measurement takes it
proc settle_mean {final step tau start stop} {
    set periods [expr {int(floor(($stop - $start) * $::flo_settle + 1e-9))}]
    set start [expr {$stop - $periods / $::flo_settle}]
    set area [expr {$step * $tau * (exp(-$start / $tau) - exp(-$stop / $tau))}]
    return [expr {1e3 * ($final + $area / ($stop - $start))}]
}
set settle_hg [expr {[settle_mean 2e-3 8e-3 5e-9 16e-9 22e-9] - [settle_mean 2e-3 8e-3 5e-9 54e-9 60e-9]}]
set settle_hl [expr {[settle_mean -1e-3 -40e-3 4e-9 16e-9 22e-9] - [settle_mean -1e-3 -40e-3 4e-9 54e-9 60e-9]}]
set long_run [list settle [case settle] -settle 16e-9 -stop 22e-9]

foreach {name value tolerance} [list \
    settle_hg_mv $settle_hg 0.005 \
    settle_hl_mv $settle_hl 0.005 \
    settle_mv [expr {abs($settle_hl)}] 0.005 \
    offset_end_hg_mv 2.0 0.005 \
    offset_end_hl_mv -1.0 0.005 \
] {
    test settle-1.1-$name "settle $name" -body {
        figure $name {*}$long_run
    } -match near -result [list $value $tolerance]
}

test settle-1.2 {settle prints exactly its figures in order} -body {
    dict keys [figures {*}$long_run]
} -result {settle_hg_mv settle_hl_mv settle_mv offset_end_hg_mv offset_end_hl_mv}

test settle-1.3 {the worst drift does not depend on which range holds it} -setup {
    set dir [scratch_copy swapped_settle settle]
    file rename [file join $dir settle_hg.raw] [file join $dir settle_tmp.raw]
    file rename [file join $dir settle_hl.raw] [file join $dir settle_hg.raw]
    file rename [file join $dir settle_tmp.raw] [file join $dir settle_hl.raw]
} -body {
    set swapped [figures settle $dir -settle 16e-9 -stop 22e-9]
    list [format %.4f [dict get $swapped settle_mv]] \
            [format %.4f [dict get $swapped settle_hl_mv]]
} -result [list [format %.4f [expr {abs($settle_hl)}]] [format %.4f $settle_hg]]

test settle-1.4 {a window late enough to overlap the end is refused} -body {
    refused [run_cli settle [case settle] -settle 28e-9 -stop 46e-9] "*too short*"
} -result refused

test settle-1.5 {settle needs -stop} -body {
    refused [run_cli settle [case settle] -settle 16e-9] "*settle needs -stop*"
} -result refused

test settle-1.6 {a missing long run is refused} -setup {
    set dir [scratch_copy half_settle settle]
    file delete [file join $dir settle_hl.raw]
} -body {
    refused [run_cli settle $dir -settle 16e-9 -stop 22e-9] "*settle_hl.raw*"
} -result refused

test settle-1.7 {a truncated long run is refused} -setup {
    set dir [scratch_copy cut_settle settle]
    set bytes [slurp [file join $dir settle_hg.raw]]
    spill [file join $dir settle_hg.raw] [string range $bytes 0 end-5000]
} -body {
    refused [run_cli settle $dir -settle 16e-9 -stop 22e-9] "*settle_hg.raw*"
} -result refused

# compress

set sweep [list compress [case compress] -t0 2e-9 -dwell 3e-9 -hold 1e-9]
set p1db [expr {-28.0 + 3.0 * (9.2 - 9.0) / (9.2 - 8.5)}]

foreach {name value tolerance} [list \
    gain_ss_db 10.0 0.05 \
    p1db_dbm $p1db 0.05 \
    p1db_beyond_sweep 0 0 \
    if_min_v 0.765 1e-3 \
] {
    test compress-1.1-$name "compress $name" -body {
        figure $name {*}$sweep -steps 8
    } -match near -result [list $value $tolerance]
}

foreach {name value tolerance} {
    gain_ss_db 10.0 0.05
    p1db_dbm -31.0 0.05
    p1db_beyond_sweep 1 0
    if_min_v 0.815 1e-3
} {
    test compress-1.2-$name "compress $name when the sweep ends before compression" -body {
        figure $name {*}$sweep -steps 4
    } -match near -result [list $value $tolerance]
}

test compress-1.5 {if_min_v reads the switch drains and out_min_v the follower outputs} -body {
    set result [figures {*}$sweep -steps 8]
    set drains [dict get $result if_min_v]
    set outputs [dict get $result out_min_v]
    expr {$drains < 0.8 && $outputs > 0.9 && $outputs < 1.0}
} -result 1

test compress-1.3 {compress prints exactly its figures in order} -body {
    dict keys [figures {*}$sweep -steps 8]
} -result {gain_ss_db p1db_dbm p1db_beyond_sweep if_min_v out_min_v}

test compress-1.4 {compression reached exactly at the last step} -body {
    list [figure p1db_beyond_sweep {*}$sweep -steps 6] \
            [format %.3f [figure p1db_dbm {*}$sweep -steps 6]]
} -result [list 0 [format %.3f $p1db]]

# if2mhz

set if_run [list if2mhz [case if2mhz.raw] -fif 20e6 -freq 2.46e9]

foreach {name value tolerance} [list \
    if_amp_mv [expr {30.0 * 10 ** (6.0 / 20.0)}] 0.3 \
    rf_pin_mv 30.0 0.15 \
    gain_db 6.0 0.05 \
] {
    test if2mhz-1.1-$name "if2mhz $name" -body {
        figure $name {*}$if_run
    } -match near -result [list $value $tolerance]
}

test if2mhz-1.2 {if2mhz prints exactly its figures in order} -body {
    dict keys [figures {*}$if_run]
} -result {if_amp_mv rf_pin_mv gain_db}

finish
