# Stretch handles of a loaded cell

namespace eval mutrim::handles {}

# List the edit cell's labels
proc mutrim::handles::labels {} {
    select top cell
    set area [box values]
    select clear
    box values {*}$area
    select area labels
    set labels [lindex [what -list] 1]
    select clear
    return $labels
}

# Collect the edit cell's handles
#
# Returns a list of {label device direction}. A label that starts with h.
# but is not a well-formed handle on the comment layer is an error.
proc mutrim::handles::collect {path} {
    set handles {}
    set problems {}
    foreach entry [labels] {
        lassign $entry text layer
        if {![string match h.* $text]} {
            continue
        }
        if {![regexp {^h\.([A-Za-z0-9_]+)\.([ns])$} $text -> device direction]} {
            lappend problems "label $text is not a handle h.DEVICE.n or h.DEVICE.s"
            continue
        }
        if {$layer ne "comment"} {
            lappend problems "handle $text is on layer $layer, not comment"
            continue
        }
        lappend handles [list $text $device $direction]
    }
    if {[llength $problems] > 0} {
        return -code error -errorcode {MUTRIM INPUT} "$path: [join $problems "; "]"
    }
    return $handles
}

# Match handles to devices
#
# Every device with a width parameter needs exactly one handle, and every
# handle must name such a device.
proc mutrim::handles::check {handles schematic path} {
    set sizable {}
    dict for {device properties} [dict get $schematic devices] {
        if {[dict get $properties parameter] ne ""} {
            lappend sizable $device
        }
    }

    # Group handles by device
    set problems {}
    set found [dict create]
    foreach handle $handles {
        lassign $handle text device
        if {$device ni $sizable} {
            lappend problems "handle $text names no sizable device of [dict get $schematic path]"
            continue
        }
        dict lappend found $device $text
    }

    # Check each device's handle count
    foreach device $sizable {
        if {![dict exists $found $device]} {
            lappend problems "device $device has no handle (a comment label h.$device.n or h.$device.s)"
        } elseif {[llength [dict get $found $device]] > 1} {
            lappend problems "device $device has [llength [dict get $found $device]] handles: [join [dict get $found $device] {, }]"
        }
    }
    if {[llength $problems] > 0} {
        return -code error -errorcode {MUTRIM INPUT} "$path: [join $problems "; "]"
    }
    return [llength $sizable]
}
