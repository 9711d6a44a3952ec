# Schematic build tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set build {make --no-print-directory layout CELL=mu_exor2_1}

check schematic-missing "a cell with no schematic fails naming cells/CELL.spice" -setup {
    set folder [project_copy]
} -body {
    fails_with $folder {{cells/mu_nokit_1.spice: no such file}} tclsh tcl/schematic.tcl mu_nokit_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check sizes-unknown-device "a sizes line naming a device the schematic lacks fails naming it" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 unknown_device
} -body {
    fails_with $folder {{sizes/mu_exor2_1.sizes:3: device MNX is not in cells/mu_exor2_1.spice}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check sizes-off-grid "a width 0.001 um off the 0.005 um grid fails" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 off_grid
} -body {
    fails_with $folder {{sizes/mu_exor2_1.sizes:2: device MNO width 0.421 um is not on the 0.005 um grid}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check sizes-pfet-below-least "a pfet_01v8 at 0.415 um, under the least 0.42 um, fails" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 pfet_below_least
} -body {
    fails_with $folder {{sizes/mu_exor2_1.sizes:2: device MPT width 0.415 um is below the kit's least width 0.42 um for sky130_fd_pr__pfet_01v8}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check sizes-nfet-below-least "an nfet_01v8 at 0.355 um, under the least 0.36 um, fails" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 nfet_below_least
} -body {
    fails_with $folder {{sizes/mu_exor2_1.sizes:2: device MNO width 0.355 um is below the kit's least width 0.36 um for sky130_fd_pr__nfet_01v8}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check sizes-nfet-special "an nfet_01v8 at 0.415 um, which would be special_nfet_01v8, fails as not supported yet" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 nfet_special
} -body {
    fails_with $folder {{sizes/mu_exor2_1.sizes:2: device MNO width 0.415 um} {sky130_fd_pr__special_nfet_01v8, which Mutrim does not support yet}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check sizes-not-a-number "a width that is not a number fails" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 not_a_number
} -body {
    fails_with $folder {{sizes/mu_exor2_1.sizes:2: device MNO width 'wide' is not a number in um}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check sizes-garbled "a line that is not DEVICE WIDTH_UM fails" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 garbled
} -body {
    fails_with $folder {{sizes/mu_exor2_1.sizes:2: cannot read 'MNO = 0.42': a line is DEVICE WIDTH_UM}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check sizes-duplicate "a device given twice fails naming both lines" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 duplicate
} -body {
    fails_with $folder {{sizes/mu_exor2_1.sizes:4: device MNO is given twice (first on line 2)}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check schematic-no-parameter "a device line whose {w_...} has no parameter fails naming the line" -setup {
    set folder [project_copy]
    edit_pattern $folder cells/mu_exor2_1.spice { w_MNO=\S+} ""
} -body {
    set line [line_of $folder cells/mu_exor2_1.spice XMNO]
    fails_with $folder [list "cells/mu_exor2_1.spice:$line: device XMNO has w={w_MNO}, but the .subckt has no parameter w_MNO"] {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check schematic-start-off-grid "a start width off the grid in the schematic fails naming the line" -setup {
    set folder [project_copy]
    edit_pattern $folder cells/mu_exor2_1.spice {w_MNA=\S+} w_MNA=0.421
} -body {
    set line [line_of $folder cells/mu_exor2_1.spice w_MNA=]
    fails_with $folder [list "cells/mu_exor2_1.spice:$line: parameter w_MNA width 0.421 um is not on the 0.005 um grid"] {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check schematic-unread-line "a schematic line of an unexpected kind fails naming the line" -setup {
    set folder [project_copy]
    edit_text $folder cells/mu_exor2_1.spice ".ends" "R1 A B 1k\n.ends"
} -body {
    set line [line_of $folder cells/mu_exor2_1.spice "R1 A B 1k"]
    fails_with $folder [list "cells/mu_exor2_1.spice:$line: cannot read this line"] {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check schematic-sized "a sizes value replaces the start width in build/cells" -setup {
    set folder [project_copy]
    use_sizes $folder mu_exor2_1 stretch
} -body {
    lassign [run_in $folder tclsh tcl/schematic.tcl mu_exor2_1] status output
    set expected [dict replace [start_widths $folder mu_exor2_1] MNO 0.84]
    set netlist [read_text $folder build/cells/mu_exor2_1.spice]
    list $status \
        [same_widths [built_widths $folder mu_exor2_1] $expected] \
        [regexp {^\* Generated by tcl/schematic.tcl from cells/mu_exor2_1.spice and sizes/mu_exor2_1.sizes} $netlist]
} -cleanup {
    file delete -force $folder
} -result {0 1 1}

tcltest::cleanupTests
