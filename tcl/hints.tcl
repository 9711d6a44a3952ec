# Mask hints of a loaded cell
#
# Runs inside Magic. The implants nsdm, psdm and hvtp are drawn as mask
# hints, properties MASKHINTS_LAYER holding rectangles x1 y1 x2 y2 in the
# file's units. Magic 8.3.629 reads a hint's complete groups of four and
# drops a trailing partial group without a distinct warning. It prints
# "Mask-hint property number of values is not divisible by four.  Truncated."
# once for every complete group it reads, so the message cannot tell a good
# hint from a cut one. This check reads the file itself and compares the
# rectangles with the ones Magic holds after loading.

namespace eval mutrim::hints {}

# Read the hint lines of a .mag file
#
# Returns a dict of property name -> {line values}. A hint whose values are
# not integers in groups of four is an error naming the line.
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
