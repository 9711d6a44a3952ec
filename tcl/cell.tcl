# Cell sources: schematic and sizes

namespace eval mutrim::cell {
    # Least drawn width in nm of each model in a standard cell (Mutrim
    # architecture, section 2, Template). An nfet_01v8 from 0.36 um up to
    # 0.42 um is extracted as special_nfet_01v8, so it has two limits.
    variable least_width_nm {
        sky130_fd_pr__nfet_01v8      360
        sky130_fd_pr__pfet_01v8      420
        sky130_fd_pr__pfet_01v8_hvt  420
    }
    variable special_below_nm 420
    variable grid_nm 5
}

# Fail naming file and line
proc mutrim::cell::fail {path line message} {
    if {$line eq ""} {
        return -code error -errorcode {MUTRIM INPUT} "$path: $message"
    }
    return -code error -errorcode {MUTRIM INPUT} "$path:$line: $message"
}

# Split a line into words
proc mutrim::cell::words {text} {
    return [regexp -all -inline {\S+} $text]
}

# Read a file's lines
proc mutrim::cell::read_lines {path} {
    if {![file isfile $path]} {
        fail $path "" "no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# Parse a width into nm
# Widths are held as integers in nm so that grid checks are exact.
proc mutrim::cell::parse_width {text path line what} {
    variable grid_nm
    if {![regexp {^([0-9]*)(?:\.([0-9]+))?$} $text -> whole fraction]
            || ($whole eq "" && $fraction eq "")} {
        fail $path $line "$what width '$text' is not a number in um"
    }
    if {[string length [string trimright $fraction 0]] > 3} {
        fail $path $line "$what width $text um is not on the 0.005 um grid"
    }
    set fraction [string range "${fraction}000" 0 2]
    set nm [expr {[scan "0$whole" %d] * 1000 + [scan "1$fraction" %d] - 1000}]
    if {$nm % $grid_nm != 0} {
        fail $path $line "$what width $text um is not on the 0.005 um grid"
    }
    return $nm
}

# Format nm as um
proc mutrim::cell::format_width {nm} {
    set text [format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
    return [string trimright [string trimright $text 0] .]
}

# Check a model's least width
proc mutrim::cell::check_least {model nm path line what} {
    variable least_width_nm
    variable special_below_nm
    if {$model eq "sky130_fd_pr__special_nfet_01v8"} {
        fail $path $line "$what uses sky130_fd_pr__special_nfet_01v8, which Mutrim does not support yet"
    }
    if {![dict exists $least_width_nm $model]} {
        fail $path $line "$what uses model $model, whose least width Mutrim does not know"
    }
    set least [dict get $least_width_nm $model]
    if {$nm < $least} {
        fail $path $line "$what width [format_width $nm] um is below the kit's least width [format_width $least] um for $model"
    }
    if {$model eq "sky130_fd_pr__nfet_01v8" && $nm < $special_below_nm} {
        fail $path $line "$what width [format_width $nm] um is below [format_width $special_below_nm] um, where the device becomes sky130_fd_pr__special_nfet_01v8, which Mutrim does not support yet"
    }
}

# Group physical lines into statements
#
# Returns a list of {kind first_line words lines}, where lines holds the
# numbers of the physical lines that make up the statement.
proc mutrim::cell::statements {path lines} {
    set result {}
    set number 0
    foreach text $lines {
        incr number
        set trimmed [string trim $text]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $result] == 0} {
                fail $path $number "continuation line with no statement before it"
            }
            set last [lindex $result end]
            lset last 2 [concat [lindex $last 2] [words [string range $trimmed 1 end]]]
            lset last 3 [concat [lindex $last 3] $number]
            lset result end $last
            continue
        }
        set first [string tolower [lindex [words $trimmed] 0]]
        if {$first eq ".subckt"} {
            set kind subckt
        } elseif {$first eq ".ends"} {
            set kind ends
        } elseif {[string index $first 0] eq "x"} {
            set kind device
        } else {
            fail $path $number "cannot read this line: only .subckt, X device lines, .ends and comments are expected"
        }
        lappend result [list $kind $number [words $trimmed] [list $number]]
    }
    return $result
}

# Read a cell's schematic
#
# Returns a dict: cell, path, lines (the file's lines), parameters
# (name -> {nm line}), devices (name -> dict of line, model, parameter,
# nm), statement_of (physical line -> {kind device}).
proc mutrim::cell::read_schematic {cell} {
    set path cells/$cell.spice
    set lines [read_lines $path]
    set parameters [dict create]
    set devices [dict create]
    set statement_of [dict create]
    set subckt_seen 0
    set ends_seen 0

    foreach statement [statements $path $lines] {
        lassign $statement kind number tokens numbers
        set device ""

        # Check statement order
        if {$ends_seen} {
            fail $path $number "statement after .ends"
        }
        if {$kind ne "subckt" && !$subckt_seen} {
            fail $path $number "statement before .subckt"
        }

        switch -- $kind {
            subckt {
                if {$subckt_seen} {
                    fail $path $number "second .subckt: a cell file holds one subcircuit"
                }
                set subckt_seen 1
                if {[lindex $tokens 1] ne $cell} {
                    fail $path $number "subcircuit is named '[lindex $tokens 1]', not $cell"
                }

                # Read width parameters among the ports
                foreach token [lrange $tokens 2 end] {
                    if {[string first = $token] < 0} {
                        continue
                    }
                    if {![regexp {^(w_[A-Za-z0-9_]+)=(.*)$} $token -> name value]} {
                        fail $path $number "parameter '$token' is not a width w_DEVICE=WIDTH_UM"
                    }
                    if {[dict exists $parameters $name]} {
                        fail $path $number "parameter $name is given twice"
                    }
                    set line [parameter_line $lines $numbers $token]
                    dict set parameters $name [list [parse_width $value $path $line "parameter $name"] $line]
                }
            }
            ends {
                set ends_seen 1
            }
            device {
                set device [string range [lindex $tokens 0] 1 end]
                if {[dict exists $devices $device]} {
                    fail $path $number "device X$device is given twice"
                }
                if {[llength $tokens] < 6} {
                    fail $path $number "device X$device needs four terminals and a model"
                }
                set model [lindex $tokens 5]

                # Find the device width
                set widths [lsearch -all -inline -regexp [lrange $tokens 6 end] {^[wW]=}]
                if {[llength $widths] != 1} {
                    fail $path $number "device X$device needs one w= value"
                }
                set value [string range [lindex $widths 0] 2 end]
                set parameter ""
                if {[regexp {^\{(.*)\}$} $value -> parameter]} {
                    if {![dict exists $parameters $parameter]} {
                        fail $path $number "device X$device has w={$parameter}, but the .subckt has no parameter $parameter"
                    }
                    set nm [lindex [dict get $parameters $parameter] 0]
                } else {
                    set nm [parse_width $value $path $number "device X$device"]
                }
                check_least $model $nm $path $number "device X$device"
                dict set devices $device [dict create line $number model $model \
                    parameter $parameter nm $nm]
            }
        }
        foreach line $numbers {
            dict set statement_of $line [list $kind $device]
        }
    }

    # Check the file is complete
    if {!$subckt_seen} {
        fail $path "" "no .subckt $cell"
    }
    if {!$ends_seen} {
        fail $path "" "no .ends"
    }
    return [dict create cell $cell path $path lines $lines \
        parameters $parameters devices $devices statement_of $statement_of]
}

# Find a parameter's line
proc mutrim::cell::parameter_line {lines numbers token} {
    foreach number $numbers {
        if {$token in [words [lindex $lines [expr {$number - 1}]]]} {
            return $number
        }
    }
    return [lindex $numbers 0]
}

# Read a cell's sizes
#
# Returns a dict: path, exists, devices (name -> {nm line}).
proc mutrim::cell::read_sizes {schematic} {
    set cell [dict get $schematic cell]
    set path sizes/$cell.sizes
    set result [dict create path $path exists 0 devices {}]
    if {![file exists $path]} {
        return $result
    }
    dict set result exists 1
    set devices [dict get $schematic devices]
    set schematic_path [dict get $schematic path]
    set number 0

    foreach text [read_lines $path] {
        incr number

        # Drop comments and blank lines
        set content [string trim [lindex [regexp -inline {^[^#]*} $text] 0]]
        if {$content eq ""} {
            continue
        }

        # Read one DEVICE WIDTH_UM line
        set tokens [words $content]
        if {[llength $tokens] != 2} {
            fail $path $number "cannot read '$content': a line is DEVICE WIDTH_UM"
        }
        lassign $tokens device value
        if {![dict exists $devices $device]} {
            fail $path $number "device $device is not in $schematic_path"
        }
        if {[dict get $devices $device parameter] eq ""} {
            fail $path $number "device $device has a fixed width in $schematic_path, so it cannot be sized"
        }
        if {[dict exists $result devices $device]} {
            set first [lindex [dict get $result devices $device] 1]
            fail $path $number "device $device is given twice (first on line $first)"
        }
        set nm [parse_width $value $path $number "device $device"]
        check_least [dict get $devices $device model] $nm $path $number "device $device"
        dict set result devices $device [list $nm $number]
    }
    return $result
}

# List each device's width
proc mutrim::cell::widths {schematic sizes} {
    set result [dict create]
    dict for {device properties} [dict get $schematic devices] {
        if {[dict exists $sizes devices $device]} {
            dict set result $device [lindex [dict get $sizes devices $device] 0]
        } else {
            dict set result $device [dict get $properties nm]
        }
    }
    return $result
}
