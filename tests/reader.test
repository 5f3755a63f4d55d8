source [file join [file dirname [file normalize [info script]]] common.tcl]

# binary and ascii tone files

test reader-1.1 {binary file header and names} -body {
    set plot [measure::transient [case tone_bin.raw]]
    list [dict get $plot plotname] [dict get $plot complex] [dict get $plot names] \
            [expr {[dict get $plot npoints] == [llength [measure::vector $plot time]]}]
} -result {{Transient Analysis} 0 {time v(a) v(b) i(vsup)} 1}

test reader-1.2 {ascii file header and names} -body {
    set plot [measure::transient [case tone_ascii.raw]]
    list [dict get $plot plotname] [dict get $plot names] \
            [expr {[dict get $plot npoints] == [llength [measure::vector $plot a]]}]
} -result {{Transient Analysis} {time a B vsup#branch} 1}

test reader-1.3 {binary time vector is jittered and ends at 20 ns} -body {
    set time [measure::vector [measure::transient [case tone_bin.raw]] time]
    set steps [lmap t1 [lrange $time 1 end] t0 [lrange $time 0 end-1] {expr {$t1 - $t0}}]
    list [expr {[lindex $time 0] == 0.0}] [expr {[lindex $time end] == 20e-9}] \
            [expr {[tcl::mathfunc::max {*}$steps] > 2.0 * [tcl::mathfunc::min {*}$steps]}]
} -result {1 1 1}

test reader-1.4 {voltage names match with or without v() in any case} -body {
    set plot [measure::transient [case tone_bin.raw]]
    set reference [measure::vector $plot v(a)]
    lmap name {a A V(A) v(a)} {expr {[measure::vector $plot $name] eq $reference}}
} -result {1 1 1 1}

test reader-1.5 {ascii names match with or without v()} -body {
    set plot [measure::transient [case tone_ascii.raw]]
    list [expr {[measure::vector $plot v(b)] eq [measure::vector $plot b]}] \
            [expr {[measure::vector $plot V(A)] eq [measure::vector $plot a]}]
} -result {1 1}

test reader-1.6 {i(x) and x#branch name the same current in both formats} -body {
    set binary [measure::transient [case tone_bin.raw]]
    set ascii [measure::transient [case tone_ascii.raw]]
    list [expr {[measure::vector $binary vsup#branch] eq [measure::vector $binary i(vsup)]}] \
            [expr {[measure::vector $ascii I(VSUP)] eq [measure::vector $ascii vsup#branch]}]
} -result {1 1}

test reader-1.7 {a node and the current of its source are different vectors} -body {
    set plot [measure::transient [case idle idle_hg.raw]]
    list [format %.3f [lindex [measure::vector $plot vdd] 0]] \
            [format %.4f [lindex [measure::vector $plot i(vdd)] 0]]
} -result {1.210 -0.0043}

test reader-1.8 {ascii values are read exactly as written} -body {
    set plot [measure::transient [case tone_ascii.raw]]
    lmap name {time a b vsup#branch} {lindex [measure::vector $plot $name] 0}
} -result {0.000000000000000e+00 4.716874916817950e-01 -1.883883476483184e-01 -1.900000000000000e-03}

test reader-1.9 {missing vector names the file and the vector} -body {
    measure::vector [measure::transient [case tone_bin.raw]] ifp
} -returnCodes error -match glob -result "*tone_bin.raw: no vector ifp*"

# several plots in one file

foreach format {bin ascii} {
    test reader-2.1-$format "$format file with an AC plot and a transient plot" -body {
        set plots [measure::read_raw [case multi_$format.raw]]
        lmap plot $plots {list [dict get $plot plotname] [dict get $plot complex] \
                [dict get $plot npoints]}
    } -match glob -result {{{AC Analysis} 1 2} {{Transient Analysis} 0 *}}

    test reader-2.2-$format "$format complex values" -body {
        set plot [lindex [measure::read_raw [case multi_$format.raw]] 0]
        lmap pair [measure::vector $plot rf] {lmap part $pair {expr {double($part)}}}
    } -result {{0.5 -0.25} {0.25 0.125}}

    test reader-2.3-$format "$format transient plot is found after the AC plot" -body {
        set plot [measure::transient [case multi_$format.raw]]
        list [dict get $plot plotname] [expr {[lindex [measure::vector $plot time] end] == 12e-9}]
    } -result {{Transient Analysis} 1}
}

# broken files

test reader-3.1 {truncated binary data} -body {
    measure::transient [case bad truncated_bin.raw]
} -returnCodes error -match glob -result "*truncated_bin.raw: truncated data: 127 of 190 points"

test reader-3.2 {truncated ascii data} -body {
    measure::transient [case bad truncated_ascii.raw]
} -returnCodes error -match glob -result "*truncated_ascii.raw: truncated data: 127 of 190 points"

test reader-3.3 {garbled header line} -body {
    measure::transient [case bad garbled_header.raw]
} -returnCodes error -match glob -result "*garbled_header.raw: garbled header line*"

test reader-3.4 {missing Flags: header} -body {
    measure::transient [case bad missing_header.raw]
} -returnCodes error -match glob -result "*missing_header.raw: missing header line \"Flags:\""

test reader-3.5 {unparseable number} -body {
    measure::transient [case bad bad_number.raw]
} -returnCodes error -match glob -result "*bad_number.raw: bad number \"1.5e-0x1\" at point 7 of v(a)"

test reader-3.6 {NaN in binary data} -body {
    measure::transient [case bad nan.raw]
} -returnCodes error -match glob -result "*nan.raw: bad number \"NaN\" at point 9 of v(a)"

test reader-3.7 {time going backwards} -body {
    measure::transient [case bad backwards.raw]
} -returnCodes error -match glob -result "*backwards.raw: time is not monotonic at point 12"

test reader-3.8 {file without a transient plot} -body {
    measure::transient [case bad no_tran.raw]
} -returnCodes error -match glob -result "*no_tran.raw: no transient plot"

test reader-3.9 {missing file} -body {
    measure::read_raw [case bad nothing_here.raw]
} -returnCodes error -match glob -result "*nothing_here.raw: file not found"

test reader-3.10 {empty file} -setup {
    spill [file join $scratch empty.raw] ""
} -body {
    measure::read_raw [file join $scratch empty.raw]
} -returnCodes error -match glob -result "*empty.raw: empty file"

test reader-3.11 {header cut before the data} -setup {
    set bytes [slurp [case tone_bin.raw]]
    spill [file join $scratch short.raw] [string range $bytes 0 [string first Variables: $bytes]+20]
} -body {
    measure::read_raw [file join $scratch short.raw]
} -returnCodes error -match glob -result "*short.raw: truncated header"

test reader-3.12 {non-numeric point count} -setup {
    set bytes [slurp [case tone_bin.raw]]
    spill [file join $scratch count.raw] [regsub {No. Points: \d+} $bytes {No. Points: many}]
} -body {
    measure::read_raw [file join $scratch count.raw]
} -returnCodes error -match glob -result "*count.raw: garbled header line \"No. Points: many\""

test reader-3.13 {extra ascii values} -setup {
    set bytes [slurp [case tone_ascii.raw]]
    spill [file join $scratch extra.raw] "$bytes\t1.0e+00\n"
} -body {
    measure::read_raw [file join $scratch extra.raw]
} -returnCodes error -match glob -result "*extra.raw: garbled data*"

# files written by ngspice

set fixtures [file join $tests_dir cases ngspice]
set pi [expr {acos(-1.0)}]

# The source is 0.2 + 0.1 sin(wt + 30 deg), which is 0.1 cos(wt - 60 deg).
foreach format {bin ascii} {
    set plot [measure::transient [file join $fixtures ngspice_$format.raw]]
    set time [measure::vector $plot time]

    test reader-4.1-$format "ngspice $format source tone" -body {
        measure::tone $time [measure::vector $plot in] 2.44e9 4e-9
    } -match near -result {{0.1 -60.0} 2e-3}

    test reader-4.2-$format "ngspice $format source mean" -body {
        measure::mean $time [measure::vector $plot in] 2.44e9 4e-9
    } -match near -result {0.2 1e-5}

    set x [expr {2.0 * $pi * 2.44e9 * 100.0 * 0.5e-12}]

    test reader-4.3-$format "ngspice $format rc output amplitude" -body {
        lindex [measure::tone $time [measure::vector $plot out] 2.44e9 4e-9] 0
    } -match near -result [list [expr {0.1 / hypot(1.0, $x)}] 2e-4]

    test reader-4.4-$format "ngspice $format rc output phase" -body {
        lindex [measure::tone $time [measure::vector $plot out] 2.44e9 4e-9] 1
    } -match near -result [list [expr {-60.0 - atan($x) * 180.0 / $pi}] 0.05]

    # ngspice counts source current into the + terminal, so a source that
    # delivers power reads a current in antiphase with its voltage drop.
    test reader-4.5-$format "ngspice $format source current sign" -body {
        set drop [measure::phasor $time [lmap a [measure::vector $plot in] \
                b [measure::vector $plot out] {expr {$a - $b}}] 2.44e9 4e-9]
        lassign [measure::polar $drop] amplitude degrees
        lassign [measure::tone $time [measure::vector $plot i(vin)] 2.44e9 4e-9] current phase
        list [expr {$current * 100.0 / $amplitude}] [measure::wrap [expr {$phase - $degrees}]]
    } -match near -result {{1.0 180.0} 0.01}
}

test reader-4.6 {ngspice binary and ascii files hold the same vectors} -body {
    set binary [measure::transient [file join $fixtures ngspice_bin.raw]]
    set ascii [measure::transient [file join $fixtures ngspice_ascii.raw]]
    set worst 0.0
    foreach name {time v(in) v(out) i(vin)} {
        foreach a [measure::vector $binary $name] b [measure::vector $ascii $name] {
            set worst [expr {max($worst, abs($a - $b) / max(abs($a), 1e-6))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

finish
