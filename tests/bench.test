# Cell bench tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set bench_cases [file join $cases bench]

# Stop the runner with an error
proc runner_exit {{status 0}} {
    error "run.tcl stopped with exit status $status"
}

# Load the runner
# run.tcl gets an interpreter of its own, so that its procs and globals stay apart from the
# helpers'. Its exit becomes an error, so that a stop fails a test instead of ending this file.
set bench [interp create]
$bench eval [list set argv {}]
$bench eval [list set argv0 [info script]]
interp hide $bench exit
interp alias $bench exit {} runner_exit
$bench eval [list source [file join $project_root benches cells run.tcl]]

# Read the locked corners
set corners [dict create]
foreach corner [$bench eval [list mutrim::spice::read_corners [file join $project_root signoff mutrim.limits.toml]]] {
    dict set corners [dict get $corner name] $corner
}

# Read the passing log
# ngspice's output of the mu_c2_1 deck at ss_100C_1v60 holds every kind of figure. The limit
# cases use that corner (1.6 V, 100 C), so a check that took tt's 1.8 V or 25 C would show.
set c2_log [read_text $bench_cases mu_c2_1.ss_100C_1v60.out]

# Read mu_c2b_1's passing log
# The extracted mu_c2b_1 through its own deck at ss_100C_1v60.
set c2b_log [read_text $bench_cases mu_c2b_1.ss_100C_1v60.out]

# Read the passing capture-pass latch log
# ngspice's output of the mu_cplat_1 deck on the extracted cell at ss_100C_1v60.
set cplat_log [read_text $bench_cases mu_cplat_1.ss_100C_1v60.out]

# Judge a log as run.tcl does
# A cell's log is judged as its extracted run, a study's as its schematic run.
proc judge {run corner_name text {status 0}} {
    global bench corners
    set netlist [expr {$run in {plan_c2 c2_state_select} ? "schematic" : "extracted"}]
    set job [list $run $netlist [dict get $corners $corner_name]]
    return [$bench eval [list judge_run $job $status $text]]
}

# Set a figure in a log
# Every line that gives the figure is changed, the measure's and the print's, because the
# runner keeps the last.
proc set_figure {text name value} {
    set pattern [string map [list NAME $name] {^([ \t]*NAME[ \t]*=[ \t]*)[^ \t\n]+[ \t]*$}]
    if {[regsub -all -line $pattern $text "\\1$value" text] == 0} {
        error "the log has no figure $name"
    }
    return $text
}

# Remove a figure from a log
proc drop_figure {text name} {
    set pattern [string map [list NAME $name] {^[ \t]*NAME[ \t]*=.*\n}]
    if {[regsub -all -line $pattern $text "" text] == 0} {
        error "the log has no figure $name"
    }
    return $text
}

# Judge the passing log with one figure changed
# Returns, for each value, the figure's verdict and every failure of the run.
proc verdicts {figure values} {
    global c2_log
    set outcomes {}
    foreach value $values {
        set result [judge mu_c2_1 ss_100C_1v60 [set_figure $c2_log $figure $value]]
        lappend outcomes [dict get $result verdicts $figure] [dict get $result failures]
    }
    return $outcomes
}

# Judge mu_c2b_1's passing log with one figure changed
proc c2b_verdicts {figure values} {
    global c2b_log
    set outcomes {}
    foreach value $values {
        set result [judge mu_c2b_1 ss_100C_1v60 [set_figure $c2b_log $figure $value]]
        lappend outcomes [dict get $result verdicts $figure] [dict get $result failures]
    }
    return $outcomes
}

check bench-log-passes "the unedited mu_c2_1 log passes at ss_100C_1v60, and its supply and temperature fail at tt_025C_1v80" -body {
    set at_ss [judge mu_c2_1 ss_100C_1v60 $c2_log]
    set at_tt [judge mu_c2_1 tt_025C_1v80 $c2_log]
    list [dict get $at_ss failures] [dict get $at_tt verdicts vdd_v] [dict get $at_tt verdicts temp_c]
} -result {{} fail fail}

check bench-limit-high "a level that must be high passes at 1.441 V and fails at 1.439 V (90 % of 1.6 V is 1.44 V)" -body {
    verdicts c2_level_b_rise_y_rise_v {1.441 1.439}
} -result {pass {} fail {{c2_level_b_rise_y_rise_v = 1.439, needs within 10 % of the supply from vdd}}}

check bench-limit-low "a level that must be low passes at 0.159 V and fails at 0.161 V (10 % of 1.6 V is 0.16 V)" -body {
    verdicts c2_level_b_fall_y_fall_v {0.159 0.161}
} -result {pass {} fail {{c2_level_b_fall_y_fall_v = 0.161, needs within 10 % of the supply from 0 V}}}

check bench-limit-hold-low "a hold at 0 passes at 0.159 V and fails at 0.161 V" -body {
    verdicts c2_hold_a_rise_v {0.159 0.161}
} -result {pass {} fail {{c2_hold_a_rise_v = 0.161, needs within 10 % of the supply from 0 V}}}

check bench-limit-hold-high "a hold at 1 passes at 1.441 V and fails at 1.439 V" -body {
    verdicts c2_hold_a_fall_v {1.441 1.439}
} -result {pass {} fail {{c2_hold_a_fall_v = 1.439, needs within 10 % of the supply from vdd}}}

check bench-limit-dip-rise "a hold excursion towards 1 passes at 0.159 V and fails at 0.161 V" -body {
    verdicts c2_hold_dip_a_rise_v {0.159 0.161}
} -result {pass {} fail {{c2_hold_dip_a_rise_v = 0.161, needs within 10 % of the supply from 0 V}}}

check bench-limit-dip-fall "a hold excursion towards 0 passes at 0.159 V and fails at 0.161 V" -body {
    verdicts c2_hold_dip_b_fall_v {0.159 0.161}
} -result {pass {} fail {{c2_hold_dip_b_fall_v = 0.161, needs within 10 % of the supply from 0 V}}}

check bench-limit-delay-zero "a delay passes at 0.1 ps and fails at 0 and -0.1 ps" -body {
    verdicts c2_delay_b_rise_y_rise_ps {0.1 0 -0.1}
} -result {pass {} fail {{c2_delay_b_rise_y_rise_ps = 0, needs above 0 and below step_ps}} fail {{c2_delay_b_rise_y_rise_ps = -0.1, needs above 0 and below step_ps}}}

check bench-limit-delay-step "a delay passes at 5999.9 ps and fails at the step, 6000 ps" -body {
    verdicts c2_delay_a_fall_y_fall_ps {5999.9 6000}
} -result {pass {} fail {{c2_delay_a_fall_y_fall_ps = 6000, needs above 0 and below step_ps}}}

check bench-limit-supply "a supply passes 0.9 mV from 1.6 V and fails 1.1 mV from it, on either side" -body {
    verdicts vdd_v {1.6009 1.6011 1.5991 1.5989}
} -result {pass {} fail {{vdd_v = 1.6011, needs the corner's supply, within 1 mV}} pass {} fail {{vdd_v = 1.5989, needs the corner's supply, within 1 mV}}}

check bench-limit-temperature "a temperature passes 0.0009 C from 100 C and fails 0.0011 C from it, on either side" -body {
    verdicts temp_c {100.0009 100.0011 99.9991 99.9989}
} -result {pass {} fail {{temp_c = 100.0011, needs the corner's temperature, within 0.001 C}} pass {} fail {{temp_c = 99.9989, needs the corner's temperature, within 0.001 C}}}

check bench-limit-step "a step passes 0.4 ps from 6000 ps and fails 0.6 ps from it, on either side" -body {
    verdicts step_ps {6000.4 6000.6 5999.6 5999.4}
} -result {pass {} fail {{step_ps = 6000.6, needs the event spacing, 6000 ps, within 0.5 ps}} pass {} fail {{step_ps = 5999.4, needs the event spacing, 6000 ps, within 0.5 ps}}}

check bench-limit-step-stretched "a deck that claims a 60 ns step cannot pass a 7 ns delay" -body {
    set log [set_figure [set_figure $c2_log step_ps 60000] c2_delay_a_fall_y_fall_ps 7000]
    set result [judge mu_c2_1 ss_100C_1v60 $log]
    list [dict get $result verdicts step_ps] [dict get $result verdicts c2_delay_a_fall_y_fall_ps]
} -result {fail pass}

check bench-limit-high-over "a level that must be high passes at 1.759 V and fails at 1.761 V (110 % of 1.6 V is 1.76 V)" -body {
    verdicts c2_level_b_rise_y_rise_v {1.759 1.761}
} -result {pass {} fail {{c2_level_b_rise_y_rise_v = 1.761, needs within 10 % of the supply from vdd}}}

check bench-limit-low-under "a level that must be low passes at -0.159 V and fails at -0.161 V" -body {
    verdicts c2_level_b_fall_y_fall_v {-0.159 -0.161}
} -result {pass {} fail {{c2_level_b_fall_y_fall_v = -0.161, needs within 10 % of the supply from 0 V}}}

check bench-log-missing "a log without c2_hold_b_fall_v fails naming it" -body {
    set result [judge mu_c2_1 ss_100C_1v60 [drop_figure $c2_log c2_hold_b_fall_v]]
    list [dict get $result verdicts c2_hold_b_fall_v] [dict get $result failures]
} -result {missing {{c2_hold_b_fall_v is missing}}}

check bench-log-nan "a delay given as nan fails naming it" -body {
    dict get [judge mu_c2_1 ss_100C_1v60 [set_figure $c2_log c2_delay_a_rise_y_rise_ps nan]] failures
} -result {{c2_delay_a_rise_y_rise_ps is not a number: 'nan'}}

check bench-log-failed "a level given as failed fails naming it" -body {
    dict get [judge mu_c2_1 ss_100C_1v60 [set_figure $c2_log c2_level_a_fall_y_fall_v failed]] failures
} -result {{c2_level_a_fall_y_fall_v is not a number: 'failed'}}

check bench-log-blank "a dip with no value after its = fails naming it" -body {
    dict get [judge mu_c2_1 ss_100C_1v60 [set_figure $c2_log c2_hold_dip_b_rise_v ""]] failures
} -result {{c2_hold_dip_b_rise_v is not a number: ''}}

check bench-log-error "a log whose figures all pass but which holds an Error line fails quoting the line" -body {
    set text [string map [list "ngspice-45 done" \
        "Error: measure  d6  trig(TARG) : out of interval\nngspice-45 done"] $c2_log]
    dict get [judge mu_c2_1 ss_100C_1v60 $text] failures
} -result {{ngspice printed: Error: measure  d6  trig(TARG) : out of interval}}

check bench-log-status "a whole log from an ngspice that exited with an error fails" -body {
    dict get [judge mu_c2_1 ss_100C_1v60 $c2_log 1] failures
} -result {{ngspice exited with an error}}

check bench-log-empty "an empty log fails naming each of the 19 figures as missing" -body {
    set failures [dict get [judge mu_c2_1 ss_100C_1v60 ""] failures]
    list [llength $failures] [llength [lsearch -all -glob $failures "* is missing"]]
} -result {19 19}

check bench-study "a study run does not count a level past its limit, but counts a missing dip" -body {
    set past [judge plan_c2 ss_100C_1v60 [set_figure $c2_log c2_level_a_rise_y_rise_v 0.5]]
    set dropped [judge plan_c2 ss_100C_1v60 [drop_figure $c2_log c2_hold_dip_a_fall_v]]
    list [dict get $past verdicts c2_level_a_rise_y_rise_v] [dict get $past failures] \
        [dict get $dropped failures]
} -result {fail {} {{c2_hold_dip_a_fall_v is missing}}}

check bench-c2b-log-passes "the unedited mu_c2b_1 log passes at ss_100C_1v60, and its supply and temperature fail at tt_025C_1v80" -body {
    set at_ss [judge mu_c2b_1 ss_100C_1v60 $c2b_log]
    set at_tt [judge mu_c2b_1 tt_025C_1v80 $c2b_log]
    list [dict get $at_ss failures] [dict get $at_tt verdicts vdd_v] [dict get $at_tt verdicts temp_c]
} -result {{} fail fail}

check bench-c2b-limit-level-high "mu_c2b_1's level after B falls must be high: it passes at 1.441 V and fails at 1.439 V" -body {
    c2b_verdicts c2b_level_b_fall_y_rise_v {1.441 1.439}
} -result {pass {} fail {{c2b_level_b_fall_y_rise_v = 1.439, needs within 10 % of the supply from vdd}}}

check bench-c2b-limit-level-low "mu_c2b_1's level after B rises must be low: it passes at 0.159 V and fails at 0.161 V" -body {
    c2b_verdicts c2b_level_b_rise_y_fall_v {0.159 0.161}
} -result {pass {} fail {{c2b_level_b_rise_y_fall_v = 0.161, needs within 10 % of the supply from 0 V}}}

check bench-c2b-limit-hold-high "mu_c2b_1's hold after B rises with Y at 1 passes at 1.441 V and fails at 1.439 V" -body {
    c2b_verdicts c2b_hold_b_rise_v {1.441 1.439}
} -result {pass {} fail {{c2b_hold_b_rise_v = 1.439, needs within 10 % of the supply from vdd}}}

check bench-c2b-limit-hold-low "mu_c2b_1's hold after B falls with Y at 0 passes at 0.159 V and fails at 0.161 V" -body {
    c2b_verdicts c2b_hold_b_fall_v {0.159 0.161}
} -result {pass {} fail {{c2b_hold_b_fall_v = 0.161, needs within 10 % of the supply from 0 V}}}

check bench-c2b-limit-dip "mu_c2b_1's slow-edge excursion while B rises passes at 0.159 V and fails at 0.161 V" -body {
    c2b_verdicts c2b_hold_dip_b_rise_v {0.159 0.161}
} -result {pass {} fail {{c2b_hold_dip_b_rise_v = 0.161, needs within 10 % of the supply from 0 V}}}

check bench-c2b-limit-delay "mu_c2b_1's delay from B's fall passes at 0.1 and 5999.9 ps and fails at 0 and 6000 ps" -body {
    c2b_verdicts c2b_delay_b_fall_y_rise_ps {0.1 0 5999.9 6000}
} -result {pass {} fail {{c2b_delay_b_fall_y_rise_ps = 0, needs above 0 and below step_ps}} pass {} fail {{c2b_delay_b_fall_y_rise_ps = 6000, needs above 0 and below step_ps}}}

check bench-c2b-log-missing "a mu_c2b_1 log without c2b_hold_a_fall_v fails naming it" -body {
    dict get [judge mu_c2b_1 ss_100C_1v60 [drop_figure $c2b_log c2b_hold_a_fall_v]] failures
} -result {{c2b_hold_a_fall_v is missing}}

check bench-c2b-log-garbled "a mu_c2b_1 delay given as nan and a dip with no value fail naming them" -body {
    set text [set_figure [set_figure $c2b_log c2b_delay_b_rise_y_fall_ps nan] c2b_hold_dip_a_fall_v ""]
    dict get [judge mu_c2b_1 ss_100C_1v60 $text] failures
} -result {{c2b_delay_b_rise_y_fall_ps is not a number: 'nan'} {c2b_hold_dip_a_fall_v is not a number: ''}}

check bench-c2b-log-empty "an empty mu_c2b_1 log fails naming each of the 19 figures as missing" -body {
    set failures [dict get [judge mu_c2b_1 ss_100C_1v60 ""] failures]
    list [llength $failures] [llength [lsearch -all -glob $failures "* is missing"]]
} -result {19 19}

# Run the fake cells
# The runs go through run.tcl's own check_netlist, prepare and run_all, two at once at
# tt_025C_1v80, in a temporary folder, so that the real build/bench is left alone. ngspice
# and the models are found as run.tcl finds them.
proc run_fakes {} {
    global bench bench_cases corners
    set folder [exec mktemp -d]
    try {
        $bench eval {set tools [mutrim::spice::tools]}
        $bench eval [list set runs_dir $folder]
        set jobs {}
        foreach {run deck figures} {
            delay_xor   mu_exor2_1.sp xor
            delay_c2    mu_c2_1.sp    c2
            delay_c2b   mu_c2b_1.sp   c2b
            stuck_low   mu_exor2_1.sp xor
            delay_cplat mu_cplat_1.sp cplat
        } {
            set netlist [file join $bench_cases $run.spice]
            $bench eval [list dict set runs $run \
                [list deck $deck figures $figures kind cell netlist $netlist \
                    ports [$bench eval [list ports_of [expr {$figures eq "cplat" ? "mu_cplat_1" : "mu_c2_1"}]]]]]
            $bench eval [list check_netlist $run schematic]
            lappend jobs [list $run schematic [dict get $corners tt_025C_1v80]]
        }
        puts "bench: running [join [lmap job $jobs {lindex $job 0}] {, }] at tt_025C_1v80"
        $bench eval [list run_all $jobs 2]
        set results [dict create]
        foreach job $jobs {
            dict set results [lindex $job 0] [$bench eval [list set results($job)]]
        }
    } finally {
        file delete -force $folder
    }
    return $results
}

# Give a fake cell's result
# The fakes run once, at the first call; a run that could not finish fails every caller.
proc fake_result {run} {
    global fake_outcome
    if {![info exists fake_outcome]} {
        set fake_outcome [list [catch {run_fakes} value] $value]
    }
    lassign $fake_outcome failed value
    if {$failed} {
        error "the fake cells did not run: $value"
    }
    return [dict get $value $run]
}

# Compare figures with their known values
# Prints each figure as measured, and returns those that are missing, not a number, or
# further than the tolerance from their known value.
proc misses {result known tolerance unit} {
    global bench
    set values [dict get $result values]
    set misses {}
    dict for {name expected} $known {
        set value missing
        if {[dict exists $values $name]} {
            set value [dict get $values $name]
        }
        puts "    $name = $value $unit, known $expected $unit"
        if {![$bench eval [list mutrim::spice::is_number $value]] || abs($value - $expected) > $tolerance} {
            lappend misses "$name = $value, known $expected"
        }
    }
    return $misses
}

# Know the XOR's delays
# delay_xor.spice delays A's rise by 300 ps, A's fall by 200 ps, B's rise by 700 ps, B's fall
# by 500 ps, and Y's fall by 50 ps more. Each figure must come from the input and input edge
# its name gives, to Y's edge of its name: the moving input's delay plus Y's. A figure timed
# from the other input, or from the other edge of the input or of Y, gives another row of
# this table (at least 50 ps away) or lands on another event (about 6 ns away).
set xor_delays {
    xor_delay_a_rise_y_rise_ps 300
    xor_delay_b_rise_y_fall_ps 750
    xor_delay_a_fall_y_rise_ps 200
    xor_delay_b_fall_y_fall_ps 550
    xor_delay_b_rise_y_rise_ps 700
    xor_delay_a_rise_y_fall_ps 350
    xor_delay_b_fall_y_rise_ps 500
    xor_delay_a_fall_y_fall_ps 250
}

# Know the XOR's levels
# Y is exactly at a rail 3 ns after each event: 1.8 V after Y rose, 0 after it fell.
set xor_levels {
    xor_level_a_rise_y_rise_v 1.8
    xor_level_b_rise_y_fall_v 0
    xor_level_a_fall_y_rise_v 1.8
    xor_level_b_fall_y_fall_v 0
    xor_level_b_rise_y_rise_v 1.8
    xor_level_a_rise_y_fall_v 0
    xor_level_b_fall_y_rise_v 1.8
    xor_level_a_fall_y_fall_v 0
}

# Know the C-element's delays
# delay_c2.spice has the same edge delays as delay_xor.spice. Each figure must come from the
# second input to move, the one its name gives, to Y's edge: B's rise at 7 ns, B's fall at
# 19 ns, A's rise at 31 ns, A's fall at 43 ns. Timed from the first input to move, a figure
# would be 6 ns longer.
set c2_delays {
    c2_delay_b_rise_y_rise_ps 700
    c2_delay_b_fall_y_fall_ps 550
    c2_delay_a_rise_y_rise_ps 300
    c2_delay_a_fall_y_fall_ps 250
}

# Know the C-element's levels and holds
set c2_levels {
    c2_level_b_rise_y_rise_v 1.8
    c2_level_b_fall_y_fall_v 0
    c2_level_a_rise_y_rise_v 1.8
    c2_level_a_fall_y_fall_v 0
    c2_hold_a_rise_v         0
    c2_hold_a_fall_v         1.8
    c2_hold_b_rise_v         0
    c2_hold_b_fall_v         1.8
}

# Know the C-element's dips
# While one input moves alone, delay_c2.spice moves Y towards the other rail by a bump whose
# peak is a fixed fraction of the supply: 0.05 for A rising, 0.03 for B rising, 0.04 for A
# falling and 0.02 for B falling, so 90, 54, 72 and 36 mV. A falling dip must be measured
# down from the supply; measured from 0 it would read about 1.7 V. Y's 50 ps fall delay
# trims a downward bump by 0.04 % (29 uV at most), inside the 0.1 mV tolerance.
set c2_dips {
    c2_hold_dip_a_rise_v 0.090
    c2_hold_dip_b_rise_v 0.054
    c2_hold_dip_a_fall_v 0.072
    c2_hold_dip_b_fall_v 0.036
}

# Know the bubbled C-element's figures
# delay_c2b.spice is delay_c2.spice with B inverted after its delays, so B's fall reaches Y's
# rise after 500 ps and B's rise reaches Y's fall after 700 + 50 ps. Timed from B's other edge
# or to Y's other edge, a figure would land on another event, about 6 ns away. Its bumps are
# delay_c2's, with B's rise and fall exchanged: 54 mV while B falls with Y at 0 and 36 mV while
# B rises with Y at 1.
set c2b_delays {
    c2b_delay_b_fall_y_rise_ps 500
    c2b_delay_b_rise_y_fall_ps 750
    c2b_delay_a_rise_y_rise_ps 300
    c2b_delay_a_fall_y_fall_ps 250
}
set c2b_levels {
    c2b_level_b_fall_y_rise_v 1.8
    c2b_level_b_rise_y_fall_v 0
    c2b_level_a_rise_y_rise_v 1.8
    c2b_level_a_fall_y_fall_v 0
    c2b_hold_a_rise_v         0
    c2b_hold_a_fall_v         1.8
    c2b_hold_b_fall_v         0
    c2b_hold_b_rise_v         1.8
}
set c2b_dips {
    c2b_hold_dip_a_rise_v 0.090
    c2b_hold_dip_b_fall_v 0.054
    c2b_hold_dip_a_fall_v 0.072
    c2b_hold_dip_b_rise_v 0.036
}

check bench-known-pass "the bench passes delay_xor, delay_c2 and delay_c2b at tt_025C_1v80" -body {
    list [dict get [fake_result delay_xor] failures] [dict get [fake_result delay_c2] failures] \
        [dict get [fake_result delay_c2b] failures]
} -result {{} {} {}}

check bench-known-xor-delays "the mu_exor2_1 deck measures each of delay_xor's eight delays within 2 ps" -body {
    misses [fake_result delay_xor] $xor_delays 2 ps
} -result {}

check bench-known-xor-levels "the mu_exor2_1 deck measures delay_xor's levels at their rails within 1 mV" -body {
    misses [fake_result delay_xor] $xor_levels 0.001 V
} -result {}

check bench-known-c2-delays "the mu_c2_1 deck measures each of delay_c2's four delays within 2 ps" -body {
    misses [fake_result delay_c2] $c2_delays 2 ps
} -result {}

check bench-known-c2-levels "the mu_c2_1 deck measures delay_c2's levels and holds at their rails within 1 mV" -body {
    misses [fake_result delay_c2] $c2_levels 0.001 V
} -result {}

check bench-known-c2-dips "the mu_c2_1 deck measures delay_c2's four dips within 0.1 mV" -body {
    misses [fake_result delay_c2] $c2_dips 0.0001 V
} -result {}

check bench-known-c2b-delays "the mu_c2b_1 deck measures each of delay_c2b's four delays within 2 ps, B's from its own edge" -body {
    misses [fake_result delay_c2b] $c2b_delays 2 ps
} -result {}

check bench-known-c2b-levels "the mu_c2b_1 deck measures delay_c2b's levels and holds at their rails within 1 mV" -body {
    misses [fake_result delay_c2b] $c2b_levels 0.001 V
} -result {}

check bench-known-c2b-dips "the mu_c2b_1 deck measures delay_c2b's four dips within 0.1 mV" -body {
    misses [fake_result delay_c2b] $c2b_dips 0.0001 V
} -result {}

# Know the capture-pass latch's delays
# delay_cplat.spice delays D's rise by 300 ps and its fall by 200 ps into both latches, L by
# 100 ps more on its way to Q, P's rise by 700 ps and its fall by 500 ps at Q's select, and
# Q's fall by 50 ps more. C reaches Cd after 400 ps rising and 250 ps falling, P reaches Pd
# after 600 and 350 ps. Each figure must come from the edge and the latch its name gives: a
# D arc through the other latch is 100 ps off, a P arc timed to Q's other edge or from P's
# other edge at least 50 ps off, and an arc timed from another event about 6 ns off.
set cplat_delays {
    cplat_delay_d_rise_q_rise_u_ps 300
    cplat_delay_p_rise_q_fall_ps   750
    cplat_delay_d_rise_q_rise_l_ps 400
    cplat_delay_p_fall_q_fall_ps   550
    cplat_delay_p_rise_q_rise_ps   700
    cplat_delay_d_fall_q_fall_l_ps 350
    cplat_delay_p_fall_q_rise_ps   500
    cplat_delay_d_fall_q_fall_u_ps 250
    cplat_delay_c_rise_cd_rise_ps  400
    cplat_delay_c_fall_cd_fall_ps  250
    cplat_delay_p_rise_pd_rise_ps  600
    cplat_delay_p_fall_pd_fall_ps  350
}

# Know the capture-pass latch's levels and holds
# Q is exactly at a rail 3 ns after each event: 1.8 V or 0.
set cplat_levels {
    cplat_level_d_rise_q_rise_u_v 1.8
    cplat_level_p_rise_q_fall_v   0
    cplat_level_d_rise_q_rise_l_v 1.8
    cplat_level_p_fall_q_fall_v   0
    cplat_level_p_rise_q_rise_v   1.8
    cplat_level_d_fall_q_fall_l_v 0
    cplat_level_p_fall_q_rise_v   1.8
    cplat_level_d_fall_q_fall_u_v 0
    cplat_hold_c_rise_q1_v        1.8
    cplat_hold_d_fall_u_v         1.8
    cplat_hold_c_fall_q1_v        1.8
    cplat_hold_d_fall_l_v         1.8
    cplat_hold_c_rise_q0_v        0
    cplat_hold_d_rise_u_v         0
    cplat_hold_c_fall_q0_v        0
    cplat_hold_d_rise_l_v         0
}

check bench-known-cplat-pass "the bench passes delay_cplat at tt_025C_1v80" -body {
    dict get [fake_result delay_cplat] failures
} -result {}

check bench-known-cplat-delays "the mu_cplat_1 deck measures each of delay_cplat's twelve delays within 2 ps" -body {
    misses [fake_result delay_cplat] $cplat_delays 2 ps
} -result {}

check bench-known-cplat-levels "the mu_cplat_1 deck measures delay_cplat's levels and holds at their rails within 1 mV" -body {
    misses [fake_result delay_cplat] $cplat_levels 0.001 V
} -result {}

# Judge a capture-pass latch log
# cplat_swapped is judged as the study it is, mu_cplat_1 as the cell.
proc judge_cplat {run text {status 0}} {
    global bench corners
    set netlist [expr {$run eq "cplat_swapped" ? "schematic" : "extracted"}]
    set job [list $run $netlist [dict get $corners ss_100C_1v60]]
    return [$bench eval [list judge_run $job $status $text]]
}

check bench-cplat-log-passes "the unedited mu_cplat_1 log passes as the cell, and as the swap study it fails because it shows no stale value" -body {
    list [dict get [judge_cplat mu_cplat_1 $cplat_log] failures] \
        [dict get [judge_cplat cplat_swapped $cplat_log] failures]
} -result {{} {{cplat_hold_c_rise_q1_v = 1.600000e+00 meets the cell's condition, so the swap shows no stale value}}}

check bench-cplat-stale-limit "the swap study passes when Q is 1.439 V after the capture and fails at 1.441 V, 90 % of 1.6 V being 1.44 V" -body {
    set outcomes {}
    foreach value {1.439 1.441} {
        lappend outcomes [dict get [judge_cplat cplat_swapped [set_figure $cplat_log cplat_hold_c_rise_q1_v $value]] failures]
    }
    set outcomes
} -result {{} {{cplat_hold_c_rise_q1_v = 1.441 meets the cell's condition, so the swap shows no stale value}}}

check bench-cplat-stale-missing "a swap study log without its stale figure, or with it garbled, fails naming it" -body {
    list [dict get [judge_cplat cplat_swapped [drop_figure $cplat_log cplat_hold_c_rise_q1_v]] failures] \
        [dict get [judge_cplat cplat_swapped [set_figure $cplat_log cplat_hold_c_rise_q1_v nan]] failures]
} -result {{{cplat_hold_c_rise_q1_v is missing}} {{cplat_hold_c_rise_q1_v is not a number: 'nan'}}}

check bench-cplat-hold-limit "a hold of Q at 1 passes at 1.441 V and fails at 1.439 V in the cell, naming the figure" -body {
    set outcomes {}
    foreach value {1.441 1.439} {
        set result [judge_cplat mu_cplat_1 [set_figure $cplat_log cplat_hold_d_fall_l_v $value]]
        lappend outcomes [dict get $result verdicts cplat_hold_d_fall_l_v] [dict get $result failures]
    }
    set outcomes
} -result {pass {} fail {{cplat_hold_d_fall_l_v = 1.439, needs within 10 % of the supply from vdd}}}

check bench-cplat-log-empty "an empty mu_cplat_1 log fails naming each of the 31 figures as missing" -body {
    set failures [dict get [judge_cplat mu_cplat_1 ""] failures]
    list [llength $failures] [llength [lsearch -all -glob $failures "* is missing"]]
} -result {31 31}

check bench-known-stuck "the bench fails a cell whose Y never moves: every delay missing, an Error line, every high level failing" -body {
    set result [fake_result stuck_low]
    set failures [dict get $result failures]
    set missing 0
    foreach name [dict keys $xor_delays] {
        if {"$name is missing" in $failures} {
            incr missing
        }
    }
    set errors [llength [lsearch -all -glob $failures "ngspice printed: Error: measure*"]]
    set highs {}
    foreach name [dict keys $xor_levels] {
        if {[dict get $xor_levels $name] > 0} {
            lappend highs [dict get $result verdicts $name]
        }
    }
    list $missing [expr {$errors > 0}] $highs
} -result {8 1 {fail fail fail fail}}

check bench-delay-range "the fastest and slowest delays are picked whichever order a run lists them in" -body {
    $bench eval {
        set corner {name tt_025C_1v80 process tt vdd 1.80 temp 25}
        set results([list first extracted $corner]) {values {c2_delay_a_ps 320 c2_delay_b_ps 250 vdd_v 1.8}}
        set results([list second schematic $corner]) {values {c2_delay_a_ps 150 c2_delay_b_ps 199 vdd_v 1.8}}
        list [delay_range [list [list first extracted $corner]]] \
            [delay_range [list [list second schematic $corner]]]
    }
} -result {{{250 c2_delay_b_ps tt_025C_1v80} {320 c2_delay_a_ps tt_025C_1v80}} {{150 c2_delay_a_ps {tt_025C_1v80 schematic}} {199 c2_delay_b_ps {tt_025C_1v80 schematic}}}}

check bench-slowest-table "each corner's slowest arc stands beside the schematic's, with their ratio" -body {
    $bench eval {
        set corners [list $corner]
        set results([list mu_c2_1 extracted $corner]) {values {c2_delay_a_ps 320 c2_delay_b_ps 250}}
        set results([list mu_c2_1 schematic $corner]) {values {c2_delay_a_ps 150 c2_delay_b_ps 199}}
        lindex [split [slowest_table mu_c2_1] \n] end
    }
} -result {| tt_025C_1v80 | c2_delay_a_ps | 320.0 | c2_delay_b_ps | 199.0 | 1.61 |}

check bench-labels "a cell's columns pair each corner with its schematic, and a study's are all schematic" -body {
    $bench eval {
        set corners [list $corner {name ss_100C_1v60 process ss vdd 1.60 temp 100}]
        list [lmap job [columns mu_c2_1] {label [lindex $job 1] [lindex $job 2]}] \
            [lmap job [columns plan_c2] {label [lindex $job 1] [lindex $job 2]}]
    }
} -result {{tt_025C_1v80 {tt_025C_1v80 schematic} ss_100C_1v60 {ss_100C_1v60 schematic}} {{tt_025C_1v80 schematic} {ss_100C_1v60 schematic}}}

# Copy the project for the bench
# The copy holds the benches, the locked corners and every cell's schematic as built.
proc bench_copy {} {
    set folder [project_copy benches signoff/mutrim.limits.toml]
    foreach path [glob -directory [file join $folder cells] *.spice] {
        set cell [file rootname [file tail $path]]
        lassign [run_in $folder tclsh tcl/schematic.tcl $cell] status output
        if {$status != 0} {
            error "cannot build the schematic of $cell: $output"
        }
    }
    return $folder
}

# Write a fake extracted netlist
# Only its ports are read before the bench stops.
proc fake_extracted {folder cell} {
    file mkdir [file join $folder build extracted]
    write_text $folder build/extracted/$cell.spice \
        "* Fake extracted netlist\n.subckt $cell A B VGND VNB VPB VPWR Y\n.ends\n"
}

check bench-missing-extracted-folder "a project without build/extracted fails naming it and make extract" -setup {
    set folder [bench_copy]
} -body {
    fails_with $folder {{build/extracted is missing} {make extract}} tclsh benches/cells/run.tcl -jobs 1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check bench-missing-extracted "a missing extracted netlist fails naming the file and make extract" -setup {
    set folder [bench_copy]
    fake_extracted $folder mu_exor2_1
} -body {
    fails_with $folder {{build/extracted/mu_c2_1.spice is missing: `make extract` writes it}} \
        tclsh benches/cells/run.tcl -jobs 1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check bench-stale-extracted "an extracted netlist older than its built layout fails naming both" -setup {
    set folder [bench_copy]
    fake_extracted $folder mu_c2_1
    fake_extracted $folder mu_exor2_1
    file mkdir [file join $folder build mag]
    write_text $folder build/mag/mu_c2_1.mag "magic\n"
    file mtime [file join $folder build extracted mu_c2_1.spice] [expr {[clock seconds] - 60}]
} -body {
    fails_with $folder {{build/extracted/mu_c2_1.spice is older than build/mag/mu_c2_1.mag: run `make extract`}} \
        tclsh benches/cells/run.tcl -jobs 1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check bench-unknown-corner "an unknown corner fails naming it" -setup {
    set folder [bench_copy]
} -body {
    fails_with $folder {{no locked corner tt_027C_1v80}} \
        tclsh benches/cells/run.tcl -corners tt_025C_1v80,tt_027C_1v80
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

# Read a report's row
# Returns the cells of the first row of the section's table whose first cell is the name.
proc report_row {text section name} {
    set start [string first "## $section\n" $text]
    if {$start < 0} {
        error "the report has no section $section"
    }
    foreach line [split [string range $text $start end] \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq $name} {
            return $cells
        }
    }
    error "section $section has no row $name"
}

check bench-options "-extracted, -corners, -report and -runs run another folder's netlists at one corner, each schematic column labelled" -setup {
    set folder [bench_copy]
    file mkdir [file join $folder other]
    foreach {fake cell} {delay_c2 mu_c2_1 delay_c2b mu_c2b_1 delay_xor mu_exor2_1 delay_cplat mu_cplat_1} {
        write_text $folder other/$cell.spice \
            [string map [list $fake $cell] [read_text $bench_cases $fake.spice]]
    }
} -body {
    puts "bench: running the bench on fakes as extracted netlists at tt_025C_1v80"
    lassign [run_in $folder tclsh benches/cells/run.tcl -jobs 4 -extracted other \
        -corners tt_025C_1v80 -report out/report.md -runs out/runs] status output
    if {$status != 0} {
        error "the bench failed:\n$output"
    }
    set text [read_text $folder out/report.md]
    set header [report_row $text mu_c2_1 figure]
    set delay [report_row $text mu_c2_1 c2_delay_b_rise_y_rise_ps]
    set study [report_row $text "Study: the plan's first form of the C-element" figure]
    list $header [expr {abs([lindex $delay 2] - 700) <= 2}] [expr {[lindex $delay 3] < 600}] $study \
        [file exists [file join $folder reports cell_bench.md]] \
        [file exists [file join $folder out runs mu_c2_1 extracted tt_025C_1v80 ngspice.log]]
} -cleanup {
    file delete -force $folder
} -result {{figure {pass if} tt_025C_1v80 {tt_025C_1v80 schematic}} 1 1 {figure {pass if} {tt_025C_1v80 schematic}} 0 1}

interp delete $bench
tcltest::cleanupTests
