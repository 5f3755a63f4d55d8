source [file join [file dirname [file normalize [info script]]] common.tcl]

# broken copies of the case folders

proc truncate {path fraction} {
    set bytes [slurp $path]
    spill $path [string range $bytes 0 [expr {int([string length $bytes] * $fraction)}]]
}

proc rewrite {path pattern replacement} {
    spill $path [regsub $pattern [slurp $path] $replacement]
}

set bad_zeroif_bin [scratch_copy zeroif_bin zeroif]
truncate [file join $bad_zeroif_bin hg_90.raw] 0.6

set bad_zeroif_ascii [scratch_copy zeroif_ascii zeroif]
truncate [file join $bad_zeroif_ascii hl_off.raw] 0.6

set bad_idle_header [scratch_copy idle_header idle]
rewrite [file join $bad_idle_header idle_hl.raw] {No\. Points:} {No Points}

set bad_idle_vector [scratch_copy idle_vector idle]
rewrite [file join $bad_idle_vector idle_hg.raw] {\ti\(vdd\)\t} "\ti(vxx)\t"

set bad_compress [scratch_copy compress_missing compress]
file delete [file join $bad_compress cmp_off.raw]

# A NaN is placed in the data of the rf vector, well inside the window.
set bad_nan [file join $scratch nan_if.raw]
set bytes [slurp [case if2mhz.raw]]
set data [expr {[string first "Binary:\n" $bytes] + 8}]
set offset [expr {$data + (3000 * 4 + 1) * 8}]
spill $bad_nan [string replace $bytes $offset $offset+7 [binary format d NaN]]

set sweep {-t0 2e-9 -dwell 3e-9 -hold 1e-9 -steps 8}

# command line refuses bad input

foreach {name arguments pattern} [list \
    truncated_binary [list zeroif $bad_zeroif_bin] "*hg_90.raw: truncated data*" \
    truncated_ascii [list zeroif $bad_zeroif_ascii] "*hl_off.raw: truncated data*" \
    garbled_header [list idle $bad_idle_header] "*idle_hl.raw: garbled header line*" \
    missing_vector [list idle $bad_idle_vector] "*idle_hg.raw: no vector i(vdd)*" \
    missing_file [list compress $bad_compress {*}$sweep] "*cmp_off.raw: file not found*" \
    missing_folder [list zeroif [file join $scratch nowhere]] "*hg_0.raw: file not found*" \
    nan [list if2mhz $bad_nan -fif 20e6 -freq 2.46e9] "*nan_if.raw: bad number \"NaN\"*of v(rf)*" \
    backwards [list if2mhz [case bad backwards.raw]] "*backwards.raw: time is not monotonic*" \
    garbled_number [list if2mhz [case bad bad_number.raw]] "*bad_number.raw: bad number*" \
    no_transient [list if2mhz [case bad no_tran.raw]] "*no_tran.raw: no transient plot*" \
    short_window [list zeroif [case zeroif] -settle 15.9e-9] "*hg_0.raw: *shorter than one period*" \
    short_if_window [list if2mhz [case if2mhz.raw] -fif 2e6] "*if2mhz.raw: *shorter than one period*" \
    sweep_too_long [list compress [case compress] {*}[lrange $sweep 0 end-1] 9] \
            "*cmp_0.raw: *past the last point*" \
] {
    test cli-1.1-$name "command line refuses $name" -body {
        refused [run_cli {*}$arguments] $pattern
    } -result refused
}

# usage errors

foreach {name arguments pattern} {
    no_arguments {} "usage:*"
    unknown_command {sweep x} "usage:*"
    unknown_option {idle x -fast 1} "*unknown option -fast*usage:*"
    missing_value {idle x -freq} "*option -freq needs a value*usage:*"
    not_a_number {zeroif x -settle 10ns} "*needs a number*usage:*"
    missing_dir {idle -freq 2.44e9} "*missing DIR*usage:*"
    extra_argument {idle x y} "*unexpected argument*usage:*"
    compress_without_t0 {compress x -dwell 1 -hold 0 -steps 2} "*compress needs -t0*usage:*"
    fractional_steps {compress x -t0 0 -dwell 1 -hold 0 -steps 2.5} "*-steps*usage:*"
    negative_freq {idle x -freq -1} "*-freq must be positive*usage:*"
    fif_on_idle {idle x -fif 2e6} "*unknown option -fif*usage:*"
} {
    test cli-2.1-$name "usage error: $name" -body {
        refused [run_cli {*}$arguments] $pattern
    } -result refused
}

# library procs throw

test library-1.1 {zeroif throws on a truncated binary run} -body {
    measure::zeroif $bad_zeroif_bin
} -returnCodes error -match glob -result "*hg_90.raw: truncated data*"

test library-1.2 {zeroif throws on a truncated ascii run} -body {
    measure::zeroif $bad_zeroif_ascii
} -returnCodes error -match glob -result "*hl_off.raw: truncated data*"

test library-1.3 {idle throws on a garbled header} -body {
    measure::idle $bad_idle_header
} -returnCodes error -match glob -result "*idle_hl.raw: garbled header line*"

test library-1.4 {idle throws on a missing vector} -body {
    measure::idle $bad_idle_vector
} -returnCodes error -match glob -result "*idle_hg.raw: no vector i(vdd)*"

test library-1.5 {compress throws on a missing file} -body {
    measure::compress $bad_compress $sweep
} -returnCodes error -match glob -result "*cmp_off.raw: file not found"

test library-1.6 {if2mhz throws on a NaN} -body {
    measure::if2mhz $bad_nan {-fif 20e6 -freq 2.46e9}
} -returnCodes error -match glob -result "*nan_if.raw: bad number*"

test library-1.7 {compress without its step options} -body {
    measure::compress [case compress] {-t0 2e-9 -dwell 3e-9}
} -returnCodes error -result "compress needs -steps"

test library-1.8 {a figure that is not finite is refused} -body {
    measure::finite NaN
} -result 0

test library-1.9 {finite values pass} -body {
    list [measure::finite -1.5e-3] [measure::finite Inf] [measure::finite abc]
} -result {1 0 0}

finish
