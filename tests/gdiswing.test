# gdiswing deck tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl spice.tcl]

set deck_path [file join $project_root benches gdiswing.sp]
set swing_cases [file join $cases gdiswing]
set limits [file join $project_root signoff mutrim.limits.toml]

# Run the deck on a stand-in
# The run folder holds the stand-in, the inv_1 stand-in and the deck behind a title, the
# supply and the two includes, which signoff supplies in its own runs. Returns the exit
# status and the output.
proc run_deck {standin vdd} {
    global deck_path swing_cases
    set folder [exec mktemp -d]
    mutrim::spice::make_folder $folder tests/gdiswing.test
    file copy [file join $swing_cases $standin.spice] [file join $swing_cases inv_1.spice] $folder
    set lines [split [read_text [file dirname $deck_path] [file tail $deck_path]] \n]
    set head [list "* gdiswing on the stand-in $standin at $vdd V, written by tests/gdiswing.test" \
        ".param vdd=$vdd" ".include $standin.spice" ".include inv_1.spice"]
    write_text $folder deck.sp [join [concat $head [lrange $lines 1 end]] \n]
    puts "gdiswing: running the deck on $standin at $vdd V"
    set outcome [run_in $folder ngspice -b deck.sp]
    file delete -force $folder
    return $outcome
}

# Read the deck's figures
# Returns vol_v and voh_v to 0.1 mV, or "fails" and each reason: an error line, a failed
# exit status, or a figure that is missing or no number.
proc swing_of {standin vdd} {
    lassign [run_deck $standin $vdd] status output
    set log [mutrim::spice::read_log $output $status]
    set reasons [dict get $log errors]
    set figures {}
    foreach name {vol_v voh_v} {
        if {![dict exists $log values $name]} {
            lappend reasons "$name is missing"
        } elseif {![mutrim::spice::is_number [dict get $log values $name]]} {
            lappend reasons "$name is not a number"
        } else {
            lappend figures $name [format %.4f [dict get $log values $name]]
        }
    }
    if {[llength $reasons] > 0} {
        return [list fails [lsort -unique $reasons]]
    }
    return $figures
}

# Compare figures with hand values
# Returns each figure that is missing or more than 1 mV from its hand value.
proc misses {figures expected} {
    set result {}
    dict for {name value} $expected {
        if {![dict exists $figures $name] || abs([dict get $figures $name] - $value) > 0.001} {
            lappend result "$name: [expr {[dict exists $figures $name] ? [dict get $figures $name] : {missing}}], not $value"
        }
    }
    return $result
}

# Read one locked row's bound
proc row_bound {row key} {
    global limits
    set text [read_text [file dirname $limits] [file tail $limits]]
    foreach part [split [string map [list {[[spec]]} \x01] $text] \x01] {
        if {[regexp "(?n)^name = \"$row\"$" $part] && [regexp "(?n)^$key = (\\S+)$" $part -> bound]} {
            return $bound
        }
    }
    error "the limits file has no row $row with a $key"
}

# Read the deck's walk
# Returns a dict: events, a list of {time_ns input from to ramp_ns} in time order, from the
# PWL sources VA, VB and VS; samples, name -> time_ns of each meas; lows and highs, the
# names composed into each.
proc read_walk {} {
    global deck_path
    set text [read_text [file dirname $deck_path] [file tail $deck_path]]
    regsub -all {\n\+} $text " " text
    set events {}
    foreach input {A B S} {
        if {![regexp "(?n)^V$input \\S+ 0 PWL\\((\[^)\]*)\\)" $text -> points]} {
            error "the deck has no PWL source V$input"
        }
        set previous {}
        foreach {time value} [regexp -all -inline {\S+} $points] {
            set time [string trimright $time n]
            set level [expr {$value eq "{vdd}" ? 1 : 0}]
            if {$previous ne "" && $level != [lindex $previous 1]} {
                set ramp [expr {$time - [lindex $previous 0]}]
                lappend events [list [lindex $previous 0] $input [lindex $previous 1] $level $ramp]
            }
            set previous [list $time $level]
        }
    }
    set samples [dict create]
    foreach {- name time} [regexp -all -inline -line {^meas tran (y\d+) find v\(y\) at=(\S+)n$} $text] {
        dict set samples $name $time
    }
    regexp -line {^compose lows values (.*)$} $text -> lows
    regexp -line {^compose highs values (.*)$} $text -> highs
    return [dict create events [lsort -real -index 0 $events] samples $samples \
        lows [string map {$& ""} $lows] highs [string map {$& ""} $highs]]
}

check gdiswing-walk "the deck walks all 24 single-input changes of (A, B, S), 6 ns apart with 80 ps ramps, and sorts every sample by Y = S ? B : A" -body {
    set walk [read_walk]
    set problems {}
    set state {A 0 B 0 S 0}
    set seen {}
    set lows {}
    set highs {}
    set number 0
    foreach event [dict get $walk events] {
        lassign $event time input from to ramp
        incr number
        if {abs($time - 6 * $number) > 1e-9 || abs($ramp - 0.08) > 1e-9} {
            lappend problems "event $number: $input at $time ns over $ramp ns"
        }
        set before [dict values $state]
        dict set state $input $to
        set after [dict values $state]
        if {[list $before $after] in $seen} {
            lappend problems "event $number repeats the change $before to $after"
        }
        lappend seen [list $before $after]

        # Sort the sample by the function
        set name [format y%02d $number]
        if {![dict exists $walk samples $name] || abs([dict get $walk samples $name] - ($time + 6)) > 1e-9} {
            lappend problems "event $number: $name is not sampled 6 ns after the event"
        }
        if {[dict get $state S] ? [dict get $state B] : [dict get $state A]} {
            lappend highs $name
        } else {
            lappend lows $name
        }
    }
    if {$state ne {A 0 B 0 S 0}} {
        lappend problems "the walk ends at [dict values $state], not 0 0 0"
    }
    list [llength $seen] $problems [expr {[lsort [dict get $walk lows]] eq [lsort $lows]}] \
        [expr {[lsort [dict get $walk highs]] eq [lsort $highs]}]
} -result {24 {} 1 1}

check gdiswing-known-late "a divider stand-in whose extremes come last in the walk gives vol_v 0.420 V and voh_v 0.780 V at 1.6 V, within 1 mV" -body {
    misses [swing_of known_levels_late 1.6] {vol_v 0.420 voh_v 0.780}
} -result {}

check gdiswing-known-early "the same levels in the other order, the extremes coming first, give the same figures" -body {
    misses [swing_of known_levels_early 1.6] {vol_v 0.420 voh_v 0.780}
} -result {}

check gdiswing-settling "a stand-in that settles with tau = 2.25 ns and only the deck's load gives the hand values 0.4702 V and 0.7564 V, 6 ns after the events" -body {
    misses [swing_of known_levels_settling 1.6] {vol_v 0.4702 voh_v 0.7564}
} -result {}

check gdiswing-stuck-low "an output that never leaves VGND gives a voh_v that fails the locked row at 1.6 V" -body {
    set figures [swing_of stuck_low 1.6]
    list $figures [expr {[dict get $figures voh_v] < [row_bound gdimux_voh_ss min]}]
} -result {{vol_v 0.0000 voh_v 0.0000} 1}

check gdiswing-stuck-high "an output that never leaves VPWR gives a vol_v that fails the locked row at 1.6 V" -body {
    set figures [swing_of stuck_high 1.6]
    list $figures [expr {[dict get $figures vol_v] > [row_bound gdimux_vol_ss max]}]
} -result {{vol_v 1.6000 voh_v 1.6000} 1}

check gdiswing-open-output "an output that nothing drives gives a voh_v that fails the locked row at 1.6 V" -body {
    set figures [swing_of open_output 1.6]
    expr {[dict get $figures voh_v] < [row_bound gdimux_voh_ss min]}
} -result 1

check gdiswing-no-output "a cell without its output Y prints no figure" -body {
    lassign [swing_of no_output 1.6] verdict reasons
    list $verdict [lsearch -all -inline $reasons *missing]
} -result {fails {{voh_v is missing} {vol_v is missing}}}

check gdiswing-garbled-output "an output that is no number prints no figure" -body {
    lassign [swing_of garbled_output 1.6] verdict reasons
    list $verdict [lsearch -all -inline $reasons *missing]
} -result {fails {{voh_v is missing} {vol_v is missing}}}

check gdiswing-cut-short "a stand-in netlist cut short fails with ngspice's error and no figure" -body {
    lassign [swing_of cut_short 1.6] verdict reasons
    list $verdict [lsearch -all -inline $reasons *missing] [expr {"ngspice exited with an error" in $reasons}]
} -result {fails {{voh_v is missing} {vol_v is missing}} 1}

tcltest::cleanupTests
