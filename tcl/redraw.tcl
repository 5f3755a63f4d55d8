# usage: tclsh redraw.tcl OLD CHANGES OUT
# changes: remove NAME..., set NAME key=value..., add LINE, net OLD NEW, ports NET...

namespace eval redraw {}

proc redraw::fail {problem} {
    return -code error -errorcode {REDRAW} $problem
}

proc redraw::device {line} {
    return [string tolower [string range [lindex $line 0] 1 end]]
}

proc redraw::apply {lines changes} {
    set number 0
    foreach change [split $changes \n] {
        incr number
        set change [string trim $change]
        if {$change eq "" || [string index $change 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $change]
        set arguments [lrange $words 1 end]
        switch -- [lindex $words 0] {
            remove {
                foreach name $arguments {
                    set index [find $lines $name $number]
                    set lines [lreplace $lines $index $index]
                }
            }
            set {
                set index [find $lines [lindex $arguments 0] $number]
                set line [lindex $lines $index]
                foreach pair [lrange $arguments 1 end] {
                    if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
                        fail "change $number: $pair is not key=value"
                    }
                    if {![regsub "\\m$key=\\S+" $line "$key=$value" line]} {
                        append line " $key=$value"
                    }
                }
                lset lines $index $line
            }
            add {
                set index [lsearch -regexp $lines {(?i)^\.ends}]
                if {$index < 0} {
                    fail "change $number: the netlist has no .ends"
                }
                set lines [linsert $lines $index [join $arguments]]
            }
            net {
                if {[llength $arguments] != 2} {
                    fail "change $number: net takes OLD NEW"
                }
                lassign $arguments old new
                set lines [lmap line $lines {
                    if {[string match X* $line] || [string match -nocase .subckt* $line]} {
                        join [lmap word [regexp -all -inline {\S+} $line] {
                            expr {$word eq $old ? $new : $word}
                        }]
                    } else {
                        set line
                    }
                }]
            }
            ports {
                set index [lsearch -regexp $lines {(?i)^\.subckt }]
                set line [lindex $lines $index]
                lset lines $index [join [list .subckt [lindex $line 1] {*}$arguments]]
            }
            default {
                fail "change $number: unknown change [lindex $words 0]"
            }
        }
    }
    return $lines
}

proc redraw::find {lines name number} {
    set index 0
    foreach line $lines {
        if {[string match X* $line] && [device $line] eq [string tolower $name]} {
            return $index
        }
        incr index
    }
    fail "change $number: no device $name"
}

proc redraw::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh redraw.tcl OLD CHANGES OUT"
        return 1
    }
    lassign $arguments old changes out
    if {[catch {
        foreach path [list $old $changes] {
            if {![file exists $path]} {
                fail "$path: no such file"
            }
        }
        set channel [open $old r]
        set lines [lmap line [split [read $channel] \n] {
            if {[regexp {^\*\*|^\*\.PININFO} $line]} continue
            set line
        }]
        close $channel
        set channel [open $changes r]
        set text [read $channel]
        close $channel
        set lines [apply $lines $text]
        set channel [open $out w]
        puts $channel [join $lines \n]
        close $channel
    } message details]} {
        puts stderr "redraw: $message"
        return 1
    }
    return 0
}

exit [redraw::main $::argv]
