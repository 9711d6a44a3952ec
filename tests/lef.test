# LEF writer tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl lef.tcl]

# Run a procedure and give its error
proc error_of {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return "no error"
}

# The expected cuts are each mcon as drawn and each via1 shrunk by 0.055 um on every side to
# its 0.15 um cut.
check lef-cut-rects "the case layout's two mcon and one via1 contacts give their cuts in um" -body {
    mutrim::lef::cut_rects [file join $cases lef cuts.mag]
} -result {via {3.685 1.310 3.835 1.460} mcon {0.145 -0.085 0.315 0.085} mcon {0.500 1.000 0.670 1.170}}

check lef-cut-split "a via1 that Magic saved as five tiles around a stacked mcon is one cut, as in mu_c2_1" -setup {
    set folder [exec mktemp -d]
    set path [file join $folder cuts.mag]
    set channel [open $path w]
    puts -nonewline $channel [string map {"rect 726 251 778 303\n" "rect 726 300 778 303\nrect 726 266 735 300\nrect 735 266 769 300\nrect 769 266 778 300\nrect 726 251 778 266\n"} \
        [read_text $cases lef/cuts.mag]]
    close $channel
} -body {
    lrange [mutrim::lef::cut_rects $path] 0 1
} -cleanup {
    file delete -force $folder
} -result {via {3.685 1.310 3.835 1.460}}

check lef-cut-too-small "a via1 smaller than its cut fails naming it" -setup {
    set folder [exec mktemp -d]
    set path [file join $folder cuts.mag]
    set channel [open $path w]
    puts -nonewline $channel [string map {"rect 726 251 778 303" "rect 726 251 778 270"} [read_text $cases lef/cuts.mag]]
    close $channel
} -body {
    error_of mutrim::lef::cut_rects $path
} -cleanup {
    file delete -force $folder
} -match glob -result "*cuts.mag: a via1 contact of 726 251 778 270 is smaller than its cut"

check lef-cut-missing "a missing layout fails naming it" -body {
    error_of mutrim::lef::cut_rects [file join $cases lef nothing.mag]
} -match glob -result "no layout */tests/cases/lef/nothing.mag for the LEF's contact cuts"

check lef-cut-no-scale "a layout without magscale fails, since its units are unknown" -setup {
    set folder [exec mktemp -d]
    set path [file join $folder cuts.mag]
    set channel [open $path w]
    puts -nonewline $channel [string map {"magscale 1 2\n" ""} [read_text $cases lef/cuts.mag]]
    close $channel
} -body {
    error_of mutrim::lef::cut_rects $path
} -cleanup {
    file delete -force $folder
} -match glob -result "*cuts.mag: no magscale line, so its units are unknown"

check lef-cut-garbled "a garbled contact line fails quoting it" -setup {
    set folder [exec mktemp -d]
    set path [file join $folder cuts.mag]
    set channel [open $path w]
    puts -nonewline $channel [string map {"rect 100 200 134 234" "rect 100 200 134"} [read_text $cases lef/cuts.mag]]
    close $channel
} -body {
    error_of mutrim::lef::cut_rects $path
} -cleanup {
    file delete -force $folder
} -match glob -result "*cuts.mag: unreadable viali line 'rect 100 200 134'"

check lef-add-to-obs "cuts join the end of an existing OBS, one LAYER line per cut layer" -body {
    set body [mutrim::lef::add_cuts [read_text $cases lef/obs.lef] {mcon {0.1 0.2 0.3 0.4} via {1 2 3 4} mcon {5 6 7 8}}]
    regexp {  OBS\n(.*?)\n  END\n} $body -> obs
    set obs
} -result "      LAYER li1 ;
        RECT 0.100 0.100 0.300 0.300 ;
      LAYER mcon ;
        RECT 0.1 0.2 0.3 0.4 ;
        RECT 5 6 7 8 ;
      LAYER via ;
        RECT 1 2 3 4 ;"

check lef-add-new-obs "a macro without OBS gets one before its END" -body {
    set body [mutrim::lef::add_cuts [read_text $cases lef/plain.lef] {mcon {0.1 0.2 0.3 0.4}}]
    lrange [split $body \n] end-7 end
} -result {{  END Y} {  OBS} {      LAYER mcon ;} {        RECT 0.1 0.2 0.3 0.4 ;} {  END} {END case_cell} {END LIBRARY} {}}

check lef-add-nothing "no cuts leave the LEF as it was" -body {
    expr {[mutrim::lef::add_cuts [read_text $cases lef/plain.lef] {}] eq [read_text $cases lef/plain.lef]}
} -result 1

check lef-add-no-end "a LEF without its macro's END fails" -body {
    error_of mutrim::lef::add_cuts "VERSION 5.7 ;\nMACRO case_cell\n" {mcon {0.1 0.2 0.3 0.4}}
} -result "Magic's LEF has no macro end"

tcltest::cleanupTests
