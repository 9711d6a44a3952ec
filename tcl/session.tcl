# Mutrim one-session corners

if {[info commands mutrim::spice::fail] eq ""} {
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
}

namespace eval mutrim::session {
    # Processes of the locked corners, the first the reference for parameter names
    variable processes {tt ss ff sf fs}

    # MOS models that models_fet.spice holds for every process
    variable devices {
        sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt
        sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
    }

    # Corner parameter that every run prints, in mV
    # Its value differs between all five processes, so a run left at another corner shows. It
    # is 0 at tt, where the relative check needs an exact 0, which ngspice prints.
    variable sense_parameter sw_vth0_sky130_fd_pr__nfet_01v8
    variable sense_scale 1000

    # Relative tolerance of the printed corner parameter
    variable parameter_tolerance 1e-6

    # ngspice's refusals of a parameter
    # ngspice 45 answers `alterparam nosuchparam = 1` with "Error: parameter 'nosuchparam' not
    # found," and "command 'alterparam' skipped", and still exits 0. A line that holds the
    # word error is caught by the log reader's own rule, and these catch the rest.
    variable refusals {
        {alterparam'?\s+(skipped|ignored)}
        {parameter\s+'[^']*'\s+not\s+found}
        {undefined\s+parameter}
    }
}

# Find the kit's combined models
proc mutrim::session::combined {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        mutrim::spice::fail "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech combined]
}

# Name a process's parameter file
proc mutrim::session::parameter_file {process} {
    variable processes
    if {$process ni $processes} {
        mutrim::spice::fail "unknown process '$process'; the session knows [join $processes {, }]"
    }
    return [file join [combined] continuous parameters_fet_$process.spice]
}

# Read a parameter file
# Each line is `.param NAME = {BASE+corner_factor*DELTA}`, with or without a process Monte
# Carlo tail `+ process_mc_factor*MC_PR_SWITCH*...`. The value is BASE + DELTA, since
# corner_factor is 1. The tail is dropped because MC_PR_SWITCH is 0 in every corner section
# of the kit's sky130.lib.spice, the _mm ones included. Only its process Monte Carlo section
# mc sets it to 1. Returns an ordered dict of name -> value.
proc mutrim::session::read_parameters {path} {
    if {![file readable $path]} {
        mutrim::spice::fail "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\.param\\s+(\[A-Za-z_\]\\w*)\\s*=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}\\s*(.*)$"
    set values [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        set text [string trim $line]

        # Skip comments and blank lines
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }

        # Read one parameter
        if {![regexp $pattern $text -> name base delta tail]} {
            mutrim::spice::fail "$path line $line_number: cannot read '$text'"
        }
        if {$tail ne "" && ![regexp {^\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*} $tail]} {
            mutrim::spice::fail "$path line $line_number: cannot read the term '$tail' after the braces"
        }
        if {[dict exists $values $name]} {
            mutrim::spice::fail "$path line $line_number: $name is set a second time"
        }
        dict set values $name [expr {$base + $delta}]
    }
    if {[dict size $values] == 0} {
        mutrim::spice::fail "$path holds no .param line"
    }
    return $values
}

# Read a process's corner values
proc mutrim::session::corner_values {process} {
    return [read_parameters [parameter_file $process]]
}

# Check the five processes
# alterparam only changes a parameter that the session already has, so every process must
# give the same parameters in the same order, and the sense parameter must differ between
# every two processes.
proc mutrim::session::check_processes {} {
    variable processes
    variable sense_parameter
    set reference [lindex $processes 0]
    set names [dict keys [corner_values $reference]]
    set seen [dict create]
    foreach process $processes {
        set values [corner_values $process]

        # Compare the names
        set other [dict keys $values]
        if {$other ne $names} {
            set index 0
            while {[lindex $other $index] eq [lindex $names $index]} {
                incr index
            }
            set found [expr {$index < [llength $other] ? [lindex $other $index] : "nothing"}]
            set wanted [expr {$index < [llength $names] ? [lindex $names $index] : "nothing"}]
            mutrim::spice::fail "[parameter_file $process] gives $found as parameter [expr {$index + 1}],\
                where [parameter_file $reference] gives $wanted; one session cannot switch between\
                them with alterparam alone"
        }

        # Compare the sense parameter
        set value [dict get $values $sense_parameter]
        if {[dict exists $seen $value]} {
            mutrim::spice::fail "$sense_parameter is $value at both [dict get $seen $value] and\
                $process, so a run could not show which of them it simulated"
        }
        dict set seen $value $process
    }
}

# Read a corner's fields
# Returns its name, process, vdd and temp.
proc mutrim::session::fields {corner} {
    set result {}
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            mutrim::spice::fail "the corner '$corner' has no $key"
        }
        lappend result [dict get $corner $key]
    }
    return $result
}

# Write a corner's run-time copy
# The copy is a file of control lines that switch a session to the corner. Returns its path.
proc mutrim::session::write_copy {corner folder} {
    lassign [fields $corner] name process vdd temp
    check_processes
    set source [parameter_file $process]
    set lines [list \
        "* Run-time copy of corner $name: process $process, $vdd V, $temp C" \
        "* Written by tcl/session.tcl from $source." \
        "* The process Monte Carlo terms are left out: MC_PR_SWITCH is 0 in every corner section of the kit."]
    dict for {parameter value} [corner_values $process] {
        lappend lines "alterparam $parameter = $value"
    }
    lappend lines "alterparam tc = $temp" "alterparam vdd = $vdd"

    # Write the copy
    file mkdir $folder
    set path [file join $folder corner.$name.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Give a session's model part
# The model part of a deck whose session starts at the given corner. It writes the corner's
# parameters to FOLDER/params.spice, which it includes by name, so the deck must sit in FOLDER
# and run there. The kit's parameters_res_nom.spice is loaded as well: models_global.spice
# needs its sw_rdn, sw_rdp and sw_pw_rs, and the kit's tt, ss, ff, sf and fs sections all
# include that same file.
proc mutrim::session::header {corner folder} {
    variable sense_parameter
    variable sense_scale
    lassign [fields $corner] name process vdd temp
    check_processes
    set source [parameter_file $process]
    set continuous [file join [combined] continuous]

    # Write the first corner's parameters
    set lines [list "* Parameters of process $process for corner $name, written by tcl/session.tcl from $source"]
    dict for {parameter value} [corner_values $process] {
        lappend lines ".param $parameter = $value"
    }
    file mkdir $folder
    set handle [open [file join $folder params.spice] w]
    puts $handle [join $lines \n]
    close $handle

    # Give the model part
    # The temperature comes from the parameter tc, which ngspice 45 still honours after reset.
    return [join [list \
        "* Kit models for one session, loaded at corner $name (tcl/session.tcl)" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".param tc=$temp vdd=$vdd" \
        ".options temp={tc}" \
        ".include params.spice" \
        ".include [file join $continuous parameters_res_nom.spice]" \
        ".include [file join $continuous models_global.spice]" \
        ".include [file join $continuous models_fet.spice]" \
        "Bmutrim_temp mutrim_temp 0 V=temper" \
        "Bmutrim_param mutrim_param 0 V=\{$sense_parameter*$sense_scale\}" \
        "Bmutrim_vdd mutrim_vdd 0 V=\{vdd\}"] \n]
}

# Give the lines that switch a session
# The corner's run-time copy, then reset. The caller sets its own parameters after these.
proc mutrim::session::switch_lines {corner folder} {
    set path [write_copy $corner $folder]
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [concat $lines [list reset]]
}

# Give the lines that show a run's corner
# For after each tran: the corner's name, then its temperature, supply and sense parameter
# as simulated, each a whole line `name = value`. The supply is read at the given node.
proc mutrim::session::check_lines {corner {node mutrim_vdd}} {
    return [list \
        "echo corner_name = [dict get $corner name]" \
        "let corner_temp_c = v(mutrim_temp)\[0\]" \
        "print corner_temp_c" \
        "let corner_vdd_v = v($node)\[0\]" \
        "print corner_vdd_v" \
        "let corner_param = v(mutrim_param)\[0\]" \
        "print corner_param"]
}

# Check a netlist for the session
# Every MOS device must use one of the models that models_fet.spice holds for every process.
# An instance of a subcircuit defined in the same file is hierarchy, not a device.
proc mutrim::session::check_netlist {path} {
    variable devices
    if {![file readable $path]} {
        mutrim::spice::fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Join continuation lines
    regsub -all {\n[ \t]*\+} $text " " text
    set lines [split $text \n]

    # Find the subcircuits
    set subckts {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> subckt]} {
            lappend subckts [string tolower $subckt]
        }
    }

    set count 0
    set in_control 0
    foreach line $lines {
        set line [string trim $line]

        # Skip comments and control blocks
        regsub {\s[$;].*$} $line "" line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".control"} {
            set in_control 1
        } elseif {$word eq ".endc"} {
            set in_control 0
        }
        if {$in_control || [string index $line 0] eq "."} {
            if {$word in {.include .inc .lib}} {
                mutrim::spice::fail "$path reads another file ($line); the session checks a netlist whole"
            }
            continue
        }

        # Drop parameters and expressions
        regsub -all {\{[^{}]*\}|'[^']*'} $line "{}" line
        regsub -all {\s*=\s*} $line "=" line
        set words {}
        foreach item [regexp -all -inline {\S+} $line] {
            if {[string first = $item] < 0} {
                lappend words $item
            }
        }
        set device [lindex $words 0]

        # Find the model
        switch -- [string tolower [string index $device 0]] {
            m {set model [lindex $words 5]}
            x {set model [lindex $words end]}
            default {
                foreach item $words {
                    if {[string match -nocase sky130_fd_pr__* $item]} {
                        mutrim::spice::fail "$device in $path uses $item, which the session does not load"
                    }
                }
                continue
            }
        }
        if {$model eq ""} {
            mutrim::spice::fail "cannot read the model of $device in $path"
        }
        set model [string tolower $model]
        if {$model in $subckts} {
            continue
        }
        if {$model ni $devices} {
            set reason "the session runs only [join $devices {, }]"
            if {[string match *special_* $model]} {
                set reason "the kit gives it one model file per corner"
            }
            mutrim::spice::fail "$device in $path uses $model, which one session cannot switch between corners: $reason"
        }
        incr count
    }
    if {$count == 0} {
        mutrim::spice::fail "$path has no devices"
    }
    return $count
}

# Verify a session's log
# The log of a session that ran the given corners in order. Each `corner_name = NAME` line
# starts a section, and a corner may have several sections in a row, one a tran. Each section
# must give its corner's temperature within 0.001 C, its supply within 1 mV and its sense
# parameter within the relative tolerance. Every problem is collected, and any problem
# fails with all of them. Returns the number of sections checked.
proc mutrim::session::verify {text corners} {
    variable refusals
    variable sense_parameter
    variable sense_scale
    variable parameter_tolerance

    # Collect error and refusal lines
    # ngspice writes these to its standard error, which reaches the log out of order with
    # its standard output, so a line cannot be given to a section.
    set problems [dict get [mutrim::spice::read_log $text 0] errors]
    foreach line [split $text \n] {
        foreach pattern $refusals {
            if {[regexp -nocase $pattern $line] && ![regexp -nocase {\merror\M} $line]} {
                lappend problems "ngspice printed: [string trim $line]"
                break
            }
        }
    }

    # Split the log at each corner name
    set sections {}
    set current ""
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*corner_name\s*=\s*(\S+)\s*$} $line -> name]} {
            if {$current ne ""} {
                lappend sections $current [join $body \n]
            }
            set current $name
            set body {}
        } else {
            lappend body $line
        }
    }
    if {$current ne ""} {
        lappend sections $current [join $body \n]
    }

    # Index the corners asked for
    set names [lmap corner $corners {dict get $corner name}]
    if {[llength $names] == 0} {
        mutrim::spice::fail "no corner asked for, so the session's log cannot be checked"
    }
    set position -1
    set count 0
    foreach {name body} $sections {
        incr count
        set index [lsearch -exact $names $name]

        # Follow the order
        if {$index < 0} {
            lappend problems "the log has a section for corner $name, which was not asked for"
            continue
        }
        if {$index != $position && $index != $position + 1} {
            if {$position + 1 < [llength $names]} {
                set where "the next corner asked for is [lindex $names $position+1]"
            } else {
                set where "it comes after the last corner asked for"
            }
            lappend problems "the section for corner $name is out of order: $where"
        }
        set position [expr {max($position, $index)}]

        # Check the section's figures
        set corner [lindex $corners $index]
        set context [dict create vdd [dict get $corner vdd] temp [dict get $corner temp]]
        set expected [expr {[dict get [corner_values [dict get $corner process]] $sense_parameter] * $sense_scale}]
        set values [dict get [mutrim::spice::read_log $body 0] values]
        foreach {figure rule} {corner_temp_c temperature corner_vdd_v supply corner_param parameter} {
            if {![dict exists $values $figure]} {
                lappend problems "corner $name: $figure is missing"
                continue
            }
            set value [dict get $values $figure]
            if {![mutrim::spice::is_number $value]} {
                lappend problems "corner $name: $figure is not a number: '$value'"
            } elseif {$rule eq "parameter"} {
                if {abs($value - $expected) > $parameter_tolerance * abs($expected)} {
                    lappend problems "corner $name: $figure = $value, needs $expected\
                        ($sense_parameter in mV) within a relative $parameter_tolerance"
                }
            } elseif {![mutrim::spice::passes $rule $value $context]} {
                lappend problems "corner $name: $figure = $value, needs [mutrim::spice::rule_text $rule $context]"
            }
        }
    }

    # Name the corners with no section
    foreach name [lrange $names [expr {$position + 1}] end] {
        lappend problems "the log has no section for corner $name"
    }
    if {[llength $problems] > 0} {
        mutrim::spice::fail [join $problems \n]
    }
    return $count
}
