# Mutrim DRC frame

namespace eval mutrim::frame {
    # Template in Magic internal units of 0.005 um
    variable site 92
    variable row_height 544
    variable units_per_um 200

    # Copies reach 1.5 um past each side of the cell, beyond the longest
    # rule between neighbouring cells (nwell.2a, 1.27 um).
    variable reach 300

    # Frames stand 16 um apart, beyond the 15 um tap reach of LU.2 and LU.3,
    # so that no frame's tap covers another frame's diffusion.
    variable gap 3200

    # Kit cells beside the cell
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable kit_cell sky130_fd_sc_hd__inv_1

    # Categories that each switched group of the KLayout deck defines
    #
    # A report without them comes from a deck that skipped the group.
    variable deck_categories {hvtp.1 hvtp.2 li.1 m1.1 hvtp_OFFGRID}

    # Magic's getcell orientation for each DEF orientation
    variable orientations {N {} FN h FS v S 180}

    # Errors named in the build's report; the errors file holds them all
    variable listed 40

    # Progress lines of the current run
    variable progress {}
}

# Fail the frame run
proc mutrim::frame::fail {cell message} {
    return -code error -errorcode {MUTRIM FRAME} "frame $cell: $message"
}

# Report a progress line
#
# The line goes to Magic's output at once and into the run's progress,
# which run hands to its caller.
proc mutrim::frame::say {text} {
    variable progress
    puts $text
    flush stdout
    lappend progress $text
}

# Format a length in um
#
# Rounding first keeps a negative zero from printing as -0.000.
proc mutrim::frame::um {value} {
    return [format %.3f [expr {round($value * 1000.0) / 1000.0}]]
}

# Count with the noun in number
proc mutrim::frame::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

# Read a file as UTF-8
proc mutrim::frame::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Find the kit's files
proc mutrim::frame::kit_files {cell} {
    variable tap
    variable kit_cell
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail $cell "PDK_ROOT is not set, so the kit's cells and KLayout deck cannot be found"
    }
    set kit [file join $env(PDK_ROOT) sky130A]
    set files [dict create \
        mag [file join $kit libs.ref sky130_fd_sc_hd mag] \
        gds [file join $kit libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds] \
        deck [file join $kit libs.tech klayout drc sky130A_mr.drc]]

    # Check every file and tool
    foreach name [list $tap $kit_cell] {
        set path [file join [dict get $files mag] $name.mag]
        if {![file isfile $path]} {
            fail $cell "the kit cell $name is missing: no $path"
        }
    }
    foreach {what key} {"the kit's GDS library" gds "the kit's KLayout deck" deck} {
        if {![file isfile [dict get $files $key]]} {
            fail $cell "$what is missing: no [dict get $files $key]"
        }
    }
    if {[auto_execok klayout] eq ""} {
        fail $cell "KLayout is missing: no klayout on PATH"
    }
    return $files
}

# Check the footprint's text before Magic loads it
# Magic 8.3.629 crashes with a segmentation fault in about one load in six of a .mag
# whose FIXED_BBOX holds fewer than four values, so the build reads that line itself
# first and fails as footprint would.
proc mutrim::frame::check_bbox_text {cell path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {line values} [regexp -all -inline -line {^string FIXED_BBOX(.*)$} $text] {
        set box [string trim $values]
        if {![string is list $box] || [llength $box] != 4} {
            fail $cell "the cell has no FIXED_BBOX property x1 y1 x2 y2, so its place in the row is unknown"
        }
    }
}

# Read the cell's footprint
#
# The cell must sit on the template: FIXED_BBOX from the origin, one row
# high, or two for a double-height cell, and a whole number of sites wide.
# Returns the width in sites and the height in rows.
proc mutrim::frame::footprint {cell} {
    variable site
    variable row_height
    variable units_per_um
    set box [property FIXED_BBOX]
    if {![string is list $box] || [llength $box] != 4} {
        fail $cell "the cell has no FIXED_BBOX property x1 y1 x2 y2, so its place in the row is unknown"
    }
    foreach value $box {
        if {![string is integer -strict $value]} {
            fail $cell "FIXED_BBOX '$box' is not four integers"
        }
    }
    lassign $box x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    if {$x1 != 0 || $y1 != 0 || $y2 ni [list $row_height [expr {2 * $row_height}]]
            || $width <= 0 || $width % $site != 0} {
        fail $cell "FIXED_BBOX [join [lmap value $box {um [expr {$value / double($units_per_um)}]}] " "] um\
            is not one hd row from the origin, 0 0 to a whole number of 0.46 um sites by 2.72 um,\
            nor two rows of 5.44 um on the site unithddbl"
    }
    return [list [expr {$width / $site}] [expr {$y2 / $row_height}]]
}

# Read a kit cell's width
#
# Under magscale 1 2 a .mag file's units are Magic's internal units.
proc mutrim::frame::kit_width {cell path} {
    variable site
    variable row_height
    if {[catch {read_text $path} text]} {
        fail $cell "cannot read the kit cell $path: $text"
    }
    if {![regexp -line {^magscale 1 2$} $text]
            || ![regexp -line {^string FIXED_BBOX (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} \
                $text -> x1 y1 x2 y2]
            || $x1 != 0 || $y1 != 0 || $y2 != $row_height || $x2 <= 0 || $x2 % $site != 0} {
        fail $cell "the kit cell $path has no FIXED_BBOX of one hd row from the origin under magscale 1 2"
    }
    return $x2
}

# Place one instance by its footprint
#
# x and y are the lower left corner of the instance's footprint in the row,
# width is its def's width and height its def's height, one row unless
# given. Magic's getcell places the def's origin, which each flip moves to
# another corner of the footprint.
proc mutrim::frame::instance {def orientation width x y {height ""}} {
    variable row_height
    if {$height eq ""} {
        set height $row_height
    }
    switch -- $orientation {
        N  {set origin [list $x $y]}
        FN {set origin [list [expr {$x + $width}] $y]}
        FS {set origin [list $x [expr {$y + $height}]]}
        S  {set origin [list [expr {$x + $width}] [expr {$y + $height}]]}
    }
    return [list $def $orientation $width $origin $height]
}

# List the frames of one cell
#
# Each frame is a dict of its label, its kind (the column it stands in) and
# its instances, with the cell under test at the origin. Every row ends in
# a tap, because Magic's LU.2 and LU.3 need a tap within 15 um of every
# diffusion.
proc mutrim::frame::frames {cell sites widths} {
    variable site
    variable row_height
    variable reach
    variable tap
    variable kit_cell
    set width [expr {$sites * $site}]
    set tap_width [dict get $widths $tap]
    set kit_width [dict get $widths $kit_cell]
    set under [instance $cell N $width 0 0]
    set frames {}

    # Pair the cell with itself
    foreach {label neighbour x} [list \
            "beside itself, N|N" N $width \
            "beside itself, N|FN" FN $width \
            "beside itself, FN|N" FN [expr {-$width}]] {
        set left [expr {min(0, $x)}]
        set right [expr {max($width, $x + $width)}]
        lappend frames [dict create label $label kind side instances [list \
            [instance $tap N $tap_width [expr {$left - $tap_width}] 0] \
            $under \
            [instance $cell $neighbour $width $x 0] \
            [instance $tap N $tap_width $right 0]]]
    }

    # Put the kit cells beside it
    lappend frames [dict create kind side \
        label "between $tap on the left and $kit_cell on the right" instances [list \
            [instance $tap N $tap_width [expr {-$tap_width}] 0] \
            $under \
            [instance $kit_cell N $kit_width $width 0] \
            [instance $tap N $tap_width [expr {$width + $kit_width}] 0]]]
    lappend frames [dict create kind side \
        label "between $kit_cell on the left and $tap on the right" instances [list \
            [instance $tap N $tap_width [expr {-$kit_width - $tap_width}] 0] \
            [instance $kit_cell N $kit_width [expr {-$kit_width}] 0] \
            $under \
            [instance $tap N $tap_width $width 0]]]

    # Add flipped rows at every offset
    #
    # A row of copies repeats every cell width, so offsets 0 to sites-1
    # cover every position of its edges over the cell. The first copy
    # starts at or before -reach and the last ends at or after width+reach.
    foreach {side y} [list above $row_height below [expr {-$row_height}]] {
        foreach {flip words} {FS "flipped (FS)" S "flipped and mirrored (S)"} {
            for {set offset 0} {$offset < $sites} {incr offset} {
                set shift [expr {$offset * $site}]
                set first [expr {$shift - $width * int(ceil(double($shift + $reach) / $width))}]
                set instances [list [instance $tap N $tap_width [expr {-$tap_width}] 0] $under]
                lappend instances [instance $tap $flip $tap_width [expr {$first - $tap_width}] $y]
                for {set x $first} {$x < $width + $reach} {incr x $width} {
                    lappend instances [instance $cell $flip $width $x $y]
                }
                lappend instances [instance $tap $flip $tap_width $x $y]
                lappend frames [dict create kind "$side $flip" instances $instances \
                    label "at offset $offset sites, row $side $words"]
            }
        }
    }
    return $frames
}

# Put taps at both ends of a row
#
# A double-height row gets a tap in each of its two rows, N below and FS
# above. A single row gets one, flipped as the row is.
proc mutrim::frame::end_taps {tap_width left right y rows flip} {
    variable tap
    variable row_height
    if {$rows == 2} {
        set placed {}
        foreach {orientation row_y} [list N $y FS [expr {$y + $row_height}]] {
            lappend placed [instance $tap $orientation $tap_width [expr {$left - $tap_width}] $row_y] \
                [instance $tap $orientation $tap_width $right $row_y]
        }
        return $placed
    }
    set orientation [expr {$flip in {FS S} ? "FS" : "N"}]
    return [list [instance $tap $orientation $tap_width [expr {$left - $tap_width}] $y] \
        [instance $tap $orientation $tap_width $right $y]]
}

# Fill a row with copies at one offset
#
# Copies of def, flipped by flip, repeat every def_width from the given
# offset in internal units. The first starts at or before -reach and the
# last ends at or after width+reach. Returns the copies and the row's ends.
proc mutrim::frame::copies {def flip def_width def_height width shift y} {
    variable reach
    set first [expr {$shift - $def_width * int(ceil(double($shift + $reach) / $def_width))}]
    set placed {}
    for {set x $first} {$x < $width + $reach} {incr x $def_width} {
        lappend placed [instance $def $flip $def_width $x $y $def_height]
    }
    return [list $placed $first $x]
}

# List the frames of a double-height cell
#
# The cell stands on two rows: the lower one normal, the upper one flipped,
# VGND on both outer edges and VPWR in the middle. Its copies stand beside
# it in every flip, the kit's tap and inv_1 beside it in each of its rows,
# and rows of its copies and of inv_1 beyond each outer edge at every site
# offset. Beyond an outer edge any flip of a copy meets VGND with VGND.
#
# A copy below in N or FN meets the cell's lower edge with its own upper
# edge. Seen from that copy, it is the cell in N or FN above, so those
# pairs of edges are already checked at every offset by the copies above,
# and only FS and S are placed below.
proc mutrim::frame::frames_double {cell sites widths} {
    variable site
    variable row_height
    variable tap
    variable kit_cell
    set width [expr {$sites * $site}]
    set height [expr {2 * $row_height}]
    set tap_width [dict get $widths $tap]
    set kit_width [dict get $widths $kit_cell]
    set under [instance $cell N $width 0 0 $height]
    set frames {}

    # Pair the cell with itself
    set pairs {}
    foreach flip {N FN FS S} {
        lappend pairs "beside itself, N|$flip" $flip $width
    }
    foreach flip {FN FS S} {
        lappend pairs "beside itself, $flip|N" $flip [expr {-$width}]
    }
    foreach {label neighbour x} $pairs {
        set left [expr {min(0, $x)}]
        set right [expr {max($width, $x + $width)}]
        lappend frames [dict create label $label kind side instances [concat \
            [list $under [instance $cell $neighbour $width $x 0 $height]] \
            [end_taps $tap_width $left $right 0 2 N]]]
    }

    # Put the kit cells beside it in both rows
    foreach {label kit_x left right} [list \
            "between $tap on the left and $kit_cell on the right, in both rows" \
                $width 0 [expr {$width + $kit_width}] \
            "between $kit_cell on the left and $tap on the right, in both rows" \
                [expr {-$kit_width}] [expr {-$kit_width}] $width] {
        set instances [list $under \
            [instance $kit_cell N $kit_width $kit_x 0] \
            [instance $kit_cell FS $kit_width $kit_x $row_height]]
        lappend frames [dict create label $label kind side \
            instances [concat $instances [end_taps $tap_width $left $right 0 2 N]]]
    }

    # Add rows of copies and of inv_1 at every offset
    #
    # The row above starts at the cell's top edge, normal for a single row.
    # The row below ends at its bottom edge, flipped for a single row.
    set kit_sites [expr {$kit_width / $site}]
    set rows [list \
        above $cell {N FN FS S} $width $height $sites $height \
        below $cell {FS S} $width $height $sites [expr {-$height}] \
        above $kit_cell {N FN} $kit_width $row_height $kit_sites $height \
        below $kit_cell {FS S} $kit_width $row_height $kit_sites [expr {-$row_height}]]
    foreach {side def flips def_width def_height count y} $rows {
        set what [expr {$def eq $cell ? "its copies" : $def}]
        set row_count [expr {$def_height / $row_height}]
        foreach flip $flips {
            for {set offset 0} {$offset < $count} {incr offset} {
                lassign [copies $def $flip $def_width $def_height $width [expr {$offset * $site}] $y] \
                    placed first last
                set instances [concat [list $under] [end_taps $tap_width 0 $width 0 2 N] $placed \
                    [end_taps $tap_width $first $last $y $row_count $flip]]
                lappend frames [dict create kind "$side $def $flip" instances $instances \
                    label "at offset $offset sites, row $side of $what ($flip)"]
            }
        }
    }
    return $frames
}

# Give each frame its slot
#
# Frames of one kind share a column, one above the other. Adds to each
# frame the shift that moves its origin into its slot, and the slot's box,
# which reaches half the gap past the frame on every side.
proc mutrim::frame::arrange {frames} {
    variable row_height
    variable gap

    # Measure the widest and tallest frame
    set low 0
    set high 0
    set bottom 0
    set top $row_height
    foreach frame $frames {
        foreach instance [dict get $frame instances] {
            lassign $instance def orientation width origin height
            lassign $origin x y
            if {$orientation in {FN S}} {
                set x [expr {$x - $width}]
            }
            if {$orientation in {FS S}} {
                set y [expr {$y - $height}]
            }
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x + $width)}]
            set bottom [expr {min($bottom, $y)}]
            set top [expr {max($top, $y + $height)}]
        }
    }
    set pitch_x [expr {$high - $low + $gap}]
    set pitch_y [expr {$top - $bottom + $gap}]

    # Assign columns and rows
    set columns {}
    set rows [dict create]
    set arranged {}
    foreach frame $frames {
        set kind [dict get $frame kind]
        if {$kind ni $columns} {
            lappend columns $kind
            dict set rows $kind 0
        }
        set column [lsearch -exact $columns $kind]
        set row [dict get $rows $kind]
        dict incr rows $kind
        set shift_x [expr {$column * $pitch_x - $low}]
        set shift_y [expr {$row * $pitch_y - $bottom}]
        dict set frame shift [list $shift_x $shift_y]
        dict set frame slot [list \
            [expr {$shift_x + $low - $gap / 2}] [expr {$shift_y + $bottom - $gap / 2}] \
            [expr {$shift_x + $high + $gap / 2}] [expr {$shift_y + $top + $gap / 2}]]
        lappend arranged $frame
    }
    return $arranged
}

# Build the frame cell
proc mutrim::frame::build {cell name frames paths} {
    variable orientations
    cellname create $name
    load $name
    foreach frame $frames {
        lassign [dict get $frame shift] shift_x shift_y
        foreach instance [dict get $frame instances] {
            lassign $instance def orientation width origin
            lassign $origin x y
            set placed [getcell [dict get $paths $def] {*}[dict get $orientations $orientation] \
                child 0 0 parent [expr {$x + $shift_x}] [expr {$y + $shift_y}]]
            if {![string match ${def}_* $placed]} {
                fail $cell "Magic placed '$placed' for $def in the frame, not an instance of $def"
            }
        }
    }
}

# Name one error in the frame cell
#
# x and y are in the frame cell's internal units. The place is given in
# the cell's own um, from the origin of the cell under test.
proc mutrim::frame::describe {cell frames rule x y tool} {
    variable units_per_um
    foreach frame $frames {
        lassign [dict get $frame slot] x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            lassign [dict get $frame shift] shift_x shift_y
            return "frame $cell: $rule [dict get $frame label],\
                at ([um [expr {($x - $shift_x) / double($units_per_um)}]],\
                [um [expr {($y - $shift_y) / double($units_per_um)}]]) um, by $tool"
        }
    }
    return "frame $cell: $rule unmapped, outside every frame,\
        at ([um [expr {$x / double($units_per_um)}]], [um [expr {$y / double($units_per_um)}]]) um\
        of the frame cell, by $tool"
}

# Run Magic's full DRC
#
# Magic checks a hierarchy cell by cell, so a cell with no tap of its own
# keeps its LU.2 and LU.3 errors whatever stands beside it. The check runs
# on a flat copy of the frame instead. Returns one described error a list
# element.
proc mutrim::frame::magic_errors {cell name frames} {
    variable units_per_um
    set flat ${name}_flat
    load $name
    flatten $flat
    if {[lsearch -exact [cellname list allcells] $flat] < 0} {
        fail $cell "Magic did not flatten the frame into $flat"
    }
    load $flat
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        fail $cell "Magic's DRC style is '[drc list style]', not drc(full)"
    }
    select top cell
    box grow c 2000
    drc check
    drc catchup

    # List every error in um
    #
    # In microns Magic prints the rule's distance in um as well.
    units microns
    set listing [drc listall why]
    units internal
    select clear

    # Name each error box
    set errors {}
    foreach {why boxes} $listing {
        if {[regexp {^(.*\S)\s*\(([^()]+)\)\s*$} $why -> text rule]} {
            set rule "$rule ($text)"
        } else {
            set rule "a rule Magic names only as ($why)"
        }
        foreach box $boxes {
            set numbers [lmap value $box {expr {[string is double -strict $value] ? $value : [continue]}}]
            if {[llength $box] != 4 || [llength $numbers] != 4} {
                fail $cell "Magic listed an error box '$box' for '$why' that is not x1 y1 x2 y2 in um"
            }
            lassign $box x1 y1 x2 y2
            lappend errors [describe $cell $frames $rule \
                [expr {($x1 + $x2) / 2.0 * $units_per_um}] [expr {($y1 + $y2) / 2.0 * $units_per_um}] Magic]
        }
    }
    return $errors
}

# Undo XML escapes
proc mutrim::frame::unescape {text} {
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text]
}

# Cut the text between two marks
proc mutrim::frame::between {text start end} {
    set from [string first $start $text]
    if {$from < 0} {
        return -code error "it has no $start"
    }
    incr from [string length $start]
    set to [string first $end $text $from]
    if {$to < 0} {
        return -code error "it has no $end after $start"
    }
    return [string range $text $from [expr {$to - 1}]]
}

# Split a section into its elements
#
# String searches stand in for regular expressions here, because Tcl's
# non-greedy matching over the whole report takes seconds.
proc mutrim::frame::elements {text tag} {
    set open "<$tag>"
    set close "</$tag>"
    set result {}
    set at 0
    while {[set from [string first $open $text $at]] >= 0} {
        incr from [string length $open]
        set to [string first $close $text $from]
        if {$to < 0} {
            return -code error "it has a $open that does not close"
        }
        lappend result [string range $text $from [expr {$to - 1}]]
        set at [expr {$to + [string length $close]}]
    }
    return $result
}

# Find an item's place
#
# Returns the centre of the box around every point of the item's first
# shape value (edge pair, edge, polygon, box or path), or an empty list.
proc mutrim::frame::item_place {item} {
    foreach {- value} [regexp -all -inline {<value>([^<]*)</value>} $item] {
        if {![regexp {^(edge-pair|edge|polygon|box|path): *(.*)$} [unescape $value] -> - shape]} {
            continue
        }
        set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
        set xs {}
        set ys {}
        foreach {- x y} [regexp -all -inline "($number),($number)" $shape] {
            lappend xs $x
            lappend ys $y
        }
        if {[llength $xs] == 0} {
            return {}
        }
        return [list \
            [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
            [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
    }
    return {}
}

# Read the KLayout report
#
# Returns the described errors. A report that is missing, cut short, about
# another top cell or without a switched group of the deck fails, and so
# does an item whose category, cell or place cannot be read.
#
# KLayout checks hierarchically: an item in the frame cell comes from the
# neighbours, and an item in a placed cell holds wherever that cell stands.
# The report lists only one placement of such a cell, so the item is named
# in that cell's own coordinates.
proc mutrim::frame::klayout_errors {cell name frames report} {
    variable deck_categories
    variable units_per_um
    if {![file isfile $report]} {
        fail $cell "KLayout wrote no report $report"
    }
    if {[catch {read_text $report} text]} {
        fail $cell "cannot read the KLayout report $report: $text"
    }
    set text [string trim $text]
    if {![string match {<?xml*} $text] || ![string match {*</report-database>} $text]} {
        fail $cell "the KLayout report $report is not a whole lyrdb file"
    }
    try {
        set top [between $text <top-cell> </top-cell>]
        set category_section [between $text <categories> <cells>]
        set items [elements [between $text <items> </items>] item]
    } on error problem {
        fail $cell "the KLayout report $report cannot be read: $problem"
    }
    if {$top ne $name} {
        fail $cell "the KLayout report $report is about the cell '$top', not the frame cell $name"
    }

    # Read the categories
    set categories [dict create]
    foreach {- category description} [regexp -all -inline \
            {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $category_section] {
        dict set categories [unescape $category] [unescape $description]
    }
    foreach category $deck_categories {
        if {![dict exists $categories $category]} {
            fail $cell "the KLayout report $report lacks the category $category, so the deck did not run in full"
        }
    }

    # Name every item
    set errors {}
    foreach item $items {
        if {![regexp {<category>([^<]*)</category>} $item -> category]
                || ![regexp {<cell>([^<]*)</cell>} $item -> item_cell]
                || ![regexp {<multiplicity>([0-9]+)</multiplicity>} $item -> multiplicity]} {
            fail $cell "the KLayout report $report has an item without category, cell or multiplicity:\
                [string range [string trim $item] 0 300]"
        }
        set category [unescape $category]
        if {[string match '*' $category]} {
            set category [string range $category 1 end-1]
        }
        set item_cell [unescape $item_cell]
        if {[dict exists $categories $category]} {
            regsub {^\s*\S+\s*:\s*} [dict get $categories $category] "" description
            set rule "$category ([string map {" : " " "} $description])"
        } else {
            set rule "$category (a category the report does not describe)"
        }
        set place [item_place $item]
        if {[llength $place] == 0} {
            fail $cell "the KLayout report $report has a $category item with no place that can be read:\
                [string range [string trim $item] 0 300]"
        }
        lassign $place x y

        # Name each count of the item
        for {set copy 0} {$copy < $multiplicity} {incr copy} {
            if {$item_cell eq $name} {
                lappend errors [describe $cell $frames $rule \
                    [expr {$x * $units_per_um}] [expr {$y * $units_per_um}] KLayout]
            } elseif {$item_cell eq $cell} {
                lappend errors "frame $cell: $rule in the cell itself, so in every frame,\
                    at ([um $x], [um $y]) um, by KLayout"
            } else {
                lappend errors "frame $cell: $rule in the placed cell $item_cell itself,\
                    at ([um $x], [um $y]) um of that cell, by KLayout"
            }
        }
    }
    return $errors
}

# Run the frame on the loaded cell
#
# Writes the frame's GDS, the KLayout report, its log and the list of
# errors into folder, adds progress lines to the caller's variable
# lines_name and fails naming every error. The session is left with the
# cell loaded and the frame cells gone, whether the frame passes or not.
proc mutrim::frame::run {cell folder lines_name} {
    variable progress
    variable listed
    upvar 1 $lines_name lines
    set progress {}
    set session [list [drc status] [units] [snap]]
    try {
        set elapsed [lindex [time {set result [check $cell $folder]}] 0]
        lassign $result placements magic klayout
        set errors [concat [lsort -dictionary $magic] [lsort -dictionary $klayout]]

        # Write every error, name the first ones
        set path [file join $folder ${cell}__frame.errors]
        set channel [open $path w]
        puts -nonewline $channel [join [lmap error $errors {string cat $error \n}] ""]
        close $channel
        foreach error [lrange $errors 0 [expr {$listed - 1}]] {
            say $error
        }
        if {[llength $errors] > $listed} {
            say "frame $cell: [count [expr {[llength $errors] - $listed}] "more error"] in $path"
        }
        set summary "$placements placements, [count [llength $errors] error]\
            (Magic [llength $magic], KLayout [llength $klayout]), [format %.1f [expr {$elapsed / 1e6}]] s"
        if {[llength $errors] == 0} {
            say "frame $cell: $summary"
        }
    } finally {
        restore $cell {*}$session
        lappend lines {*}$progress
    }
    if {[llength $errors] > 0} {
        set first [string range [lindex $errors 0] [string length "frame $cell: "] end]
        fail $cell "$summary; the first: $first"
    }
}

# Restore the session
proc mutrim::frame::restore {cell drc_was_on units snap} {
    set name ${cell}__frame
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        load $cell
    }
    foreach done [list ${name}_flat $name] {
        if {[lsearch -exact [cellname list allcells] $done] >= 0} {
            cellname delete $done
        }
    }
    snap $snap
    units $units
    if {$drc_was_on} {
        drc on
    }
}

# Check the loaded cell in every frame
#
# Returns the number of frames and the two lists of described errors.
proc mutrim::frame::check {cell folder} {
    variable tap
    variable kit_cell
    variable site
    set files [kit_files $cell]
    lassign [footprint $cell] sites rows
    set name ${cell}__frame
    set folder [file normalize $folder]
    set gds [file join $folder $name.gds]
    set report [file join $folder $name.lyrdb]
    set log [file join $folder $name.klayout.log]
    file mkdir $folder
    file delete -force $gds $report $log [file join $folder $name.errors]

    # Hold units and DRC still
    #
    # Magic's background DRC would check each placement as it lands, so it
    # stays off while the frame is built.
    drc off
    units internal
    snap internal
    foreach stale [list $name ${name}_flat] {
        if {[lsearch -exact [cellname list allcells] $stale] >= 0} {
            cellname delete $stale
        }
    }

    # Lay out the frames
    set paths [dict create $cell $cell]
    set widths [dict create $cell [expr {$sites * $site}]]
    foreach def [list $tap $kit_cell] {
        dict set paths $def [file join [dict get $files mag] $def]
        dict set widths $def [kit_width $cell [dict get $paths $def].mag]
    }
    if {$rows == 2} {
        set frames [arrange [frames_double $cell $sites $widths]]
        set what "double-height $sites-site cell: beside itself in seven flips,\
            beside $tap and $kit_cell in both rows, and beyond its outer edges rows of its\
            copies and of $kit_cell at every site offset"
    } else {
        set frames [arrange [frames $cell $sites $widths]]
        set what "$sites-site cell: beside itself in three flips, beside $tap and $kit_cell,\
            and under and over flipped rows at offsets 0 to [expr {$sites - 1}] sites"
    }
    build $cell $name $frames $paths
    say "frame $cell: [llength $frames] placements of the $what"

    # Write the GDS
    #
    # Magic's hierarchical output would add shapes in the frame cell that
    # bridge implant gaps between neighbours, which a placed row never has,
    # so the frame is written without them.
    cif *hier write disable
    cif *array write disable
    set failed [catch {gds write $gds} problem]
    cif *hier write enable
    cif *array write enable
    if {$failed} {
        fail $cell "Magic could not write $gds: $problem"
    }
    if {![file isfile $gds]} {
        fail $cell "Magic did not write $gds"
    }

    # Start the kit's KLayout deck
    #
    # KLayout runs while Magic checks the flat copy. Its output goes to the
    # log, so the pipe carries nothing and closing it waits for KLayout.
    set command [list klayout -b -r [dict get $files deck] -rd input=$gds -rd report=$report \
        -rd top_cell=$name -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1]
    if {[catch {open |[list sh -c {exec "$@" >"$0" 2>&1} $log {*}$command] r} pipe]} {
        fail $cell "KLayout could not start: $pipe"
    }

    # Run Magic's full DRC
    try {
        set magic [magic_errors $cell $name $frames]
    } finally {
        read $pipe
        set stopped [catch {close $pipe} problem]
    }
    say "frame $cell: Magic drc(full) on a flat copy: [count [llength $magic] error]"

    # Read the KLayout report
    if {$stopped} {
        fail $cell "KLayout stopped with an error ($problem); its output is in $log"
    }
    set klayout [klayout_errors $cell $name $frames $report]
    say "frame $cell: KLayout [file tail [dict get $files deck]] with FEOL, BEOL and off-grid checks:\
        [count [llength $klayout] error]"
    return [list [llength $frames] $magic $klayout]
}
