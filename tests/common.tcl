package require tcltest 2.5
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set cases [file join $tests_dir cases]
set measure_script [file join [file dirname $tests_dir] tcl measure.tcl]
source $measure_script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        measure_tests_[pid]]
file mkdir $scratch

# -match near takes -result {values tolerance}
proc near_match {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values result $actual {
        if {![string is double -strict $result] || !(abs($result - $value) <= $tolerance)} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

proc case {args} {
    return [file join $::cases {*}$args]
}

proc slurp {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc spill {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

# copy of a case folder in the scratch area
proc scratch_copy {name folder} {
    set target [file join $::scratch $name]
    file delete -force $target
    file copy [case $folder] $target
    return $target
}

# run the command line tool, returns a dict of status, stdout and stderr
proc run_cli {args} {
    set errors [file join $::scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] $::measure_script {*}$args 2> $errors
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

# figures of a successful run as a dict, cached per argument list
proc figures {args} {
    variable figure_cache
    if {![info exists figure_cache($args)]} {
        set run [run_cli {*}$args]
        if {[dict get $run status] != 0} {
            error "measure.tcl $args failed: [dict get $run stderr]"
        }
        set result [dict create]
        foreach line [split [string trim [dict get $run stdout]] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
                error "bad output line \"$line\""
            }
            dict set result $name $value
        }
        set figure_cache($args) $result
    }
    return $figure_cache($args)
}

proc figure {name args} {
    return [dict get [figures {*}$args] $name]
}

# a failed run must name the problem and print no figure
proc refused {run pattern} {
    set problems {}
    if {[dict get $run status] != 1} {
        lappend problems "status [dict get $run status]"
    }
    if {[string trim [dict get $run stdout]] ne ""} {
        lappend problems "stdout \"[dict get $run stdout]\""
    }
    if {![string match $pattern [dict get $run stderr]]} {
        lappend problems "stderr \"[string trim [dict get $run stderr]]\""
    }
    if {[llength $problems]} {
        return [join $problems "; "]
    }
    return refused
}

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}
