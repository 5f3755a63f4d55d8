namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

proc fit::check {name values {least 1}} {
    if {[llength $values] < $least} {
        error "$name: [llength $values] values, at least $least needed"
    }
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite]
                || !$finite} {
            error "$name: \"$value\" is not a number"
        }
    }
}

# least squares y = a + b*x
proc fit::line {xs ys} {
    check x $xs 2
    check y $ys 2
    if {[llength $xs] != [llength $ys]} {
        error "x and y differ in length"
    }
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "x takes a single value"
    }
    set b [expr {$sxy / $sxx}]
    return [list [expr {$my - $b * $mx}] $b]
}

# i = g1*v + g3*v^3 has a fundamental of (g1 + 3/4*g3*A^2)*A, so the
# describing transconductance is a line in A^2
proc fit::cubic {amplitudes transconductances} {
    check amplitude $amplitudes 2
    check transconductance $transconductances 2
    set squares [lmap a $amplitudes {expr {$a * $a}}]
    lassign [line $squares $transconductances] g1 slope
    if {!($g1 > 0)} {
        error "small-signal transconductance $g1 is not positive"
    }
    return [list $g1 [expr {$slope / 0.75}]]
}

# DC of cos(t)*tanh(a*cos(t)), half the fundamental of the switching
# function, 2/pi at a hard switch
proc fit::switching_gain {a} {
    variable pi
    if {!($a > 0)} {
        error "switching drive $a is not positive"
    }
    set points 720
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set c [expr {cos(2.0 * $pi * ($k + 0.5) / $points)}]
        set sum [expr {$sum + tanh($a * $c) * $c}]
    }
    return [expr {$sum / $points}]
}

# LO scale vlo that gives the measured switching gain at the LO amplitude
proc fit::lo_scale {amplitude ratio} {
    variable pi
    check amplitude [list $amplitude]
    check ratio [list $ratio]
    if {!($amplitude > 0)} {
        error "LO amplitude $amplitude is not positive"
    }
    if {!($ratio > 0) || $ratio >= 0.999 * 2.0 / $pi} {
        error "switching gain $ratio is outside 0 to 2/pi"
    }
    set low 1e-3
    set high 1e4
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[switching_gain $middle] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$amplitude / sqrt($low * $high)}]
}

# shunt resistance and capacitance at a pin fed from rsource, from the
# phasors {re im} of the open-circuit source and of the pin
proc fit::shunt {source pin rsource omega} {
    check source $source 2
    check pin $pin 2
    lassign $source sr si
    lassign $pin pr pq
    set magnitude [expr {$pr * $pr + $pq * $pq}]
    if {$magnitude == 0} {
        error "no signal at the pin"
    }
    # y = (source - pin) / (rsource * pin)
    set nr [expr {$sr - $pr}]
    set ni [expr {$si - $pq}]
    set yr [expr {($nr * $pr + $ni * $pq) / $magnitude / $rsource}]
    set yi [expr {($ni * $pr - $nr * $pq) / $magnitude / $rsource}]
    if {!($yr > 0)} {
        error "pin conductance $yr is not positive"
    }
    return [list [expr {1.0 / $yr}] [expr {$yi / $omega}]]
}

# resistance at the lowest frequency and the -3 dB pole of an impedance
# magnitude against frequency
proc fit::pole {frequencies magnitudes} {
    check frequency $frequencies 2
    check magnitude $magnitudes 2
    set dc [lindex $magnitudes 0]
    if {!($dc > 0)} {
        error "impedance $dc at the lowest frequency is not positive"
    }
    set corner [expr {$dc / sqrt(2.0)}]
    set previous_f [lindex $frequencies 0]
    set previous_z $dc
    foreach f [lrange $frequencies 1 end] z [lrange $magnitudes 1 end] {
        if {$z <= $corner} {
            set fraction [expr {log($previous_z / $corner) / log($previous_z / $z)}]
            set pole [expr {$previous_f * ($f / $previous_f) ** $fraction}]
            return [list $dc $pole]
        }
        set previous_f $f
        set previous_z $z
    }
    error "impedance stays above its -3 dB level up to $previous_f Hz"
}

# follower output resistance from its gain open and into rload
proc fit::follower {loaded open rload} {
    check gain [list $loaded $open]
    if {!($loaded > 0) || !($open >= $loaded)} {
        error "follower gains $loaded loaded and $open open do not fit a source resistance"
    }
    return [expr {$rload * ($open / $loaded - 1.0)}]
}
