# DRC frame tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl frame.tcl]

set build {make --no-print-directory layout CELL=mu_exor2_1}
set frame_cases [file join $cases frame]

# Install a layout case
#
# Each case is mu_exor2_1 as redrawn with one change. hole_top drops the
# 0.38 um strip of hvtp over its hole, so the hole reaches the top edge.
# hole_narrow and hole_least cut a second notch, 0.375 and 0.38 um wide and
# 0.5 um tall, up into hvtp from its lower edge at x = 2.5 um, where no gate
# is near, because a hole over a standard-Vt pfet needs 0.51 um and the gate
# check refuses hvtp nearer to a standard-Vt gate than 0.18 um. pdiff_edge widens the output pfet's
# diffusion to 0.13 um from the right edge.
proc use_layout {folder case} {
    file copy -force [file join $::frame_cases mu_exor2_1.$case.mag] \
        [file join $folder cells mu_exor2_1.mag]
}

# Keep the error lines of a frame run
proc error_lines {output} {
    return [join [regexp -all -inline -line {^frame mu_exor2_1: .*, by (?:Magic|KLayout)$} $output] \n]
}

# List the named flipped-row frames
#
# Returns the sorted set of "SIDE FLIP OFFSET" of every error line.
proc flipped_rows {output} {
    set rows {}
    foreach {- offset side flip} [regexp -all -inline \
            {at offset ([0-9]+) sites, row (above|below) flipped[^(]*\((FS|S)\)} $output] {
        lappend rows "$side $flip $offset"
    }
    return [lsort -unique -dictionary $rows]
}

# Make a PATH without one tool
#
# Each folder of PATH that holds the tool is replaced by a folder of links
# to everything else in it.
proc path_without {folder tool} {
    set parts {}
    set index 0
    foreach part [split $::env(PATH) :] {
        if {![file exists [file join $part $tool]]} {
            lappend parts $part
            continue
        }
        set links [file join $folder path[incr index]]
        file mkdir $links
        foreach entry [glob -nocomplain -directory $part *] {
            if {[file tail $entry] ne $tool} {
                file link -symbolic [file join $links [file tail $entry]] $entry
            }
        }
        lappend parts $links
    }
    return [join $parts :]
}

# Put a stand-in klayout first on PATH
proc stub_klayout {folder script} {
    set stub [file join $folder stub]
    file mkdir $stub
    write_text $stub klayout "#!/bin/sh\n$script\n"
    file attributes [file join $stub klayout] -permissions 0755
    return "$stub:$::env(PATH)"
}

# Read a report case in tclsh
#
# The frames are those of mu_exor2_1 with the kit's widths, as make layout
# lays them out.
proc read_report {name} {
    set widths {mu_exor2_1 736 sky130_fd_sc_hd__tapvpwrvgnd_1 92 sky130_fd_sc_hd__inv_1 276}
    set frames [mutrim::frame::arrange [mutrim::frame::frames mu_exor2_1 8 $widths]]
    if {[catch {mutrim::frame::klayout_errors mu_exor2_1 mu_exor2_1__frame $frames \
            [file join $::frame_cases $name]} result options]} {
        return [list failed [lindex [dict get $options -errorcode] 1] $result]
    }
    return [lsort $result]
}

check frame-cells-pass "both cells pass the frame at every offset, and the run time is reported" -setup {
    set folder [project_copy]
} -body {
    set outcome {}
    foreach cell {mu_exor2_1 mu_c2_1} {
        regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) 544$} [read_text $folder cells/$cell.mag] -> width
        set placements [expr {5 + 4 * $width / 92}]
        lassign [run_in $folder make --no-print-directory layout CELL=$cell] status output
        if {![regexp "frame $cell: $placements placements, 0 errors \\(Magic 0, KLayout 0\\), (\[0-9.\]+) s" \
                $output -> seconds]} {
            lappend outcome "$cell: no clean summary line; its output:\n$output"
            continue
        }
        puts "frame $cell: $seconds s"
        lappend outcome $status [regexp "layout $cell: ok\n*$" $output]
    }
    set outcome
} -cleanup {
    file delete -force $folder
} -result {0 1 0 1}

check frame-hole-top "an hvtp hole that reaches the top edge fails at the offsets of the flipped row above where its edges miss" -setup {
    set folder [project_copy]
    use_layout $folder hole_top
} -body {
    lassign [run_in $folder {*}$build] status output
    list $status \
        [string match "*frame mu_exor2_1: hvtp.2 (min. hvtp spacing 0.38um) at offset 3 sites, row above flipped (FS), at (1.540, 2.720) um, by KLayout*" $output] \
        [string match "*frame mu_exor2_1: hvtp.1 (min. hvtp width 0.38um) at offset 0 sites, row above flipped and mirrored (S), at (1.840, 2.720) um, by KLayout*" $output] \
        [flipped_rows [error_lines $output]] \
        [regexp {beside|in the cell itself} [error_lines $output]] \
        [regexp {frame mu_exor2_1: 37 placements, 22 errors \(Magic 0, KLayout 22\)} $output]
} -cleanup {
    file delete -force $folder
} -result {2 1 1 {{above FS 3} {above FS 4} {above FS 5} {above FS 7} {above S 0} {above S 2} {above S 3} {above S 7}} 0 1}

check frame-hole-narrow "an hvtp hole 0.375 um wide fails hvtp.2 in the cell itself" -setup {
    set folder [project_copy]
    use_layout $folder hole_narrow
} -body {
    fails_with $folder {
        {frame mu_exor2_1: hvtp.2 (min. hvtp spacing 0.38um) in the cell itself, so in every frame, at (2.688, 1.500) um, by KLayout}
        {layout mu_exor2_1: error: frame mu_exor2_1: 37 placements, 1 error (Magic 0, KLayout 1)}
    } {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-hole-least "an hvtp hole 0.38 um wide, the least hvtp.2 spacing, passes" -setup {
    set folder [project_copy]
    use_layout $folder hole_least
} -body {
    lassign [run_in $folder {*}$build] status output
    list $status [regexp {frame mu_exor2_1: 37 placements, 0 errors \(Magic 0, KLayout 0\)} $output]
} -cleanup {
    file delete -force $folder
} -result {0 1}

check frame-pdiff-edge "a pdiff 0.13 um from the right edge fails diff/tap.3 against its mirror image, not beside its copy" -setup {
    set folder [project_copy]
    use_layout $folder pdiff_edge
} -body {
    lassign [run_in $folder {*}$build] status output
    list $status \
        [string match "*frame mu_exor2_1: diff/tap.3 (Diffusion spacing < 0.27) beside itself, N|FN, at (3.815, 2.103) um, by Magic*" $output] \
        [string match "*frame mu_exor2_1: difftap.3 (min. difftap spacing 0.27um) beside itself, N|FN, at (3.680, 2.275) um, by KLayout*" $output] \
        [regexp {N\|N|FN\|N|offset} [error_lines $output]] \
        [regexp {37 placements, 4 errors \(Magic 3, KLayout 1\)} $output]
} -cleanup {
    file delete -force $folder
} -result {2 1 1 0 1}

check frame-no-cell "make layout of a cell with no files fails with the no-cell message" -setup {
    set folder [project_copy]
} -body {
    fails_with $folder {{no cell mu_nokit_1: cells/mu_nokit_1.mag is missing}} \
        make --no-print-directory layout CELL=mu_nokit_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-bbox-cut "a layout whose FIXED_BBOX is cut to three values fails naming it" -setup {
    set folder [project_copy]
    edit_pattern $folder cells/mu_exor2_1.mag {^string FIXED_BBOX 0 0 736 544$} {string FIXED_BBOX 0 0 736}
} -body {
    fails_with $folder {{layout mu_exor2_1: error: frame mu_exor2_1: the cell has no FIXED_BBOX property x1 y1 x2 y2, so its place in the row is unknown}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-bbox-height "a layout 0.005 um short of one row fails naming its FIXED_BBOX" -setup {
    set folder [project_copy]
    edit_pattern $folder cells/mu_exor2_1.mag {^string FIXED_BBOX 0 0 736 544$} {string FIXED_BBOX 0 0 736 543}
} -body {
    fails_with $folder {{frame mu_exor2_1: FIXED_BBOX 0.000 0.000 3.680 2.715 um is not one hd row from the origin}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-bbox-width "a layout 0.005 um past a whole number of sites fails naming its FIXED_BBOX" -setup {
    set folder [project_copy]
    edit_pattern $folder cells/mu_exor2_1.mag {^string FIXED_BBOX 0 0 736 544$} {string FIXED_BBOX 0 0 737 544}
} -body {
    fails_with $folder {{frame mu_exor2_1: FIXED_BBOX 0.000 0.000 3.685 2.720 um is not one hd row from the origin}} {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-kit-cell-missing "a kit without sky130_fd_sc_hd__tapvpwrvgnd_1 fails naming the cell" -setup {
    set folder [project_copy]
    set kit [file join $folder pdk sky130A]
    set library [file join $kit libs.ref sky130_fd_sc_hd]
    file mkdir [file join $library mag]
    file link -symbolic [file join $kit libs.tech] [file join $env(PDK_ROOT) sky130A libs.tech]
    file link -symbolic [file join $library gds] [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds]
    file link -symbolic [file join $library mag sky130_fd_sc_hd__inv_1.mag] \
        [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__inv_1.mag]
} -body {
    fails_with $folder [list "frame mu_exor2_1: the kit cell sky130_fd_sc_hd__tapvpwrvgnd_1 is missing:\
        no [file join $library mag sky130_fd_sc_hd__tapvpwrvgnd_1.mag]"] \
        env PDK_ROOT=[file join $folder pdk] {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-klayout-missing "a PATH without klayout fails naming KLayout" -setup {
    set folder [project_copy]
    set path [path_without $folder klayout]
} -body {
    fails_with $folder {{frame mu_exor2_1: KLayout is missing: no klayout on PATH}} env PATH=$path {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-klayout-stops "a klayout that exits with an error fails, naming its log" -setup {
    set folder [project_copy]
    set path [stub_klayout $folder {echo "klayout stand-in: no deck run"; exit 3}]
} -body {
    fails_with $folder {{frame mu_exor2_1: KLayout stopped with an error} {build/frame/mu_exor2_1/mu_exor2_1__frame.klayout.log}} \
        env PATH=$path {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-klayout-no-report "a klayout that exits 0 without a report fails" -setup {
    set folder [project_copy]
    set path [stub_klayout $folder {exit 0}]
} -body {
    fails_with $folder {{frame mu_exor2_1: KLayout wrote no report} {mu_exor2_1__frame.lyrdb}} \
        env PATH=$path {*}$build
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

# Run the frame on a double-height case
#
# ndiff_top is mu_cplat_1 with a notch of n-diffusion 0.32 um wide
# (0.155 to 0.475 um) that reaches up to 0.065 um from the top edge, beside
# the upper row's VGND contact. A copy above in FS or S brings its own notch
# down to 0.065 um from the same edge, 0.13 um from this one, under the
# 0.27 um of difftap.3, wherever the two overlap or nearly meet. A copy in N
# or FN, the kit's inv_1 and everything below or beside keep 0.27 um.
set build_double {make --no-print-directory layout CELL=mu_cplat_1}

# List the named rows of a double-height frame run
#
# Returns the sorted set of "SIDE WHAT FLIP OFFSET" of every error line.
proc double_rows {output} {
    set rows {}
    foreach {- offset side what flip} [regexp -all -inline \
            {at offset ([0-9]+) sites, row (above|below) of (its copies|\S+) \((N|FN|FS|S)\)} $output] {
        lappend rows "$side [lindex $what end] $flip $offset"
    }
    return [lsort -unique -dictionary $rows]
}

check frame-double-pass "mu_cplat_1 passes the double-height frame, and the run time is reported" -setup {
    set folder [project_copy]
} -body {
    lassign [run_in $folder {*}$build_double] status output
    if {![regexp {frame mu_cplat_1: 135 placements, 0 errors \(Magic 0, KLayout 0\), ([0-9.]+) s} \
            $output -> seconds]} {
        return "no clean summary line; its output:\n$output"
    }
    puts "frame mu_cplat_1: $seconds s"
    list $status [regexp "layout mu_cplat_1: ok\n*$" $output]
} -cleanup {
    file delete -force $folder
} -result {0 1}

check frame-double-ndiff-top "an n-diffusion 0.065 um from the top edge fails difftap.3 only against copies above in FS and S, at the offsets where the notches meet" -setup {
    set folder [project_copy]
    file copy -force [file join $frame_cases mu_cplat_1.ndiff_top.mag] [file join $folder cells mu_cplat_1.mag]
} -body {
    lassign [run_in $folder {*}$build_double] status output
    set lines [join [regexp -all -inline -line {^frame mu_cplat_1: .*, by (?:Magic|KLayout)$} $output] \n]
    list $status \
        [string match "*frame mu_cplat_1: difftap.3 (min. difftap spacing 0.27um) at offset 0 sites, row above of its copies (FS), at (0.315, 5.440) um, by KLayout*" $output] \
        [string match "*frame mu_cplat_1: diff/tap.3 (Diffusion spacing < 0.27) at offset 2 sites, row above of its copies (S), at (0.460, 5.575) um, by Magic*" $output] \
        [double_rows $lines] \
        [regexp {beside|in the cell itself|below|inv_1} $lines] \
        [regexp {frame mu_cplat_1: 135 placements, 13 errors \(Magic 6, KLayout 7\)} $output]
} -cleanup {
    file delete -force $folder
} -result {2 1 1 {{above copies FS 0} {above copies FS 1} {above copies FS 18} {above copies S 1} {above copies S 2}} 0 1}

check frame-bbox-double-short "a double-height layout 0.005 um short of two rows fails naming its FIXED_BBOX" -setup {
    set folder [project_copy]
    edit_pattern $folder cells/mu_cplat_1.mag {^string FIXED_BBOX 0 0 1748 1088$} {string FIXED_BBOX 0 0 1748 1087}
} -body {
    fails_with $folder {{frame mu_cplat_1: FIXED_BBOX 0.000 0.000 8.740 5.435 um is not one hd row from the origin} {nor two rows of 5.44 um on the site unithddbl}} {*}$build_double
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frame-bbox-double-tall "a layout 0.005 um taller than two rows fails naming its FIXED_BBOX" -setup {
    set folder [project_copy]
    edit_pattern $folder cells/mu_cplat_1.mag {^string FIXED_BBOX 0 0 1748 1088$} {string FIXED_BBOX 0 0 1748 1089}
} -body {
    fails_with $folder {{frame mu_cplat_1: FIXED_BBOX 0.000 0.000 8.740 5.445 um is not one hd row from the origin}} {*}$build_double
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check frames-double-layout "the double-height frames place 135 neighbourhoods, each row of copies past the reach on both sides and a tap at each end of every row" -body {
    set widths {mu_cplat_1 1748 sky130_fd_sc_hd__tapvpwrvgnd_1 92 sky130_fd_sc_hd__inv_1 276}
    set frames [mutrim::frame::frames_double mu_cplat_1 19 $widths]
    set problems {}
    foreach frame $frames {
        set label [dict get $frame label]
        set under 0
        set rows [dict create]
        foreach instance [dict get $frame instances] {
            lassign $instance def orientation width origin height
            lassign $origin x y
            if {$orientation in {FN S}} {set x [expr {$x - $width}]}
            if {$orientation in {FS S}} {set y [expr {$y - $height}]}
            if {$def eq "mu_cplat_1" && $orientation eq "N" && $x == 0 && $y == 0} {
                incr under
            }

            # Record each row's extent and taps
            for {set row $y} {$row < $y + $height} {incr row 544} {
                dict lappend rows $row [list $def $x [expr {$x + $width}]]
            }
        }
        if {$under != 1} {
            lappend problems "$label: the cell stands at the origin $under times"
        }
        dict for {row members} $rows {
            set members [lsort -integer -index 1 $members]
            if {[lindex $members 0 0] ne "sky130_fd_sc_hd__tapvpwrvgnd_1" || [lindex $members end 0] ne "sky130_fd_sc_hd__tapvpwrvgnd_1"} {
                lappend problems "$label: the row at $row does not end in taps"
            }
            if {$row >= 1088 || $row < 0} {
                if {[lindex $members 1 1] > -300 || [lindex $members end-1 2] < 1748 + 300} {
                    lappend problems "$label: the row at $row does not reach 1.5 um past the cell"
                }
            }
        }
    }
    list [llength $frames] $problems
} -result {135 {}}

check report-errors "the report reader names each item's rule, frame and place, whatever the order of its points" -body {
    join [read_report errors.lyrdb] \n
} -result [join [lsort {
    {frame mu_exor2_1: hvtp.2 (min. hvtp spacing 0.38um) at offset 3 sites, row above flipped (FS), at (1.540, 2.720) um, by KLayout}
    {frame mu_exor2_1: hvtp.2 (min. hvtp spacing 0.38um) at offset 3 sites, row above flipped (FS), at (1.540, 2.720) um, by KLayout}
    {frame mu_exor2_1: hvtp.2 (min. hvtp spacing 0.38um) in the cell itself, so in every frame, at (1.513, 1.795) um, by KLayout}
    {frame mu_exor2_1: hvtp.1 (min. hvtp width 0.38um) in the placed cell sky130_fd_sc_hd__inv_1 itself, at (0.200, 0.200) um of that cell, by KLayout}
    {frame mu_exor2_1: li.1 (min. li width outside or crossing areaid:ce 0.17um) beside itself, N|FN, at (3.680, 1.000) um, by KLayout}
    {frame mu_exor2_1: li.1 (min. li width outside or crossing areaid:ce 0.17um) beside itself, N|FN, at (3.680, 1.000) um, by KLayout}
    {frame mu_exor2_1: m1.1 (min. m1 width 0.14um) unmapped, outside every frame, at (500.100, 500.000) um of the frame cell, by KLayout}
}] \n]

check report-clean "a report without items gives no errors" -body {
    read_report clean.lyrdb
} -result {}

check report-missing "a missing report fails" -body {
    lrange [read_report no_such.lyrdb] 0 1
} -result {failed FRAME}

check report-cut "a report cut short fails" -body {
    string match "*cut.lyrdb is not a whole lyrdb file" [lindex [read_report cut.lyrdb] 2]
} -result 1

check report-no-category "a report without the hvtp.2 category fails, since the deck did not run in full" -body {
    string match "*no_hvtp2.lyrdb lacks the category hvtp.2, so the deck did not run in full" \
        [lindex [read_report no_hvtp2.lyrdb] 2]
} -result 1

check report-other-top "a report about another top cell fails" -body {
    string match "*other_top.lyrdb is about the cell 'mu_c2_1__frame', not the frame cell mu_exor2_1__frame" \
        [lindex [read_report other_top.lyrdb] 2]
} -result 1

check report-garbled-item "an item whose place cannot be read fails" -body {
    string match "*garbled_item.lyrdb has a hvtp.2 item with no place that can be read*" \
        [lindex [read_report garbled_item.lyrdb] 2]
} -result 1

check report-item-no-category "an item without a category fails" -body {
    string match "*no_category.lyrdb has an item without category, cell or multiplicity*" \
        [lindex [read_report no_category.lyrdb] 2]
} -result 1

tcltest::cleanupTests
