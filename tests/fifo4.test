# fifo4 block check tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Copy the block check with the case netlist
proc block_copy {} {
    set folder [project_copy fifo4/block.tcl fifo4/fifo4.v fifo4/config.mk]
    file copy [file join $::cases fifo4 written.v] [file join $folder written.v]
    file copy [file join $::cases fifo4 report.json] [file join $folder report.json]
    return $folder
}

# Write stand-in views of the case's Mutrim cells
proc stand_in_views {folder} {
    file mkdir [file join $folder build lef] [file join $folder build gds] [file join $folder build lib]
    foreach cell {mu_c2b_1 mu_exor2_1} {
        write_text $folder build/lef/$cell.lef "MACRO $cell\n"
        write_text $folder build/gds/$cell.gds "stand-in\n"
    }
    write_text $folder build/lib/mutrim__tt_025C_1v80.lib "library (mutrim) {\n  cell (mu_c2b_1) {\n  }\n  cell (\"mu_exor2_1\") {\n  }\n  cell (mu_c2_1) {\n  }\n  cell (mu_cplat_1) {\n  }\n}\n"
    write_text $folder build/lib/mutrim_gdi__tt_025C_1v80.lib "library (mutrim_gdi) {\n  cell (mu_gdimux2_1) {\n  }\n}\n"
}

check fifo4-kept-same "a routed netlist with every instance and cell passes" -setup {
    set folder [block_copy]
    file copy [file join $folder written.v] [file join $folder routed.v]
} -body {
    lassign [run_in $folder tclsh fifo4/block.tcl kept written.v routed.v] status output
    list $status $output
} -cleanup {
    file delete -force $folder
} -result {0 {fifo4: routed.v keeps all 3 instances of written.v, each with its own cell}}

check fifo4-kept-resized "a resized instance fails naming it and both cells" -setup {
    set folder [block_copy]
    write_text $folder routed.v [string map {and2b_1 and2b_2} [read_text $folder written.v]]
} -body {
    fails_with $folder {{gate_1 is sky130_fd_sc_hd__and2b_2, not sky130_fd_sc_hd__and2b_1}} \
        tclsh fifo4/block.tcl kept written.v routed.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-kept-buffered "an added buffer fails naming it" -setup {
    set folder [block_copy]
    write_text $folder routed.v [string map {"endmodule" "    sky130_fd_sc_hd__buf_2 rebuffer_1 (.A(n2), .X(n3));\nendmodule"} [read_text $folder written.v]]
} -body {
    fails_with $folder {{rebuffer_1 (sky130_fd_sc_hd__buf_2) was added}} \
        tclsh fifo4/block.tcl kept written.v routed.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-kept-removed "a removed instance fails naming it" -setup {
    set folder [block_copy]
    edit_pattern $folder written.v {^.*encode_1.*$} {}
    file rename [file join $folder written.v] [file join $folder routed.v]
    file copy [file join $::cases fifo4 written.v] [file join $folder written.v]
} -body {
    fails_with $folder {{encode_1 (mu_exor2_1) is missing}} tclsh fifo4/block.tcl kept written.v routed.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-kept-no-routed "a missing routed netlist fails naming it" -setup {
    set folder [block_copy]
} -body {
    fails_with $folder {{no netlist routed.v}} tclsh fifo4/block.tcl kept written.v routed.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-kept-empty "a netlist with no cell instance fails" -setup {
    set folder [block_copy]
    write_text $folder routed.v "module case_block;\nendmodule\n"
} -body {
    fails_with $folder {{routed.v: no instance of a Mutrim or kit cell}} tclsh fifo4/block.tcl kept written.v routed.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-inputs-present "every Mutrim cell with LEF, GDS and Liberty passes, naming each" -setup {
    set folder [block_copy]
    stand_in_views $folder
} -body {
    lassign [run_in $folder tclsh fifo4/block.tcl inputs written.v] status output
    list $status $output
} -cleanup {
    file delete -force $folder
} -result {0 {fifo4: mu_c2b_1: 1 instances; build/lef/mu_c2b_1.lef, build/gds/mu_c2b_1.gds, build/lib/mutrim__tt_025C_1v80.lib
fifo4: mu_exor2_1: 1 instances; build/lef/mu_exor2_1.lef, build/gds/mu_exor2_1.gds, build/lib/mutrim__tt_025C_1v80.lib}}

check fifo4-inputs-no-lef "a missing LEF fails naming the file and the instance" -setup {
    set folder [block_copy]
    stand_in_views $folder
    file delete [file join $folder build lef mu_exor2_1.lef]
} -body {
    fails_with $folder {{no LEF build/lef/mu_exor2_1.lef for mu_exor2_1, used by encode_1}} \
        tclsh fifo4/block.tcl inputs written.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-inputs-no-liberty-file "a missing Liberty file fails naming it" -setup {
    set folder [block_copy]
    stand_in_views $folder
    file delete [file join $folder build lib mutrim_gdi__tt_025C_1v80.lib]
} -body {
    fails_with $folder {{no Liberty build/lib/mutrim_gdi__tt_025C_1v80.lib}} tclsh fifo4/block.tcl inputs written.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-inputs-no-liberty-cell "a Liberty without one of the cells fails naming the cell and the files" -setup {
    set folder [block_copy]
    stand_in_views $folder
    edit_text $folder build/lib/mutrim__tt_025C_1v80.lib {cell ("mu_exor2_1")} {cell ("mu_exor2_2")}
} -body {
    fails_with $folder {{no Liberty of mu_exor2_1, used by encode_1, in build/lib/mutrim__tt_025C_1v80.lib or build/lib/mutrim_gdi__tt_025C_1v80.lib}} \
        tclsh fifo4/block.tcl inputs written.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-make-no-lef "make fifo4 with a missing LEF of a cell that the netlist uses stops naming the file, before the flow" -setup {
    set folder [block_copy]
    file copy [file join $project_root scripts] $folder
    stand_in_views $folder
    foreach cell {mu_c2_1 mu_cplat_1 mu_gdimux2_1} {
        write_text $folder build/lef/$cell.lef "MACRO $cell\n"
        write_text $folder build/gds/$cell.gds "stand-in\n"
    }
    file delete [file join $folder build lef mu_cplat_1.lef]
} -body {
    list [fails_with $folder {{no LEF build/lef/mu_cplat_1.lef for mu_cplat_1, used by latch_1_0}} make fifo4] \
        [file exists [file join $folder build fifo4]]
} -cleanup {
    file delete -force $folder
} -result {{failed as expected} 0}

check fifo4-summary "the final report's figures print with the utilisation in per cent" -setup {
    set folder [block_copy]
} -body {
    lassign [run_in $folder tclsh fifo4/block.tcl summary report.json] status output
    list $status $output
} -cleanup {
    file delete -force $folder
} -result {0 {fifo4: 105 cells with taps, 1128.6 um2 of cells in a core of 4692.0 um2 (utilisation 24.1 %), die 6400.0 um2}}

check fifo4-summary-missing-figure "a report without the core area fails naming the figure" -setup {
    set folder [block_copy]
    edit_pattern $folder report.json {^.*core__area.*$} {}
} -body {
    fails_with $folder {{report.json has no figure finish__design__core__area}} tclsh fifo4/block.tcl summary report.json
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check fifo4-usage "an unknown subcommand fails with the usage" -setup {
    set folder [block_copy]
} -body {
    fails_with $folder {{usage: tclsh fifo4/block.tcl inputs NETLIST}} tclsh fifo4/block.tcl route written.v
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

tcltest::cleanupTests
