# fifo4 master clear run

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
source [file join $bench_dir fifo4.tcl]
source [file join $root tcl session.tcl]
set command_line [join [concat tclsh benches/fifo4/clear.tcl $argv]]

# Set the run
# clr stays high for width_ns in the runs that set the least width, which must exceed every
# clear time. The window after clr falls outlasts the longest matched delay at ss_100C_1v60
# (about 2.7 ns for segment 3's seven dlygate4sd3_1) with a C-element, its capture net and Cd
# behind it, so a request still inside a delay line when clr falls would show in it.
set corner_name ss_100C_1v60
set width_ns 6.0
set after_ns 5.0
set ramp_s 83.3e-12
set band_fraction 0.1
set negative_fraction 0.25
set states {1111 0000 1010 0101}
set negative_state 1111
set options_line ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 klu"
set tmax 50p

# Name the C-elements and stages
set controls {control_1 control_2 control_3 control_4}

# Stop with an error
proc stop {message} {
    puts stderr "clear.tcl: Error: $message"
    exit 1
}

# List the nets to check
# The capture nets, the Cd and Pd nets in use, every matched delay's mid and output nets, rout
# and ain, each taken from the block's pins.
proc checked_nets {netlist} {
    set nets {}
    dict for {name spec} [dict get $netlist instances] {
        set master [dict get $spec master]
        set pins [dict get $spec pins]
        if {[string match mu_c2* $master]} {
            lappend nets [dict get $pins Y]
        } elseif {$master eq "mu_cplat_1"} {
            foreach pin {Cd Pd} {
                if {![string match _unconnected_* [dict get $pins $pin]]} {
                    lappend nets [dict get $pins $pin]
                }
            }
        } elseif {[string match sky130_fd_sc_hd__dly* $master]} {
            lappend nets [dict get $pins X]
        }
    }
    lappend nets rout ain
    return [lsort -unique $nets]
}

# Judge one run's waveforms
#
# Every net must be within band_fraction of vdd from 0 V when clr starts to fall and at every
# point from then to the window's end. Returns a dict of clear_time (the last entry into the
# band before clr falls, from time 0), last_net, failures and peaks (each net's highest value
# after clr starts to fall).
proc judge_clear {waves nets vdd clr_fall window_end} {
    global band_fraction
    set failures {}
    set entries {}
    set peaks [dict create]
    set times [dict get $waves time]
    if {[lindex $times end] < $window_end} {
        mutrim::fifo4::fail "the run ends at [format %.3f [expr {[lindex $times end] * 1e9}]] ns, before the window's end"
    }
    foreach net $nets {
        set values [mutrim::fifo4::wave $waves $net]

        # Time the clear
        set settled [mutrim::fifo4::settle_time $waves $net 0 $vdd $band_fraction 0.0 $clr_fall]
        if {$settled eq ""} {
            set level [mutrim::fifo4::value_at $waves $net $clr_fall]
            lappend failures "$net is at [format %.3f $level] V when clr falls, outside [expr {int($band_fraction * 100)}] % of the supply from 0 V"
        } else {
            lappend entries [list $settled $net]
        }

        # Look for a phantom event
        set peak ""
        foreach time $times value $values {
            if {$time >= $clr_fall && $time <= $window_end && ($peak eq "" || $value > [lindex $peak 1])} {
                set peak [list $time $value]
            }
        }
        if {$peak eq ""} {
            mutrim::fifo4::fail "no point of $net after clr falls"
        }
        dict set peaks $net $peak
        if {$settled ne "" && [lindex $peak 1] > $band_fraction * $vdd} {
            lappend failures "$net rises to [format %.3f [lindex $peak 1]] V at\
                [format %.3f [expr {([lindex $peak 0] - $clr_fall) * 1e9}]] ns after clr falls: a phantom event"
        }
    }
    set last [mutrim::spice::greatest $entries]
    return [dict create clear_time [lindex $last 0] last_net [lindex $last 1] failures $failures peaks $peaks]
}

# Give a state's initial conditions
# A C-element's storage node X holds !Y, so a state is named by the outputs Y of control_1 to
# control_4: 1111 sets every X to 0. Each latch's U and L, with their inverses and feedback
# nodes, are set to the inverse of their stage's Y. ngspice holds the .ic values during the
# operating point and releases them at time 0, while clr is already high.
proc state_conditions {netlist state vdd} {
    global controls
    set conditions {}
    foreach control $controls bit [split $state {}] {
        lappend conditions [list x$control.x [expr {$bit ? 0 : $vdd}]]
    }
    dict for {name spec} [dict get $netlist instances] {
        if {[dict get $spec master] eq "mu_cplat_1"} {
            set stage [lindex [split $name _] 1]
            set bit [string index $state [expr {$stage - 1}]]
            set stored [expr {!$bit}]
            lappend conditions {*}[mutrim::fifo4::latch_nodes $name $stored $stored $vdd]
        }
    }
    return $conditions
}

# Write one run's deck
proc write_clear_deck {netlist corner state width folder} {
    global after_ns ramp_s options_line tmax netlist_dir
    set vdd [dict get $corner vdd]
    mutrim::spice::make_folder $folder benches/fifo4/clear.tcl
    file copy -force [file join $netlist_dir cells.spice] $folder
    set fall [expr {$width}]
    set end [format %.4g [expr {$fall + $ramp_s + $after_ns * 1e-9}]]
    set nets [checked_nets $netlist]
    set ties {}
    foreach port {rin aout din_0 din_1 din_2 din_3} {
        lappend ties "Vtie_$port $port 0 0"
    }
    set text [join [list \
        "* fifo4 master clear from state $state at [dict get $corner name], written by benches/fifo4/clear.tcl" \
        [mutrim::session::header $corner $folder] \
        ".include cells.spice" \
        "Vvdd VDD 0 $vdd" "Vvss VSS 0 0" {*}$ties \
        "Vclr clr 0 PWL(0 $vdd [format %.4g $fall] $vdd [format %.4g [expr {$fall + $ramp_s}]] 0)" \
        {*}[mutrim::fifo4::block_lines $netlist] \
        ".ic [join [lmap item [state_conditions $netlist $state $vdd] {string cat v( [lindex $item 0] )= [lindex $item 1]}]]" \
        $options_line \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 10p $end 0 $tmax" \
        {*}[mutrim::session::check_lines $corner] \
        "wrdata waves.txt v(clr) [join [lmap net $nets {string cat v( $net )}]]" \
        "echo deck_done = 1" ".endc" ".end"] \n]
    mutrim::fifo4::write_file [file join $folder deck.sp] "$text\n"
    return [dict create key $state folder $folder deck deck.sp fall $fall end $end]
}

# Judge a finished run
# Returns the judgement, or fails on an ngspice error, a corner problem or a missing figure.
proc judge_run {job text status corner netlist} {
    set log [mutrim::spice::read_log $text $status]
    if {[llength [dict get $log errors]]} {
        mutrim::fifo4::fail "run [dict get $job key]: [join [dict get $log errors] {; }]"
    }
    mutrim::session::verify $text [list $corner]
    if {![dict exists $log values deck_done]} {
        mutrim::fifo4::fail "run [dict get $job key]: ngspice stopped before the end of the deck"
    }
    set waves [mutrim::fifo4::read_waves [file join [dict get $job folder] waves.txt]]
    return [judge_clear $waves [checked_nets $netlist] [dict get $corner vdd] [dict get $job fall] [dict get $job end]]
}

# Time a stage's clear
# From clr rising to the stage's capture net, its Cd net and the end of its delay line each
# crossing 50 %, in the run's waveforms.
proc stage_clear_times {waves netlist vdd} {
    set rows {}
    foreach stage {1 2 3 4} line_end {request_2 request_3 request_4 rout} {
        set capture [mutrim::fifo4::pin_net $netlist control_$stage Y]
        set cd [mutrim::fifo4::pin_net $netlist latch_${stage}_0 Cd]
        set row [list $stage]
        foreach net [list $capture $cd $line_end] {
            lappend row [mutrim::fifo4::crossing $waves $net [expr {$vdd / 2.0}] fall 0.0 1.0]
        }
        lappend rows $row
    }
    return $rows
}

# Pick clr's least width
# The greatest clear time over the states, with its state and last net; of equal times the
# first counts. Returns the empty list when no state has a clear time.
proc least_width {results} {
    return [mutrim::spice::greatest [lmap {state result} $results {
        list [dict get $result clear_time] $state [dict get $result last_net]
    }]]
}

# Stop here when sourced
if {[info script] ne $::argv0} {
    return
}

# Read the options
set usage "usage: tclsh benches/fifo4/clear.tcl ?-netlist DIR? ?-runs DIR? ?-report PATH? ?-jobs N?"
set options [dict create -netlist [file join $root build fifo4 netlist] \
    -runs [file join $root build fifo4 clear] -report [file join $root build fifo4 clear.md] -jobs 2]
if {[llength $argv] % 2} {
    stop $usage
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        stop $usage
    }
    dict set options $option [expr {$option eq "-jobs" ? $value : [file normalize $value]}]
}
set job_count [dict get $options -jobs]
if {![string is integer -strict $job_count] || $job_count < 1} {
    stop "-jobs needs a whole number of at least 1, not '$job_count'"
}
set netlist_dir [dict get $options -netlist]
set runs_dir [dict get $options -runs]
if {[catch {
    set tools [mutrim::spice::tools]
    set corner [lindex [mutrim::spice::pick_corners \
        [mutrim::spice::read_corners [file join $root signoff mutrim.limits.toml]] [list $corner_name]] 0]
    set netlist [mutrim::fifo4::read_netlist $netlist_dir]
    foreach control $controls {
        if {![string match mu_c2* [dict get $netlist instances $control master]]} {
            mutrim::fifo4::fail "$control is not a C-element in the block"
        }
    }
} message]} {
    stop $message
}
set vdd [dict get $corner vdd]
set stamp [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
set begin [clock milliseconds]
puts "clear: [dict get $tools version], [llength $states] states and a negative case at $corner_name, $job_count runs at once, in [mutrim::spice::shown $root $runs_dir]"

# Record a finished run
proc record {key status text seconds} {
    global outcome
    set outcome($key) [list $status $text $seconds]
    puts [format {clear: state %s done (%.1f s)} $key $seconds]
}

# Run the states
if {[catch {
    set jobs [lmap state $states {write_clear_deck $netlist $corner $state [expr {$width_ns * 1e-9}] [file join $runs_dir $state]}]
} message]} {
    stop $message
}
mutrim::spice::run_jobs [dict get $tools ngspice] $jobs $job_count record
set results [dict create]
set problems {}
foreach job $jobs {
    lassign $outcome([dict get $job key]) status text seconds
    if {[catch {judge_run $job $text $status $corner $netlist} result]} {
        stop $result
    }
    dict set results [dict get $job key] $result
    dict set seconds_of [dict get $job key] $seconds
    foreach failure [dict get $result failures] {
        lappend problems "state [dict get $job key]: $failure"
    }
    if {[dict get $result clear_time] eq ""} {
        lappend problems "state [dict get $job key]: no clear time"
    }
}

# Set the least width
lassign [least_width $results] least_width worst_state worst_net
if {$least_width eq ""} {
    stop "no state gives a clear time: [join $problems {; }]"
}
puts [format "clear: least width %.1f ps, from state %s, last net %s" [expr {$least_width * 1e12}] $worst_state $worst_net]

# Run the negative case
set short_width [expr {$negative_fraction * $least_width}]
set job [write_clear_deck $netlist $corner $negative_state $short_width [file join $runs_dir negative_$negative_state]]
mutrim::spice::run_jobs [dict get $tools ngspice] [list $job] 1 record
lassign $outcome([dict get $job key]) status text seconds
dict set seconds_of negative $seconds
if {[catch {judge_run $job $text $status $corner $netlist} negative]} {
    stop $negative
}
if {[llength [dict get $negative failures]] == 0} {
    lappend problems "the negative case, clr [format %.1f [expr {$short_width * 1e12}]] ps wide from state $negative_state, passes the check, which must fail it"
}

# Break the worst clear into its parts
set waves [mutrim::fifo4::read_waves [file join $runs_dir $worst_state waves.txt]]
set parts [stage_clear_times $waves $netlist $vdd]
set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]

# Write the report
set lines [list "# fifo4 master clear" "" "Written by benches/fifo4/clear.tcl; do not edit, run `make fifo4-clear`." "" \
    "| item | value |" "|---|---|" \
    "| run | $stamp |" \
    "| command | `$command_line` |" \
    "| commit | [mutrim::spice::run_commit $root] |" \
    "| netlist | [mutrim::spice::shown $root $netlist_dir], written [dict get $netlist stamp] from [file tail [dict get $netlist odb]] and [file tail [dict get $netlist spef]], with its delay lines as routed |" \
    "| corner | $corner_name |" \
    "| simulator | [dict get $tools version], one thread a run, $job_count runs at once |" \
    "| wall time | [format %.0f $elapsed] s |" \
    "| checked nets | [join [checked_nets $netlist] {, }] |" \
    "| rule | within [expr {int($band_fraction * 100)}] % of the supply from 0 V when clr starts to fall, and from then to [format %g $after_ns] ns after it |" \
    "" "| state (Y of control_1 to 4) | clr width (ps) | clear time (ps) | last net | highest after clr falls | result | run (s) |" "|---|---|---|---|---|---|---|"]
foreach state $states {
    set result [dict get $results $state]
    set highest [mutrim::spice::greatest [lmap {net peak} [dict get $result peaks] {list [lindex $peak 1] $net}]]
    lappend lines "| $state | [format %.0f [expr {$width_ns * 1000}]] | [format %.1f [expr {[dict get $result clear_time] * 1e12}]] | [dict get $result last_net] | [format %.1f [expr {[lindex $highest 0] * 1000}]] mV on [lindex $highest 1] | [expr {[llength [dict get $result failures]] ? [join [dict get $result failures] {; }] : "clears"}] | [format %.1f [dict get $seconds_of $state]] |"
}
lappend lines "| $negative_state, negative case | [format %.1f [expr {$short_width * 1e12}]] | not cleared | | | [expr {[llength [dict get $negative failures]] ? "fails as it must: [join [dict get $negative failures] {; }]" : "passes, which is wrong"}] | [format %.1f [dict get $seconds_of negative]] |"
lappend lines "" [format "clr's least width: %.1f ps, the clear time of state %s (last net %s)." [expr {$least_width * 1e12}] $worst_state $worst_net] "" \
    "## Parts of the clear in state $worst_state" "" "Each time from clr rising to the net crossing 50 %, in ps." "" \
    "| stage | capture net | Cd | delay line's end | C-element and capture net | latch (capture to Cd) | delay line |" "|---|---|---|---|---|---|---|"
foreach row $parts {
    lassign $row stage capture cd line_end
    if {$capture eq "" || $cd eq "" || $line_end eq ""} {
        lappend lines "| $stage | [expr {$capture eq "" ? "no fall" : [format %.1f [expr {$capture * 1e12}]]}] | [expr {$cd eq "" ? "no fall" : [format %.1f [expr {$cd * 1e12}]]}] | [expr {$line_end eq "" ? "no fall" : [format %.1f [expr {$line_end * 1e12}]]}] | | | |"
        continue
    }
    lappend lines [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |" $stage [expr {$capture * 1e12}] [expr {$cd * 1e12}] \
        [expr {$line_end * 1e12}] [expr {$capture * 1e12}] [expr {($cd - $capture) * 1e12}] [expr {($line_end - $cd) * 1e12}]]
}
if {[llength $problems]} {
    lappend lines "" "Failures:" "" {*}[lmap problem $problems {string cat "- " $problem}]
}
mutrim::fifo4::write_file [dict get $options -report] "[join $lines \n]\n"
puts "clear: [expr {[llength $problems] ? "FAILED" : "every state clears and the negative case fails"}] in [format %.0f $elapsed] s, report in [mutrim::spice::shown $root [dict get $options -report]]"
foreach problem $problems {
    puts "    $problem"
}
exit [expr {[llength $problems] > 0}]
