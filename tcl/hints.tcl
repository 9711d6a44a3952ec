# Mask hints of a loaded cell

namespace eval mutrim::hints {}

# Read the hint lines of a .mag file
#
# Returns a dict of property name -> {line values}. A hint whose values are
# not integers in groups of four is an error naming the line. Magic 8.3.629
# drops a trailing partial group without a message of its own, so the check
# reads the file itself.
proc mutrim::hints::read_file {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set hints [dict create]
    set number 0
    foreach text $lines {
        incr number

        # Read one hint line
        if {![regexp {^\s*\S+\s+(MASKHINTS_\S+)\s*(.*)$} $text -> name rest]} {
            continue
        }
        set values [regexp -all -inline {\S+} $rest]
        foreach value $values {
            if {![string is integer -strict $value]} {
                return -code error -errorcode {MUTRIM INPUT} \
                    "$path:$number: mask hint $name has a value '$value' that is not an integer"
            }
        }
        if {[llength $values] == 0 || [llength $values] % 4 != 0} {
            return -code error -errorcode {MUTRIM INPUT} \
                "$path:$number: mask hint $name has [llength $values] values, not a whole number of rectangles x1 y1 x2 y2"
        }
        if {[dict exists $hints $name]} {
            return -code error -errorcode {MUTRIM INPUT} \
                "$path:$number: mask hint $name is given twice"
        }
        dict set hints $name [list $number $values]
    }
    return [dict create hints $hints]
}

# Measure a union of rectangles
#
# Returns the area covered by the rectangles, each counted once, by
# compressing the coordinates onto a grid of cells.
proc mutrim::hints::union_area {rectangles} {
    set xs {}
    set ys {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set area 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [lindex $xs $i]
        set right [lindex $xs [expr {$i + 1}]]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set bottom [lindex $ys $j]
            set top [lindex $ys [expr {$j + 1}]]
            foreach rectangle $rectangles {
                lassign $rectangle x1 y1 x2 y2
                if {$x1 <= $left && $right <= $x2 && $y1 <= $bottom && $top <= $y2} {
                    incr area [expr {($right - $left) * ($top - $bottom)}]
                    break
                }
            }
        }
    }
    return $area
}

# Group values into rectangles
proc mutrim::hints::rectangles {values {ratio 1}} {
    set result {}
    foreach {x1 y1 x2 y2} $values {
        set row {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend row [expr {round($value * $ratio)}]
        }
        lappend result $row
    }
    return $result
}

# Check hints against the loaded cell
#
# Magic holds a hint as a region in internal units and may cut it into
# other rectangles than the file's. The file's units differ from internal
# units by the ratio of its magscale to the technology's, so the check finds
# the ratio from the bounding boxes and then requires the two regions to be
# equal: each as large as their union. Returns a report line.
proc mutrim::hints::check {path} {
    set file [read_file $path]
    set counts {}
    dict for {name entry} [dict get $file hints] {
        lassign $entry number values
        set held [property $name]
        set problem ""
        foreach value $held {
            if {![string is integer -strict $value]} {
                set problem "a value '$value' that is not an integer"
            }
        }
        if {$problem eq "" && ([llength $held] == 0 || [llength $held] % 4 != 0)} {
            set problem "[llength $held] values"
        }

        # Find the unit ratio
        if {$problem eq ""} {
            set written_right [lindex [lsort -integer [lmap {a b c d} $values {set c}]] end]
            set held_right [lindex [lsort -integer [lmap {a b c d} $held {set c}]] end]
            if {$written_right == 0} {
                set ratio 1
            } else {
                set ratio [expr {double($held_right) / $written_right}]
            }
            set expected [rectangles $values $ratio]
            set found [rectangles $held]
            set both [union_area [concat $expected $found]]
            if {[union_area $expected] != $both || [union_area $found] != $both} {
                set problem "a region other than the file's"
            }
        }

        if {$problem ne ""} {
            return -code error -errorcode {MUTRIM INPUT} \
                "$path:$number: Magic holds mask hint $name as '$held', $problem, not the [expr {[llength $values] / 4}] rectangles of the file"
        }
        lappend counts "[string range $name 10 end] [expr {[llength $values] / 4}]"
    }
    return "mask hints read in full, rectangles per layer: [join $counts {, }]"
}

# Read the pfet gates of a .mag file
#
# Returns a dict: unit (the file's unit in um, from its magscale), standard
# and high (lists of gate rectangles x1 y1 x2 y2 of standard-Vt and high-Vt
# pfets in standard cells, under any of Magic's names for them).
proc mutrim::hints::read_gates {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set unit 0.01
    set kind ""
    set gates [dict create standard {} high {}]
    foreach text $lines {
        if {[regexp {^magscale\s+([0-9]+)\s+([0-9]+)\s*$} $text -> up down]} {
            set unit [expr {0.01 * $up / $down}]
        } elseif {[regexp {^<< (\S+) >>$} $text -> layer]} {
            switch -- $layer {
                scpmos - scptransistor - scpfet {set kind standard}
                scpmoshvt - scpfethvt {set kind high}
                default {set kind ""}
            }
        } elseif {$kind ne "" && [regexp {^rect\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s*$} $text -> x1 y1 x2 y2]} {
            dict lappend gates $kind [list $x1 $y1 $x2 $y2]
        }
    }
    dict set gates unit $unit
    return $gates
}

# Measure the gap between two rectangles
proc mutrim::hints::gap {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}

# Check standard-Vt gates against hvtp
#
# Magic's hvtp.4 rule compares device types and never sees the hvtp mask
# hint, and it compares pfethvt, not the standard cells' scpfethvt, with a
# standard-Vt gate. This check keeps every standard-Vt gate 0.18 um from
# the hint's rectangles (hvtp.4) and 0.36 um from every high-Vt gate, whose
# generated hvtp reaches 0.18 um past it. Returns a report line.
proc mutrim::hints::check_gates {path} {
    set gates [read_gates $path]
    set unit [dict get $gates unit]
    set hvtp {}
    set file [read_file $path]
    if {[dict exists $file hints MASKHINTS_HVTP]} {
        set hvtp [rectangles [lindex [dict get $file hints MASKHINTS_HVTP] 1]]
    }

    set problems {}
    foreach gate [dict get $gates standard] {
        lassign $gate x1 y1
        set place [format "(%.3f, %.3f) um" [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        foreach rectangle $hvtp {
            set distance [expr {[gap $gate $rectangle] * $unit}]
            if {$distance < 0.18 - 1e-9} {
                lappend problems [format "the standard-Vt gate at %s lies %.3f um from the hvtp hint, under the 0.18 um of hvtp.4" $place $distance]
            }
        }
        foreach other [dict get $gates high] {
            set distance [expr {[gap $gate $other] * $unit}]
            if {$distance < 0.36 - 1e-9} {
                lappend problems [format "the standard-Vt gate at %s lies %.3f um from a high-Vt gate, under the 0.36 um that hvtp.4 needs past its generated hvtp" $place $distance]
            }
        }
    }
    if {[llength $problems] > 0} {
        return -code error -errorcode {MUTRIM INPUT} "$path: [join $problems {; }]"
    }
    return "[llength [dict get $gates standard]] standard-Vt and [llength [dict get $gates high]] high-Vt pfet gates keep hvtp.4"
}
