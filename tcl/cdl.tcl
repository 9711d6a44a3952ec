# Mutrim CDL view

namespace eval mutrim::cdl {
    # Kit model names of the schematic's models
    variable model_names {
        sky130_fd_pr__nfet_01v8      nfet_01v8
        sky130_fd_pr__pfet_01v8      pfet_01v8
        sky130_fd_pr__pfet_01v8_hvt  pfet_01v8_hvt
    }

    # PININFO letters of the model's directions
    variable direction_letters {input I output O inout B}
}

# Format a length in um as the kit does
#
# The text must be a plain number in um. Zeros after the last significant digit go, and a
# whole number keeps one decimal, as in the kit's w=1.0.
proc mutrim::cdl::um {path line what text} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?$} $text -> whole fraction] || "$whole$fraction" eq ""} {
        mutrim::cell::fail $path $line "$what '$text' is not a number in um"
    }
    set whole [string trimleft $whole 0]
    set fraction [string trimright $fraction 0]
    if {$whole eq ""} {
        set whole 0
    }
    if {$fraction eq ""} {
        set fraction 0
    }
    if {$whole eq "0" && $fraction eq "0"} {
        mutrim::cell::fail $path $line "$what is zero"
    }
    return $whole.$fraction
}

# Read one device statement
#
# Returns a dict of name, nets, model, w, l and m.
proc mutrim::cdl::device {path line tokens} {
    variable model_names
    set name [string range [lindex $tokens 0] 1 end]
    if {[llength $tokens] < 6} {
        mutrim::cell::fail $path $line "device X$name needs four terminals and a model"
    }
    set model [lindex $tokens 5]
    if {![dict exists $model_names $model]} {
        mutrim::cell::fail $path $line "device X$name has model $model, which has no kit CDL name in mutrim views"
    }

    # Read the parameters
    set parameters [dict create m 1]
    foreach token [lrange $tokens 6 end] {
        if {![regexp {^([A-Za-z]+)=(.*)$} $token -> key value]} {
            mutrim::cell::fail $path $line "device X$name: cannot read '$token', a parameter is KEY=VALUE"
        }
        set key [string tolower $key]
        if {$key ni {w l m}} {
            mutrim::cell::fail $path $line "device X$name: parameter $key is not one of w, l and m"
        }
        if {[dict exists $parameters $key] && $key ne "m"} {
            mutrim::cell::fail $path $line "device X$name gives $key twice"
        }
        if {$key eq "m"} {
            if {![string is integer -strict $value] || $value < 1} {
                mutrim::cell::fail $path $line "device X$name: m=$value is not a whole number of at least 1"
            }
        } else {
            set value [um $path $line "device X$name $key" $value]
        }
        dict set parameters $key $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            mutrim::cell::fail $path $line "device X$name has no $key="
        }
    }
    return [dict create name $name nets [lrange $tokens 1 4] model [dict get $model_names $model] \
        w [dict get $parameters w] l [dict get $parameters l] m [dict get $parameters m]]
}

# Write a cell's CDL view
#
# Reads the sized schematic and the model's port directions and writes the CDL to target.
# Returns the number of devices.
proc mutrim::cdl::write {cell schematic_path model_path target} {
    variable direction_letters
    set lines [mutrim::cell::read_lines $schematic_path]
    set ports {}
    set devices {}
    set names {}
    set subckt_seen 0
    set ends_seen 0

    # Read the schematic's statements
    foreach statement [mutrim::cell::statements $schematic_path $lines] {
        lassign $statement kind line tokens
        if {$ends_seen} {
            mutrim::cell::fail $schematic_path $line "statement after .ends"
        }
        if {$kind ne "subckt" && !$subckt_seen} {
            mutrim::cell::fail $schematic_path $line "statement before .subckt"
        }
        switch -- $kind {
            subckt {
                if {$subckt_seen} {
                    mutrim::cell::fail $schematic_path $line "second .subckt: a cell file holds one subcircuit"
                }
                set subckt_seen 1
                if {[lindex $tokens 1] ne $cell} {
                    mutrim::cell::fail $schematic_path $line "subcircuit is named '[lindex $tokens 1]', not $cell"
                }
                set ports [lrange $tokens 2 end]
                foreach port $ports {
                    if {[string first = $port] >= 0} {
                        mutrim::cell::fail $schematic_path $line "the .subckt line holds the parameter '$port', so this is no sized schematic"
                    }
                }
            }
            device {
                set device [device $schematic_path $line $tokens]
                if {[dict get $device name] in $names} {
                    mutrim::cell::fail $schematic_path $line "device X[dict get $device name] is given twice"
                }
                lappend names [dict get $device name]
                lappend devices $device
            }
            ends {
                set ends_seen 1
            }
        }
    }
    if {!$subckt_seen} {
        mutrim::cell::fail $schematic_path "" "no .subckt $cell"
    }
    if {!$ends_seen} {
        mutrim::cell::fail $schematic_path "" "no .ends"
    }
    if {[llength $devices] == 0} {
        mutrim::cell::fail $schematic_path "" "subcircuit $cell has no devices"
    }

    # Match the ports with the model's
    set directions [mutrim::verilog::ports $model_path $cell]
    set pininfo {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            mutrim::verilog::fail $model_path "module $cell has no port $port, which $schematic_path has"
        }
        lappend pininfo $port:[dict get $direction_letters [dict get $directions $port]]
    }
    foreach port [dict keys $directions] {
        if {$port ni $ports} {
            mutrim::verilog::fail $model_path "port $port of module $cell is not a port of $schematic_path"
        }
    }

    # Build the CDL
    # The kit's device lines also carry sa, sb, sd, topography, area and perim, with the same
    # values on nearly every device whatever its size, so they describe no geometry and are left out.
    set output [list \
        "* $cell: generated by mutrim views (tcl/cdl.tcl) from $schematic_path, the sized" \
        "* schematic, and the port directions of $model_path; edit those sources, not this file" \
        "" \
        ".SUBCKT $cell [join $ports { }]" \
        "*.PININFO [join $pininfo { }]"]
    foreach device $devices {
        lappend output [format "M%s %s %s m=%s w=%s l=%s mult=1" [dict get $device name] \
            [join [dict get $device nets] { }] [dict get $device model] [dict get $device m] \
            [dict get $device w] [dict get $device l]]
    }
    lappend output ".ENDS"

    # Write through a temporary file
    file mkdir [file dirname $target]
    set channel [open $target.tmp w]
    puts $channel [join $output \n]
    close $channel
    file rename -force $target.tmp $target
    return [llength $devices]
}
