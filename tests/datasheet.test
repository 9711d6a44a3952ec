# Datasheet tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl datasheet.tcl]

set sheet_cases [file join $cases datasheet]
set netlist_time [clock scan "2026-12-21 00:00" -format "%Y-%m-%d %H:%M" -gmt 1]

# Read a case file
# Comment lines start with #; the rest is one Tcl dict.
proc read_case {name} {
    global sheet_cases
    set lines [split [read_text $sheet_cases $name] \n]
    return [join [lmap line $lines {expr {[string match #* $line] ? [continue] : $line}}] \n]
}
set result [read_case case_xor2.result]

# Make a project root for the case
# Holds the locked corners, the picture script, the case's views files, its netlist, LEF
# and GDS in build/ with fixed times, and its disturbance figures. Returns the folder.
proc case_root {} {
    global project_root sheet_cases netlist_time env
    set folder [exec mktemp -d]
    foreach path {cells build/extracted build/lef build/disturb signoff scripts} {
        file mkdir [file join $folder $path]
    }
    file copy [file join $project_root signoff mutrim.limits.toml] [file join $folder signoff]
    file copy [file join $project_root scripts layout_picture.py] [file join $folder scripts]
    file copy [file join $sheet_cases case_xor2.views] [file join $sheet_cases case_kit.views] [file join $folder cells]
    file copy [file join $sheet_cases case_xor2.spice] [file join $folder build extracted]
    file copy [file join $sheet_cases case_xor2.lef] [file join $folder build lef]
    file copy [file join $sheet_cases disturbance.dict] [file join $folder build disturb]
    set gds [file join $folder build extracted case_xor2.gds]
    exec $env(PYTHON_EXE) [file join $sheet_cases case_layout.py] $gds
    foreach path [list $gds [file join $folder build extracted case_xor2.spice] [file join $folder build lef case_xor2.lef]] {
        file mtime $path $netlist_time
    }
    return $folder
}

# Write the page in a case root
# Returns ok and the page's text, or fails and the message.
proc write_page {folder result} {
    set here [pwd]
    cd $folder
    set failed [catch {
        set model [mutrim::model::read cells/case_xor2.views]
        mutrim::datasheet::write sheet/case_xor2.md case_xor2 $model $result
    } message]
    cd $here
    if {$failed} {
        return [list fails $message]
    }
    return [list ok [read_text $folder sheet/case_xor2.md]]
}

# Write the page with one change
# script runs in a fresh case root with the result as the variable result.
proc page_with {script} {
    global result
    set folder [case_root]
    set changed [apply [list {folder result} "$script\nreturn \$result"] $folder $result]
    set outcome [write_page $folder $changed]
    file delete -force $folder
    return $outcome
}

# Read the PNG's size
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    binary scan $header x16II width height
    return [list $width $height]
}

check datasheet-sections "the hand-made result gives the expected page, every section in order, and an 800 px picture beside it" -setup {
    set folder [case_root]
} -body {
    puts "datasheet: writing case_xor2's page, with its picture"
    lassign [write_page $folder $result] outcome text
    if {$outcome ne "ok"} {
        error $text
    }
    set expected [read_text $sheet_cases case_xor2.md]
    list [expr {$text eq $expected ? "as expected" : "differs:\n$text"}] \
        [regexp -all -line {^## (.*)$} $text] [lmap {- heading} [regexp -all -inline -line {^## (.*)$} $text] {set heading}] \
        [png_size [file join $folder sheet case_xor2.png]]
} -cleanup {
    file delete -force $folder
} -result {{as expected} 5 {Function Pins Layout Figures {Held-input disturbance}} {800 544}}

check datasheet-figures "the figures row of each corner gives the slowest arc at the datasheet point, the delays to 1 decimal, the energies to 2 and the mean leakage to 1" -setup {
    set folder [case_root]
} -body {
    lassign [write_page $folder $result] outcome text
    regexp -all -inline -line {^\| (?:tt|ss)_.*$} $text
} -cleanup {
    file delete -force $folder
} -result {{| tt_025C_1v80 | B rises, Y falls | 162.5 | 120.0 | 12.35 | 30.46 | 25.0 | 20.0 |} {| ss_100C_1v60 | A falls, Y falls | 275.0 | 201.1 | 10.01 | 25.00 | 47.5 | 35.0 |}}

check datasheet-held "the disturbance table gives each pin's worse level at each corner, A's at 1 then 0 and B's at 0 then 1" -setup {
    set folder [case_root]
} -body {
    lassign [write_page $folder $result] outcome text
    regexp -all -inline -line {^\| [AB] \| [0-9.]+ mV .*$} $text
} -cleanup {
    file delete -force $folder
} -result {{| A | 120.5 mV below the supply, held at 1, when B falls | 133.4 mV above 0 V, held at 0, when B rises |} {| B | 133.4 mV above 0 V, held at 0, when A rises | 135.9 mV below the supply, held at 1, when A rises |}}

check datasheet-pins "the pin table gives the capacitance at tt in fF to 2 decimals and the output's function" -setup {
    set folder [case_root]
} -body {
    lassign [write_page $folder $result] outcome text
    regexp -all -inline -line {^\| (?:A|B|Y|VPWR) \| (?:input|output|power) \| .*$} $text
} -cleanup {
    file delete -force $folder
} -result {{| A | input | 2.45 | 1.32 | |} {| B | input | 1.50 | 1.56 | |} {| VPWR | power | | | |} {| Y | output | | | `(A^B)` |}}

check datasheet-leakage-note "every page states the leakage at gmin = 1e-15 S with its storage nodes node-set, a kit latch beside it or not" -body {
    set plain [lindex [page_with {}] 1]
    set latch [lindex [page_with {file copy -force [file join $::project_root benches kit sky130_fd_sc_hd__dlxtp_1.views] \
        [file join $folder cells case_kit.views]}] 1]
    lmap text [list $plain $latch] {
        list [regexp {gmin\s+=\s+1e-15\s+S} $text] [regexp {node-sets\s+the\s+outputs\s+and\s+every\s+storage\s+node} $text] \
            [string match "*known:leakage_*" $text]
    }
} -result {{1 1 0} {1 1 0}}

check datasheet-swing "a cell with levels gets the locked swing of every corner, and one without gets no swing section" -body {
    set plain [lindex [page_with {}] 1]
    set levelled [lindex [page_with {
        set path [file join $folder cells case_xor2.views]
        set channel [open $path a]
        puts $channel {levels {Y {"vdd/2 - 0.02" "vdd/2 + 0.05"}}}
        close $channel
    }] 1]
    list [string match "*## Swing*" $plain] [regexp -all -line {^\| \w+ \| [0-9.]+ \| [0-9.]+ \|$} $levelled] \
        [regexp -line {^\| tt_025C_1v80 \| 0\.75 \| 1\.07 \|$} $levelled] [regexp -line {^\| sf_025C_1v80 \| 0\.87 \| 1\.17 \|$} $levelled] \
        [string match "*known:gdi_receiver_sf*" $levelled]
} -result {0 5 1 1 1}

check datasheet-leakage-orders "the mean leakage is the same for unequal states in either order" -body {
    list [format %.4f [mutrim::datasheet::mean_leakage {a 0.010 b 0.030 c 0.080} case]] \
        [format %.4f [mutrim::datasheet::mean_leakage {c 0.080 b 0.030 a 0.010} case]]
} -result {40.0000 40.0000}

check datasheet-arc-orders "the slowest arc is the greatest delay at the datasheet point whichever arc comes first" -body {
    set figures [dict get $result figures tt_025C_1v80]
    set timing [dict get $figures timing]
    set reversed [dict create]
    foreach key [lreverse [dict keys $timing]] {
        dict set reversed $key [dict get $timing $key]
    }
    set swapped_figures $figures
    dict set swapped_figures timing $reversed
    list [mutrim::datasheet::slowest_arc $figures case] [mutrim::datasheet::slowest_arc $swapped_figures case]
} -result {{162.5 {B rises, Y falls}} {162.5 {B rises, Y falls}}}

check datasheet-edge-arcs "an edge arc is named by its clock's edge whatever Q does: the falling edge's Q fall, then the rising edge's Q fall" -body {
    set point [dict create row 0 column 0]
    set table {{0.3}}
    set slower {{0.4}}
    set falling [dict create datasheet [dict create point $point delay_ps 400.0] timing [dict create \
        {C Q rising_edge} [dict create rise [dict create delay $table] fall [dict create delay $table]] \
        {C Q falling_edge} [dict create rise [dict create delay $table] fall [dict create delay $slower]]]]
    set rising [dict create datasheet [dict create point $point delay_ps 400.0] timing [dict create \
        {C Q rising_edge} [dict create rise [dict create delay $table] fall [dict create delay $slower]] \
        {C Q falling_edge} [dict create rise [dict create delay $table] fall [dict create delay $table]]]]
    list [mutrim::datasheet::slowest_arc $falling case] [mutrim::datasheet::slowest_arc $rising case]
} -result {{400.0 {C falls, Q falls}} {400.0 {C rises, Q falls}}}

check datasheet-held-orders "the worst held excursion is the greater level in either order, the first of equal ones level 0" -body {
    set corners {tt {A {0 {mv 50.0} 1 {mv 70.0}}} ss {A {0 {mv 70.0} 1 {mv 50.0}}} ff {A {0 {mv 60.0} 1 {mv 60.0}}}}
    lmap corner {tt ss ff} {lrange [mutrim::datasheet::worst_held $corners $corner A] 0 1}
} -result {{70.0 1} {70.0 0} {60.0 0}}

check datasheet-delay-limit "a datasheet delay 0.009 ps from the tables' greatest passes, and one 0.011 ps from it fails naming both" -body {
    set figures [dict get $result figures tt_025C_1v80]
    dict set figures datasheet delay_ps 162.509
    set inside [lindex [mutrim::datasheet::slowest_arc $figures case] 0]
    dict set figures datasheet delay_ps 162.511
    catch {mutrim::datasheet::slowest_arc $figures case} message
    list $inside $message
} -result {162.5 {case: the greatest arc delay at the datasheet point is 162.50 ps (B rises, Y falls), but the datasheet figure says 162.51 ps}}

check datasheet-missing-kit-corner "a result without the kit cell at ss_100C_1v60 fails naming it" -body {
    page_with {dict unset result neighbour ss_100C_1v60}
} -result {fails {case_xor2: the result has no figures of the kit cell sky130_fd_sc_hd__xor2_1 at ss_100C_1v60}}

check datasheet-missing-pin-corner "a result without tt_025C_1v80 fails naming the pin table's corner" -body {
    page_with {dict unset result figures tt_025C_1v80; dict unset result neighbour tt_025C_1v80}
} -result {fails {case_xor2: the result has no figures at tt_025C_1v80, the corner of the pin table}}

check datasheet-unlocked-corner "a result at a corner that is not locked fails naming it" -body {
    page_with {dict set result figures tt_100C_1v80 [dict get $result figures tt_025C_1v80]}
} -result {fails {case_xor2: the result has figures at tt_100C_1v80, which is no locked corner}}

check datasheet-missing-energy "a result without the energy at ss_100C_1v60 fails naming it" -body {
    page_with {dict unset result figures ss_100C_1v60 datasheet energy_fj}
} -result {fails {case_xor2 at ss_100C_1v60: the result has no datasheet energy_fj}}

check datasheet-missing-kit-delay "a kit cell without its delay fails naming it" -body {
    page_with {dict unset result neighbour tt_025C_1v80 datasheet delay_ps}
} -result {fails {sky130_fd_sc_hd__xor2_1 beside case_xor2 at tt_025C_1v80: the result has no datasheet delay_ps}}

check datasheet-missing-capacitance "a result without B's fall capacitance fails naming it" -body {
    page_with {dict unset result figures tt_025C_1v80 capacitance B fall}
} -result {fails {pin B: the result has no capacitance B fall}}

check datasheet-garbled-leakage "a leakage state given as 0.0x fails naming it, and no leakage state at all fails" -body {
    list [page_with {dict set result figures tt_025C_1v80 leakage A&B 0.0x}] \
        [page_with {dict set result neighbour ss_100C_1v60 leakage {}}]
} -result {{fails {case_xor2 at tt_025C_1v80: the leakage of state A&B is not a number: '0.0x'}} {fails {sky130_fd_sc_hd__xor2_1 beside case_xor2 at ss_100C_1v60: the result has no leakage state}}}

check datasheet-missing-timing "a result with no timing arc fails" -body {
    page_with {dict set result figures ss_100C_1v60 timing {}}
} -result {fails {case_xor2 at ss_100C_1v60: the result has no timing arc}}

check datasheet-missing-gds "a missing GDS fails naming it and signoff extract" -body {
    page_with {file delete [file join $folder build extracted case_xor2.gds]}
} -result {fails {cannot read build/extracted/case_xor2.gds for the layout picture: signoff extract writes it (make extract)}}

check datasheet-failed-picture "a GDS that KLayout cannot read fails with the picture script's message" -body {
    lassign [page_with {write_text [file join $folder build extracted] case_xor2.gds "not a GDS\n"}] outcome message
    list $outcome [string match "the layout picture of case_xor2 failed: layout_picture: cannot read build/extracted/case_xor2.gds: *" $message]
} -result {fails 1}

check datasheet-stale-disturbance "disturbance figures from an older netlist fail, naming the bench" -body {
    page_with {file mtime [file join $folder build extracted case_xor2.spice] [expr {[clock seconds] - 60}]}
} -match glob -result {fails {build/disturb/disturbance.dict: the disturbance figures of case_xor2 come from another build/extracted/case_xor2.spice than the one of * UTC: run tclsh benches/disturb/run.tcl again}}

check datasheet-missing-disturbance "a missing figures file, and one without B held at 1 at ss_100C_1v60, fail" -body {
    list [page_with {file delete [file join $folder build disturb disturbance.dict]}] \
        [page_with {
            set path [file join $folder build disturb disturbance.dict]
            write_text [file dirname $path] [file tail $path] \
                [regsub -line {^\s*1 \{mv 135\.9.*\n} [read_text [file dirname $path] [file tail $path]] ""]
        }]
} -result {{fails {cannot read build/disturb/disturbance.dict (the disturbance figures: run tclsh benches/disturb/run.tcl)}} {fails {build/disturb/disturbance.dict: case_xor2 has no mv of B held at 1 at ss_100C_1v60}}}

check datasheet-widen "a condition widens under a - where no other group's condition falls, also over a level the walk never meets, and the fewest widened ones cover the group" -body {
    list [mutrim::datasheet::widen {{0 0} {0 1}} {{1 0} {1 1}}] [mutrim::datasheet::widen {{0 0}} {{1 1}}] \
        [mutrim::datasheet::widen {{0 0} {1 1}} {{0 1} {1 0}}] \
        [mutrim::datasheet::widen {{0 0 1} {0 1 1} {1 0 1} {1 1 1}} {{0 0 0} {1 1 0}}]
} -result {{{0 -}} {{- 0}} {{0 0} {1 1}} {{- - 1}}}

check datasheet-function-c2 "mu_c2_1's table has one row for each input edge in each input state, and no state column" -body {
    set model [mutrim::model::read [file join $project_root cells mu_c2_1.views]]
    mutrim::datasheet::function_table $model
} -result {{| A | B | edge | Y after |} |---|---|---|---| {| 0 | 0 | A rises | 0 |} {| 0 | 1 | A rises | 1 |} {| 1 | 0 | A falls | 0 |} {| 1 | 1 | A falls | 1 |} {| 0 | 0 | B rises | 0 |} {| 1 | 0 | B rises | 1 |} {| 0 | 1 | B falls | 0 |} {| 1 | 1 | B falls | 1 |}}

check datasheet-function-cplat "mu_cplat_1's table needs the latches' state, because its inputs and edge alone do not tell Q" -body {
    set model [mutrim::model::read [file join $project_root cells mu_cplat_1.views]]
    set lines [mutrim::datasheet::function_table $model]
    list [lindex $lines 0] [expr {[llength $lines] - 2}]
} -result {{| C | D | P | U (state) | L (state) | edge | Q after | Cd after | Pd after |} 28}

check datasheet-function-walks "every transition of each cell's walk has a row with its outputs after, and no row covers one with other outputs" -body {
    set problems {}
    foreach path [lsort [glob [file join $project_root cells *.views]]] {
        set model [mutrim::model::read $path]
        set lines [lrange [mutrim::datasheet::function_table $model] 2 end]
        set rows [lmap line $lines {lrange [split [string trim $line |] |] 0 end}]
        set names [dict get $model inputs]
        set with_state [string match "*(state)*" [lindex [mutrim::datasheet::function_table $model] 0]]
        if {$with_state} {
            lappend names {*}[dict get $model state]
        }
        foreach transition [mutrim::datasheet::transitions $model] {
            set values [lmap name $names {
                expr {[dict exists $transition inputs $name] ? [dict get $transition inputs $name] : [dict get $transition state $name]}
            }]
            set edge "[dict get $transition pin] [expr {[dict get $transition edge] eq "rise" ? "rises" : "falls"}]"
            set after [dict values [dict get $transition after]]
            set found 0
            foreach row $rows {
                set cells [lmap cell $row {string trim $cell}]
                set condition [lrange $cells 0 [expr {[llength $names] - 1}]]
                if {[lindex $cells [llength $names]] ne $edge || ![mutrim::datasheet::covers $condition $values]} {
                    continue
                }
                if {[lrange $cells [expr {[llength $names] + 1}] end] eq $after} {
                    set found 1
                } else {
                    lappend problems "[file tail $path]: the row '$row' covers $edge from $values, which gives $after"
                }
            }
            if {!$found} {
                lappend problems "[file tail $path]: no row gives $edge from $values"
            }
        }
    }
    set problems
} -result {}

check datasheet-kit-lef "the kit cell's area comes from its own macro in the kit's LEF, 3.22 by 2.72 um" -body {
    format %.4f [mutrim::datasheet::lef_area [mutrim::datasheet::kit_lef] sky130_fd_sc_hd__xor2_1]
} -result 8.7584

check datasheet-commit "a folder that is no git checkout is named so as the run's commit" -setup {
    set folder [exec mktemp -d]
} -body {
    mutrim::spice::run_commit $folder
} -cleanup {
    file delete -force $folder
} -match glob -result {none: tmp.* is not a git checkout}

tcltest::cleanupTests
