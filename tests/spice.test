# ngspice package tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl spice.tcl]

set spice_cases [file join $cases spice]
set limits [file join $project_root signoff mutrim.limits.toml]

# Give an error's message and code
proc failure_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 0] $message]
}

check spice-log-figures "only whole lines name = value are figures, and the last of a name counts" -body {
    set text "a = 1\n  b   =  2.5  \nc = 3 at= 4\nd = 1\nd = 2\nnote e = 5\n"
    dict get [mutrim::spice::read_log $text 0] values
} -result {a 1 b 2.5 d 2}

check spice-log-errors "an Error line and a failed exit status are both errors" -body {
    set text "half_v = 0.5\nError: no such vector v(x)\nno errors found\n"
    dict get [mutrim::spice::read_log $text 1] errors
} -result {{ngspice printed: Error: no such vector v(x)} {ngspice exited with an error}}

check spice-judge-order "judge_log lists errors first, then each figure's problem in figure order" -body {
    set context {vdd 1.6 temp 100}
    set text "Error: measure failed\nhigh_v = 1.2\nlow_v = nan\n"
    dict get [mutrim::spice::judge_log $text 0 {gone_v low high_v high low_v low} $context] failures
} -result {{ngspice printed: Error: measure failed} {gone_v is missing} {high_v = 1.2, needs within 10 % of the supply from vdd} {low_v is not a number: 'nan'}}

check spice-judge-delay "a delay needs the log's own step_ps, and fails without it" -body {
    set context {vdd 1.8 temp 25 step_ps 6000}
    list [dict get [mutrim::spice::judge_log "step_ps = 6000\nd_ps = 100\n" 0 {d_ps delay} $context] verdicts d_ps] \
        [dict get [mutrim::spice::judge_log "d_ps = 100\n" 0 {d_ps delay} $context] verdicts d_ps]
} -result {pass fail}

check spice-judge-length "a hold length passes 0.0009 us from 1000 us and fails 0.0011 us from it, on either side" -body {
    set context {vdd 1.6 temp 100 hold_us 1000.0}
    lmap value {1000.0009 1000.0011 999.9991 999.9989} {
        mutrim::spice::passes length $value $context
    }
} -result {1 0 1 0}

check spice-judge-unknown "an unknown rule is an error, not a pass" -body {
    failure_of {mutrim::spice::passes steady 1.0 {vdd 1.8 temp 25}}
} -result {NONE {unknown rule steady}}

check spice-greatest "the greatest of two unequal scores wins in either order, and a non-number is skipped" -body {
    list [mutrim::spice::greatest {{2.5 a} {1.5 b}}] [mutrim::spice::greatest {{1.5 b} {2.5 a}}] \
        [mutrim::spice::greatest {{missing c} {1.5 b}}] [mutrim::spice::greatest {{nan c}}]
} -result {{2.5 a} {2.5 a} {1.5 b} {}}

check spice-least "the least of two unequal scores wins in either order, negative scores included" -body {
    list [mutrim::spice::least {{-2.5 a} {1.5 b}}] [mutrim::spice::least {{1.5 b} {-2.5 a}}]
} -result {{-2.5 a} {-2.5 a}}

check spice-corners "the locked corners are read in file order with their supply and temperature" -body {
    lmap corner [mutrim::spice::read_corners $limits] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{tt_025C_1v80 tt 1.80 25} {ss_100C_1v60 ss 1.60 100} {ff_n40C_1v95 ff 1.95 -40} {sf_025C_1v80 sf 1.80 25} {fs_025C_1v80 fs 1.80 25}}

check spice-pick "corners are picked in the order named" -body {
    lmap corner [mutrim::spice::pick_corners [mutrim::spice::read_corners $limits] {sf_025C_1v80 ss_100C_1v60}] {
        dict get $corner vdd
    }
} -result {1.80 1.60}

check spice-pick-unknown "an unknown corner fails naming it, and so does a corner named twice" -body {
    set corners [mutrim::spice::read_corners $limits]
    list [failure_of {mutrim::spice::pick_corners $corners {tt_025C_1v80 ss_125C_1v60}}] \
        [failure_of {mutrim::spice::pick_corners $corners {tt_025C_1v80 tt_025C_1v80}}]
} -result {{MUTRIM {no locked corner ss_125C_1v60; the corners are tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80}} {MUTRIM {corner tt_025C_1v80 is named twice}}}

check spice-corners-bad "a missing limits file, a garbled supply, a missing temperature and no corner at all each fail" -body {
    list [failure_of {mutrim::spice::read_corners [file join $spice_cases none.limits.toml]}] \
        [failure_of {mutrim::spice::read_corners [file join $spice_cases garbled.limits.toml]}] \
        [failure_of {mutrim::spice::read_corners [file join $spice_cases no_temp.limits.toml]}] \
        [failure_of {mutrim::spice::read_corners [file join $spice_cases no_corner.limits.toml]}]
} -result [list \
    [list MUTRIM "cannot read [file join $spice_cases none.limits.toml]"] \
    [list MUTRIM "corner ss_100C_1v60 in [file join $spice_cases garbled.limits.toml] has a supply or temperature that is not a number"] \
    [list MUTRIM "a corner in [file join $spice_cases no_temp.limits.toml] has no temp"] \
    [list MUTRIM "no corners in [file join $spice_cases no_corner.limits.toml]"]]

# Run the divider decks
# Four jobs, two at once: three divider runs and one whose deck is missing. The callback
# records each job's status, figure and the number running when it ended.
proc run_dividers {folder} {
    global spice_cases ended
    set ngspice [lindex [auto_execok ngspice] 0]
    if {$ngspice eq ""} {
        error "ngspice is not on the PATH"
    }
    set jobs {}
    foreach key {one two three} {
        set run [file join $folder $key]
        mutrim::spice::make_folder $run tests/spice.test
        file copy [file join $spice_cases divider.sp] $run
        lappend jobs [dict create key $key folder $run deck divider.sp]
    }
    mutrim::spice::make_folder [file join $folder lost] tests/spice.test
    lappend jobs [dict create key lost folder [file join $folder lost] deck divider.sp]
    set ended {}
    puts "spice: running four divider jobs, two at once"
    mutrim::spice::run_jobs $ngspice $jobs 2 record
    return [lsort -index 0 $ended]
}

# Record an ended job
proc record {key status text seconds} {
    global ended
    set values [dict get [mutrim::spice::read_log $text $status] values]
    set half none
    if {[dict exists $values half_v]} {
        set half [format %g [dict get $values half_v]]
    }
    lappend ended [list $key $status $half $mutrim::spice::running]
}

check spice-run-jobs "four jobs, two at once, each logged in its own folder with one thread; a missing deck ends with status 1" -setup {
    set folder [exec mktemp -d]
} -body {
    set ended [run_dividers $folder]
    set most [tcl::mathfunc::max {*}[lmap item $ended {lindex $item 3}]]
    set logs [lmap key {one two three lost} {file exists [file join $folder $key ngspice.log]}]
    set threads [string match "*set num_threads=1*" [read_text $folder one/.spiceinit]]
    list [lmap item $ended {lrange $item 0 2}] [expr {$most <= 2}] $logs $threads
} -cleanup {
    file delete -force $folder
} -result {{{lost 1 none} {one 0 0.5} {three 0 0.5} {two 0 0.5}} 1 {1 1 1 1} 1}

check spice-run-split "a note on standard error in the middle of a figure line leaves the line whole and follows the output" -setup {
    set folder [exec mktemp -d]
    mutrim::spice::make_folder $folder tests/spice.test
} -body {
    set ended {}
    mutrim::spice::run_jobs [file join $spice_cases split_line.sh] \
        [list [dict create key split folder $folder deck none.sp]] 1 record
    list $ended [string trim [read_text $folder ngspice.log]] [file exists [file join $folder ngspice.stderr]]
} -cleanup {
    file delete -force $folder
} -result {{{split 0 0.5 1}} {half_v = 0.5

Note: Starting dynamic gmin stepping} 0}

check spice-run-count "a job count below 1 or not a number fails" -body {
    list [failure_of {mutrim::spice::run_jobs ngspice {} 0 record}] \
        [failure_of {mutrim::spice::run_jobs ngspice {} four record}]
} -result {{MUTRIM {the number of jobs at once must be a whole number of at least 1, not '0'}} {MUTRIM {the number of jobs at once must be a whole number of at least 1, not 'four'}}}

tcltest::cleanupTests
