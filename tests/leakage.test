# Leakage tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl liberty.tcl]

set cell mu_exor2_1
set liberty_path [file join $project_root build views $cell ${cell}__tt_025C_1v80.lib]
set netlist [file join $project_root build extracted $cell.spice]
set runs [file join $project_root build tests leakage]
set vdd 1.8
set temperature 25

# Take the two gmin values in S
# The Liberty's leakage comes from operating points at 1e-15 S. ngspice's default of
# 1e-12 S adds a few pA across every junction, so those figures are shown for comparison only.
set leakage_gmin 1e-15
set default_gmin 1e-12

# Allow 10 % of the hand figure, or 0.5 pW where that is more
set relative_tolerance 0.10
set floor_nw 0.5e-3

# Allow rounding in cell_leakage_power
# The writer prints six significant figures, so its mean can differ from the mean of the
# printed states by a few parts in a million.
set mean_tolerance 1e-5

# List the input states
# Each state is its when, then the levels of A, B and Y = A xor B.
set states {
    "!A&!B" 0 0 0
    "!A&B"  0 1 1
    "A&!B"  1 0 1
    "A&B"   1 1 0
}

# Show a power in pW
proc pw {nw} {
    return [format "%.3f pW" [expr {$nw * 1e3}]]
}

# Write a hand deck
# One operating point of the extracted cell with A and B held and Y node-set to A xor B.
# gmin is set only when it is not ngspice's default, so that the default run shows the
# simulator as it comes.
proc hand_deck {a b y gmin} {
    global env cell netlist vdd temperature default_gmin
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list \
        "* $cell leakage at A = $a, B = $b, gmin = $gmin S, written by tests/leakage.test" \
        ".lib $models tt" \
        ".include $netlist" \
        ".temp $temperature" \
        "xdut a b vgnd vnb vpb vpwr y $cell" \
        "vvpwr vpwr 0 $vdd" \
        "vvpb vpb 0 $vdd" \
        "vvgnd vgnd 0 0" \
        "vvnb vnb 0 0" \
        "va a 0 [expr {$a * $vdd}]" \
        "vb b 0 [expr {$b * $vdd}]" \
        ".nodeset v(y)=[expr {$y * $vdd}]" \
        .control]
    if {$gmin != $default_gmin} {
        lappend lines "option gmin=$gmin"
    }
    lappend lines op "print i(vvpwr) i(vvpb) i(va) i(vb) v(y)" quit .endc .end
    return [join $lines \n]\n
}

# Read a hand log
# Returns a dict of each printed figure. A missing or unreadable figure, a temperature
# other than the deck's, or a printed error fails.
proc read_hand_log {text} {
    global temperature
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(i\(v\w+\)|v\(y\)) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp -nocase {\merror\M} $line]} {
            error "ngspice printed: [string trim $line]"
        }
    }
    if {![regexp -line {^Doing analysis at TEMP = (\S+)} $text -> temp] || $temp != $temperature} {
        error "the log shows no operating point at $temperature C"
    }
    foreach name {i(vvpwr) i(vvpb) i(va) i(vb) v(y)} {
        if {![dict exists $figures $name]} {
            error "the log gives no $name"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "the log's $name is not a number: '[dict get $figures $name]'"
        }
    }
    return $figures
}

# Work out a state's power in nW
# The power delivered by every source. ngspice gives a source's current into its + terminal,
# so a supply that delivers power shows a negative current.
proc state_power {figures a b} {
    global vdd
    set supplies [expr {-$vdd * ([dict get $figures i(vvpwr)] + [dict get $figures i(vvpb)])}]
    set inputs [expr {$a * $vdd * [dict get $figures i(va)] + $b * $vdd * [dict get $figures i(vb)]}]
    return [expr {($supplies - $inputs) * 1e9}]
}

# Run one state in the second deck
# Runs the deck in a folder of its own and returns the state's power in nW. Y must stand
# within 10 % of the supply from its rail.
proc run_state {when a b y gmin} {
    global runs vdd
    set folder [file join $runs a${a}b${b}_gmin$gmin]
    file delete -force $folder
    file mkdir $folder
    write_text $folder .spiceinit "set num_threads=1\n"
    write_text $folder state.sp [hand_deck $a $b $y $gmin]
    lassign [run_in $folder ngspice -b state.sp] status text
    write_text $folder ngspice.log $text
    if {$status != 0} {
        error "$when at gmin $gmin: ngspice exited with status $status"
    }
    set figures [read_hand_log $text]
    if {abs([dict get $figures v(y)] - $y * $vdd) > 0.1 * $vdd} {
        error "$when at gmin $gmin: Y is [dict get $figures v(y)] V, not $y"
    }
    set power [state_power $figures $a $b]
    puts "leakage: $when at gmin $gmin S: [pw $power]"
    return $power
}

# Run every state at one gmin
proc run_states {gmin} {
    global states
    set powers [dict create]
    foreach {when a b y} $states {
        dict set powers $when [run_state $when $a $b $y $gmin]
    }
    return $powers
}

# Read a Liberty's leakage
# Returns the cell's leakage_power states as a dict of when -> nW, then its
# cell_leakage_power. A missing file, cell or attribute, a repeated state or a value that
# is no number fails.
proc read_leakage {path} {
    global cell
    set liberty [mutrim::liberty::parse $path]
    set found [lmap group [mutrim::liberty::cells $liberty] {
        expr {[lindex $group 2 0] eq $cell ? $group : [continue]}
    }]
    if {[llength $found] != 1} {
        error "$path holds [llength $found] cells $cell"
    }
    set items [lindex $found 0 4]
    set states [dict create]
    foreach group [mutrim::liberty::groups $items leakage_power] {
        set when [single_attribute $path [lindex $group 4] when]
        if {[dict exists $states $when]} {
            error "$path: $cell has two leakage_power groups for \"$when\""
        }
        dict set states $when [number $path [single_attribute $path [lindex $group 4] value]]
    }
    set total [number $path [single_attribute $path $items cell_leakage_power]]
    return [list $states $total]
}

# Read one attribute
proc single_attribute {path items name} {
    set found [mutrim::liberty::attributes $items $name]
    if {[llength $found] != 1} {
        error "$path: [llength $found] attributes $name where one belongs"
    }
    return [lindex $found 0 2]
}

# Read a number
proc number {path text} {
    if {![string is double -strict $text]} {
        error "$path: '$text' is not a number"
    }
    return $text
}

# Judge one state
# True when the Liberty's figure lies within the tolerance of the hand figure.
proc within {hand liberty} {
    global relative_tolerance floor_nw
    set allowed [expr {max($relative_tolerance * abs($hand), $floor_nw)}]
    return [expr {abs($liberty - $hand) <= $allowed}]
}

# Judge cell_leakage_power
# True when it lies within the rounding allowance of the mean of the states.
proc is_mean {total mean} {
    global mean_tolerance
    return [expr {abs($total - $mean) <= $mean_tolerance * abs($mean)}]
}

# Compare hand figures with a Liberty
# hand is a dict of when -> nW. Prints every pair and returns the problems: a state off by
# more than the tolerance, a state on one side only, and a cell_leakage_power that is not
# the mean of the states.
proc compare_leakage {hand path} {
    lassign [read_leakage $path] liberty total
    set problems {}
    dict for {when power} $hand {
        if {![dict exists $liberty $when]} {
            puts "leakage: \"$when\": hand [pw $power], no leakage_power in the Liberty"
            lappend problems "\"$when\": the Liberty has no leakage_power for this state"
            continue
        }
        set value [dict get $liberty $when]
        set verdict [expr {[within $power $value] ? "match" : "no match"}]
        puts "leakage: \"$when\": hand [pw $power], Liberty [pw $value]: $verdict"
        if {$verdict ne "match"} {
            lappend problems "\"$when\": Liberty [pw $value] against hand [pw $power]"
        }
    }
    dict for {when value} $liberty {
        if {![dict exists $hand $when]} {
            lappend problems "\"$when\": the Liberty has a state that the hand deck does not run"
        }
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}[dict values $liberty]] / max(1, [dict size $liberty])}]
    set verdict [expr {[is_mean $total $mean] ? "match" : "no match"}]
    puts "leakage: cell_leakage_power [pw $total], mean of [dict size $liberty] states [pw $mean]: $verdict"
    if {$verdict ne "match"} {
        lappend problems "cell_leakage_power [pw $total] is not the mean of the states, [pw $mean]"
    }
    return $problems
}

# Write a copy of the Liberty
# Applies an edit to the built Liberty's text and returns the copy's path.
proc liberty_copy {name pattern replacement} {
    global runs liberty_path
    set text [read_text [file dirname $liberty_path] [file tail $liberty_path]]
    if {[regsub $pattern $text $replacement text] != 1} {
        error "the Liberty has no match for '$pattern'"
    }
    return [write_copy $name $text]
}

# Write a copy's text
proc write_copy {name text} {
    global runs
    set folder [file join $runs copies]
    file mkdir $folder
    write_text $folder $name.lib $text
    return [file join $folder $name.lib]
}

# Set a state's leakage in a copy
proc set_state {text when value} {
    set pattern "(when : \"$when\";\\s*value : )\[^;\]+;"
    if {[regsub $pattern $text "\\1$value;" text] != 1} {
        error "no leakage_power for $when"
    }
    return $text
}

check leakage-inputs "ngspice, the kit's models, the extracted netlist and the built Liberty are at hand" -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    foreach path [list [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $netlist $liberty_path] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    regexp -line -inline "^\\.subckt $cell .*" [read_text [file dirname $netlist] [file tail $netlist]]
} -result [list ".subckt $cell A B VGND VNB VPB VPWR Y"]

check leakage-hand-runs "the hand deck gives every state's power at gmin 1e-15 S and at the default 1e-12 S" -body {
    puts "leakage: running 4 states at each gmin in [string range $runs [string length $project_root/] end] (about 45 s)"
    set hand [run_states $leakage_gmin]
    set hand_default [run_states $default_gmin]
    list [dict keys $hand] [dict keys $hand_default]
} -result {{!A&!B !A&B A&!B A&B} {!A&!B !A&B A&!B A&B}}

check leakage-matches "each state of the Liberty lies within 10 % or 0.5 pW of the hand figure at gmin 1e-15 S, and cell_leakage_power is their mean" -body {
    compare_leakage $hand $liberty_path
} -result {}

check leakage-default-gmin "at ngspice's default gmin every state leaks more, and the Liberty matches none of those figures" -body {
    set higher {}
    dict for {when power} $hand {
        set default [dict get $hand_default $when]
        puts "leakage: \"$when\": [pw $default] at gmin $default_gmin S against [pw $power] at $leakage_gmin S"
        if {$default > $power} {
            lappend higher $when
        }
    }
    list $higher [llength [compare_leakage $hand_default $liberty_path]]
} -result {{!A&!B !A&B A&!B A&B} 4}

check leakage-limits "a state 11 % off either way fails and 9 % off passes, and under 5 pW the 0.5 pW floor holds either way" -body {
    list [within 0.030 0.0333] [within 0.030 0.0267] [within 0.030 0.0327] [within 0.030 0.0273] \
        [within 0.004 0.00451] [within 0.004 0.00349] [within 0.004 0.00449] [within 0.004 0.00351]
} -result {0 0 1 1 0 0 1 1}

check leakage-mean-limits "a cell_leakage_power 2e-5 off the mean either way fails and 0.8e-5 off passes" -body {
    list [is_mean 0.0300006 0.03] [is_mean 0.0299994 0.03] [is_mean 0.03000024 0.03] [is_mean 0.02999976 0.03]
} -result {0 0 1 1}

check leakage-doubled-fails "a Liberty with one state's leakage doubled and its mean kept fails on that state" -body {
    set text [read_text [file dirname $liberty_path] [file tail $liberty_path]]
    lassign [read_leakage $liberty_path] liberty
    set doubled [expr {2 * [dict get $liberty "!A&!B"]}]
    dict set liberty "!A&!B" $doubled
    set text [set_state $text "!A&!B" $doubled]
    set mean [expr {[tcl::mathop::+ {*}[dict values $liberty]] / 4.0}]
    if {[regsub {\mcell_leakage_power : [^;]+;} $text "cell_leakage_power : $mean;" text] != 1} {
        error "the Liberty has no cell_leakage_power"
    }
    set problems [compare_leakage $hand [write_copy doubled $text]]
    list [llength $problems] {*}$problems
} -match glob -result {1 {"!A&!B": Liberty * pW against hand * pW}}

check leakage-mean-fails "a cell_leakage_power of the largest state rather than the mean fails" -body {
    lassign [read_leakage $liberty_path] liberty
    set largest [tcl::mathfunc::max {*}[dict values $liberty]]
    set problems [compare_leakage $hand [liberty_copy largest {\mcell_leakage_power : [^;]+;} "cell_leakage_power : $largest;"]]
    list [llength $problems] {*}$problems
} -match glob -result {1 {cell_leakage_power * pW is not the mean of the states, * pW}}

check leakage-missing-state-fails "a Liberty without the A&B state fails on that state" -body {
    set problems [compare_leakage $hand [liberty_copy missing_state {leakage_power \(\) \{\s*when : "A&B";[^\}]*\}} ""]]
    list [llength $problems] {*}$problems
} -match glob -result {2 {"A&B": the Liberty has no leakage_power for this state} {cell_leakage_power * pW is not the mean of the states, * pW}}

check leakage-extra-state-fails "a Liberty whose A&B state is named A&B&!Y fails on both names" -body {
    compare_leakage $hand [liberty_copy extra_state {when : "A&B";} {when : "A\&B\&!Y";}]
} -result {{"A&B": the Liberty has no leakage_power for this state} {"A&B&!Y": the Liberty has a state that the hand deck does not run}}

check leakage-missing-file-fails "a missing Liberty fails" -body {
    compare_leakage $hand [file join $runs copies none.lib]
} -returnCodes error -match glob -result {*none.lib: no such Liberty file}

check leakage-garbled-fails "a state value that is no number, and a hand log without B's current, each fail" -body {
    set garbled [liberty_copy garbled {value : 0\.0[0-9]+;} {value : 0.02x;}]
    list [catch {compare_leakage $hand $garbled} message] $message \
        [catch {read_hand_log [regsub -line {^i\(vb\) = .*$} [read_text $runs a1b1_gmin$leakage_gmin/ngspice.log] ""]} message] $message
} -match glob -result {1 {*'0.02x' is not a number} 1 {the log gives no i(vb)}}

tcltest::cleanupTests
