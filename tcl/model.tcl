# Cell models for characterisation

namespace eval mutrim::model {
    # Keys that a views file must give, and those it may give
    variable required {library inputs outputs start next output leakage liberty pins}
    variable optional {prelude levels neighbour bench constraints pulses clock charged_by_inputs nodes summary}
}

# Fail with a message
proc mutrim::model::fail {message} {
    return -code error -errorcode {MUTRIM INPUT} $message
}

# Read a views file
#
# Comment lines start with #. The rest is a Tcl list of keys and values. Returns a dict
# with the keys above, plus state (the state variables, in the order next gives them)
# and path.
proc mutrim::model::read {path} {
    variable required
    variable optional
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    # Drop comment lines
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            lappend kept $line
        }
    }
    set body [join $kept \n]
    if {[catch {llength $body} count] || $count % 2} {
        fail "$path is not a list of keys and values"
    }

    # Check the keys
    set model [dict create path $path]
    foreach {key value} $body {
        if {$key ni $required && $key ni $optional} {
            fail "$path: unknown key '$key'"
        }
        if {[dict exists $model $key]} {
            fail "$path: key '$key' is given twice"
        }
        dict set model $key $value
    }
    foreach key $required {
        if {![dict exists $model $key]} {
            fail "$path: key '$key' is missing"
        }
    }
    if {[dict get $model library] ni {row gdi}} {
        fail "$path: library must be row or gdi, not '[dict get $model library]'"
    }
    if {[catch {dict size [dict get $model next]}]} {
        fail "$path: next is not a list of state variables and expressions"
    }
    dict set model state [dict keys [dict get $model next]]
    if {[dict exists $model bench]} {
        if {[dict get $model bench] ni {walk edges}} {
            fail "$path: bench must be walk or edges, not '[dict get $model bench]'"
        }
        if {[dict get $model bench] eq "edges" && [llength [dict get $model state]] > 0} {
            fail "$path: an edges bench starts each edge from an operating point, which holds no state, so a model with next cannot use it"
        }
    }

    # Check the names
    set names [concat [dict get $model inputs] [dict get $model state]]
    foreach name [dict get $model outputs] {
        if {![dict exists $model output $name]} {
            fail "$path: output $name has no expression in output"
        }
        if {![dict exists $model pins $name]} {
            fail "$path: output $name has no Liberty attributes in pins"
        }
    }
    foreach name $names {
        if {![dict exists $model start $name]} {
            fail "$path: start gives no value for $name"
        }
    }
    foreach name [dict get $model leakage] {
        if {$name ni [dict get $model inputs] && $name ni [dict get $model outputs]} {
            fail "$path: leakage names $name, which is neither an input nor an output"
        }
    }
    return $model
}

# Evaluate the model after an edge
#
# Takes the inputs after the edge and the state before it. Returns a dict of the new
# state and the outputs. A next expression sees the inputs after the edge and the old
# state, so a latch that closes on the edge keeps its old value.
proc mutrim::model::step {model inputs state} {
    set values [dict merge $state $inputs]
    set next [dict create]
    dict for {name expression} [dict get $model next] {
        dict set next $name [evaluate $model $expression $values]
    }
    set values [dict merge $next $inputs]
    set outputs [dict create]
    foreach name [dict get $model outputs] {
        dict set outputs $name [evaluate $model [dict get $model output $name] $values]
    }
    return [dict create state $next outputs $outputs]
}

# Evaluate one expression
proc mutrim::model::evaluate {model expression values} {
    dict with values {}
    if {[catch {expr $expression} value] || $value ni {0 1}} {
        fail "[dict get $model path]: the expression {$expression} does not give 0 or 1 for $values"
    }
    return $value
}

# Walk every transition
#
# Starts from start, after the prelude vectors (which must lead to start's inputs).
# From each state the walk takes the first input, in the order of inputs, whose edge it
# has not yet taken there; when none is left it goes by the shortest path to the nearest
# state that has one. Returns the list of events. Each event is a dict of pin, edge
# (rise or fall), inputs (after the edge), before and after (the outputs), state (after)
# and measured (0 for the prelude).
proc mutrim::model::walk {model} {
    set inputs [dict create]
    foreach name [dict get $model inputs] {
        dict set inputs $name [dict get $model start $name]
    }
    set state [dict create]
    foreach name [dict get $model state] {
        dict set state $name [dict get $model start $name]
    }
    set first [step $model $inputs $state]
    if {[dict get $first state] ne $state} {
        fail "[dict get $model path]: start is not a steady state of next"
    }
    set outputs [dict get $first outputs]
    set events {}

    # Apply the prelude
    if {[dict exists $model prelude]} {
        set vectors [dict get $model prelude]
        set previous $inputs
        set at $inputs
        foreach vector $vectors {
            set changed [changed_input $model $at $vector]
            set at [dict merge $at $vector]
            lappend events [dict create pin $changed edge [expr {[dict get $at $changed] ? "rise" : "fall"}] \
                inputs $at before {} after {} state {} measured 0]
        }
        if {$at ne $inputs} {
            fail "[dict get $model path]: the prelude ends at $at, not at start's inputs $inputs"
        }
    }

    # Take every untaken edge
    set taken [dict create]
    while 1 {
        set key [list $inputs $state]
        set pin [untaken $model $taken $key]
        if {$pin eq ""} {
            set path [route $model $taken $inputs $state]
            if {[llength $path] == 0} {
                break
            }
        } else {
            set path [list $pin]
        }
        foreach pin $path {
            set key [list $inputs $state]
            dict set taken $key $pin 1
            dict set inputs $pin [expr {1 - [dict get $inputs $pin]}]
            set result [step $model $inputs $state]
            set state [dict get $result state]
            lappend events [dict create pin $pin edge [expr {[dict get $inputs $pin] ? "rise" : "fall"}] \
                inputs $inputs before $outputs after [dict get $result outputs] state $state measured 1]
            set outputs [dict get $result outputs]
        }
    }
    return $events
}

# Find the input a vector changes
proc mutrim::model::changed_input {model inputs vector} {
    set changed {}
    dict for {name value} $vector {
        if {![dict exists $inputs $name]} {
            fail "[dict get $model path]: the prelude names $name, which is no input"
        }
        if {$value != [dict get $inputs $name]} {
            lappend changed $name
        }
    }
    if {[llength $changed] != 1} {
        fail "[dict get $model path]: the prelude vector {$vector} changes [llength $changed] inputs, not one"
    }
    return [lindex $changed 0]
}

# Find an untaken edge
proc mutrim::model::untaken {model taken key} {
    foreach pin [dict get $model inputs] {
        if {![dict exists $taken $key $pin]} {
            return $pin
        }
    }
    return ""
}

# Route to the nearest untaken edge
#
# Breadth-first over input edges, inputs in their order, so the route is fixed. Returns
# the pins to toggle, the last one being an untaken edge, or an empty list when every
# reachable edge is taken.
proc mutrim::model::route {model taken inputs state} {
    set start [list $inputs $state]
    set queue [list [list $inputs $state {}]]
    set seen [dict create $start 1]
    while {[llength $queue] > 0} {
        lassign [lindex $queue 0] at_inputs at_state path
        set queue [lrange $queue 1 end]
        foreach pin [dict get $model inputs] {
            set next_inputs [dict replace $at_inputs $pin [expr {1 - [dict get $at_inputs $pin]}]]
            set next_state [dict get [step $model $next_inputs $at_state] state]
            set next_path [concat $path [list $pin]]
            if {![dict exists $taken [list $at_inputs $at_state] $pin]} {
                return $next_path
            }
            set key [list $next_inputs $next_state]
            if {![dict exists $seen $key]} {
                dict set seen $key 1
                lappend queue [list $next_inputs $next_state $next_path]
            }
        }
    }
    return {}
}

# List the events a bench measures
#
# A walk bench measures every event of the walk. An edges bench runs each transition alone
# from the operating point before it, so a transition that the walk repeats is measured
# once.
proc mutrim::model::events {model} {
    set events [walk $model]
    if {![dict exists $model bench] || [dict get $model bench] ne "edges"} {
        return $events
    }
    set seen [dict create]
    set result {}
    foreach event $events {
        set key [list [dict get $event pin] [dict get $event inputs]]
        if {![dict get $event measured]} {
            lappend result $event
            continue
        }
        if {[dict exists $seen $key]} {
            dict set event measured 0
        }
        dict set seen $key 1
        lappend result $event
    }
    return $result
}

# Give the state before each event
# Returns one dict of state variables an event, in the walk's order. A prelude event has
# none, and the first measured event starts from start's state.
proc mutrim::model::states_before {model events} {
    set state [dict create]
    foreach name [dict get $model state] {
        dict set state $name [dict get $model start $name]
    }
    set result {}
    foreach event $events {
        if {![dict get $event measured]} {
            lappend result {}
            continue
        }
        lappend result $state
        set state [dict get $event state]
    }
    return $result
}

# Describe an event
# The edge, then the other inputs and the state before it, for example "A falls with B = 0,
# Y = 1". held, when given, is an input left out of the list.
proc mutrim::model::event_text {model event state {held ""}} {
    set pin [dict get $event pin]
    set terms {}
    foreach input [dict get $model inputs] {
        if {$input ne $pin && $input ne $held} {
            lappend terms "$input = [dict get $event inputs $input]"
        }
    }
    dict for {name value} $state {
        lappend terms "$name = $value"
    }
    set text "$pin [expr {[dict get $event edge] eq "rise" ? "rises" : "falls"}]"
    if {[llength $terms] > 0} {
        append text " with [join $terms {, }]"
    }
    return $text
}
