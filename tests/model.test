# Cell model tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl model.tcl]

set model_cases [file join $cases characterise]
set cell_views [lsort [glob -directory [file join $project_root cells] *.views]]
set kit_views [file join $project_root benches kit sky130_fd_sc_hd__dlxtp_1.views]

# Give an error's message and code
proc failure_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 0] $message]
}

# Give a case's path
proc case {name} {
    return [file join $::model_cases $name.views]
}

# Read a model case
proc read_case {name} {
    return [mutrim::model::read [case $name]]
}

# Give a model's values in its own order
# Inputs and state come as dicts. Returns a text such as "A=0 B=1 / Q=0", the same for the
# same values whatever the order of the dicts.
proc place_of {model inputs state} {
    set input_text [lmap name [dict get $model inputs] {string cat $name = [dict get $inputs $name]}]
    set state_text [lmap name [dict get $model state] {string cat $name = [dict get $state $name]}]
    return "[join $input_text] / [join $state_text]"
}

# Give a model's start
proc start_of {model} {
    set inputs [dict create]
    foreach name [dict get $model inputs] {
        dict set inputs $name [dict get $model start $name]
    }
    set state [dict create]
    foreach name [dict get $model state] {
        dict set state $name [dict get $model start $name]
    }
    return [list $inputs $state]
}

# List the reachable transitions
#
# Explores the model breadth-first from start with mutrim::model::step alone, one input
# edge at a time. Returns the sorted list of transitions, each "PLACE : PIN", where PLACE
# is the inputs and state before the edge.
proc reachable {model} {
    lassign [start_of $model] inputs state
    set seen [dict create [place_of $model $inputs $state] 1]
    set queue [list [list $inputs $state]]
    set transitions {}
    while {[llength $queue] > 0} {
        lassign [lindex $queue 0] inputs state
        set queue [lrange $queue 1 end]
        foreach pin [dict get $model inputs] {
            lappend transitions "[place_of $model $inputs $state] : $pin"
            set after [dict replace $inputs $pin [expr {1 - [dict get $inputs $pin]}]]
            set next [dict get [mutrim::model::step $model $after $state] state]
            set place [place_of $model $after $next]
            if {![dict exists $seen $place]} {
                dict set seen $place 1
                lappend queue [list $after $next]
            }
        }
    }
    return [lsort $transitions]
}

# Replay a walk
#
# Follows the events from start, past the prelude, and checks each measured event against
# mutrim::model::step: one input changes, the pin and edge name it, and the state and the
# outputs before and after agree. Returns a dict of problems (a list) and taken (each
# transition's count).
proc replay {model events} {
    lassign [start_of $model] inputs state
    set outputs [dict get [mutrim::model::step $model $inputs $state] outputs]
    set problems {}
    set taken [dict create]
    set number 0
    set prelude 1
    foreach event $events {
        if {![dict get $event measured]} {
            if {!$prelude} {
                lappend problems "event $number: an unmeasured event after the prelude"
            }
            incr number
            continue
        }
        set prelude 0
        set after [dict get $event inputs]
        set moved [lmap name [dict get $model inputs] {
            expr {[dict get $after $name] != [dict get $inputs $name] ? $name : [continue]}
        }]
        set pin [dict get $event pin]
        set edge [expr {[dict get $after $pin] ? "rise" : "fall"}]
        if {$moved ne [list $pin] || [dict get $event edge] ne $edge} {
            lappend problems "event $number: $pin [dict get $event edge] moves {$moved}"
        }
        set result [mutrim::model::step $model $after $state]
        if {[dict get $event before] ne $outputs} {
            lappend problems "event $number: outputs before [dict get $event before], step gives $outputs"
        }
        if {[dict get $event after] ne [dict get $result outputs]} {
            lappend problems "event $number: outputs after [dict get $event after], step gives [dict get $result outputs]"
        }
        if {[dict get $event state] ne [dict get $result state]} {
            lappend problems "event $number: state [dict get $event state], step gives [dict get $result state]"
        }
        dict incr taken "[place_of $model $inputs $state] : $pin"
        set inputs $after
        set state [dict get $result state]
        set outputs [dict get $result outputs]
        incr number
    }
    return [dict create problems $problems taken $taken]
}

# Compare a walk with the reachable transitions
# Returns the count of reachable transitions, those the walk misses, those it takes that are
# not reachable, and the replay's problems.
proc walk_verdict {model} {
    set expected [reachable $model]
    set replayed [replay $model [mutrim::model::walk $model]]
    set taken [lsort [dict keys [dict get $replayed taken]]]
    set missed [lmap item $expected {expr {$item in $taken ? [continue] : $item}}]
    set extra [lmap item $taken {expr {$item in $expected ? [continue] : $item}}]
    return [list [llength $expected] missed $missed extra $extra problems [dict get $replayed problems]]
}

check model-read-cells "the five cells' views files and the kit latch's read, with the state variables in next's order" -body {
    lmap path [concat $cell_views [list $kit_views]] {
        set model [mutrim::model::read $path]
        list [file rootname [file tail $path]] [dict get $model library] [dict get $model state]
    }
} -result {{mu_c2_1 row Y} {mu_c2b_1 row Y} {mu_cplat_1 row {U L}} {mu_exor2_1 row {}} {mu_gdimux2_1 gdi {}} {sky130_fd_sc_hd__dlxtp_1 row Q}}

check model-read-garbled "a missing file, a file that is no Tcl list, one whose last key has no value, and a next with no expression each fail" -body {
    list [failure_of {read_case none}] [failure_of {read_case garbled}] [failure_of {read_case odd_count}] \
        [failure_of {read_case next_garbled}]
} -result [list \
    [list MUTRIM "cannot read [case none]"] \
    [list MUTRIM "[case garbled] is not a list of keys and values"] \
    [list MUTRIM "[case odd_count] is not a list of keys and values"] \
    [list MUTRIM "[case next_garbled]: next is not a list of state variables and expressions"]]

check model-read-keys "an unknown key, a key given twice and a missing key each fail naming the key" -body {
    list [failure_of {read_case unknown_key}] [failure_of {read_case twice}] [failure_of {read_case missing_key}]
} -result [list \
    [list MUTRIM "[case unknown_key]: unknown key 'input'"] \
    [list MUTRIM "[case twice]: key 'start' is given twice"] \
    [list MUTRIM "[case missing_key]: key 'leakage' is missing"]]

check model-read-library "a library other than row or gdi, and a bench other than walk or edges, each fail" -body {
    list [failure_of {read_case library_other}] [failure_of {read_case bench_other}]
} -result [list \
    [list MUTRIM "[case library_other]: library must be row or gdi, not 'hd'"] \
    [list MUTRIM "[case bench_other]: bench must be walk or edges, not 'steps'"]]

check model-read-names "an output with no expression or no Liberty attributes, a start missing a state value and leakage on a state variable each fail" -body {
    list [failure_of {read_case no_expression}] [failure_of {read_case no_pins_entry}] \
        [failure_of {read_case start_missing}] [failure_of {read_case leakage_unknown}]
} -result [list \
    [list MUTRIM "[case no_expression]: output Z has no expression in output"] \
    [list MUTRIM "[case no_pins_entry]: output Z has no Liberty attributes in pins"] \
    [list MUTRIM "[case start_missing]: start gives no value for Q"] \
    [list MUTRIM "[case leakage_unknown]: leakage names Q, which is neither an input nor an output"]]

check model-read-edges-state "an edges bench on a model with state fails, and one on the stateless follow_a passes" -body {
    list [failure_of {read_case edges_with_state}] [dict get [read_case follow_a] bench]
} -result [list \
    [list MUTRIM "[case edges_with_state]: an edges bench starts each edge from an operating point, which holds no state, so a model with next cannot use it"] \
    edges]

# Walk each cell
# A count is the number of places (inputs and state) that the function reaches times the
# number of inputs: 6 places for the C-elements and the kit latch, 16 for mu_cplat_1, and 4
# and 8 for mu_exor2_1 and mu_gdimux2_1.
set counts [dict create mu_c2_1 12 mu_c2b_1 12 mu_cplat_1 48 mu_exor2_1 8 mu_gdimux2_1 24 sky130_fd_sc_hd__dlxtp_1 12]
foreach path [concat $cell_views [list $kit_views]] {
    set cell [file rootname [file tail $path]]
    check model-walk-$cell "the walk of $cell takes each of its [dict get $counts $cell] reachable transitions, each event agreeing with step" -body {
        walk_verdict [mutrim::model::read $path]
    } -result [list [dict get $counts $cell] missed {} extra {} problems {}]
}

check model-walk-prelude "a latch's prelude comes first, unmeasured, with one input changing a vector and the walk starting at start" -body {
    set model [read_case prelude_good]
    set events [mutrim::model::walk $model]
    list [lmap event [lrange $events 0 1] {list [dict get $event pin] [dict get $event edge] [dict get $event measured]}] \
        [walk_verdict $model]
} -result {{{B rise 0} {B fall 0}} {12 missed {} extra {} problems {}}}

check model-walk-prelude-bad "a prelude that ends away from start's inputs, changes two inputs or none at once, or names no input, fails" -body {
    lmap name {prelude_not_start prelude_two prelude_none prelude_unknown} {
        failure_of {mutrim::model::walk [read_case $name]}
    }
} -result [list \
    [list MUTRIM "[case prelude_not_start]: the prelude ends at A 0 B 1, not at start's inputs A 0 B 0"] \
    [list MUTRIM "[case prelude_two]: the prelude vector {A 1 B 1} changes 2 inputs, not one"] \
    [list MUTRIM "[case prelude_none]: the prelude vector {A 0 B 0} changes 0 inputs, not one"] \
    [list MUTRIM "[case prelude_unknown]: the prelude names C, which is no input"]]

check model-walk-bad "a start that is no steady state, and an output expression that gives 2, fail the walk" -body {
    list [failure_of {mutrim::model::walk [read_case start_unsteady]}] \
        [failure_of {mutrim::model::walk [read_case not_binary]}]
} -result [list \
    [list MUTRIM "[case start_unsteady]: start is not a steady state of next"] \
    [list MUTRIM "[case not_binary]: the expression {\$A + \$B} does not give 0 or 1 for A 1 B 1"]]

# Check an edges bench's events
#
# Every transition of the walk must be measured exactly once, at its first event, and every
# repeat must be unmeasured. Returns the walk's event count, the measured count and the
# problems.
proc edges_verdict {model} {
    set walk [mutrim::model::walk $model]
    set events [mutrim::model::events $model]
    set seen [dict create]
    set problems {}
    set measured 0
    foreach event $events plain $walk {
        set key [list [dict get $event pin] [dict get $event inputs]]
        if {[dict get $plain measured] && ![dict exists $seen $key]} {
            if {![dict get $event measured]} {
                lappend problems "the first $key is not measured"
            }
        } elseif {[dict get $event measured]} {
            lappend problems "$key is measured again"
        }
        if {[dict get $plain measured]} {
            dict set seen $key 1
        }
        if {[dict remove $event measured] ne [dict remove $plain measured]} {
            lappend problems "event $key differs from the walk's"
        }
        incr measured [dict get $event measured]
    }
    return [list [llength $events] $measured [dict size $seen] $problems]
}

check model-edges-dedupe "the edges bench of mu_gdimux2_1 and follow_a keeps the first of each transition and marks each repeat unmeasured" -body {
    list [edges_verdict [mutrim::model::read [file join $project_root cells mu_gdimux2_1.views]]] \
        [edges_verdict [read_case follow_a]]
} -result {{27 24 24 {}} {9 8 8 {}}}

check model-walk-bench "a walk bench measures every event of the walk, repeats included" -body {
    set model [mutrim::model::read [file join $project_root cells mu_c2_1.views]]
    set events [mutrim::model::events $model]
    list [llength $events] [llength [lsearch -all -exact [lmap event $events {dict get $event measured}] 1]]
} -result {18 18}

# An edges bench must measure a transition that the prelude also makes: here A rise and A
# fall with B = 0.
check model-edges-prelude "an edges bench with a prelude measures each of its 8 transitions once" -body {
    edges_verdict [read_case edges_prelude]
} -result {11 8 8 {}}

tcltest::cleanupTests
