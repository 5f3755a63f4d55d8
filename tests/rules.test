source [file join [file dirname [file normalize [info script]]] common.tcl]

set rules_script [file join [file dirname $tests_dir] tcl rules.tcl]
source $rules_script

proc layout_case {name} {
    return [case rules $name.mag]
}

# run rules.tcl on one case, returns a dict of status, figures and stderr
proc run_rules {path} {
    variable rules_cache
    if {[info exists rules_cache($path)]} {
        return $rules_cache($path)
    }
    set errors [file join $::scratch rules_stderr.txt]
    set status [catch {exec [info nameofexecutable] $::rules_script $path 2> $errors} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        set output [regsub {\n?child process exited abnormally$} $output {}]
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            error "bad output line \"$line\""
        }
        dict set figures $name $value
    }
    set run [dict create status $status figures $figures stdout $output stderr [slurp $errors]]
    set rules_cache($path) $run
    return $run
}

proc rules_status {name} {
    return [dict get [run_rules [layout_case $name]] status]
}

proc rules_figure {name figure} {
    set figures [dict get [run_rules [layout_case $name]] figures]
    if {![dict exists $figures $figure]} {
        return "no $figure"
    }
    return [dict get $figures $figure]
}

proc rules_stderr {name} {
    return [dict get [run_rules [layout_case $name]] stderr]
}

# LU.b

foreach {name status worst} {
    lub_inside 0 19.5
    lub_outside 1 20.5
    lub_inside_fine 0 19.5
    lub_strip 1 24.0
    lub_corner 0 19.799
    lub_middle 0 19.75
    lub_middle_far 1 20.75
    lub_far_box_first 0 15.0
    lub_far_box_last 0 15.0
    lub_near_tie_first 0 10.0
    lub_near_tie_last 0 10.0
    lub_contacts 0 7.2
    lub_nsd 1 21.0
    lub_well 0 18.0
    lub_partial_well 0 18.0
    lub_well_tie 1 21.0
} {
    test rules-1.1-$name "$name worst N+ to tie distance" -body {
        rules_figure $name lub_worst_um
    } -match near -result [list $worst 0.003]

    test rules-1.2-$name "$name exit status" -body {
        rules_status $name
    } -result $status
}

test rules-1.3 {the strip is measured at its far end, not its nearest edge} -body {
    list [rules_figure lub_strip lub_at_x_um] [rules_figure lub_strip lub_worst_um]
} -match near -result {{25.0 24.0} 0.003}

test rules-1.4 {the worst point between two ties is found inside the region} -body {
    rules_figure lub_middle lub_at_x_um
} -match near -result {20.75 0.003}

test rules-1.5 {a violation names LU.b and the distance} -body {
    rules_stderr lub_outside
} -match glob -result {*LU.b: N+ at (21.500, *) um is 20.500 um from the nearest tie*}

test rules-1.6 {a passing layout writes nothing to stderr} -body {
    rules_stderr lub_inside
} -result {}

# wide metal

foreach {name status figure value} {
    m1_e_fail 1 m1_margin_um -0.01
    m1_e_pass 0 m1_margin_um 0.01
    m1_e_fine 1 m1_margin_um -0.01
    m1_over_width 1 m1_margin_um -0.02
    m1_short_run 0 m1_margin_um 0.28
    m1_run_at_limit 0 m1_margin_um 0.28
    m1_long_run 1 m1_margin_um -0.04
    m1_across 1 m1_margin_um -0.01
    m1_split 1 m1_margin_um -0.01
    m1_wider_gap_first 0 m1_margin_um 0.01
    m1_wider_gap_last 0 m1_margin_um 0.01
    m1_shielded 0 m1_margin_um 0.28
    m2_e_fail 1 m2_margin_um -0.01
    m2_e_pass 0 m2_margin_um 0.01
    m3_f_fail 1 m3_margin_um -0.05
    m3_f_pass 0 m3_margin_um 0.05
    m3_f_short_run 0 m3_margin_um 0.31
    m3_f_narrow 0 m3_margin_um 0.31
    m4_at_limit 0 m4_margin_um 0.0
    m5_mimcap 1 m5_margin_um -0.01
    tm2_fail 1 tm2_margin_um -0.1
    tm2_pass 0 tm2_margin_um 0.1
} {
    test rules-2.1-$name "$name $figure" -body {
        rules_figure $name $figure
    } -match near -result [list $value 0.0005]

    test rules-2.2-$name "$name exit status" -body {
        rules_status $name
    } -result $status
}

foreach {name layer} {
    m1_limit_width m1
    m2_limit_width m2
    tm2_limit_width tm2
} {
    test rules-2.3-$name "a line of exactly the limit width is not wide" -body {
        list [rules_status $name] [rules_figure $name ${layer}_wide_lines] \
                [rules_figure $name ${layer}_margin_um]
    } -result [list 0 0 "no ${layer}_margin_um"]
}

test rules-2.4 {a run under the limit leaves a wide line without a margin} -body {
    list [rules_status tm2_short_run] [rules_figure tm2_short_run tm2_wide_lines] \
            [rules_figure tm2_short_run tm2_margin_um]
} -result {0 1 {no tm2_margin_um}}

test rules-2.5 {TopMetal1 is not measured as TopMetal2} -body {
    list [rules_status tm1_not_tm2] [rules_figure tm1_not_tm2 tm2_wide_lines] \
            [rules_figure tm1_not_tm2 m5_wide_lines]
} -result {0 0 0}

test rules-2.6 {Metal2 is measured on its own layer only} -body {
    list [rules_figure m2_e_fail m1_wide_lines] [rules_figure m2_e_fail m2_wide_lines] \
            [rules_figure m2_e_fail m1_margin_um]
} -result {0 1 {no m1_margin_um}}

test rules-2.7 {the worst gap is located on its own side} -body {
    list [rules_figure m1_wider_gap_first m1_at_x_um] [rules_figure m1_wider_gap_last m1_at_x_um]
} -match near -result {{-0.115 0.615} 0.0005}

test rules-2.8 {pieces split by via and contact tiles are merged} -body {
    list [rules_figure m1_split m1_wide_lines] [rules_figure m1_split m1_space_um]
} -match near -result {{1 0.21} 0.0005}

foreach {name pattern} {
    m1_e_fail {*M1.e: Metal1 space 0.210 um * over a run of 5.000 um, 0.010 um short*}
    m2_e_fail {*M2.e: Metal2 space 0.230 um*}
    m3_f_fail {*M3.f: Metal3 space 0.550 um*}
    tm2_fail {*TM2.bR: TopMetal2 space 4.900 um*}
} {
    test rules-2.9-$name "$name violation names its rule" -body {
        rules_stderr $name
    } -match glob -result $pattern
}

# unreadable input

foreach {name pattern} {
    empty {*empty file*}
    garbled {*bad rect at line 5*}
    truncated {*bad rect*}
    not_magic {*not a magic file*}
    hierarchical {*not flat*}
    unknown_tech {*unknown technology "nokit"*}
    no_nplus {*no N+ diffusion outside a well*}
    no_tie {*no substrate tie outside a well*}
    nplus_in_well {*no N+ diffusion outside a well*}
} {
    test rules-3.1-$name "$name is refused" -body {
        set run [run_rules [layout_case $name]]
        list [dict get $run status] [dict get $run stdout] \
                [string match $pattern [dict get $run stderr]]
    } -result {2 {} 1}
}

test rules-3.2 {a missing file is refused} -body {
    set run [run_rules [file join $scratch nothing.mag]]
    list [dict get $run status] [dict get $run stdout] \
            [string match {*no such file*} [dict get $run stderr]]
} -result {2 {} 1}

test rules-3.3 {a file cut before its end marker is refused} -setup {
    set text [slurp [layout_case lub_inside]]
    set cut [file join $scratch cut.mag]
    spill $cut [string range $text 0 [string first "<< properties >>" $text]-1]
} -body {
    set run [run_rules $cut]
    list [dict get $run status] [string match {*truncated*} [dict get $run stderr]]
} -result {2 1}

test rules-3.4 {no argument prints the usage} -body {
    catch {exec [info nameofexecutable] $rules_script 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [string match usage:* $output]
} -result {2 1}

# output

test rules-4.1 {figures come in a fixed order} -body {
    set expected {
        lub_worst_um lub_at_x_um lub_at_y_um
        m1_wide_lines m1_margin_um m1_space_um m1_at_x_um m1_at_y_um
        m2_wide_lines m3_wide_lines m4_wide_lines m5_wide_lines tm2_wide_lines
    }
    expr {[dict keys [dict get [run_rules [layout_case m1_e_pass]] figures]] eq [list {*}$expected]}
} -result 1

test rules-4.2 {the library returns what the command prints} -body {
    set result [rules::check [layout_case m3_f_fail]]
    list [format %.3f [dict get [dict get $result figures] m3_margin_um]] \
            [llength [dict get $result violations]]
} -result {-0.050 1}

# geometry

test rules-5.1 {overlapping shapes merge to their area} -body {
    set area 0
    foreach rect [rules::union {{0 0 10 10} {5 5 15 15} {0 0 10 10}}] {
        lassign $rect x1 y1 x2 y2
        incr area [expr {int(($x2 - $x1) * ($y2 - $y1))}]
    }
    set area
} -result 175

test rules-5.2 {the narrow arm of an L is not wide} -body {
    lmap rect [rules::opening {{0 0 10 100} {10 0 100 4}} 8] {
        lmap value $rect {expr {int($value)}}
    }
} -result {{0 0 10 100}}

test rules-5.3 {rectangles meeting at a corner are two lines} -body {
    rules::components {{0 0 10 10} {10 10 20 20} {20 10 30 20}}
} -result 2

finish
