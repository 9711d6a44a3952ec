# Latch model tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl liberty.tcl]

set cell mu_cplat_1
set slews {0.01 0.5 1.5}
set libraries [lsort [glob -nocomplain [file join $project_root build lib mutrim__*.lib]]]
set cell_libraries [lsort [glob -nocomplain [file join $project_root build views $cell ${cell}__*.lib]]]
set tt_library [file join $project_root build lib mutrim__tt_025C_1v80.lib]
set latch_cases [file join $cases latch]
set runs [file join $project_root build tests latch]
set kit_library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# Find a cell's group
proc cell_group {liberty name} {
    set found [lmap group [mutrim::liberty::cells $liberty] {
        expr {[lindex $group 2 0] eq $name ? $group : [continue]}
    }]
    if {[llength $found] != 1} {
        error "[dict get $liberty path] holds [llength $found] cells $name"
    }
    return [lindex $found 0]
}

# Read a simple attribute
# Returns its value, nothing where it is missing, and the values joined where it repeats.
proc attribute {items name} {
    return [join [lmap item [mutrim::liberty::attributes $items $name] {lindex $item 2}]]
}

# Find a pin's group
proc pin_items {items name} {
    foreach group [mutrim::liberty::groups $items pin] {
        if {[lindex $group 2 0] eq $name} {
            return [lindex $group 4]
        }
    }
    error "no pin $name"
}

# List a pin's timing groups
# Returns a list of each group's related pin, timing type, when and sense, then its items.
proc timings {items} {
    lmap group [mutrim::liberty::groups $items timing] {
        set body [lindex $group 4]
        list [attribute $body related_pin] [attribute $body timing_type] [attribute $body when] \
            [attribute $body timing_sense] $body
    }
}

# Read a list of numbers
proc numbers {text} {
    lmap item [split $text ,] {string trim $item}
}

# Compare two lists of numbers
proc same_numbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach one $first other $second {
        if {![string is double -strict $one] || $one != $other} {
            return 0
        }
    }
    return 1
}

# Check a constraint table
# rows is the number of rows the table must have: 3 for the 3 x 3 setup and hold tables,
# 1 for the pulse-width tables over C's slews alone. Returns the problems.
proc table_problems {library_items label items kind rows} {
    global slews
    set tables [mutrim::liberty::groups $items $kind]
    if {[llength $tables] != 1} {
        return [list "$label has [llength $tables] $kind tables"]
    }
    set table [lindex $tables 0]
    set body [lindex $table 4]
    set problems {}

    # Check the template's variables
    set expected [expr {$rows == 1 ? {related_pin_transition} : {related_pin_transition constrained_pin_transition}}]
    set template [lindex $table 2 0]
    set variables {}
    foreach group [mutrim::liberty::groups $library_items lu_table_template] {
        if {[lindex $group 2 0] eq $template} {
            set variables [concat [attribute [lindex $group 4] variable_1] [attribute [lindex $group 4] variable_2]]
        }
    }
    if {$variables ne $expected} {
        lappend problems "$label $kind: template $template has variables '$variables', not '$expected'"
    }

    # Check the indices and values
    set indices [expr {$rows == 1 ? {index_1} : {index_1 index_2}}]
    foreach index {index_1 index_2} {
        set found [lmap item [mutrim::liberty::complexes $body $index] {numbers [lindex $item 2 0]}]
        if {$index in $indices && !([llength $found] == 1 && [same_numbers [lindex $found 0] $slews])} {
            lappend problems "$label $kind: $index is '[join $found]', not '$slews'"
        }
        if {$index ni $indices && [llength $found] > 0} {
            lappend problems "$label $kind: a table over C's slews alone has $index"
        }
    }
    set values [mutrim::liberty::complexes $body values]
    if {[llength $values] != 1} {
        return [concat $problems [list "$label $kind has [llength $values] values attributes"]]
    }
    set table_rows [lindex $values 0 2]
    if {[llength $table_rows] != $rows} {
        lappend problems "$label $kind has [llength $table_rows] rows, not $rows"
    }
    foreach row $table_rows {
        set row [numbers $row]
        if {[llength $row] != [llength $slews]} {
            lappend problems "$label $kind has a row of [llength $row] values, not [llength $slews]"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                lappend problems "$label $kind: '$value' is not a number"
            }
        }
    }
    return $problems
}

# Check the latch model in a Liberty
# Returns the problems: each part of the structure that the kit's sky130_fd_sc_hd__dlxtp_1
# has and mu_cplat_1 must have too. Prints each problem, or that there is none.
proc latch_problems {path} {
    global cell
    set liberty [mutrim::liberty::parse $path]
    set library_items [lindex [dict get $liberty library] 4]
    set items [lindex [cell_group $liberty $cell] 4]
    set problems {}

    # Check the state table and its internal pins
    set tables [lmap group [mutrim::liberty::groups $items statetable] {lindex $group 2}]
    if {$tables ne {{{C D} {U L}}}} {
        lappend problems "the statetable groups are '$tables', not one over C D into U L"
    }
    foreach name {U L} {
        if {[catch {attribute [pin_items $items $name] direction} direction] || $direction ne "internal"} {
            lappend problems "$name is no internal pin"
        }
    }

    # Check the clock pin and its pulse widths
    set clock [pin_items $items C]
    if {[attribute $clock clock] ne "true"} {
        lappend problems "C has no clock : true"
    }
    set pulses [lmap timing [timings $clock] {
        expr {[lindex $timing 1] eq "min_pulse_width" ? $timing : [continue]}
    }]
    if {[llength $pulses] != 1 || [lindex $pulses 0 0] ne "C"} {
        lappend problems "C has [llength $pulses] min_pulse_width groups related to C, not one"
    } else {
        foreach kind {rise_constraint fall_constraint} {
            lappend problems {*}[table_problems $library_items "C min_pulse_width" [lindex $pulses 0 4] $kind 1]
        }
    }

    # Check the setup and hold groups on D
    set checks [lmap timing [timings [pin_items $items D]] {
        expr {[lindex $timing 0] eq "C" ? $timing : [continue]}
    }]
    set types [lsort [lmap timing $checks {lindex $timing 1}]]
    if {$types ne {hold_falling hold_rising setup_falling setup_rising}} {
        lappend problems "D's groups against C are '$types', not the four setup and hold groups"
    }
    foreach timing $checks {
        foreach kind {rise_constraint fall_constraint} {
            lappend problems {*}[table_problems $library_items "D [lindex $timing 1]" [lindex $timing 4] $kind 3]
        }
    }

    # Check Q's arcs and state function
    set output [pin_items $items Q]
    set arcs [lsort [lmap timing [timings $output] {
        expr {[lindex $timing 0] eq "C" ? [lrange $timing 1 3] : [continue]}
    }]]
    if {$arcs ne {{falling_edge !P non_unate} {rising_edge P non_unate}}} {
        lappend problems "Q's arcs from C are '$arcs', not a rising_edge arc when P and a falling_edge arc when !P"
    }
    set from_p [lsort -unique [lmap timing [timings $output] {
        expr {[lindex $timing 0] eq "P" ? [lindex $timing 1] : [continue]}
    }]]
    if {$from_p ne "combinational"} {
        lappend problems "Q's arcs from P are '$from_p', not combinational"
    }
    if {[attribute $output state_function] ne "(P&L) | (!P&U)" || [attribute $output function] ne ""} {
        lappend problems "Q has state_function '[attribute $output state_function]' and function\
            '[attribute $output function]', not a state_function over U and L alone"
    }
    if {[llength $problems] == 0} {
        puts "latch: [file tail $path]: the latch model holds"
    }
    foreach problem $problems {
        puts "latch: [file tail $path]: $problem"
    }
    return $problems
}

# Write a copy of the tt library
# Applies each pattern and replacement once, to mu_cplat_1's group alone, since the
# C-elements have a statetable and state_function of their own. Returns the copy's path.
proc library_copy {name args} {
    global runs tt_library cell
    set liberty [mutrim::liberty::parse $tt_library]
    set text [dict get $liberty text]
    lassign [lrange [cell_group $liberty $cell] 5 6] start end
    set group [string range $text $start $end-1]
    foreach {pattern replacement} $args {
        if {[regsub $pattern $group $replacement group] != 1} {
            error "$cell has no match for '$pattern'"
        }
    }
    set folder [file join $runs copies]
    file mkdir $folder
    write_text $folder $name.lib [string range $text 0 $start-1]$group[string range $text $end end]
    return [file join $folder $name.lib]
}

# Run OpenSTA on the netlist
# Reads the kit's tt library and the given Mutrim library, links the netlist under the
# case constraints, runs the given commands and one report, and returns the report. A
# missing tool, an error or a warning from OpenSTA, or a nonzero exit status fails.
proc run_sta {name library commands report} {
    global runs latch_cases kit_library
    if {[auto_execok sta] eq ""} {
        error "sta is not on the PATH"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    set lines [list "# Latch into a flop, $name, written by tests/latch.test" \
        "read_liberty $kit_library" "read_liberty $library" \
        "read_verilog [file join $latch_cases latch_to_flop.v]" "link_design latch_to_flop" \
        "read_sdc [file join $latch_cases latch_to_flop.sdc]" {*}$commands $report]
    write_text $folder sta.tcl [join $lines \n]\n
    puts "latch: running OpenSTA for $name: $report"
    lassign [run_in $folder sta -no_init -no_splash -threads 1 -exit sta.tcl] status output
    write_text $folder sta.log $output
    if {$status != 0} {
        error "sta exited with status $status: $output"
    }
    foreach line [split $output \n] {
        if {[regexp {^(Error|Warning)} $line]} {
            error "sta printed: $line"
        }
    }
    return $output
}

# Read a report's start or end point
proc point_of {report kind} {
    if {![regexp -line "^$kind: (.*)\$" $report -> point]} {
        error "the report has no $kind line: $report"
    }
    puts "latch: $kind: $point"
    return $point
}

check latch-inputs "the built libraries, the kit's tt library, the case netlist and OpenSTA are at hand" -body {
    foreach path [list $tt_library $kit_library [file join $latch_cases latch_to_flop.v] [file join $latch_cases latch_to_flop.sdc]] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    if {[auto_execok sta] eq ""} {
        error "sta is not on the PATH"
    }
    lindex [exec sta -version] 0
} -result 3.1.0

check latch-structure "at every corner, in build/lib and in the single-cell libraries, mu_cplat_1 has the clock pin, the two edge arcs, the setup and hold groups, the pulse widths and a state function" -body {
    if {[llength $libraries] != 5 || [llength $cell_libraries] != 5} {
        error "found [llength $libraries] merged and [llength $cell_libraries] single-cell libraries, not one of each for each of the five corners"
    }
    concat {*}[lmap path [concat $libraries $cell_libraries] {latch_problems $path}]
} -result {}

check latch-one-by-one-fails "a copy with a 1 x 1 setup table fails" -body {
    latch_problems [library_copy one_by_one \
        {(timing_type : setup_rising;\s*rise_constraint \("constraint_template"\) \{)[^\}]*\}} \
        "\\1\nindex_1 (\"0.5\");\nindex_2 (\"0.5\");\nvalues (\"0.2\");\n\}"]
} -result {{D setup_rising rise_constraint: index_1 is '0.5', not '0.01 0.5 1.5'} {D setup_rising rise_constraint: index_2 is '0.5', not '0.01 0.5 1.5'} {D setup_rising rise_constraint has 1 rows, not 3} {D setup_rising rise_constraint has a row of 1 values, not 3}}

check latch-combinational-fails "a copy where C's rising arc to Q is combinational fails" -body {
    latch_problems [library_copy combinational {timing_type : rising_edge;} {timing_type : combinational;}]
} -result {{Q's arcs from C are '{combinational P non_unate} {falling_edge !P non_unate}', not a rising_edge arc when P and a falling_edge arc when !P}}

check latch-no-clock-fails "a copy without clock : true on C fails" -body {
    latch_problems [library_copy no_clock {\n\s*clock : true;} ""]
} -result {{C has no clock : true}}

check latch-parts-fail "copies with two setup_falling groups, an edge arc from P, function in place of state_function, or no statetable each fail" -body {
    list \
        [latch_problems [library_copy two_setup_falling {timing_type : hold_falling;} {timing_type : setup_falling;}]] \
        [latch_problems [library_copy p_edge {(related_pin : "P";\s*timing_sense : positive_unate;\s*timing_type : )combinational;} {\1rising_edge;}]] \
        [latch_problems [library_copy function {state_function : } {function : }]] \
        [latch_problems [library_copy no_statetable {statetable \("C D", "U L"\) \{[^\}]*\}} ""]]
} -result {{{D's groups against C are 'hold_rising setup_falling setup_falling setup_rising', not the four setup and hold groups}} {{Q's arcs from P are 'combinational rising_edge', not combinational}} {{Q has state_function '' and function '(P&L) | (!P&U)', not a state_function over U and L alone}} {{the statetable groups are '', not one over C D into U L}}}

check latch-garbled-fails "a copy with a pulse width that is no number fails, and a missing library fails" -body {
    list [latch_problems [library_copy garbled {values\("0\.09382,} {values("0.0938x,}]] \
        [catch {latch_problems [file join $runs copies none.lib]} message] \
        [string match {*none.lib: no such Liberty file} $message]
} -result {{{C min_pulse_width rise_constraint: '0.0938x' is not a number}} 1 1}

check latch-sta-flop "the path to the flop's D starts at the latch, clocked by c, and leaves it by C and Q" -body {
    set report [run_sta flop $tt_library {} "report_checks -to flop/D"]
    list [point_of $report Startpoint] [regexp -line {^.* latch/C \(mu_cplat_1\)$} $report] \
        [regexp -line {^.* latch/Q \(mu_cplat_1\)$} $report]
} -match glob -result {{latch (*edge-triggered flip-flop clocked by c)} 1 1}

check latch-sta-when "with P held at 1 the latch launches on C's rise, and with P at 0 on C's fall" -body {
    lmap level {1 0} {
        point_of [run_sta when$level $tt_library [list "set_case_analysis $level \[get_ports p\]"] \
            "report_checks -from latch -to flop/D"] Startpoint
    }
} -result {{latch (rising edge-triggered flip-flop clocked by c)} {latch (falling edge-triggered flip-flop clocked by c)}}

check latch-sta-setup "report_checks on the latch's D shows a setup check against C" -body {
    set report [run_sta setup $tt_library {} "report_checks -to latch/D"]
    list [point_of $report Startpoint] [point_of $report Endpoint] \
        [regexp -line {^\s+(-?[0-9.]+\s+)?-?[0-9.]+ [v^] latch/C \(mu_cplat_1\)$} $report] \
        [regexp -line {^\s+-?[0-9.]+\s+\S+\s+library setup time$} $report]
} -match glob -result {{d (input port clocked by c)} {latch (*edge-triggered flip-flop clocked by c)} 1 1}

check latch-sta-old-form "with C's edge arcs made combinational and clock removed, the clock travels through the latch as data" -body {
    set old [library_copy old_form \
        {timing_type : rising_edge;\s*when : "P";} {timing_type : combinational;} \
        {timing_type : falling_edge;\s*when : "!P";} {timing_type : combinational;} \
        {\n\s*clock : true;} ""]
    point_of [run_sta old_form $old {} "report_checks -to flop/D"] Startpoint
} -result {c (clock source 'c')}

check latch-sta-missing-fails "a missing library, and a report with no path, each fail" -body {
    list [catch {run_sta missing [file join $runs copies none.lib] {} "report_checks -to flop/D"} message] \
        [string match {sta exited with status 1:*cannot read file*} $message] \
        [catch {point_of "No paths found." Startpoint} message] $message
} -result {1 1 1 {the report has no Startpoint line: No paths found.}}

tcltest::cleanupTests
