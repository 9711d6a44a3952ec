# Mutrim LEF writer

namespace eval mutrim::lef {
    # Magic's drawn contact types and the LEF cut layers that they make
    # A via1 is drawn 0.055 um larger than its cut on every side (the tech's squares-grid
    # border), and an mcon is drawn as its cut.
    variable cuts {viali {mcon 0} via1 {via 0.055}}
}

# Write the loaded cell's LEF
proc mutrim::lef::write {path header layout} {
    file delete -force $path

    # Write every shape, not a hidden outline
    # With -hide, Magic cuts each li1 pin down to the part around its label, 0.08 um tall
    # on a poly-contact pad, and the router then finds no access point on it.
    lef write $path

    # Read the LEF back
    if {![file isfile $path]} {
        return -code error -errorcode {MUTRIM BUILD} "Magic did not write $path"
    }
    set channel [open $path r]
    set body [read $channel]
    close $channel

    # Add the contact cuts to the obstructions
    # Magic's LEF has no cut layers, and a router that does not see the cell's own
    # contacts puts its vias too close to them (mcon.2 in a routed block).
    set body [add_cuts $body [cut_rects $layout]]

    # Head the LEF with its generator
    set channel [open $path w]
    puts $channel $header
    puts -nonewline $channel $body
    close $channel
}

# List the contact cuts of a saved layout
#
# Returns LAYER RECT pairs in um, one rectangle for each drawn contact, which covers every
# cut that Magic makes of it, sorted by contact type, bottom and left. Magic saves a via1 stacked
# on an mcon as several tiles, so touching tiles of one type are joined into one contact first.
proc mutrim::lef::cut_rects {layout} {
    variable cuts
    if {![file isfile $layout]} {
        return -code error -errorcode {MUTRIM BUILD} "no layout $layout for the LEF's contact cuts"
    }
    set channel [open $layout r]
    set lines [split [read $channel] \n]
    close $channel

    # Read the scale
    set unit {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
    }
    if {$unit eq {}} {
        return -code error -errorcode {MUTRIM BUILD} "$layout: no magscale line, so its units are unknown"
    }

    # Collect each contact type's tiles
    set tiles [dict create]
    set type {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            continue
        }
        if {![dict exists $cuts $type] || ![string match "rect *" $line]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            return -code error -errorcode {MUTRIM BUILD} "$layout: unreadable $type line '$line'"
        }
        dict lappend tiles $type [list $x1 $y1 $x2 $y2]
    }

    # Join touching tiles and shrink each contact to its cuts
    set result {}
    foreach type [lsort [dict keys $tiles]] {
        lassign [dict get $cuts $type] layer border
        foreach box [lsort -command mutrim::lef::compare_boxes [join_tiles [dict get $tiles $type]]] {
            set rect {}
            foreach value $box sign {1 1 -1 -1} {
                lappend rect [format %.3f [expr {$value * $unit + $sign * $border}]]
            }
            if {[lindex $rect 2] <= [lindex $rect 0] || [lindex $rect 3] <= [lindex $rect 1]} {
                return -code error -errorcode {MUTRIM BUILD} "$layout: a $type contact of [join $box { }] is smaller than its cut"
            }
            lappend result $layer $rect
        }
    }
    return $result
}

# Join touching tiles
# Returns the bounding box of each group of tiles that touch or overlap. A box grown by one
# join can reach a box that it missed before, so the joins go on until none touch.
proc mutrim::lef::join_tiles {boxes} {
    set changed 1
    while {$changed} {
        set changed 0
        set count [llength $boxes]
        for {set i 0} {$i < $count && !$changed} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count && !$changed} {incr j} {
                lassign [lindex $boxes $i] x1 y1 x2 y2
                lassign [lindex $boxes $j] u1 v1 u2 v2
                if {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2} {
                    set merged [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
                    set boxes [lreplace [lreplace $boxes $j $j] $i $i $merged]
                    set changed 1
                }
            }
        }
    }
    return $boxes
}

# Order boxes by bottom, then left
proc mutrim::lef::compare_boxes {first second} {
    lassign $first x1 y1
    lassign $second u1 v1
    if {$y1 != $v1} {
        return [expr {$y1 < $v1 ? -1 : 1}]
    }
    return [expr {$x1 < $u1 ? -1 : ($x1 > $u1 ? 1 : 0)}]
}

# Add cut rectangles to a LEF macro's obstructions
proc mutrim::lef::add_cuts {body rects} {
    if {[llength $rects] == 0} {
        return $body
    }

    # Write the cut layers' lines
    set text {}
    foreach layer [lsort -unique [dict keys $rects]] {
        append text "      LAYER $layer ;\n"
        foreach {name rect} $rects {
            if {$name eq $layer} {
                append text "        RECT [join $rect { }] ;\n"
            }
        }
    }

    # Put them at the end of OBS, or in a new OBS before the macro's end
    set obs [string first "\n  OBS\n" $body]
    if {$obs >= 0} {
        set end [string first "\n  END\n" $body $obs]
        if {$end < 0} {
            return -code error -errorcode {MUTRIM BUILD} "Magic's LEF has an OBS with no END"
        }
        return [string replace $body $end $end "\n$text"]
    }
    if {![regexp -indices {\nEND [^\n]+\n(?:\s*END LIBRARY)?\s*$} $body where]} {
        return -code error -errorcode {MUTRIM BUILD} "Magic's LEF has no macro end"
    }
    set at [lindex $where 0]
    return [string replace $body $at $at "\n  OBS\n$text  END\n"]
}
