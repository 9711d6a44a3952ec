# User flow tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Locate the libraries
set library_folder [file join $project_root lib]
if {[info exists env(MUTRIM_LIB_DIR)]} {
    set library_folder [file join $project_root $env(MUTRIM_LIB_DIR)]
}
set dont_use_file [file join $project_root lib dont_use.mk]
set libraries {mutrim mutrim_gdi}
set corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80}
puts "library folder: $library_folder"

# Count the cells each library adds in ABC
# ABC skips the dont_use cells, which leaves mu_exor2_1 in the row library and mu_gdimux2_1
# in the GDI library.
set added_cells {mutrim 1 mutrim_gdi 1}

# Make a scratch folder
set scratch [exec mktemp -d]

# Run a tool in the scratch folder
#
# Returns the exit status and the output, standard error included. A tool killed by a
# signal, as ABC is when one of its assertions fails, gives the signal's name as its status.
# A tool that cannot start raises an error.
proc run_tool {args} {
    set here [pwd]
    cd $::scratch
    set status 0
    set failed [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$failed} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS - CHILDKILLED {
                set status [lindex $code 2]
            }
            default {
                error "could not run '[lindex $args 0]': $output"
            }
        }
    }
    return [list $status $output]
}

# Name a library file
proc library_file {folder library corner} {
    return [file join $folder ${library}__$corner.lib]
}

# Find the kit library of a corner
# The kit has no sf or fs library, so those corners use tt's.
proc kit_library {corner} {
    if {$corner in {sf_025C_1v80 fs_025C_1v80}} {
        set corner tt_025C_1v80
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__$corner.lib]
}

# Read a Liberty's cells
#
# Returns a dict of cell name -> 1 for a cell with a statetable, which holds state, or 0.
proc liberty_cells {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set starts {}
    set names {}
    foreach {whole name} [regexp -all -inline -indices \
            {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
        lappend starts [lindex $whole 0]
        lappend names [string range $text {*}$name]
    }
    if {[llength $names] == 0} {
        error "$path has no cell"
    }
    lappend starts [string length $text]
    set cells [dict create]
    foreach name $names first [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set block [string range $text $first [expr {$next - 1}]]
        dict set cells $name [regexp {\mstatetable\s*\(} $block]
    }
    return $cells
}

# Report one library's problems
proc report {library problems} {
    if {[llength $problems] == 0} {
        puts "  [file tail $library]: ok"
    } else {
        puts "  [file tail $library]: [llength $problems] problem(s)"
    }
    set named {}
    foreach problem $problems {
        lappend named "[file tail $library]: $problem"
    }
    return $named
}

# Read a library the ORFS way
#
# ORFS's synthesis reads every library twice, first as blackboxes, then with the functions
# of the cells that have them. The second read skips each state-holding cell, as it skips the
# kit's clock gates, and must import every other cell. Only the Mutrim library is read, so
# every warning is Mutrim's.
proc yosys_read_problems {library} {
    if {![file exists $library]} {
        return [list "missing"]
    }
    if {[catch {liberty_cells $library} cells]} {
        return [list $cells]
    }
    set held [llength [lsearch -all [dict values $cells] 1]]
    lassign [run_tool yosys -p [join [list \
        "read_liberty -overwrite -setattr liberty_cell -lib $library" \
        "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $library"] \
        "; "]] status output
    set problems {}
    if {$status != 0} {
        lappend problems "Yosys exit status $status"
    }
    foreach line [split $output \n] {
        if {[regexp {ERROR|Warning} $line]} {
            lappend problems [string trim $line]
        }
    }
    set imported [regexp -all -inline {Imported (\d+) cell types} $output]
    if {[llength $imported] != 4} {
        lappend problems "[expr {[llength $imported] / 2}] import counts instead of 2"
    } else {
        lassign $imported - blackboxes - functions
        if {$blackboxes != [dict size $cells]} {
            lappend problems "$blackboxes blackboxes of [dict size $cells] cells"
        }
        if {$functions != [dict size $cells] - $held} {
            lappend problems "$functions functions for [expr {[dict size $cells] - $held}] stateless cells"
        }
    }
    return $problems
}

# Merge a library onto the kit's in ABC
#
# This is the read Yosys's abc pass makes with several -liberty files. ABC exits 0 even when
# it rejects a library, so its messages decide.
proc abc_merge_problems {kit library added} {
    foreach path [list $kit $library] {
        if {![file exists $path]} {
            return [list "missing $path"]
        }
    }
    lassign [run_tool yosys-abc -c "read_lib -w $kit; read_lib -m -w $library"] status output
    set problems {}
    if {$status != 0} {
        lappend problems "ABC exit status $status"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {error|cannot|assertion|has failed} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {![regexp {Updated library "[^"]+" with additional (\d+) cells from library} \
            $output - count]} {
        lappend problems "no 'Updated library' line"
    } elseif {$count != $added} {
        lappend problems "$count cells added instead of $added"
    }
    return $problems
}

# Read a library alone in ABC
#
# A Mutrim library only adds to the kit's. Alone it leaves ABC a single cell class, which ABC
# reports as unusable, so this read only shows that the library parses without a crash.
proc abc_alone_problems {library} {
    if {![file exists $library]} {
        return [list "missing"]
    }
    lassign [run_tool yosys-abc -c "read_lib -w $library"] status output
    set problems {}
    if {$status != 0} {
        lappend problems "ABC alone exit status $status"
    }
    if {[string first "Parsing finished successfully" $output] < 0} {
        lappend problems "ABC alone did not finish parsing"
    }
    if {![regexp {Library "[^"]+" from "[^"]+" has \d+ cells} $output]} {
        lappend problems "ABC alone gave no cell count"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {error|assertion|has failed|cannot find} $line]} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

# Read every library of a folder with Yosys
proc yosys_folder_problems {folder} {
    set problems {}
    foreach library $::libraries {
        foreach corner $::corners {
            set path [library_file $folder $library $corner]
            lappend problems {*}[report $path [yosys_read_problems $path]]
        }
    }
    return [join $problems \n]
}

# Cut a cell's block from a Liberty
#
# Returns the first and last index of the cell, up to the next cell or the library's end.
proc cell_span {text cell} {
    set first [string first "cell (\"$cell\")" $text]
    if {$first < 0} {
        error "no cell $cell"
    }
    if {[regexp -indices -start [expr {$first + 1}] {\n\s*cell\s*\(} $text next]} {
        return [list $first [lindex $next 0]]
    }
    return [list $first [expr {[string length $text] - 1}]]
}

# Put mu_c2_1 back in its old form
#
# The old form gave Y the function IQ, with neither an IQ pin nor dont_use. The internal pin
# and dont_use go as well: Yosys resolves IQ when it is declared as an internal pin, ABC then
# lists IQ among the inputs, and ABC skips a dont_use cell before it reads the function, so
# either one would hide the fault.
proc old_state_form {text} {
    lassign [cell_span $text mu_c2_1] first last
    set cell [string range $text $first $last]
    foreach {old new} [list \
            {state_function : "IQ";} {function : "IQ"; internal_node : "IQ";} \
            "dont_use : true;\n" ""] {
        if {[string first $old $cell] < 0} {
            error "mu_c2_1 has no '[string trim $old]'"
        }
        set cell [string map [list $old $new] $cell]
    }
    if {[regsub {\n\s*pin\s*\(\s*"IQ"\s*\)\s*\{[^\}]*\}} $cell "" cell] != 1} {
        error "mu_c2_1 has no internal pin IQ"
    }
    return [string replace $text $first $last $cell]
}

# Drop a cell's dont_use
proc without_dont_use {text cell} {
    lassign [cell_span $text $cell] first last
    set block [string range $text $first $last]
    if {[regsub {\n\s*dont_use\s*:\s*true\s*;} $block "" block] != 1} {
        error "$cell has no dont_use"
    }
    return [string replace $text $first $last $block]
}

# Read the dont-use list
proc dont_use_cells {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cells {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(export\s+)?DONT_USE_CELLS\s*\+?=(.*)$} $line - - names]} {
            if {[string index [string trimright $line] end] eq "\\"} {
                error "$path: a continued DONT_USE_CELLS line"
            }
            lappend cells {*}$names
        }
    }
    if {[llength $cells] == 0} {
        error "$path names no DONT_USE_CELLS"
    }
    return $cells
}

# Find the cells a list misses
#
# Every state-holding cell of the folder's libraries and mu_gdimux2_1, whose output does not
# restore its level, must be listed.
proc unlisted_cells {folder listed} {
    set needed {}
    foreach library $::libraries {
        foreach corner $::corners {
            dict for {cell held} [liberty_cells [library_file $folder $library $corner]] {
                if {$held} {
                    lappend needed $cell
                }
            }
        }
    }
    if {[llength $needed] == 0} {
        error "no library in $folder has a state-holding cell"
    }
    lappend needed mu_gdimux2_1
    set missing {}
    foreach cell [lsort -unique $needed] {
        if {$cell ni $listed} {
            lappend missing $cell
        }
    }
    return $missing
}

# Map the select with the tt libraries
#
# Follows ORFS: all libraries read as blackboxes and functions, a flat synth, then abc with
# every Liberty and any dont-use cells. Returns a dict of cell name -> count. The netlist is
# written as BLIF with every cell as a .subckt and wires joined by .conn, so that each line
# parses.
proc map_mux4 {dont_use} {
    set libraries [list [kit_library tt_025C_1v80] \
        [library_file $::library_folder mutrim tt_025C_1v80] \
        [library_file $::library_folder mutrim_gdi tt_025C_1v80]]
    set abc abc
    foreach library $libraries {
        append abc " -liberty $library"
    }
    foreach cell $dont_use {
        append abc " -dont_use $cell"
    }
    set netlist [file join $::scratch mux4.blif]
    file delete $netlist
    lassign [run_tool yosys -p [join [list \
        "read_liberty -overwrite -setattr liberty_cell -lib $libraries" \
        "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $libraries" \
        "read_verilog [file join $::cases flow mux4.v]" \
        "synth -top mux4 -flatten" \
        $abc \
        "opt_clean -purge" \
        "write_blif -top mux4 -icells -conn -impltf $netlist"] "; "]] status output
    if {$status != 0} {
        error "synthesis failed with exit status $status:\n$output"
    }
    set cells [dict create]
    foreach line [split [read_text $::scratch mux4.blif] \n] {
        switch -regexp -matchvar match -- $line {
            {^\.subckt (\S+)} {
                dict incr cells [lindex $match 1]
            }
            {^(#|\.model |\.inputs |\.outputs |\.conn |\.end$|$)} {}
            default {
                error "mux4.blif: unparsed line '$line'"
            }
        }
    }
    puts "  mapped: $cells"
    return $cells
}

check flow-yosys-read "Yosys reads each Mutrim library the ORFS way without an error or warning" -body {
    yosys_folder_problems $library_folder
} -result {}

check flow-yosys-missing "a folder without libraries names each of the ten as missing" -setup {
    set folder [exec mktemp -d]
} -body {
    llength [lsearch -all [split [yosys_folder_problems $folder] \n] "*: missing"]
} -cleanup {
    file delete -force $folder
} -result 10

check flow-abc-read "ABC merges each Mutrim library onto the kit's of its corner and reads it alone" -body {
    set problems {}
    foreach library $libraries {
        foreach corner $corners {
            set path [library_file $library_folder $library $corner]
            set found [abc_merge_problems [kit_library $corner] $path \
                [dict get $added_cells $library]]
            lappend found {*}[abc_alone_problems $path]
            lappend problems {*}[report $path $found]
        }
    }
    join $problems \n
} -result {}

check flow-abc-crash "a row library without mu_cplat_1's dont_use makes ABC abort, and the merge check says so" -setup {
    set row [library_file $library_folder mutrim tt_025C_1v80]
    write_text $scratch crash.lib [without_dont_use [read_text $library_folder [file tail $row]] mu_cplat_1]
} -body {
    abc_merge_problems [kit_library tt_025C_1v80] [file join $scratch crash.lib] 1
} -match glob -result "*Assertion*"

check flow-old-form-yosys "Yosys rejects a row library whose mu_c2_1 has the old function IQ" -setup {
    set row [library_file $library_folder mutrim tt_025C_1v80]
    write_text $scratch old.lib [old_state_form [read_text $library_folder [file tail $row]]]
} -body {
    yosys_read_problems [file join $scratch old.lib]
} -match glob -result "*ERROR: Can't resolve wire name IQ in mu_c2_1.*"

check flow-old-form-abc "ABC rejects a row library whose mu_c2_1 has the old function IQ" -setup {
    set row [library_file $library_folder mutrim tt_025C_1v80]
    write_text $scratch old.lib [old_state_form [read_text $library_folder [file tail $row]]]
} -body {
    set problems [abc_merge_problems [kit_library tt_025C_1v80] [file join $scratch old.lib] 1]
    expr {[string match "*cannot find var*" $problems] || [string match "*exit status*" $problems]}
} -result 1

check flow-dont-use-list "the dont-use list names every state-holding cell and mu_gdimux2_1" -body {
    unlisted_cells $library_folder [dont_use_cells $dont_use_file]
} -result {}

check flow-dont-use-short "a dont-use list without mu_cplat_1 misses it" -setup {
    write_text $scratch short.mk [string map {" mu_cplat_1" ""} [read_text $project_root lib/dont_use.mk]]
} -body {
    unlisted_cells $library_folder [dont_use_cells [file join $scratch short.mk]]
} -result mu_cplat_1

check flow-dont-use-garbled "a dont-use file without a DONT_USE_CELLS line fails" -setup {
    write_text $scratch garbled.mk "export DONT_USE = mu_c2_1\n"
} -body {
    catch {dont_use_cells [file join $scratch garbled.mk]} message
    set message
} -match glob -result "*garbled.mk names no DONT_USE_CELLS"

check flow-map-free "without the dont-use list ABC maps the four-bit select to four mu_gdimux2_1" -body {
    map_mux4 {}
} -result {mu_gdimux2_1 4}

check flow-map-dont-use "with the dont-use list ABC maps the select to kit cells only" -body {
    set cells [map_mux4 [dont_use_cells $dont_use_file]]
    if {[dict size $cells] == 0} {
        return "no cells"
    }
    lsearch -all -inline -not -glob [dict keys $cells] sky130_fd_sc_hd__*
} -result {}

# Remove the scratch folder
file delete -force $scratch

tcltest::cleanupTests
