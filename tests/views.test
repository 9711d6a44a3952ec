# mutrim views tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
foreach package {cell spice liberty cdl verilog views} {
    source [file join $project_root tcl $package.tcl]
}

set views_cases [file join $cases views]
set kit_cdl [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd cdl sky130_fd_sc_hd.cdl]

# Copy the project for bin/mutrim
proc views_copy {} {
    return [project_copy bin signoff lib tests/cases/views]
}

# Stand in for make layout and make extract
#
# The extracted netlist gets a later time than the layout, as make extract leaves it.
proc stand_in_build {folder cell} {
    lassign [run_in $folder tclsh tcl/schematic.tcl $cell] status output
    if {$status != 0} {
        error "tcl/schematic.tcl $cell failed: $output"
    }
    file mkdir [file join $folder build mag] [file join $folder build extracted]
    set layout [file join $folder build mag $cell.mag]
    set netlist [file join $folder build extracted $cell.spice]
    file copy [file join $folder cells $cell.mag] $layout
    file copy [file join $folder build cells $cell.spice] $netlist
    set now [clock seconds]
    file mtime $layout [expr {$now - 10}]
    file mtime $netlist $now
}

# Install the characteriser stand-in
proc use_stand_in {folder} {
    file copy -force [file join $::views_cases characterise.tcl] [file join $folder tcl characterise.tcl]
}

# Run a procedure in a copy
#
# Returns its result, or "error: MESSAGE" for an input error.
proc in_copy {folder script} {
    set here [pwd]
    cd $folder
    set failed [catch {uplevel 1 $script} result options]
    cd $here
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "MUTRIM"} {
            return -options $options $result
        }
        return "error: $result"
    }
    return $result
}

# Expect an input error
proc error_with {result messages} {
    if {[string first "error: " $result] != 0} {
        return "no error; the result was: $result"
    }
    foreach message $messages {
        if {[string first $message $result] < 0} {
            return "the error lacks '$message': $result"
        }
    }
    return "failed as expected"
}

# Read the specify paths of a Verilog view
proc specify_paths {folder path} {
    return [regexp -all -inline -line {^\s*\(\w+ => \w+\) = \([^)]*\);} [read_text $folder $path]]
}

# Write a case Liberty with a change
proc changed_case {folder case old new} {
    file mkdir [file join $folder cases]
    set target [file join $folder cases $case]
    write_text $folder cases/$case [string map [list $old $new] [read_text $::views_cases $case]]
    if {[read_text $folder cases/$case] eq [read_text $::views_cases $case]} {
        error "$case has no '$old' to change"
    }
    return $target
}

# Input errors, through bin/mutrim

check views-help "bin/mutrim help prints the usage and passes" -body {
    lassign [run_in $project_root bin/mutrim help] status output
    list $status [string match "usage: mutrim views CELL *" $output]
} -result {0 1}

check views-no-kit "bin/mutrim without PDK_ROOT fails before starting Magic" -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    fails_with $project_root {{mutrim: PDK_ROOT is not set}} bin/mutrim views mu_c2_1
} -cleanup {
    set env(PDK_ROOT) $saved
} -result "failed as expected"

check views-no-cell "mutrim views of a cell with no files fails with the no-cell message" -setup {
    set folder [views_copy]
} -body {
    fails_with $folder {{mutrim views mu_nokit_1: error: no cell mu_nokit_1: cells/mu_nokit_1.mag is missing}} \
        bin/mutrim views mu_nokit_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check views-unlisted "a cell with sources that the library does not list fails" -setup {
    set folder [views_copy]
    foreach extension {mag spice v} {
        file copy [file join $folder cells mu_exor2_1.$extension] [file join $folder cells mu_spare_1.$extension]
    }
} -body {
    fails_with $folder {{no cell mu_spare_1 in the library: the cells line of [library] in signoff/mutrim.toml does not list it}} \
        bin/mutrim views mu_spare_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check views-no-layout "a cell not built fails, naming make layout" -setup {
    set folder [views_copy]
} -body {
    fails_with $folder {{build/mag/mu_c2_1.mag is missing: run make layout CELL=mu_c2_1 first}} \
        bin/mutrim views mu_c2_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check views-no-extract "a cell not extracted fails, naming make extract" -setup {
    set folder [views_copy]
    stand_in_build $folder mu_c2_1
    file delete [file join $folder build extracted mu_c2_1.spice]
} -body {
    fails_with $folder {{build/extracted/mu_c2_1.spice is missing: run make extract first}} \
        bin/mutrim views mu_c2_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check views-stale-extract "an extracted netlist older than the layout fails" -setup {
    set folder [views_copy]
    stand_in_build $folder mu_c2_1
    file mtime [file join $folder build extracted mu_c2_1.spice] [expr {[clock seconds] - 20}]
} -body {
    fails_with $folder {{build/extracted/mu_c2_1.spice is older than build/mag/mu_c2_1.mag: run make extract first}} \
        bin/mutrim views mu_c2_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check views-no-devices "an extracted netlist with no devices fails" -setup {
    set folder [views_copy]
    stand_in_build $folder mu_c2_1
    set netlist [file join $folder build extracted mu_c2_1.spice]
    file copy -force [file join $views_cases no_devices.spice] $netlist
    file mtime $netlist [clock seconds]
} -body {
    fails_with $folder {{build/extracted/mu_c2_1.spice has no devices}} bin/mutrim views mu_c2_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check views-unknown-corner "a corner that is not locked fails, naming the locked corners" -setup {
    set folder [views_copy]
} -body {
    fails_with $folder {{no locked corner tt_025C_1v70; the corners are tt_025C_1v80, ss_100C_1v60}} \
        bin/mutrim views mu_c2_1 -corners tt_025C_1v80,tt_025C_1v70
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check views-no-tt "corners without tt_025C_1v80 fail, since its Liberty gives the Verilog delays" -setup {
    set folder [views_copy]
} -body {
    fails_with $folder {{the corners must include tt_025C_1v80}} bin/mutrim views mu_c2_1 -corners ss_100C_1v60
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check views-usage "an unknown option and an unknown command fail with the usage line" -setup {
    set folder [views_copy]
} -body {
    list [fails_with $folder {{mutrim views mu_c2_1: error: usage: mutrim views CELL}} bin/mutrim views mu_c2_1 -speed 2] \
        [fails_with $folder {{mutrim size mu_c2_1: error: unknown command 'size'; usage: mutrim views CELL}} bin/mutrim size mu_c2_1]
} -cleanup {
    file delete -force $folder
} -result {{failed as expected} {failed as expected}}

check views-magic-stops "a run whose script stops before the status file fails" -setup {
    set folder [views_copy]
    write_text $folder tcl/mutrim.tcl "quit -noprompt\n"
} -body {
    fails_with $folder {{mutrim views mu_c2_1: Magic stopped before tcl/mutrim.tcl wrote build/log/mutrim.views.mu_c2_1.status}} \
        bin/mutrim views mu_c2_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

# A whole run, with the characteriser stand-in

check views-writes "mutrim views writes the CDL, LEF, Liberty and Verilog views of mu_c2_1" -setup {
    set folder [views_copy]
    stand_in_build $folder mu_c2_1
    use_stand_in $folder
} -body {
    set outcome [passes $folder bin/mutrim views mu_c2_1 -corners tt_025C_1v80,ss_100C_1v60 -jobs 2]
    set views build/views/mu_c2_1
    set lef [split [read_text $folder $views/mu_c2_1.lef] \n]
    set committed [split [read_text $folder lib/lef/mu_c2_1.lef] \n]
    list $outcome \
        [lsort [glob -tails -directory [file join $folder $views] *]] \
        [read_text $folder build/runs/views-mu_c2_1/arguments] \
        [lindex $lef 0] \
        [expr {[lrange $lef 1 end] eq [lrange $committed 1 end]}] \
        [specify_paths $folder $views/mu_c2_1.v] \
        [lindex [split [read_text $folder build/log/mutrim.views.mu_c2_1.status] \n] end-1]
} -cleanup {
    file delete -force $folder
} -result [list passed \
    {mu_c2_1.cdl mu_c2_1.lef mu_c2_1.md mu_c2_1.v mu_c2_1__ss_100C_1v60.lib mu_c2_1__tt_025C_1v80.lib} \
    "mu_c2_1 {tt_025C_1v80 ss_100C_1v60} build/views/mu_c2_1 build/runs/views-mu_c2_1 2\n" \
    "# Generated by mutrim views (tcl/views.tcl, Magic's lef write and tcl/lef.tcl's contact cuts) from build/mag/mu_c2_1.mag" \
    1 \
    {{        (A => Y) = (0.2300, 0.1300);} {        (B => Y) = (0.2310, 0.1310);}} \
    "mutrim views mu_c2_1: ok"]

check views-liberty-missing "a corner whose Liberty the characteriser did not write fails" -setup {
    set folder [views_copy]
    stand_in_build $folder mu_c2_1
    use_stand_in $folder
    edit_text $folder tcl/characterise.tcl "variable skip {}" "variable skip {ss_100C_1v60}"
} -body {
    fails_with $folder {{the characteriser wrote no build/views/mu_c2_1/mu_c2_1__ss_100C_1v60.lib}} \
        bin/mutrim views mu_c2_1 -corners tt_025C_1v80,ss_100C_1v60
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

# CDL view

check cdl-c2 "the CDL of mu_c2_1 holds its 16 devices once each, its ports in order and the kit's model names" -setup {
    set folder [project_copy]
    run_in $folder tclsh tcl/schematic.tcl mu_c2_1
} -body {
    set count [in_copy $folder {mutrim::cdl::write mu_c2_1 build/cells/mu_c2_1.spice cells/mu_c2_1.v out/mu_c2_1.cdl}]
    set lines [split [string trim [read_text $folder out/mu_c2_1.cdl]] \n]
    set devices [lsearch -all -inline -regexp $lines {^M}]
    set schematic [read_text $folder build/cells/mu_c2_1.spice]

    # Compare each device with the schematic's line
    set problems {}
    foreach device $devices {
        lassign $device name d g s b model m w l mult
        set name [string range $name 1 end]
        if {![regexp -line "^X$name $d $g $s $b sky130_fd_pr__$model w=(\\S+) l=(\\S+)$" $schematic -> sw sl]} {
            lappend problems "$name: no schematic line X$name $d $g $s $b sky130_fd_pr__$model"
        } elseif {$w ne "w=$sw" || $l ne "l=$sl" || $m ne "m=1" || $mult ne "mult=1"} {
            lappend problems "$name: $device against w=$sw l=$sl"
        }
    }
    set names [lsort [lmap device $devices {string range [lindex $device 0] 1 end}]]
    set schematic_names [lsort [lmap name [regexp -all -inline -line {^X\S+} $schematic] {string range $name 1 end}]]

    # Check the model names against the kit's
    set kit_models [lsort -unique [regexp -all -inline -line {^M\S+ \S+ \S+ \S+ \S+ (\S+)} [read_text / [string range $kit_cdl 1 end]]]]
    set models [lsort -unique [lmap device $devices {lindex $device 5}]]
    list $count [llength $devices] [expr {$names eq $schematic_names}] $problems \
        [lindex $lines 3] [lindex $lines 4] [lindex $lines end] $models \
        [expr {"nfet_01v8" in $kit_models && "pfet_01v8_hvt" in $kit_models}] \
        [string match "* mu_c2_1: generated by mutrim views (tcl/cdl.tcl) from build/cells/mu_c2_1.spice*" [lindex $lines 0]]
} -cleanup {
    file delete -force $folder
} -result [list 16 16 1 {} \
    {.SUBCKT mu_c2_1 A B VGND VNB VPB VPWR Y} \
    {*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O} \
    .ENDS {nfet_01v8 pfet_01v8 pfet_01v8_hvt} 1 1]

check cdl-unreadable "a schematic line the CDL writer cannot read fails naming file and line" -setup {
    set folder [project_copy]
    run_in $folder tclsh tcl/schematic.tcl mu_c2_1
    edit_text $folder build/cells/mu_c2_1.spice "XMNO " "R1 X Y 1k\nXMNO "
} -body {
    set line [line_of $folder build/cells/mu_c2_1.spice "R1 X Y 1k"]
    error_with [in_copy $folder {mutrim::cdl::write mu_c2_1 build/cells/mu_c2_1.spice cells/mu_c2_1.v out/mu_c2_1.cdl}] \
        [list "build/cells/mu_c2_1.spice:$line: cannot read this line"]
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check cdl-unknown-model "a device whose model has no kit CDL name fails naming file and line" -setup {
    set folder [project_copy]
    run_in $folder tclsh tcl/schematic.tcl mu_c2_1
    edit_text $folder build/cells/mu_c2_1.spice "XMNO Y X VGND VNB sky130_fd_pr__nfet_01v8" "XMNO Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5"
} -body {
    set line [line_of $folder build/cells/mu_c2_1.spice "XMNO "]
    error_with [in_copy $folder {mutrim::cdl::write mu_c2_1 build/cells/mu_c2_1.spice cells/mu_c2_1.v out/mu_c2_1.cdl}] \
        [list "build/cells/mu_c2_1.spice:$line: device XMNO has model sky130_fd_pr__nfet_g5v0d10v5, which has no kit CDL name"]
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check cdl-port-mismatch "a schematic port that the model lacks fails" -setup {
    set folder [project_copy]
    run_in $folder tclsh tcl/schematic.tcl mu_c2_1
    edit_text $folder cells/mu_c2_1.v "    input  B,\n" ""
} -body {
    error_with [in_copy $folder {mutrim::cdl::write mu_c2_1 build/cells/mu_c2_1.spice cells/mu_c2_1.v out/mu_c2_1.cdl}] \
        {{cells/mu_c2_1.v: module mu_c2_1 has no port B, which build/cells/mu_c2_1.spice has}}
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

# Verilog view

foreach {order case} {first pair_greater_first.lib second pair_greater_second.lib} {
    check verilog-greater-$order "each specify delay is the greater of two timing groups, the greater $order" -setup {
        set folder [project_copy]
    } -body {
        set count [in_copy $folder [list mutrim::verilog::write mu_c2_1 cells/mu_c2_1.v [file join $views_cases $case] out/mu_c2_1.v]]
        set text [read_text $folder out/mu_c2_1.v]
        list $count [specify_paths $folder out/mu_c2_1.v] \
            [string match "// Generated by mutrim views (tcl/verilog.tcl) from cells/mu_c2_1.v and *$case;*" $text] \
            [regexp {\n    endspecify\nendmodule\n$} $text]
    } -cleanup {
        file delete -force $folder
    } -result {2 {{        (A => Y) = (0.3200, 0.1800);} {        (B => Y) = (0.2500, 0.1100);}} 1 1}
}

check verilog-missing-liberty "a missing Liberty fails" -setup {
    set folder [project_copy]
} -body {
    error_with [in_copy $folder {mutrim::verilog::write mu_c2_1 cells/mu_c2_1.v build/views/mu_c2_1/mu_c2_1__tt_025C_1v80.lib out/mu_c2_1.v}] \
        {{build/views/mu_c2_1/mu_c2_1__tt_025C_1v80.lib: no such Liberty file}}
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

set first_rise_row {"0.3000000000, 0.3200000000, 0.3600000000, 0.4200000000"}
set garbled_cases [list \
    count $first_rise_row {"0.3000000000, 0.3200000000, 0.3600000000"} \
        {cell_rise has a row of 3 values for 4 entries of index_2} \
    number $first_rise_row {"0.3000000000, 0.32OO000000, 0.3600000000, 0.4200000000"} \
        {cell_rise values holds '0.32OO000000', which is not a number} \
    rows "$first_rise_row, \\" "\\" \
        {cell_rise has 3 rows of values for 4 entries of index_1} \
    cut "                related_pin : \"B\";" "" \
        {the timing group of pin Y needs one related_pin} \
    template {variable_1 : "input_net_transition";} {variable_1 : "related_pin_transition";} \
        {cell_rise uses template 'del_1_4_4' with variables related_pin_transition total_output_net_capacitance} \
    negative {"0.1300000000, 0.1400000000, 0.1800000000, 0.2300000000"} {"0.1300000000, -0.1400000000, 0.1800000000, 0.2300000000"} \
        {cell_fall is negative (-0.1400000000 ns) at the grid point}]
foreach {name old new message} $garbled_cases {
    check verilog-garbled-$name "a Liberty garbled so ($name) fails naming its line" -setup {
        set folder [project_copy]
        set case [changed_case $folder pair_greater_first.lib $old $new]
    } -body {
        error_with [in_copy $folder [list mutrim::verilog::write mu_c2_1 cells/mu_c2_1.v $case out/mu_c2_1.v]] \
            [list "$case:" $message]
    } -cleanup {
        file delete -force $folder
    } -result "failed as expected"
}

check verilog-missing-table "a timing group without its cell_fall table fails" -setup {
    set folder [project_copy]
    set text [read_text $views_cases pair_greater_first.lib]
    set start [string first "                cell_fall (" $text]
    set end [string first "                cell_rise (" $text]
    file mkdir [file join $folder cases]
    write_text $folder cases/no_fall.lib [string replace $text $start $end-1]
} -body {
    error_with [in_copy $folder {mutrim::verilog::write mu_c2_1 cells/mu_c2_1.v cases/no_fall.lib out/mu_c2_1.v}] \
        {{cases/no_fall.lib:} {the timing group has no cell_fall table}}
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check verilog-other-cell "a Liberty without the cell fails" -setup {
    set folder [project_copy]
} -body {
    error_with [in_copy $folder [list mutrim::verilog::write mu_c2b_1 cells/mu_c2b_1.v [file join $views_cases pair_greater_first.lib] out/mu_c2b_1.v]] \
        {{holds 0 cell groups named mu_c2b_1, not one}}
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

# Liberty merge

check merge-two "merging two single-cell libraries gives one library with both cells, in the order given" -setup {
    set folder [project_copy]
} -body {
    set a [file join $views_cases merge_a.lib]
    set b [file join $views_cases merge_b.lib]
    set results {}
    foreach {order sources} [list ab [list $a $b] ba [list $b $a]] {
        set names [in_copy $folder [list mutrim::views::merge out/$order.lib mutrim__tt_025C_1v80 $sources]]
        set merged [mutrim::liberty::parse [file join $folder out/$order.lib]]
        lappend results $names [lindex [dict get $merged library] 2] \
            [lmap cell [mutrim::liberty::cells $merged] {lindex $cell 2}] \
            [llength [mutrim::liberty::groups [lindex [dict get $merged library] 4] operating_conditions]]
    }
    set results
} -cleanup {
    file delete -force $folder
} -result {{mu_c2_1 mu_exor2_1} mutrim__tt_025C_1v80 {mu_c2_1 mu_exor2_1} 1 {mu_exor2_1 mu_c2_1} mutrim__tt_025C_1v80 {mu_exor2_1 mu_c2_1} 1}

check merge-unequal "libraries whose headers differ do not merge, in either order" -setup {
    set folder [project_copy]
} -body {
    set a [file join $views_cases merge_a.lib]
    set other [file join $views_cases merge_other.lib]
    list [error_with [in_copy $folder [list mutrim::views::merge out/x.lib x [list $a $other]]] \
            [list "the header of $other differs from that of $a by more than the library's name"]] \
        [error_with [in_copy $folder [list mutrim::views::merge out/x.lib x [list $other $a]]] \
            [list "the header of $a differs from that of $other by more than the library's name"]] \
        [file exists [file join $folder out x.lib]]
} -cleanup {
    file delete -force $folder
} -result {{failed as expected} {failed as expected} 0}

check merge-garbled "a library cut short, one of two cells and a cell given twice do not merge" -setup {
    set folder [project_copy]
    set a [file join $views_cases merge_a.lib]
    set text [read_text $views_cases merge_a.lib]
    file mkdir [file join $folder cases]
    write_text $folder cases/cut.lib [string range $text 0 [string first "        pin (\"Y\")" $text]-1]
    in_copy $folder [list mutrim::views::merge cases/two.lib x [list $a [file join $views_cases merge_b.lib]]]
} -body {
    list [error_with [in_copy $folder {mutrim::views::merge out/x.lib x cases/cut.lib}] {{cases/cut.lib:} {the file ends inside a group}}] \
        [error_with [in_copy $folder {mutrim::views::merge out/x.lib x cases/two.lib}] {{cases/two.lib holds 2 cell groups; a single-cell library holds one}}] \
        [error_with [in_copy $folder [list mutrim::views::merge out/x.lib x [list $a $a]]] {{cell mu_c2_1 comes twice}}]
} -cleanup {
    file delete -force $folder
} -result {{failed as expected} {failed as expected} {failed as expected}}

# The fall table's indexes are out of order on purpose: 0.05 ns is the row nearest 0.1 ns and
# 0.09 ns the column, which picks 0.52 where the first point would give 0.41.
check verilog-checks-grid "setup and hold take each table's value at the grid point nearest 0.1 ns on both pins" -body {
    mutrim::verilog::checks [file join $views_cases latch_checks.lib] case_latch
} -result {{D C negedge posedge 0.11 -0.11} {D C negedge negedge 0.52 -0.41}}

tcltest::cleanupTests
