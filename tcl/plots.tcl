#!/usr/bin/env tclsh

# the flat layout reader and the metal layer groups
source [file join [file dirname [file normalize [info script]]] rules.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable usage {usage: tclsh plots.tcl [-values CSV] [-gain-power FILE] [-iip3 FILE]
       [-wake FILE] [-rules DIR] [-doc DIR] [-data DIR] [-plots NAMES]
defaults: -values build/signoff/thuvex/spec/values.csv -gain-power runs/gain_power.txt
          -iip3 runs/iip3.txt -wake runs/wake.txt -rules build/rules -doc doc
          -data build/plots, every plot}

    variable defaults {
        -values build/signoff/thuvex/spec/values.csv
        -gain-power runs/gain_power.txt
        -iip3 runs/iip3.txt
        -wake runs/wake.txt
        -rules build/rules
        -doc doc
        -data build/plots
        -plots {}
    }

    variable all_plots {
        gain_corners balun_corners offset_samples gain_power iip3 wake
        layout_lo_balun layout_switch_pair layout_rf_gm
        layout_lo_limiter layout_if_buffer layout_bias_tree layout_thuvex
    }

    variable corners {tt ss_hot ss_cold ff_cold}
    variable ranges {hg {high gain} hl {high linearity}}
    variable sources {transistors model}
    variable header {row,where,value,unit,netlist}

    # picture layers: name, colour, magic types or a metal key of rules::metals
    variable layers {
        nwell #7cb342 {nwell}
        active #2e7d32 {
            ndiff pdiff ndiffc pdiffc nsubdiff psubdiff nsubdiffcont psubdiffcont nmos pmos
        }
        poly #d32f2f {poly polycont nmos pmos}
        rppd #ef6c00 {ppolyres}
        rhigh #6d4c41 {xpolyres}
        Metal1 #1e88e5 m1
        Metal2 #8e24aa m2
        Metal3 #00acc1 m3
        Metal4 #9e9d24 m4
        Metal5 #ec407a m5
        TopMetal1 #616161 {metal6 rm6 via5 mimcapcontact via6}
        MIM #fbc02d {mimcap mimcapcontact}
    }

    variable size {640,420}
}

proc plots::fail {path problem} {
    return -code error -errorcode {PLOTS} "$path: $problem"
}

proc plots::read_lines {path} {
    if {![file isfile $path]} {
        fail $path "no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string map {\r ""} $text] \n]
}

# values.csv of a signoff run, as a dict row -> where -> {value unit netlist}

proc plots::read_values {path} {
    variable header
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne $header} {
        fail $path "header is not \"$header\""
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail $path "line $number has [llength $fields] fields, not 5"
        }
        lassign [lmap field $fields {string trim $field}] row where value unit netlist
        if {$row eq "" || $where eq ""} {
            fail $path "line $number has an empty row or where"
        }
        if {![measure::finite $value]} {
            fail $path "line $number: bad value \"$value\""
        }
        set entries {}
        if {[dict exists $values $row $where]} {
            set entries [dict get $values $row $where]
        }
        dict set values $row $where [linsert $entries end [list $value $unit $netlist]]
    }
    if {![dict size $values]} {
        fail $path "no values"
    }
    return $values
}

proc plots::lookup {values path row where} {
    if {![dict exists $values $row $where]} {
        fail $path "no $row at $where"
    }
    set entries [dict get $values $row $where]
    if {[llength $entries] != 1} {
        fail $path "$row at $where has [llength $entries] values"
    }
    return [lindex $entries 0]
}

# runs files: KIND SOURCE CORNER RANGE NUMBER...

proc plots::read_records {path kinds} {
    variable ranges
    variable sources
    set records {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {![dict exists $kinds $kind]} {
            fail $path "line $number: unknown record \"$kind\""
        }
        set count [expr {4 + [dict get $kinds $kind]}]
        if {[llength $words] != $count} {
            fail $path "line $number: $kind needs $count fields, has [llength $words]"
        }
        lassign $words kind source corner range
        if {$source ni $sources} {
            fail $path "line $number: unknown source \"$source\""
        }
        if {![dict exists $ranges $range]} {
            fail $path "line $number: unknown range \"$range\""
        }
        set numbers [lrange $words 4 end]
        foreach value $numbers {
            if {![measure::finite $value]} {
                fail $path "line $number: bad number \"$value\""
            }
        }
        lappend records [list $kind [list $source $corner $range] $numbers]
    }
    if {![llength $records]} {
        fail $path "no data lines"
    }
    return $records
}

# lines of one sweep sorted by input power, at least two and each power once
proc plots::sweep {path key lines what {axis "an input power"}} {
    set lines [lsort -real -index 0 $lines]
    if {[llength $lines] < 2} {
        fail $path "fewer than two $what lines for $key"
    }
    if {[llength [lsort -unique -real -index 0 $lines]] < [llength $lines]} {
        fail $path "two $what lines of $key share $axis"
    }
    return $lines
}

# gain against input power, a dict {source corner range} -> sorted {pin_dbm gain_db} pairs
proc plots::read_gain_power {path} {
    set curves [dict create]

    # p1db lines are accepted and not drawn
    foreach record [read_records $path {gain 2 p1db 1}] {
        lassign $record kind key numbers
        if {$kind eq "gain"} {
            dict lappend curves $key $numbers
        }
    }
    if {![dict size $curves]} {
        fail $path "no gain lines"
    }
    dict map {key points} $curves {
        sweep $path $key $points gain
    }
}

# two-tone lines, a dict {source corner range} -> {tones {{pin fund im3}...} fit {iip3 oip3 slope1 slope3}}
proc plots::read_iip3 {path} {
    set sweeps [dict create]
    foreach record [read_records $path {tone 3 iip3 4}] {
        lassign $record kind key numbers
        if {$kind eq "tone"} {
            dict update sweeps $key sweep {
                dict lappend sweep tones $numbers
            }
        } elseif {[dict exists $sweeps $key fit]} {
            fail $path "second iip3 line for $key"
        } else {
            dict set sweeps $key fit $numbers
        }
    }
    dict map {key sweep} $sweeps {
        if {![dict exists $sweep fit]} {
            fail $path "no iip3 line for $key"
        }
        if {![dict exists $sweep tones]} {
            fail $path "no tone lines for $key"
        }
        dict set sweep tones [sweep $path $key [dict get $sweep tones] tone]
    }
}

# one wake-up run, {source corner range} and its {time_ns offset_mv common_v} rows by time
proc plots::read_wake {path} {
    set runs [dict create]
    foreach record [read_records $path {wake 3}] {
        lassign $record kind key numbers
        dict lappend runs $key $numbers
    }
    if {[dict size $runs] != 1} {
        fail $path "wake lines of [dict size $runs] runs, not one"
    }
    set key [lindex [dict keys $runs] 0]
    return [list $key [sweep $path $key [dict get $runs $key] wake "a time"]]
}

# gathering the plotted numbers

# one line per corner: index corner value...
proc plots::corner_table {values path rows} {
    variable corners
    set table {}
    set netlists {}
    foreach corner $corners {
        set line [list [llength $table] $corner]
        foreach row $rows {
            lassign [lookup $values $path $row $corner] value unit netlist
            lappend line $value
            lappend netlists $netlist
        }
        lappend table $line
    }
    return [list $table [lsort -unique $netlists]]
}

# offset samples of each corner, sorted by sample number
proc plots::samples {values path row corner} {
    set points {}
    set netlists {}
    if {[dict exists $values $row]} {
        foreach where [dict keys [dict get $values $row]] {
            if {![regexp {^(\S+) sample (\d+)$} $where -> at sample]} {
                fail $path "$row at \"$where\" is not CORNER sample N"
            }
            if {$at eq $corner} {
                set entry [lookup $values $path $row $where]
                lappend points [list $sample [lindex $entry 0]]
                lappend netlists [lindex $entry 2]
            }
        }
    }
    if {![llength $points]} {
        fail $path "no $row samples at $corner"
    }
    return [list [lsort -integer -index 0 $points] [lsort -unique $netlists]]
}

proc plots::range_name {range} {
    variable ranges
    return [dict get $ranges $range]
}

# gnuplot

proc plots::quote {text} {
    return "'[string map {' ''} $text]'"
}

proc plots::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plots::table_text {rows} {
    return [join [lmap row $rows {join $row " "}] \n]\n
}

proc plots::terminal {} {
    variable size
    variable terminal
    if {![info exists terminal]} {
        if {[auto_execok gnuplot] eq ""} {
            fail gnuplot "not found on PATH"
        }
        if {[catch {exec gnuplot -e "set terminal pngcairo" 2>@1}]} {
            set terminal "png size $size font 'sans,9'"
        } else {
            set terminal "pngcairo size $size font 'sans,9'"
        }
    }
    return $terminal
}

# writes data/NAME.gp and runs it into doc/NAME.png
proc plots::draw {options name body} {
    set image [file normalize [file join [dict get $options -doc] $name.png]]
    set script [file normalize [file join [dict get $options -data] $name.gp]]
    file mkdir [file dirname $image]
    write_file $script "set terminal [terminal]\nset termoption noenhanced\nset output [quote $image]\n$body\nunset output\n"
    file delete $image
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail $script "gnuplot failed: [string trim [regsub {\n?child process exited abnormally$} $message {}]]"
    }
    if {![file isfile $image] || [file size $image] == 0} {
        fail $script "gnuplot wrote no $image"
    }
    return $image
}

proc plots::data_file {options name} {
    return [file normalize [file join [dict get $options -data] $name]]
}

# signoff's netlist column reads schematic as soon as one cell has no layout
# (the older runs, with three cells on their schematics) and configured once
# every cell of signoff/thuvex.toml has its layout
proc plots::from_label {netlists} {
    set labels [lmap netlist $netlists {
        switch -- $netlist {
            schematic {string cat "extracted cores"}
            configured {string cat "every cell extracted"}
            default {set netlist}
        }
    }]
    return "transistors, [join [lsort -unique $labels] {, }]"
}

proc plots::clauses {plot} {
    return [join $plot ", \\\n     "]
}

# plots from values.csv

proc plots::gain_corners {options values} {
    set path [dict get $options -values]
    lassign [corner_table $values $path {conversion_gain function_corners gain_step}] table netlists
    set data [data_file $options gain_corners.dat]
    write_file $data "# index corner high_gain_db high_linearity_db step_db\n[table_text $table]"
    set top 20.0
    foreach line $table {
        set top [expr {max($top, [tcl::mathfunc::max {*}[lrange $line 2 end]] + 4.0)}]
    }
    set file [quote $data]
    set from [from_label $netlists]
    draw $options gain_corners [subst -nocommands {
set title "Conversion gain at the corners ($from)"
set xlabel "corner"
set ylabel "gain (dB)"
set xrange [-0.5:3.5]
set yrange [0:$top]
set grid ytics
set key below maxrows 3 height 1.5
plot $file using 1:3:xtic(2) with linespoints pt 7 lc 1 title "high gain", \\
     '' using 1:4 with linespoints pt 9 lc 2 title "high linearity", \\
     '' using 1:5 with linespoints pt 5 lc 3 title "gain step", \\
     10 with lines dt 2 lw 2 lc 1 title "high gain, at least 10 dB", \\
     8 with lines dt 3 lw 2 lc 3 title "step, 8 to 12 dB", \\
     12 with lines dt 3 lw 2 lc 3 notitle
}]
}

proc plots::balun_corners {options values} {
    set path [dict get $options -values]
    lassign [corner_table $values $path {balun_phase balun_imbalance}] table netlists
    set data [data_file $options balun_corners.dat]
    write_file $data "# index corner phase_error_deg imbalance_db\n[table_text $table]"

    # both axes scaled alike, so one line marks 6 deg and 0.5 dB
    set scale 1.25
    foreach line $table {
        lassign $line index corner phase imbalance
        set scale [expr {max($scale, 1.1 * abs($phase) / 6.0, 1.1 * abs($imbalance) / 0.5)}]
    }
    set top [format %.4g [expr {6.0 * $scale}]]
    set top2 [format %.4g [expr {0.5 * $scale}]]
    set file [quote $data]
    set from [from_label $netlists]
    draw $options balun_corners [subst -nocommands {
set title "LO balun outputs at 2.44 GHz ($from)"
set xlabel "corner"
set ylabel "phase error from 180 deg (deg)"
set y2label "amplitude imbalance (dB)"
set xrange [-0.5:3.5]
set yrange [0:$top]
set y2range [0:$top2]
set ytics nomirror
set y2tics
set grid ytics
set key top left
plot $file using 1:3:xtic(2) axes x1y1 with linespoints pt 7 lc 1 title "phase error", \\
     '' using 1:4 axes x1y2 with linespoints pt 5 lc 2 title "amplitude imbalance", \\
     6 axes x1y1 with lines dt 2 lw 2 lc 0 title "limits, 6 deg and 0.5 dB"
}]
}

proc plots::offset_samples {options values} {
    variable corners
    set path [dict get $options -values]
    set data [data_file $options offset_samples.dat]
    set file [quote $data]
    set blocks {}
    set plot {}
    set netlists {}
    set offsets {}
    set count ""
    foreach corner $corners {
        lassign [samples $values $path offset_corners $corner] points used
        if {$count eq ""} {
            set count [llength $points]
        } elseif {[llength $points] != $count} {
            fail $path "offset_corners has [llength $points] samples at $corner and $count at [lindex $corners 0]"
        }
        lappend netlists {*}$used
        lappend offsets {*}[lmap point $points {lindex $point 1}]
        lappend plot "$file index [llength $blocks] using 1:2 with points pt 7 ps 0.8 lc [expr {[llength $plot] + 1}] title [quote $corner]"
        lappend blocks "# offset_corners $corner: sample offset_mv\n[table_text $points]"
    }
    lassign [samples $values $path offset tt] points used
    lappend netlists {*}$used
    lappend offsets {*}[lmap point $points {lindex $point 1}]
    lappend plot "$file index [llength $blocks] using 1:2 with points pt 6 ps 1.6 lc 1 title 'tt, offset row'"
    lappend blocks "# offset tt: sample offset_mv\n[table_text $points]"
    lappend plot "30 with lines dt 2 lw 2 lc 0 title 'limit, 30 mV'"
    write_file $data [join $blocks "\n\n"]

    # signed offsets get the lower limit as well
    set top 40.0
    set bottom 0.0
    foreach offset $offsets {
        set top [expr {max($top, 1.1 * $offset)}]
        set bottom [expr {min($bottom, 1.1 * $offset)}]
    }
    if {$bottom < 0} {
        set bottom [expr {min($bottom, -$top)}]
        lappend plot "-30 with lines dt 2 lw 2 lc 0 notitle"
    }
    set from [from_label [lsort -unique $netlists]]
    set right [expr {$count + 1}]
    set clauses [clauses $plot]
    draw $options offset_samples [subst -nocommands {
set title "IF offset, LO on and RF off, $count mismatch samples ($from)"
set xlabel "mismatch sample"
set ylabel "differential IF offset (mV)"
set xrange [0:$right]
set yrange [$bottom:$top]
set grid
set key below maxrows 3 height 1.5
plot $clauses
}]
}

# plots from the runs files

proc plots::curve_title {key} {
    lassign $key source corner range
    return "$source, $corner, [range_name $range]"
}

proc plots::gain_power {options curves} {
    set data [data_file $options gain_power.dat]
    set file [quote $data]
    set blocks {}
    set plot {}
    set colours [dict create]
    foreach key [lsort [dict keys $curves]] {
        lassign $key source corner range
        if {![dict exists $colours "$corner $range"]} {
            dict set colours "$corner $range" [expr {[dict size $colours] + 1}]
        }
        set colour [dict get $colours "$corner $range"]
        set style [expr {$source eq "model" ? "with lines lw 2 dt 2" : "with linespoints pt 7 ps 0.7"}]
        lappend plot "$file index [llength $blocks] using 1:2 $style lc $colour title [quote [curve_title $key]]"
        lappend blocks "# $key: pin_dbm gain_db\n[table_text [dict get $curves $key]]"
    }
    write_file $data [join $blocks "\n\n"]
    set clauses [clauses $plot]
    draw $options gain_power [subst -nocommands {
set title "Conversion gain against RF input power"
set xlabel "available RF input power (dBm)"
set ylabel "conversion gain (dB)"
set grid
set key inside bottom left
plot $clauses
}]
}

proc plots::iip3 {options sweeps} {
    set path [dict get $options -iip3]
    set data [data_file $options iip3.dat]
    set file [quote $data]
    set blocks {}
    set plot {}
    set labels {}
    set levels {}
    set colour 0
    foreach range {hg hl} {
        set key [list transistors tt $range]
        if {![dict exists $sweeps $key]} {
            fail $path "no two-tone lines for $key"
        }
        set tones [dict get $sweeps $key tones]
        lassign [dict get $sweeps $key fit] iip3 oip3 slope1 slope3
        set low [expr {min([lindex $tones 0 0], $iip3) - 5.0}]
        set high [expr {max([lindex $tones end 0], $iip3) + 5.0}]
        set fits {}
        foreach x [list $low $iip3 $high] {
            lappend fits [list $x [expr {$oip3 + ($x - $iip3)}] [expr {$oip3 + 3.0 * ($x - $iip3)}]]
        }
        foreach row [concat $tones $fits] {
            lappend levels {*}[lrange $row 1 2]
        }
        set name [range_name $range]
        incr colour

        set index [llength $blocks]
        lappend blocks "# $key tones: pin_dbm fund_dbv im3_dbv\n[table_text $tones]"
        lappend plot "$file index $index using 1:2 with points pt 7 lc $colour title [quote "$name, fundamental"]"
        lappend plot "$file index $index using 1:3 with points pt 9 lc $colour title [quote "$name, third order"]"

        set index [llength $blocks]
        lappend blocks "# $key lines through IIP3 [format %.3f $iip3] dBm, OIP3 [format %.3f $oip3] dBV: pin_dbm slope1_dbv slope3_dbv\n[table_text $fits]"
        lappend plot "$file index $index using 1:2 with lines lc $colour notitle"
        lappend plot "$file index $index using 1:3 with lines dt 2 lc $colour title [quote "$name, slope 1 and 3 lines"]"
        lappend labels [format "set label %d '' at %g,%g point pt 4 ps 1.5 lc %d" $colour $iip3 $oip3 $colour]
        lappend labels [format "set label %d %s at graph 0.03, graph %.2f left tc lt %d" \
                [expr {$colour + 2}] \
                [quote [format "%s: IIP3 %.1f dBm, OIP3 %.1f dBV, slopes %.2f and %.2f" $name $iip3 $oip3 $slope1 $slope3]] \
                [expr {1.02 - 0.07 * $colour}] $colour]
    }
    write_file $data [join $blocks "\n\n"]
    set labels [join $labels \n]

    # room above the lines for the two intercept labels
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    set yrange [format {[%.1f:%.1f]} [expr {$low - 5.0}] [expr {$high + 0.3 * ($high - $low)}]]
    set clauses [clauses $plot]
    draw $options iip3 [subst -nocommands {
set title "Two-tone intercept at tt (transistors)"
set xlabel "available input power per tone (dBm)"
set ylabel "differential IF amplitude (dBV)"
set yrange $yrange
set grid
set key below maxrows 3 height 1.5
$labels
plot $clauses
}]
}

proc plots::wake {options run} {
    lassign $run key rows
    lassign $key source corner range
    set data [data_file $options wake.dat]
    write_file $data "# $key: time_ns offset_mv common_v\n[table_text $rows]"
    set file [quote $data]
    set name [range_name $range]
    draw $options wake [subst -nocommands {
set title "IF during wake-up with the LO on, $corner, $name ($source)"
set xlabel "time (ns)"
set ylabel "differential IF offset (mV)"
set y2label "IF common mode (V)"
set ytics nomirror
set y2tics
set grid
set key below maxrows 1
plot $file using 1:2 axes x1y1 with lines lw 2 lc 1 title "offset, ifp - ifn", \\
     '' using 1:3 axes x1y2 with lines lw 2 lc 2 title "common mode"
}]
}

# layout pictures from the flat copies of check-rules

# a metal is named by its key in rules::metals
proc plots::layer_types {types} {
    foreach {key name metal_types} $rules::metals {
        if {$types eq $key} {
            return $metal_types
        }
    }
    return $types
}

proc plots::read_layout {options core} {
    set path [file join [dict get $options -rules] ${core}_flat.mag]
    if {[catch {rules::read_flat $path} flat]} {
        fail $path [regsub {^.*?: } $flat {}]
    }
    return $flat
}

proc plots::layout {options core flat} {
    variable layers
    set unit [dict get $flat unit]
    set shapes [dict get $flat layers]
    set data [data_file $options layout_$core.dat]
    set file [quote $data]
    set blocks {}
    set plot {}
    set xs {}
    set ys {}
    foreach {name colour types} $layers {
        set rects [rules::gather $shapes [layer_types $types]]
        if {![llength $rects]} {
            continue
        }
        set rows [lmap rect $rects {
            lmap value $rect {format %.3f [expr {$value * $unit}]}
        }]
        foreach row $rows {
            lappend xs [lindex $row 0] [lindex $row 2]
            lappend ys [lindex $row 1] [lindex $row 3]
        }
        lappend plot "$file index [llength $blocks] using ((\$1+\$3)/2):((\$2+\$4)/2):((\$3-\$1)/2):((\$4-\$2)/2) with boxxyerror lc rgb [quote $colour] title [quote $name]"
        lappend blocks "# $name: x1 y1 x2 y2 (um)\n[table_text $rows]"
    }
    if {![llength $blocks]} {
        fail [file join [dict get $options -rules] ${core}_flat.mag] "no drawn layers"
    }
    write_file $data [join $blocks "\n\n"]

    # a margin of 2 % around the drawn area
    set ranges {}
    foreach values [list $xs $ys] {
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set margin [expr {0.02 * ($high - $low)}]
        lappend ranges [format {[%.2f:%.2f]} [expr {$low - $margin}] [expr {$high + $margin}]]
    }
    lassign $ranges xrange yrange
    set clauses [clauses $plot]
    draw $options layout_$core [subst -nocommands {
set title "$core, drawn layout"
set xlabel "x (um)"
set ylabel "y (um)"
set size ratio -1
set xrange $xrange
set yrange $yrange
set key outside right center
set style fill transparent solid 0.35 noborder
plot $clauses
}]
}

# command line

proc plots::parse {arguments} {
    variable defaults
    variable all_plots
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![dict exists $defaults $option]} {
            error "unknown option $option"
        }
        if {![llength $arguments]} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    if {![llength [dict get $options -plots]]} {
        dict set options -plots $all_plots
    }
    foreach name [dict get $options -plots] {
        if {$name ni $all_plots} {
            error "unknown plot $name (one of: [join $all_plots {, }])"
        }
    }
    return $options
}

proc plots::run {options} {
    set wanted [dict get $options -plots]

    # every input is read before any plot is drawn
    set inputs [dict create]
    if {[llength [lsearch -all -inline -regexp $wanted {^(gain_corners|balun_corners|offset_samples)$}]]} {
        dict set inputs values [read_values [dict get $options -values]]
    }
    if {"gain_power" in $wanted} {
        dict set inputs gain_power [read_gain_power [dict get $options -gain-power]]
    }
    if {"iip3" in $wanted} {
        dict set inputs iip3 [read_iip3 [dict get $options -iip3]]
    }
    if {"wake" in $wanted} {
        dict set inputs wake [read_wake [dict get $options -wake]]
    }
    foreach name $wanted {
        if {[regexp {^layout_(.+)$} $name -> core]} {
            dict set inputs $name [read_layout $options $core]
        }
    }

    set images {}
    foreach name $wanted {
        switch -glob -- $name {
            gain_power {lappend images [gain_power $options [dict get $inputs gain_power]]}
            iip3 {lappend images [iip3 $options [dict get $inputs iip3]]}
            wake {lappend images [wake $options [dict get $inputs wake]]}
            layout_* {lappend images [layout $options [string range $name 7 end] [dict get $inputs $name]]}
            default {lappend images [$name $options [dict get $inputs values]]}
        }
    }
    return $images
}

proc plots::main {arguments} {
    variable usage
    if {[catch {parse $arguments} options]} {
        puts stderr "plots: $options"
        puts stderr $usage
        return 2
    }
    if {[catch {run $options} images details]} {
        if {[dict get $details -errorcode] ne "PLOTS"} {
            set images "[dict get $details -errorinfo]"
        }
        puts stderr "plots: $images"
        return 1
    }
    foreach image $images {
        puts "wrote $image ([file size $image] bytes)"
    }
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [plots::main $::argv]
}
