# The kit's deck wants EXTBlock over every rppd and rhigh and nSD over every rhigh, each equal to the
# resistor's own pSD box (its poly grown by 0.18 um), which Magic leaves out of the GDS.

# gds_add_boxes FILE STRUCTURE {{layer datatype x1 y1 x2 y2} ...}   (coordinates in um, file rewritten in place)
proc gds_add_boxes {file structure boxes} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel

    # walk the records for the units and the end of the named structure
    set size [string length $data]
    set position 0
    set metres_per_unit ""
    set current ""
    set insert -1
    while {$position + 4 <= $size} {
        binary scan $data @${position}SuH4 length record
        if {$length < 4 || $position + $length > $size} {
            error "gds_add_boxes: broken record at byte $position of $file"
        }
        switch -- $record {
            0305 {
                set metres_per_unit [gds_real [string range $data [expr {$position + 12}] [expr {$position + 19}]]]
            }
            0606 {
                set current [string trimright [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]] "\0"]
            }
            0700 {
                if {$current eq $structure} {
                    if {$insert >= 0} {
                        error "gds_add_boxes: structure $structure appears twice in $file"
                    }
                    set insert $position
                }
                set current ""
            }
        }
        incr position $length
        if {$record eq "0400"} {
            break
        }
    }
    if {$metres_per_unit eq "" || $metres_per_unit <= 0} {
        error "gds_add_boxes: no UNITS record in $file"
    }
    if {$insert < 0} {
        error "gds_add_boxes: no structure $structure in $file"
    }

    # one BOUNDARY element for each box, in database units
    set scale [expr {1e-6 / $metres_per_unit}]
    set elements ""
    foreach box $boxes {
        if {[llength $box] != 6} {
            error "gds_add_boxes: box '$box' is not {layer datatype x1 y1 x2 y2}"
        }
        lassign $box layer datatype x1 y1 x2 y2
        set left [expr {round(min($x1, $x2) * $scale)}]
        set right [expr {round(max($x1, $x2) * $scale)}]
        set bottom [expr {round(min($y1, $y2) * $scale)}]
        set top [expr {round(max($y1, $y2) * $scale)}]
        if {$left == $right || $bottom == $top} {
            error "gds_add_boxes: box '$box' has no area"
        }
        append elements [binary format SuH4 4 0800]
        append elements [binary format SuH4S 6 0D02 $layer]
        append elements [binary format SuH4S 6 0E02 $datatype]
        append elements [binary format SuH4I10 44 1003 \
            [list $left $bottom $right $bottom $right $top $left $top $left $bottom]]
        append elements [binary format SuH4 4 1100]
    }

    set channel [open $file.part wb]
    puts -nonewline $channel [string range $data 0 [expr {$insert - 1}]]
    puts -nonewline $channel $elements
    puts -nonewline $channel [string range $data $insert end]
    close $channel
    file rename -force $file.part $file
}

# GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit fraction
proc gds_real {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set fraction [expr {($whole & 0xFFFFFFFFFFFFFF) / double(1 << 56)}]
    set exponent [expr {($first & 0x7F) - 64}]
    set value [expr {$fraction * pow(16.0, $exponent)}]
    if {$first & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}
