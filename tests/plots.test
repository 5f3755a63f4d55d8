source [file join [file dirname [file normalize [info script]]] common.tcl]

source [file join [file dirname $tests_dir] tcl plots.tcl]

proc input {name text} {
    set path [file join $::scratch $name]
    spill $path $text
    return $path
}

# the message of a failed read, or "read" if it passed
proc refusal {command path} {
    if {[catch {$command $path} message details]} {
        if {[dict get $details -errorcode] ne "PLOTS"} {
            return "crash: $message"
        }
        return $message
    }
    return read
}

set values_text {row,where,value,unit,netlist
conversion_gain,tt,16.20365,dB,schematic
conversion_gain,ss_hot,13.95137,dB,schematic
function_corners,tt,6.280076,dB,schematic
offset_corners,ss_cold sample 2,-4.25,mV,extracted
offset_corners,ss_cold sample 1,7.5e-1,mV,extracted
stress,tt,1.2035151331,V,schematic
stress,tt,1.2032504042,V,schematic
}

set gain_text {# gain against input power
gain transistors tt hg -20.000 15.900

gain transistors tt hg -30.000 16.200
gain model ss_hot hl -30.000 4.800
gain model ss_hot hl -10.000 4.100
p1db transistors tt hg -17.500
}

set iip3_text {# two tones
tone transistors tt hl -25.000 -31.700 -88.700
tone transistors tt hl -35.000 -41.700 -118.700
iip3 transistors tt hl 3.500 -3.200 1.002 2.981
}

set good_values [input values.csv $values_text]
set good_gain [input gain_power.txt $gain_text]
set good_iip3 [input iip3.txt $iip3_text]

# values.csv

test values-1.1 "values.csv gives each value with its unit and netlist" -body {
    set values [plots::read_values $good_values]
    list [plots::lookup $values $good_values conversion_gain ss_hot] \
            [plots::lookup $values $good_values offset_corners "ss_cold sample 1"]
} -result {{13.95137 dB schematic} {7.5e-1 mV extracted}}

test values-1.2 "samples come sorted by number with their sign" -body {
    set values [plots::read_values $good_values]
    plots::samples $values $good_values offset_corners ss_cold
} -result {{{1 7.5e-1} {2 -4.25}} extracted}

test values-1.3 "a corner table fails on a missing corner" -body {
    set values [plots::read_values $good_values]
    plots::corner_table $values $good_values conversion_gain
} -returnCodes error -match glob -result "*values.csv: no conversion_gain at ss_cold"

test values-1.4 "a repeated row is read but cannot be looked up" -body {
    set values [plots::read_values $good_values]
    plots::lookup $values $good_values stress tt
} -returnCodes error -match glob -result "*values.csv: stress at tt has 2 values"

foreach {name text pattern} {
    bad_number "row,where,value,unit,netlist\ngain_step,tt,9.9x,dB,schematic\n" "*garbled.csv: line 2: bad value \"9.9x\""
    nan "row,where,value,unit,netlist\ngain_step,tt,NaN,dB,schematic\n" "*garbled.csv: line 2: bad value \"NaN\""
    short_line "row,where,value,unit,netlist\ngain_step,tt,9.9,dB\n" "*garbled.csv: line 2 has 4 fields, not 5"
    no_header "gain_step,tt,9.9,dB,schematic\n" "*garbled.csv: header is not*"
    header_only "row,where,value,unit,netlist\n" "*garbled.csv: no values"
} {
    test values-2.1-$name "values.csv refuses $name" -body {
        refusal plots::read_values [input garbled.csv [subst -nocommands -novariables $text]]
    } -match glob -result $pattern
}

test values-2.2 "a missing values.csv fails with its name" -body {
    refusal plots::read_values [file join $scratch nowhere values.csv]
} -match glob -result "*nowhere/values.csv: no such file"

# gain against input power

test gain-3.1 "gain lines form sorted curves and skip comments and p1db" -body {
    set curves [plots::read_gain_power $good_gain]
    list [dict keys $curves] [dict get $curves {transistors tt hg}] [dict get $curves {model ss_hot hl}]
} -result {{{transistors tt hg} {model ss_hot hl}} {{-30.000 16.200} {-20.000 15.900}} {{-30.000 4.800} {-10.000 4.100}}}

foreach {name text pattern} {
    missing_field "gain transistors tt hg -20.000\n" "*garbled.txt: line 1: gain needs 6 fields, has 5"
    bad_number "gain transistors tt hg -20.000 1e\n" "*garbled.txt: line 1: bad number \"1e\""
    unknown_record "gains transistors tt hg -20.000 15.9\n" "*garbled.txt: line 1: unknown record \"gains\""
    unknown_source "gain schematic tt hg -20.000 15.9\n" "*garbled.txt: line 1: unknown source \"schematic\""
    unknown_range "gain model tt hi -20.000 15.9\n" "*garbled.txt: line 1: unknown range \"hi\""
    one_point "gain model tt hg -20.000 15.9\n" "*garbled.txt: fewer than two gain lines for model tt hg"
    same_power "gain model tt hg -20 15.9\ngain model tt hg -20.0 15.8\n" "*garbled.txt: two gain lines of model tt hg share an input power"
    comments_only "# nothing yet\n" "*garbled.txt: no data lines"
    p1db_only "p1db model tt hg -17.5\n" "*garbled.txt: no gain lines"
} {
    test gain-3.2-$name "gain file refuses $name" -body {
        refusal plots::read_gain_power [input garbled.txt [subst -nocommands -novariables $text]]
    } -match glob -result $pattern
}

test gain-3.3 "a missing gain file fails with its name" -body {
    refusal plots::read_gain_power [file join $scratch gain_power.missing]
} -match glob -result "*gain_power.missing: no such file"

# two-tone lines

test iip3-4.1 "tone lines are sorted and kept with their fit" -body {
    set sweeps [plots::read_iip3 $good_iip3]
    list [dict keys $sweeps] [dict get $sweeps {transistors tt hl} tones] [dict get $sweeps {transistors tt hl} fit]
} -result {{{transistors tt hl}} {{-35.000 -41.700 -118.700} {-25.000 -31.700 -88.700}} {3.500 -3.200 1.002 2.981}}

foreach {name text pattern} {
    missing_field "tone transistors tt hl -25.000 -31.700\niip3 transistors tt hl 3.5 -3.2 1 3\n" "*garbled.txt: line 1: tone needs 7 fields, has 6"
    bad_number "tone transistors tt hl -25.000 -31.700 -88,7\n" "*garbled.txt: line 1: bad number \"-88,7\""
    no_fit "tone transistors tt hl -25 -31.7 -88.7\ntone transistors tt hl -35 -41.7 -118.7\n" "*garbled.txt: no iip3 line for transistors tt hl"
    no_tones "iip3 transistors tt hl 3.5 -3.2 1 3\n" "*garbled.txt: no tone lines for transistors tt hl"
    one_tone "tone model tt hg -25 -31.7 -88.7\niip3 model tt hg 3.5 -3.2 1 3\n" "*garbled.txt: fewer than two tone lines for model tt hg"
    two_fits "tone model tt hg -25 -31.7 -88.7\niip3 model tt hg 3.5 -3.2 1 3\niip3 model tt hg 3.5 -3.2 1 3\n" "*garbled.txt: second iip3 line for model tt hg"
} {
    test iip3-4.2-$name "two-tone file refuses $name" -body {
        refusal plots::read_iip3 [input garbled.txt [subst -nocommands -novariables $text]]
    } -match glob -result $pattern
}

test iip3-4.3 "a missing two-tone file fails with its name" -body {
    refusal plots::read_iip3 [file join $scratch iip3.missing]
} -match glob -result "*iip3.missing: no such file"

# wake-up lines

test wake-5.1 "wake lines come sorted by time with their run" -body {
    plots::read_wake [input wake.txt "# wake-up\nwake transistors tt hg 6.1 -0.2 0.52\nwake transistors tt hg 2.0 0.0 0.72\n"]
} -result {{transistors tt hg} {{2.0 0.0 0.72} {6.1 -0.2 0.52}}}

foreach {name text pattern} {
    two_runs "wake transistors tt hg 2 0 0.7\nwake transistors tt hl 6 0 0.5\n" "*garbled.txt: wake lines of 2 runs, not one"
    same_time "wake transistors tt hg 2 0 0.7\nwake transistors tt hg 2.0 0 0.5\n" "*garbled.txt: two wake lines of transistors tt hg share a time"
    one_line "wake transistors tt hg 2 0 0.7\n" "*garbled.txt: fewer than two wake lines for transistors tt hg"
    missing_field "wake transistors tt hg 2 0\n" "*garbled.txt: line 1: wake needs 7 fields, has 6"
} {
    test wake-5.2-$name "wake file refuses $name" -body {
        refusal plots::read_wake [input garbled.txt [subst -nocommands -novariables $text]]
    } -match glob -result $pattern
}


test plots-9.1 {the netlist column names what was simulated} -body {
    list [plots::from_label {schematic}] [plots::from_label {configured}]
} -result {{transistors, extracted cores} {transistors, every cell extracted}}

finish
