source [file join [file dirname [file normalize [info script]]] common.tcl]

set symmetry_script [file join [file dirname $tests_dir] tcl symmetry.tcl]
source $symmetry_script

proc run_symmetry {args} {
    set errors [file join $::scratch symmetry_stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $::symmetry_script {*}$args 2> $errors
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        set output [regsub {\n?child process exited abnormally$} $output {}]
    }
    return [dict create status $status stdout $output stderr [slurp $errors]]
}

proc symmetry_figures {file} {
    set run [run_symmetry [case symmetry $file]]
    if {[dict get $run status] != 0} {
        error "symmetry.tcl $file failed: [dict get $run stderr]"
    }
    set result [dict create]
    foreach line [split [dict get $run stdout] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

foreach {name value tolerance} {
    sym_lo_balun_ff 0.1 1e-6
    sym_switch_pair_ff 0.2 1e-6
    sym_max_ff 0.2 1e-6
    tail_switch_pair_ff 3.65 1e-6
    tail_rf_gm_ff 33.6 1e-6
    tail_cap_ff 37.25 1e-6
} {
    test symmetry-1.1-$name "symmetry $name" -body {
        dict get [symmetry_figures pairs.spice] $name
    } -match near -result [list $value $tolerance]
}

test symmetry-1.2 {the worst core is picked in either order} -body {
    set worse [symmetry_figures balun_worse.spice]
    lmap name {sym_lo_balun_ff sym_switch_pair_ff sym_max_ff} {
        format %.3f [dict get $worse $name]
    }
} -result {0.400 0.050 0.400}

test symmetry-1.3 {lop coupled to the wrong IF net shows} -body {
    format %.3f [dict get [symmetry_figures same_side.spice] sym_switch_pair_ff]
} -result 0.195

test symmetry-1.4 {the run names its worst pairs} -body {
    set run [run_symmetry [case symmetry pairs.spice]]
    regexp -all -line {^worst pair in (lo_balun: lop to cg_drain against lon to cs_drain|switch_pair: lop to tail against lon to tail)$} \
            [dict get $run stdout]
} -result 2

test symmetry-1.5 {unlabelled nets count as one} -body {
    set capacitors {{lop net_1 1e-16} {lop net_2 2e-16} {lon net_3 3e-16}}
    list [format %.2f [dict get [symmetry::coupling $capacitors lop] unnamed]] \
            [format %.2f [dict get [symmetry::coupling $capacitors lon] unnamed]]
} -result {0.30 0.30}

test symmetry-1.6 {suffixes scale} -body {
    lmap text {1.5f 2e-15 3p 0.5fF 1meg} {format %.4g [symmetry::number $text]}
} -result {1.5e-15 2e-15 3e-12 5e-16 1e+06}

foreach {id file pattern} {
    2.1 missing.spice "*no such file*"
    2.2 garbled.spice "*line * has no value*"
    2.3 no_switch_pair.spice "*no subcircuit switch_pair*"
    2.4 no_lon.spice "*no extracted capacitance on lop or lon*"
} {
    test symmetry-$id "a bad netlist is refused ($file)" -body {
        set run [run_symmetry [case symmetry $file]]
        list [dict get $run status] [string trim [dict get $run stdout]] \
                [string match $pattern [dict get $run stderr]]
    } -result {1 {} 1}
}

proc top_figures {file} {
    set run [run_symmetry -top thuvex [case symmetry $file]]
    if {[dict get $run status] != 0} {
        error "symmetry.tcl -top thuvex $file failed: [dict get $run stderr]"
    }
    set result [dict create]
    foreach line [split [dict get $run stdout] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

test symmetry-3.1 {the whole mixer's pairs and tail} -body {
    set figures [top_figures top.spice]
    lmap name {sym_lo_ff sym_gate_ff sym_max_ff tail_cap_ff} {
        format %.3f [dict get $figures $name]
    }
} -result {0.100 0.200 0.200 3.000}

test symmetry-3.2 {the whole mixer's worst pairs are named} -body {
    set run [run_symmetry -top thuvex [case symmetry top.spice]]
    regexp -all -line {^worst pair in thuvex: (lop to vss against lon to vss|gatep to xlimit_drain_n against gaten to xlimit_drain_p)$} \
            [dict get $run stdout]
} -result 2

test symmetry-3.3 {a netlist without the top cell is refused} -body {
    set run [run_symmetry -top thuvex [case symmetry pairs.spice]]
    list [dict get $run status] [string match "*no subcircuit thuvex*" [dict get $run stderr]]
} -result {1 1}

test symmetry-2.5 {no argument is refused} -body {
    dict get [run_symmetry] status
} -result 1

finish
