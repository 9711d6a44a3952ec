# Mutrim library merge

set script_folder [file dirname [file normalize [info script]]]
foreach package {spice liberty views} {
    source [file join $script_folder $package.tcl]
}

# Merge every corner
proc merge_all {name cells} {
    foreach corner [mutrim::spice::read_corners $mutrim::views::limits] {
        set corner_name [dict get $corner name]
        set sources [lmap cell $cells {string cat build/views/$cell/${cell}__$corner_name.lib}]
        set target build/lib/${name}__$corner_name.lib
        mutrim::views::merge $target ${name}__$corner_name $sources
        puts "merge $name: wrote $target with [join $cells {, }]"
    }
}

# Run with a name and cells
if {$argc < 2} {
    puts stderr "usage: tclsh tcl/merge.tcl NAME CELL..."
    exit 1
}
if {[catch {merge_all [lindex $argv 0] [lrange $argv 1 end]} message options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "MUTRIM"} {
        puts stderr "merge [lindex $argv 0]: error: $message"
    } else {
        puts stderr "merge [lindex $argv 0]: internal error: [dict get $options -errorinfo]"
    }
    exit 1
}
