#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable freq 2.44e9
    variable rsource 50.0
    variable rnext 10e3
    variable usage {usage: tclsh model.tcl fit HEADER NETLIST DIR
       tclsh model.tcl bench HEADER NETLIST DIR
       tclsh model.tcl iip3 HEADER NETLIST DIR
fit runs the block benches at the corner of HEADER and writes DIR/model.spice,
bench also runs the zero-IF bench on the model and on the transistors,
iip3 runs the two-tone bench on the fitted model into DIR/iip3.txt}
}

proc model::fail {problem} {
    return -code error -errorcode {MEASURE} $problem
}

# running ngspice

proc model::spiceinit {dir {extra {}}} {
    global env
    set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
            ihp-sg13g2 libs.tech ngspice osdi]
    set libraries [lsort [glob -nocomplain -directory $kit *.osdi]]
    if {![llength $libraries]} {
        fail "no OSDI models in $kit"
    }
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach library [concat $libraries $extra] {
        if {![file exists $library]} {
            fail "$library not found (make model)"
        }
        lappend lines "osdi $library"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# a bench deck with the corner, the cells and the top level in front of its body
proc model::deck {source target includes {drop {^\.include\s+\S*netlist/thuvex\.spice\s*$}}} {
    if {[catch {open $source r} channel]} {
        fail "$source: cannot open"
    }
    set lines [split [read $channel] \n]
    close $channel
    set title [lindex $lines 0]
    if {![string match {\**} $title]} {
        fail "$source: no title line"
    }
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] $drop]
    set channel [open $target w]
    puts $channel $title
    foreach include $includes {
        puts $channel ".include [file normalize $include]"
    }
    puts $channel [join $body \n]
    close $channel
}

# options go to ngspice ahead of the deck, and the log is named after the run
proc model::start {dir deck {run ""} {options {}}} {
    if {$run eq ""} {
        set run [file rootname [file tail $deck]]
    }
    set log [file normalize [file join $dir $run.log]]
    return [open |[list sh -c {cd "$1" && log=$2 && shift 2 && exec ngspice -b "$@" > "$log" 2>&1} \
            sh $dir $log {*}$options [file tail $deck]] r]
}

proc model::finish {channel dir run} {
    set log [file join $dir $run.log]
    read $channel
    set status [catch {close $channel}]
    set input [open $log r]
    set text [read $input]
    close $input
    foreach pattern {{(?n)^\s*Error\M.*$} {(?n)^.*[Tt]imestep too small.*$}
            {(?n)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pattern $text line]} {
            fail "$log: [string trim $line]"
        }
    }
    if {$status} {
        fail "$log: ngspice exited with an error"
    }
}

proc model::simulate {dir deck} {
    set run [file rootname [file tail $deck]]
    finish [start $dir $deck] $dir $run
}

# one ngspice run a range, side by side; extra options go to the first range's run
proc model::start_ranges {dir deck {first {}}} {
    set base [file rootname [file tail $deck]]
    set runs {}
    foreach range {hg hl} index {0 1} options [list $first {}] {
        lappend runs ${base}_$range [start $dir $deck ${base}_$range \
                [concat [list -D ranges=$index] $options]]
    }
    return $runs
}

proc model::finish_ranges {dir runs} {
    set problems {}
    foreach {run channel} $runs {
        if {[catch {finish $channel $dir $run} message]} {
            lappend problems $message
        }
    }
    if {[llength $problems]} {
        fail [join $problems "; "]
    }
}

proc model::simulate_ranges {dir deck {first {}}} {
    finish_ranges $dir [start_ranges $dir $deck $first]
}

proc model::write_params {path values} {
    set channel [open $path w]
    foreach {name value} $values {
        puts $channel ".param $name=$value"
    }
    close $channel
}

# figures from the block runs

proc model::plot {dir name} {
    return [measure::transient [file join $dir $name]]
}

proc model::magnitude {phasor} {
    return [lindex [measure::polar $phasor] 0]
}

proc model::transconductance {dir range} {
    variable freq
    variable rsource
    set start 5e-9
    set omega [expr {2.0 * $measure::pi * $freq}]

    # the LO's own share of the tail current at 2.44 GHz is taken off each level
    set off [plot $dir gm_${range}_0.raw]
    lassign [measure::plot_phasor $off i(vtail) $freq $start] off_re off_im
    set itail [expr {-[measure::plot_mean $off i(vtail) $freq $start]}]

    set amplitudes {}
    set gains {}
    for {set level 1} {[file exists [file join $dir gm_${range}_$level.raw]]} {incr level} {
        set run [plot $dir gm_${range}_$level.raw]
        set pin [measure::plot_phasor $run rf $freq $start]
        lassign [measure::plot_phasor $run i(vtail) $freq $start] re im
        lappend amplitudes [magnitude $pin]
        lappend gains [expr {hypot($re - $off_re, $im - $off_im) / [magnitude $pin]}]
        if {$level == 1} {
            set shunt [fit::shunt [measure::plot_phasor $run rfs $freq $start] $pin $rsource $omega]
        }
    }
    if {[llength $amplitudes] < 3} {
        fail "$dir: [llength $amplitudes] transconductor levels in range $range, at least 3 needed"
    }
    lassign [fit::cubic $amplitudes $gains] g1 g3
    return [dict create g1 $g1 g3 $g3 itail $itail shunt $shunt \
            small_pin [lindex $amplitudes 0]]
}

proc model::load {dir} {
    set plot {}
    foreach candidate [measure::read_raw [file join $dir load.raw]] {
        if {[dict get $candidate complex]} {
            set plot $candidate
        }
    }
    if {$plot eq {}} {
        fail "[file join $dir load.raw]: no ac plot"
    }
    set frequencies [lmap value [measure::vector $plot frequency] {lindex $value 0}]
    set magnitudes [lmap value [measure::vector $plot zd] {
        expr {hypot([lindex $value 0], [lindex $value 1])}
    }]
    lassign [fit::pole $frequencies $magnitudes] rload pole
    return [dict create rload $rload cload [expr {1.0 / (2.0 * $measure::pi * $rload * $pole)}] \
            pole $pole]
}

proc model::response {runs name} {
    variable freq
    set settle 16e-9
    array set plots $runs
    foreach run {0 90 off} {
        set d($run) [expr {[measure::plot_mean $plots($run) ${name}p $freq $settle]
                - [measure::plot_mean $plots($run) ${name}n $freq $settle]}]
    }
    return [expr {hypot($d(0) - $d(off), $d(90) - $d(off))}]
}

proc model::switching {dir range irf rload} {
    variable freq
    variable rsource
    set settle 16e-9
    foreach run {0 90 off} {
        set plots($run) [plot $dir sw_${range}_$run.raw]
    }
    set drains [response [array get plots] ifx]
    set pin [measure::plot_phasor $plots(0) lo $freq $settle]
    set source [measure::plot_phasor $plots(0) los $freq $settle]
    set amplitude [magnitude $pin]
    set ratio [expr {$drains / $irf / $rload}]

    # the followers load the drains here as in the mixer, so their gain is
    # read with the LO ripple that they rectify
    return [dict create vlo [fit::lo_scale $amplitude $ratio] ratio $ratio \
            lo_amplitude $amplitude follower [expr {[response [array get plots] if] / $drains}] \
            vcm [expr {0.5 * ([measure::plot_mean $plots(off) ifxp $freq $settle]
                    + [measure::plot_mean $plots(off) ifxn $freq $settle])}] \
            shunt [fit::shunt $source $pin $rsource [expr {2.0 * $measure::pi * $freq}]]]
}

proc model::op_value {dir name vector} {
    set path [file join $dir $name]
    set plot [lindex [measure::read_raw $path] 0]
    set values [measure::vector $plot $vector]
    if {[llength $values] != 1} {
        fail "$path: $vector has [llength $values] points, one expected"
    }
    return [lindex $values 0]
}

proc model::follower {dir range} {
    variable rnext
    set index [lsearch {hg hl} $range]
    foreach open {0 1} {
        foreach step {-1 0 1} {
            set name follower_${index}_${open}_$step.raw
            set out($open,$step) [expr {[op_value $dir $name ifp] - [op_value $dir $name ifn]}]
        }
        set gain($open) [expr {($out($open,1) - $out($open,-1)) / 0.04}]
    }
    set middle follower_${index}_1_0.raw
    set common [expr {0.5 * ([op_value $dir $middle ifp] + [op_value $dir $middle ifn])}]
    return [dict create av $gain(1) loaded $gain(0) vocm $common \
            rout [fit::follower $gain(0) $gain(1) $rnext]]
}

# the fit at one corner

proc model::fit {header netlist dir} {
    variable root
    file mkdir $dir
    spiceinit $dir
    set cells [list $header $netlist]

    deck [file join $root benches model gm.sp] [file join $dir gm.sp] $cells
    simulate_ranges $dir gm.sp
    foreach range {hg hl} {
        set gm($range) [transconductance $dir $range]
    }

    # the switches see the tail current that the transconductor gives at -30 dBm
    set tail {}
    foreach range {hg hl} {
        lappend tail itail_$range [dict get $gm($range) itail] \
                irf_$range [expr {[dict get $gm($range) g1] * [dict get $gm($range) small_pin]}]
    }
    write_params [file join $dir tail.spice] $tail
    deck [file join $root benches model switching.sp] [file join $dir switching.sp] \
            [concat $cells [list [file join $dir tail.spice]]]
    simulate_ranges $dir switching.sp {-D load}
    set load [load $dir]
    foreach range {hg hl} {
        set sw($range) [switching $dir $range [dict get $tail irf_$range] [dict get $load rload]]
    }

    write_params [file join $dir common.spice] \
            [list vcm_hg [dict get $sw(hg) vcm] vcm_hl [dict get $sw(hl) vcm]]
    deck [file join $root benches model follower.sp] [file join $dir follower.sp] \
            [concat $cells [list [file join $dir common.spice]]]
    simulate $dir follower.sp
    foreach range {hg hl} {
        set buffer($range) [follower $dir $range]
    }

    # open-circuit gain that gives the follower gain read with the LO on
    # into the next stage
    variable rnext
    set rout [dict get $buffer(hg) rout]
    foreach range {hg hl} {
        set av($range) [expr {[dict get $sw($range) follower] * ($rnext + $rout) / $rnext}]
    }

    lassign [dict get $gm(hg) shunt] rin cin
    lassign [dict get $sw(hg) shunt] rlo clo
    set params [dict create rin $rin cin [expr {max($cin, 0.0)}] \
            g1_hg [dict get $gm(hg) g1] g3_hg [dict get $gm(hg) g3] \
            g1_hl [dict get $gm(hl) g1] g3_hl [dict get $gm(hl) g3] \
            itail_hg [dict get $gm(hg) itail] itail_hl [dict get $gm(hl) itail] \
            rlo $rlo clo [expr {max($clo, 0.0)}] \
            vlo_hg [dict get $sw(hg) vlo] vlo_hl [dict get $sw(hl) vlo] \
            rload [dict get $load rload] cload [dict get $load cload] \
            av_hg $av(hg) av_hl $av(hl) \
            vocm_hg [dict get $buffer(hg) vocm] vocm_hl [dict get $buffer(hl) vocm] \
            rout $rout]
    write_model [file join $dir model.spice] $params
    return $params
}

proc model::write_model {path params} {
    set channel [open $path w]
    puts $channel ".subckt thuvex rf lo ifp ifn hilin enable iref vdd vss"
    puts $channel "nmixer rf lo ifp ifn hilin enable iref vdd vss thuvex_fit"
    puts -nonewline $channel ".model thuvex_fit thuvex"
    dict for {name value} $params {
        puts -nonewline $channel "\n+ $name=[format %.6g $value]"
    }
    puts $channel "\n.ends thuvex"
    close $channel
}

# zero-IF gains of the model and of the transistors

proc model::zeroif {dir includes {extra {}}} {
    variable root
    file mkdir $dir
    spiceinit $dir $extra
    deck [file join $root benches zeroif.sp] [file join $dir zeroif.sp] $includes
    return [start_ranges $dir zeroif.sp]
}

proc model::bench {header netlist dir} {
    variable root

    # the transistors run beside the block fits, one thread each
    set mixer_dir [file join $dir mixer]
    set mixer_run [zeroif $mixer_dir [list $header $netlist [file join $root netlist thuvex.spice]]]
    if {[catch {fit $header $netlist [file join $dir fit]} params details]} {
        catch {finish_ranges $mixer_dir $mixer_run}
        return -options $details $params
    }
    finish_ranges $mixer_dir $mixer_run
    set mixer [measure::zeroif $mixer_dir {-settle 12e-9}]

    set model_dir [file join $dir model]
    set osdi [file join $root build model thuvex.osdi]
    set model_run [zeroif $model_dir [list $header [file join $dir fit model.spice]] [list $osdi]]
    finish_ranges $model_dir $model_run
    set model [measure::zeroif $model_dir {-settle 12e-9}]

    foreach range {hg hl} {
        set error($range) [expr {[dict get $model gain_${range}_db] - [dict get $mixer gain_${range}_db]}]
    }
    set figures [list gain_error_db [expr {max(abs($error(hg)), abs($error(hl)))}] \
            error_hg_db $error(hg) error_hl_db $error(hl) \
            model_hg_db [dict get $model gain_hg_db] model_hl_db [dict get $model gain_hl_db] \
            mixer_hg_db [dict get $mixer gain_hg_db] mixer_hl_db [dict get $mixer gain_hl_db]]
    return [concat $figures [printed $params]]
}

# two-tone intercept of the fitted model, in the lines of tcl/twotone.tcl
proc model::iip3 {header netlist dir} {
    variable root
    global env
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]
    fit $header $netlist [file join $dir fit]
    set run [file join $dir iip3]
    file mkdir $run
    spiceinit $run [list [file join $root build model thuvex.osdi]]
    deck [file join $root benches iip3.sp] [file join $run iip3.sp] \
            [list $header [file join $dir fit model.spice]] \
            {^\.(lib|include|temp)\s|^\.param\s+vdd=}
    set records {}
    set figures {}
    # 8 ps steps leave the model's products on a floor near -93 dBV, 2 ps
    # steps put them on a slope of 3 at every level
    foreach range {hg hl} {
        finish [start $run iip3.sp $range [list -D range=$range -D step=2p]] $run $range
        set files [lsort [glob -nocomplain -directory $run ${range}_*.raw]]
        if {[catch {exec [info nameofexecutable] [file join $root tcl twotone.tcl] iip3 {*}$files \
                -label "model $corner $range" 2>@1} lines]} {
            fail "twotone.tcl on $run: $lines"
        }
        foreach line [split $lines \n] {
            lappend records $line
            if {[lindex $line 0] eq "iip3"} {
                lappend figures iip3_${range}_dbm [lindex $line 4] slope3_${range} [lindex $line 7]
            }
        }
    }
    set channel [open [file join $dir iip3.txt] w]
    puts $channel [join $records \n]
    close $channel
    return $figures
}

# fitted parameters in the units a reader expects
proc model::printed {params} {
    set scales {rin_ohm {rin 1} cin_ff {cin 1e15} g1_hg_ms {g1_hg 1e3} g3_hg_ma_per_v3 {g3_hg 1e3}
        g1_hl_ms {g1_hl 1e3} g3_hl_ma_per_v3 {g3_hl 1e3} itail_hg_ma {itail_hg 1e3}
        itail_hl_ma {itail_hl 1e3} rlo_ohm {rlo 1} clo_ff {clo 1e15} vlo_hg_mv {vlo_hg 1e3} vlo_hl_mv {vlo_hl 1e3}
        rload_ohm {rload 1} cload_ff {cload 1e15} av_hg {av_hg 1} av_hl {av_hl 1}
        vocm_hg_v {vocm_hg 1} vocm_hl_v {vocm_hl 1} rout_ohm {rout 1}}
    set figures {}
    dict for {name scale} $scales {
        lassign $scale key factor
        lappend figures $name [expr {[dict get $params $key] * $factor}]
    }
    return $figures
}

proc model::main {arguments} {
    variable usage
    if {[llength $arguments] != 4 || [lindex $arguments 0] ni {fit bench iip3}} {
        puts stderr $usage
        return 1
    }
    lassign $arguments command header netlist dir
    foreach path [list $header $netlist] {
        if {![file exists $path]} {
            puts stderr "model: $path not found"
            return 1
        }
    }
    if {[catch {
        switch -- $command {
            fit {printed [fit $header $netlist $dir]}
            bench {bench $header $netlist $dir}
            iip3 {iip3 $header $netlist $dir}
        }
    } figures details]} {
        puts stderr "model: $figures"
        if {[dict get $details -errorcode] ni {MEASURE}} {
            puts stderr [dict get $details -errorinfo]
        }
        return 1
    }
    return [measure::report model $dir $figures]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [model::main $::argv]
}
