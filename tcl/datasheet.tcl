# Mutrim datasheets

# Load the packages it needs
apply {{folder} {
    foreach file {spice model characterise liberty session} {
        if {![namespace exists ::mutrim::$file]} {
            uplevel #0 [list source [file join $folder $file.tcl]]
        }
    }
}} [file dirname [file normalize [info script]]]

namespace eval mutrim::datasheet {
    # Corner of the pin table, and the corners of the disturbance table
    variable pin_corner tt_025C_1v80
    variable disturbance_corners {tt_025C_1v80 ss_100C_1v60}

    # Figures of the disturbance bench
    variable disturbance_file build/disturb/disturbance.dict

    # Directions of the supply pins
    variable supply_directions {VPWR power VGND ground VPB {n-well body} VNB {p-well body}}

    # Picture script, from the project root
    variable picture_script scripts/layout_picture.py
}

# Fail with a message
proc mutrim::datasheet::fail {message} {
    return -code error -errorcode {MUTRIM INPUT} $message
}

# Read a figure of the result
# keys lead into the dict; a missing key or a value that is no number fails, naming them.
proc mutrim::datasheet::figure {result what args} {
    if {![dict exists $result {*}$args]} {
        fail "$what: the result has no [join $args { }]"
    }
    set value [dict get $result {*}$args]
    if {![mutrim::spice::is_number $value]} {
        fail "$what: [join $args { }] is not a number: '$value'"
    }
    return $value
}

# Read a part of the result
proc mutrim::datasheet::part {result what args} {
    if {![dict exists $result {*}$args]} {
        fail "$what: the result has no [join $args { }]"
    }
    return [dict get $result {*}$args]
}

# Read a text file
proc mutrim::datasheet::read_text {path what} {
    if {![file readable $path]} {
        fail "cannot read $path ($what)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Wrap a paragraph
# Returns its lines, each at most width characters where the words allow.
proc mutrim::datasheet::wrap {text {width 96}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# Join names in a sentence
proc mutrim::datasheet::listed {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Date a file
proc mutrim::datasheet::file_date {path} {
    return [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
}

# Stamp a run
# The UTC time and the commit of the project at the current folder.
proc mutrim::datasheet::stamp {} {
    return [dict create time [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] \
        commit [mutrim::spice::run_commit [pwd]]]
}

# Read a cell's area from a LEF
# The SIZE of the named macro, or of the only macro when none is named, in um^2.
proc mutrim::datasheet::lef_area {path {macro ""}} {
    set text [read_text $path "a LEF"]
    if {$macro eq ""} {
        set body $text
    } elseif {![regexp "(?w)^MACRO\\s+$macro\\s*\$(.*?)^END\\s+$macro\\s*\$" $text -> body]} {
        fail "$path has no MACRO $macro"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body -> width height]} {
        fail "$path has no SIZE line[expr {$macro eq "" ? "" : " in MACRO $macro"}]"
    }
    return [expr {$width * $height}]
}

# Find the kit's LEF
proc mutrim::datasheet::kit_lef {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the kit's LEF cannot be read"
    }
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

# Take the mean leakage in pW
# The mean over the leakage states of a leakage dict in nW, as the Liberty's
# cell_leakage_power takes it.
proc mutrim::datasheet::mean_leakage {leakage what} {
    if {[dict size $leakage] == 0} {
        fail "$what: the result has no leakage state"
    }
    set total 0.0
    dict for {when value} $leakage {
        if {![mutrim::spice::is_number $value]} {
            fail "$what: the leakage of state $when is not a number: '$value'"
        }
        set total [expr {$total + $value}]
    }
    return [expr {1000.0 * $total / [dict size $leakage]}]
}

# Find the slowest arc at the datasheet point
# Reads the timing tables at the datasheet point's row and column. Returns the greatest
# delay in ps and its arc, for example "S falls, Y rises". The delay must agree with the
# datasheet's own delay_ps within 0.01 ps.
proc mutrim::datasheet::slowest_arc {figures what} {
    set point [part $figures $what datasheet point]
    set row [part $point $what row]
    set column [part $point $what column]
    set items {}
    dict for {key edges} [part $figures $what timing] {
        lassign $key pin output sense
        dict for {edge tables} $edges {
            if {![dict exists $tables delay]} {
                fail "$what: the timing of $pin to $output has no $edge delay"
            }
            set delay [lindex [dict get $tables delay] $row $column]
            if {![mutrim::spice::is_number $delay]} {
                fail "$what: the $edge delay of $pin to $output at the datasheet point is not a number: '$delay'"
            }
            switch -- $sense {
                rising_edge {set input_edge rises}
                falling_edge {set input_edge falls}
                default {set input_edge [expr {($sense eq "positive_unate") == ($edge eq "rise") ? "rises" : "falls"}]}
            }
            lappend items [list [expr {$delay * 1000.0}] "$pin $input_edge, $output [expr {$edge eq "rise" ? "rises" : "falls"}]"]
        }
    }
    set worst [mutrim::spice::greatest $items]
    if {$worst eq ""} {
        fail "$what: the result has no timing arc"
    }
    set stated [figure $figures $what datasheet delay_ps]
    if {abs([lindex $worst 0] - $stated) > 0.01} {
        fail "$what: the greatest arc delay at the datasheet point is [format %.2f [lindex $worst 0]] ps\
            ([lindex $worst 1]), but the datasheet figure says [format %.2f $stated] ps"
    }
    return $worst
}

# List the walk's transitions
# Each is a dict of pin, edge, inputs (before the edge), state (before) and after (the
# outputs after).
proc mutrim::datasheet::transitions {model} {
    set events [mutrim::model::walk $model]
    set states [mutrim::model::states_before $model $events]
    set result {}
    foreach event $events state $states {
        if {![dict get $event measured]} {
            continue
        }
        set pin [dict get $event pin]
        set inputs [dict get $event inputs]
        dict set inputs $pin [expr {1 - [dict get $inputs $pin]}]
        lappend result [dict create pin $pin edge [dict get $event edge] inputs $inputs state $state \
            after [dict get $event after]]
    }
    return $result
}

# Widen conditions
# Each condition is a list of 0, 1 or -. Each one of a group, in turn, takes - in each
# place, left to right, where that covers no condition of the other groups, whose outputs
# differ. A level that the walk never meets there is thus free to take. Returns the fewest
# widened conditions, picked greedily, that cover the group, sorted.
proc mutrim::datasheet::widen {conditions others} {
    set widened {}
    foreach condition [lsort -unique $conditions] {
        for {set place 0} {$place < [llength $condition]} {incr place} {
            if {[lindex $condition $place] ni {0 1}} {
                continue
            }
            set trial [lreplace $condition $place $place -]
            set clash 0
            foreach other $others {
                if {[covers $trial $other]} {
                    set clash 1
                    break
                }
            }
            if {!$clash} {
                set condition $trial
            }
        }
        lappend widened $condition
    }
    set widened [lsort -unique $widened]

    # Cover the group
    # Take the widened condition that covers the most conditions not yet covered, the first
    # of equal ones, until every condition of the group is covered.
    set open [lsort -unique $conditions]
    set result {}
    while {[llength $open] > 0} {
        set best ""
        set best_count 0
        foreach candidate $widened {
            set count [llength [lmap condition $open {expr {[covers $candidate $condition] ? 1 : [continue]}}]]
            if {$count > $best_count} {
                set best $candidate
                set best_count $count
            }
        }
        lappend result $best
        set open [lmap condition $open {expr {[covers $best $condition] ? [continue] : $condition}}]
    }
    return [lsort $result]
}

# Test whether a condition covers another
proc mutrim::datasheet::covers {wide narrow} {
    foreach a $wide b $narrow {
        if {$a ne "-" && $a ne $b} {
            return 0
        }
    }
    return 1
}

# Tabulate the function
# One row for the distinct transitions of the walk that share an edge and the outputs after
# it: the inputs before, the edge and the outputs after, with - where either level gives
# the same outputs or where the walk never meets the other level. The state before gets
# columns of its own only where the inputs and the edge alone do not tell the outputs after.
# Returns the table's lines.
proc mutrim::datasheet::function_table {model} {
    set inputs [dict get $model inputs]
    set outputs [dict get $model outputs]
    set transitions [transitions $model]

    # Decide on state columns
    set seen [dict create]
    set with_state 0
    foreach transition $transitions {
        set key [list [dict get $transition pin] [dict get $transition edge] [dict get $transition inputs]]
        if {[dict exists $seen $key] && [dict get $seen $key] ne [dict get $transition after]} {
            set with_state 1
        }
        dict set seen $key [dict get $transition after]
    }
    set names [expr {$with_state ? [dict get $model state] : {}}]

    # Group the conditions
    # The moving input's place holds its level before the edge, which no merge can change.
    set groups [dict create]
    foreach transition $transitions {
        set pin [dict get $transition pin]
        set condition {}
        foreach input $inputs {
            set value [dict get $transition inputs $input]
            lappend condition [expr {$input eq $pin ? "=$value" : $value}]
        }
        foreach name $names {
            lappend condition [dict get $transition state $name]
        }
        set key [list [lsearch -exact $inputs $pin] [expr {[dict get $transition edge] eq "rise" ? 0 : 1}] \
            [dict values [dict get $transition after]]]
        dict lappend groups $key $condition
    }

    # Write the rows
    set header "| [join $inputs { | }] |"
    foreach name $names {
        append header " $name (state) |"
    }
    append header " edge | [join [lmap output $outputs {string cat $output " after"}] { | }] |"
    set lines [list $header "|[string repeat ---| [expr {[llength $inputs] + [llength $names] + 1 + [llength $outputs]}]]"]
    set rows {}
    foreach key [dict keys $groups] {
        lassign $key pin_index edge_index values
        set pin [lindex $inputs $pin_index]
        set others {}
        dict for {other conditions} $groups {
            if {[lrange $other 0 1] eq [lrange $key 0 1] && $other ne $key} {
                lappend others {*}$conditions
            }
        }
        foreach condition [widen [dict get $groups $key] $others] {
            set cells [lmap value $condition {string trimleft $value =}]
            lappend rows [list $pin_index $edge_index $cells \
                "| [join $cells { | }] | $pin [expr {$edge_index ? "falls" : "rises"}] | [join $values { | }] |"]
        }
    }
    foreach row [lsort -index 0 -integer [lsort -index 1 -integer [lsort -index 2 $rows]]] {
        lappend lines [lindex $row 3]
    }
    return $lines
}

# Read a pin's function
# The Liberty function of an output from the views file's pins, with the table's bars
# escaped. A bare state name, such as IQ, is named as the cell's state.
proc mutrim::datasheet::pin_function {model pin} {
    if {![dict exists $model pins $pin] || ![regexp {function\s*:\s*"([^"]*)"} [dict get $model pins $pin] -> function]} {
        fail "[dict get $model path]: pins gives output $pin no function"
    }
    if {[regexp {^\w+$} $function] && $function ni [dict get $model inputs]} {
        return "the cell's state $function"
    }
    return "`[string map {| \\|} $function]`"
}

# Tabulate the pins
proc mutrim::datasheet::pin_table {model figures ports} {
    variable supply_directions
    set lines [list "| pin | direction | rise capacitance (fF) | fall capacitance (fF) | function |" \
        "|---|---|---|---|---|"]
    foreach port $ports {
        if {$port in [dict get $model inputs]} {
            set rise [figure $figures "pin $port" capacitance $port rise]
            set fall [figure $figures "pin $port" capacitance $port fall]
            lappend lines [format "| %s | input | %.2f | %.2f | |" $port [expr {$rise * 1000}] [expr {$fall * 1000}]]
        } elseif {$port in [dict get $model outputs]} {
            lappend lines "| $port | output | | | [pin_function $model $port] |"
        } elseif {[dict exists $supply_directions $port]} {
            lappend lines "| $port | [dict get $supply_directions $port] | | | |"
        } else {
            fail "port $port is neither an input nor an output of [dict get $model path], nor a supply"
        }
    }
    return $lines
}

# Describe the kit cell's bench
# Returns lines: a table of the bench signal on each of the kit cell's pins, then plain
# sentences on joined pins, on pins that an ideal source of the bench drives, and on the
# walk the kit cell runs.
proc mutrim::datasheet::kit_notes {cell model} {
    set entry [dict get $model neighbour]
    set kit [dict get $entry cell]
    set bench_pins [concat [dict get $model inputs] [dict get $model outputs]]
    set lines [list "| $kit pin | bench signal |" "|---|---|"]

    # Tabulate its wiring
    set by_node [dict create]
    dict for {pin node} [dict get $entry nodes] {
        if {$pin in {VGND VNB VPB VPWR}} {
            continue
        }
        set signal [expr {[string toupper $node] in $bench_pins ? [string toupper $node] : $node}]
        lappend lines "| $pin | $signal |"
        dict lappend by_node $node $pin
    }
    set text "A bench signal named as a pin of $cell is the signal that drives or loads that pin."
    dict for {node pins} $by_node {
        if {[llength $pins] > 1} {
            append text " [join $pins { and }] share [string toupper $node]."
        }
    }
    lappend lines "" {*}[wrap $text] ""

    # Describe the bench's fixture
    if {[dict exists $entry fixture]} {
        foreach line [dict get $entry fixture] {
            if {![regexp -nocase {^B\w*\s+(\w+)\s+0\s+V\s*=\s*(.+)$} [string trim $line] -> node expression]} {
                fail "[dict get $model path]: cannot describe the kit bench's fixture line '$line'"
            }
            set pins [expr {[dict exists $by_node $node] ? [join [dict get $by_node $node] { and }] : "no pin"}]
            if {[regexp {^\{vdd\}\s*-\s*v\((\w+)\)$} [string trim $expression] -> source]} {
                set drive "the inverse of the bench's [string toupper $source]"
            } else {
                set drive "V = [string trim $expression]"
            }
            lappend lines {*}[wrap "An ideal source of the bench drives $kit's $pins ($node) with $drive.\
                Its energy is not counted, so the kit's energy leaves out what a real gate there would\
                spend."] ""
        }
    }

    # Compare the walks
    set measured [llength [lsearch -all -exact [lmap event [mutrim::model::walk $model] {dict get $event measured}] 1]]
    if {[dict exists $entry model]} {
        set kit_model [kit_model $model]
        set kit_measured [llength [lsearch -all -exact [lmap event [mutrim::model::walk $kit_model] {dict get $event measured}] 1]]
        lappend lines {*}[wrap "$kit has a function of its own, so it runs the walk of its own model,\
            [dict get $entry model], $kit_measured events against the $measured of $cell. Its energy over\
            the walk covers other events, and its leakage other states."] ""
    } else {
        lappend lines {*}[wrap "$kit runs the same walk as $cell, $measured events."] ""
    }
    return $lines
}

# Give the kit cell's model
# Its own model where the views file names one, else the cell's.
proc mutrim::datasheet::kit_model {model} {
    if {[dict exists $model neighbour model]} {
        return [mutrim::model::read [dict get $model neighbour model]]
    }
    return $model
}

# Read the disturbance figures
# The figures file that benches/disturb/run.tcl writes. It must hold the cell at every
# disturbance corner, with each input at both levels, from the netlist that the datasheet
# uses. Returns a dict of run (date, command, commit) and corners (corner -> pin -> level ->
# mv, signed_mv, event, state).
proc mutrim::datasheet::read_disturbance {path cell model netlist} {
    variable disturbance_corners
    set text [read_text $path "the disturbance figures: run tclsh benches/disturb/run.tcl"]
    set body [join [lmap line [split $text \n] {expr {[string match #* $line] ? [continue] : $line}}] \n]
    if {[catch {dict size $body}] || ![dict exists $body run] || ![dict exists $body cells]} {
        fail "$path is not a figures file of benches/disturb/run.tcl"
    }
    foreach key {date command commit} {
        if {![dict exists $body run $key]} {
            fail "$path: the run has no $key"
        }
    }
    if {![dict exists $body cells $cell]} {
        fail "$path has no figures of $cell: run tclsh benches/disturb/run.tcl -cells $cell"
    }
    set figures [dict get $body cells $cell]
    if {![dict exists $figures netlist_mtime] || [dict get $figures netlist_mtime] != [file mtime $netlist]} {
        fail "$path: the disturbance figures of $cell come from another $netlist than the one of\
            [file_date $netlist]: run tclsh benches/disturb/run.tcl again"
    }
    foreach corner $disturbance_corners {
        foreach pin [dict get $model inputs] {
            foreach level {0 1} {
                foreach key {mv signed_mv event state} {
                    if {![dict exists $figures corners $corner $pin $level $key]} {
                        fail "$path: $cell has no $key of $pin held at $level at $corner"
                    }
                }
                foreach key {mv signed_mv} {
                    if {![mutrim::spice::is_number [dict get $figures corners $corner $pin $level $key]]} {
                        fail "$path: the $key of $cell's $pin held at $level at $corner is not a number"
                    }
                }
            }
        }
    }
    return [dict create run [dict get $body run] corners [dict get $figures corners]]
}

# Pick a held pin's worst excursion
# The greater of the two levels' worst excursions; the first of equal ones, level 0, wins.
# Returns the size in mV, the level and the level's figures.
proc mutrim::datasheet::worst_held {corners corner pin} {
    set items {}
    foreach level {0 1} {
        set entry [dict get $corners $corner $pin $level]
        lappend items [list [dict get $entry mv] $level $entry]
    }
    return [mutrim::spice::greatest $items]
}

# Show a held pin's worst excursion
proc mutrim::datasheet::held_text {model worst pin} {
    lassign $worst size level entry
    set side [expr {[dict get $entry signed_mv] >= 0 ? "above" : "below"}]
    set rail [expr {$level ? "the supply" : "0 V"}]
    return "[format %.1f $size] mV $side $rail, held at $level, when\
        [mutrim::model::event_text $model [dict get $entry event] [dict get $entry state] $pin]"
}

# State the swing of a cell with levels
# A cell whose outputs have levels of their own, such as the GDI select, gets the locked
# swing of each corner and what must receive it.
proc mutrim::datasheet::swing_section {model} {
    set swing [mutrim::characterise::locked_swing signoff/mutrim.limits.toml]
    set outputs [dict keys [dict get $model levels]]
    set lines [list "## Swing" "" {*}[wrap "[listed $outputs] [expr {[llength $outputs] > 1 ? "have" : "has"}] no\
        restoring inverter and [expr {[llength $outputs] > 1 ? "reach" : "reaches"}] the rails only slowly. The\
        locked specification states the swing at each corner as the level 6 ns after each input event,\
        with a kit inv_1 driving each input and 2 fF as load. signoff's swing bench holds the cell to\
        it."] "" "| corner | VOL max (V) | VOH min (V) |" "|---|---|---|"]
    foreach corner [mutrim::spice::read_corners signoff/mutrim.limits.toml] {
        set name [dict get $corner name]
        if {![dict exists $swing $name vol] || ![dict exists $swing $name voh]} {
            fail "the locked rows give no swing at $name"
        }
        lappend lines [format "| %s | %.2f | %.2f |" $name [dict get $swing $name vol] [dict get $swing $name voh]]
    }
    lappend lines "" {*}[wrap "You receive the output with a gate whose trip point lies above VOL and below\
        VOH at every corner, placed beside the cell. No fixed kit receiver does that. The kit's inv_1\
        switches at about 0.70 V at sf_025C_1v80, below that corner's VOL, so a falling output is lost\
        there, and kit receivers switch 0.17 to 0.19 V higher at fs_025C_1v80 than at sf (Design review\
        of the Mutrim plan, review after fifo4, R6-1; pending row known:gdi_receiver_sf). The plan's\
        receiver, mu_gdibuf_1, whose S input moves its trip point, is not built yet."] ""

    # State where the swing fails
    lappend lines {*}[wrap "The cell is characterised and signed off at the five locked corners only, and\
        no supply or temperature between them is specified. Between them, at -40 C and 1.6 V, the high\
        level falls below the low level with tt and with ss transistors. With inv_1 pairs as its\
        receivers, fifo4 delivers wrong words from its selects at sf_025C_1v80, with tt transistors at\
        -40 C and 1.8 V and at -40 C and 1.6 V, with ss transistors at -40 C and 1.6 V and at 25 C and\
        1.6 V, and in mismatch samples at fs_025C_1v80 and ss_100C_1v60. There the inv_1 reads as\
        highs the lows that the select passes from A while S = 0. The project's benches run the five\
        locked corners without mismatch and repeat none of the other conditions yet (pending rows\
        known:gdi_receiver_sf and mutrim:spec:bundling_margin)."] ""

    # State what the timing tables hold
    lappend lines {*}[wrap "The delay and slew tables hold for an edge that starts from the settled level.\
        In use the output starts wherever the last events left it, and a weak level keeps creeping\
        while the output holds, so the same arc can be much slower or faster than its table, and the\
        inputs can draw more charge than their pin capacitance. OpenSTA's delay from the select\
        through a kit inv_1 is no bound either, because the receiver waits for the output's slow\
        tail (Design review of the Mutrim plan, review of the revised fifo4 section, R4-2). You time\
        a path through the select at transistor level."] ""
    return $lines
}

# Render the layout picture
# Runs the picture script with $PYTHON_EXE. A missing GDS, interpreter or picture fails.
proc mutrim::datasheet::render_picture {gds cell png} {
    global env
    variable picture_script
    if {![file readable $gds]} {
        fail "cannot read $gds for the layout picture: signoff extract writes it (make extract)"
    }
    if {![info exists env(PYTHON_EXE)] || [auto_execok $env(PYTHON_EXE)] eq ""} {
        fail "PYTHON_EXE does not name a Python with the klayout module, so the layout picture cannot be drawn"
    }
    if {![file readable $picture_script]} {
        fail "cannot read $picture_script"
    }
    file delete $png
    if {[catch {exec $env(PYTHON_EXE) $picture_script $gds $cell $png 2>@1} output]} {
        fail "the layout picture of $cell failed: [string trim $output]"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "the layout picture of $cell was not written to $png"
    }
    return $png
}

# Check the result
# Returns the corners of the result in the locked order. Every corner must be locked and
# hold the figures the page shows, the kit cell must have the same corners, and the pin
# corner must be among them.
proc mutrim::datasheet::check_result {cell model result} {
    variable pin_corner
    set locked [lmap corner [mutrim::spice::read_corners signoff/mutrim.limits.toml] {dict get $corner name}]
    set figures [part $result $cell figures]
    set corners {}
    foreach name $locked {
        if {[dict exists $figures $name]} {
            lappend corners $name
        }
    }
    foreach name [dict keys $figures] {
        if {$name ni $locked} {
            fail "$cell: the result has figures at $name, which is no locked corner"
        }
    }
    if {$pin_corner ni $corners} {
        fail "$cell: the result has no figures at $pin_corner, the corner of the pin table"
    }
    if {[dict exists $model neighbour]} {
        set kit [part $result $cell neighbour_cell]
        foreach name $corners {
            if {![dict exists $result neighbour $name]} {
                fail "$cell: the result has no figures of the kit cell $kit at $name"
            }
        }
        foreach name [dict keys [part $result $cell neighbour]] {
            if {$name ni $corners} {
                fail "$cell: the result has figures of the kit cell at $name but none of $cell there"
            }
        }
    }
    return $corners
}

# Write a datasheet
#
# PATH is the Markdown file; the picture goes beside it as CELL.png. MODEL is what
# mutrim::model::read gives for cells/CELL.views and RESULT what mutrim::characterise::run
# returns. RESULT may hold run, a dict of the run's time and commit; without it the page is
# stamped now.
proc mutrim::datasheet::write {path cell model result} {
    variable pin_corner
    variable disturbance_corners
    variable disturbance_file
    set corners [check_result $cell $model $result]
    set run [expr {[dict exists $result run] ? [dict get $result run] : [stamp]}]
    foreach key {time commit} {
        if {![dict exists $run $key]} {
            fail "$cell: the result's run has no $key"
        }
    }
    set run_text "the characterisation run of [dict get $run time] at commit [dict get $run commit]"
    if {![dict exists $model summary]} {
        fail "[dict get $model path] has no summary, the datasheet's one-line function"
    }

    # Read the netlist, the areas and the disturbance
    set netlist build/extracted/$cell.spice
    set ports [mutrim::characterise::ports $netlist $cell]
    set lef build/lef/$cell.lef
    set area [lef_area $lef]
    set has_kit [dict exists $model neighbour]
    if {$has_kit} {
        set kit [dict get $result neighbour_cell]
        set kit_area [lef_area [kit_lef] $kit]
        set short [string map {sky130_fd_sc_hd__ ""} $kit]
    }
    set disturbance [read_disturbance $disturbance_file $cell $model $netlist]

    # Check every figure of the page
    set rows {}
    foreach corner $corners {
        set what "$cell at $corner"
        set figures [dict get $result figures $corner]
        set slowest [slowest_arc $figures $what]
        set energy [figure $figures $what datasheet energy_fj]
        set leakage [mean_leakage [part $figures $what leakage] $what]
        set row [format "| %s | %s | %.1f |" $corner [lindex $slowest 1] [lindex $slowest 0]]
        if {$has_kit} {
            set kit_figures [dict get $result neighbour $corner]
            set kit_what "$kit beside $cell at $corner"
            append row [format " %.1f |" [figure $kit_figures $kit_what datasheet delay_ps]]
        }
        append row [format " %.2f |" $energy]
        if {$has_kit} {
            append row [format " %.2f |" [figure $kit_figures $kit_what datasheet energy_fj]]
        }
        append row [format " %.1f |" $leakage]
        if {$has_kit} {
            append row [format " %.1f |" [mean_leakage [part $kit_figures $kit_what leakage] $kit_what]]
        }
        lappend rows $row
    }
    set pin_lines [pin_table $model [dict get $result figures $pin_corner] $ports]

    # Describe the datasheet point
    set point [part $result $cell figures $pin_corner datasheet point]
    lassign $mutrim::characterise::row_thresholds lower upper
    set edge_ps [expr {1000.0 * [figure $point $cell ramp] * ($upper - $lower)}]
    set load_ff [expr {1000.0 * [figure $point $cell load]}]
    set point_text [format "%.0f ps input edges (%.0f to %.0f %%) into %.0f fF on each output" \
        $edge_ps [expr {100 * $lower}] [expr {100 * $upper}] $load_ff]

    # Tabulate the disturbance
    set held [list "| held pin | [join $disturbance_corners { | }] |" \
        "|---|[string repeat ---| [llength $disturbance_corners]]"]
    foreach pin [dict get $model inputs] {
        set line "| $pin |"
        foreach corner $disturbance_corners {
            append line " [held_text $model [worst_held [dict get $disturbance corners] $corner $pin] $pin] |"
        }
        lappend held $line
    }
    set disturbance_run [dict get $disturbance run]

    # Render the picture
    set folder [file dirname $path]
    file mkdir $folder
    render_picture build/extracted/$cell.gds $cell [file join $folder $cell.png]

    # Compose the page
    set locked [lmap corner [mutrim::spice::read_corners signoff/mutrim.limits.toml] {dict get $corner name}]
    set missing [lmap name $locked {expr {$name in $corners ? [continue] : $name}}]
    set lines [list "# $cell" "" [dict get $model summary] ""]
    lappend lines {*}[wrap "This page is generated by mutrim views (tcl/datasheet.tcl) from $run_text, on\
        $netlist of [file_date $netlist], the netlist that `signoff extract` writes. Do not edit it: run\
        mutrim views again."] ""
    if {[llength $missing] > 0} {
        lappend lines {*}[wrap "The run covers [listed $corners]. It did not run [listed $missing], so this\
            page gives no figures there."] ""
    }

    lappend lines "## Function" "" {*}[wrap "Each row is a transition that one input edge makes from a state\
        that the cell can reach: the inputs before the edge, the edge and the outputs after it, from the\
        walk of the cell's model ([dict get $model path]). A - stands for either level, where both\
        give the same outputs or the cell never has the other level there."] "" \
        {*}[function_table $model] ""

    lappend lines "## Pins" "" {*}[wrap "Capacitance at $pin_corner, from $run_text: the charge that the\
        pin's own source delivers over a full transition divided by the swing, the greatest over the\
        other inputs' states."] "" {*}$pin_lines ""

    lappend lines "## Layout" "" "!\[$cell layout\](../../build/views/$cell/$cell.png)" "" {*}[wrap "The picture shows\
        build/extracted/$cell.gds of [file_date build/extracted/$cell.gds], which `signoff extract`\
        writes, with nwell, diff, poly, li1, met1 to met3 and their contacts in the kit's colours and\
        the pin labels.\
        mutrim views draws it as build/views/$cell/$cell.png, which is not committed, so the link\
        shows it from doc/datasheets once you have run make lib."] ""

    lappend lines "## Figures" ""
    set measures "The delay is the greatest arc delay there, the energy is what every source delivers\
        over the walk (the supplies and the input drivers, the load included) and the leakage is the\
        mean over the walk's leakage states. All come from $run_text. The leakage is the cell's own:\
        its operating points run at gmin = 1e-15 S, as signoff's leakage deck also evaluates it, since\
        ngspice's default of 1e-12 S across every junction adds a few pA a state. Each operating point\
        node-sets the outputs and every storage node that the views file names, so a latch that holds\
        state settles at its stored level and not between the rails."
    if {$has_kit} {
        lappend lines {*}[wrap "You compare $cell with its nearest kit cell, $kit, measured in the same\
            run. Both run at the datasheet point, $point_text. $measures"] "" \
            "| corner | slowest arc | delay (ps) | $short delay (ps) | energy (fJ) | $short energy (fJ) | leakage (pW) | $short leakage (pW) |" \
            "|---|---|---|---|---|---|---|---|" {*}$rows "" \
            "| | $cell | $kit |" "|---|---|---|" [format "| area (um^2) | %.2f | %.2f |" $area $kit_area] "" \
            {*}[wrap "The areas come from $lef of [file_date $lef] and the kit's LEF. The kit cell runs in a\
            deck of its own a corner, with the kit's whole section of the corner and mismatch off."] "" \
            {*}[kit_notes $cell $model]
    } else {
        lappend lines {*}[wrap "The views file names no nearest kit cell. The figures run at the datasheet\
            point, $point_text. $measures"] "" \
            "| corner | slowest arc | delay (ps) | energy (fJ) | leakage (pW) |" "|---|---|---|---|---|" \
            {*}$rows "" {*}[wrap [format "The area is %.2f um^2, from %s of %s." $area $lef [file_date $lef]]] ""
    }

    if {[dict exists $model levels]} {
        lappend lines {*}[swing_section $model]
    }

    lappend lines "## Held-input disturbance" "" {*}[wrap "An input edge reaches the cell's other inputs\
        through its devices and wiring. Each input is driven by the kit's sky130_fd_sc_hd__inv_1 and held\
        at each level while another input switches. The table gives each held pin's farthest excursion\
        from its rail over both levels, and the edge that caused it, from the disturbance run of\
        [dict get $disturbance_run date] at commit [dict get $disturbance_run commit]\
        (`[dict get $disturbance_run command]`, reports/disturbance.md)."] "" {*}$held

    # Write the page
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
    return $path
}
