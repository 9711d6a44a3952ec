# Test helpers: project copies and builds

package require tcltest
tcltest::configure -verbose {body pass error}

set project_root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project_root tests cases]

# Announce a test, then run it
proc check {name description args} {
    puts "check $name: $description"
    uplevel 1 [list tcltest::test $name $description {*}$args]
}

# Copy the build inputs
# More files or folders of the project, such as benches, may be named; each keeps its path.
# Every build under test runs on such a copy in a temporary folder, so the real tree's sizes/
# and build/ are never touched.
proc project_copy {args} {
    set folder [exec mktemp -d]
    foreach item [concat {Makefile tcl cells} $args] {
        set target [file join $folder [file dirname $item]]
        file mkdir $target
        file copy [file join $::project_root $item] $target
    }
    file mkdir [file join $folder sizes]
    return $folder
}

# Install a sizes case
proc use_sizes {folder cell case} {
    file copy -force [file join $::cases $cell.$case.sizes] \
        [file join $folder sizes $cell.sizes]
}

# Read a file of a copy
proc read_text {folder path} {
    set channel [open [file join $folder $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file of a copy
proc write_text {folder path text} {
    set channel [open [file join $folder $path] w]
    puts -nonewline $channel $text
    close $channel
}

# Replace text in a copy
proc edit_text {folder path old new} {
    set text [read_text $folder $path]
    if {[string first $old $text] < 0} {
        error "$path has no '$old' to replace"
    }
    write_text $folder $path [string map [list $old $new] $text]
}

# Replace a pattern in a copy
proc edit_pattern {folder path pattern replacement} {
    if {[regsub -line -all $pattern [read_text $folder $path] $replacement text] == 0} {
        error "$path has no match for '$pattern'"
    }
    write_text $folder $path $text
}

# Run a command in a copy
#
# Returns the exit status and the output, standard error included.
proc run_in {folder args} {
    set here [pwd]
    cd $folder
    set status 0
    set failed [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run '$args': $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Expect a command to fail
proc fails_with {folder messages args} {
    lassign [run_in $folder {*}$args] status output
    if {$status == 0} {
        return "'$args' passed, but should have failed; its output:\n$output"
    }
    foreach message $messages {
        if {[string first $message $output] < 0} {
            return "'$args' failed without '$message'; its output:\n$output"
        }
    }
    return "failed as expected"
}

# Expect a command to pass
proc passes {folder args} {
    lassign [run_in $folder {*}$args] status output
    if {$status != 0} {
        return "'$args' failed with exit status $status; its output:\n$output"
    }
    return "passed"
}

# Find a text's line number
proc line_of {folder path text} {
    set number 0
    foreach line [split [read_text $folder $path] \n] {
        incr number
        if {[string first $text $line] >= 0} {
            return $number
        }
    }
    error "$path has no line with '$text'"
}

# Read schematic start widths
#
# Reads the w_DEVICE=WIDTH parameters with a pattern of its own, apart from
# tcl/cell.tcl, and returns a dict of device -> width as written.
proc start_widths {folder cell} {
    set widths [dict create]
    foreach {- device width} [regexp -all -inline {\mw_([A-Za-z0-9_]+)=(\S+)} \
            [read_text $folder cells/$cell.spice]] {
        dict set widths $device $width
    }
    return $widths
}

# Read built device widths
proc built_widths {folder cell} {
    set widths [dict create]
    foreach {- device width} [regexp -all -inline -line {^X(\S+) .* w=(\S+)} \
            [read_text $folder build/cells/$cell.spice]] {
        dict set widths $device $width
    }
    return $widths
}

# Compare two width dicts
proc same_widths {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {device width} $first {
        if {[dict get $second $device] != $width} {
            return 0
        }
    }
    return 1
}
