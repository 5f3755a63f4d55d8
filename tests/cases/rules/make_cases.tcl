# writes the flat magic layouts in this folder, run: tclsh tests/cases/rules/make_cases.tcl

set here [file dirname [file normalize [info script]]]

# shapes is a list of layer {x1 y1 x2 y2} pairs in um
proc layout {name shapes {magscale {1 2}} {tech ihp-sg13g2}} {
    lassign $magscale numerator denominator
    set per_um [expr {100.0 * $denominator / $numerator}]
    set sections [dict create]
    foreach {layer box} $shapes {
        set rect {}
        foreach value $box {
            lappend rect [expr {round($value * $per_um)}]
        }
        dict lappend sections $layer "rect [join $rect]"
    }
    set text "magic\ntech $tech\nmagscale $numerator $denominator\ntimestamp 0\n"
    dict for {layer rects} $sections {
        append text "<< $layer >>\n[join $rects \n]\n"
    }
    append text "<< properties >>\nstring generator tests/cases/rules/make_cases.tcl\n<< end >>\n"
    spill $name.mag $text
}

proc spill {file text} {
    set channel [open [file join $::here $file] wb]
    puts -nonewline $channel $text
    close $channel
}

# LU.b, a tie 1 um wide from x = 0 to 1 unless stated

set tie {psubdiff {0 0 1 4} psubdiffcont {0.15 0.15 0.85 3.85}}

layout lub_inside [concat $tie {ndiff {18.5 1 20.5 3}}]
layout lub_outside [concat $tie {ndiff {19.5 1 21.5 3}}]
layout lub_inside_fine [concat $tie {ndiff {18.5 1 20.5 3}}] {1 1}
layout lub_strip [concat $tie {ndiff {11 1 25 3}}]
layout lub_corner {psubdiff {0 0 1 1} ndiff {13 13 15 15}}
layout lub_middle [concat $tie {psubdiff {40.5 0 41.5 4} ndiff {2 1 39 3}}]
layout lub_middle_far [concat $tie {psubdiff {42.5 0 43.5 4} ndiff {2 1 41 3}}]
layout lub_far_box_first [concat $tie {ndiff {14 1 16 3} ndiff {10 1 12 3}}]
layout lub_far_box_last [concat $tie {ndiff {10 1 12 3} ndiff {14 1 16 3}}]
layout lub_near_tie_first {psubdiff {0 0 1 4} psubdiff {25 0 26 4} ndiff {10 1 11 3}}
layout lub_near_tie_last {psubdiff {25 0 26 4} psubdiff {0 0 1 4} ndiff {10 1 11 3}}
layout lub_contacts {psubdiffcont {0 0 1 4} ndiffc {5 1 6 3} nmos {8 1 8.2 3}}
layout lub_nsd [concat $tie {nsubdiff {21 1 22 3}}]
layout lub_well [concat $tie {
    ndiff {17 1 19 3}
    nwell {30 -5 60 10} ndiff {40 1 45 3} ntapdiff {50 1 52 3} ntapdiffcont {50.2 1.2 51.8 2.8}
    ppolyres {25 1 27 3} xpolyres {62 1 64 3}
}]
layout lub_partial_well [concat $tie {ndiff {15 1 35 3} nwell {19 -5 40 10}}]
layout lub_well_tie [concat $tie {ndiff {21 1 22 3} nwell {23 -5 30 10} psubdiff {24 1 25 3}}]

# wide metal, with a small N+ box and tie away from the metal

set base {psubdiff {-10 -10 -9 -9} ndiff {-8 -10 -7 -9}}

layout m1_e_fail [concat $base {metal1 {0 0 0.5 5} metal1 {0.71 0 0.91 5}}]
layout m1_e_pass [concat $base {metal1 {0 0 0.5 5} metal1 {0.73 0 0.93 5}}]
layout m1_e_fine [concat $base {metal1 {0 0 0.5 5} metal1 {0.71 0 0.91 5}}] {1 1}
layout m1_limit_width [concat $base {metal1 {0 0 0.3 5} metal1 {0.5 0 0.8 5}}]
layout m1_over_width [concat $base {metal1 {0 0 0.31 5} metal1 {0.51 0 0.81 5}}]
layout m1_short_run [concat $base {metal1 {0 0 0.5 5} metal1 {0.68 2 0.88 2.95} metal1 {-0.7 0 -0.5 5}}]
layout m1_run_at_limit [concat $base {metal1 {0 0 0.5 5} metal1 {0.68 2 0.88 3} metal1 {-0.7 0 -0.5 5}}]
layout m1_long_run [concat $base {metal1 {0 0 0.5 5} metal1 {0.68 2 0.88 3.05} metal1 {-0.7 0 -0.5 5}}]
layout m1_across [concat $base {metal1 {0 0 5 0.5} metal1 {0 0.71 5 0.91}}]
layout m1_split [concat $base {
    metal1 {0 0 0.25 0.8} metal1 {0.25 0 0.5 0.8} via1 {0 0.8 0.5 1.0} metal1 {0 1.0 0.5 1.9}
    metal1 {0 1.9 0.25 5} ndiffc {0.25 1.9 0.5 5}
    metal1 {0.71 0 0.91 0.9} metal1 {0.71 0.9 1.0 1.8} metal1 {0.71 1.8 0.91 2.7} metal1 {0.71 2.7 1.0 3.6}
    metal1 {0.71 3.6 0.91 4.5} metal1 {0.71 4.5 1.0 5}
}]
layout m1_wider_gap_first [concat $base {metal1 {0 0 0.5 5} metal1 {0.75 0 0.95 5} metal1 {-0.43 0 -0.23 5}}]
layout m1_wider_gap_last [concat $base {metal1 {0 0 0.5 5} metal1 {0.73 0 0.93 5} metal1 {-0.45 0 -0.25 5}}]
layout m1_shielded [concat $base {
    metal1 {0 0 0.5 3} metal1 {0.55 0 0.6 0.9} metal1 {0.55 1 0.6 1.9} metal1 {0.55 2 0.6 2.9}
    metal1 {0.65 0 0.85 3} metal1 {-0.7 0 -0.5 3}
}]
layout m2_e_fail [concat $base {metal2 {0 0 0.5 5} metal2 {0.73 0 0.93 5}}]
layout m2_e_pass [concat $base {metal2 {0 0 0.5 5} metal2 {0.75 0 0.95 5}}]
layout m2_limit_width [concat $base {metal2 {0 0 0.39 5} metal2 {0.6 0 0.99 5}}]
layout m3_f_fail [concat $base {metal3 {0 0 12 12} metal3 {12.55 0 12.85 12}}]
layout m3_f_pass [concat $base {metal3 {0 0 12 12} metal3 {12.65 0 12.95 12}}]
layout m3_f_short_run [concat $base {metal3 {0 0 12 12} metal3 {12.55 0 12.85 9.5}}]
layout m3_f_narrow [concat $base {metal3 {0 0 9.9 20} metal3 {10.45 0 10.75 20}}]
layout m4_at_limit [concat $base {metal4 {0 0 0.5 5} via4 {0.74 0 0.94 5}}]
layout m5_mimcap [concat $base {mimcap {0 0 3 3} metal5 {3.23 0 3.43 3}}]
layout tm2_fail [concat $base {metal7 {0 0 6 60} metal7 {10.9 0 12.9 60}}]
layout tm2_pass [concat $base {metal7 {0 0 6 60} metal7 {11.1 0 13.1 60}}]
layout tm2_short_run [concat $base {metal7 {0 0 6 60} metal7 {10.9 0 12.9 45}}]
layout tm2_limit_width [concat $base {metal7 {0 0 5 60} metal7 {9.9 0 11.9 60}}]
layout tm1_not_tm2 [concat $base {metal6 {0 0 6 60} metal6 {10.9 0 12.9 60}}]

# unreadable or incomplete input

spill empty.mag ""
spill garbled.mag "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< ndiff >>\nrect 0 0 x0 400\n<< end >>\n"
spill truncated.mag "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< psubdiff >>\nrect 0 0 200 800\n<< ndiff >>\nrect 3700 200 41"
spill not_magic.mag "\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02\x00\x01"
spill hierarchical.mag "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\nuse sg13_lv_nmos_X m1\ntransform 1 0 0 0 1 0\nbox 0 0 100 100\n<< end >>\n"
layout unknown_tech [concat $tie {ndiff {18.5 1 20.5 3}}] {1 2} nokit
layout no_nplus [concat $tie {metal1 {0 0 5 5}}]
layout no_tie {ndiff {0 0 1 1} metal1 {0 0 5 5}}
layout nplus_in_well [concat $tie {ndiff {10 1 12 3} nwell {8 -1 14 5}}]
