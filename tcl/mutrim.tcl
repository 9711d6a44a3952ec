# Mutrim command entry

set script_folder [file dirname [file normalize [info script]]]
foreach package {cell spice model session liberty liberty_writer datasheet characterise lef cdl verilog views} {
    source [file join $script_folder $package.tcl]
}

# Read layouts without file locks
#
# mutrim views only reads build/mag. With locking on, a second run on the same cell finds
# the first run's lock, opens the layout read-only and names it '', so the run stopped
# with a misleading message.
locking disable

# Restore Tcl's clock command
#
# Magic's start-up renames clock to orig_clock, and the job runner of tcl/spice.tcl times
# its runs with clock milliseconds.
if {[info commands ::clock] eq "" && [info commands ::orig_clock] ne ""} {
    interp alias {} ::clock {} ::orig_clock
}

# Run one command
proc run_command {words} {
    set usage $mutrim::views::usage
    switch -- [lindex $words 0] {
        views {
            if {[llength $words] < 2 || [string index [lindex $words 1] 0] eq "-"} {
                mutrim::spice::fail $usage
            }
            mutrim::views::run {*}[lrange $words 1 end]
        }
        default {
            mutrim::spice::fail "unknown command '[lindex $words 0]'; $usage"
        }
    }
}

# Read the command's words
if {![info exists env(MUTRIM_STATUS)] || $env(MUTRIM_STATUS) eq ""} {
    puts "mutrim: error: MUTRIM_STATUS names no status file; run bin/mutrim"
    quit -noprompt
}
set words {}
if {[info exists env(MUTRIM_ARGS)] && $env(MUTRIM_ARGS) ne ""} {
    set words [split $env(MUTRIM_ARGS) \n]
}
set label [join [concat mutrim [lrange $words 0 1]] " "]

# Run and record the outcome
#
# An internal error's trace goes before the outcome, so that the outcome stays one line,
# the last.
set lines {}
if {[catch {run_command $words} message options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "MUTRIM"} {
        lappend lines "$label: error: [string map {\n { }} $message]"
    } else {
        set trace [dict get $options -errorinfo]
        puts $trace
        lappend lines $trace "$label: internal error: [string map {\n { }} $message]"
    }
} else {
    lappend lines "$label: ok"
}

# Write the status file
# Magic exits 0 even when a script fails, so bin/mutrim reads the outcome from this file
# and fails unless its last line is the ok line.
file mkdir [file dirname $env(MUTRIM_STATUS)]
set channel [open $env(MUTRIM_STATUS) w]
puts $channel [join [concat $mutrim::views::report $lines] \n]
close $channel
quit -noprompt
