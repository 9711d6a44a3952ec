# Mutrim Liberty reader

namespace eval mutrim::liberty {}

# Fail naming file and line
proc mutrim::liberty::fail {path line message} {
    return -code error -errorcode {MUTRIM INPUT} "$path:$line: $message"
}

# Read a file's text
proc mutrim::liberty::read_text {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {MUTRIM INPUT} "$path: no such Liberty file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Split Liberty text into tokens
#
# Returns a list of {kind text line start end}, where kind is word, string or mark (one of
# ( ) { } : ; ,). A string's text is its content without the quotes. Comments and a
# backslash before a line end are dropped.
proc mutrim::liberty::tokens {path text} {
    set tokens {}
    set position 0
    set line 1
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]

        # Skip white space
        if {[string is space $char]} {
            if {$char eq "\n"} {
                incr line
            }
            incr position
            continue
        }

        # Skip a line continuation
        if {$char eq "\\" && [regexp -start $position {\A\\[ \t\r]*\n} $text]} {
            set position [expr {[string first \n $text $position] + 1}]
            incr line
            continue
        }

        # Skip a comment
        if {[string range $text $position $position+1] eq "/*"} {
            set close [string first "*/" $text $position+2]
            if {$close < 0} {
                fail $path $line "a comment is not closed"
            }
            incr line [regexp -all \n [string range $text $position $close]]
            set position [expr {$close + 2}]
            continue
        }

        # Read a quoted string
        if {$char eq "\""} {
            set close [string first "\"" $text $position+1]
            if {$close < 0} {
                fail $path $line "a quoted string is not closed"
            }
            set content [string range $text $position+1 $close-1]
            lappend tokens [list string $content $line $position [expr {$close + 1}]]
            incr line [regexp -all \n $content]
            set position [expr {$close + 1}]
            continue
        }

        # Read a mark
        if {[string first $char "()\{\}:;,"] >= 0} {
            lappend tokens [list mark $char $line $position [expr {$position + 1}]]
            incr position
            continue
        }

        # Read a word
        if {![regexp -start $position -indices {\A[^\s(){}:;,"\\]+} $text span]} {
            fail $path $line "cannot read the character '$char'"
        }
        set end [expr {[lindex $span 1] + 1}]
        lappend tokens [list word [string range $text $position $end-1] $line $position $end]
        set position $end
    }
    return $tokens
}

# Read a Liberty file
#
# Returns a dict of path, text, tokens and library, the library group item. The file must
# hold one library group and nothing after it. An item is one of
#   attr NAME VALUE LINE                      simple attribute, NAME : VALUE ;
#   complex NAME ARGUMENTS LINE               complex attribute, NAME (ARG, ...) ;
#   group NAME ARGUMENTS LINE ITEMS START END group, NAME (ARG, ...) { ITEMS }
# START is the offset of the group's name in the text and END the offset just past its
# closing brace, so that the merge can copy cell groups as written.
proc mutrim::liberty::parse {path} {
    set text [read_text $path]
    set tokens [tokens $path $text]
    set index 0
    set items [statements $path $tokens index 0]
    set groups [lsearch -all -inline -index 0 $items group]
    if {[llength $items] != 1 || [llength $groups] != 1 || [lindex $groups 0 1] ne "library"} {
        fail $path 1 "the file must hold one library group and nothing else"
    }
    return [dict create path $path text $text tokens $tokens library [lindex $groups 0]]
}

# Read statements up to a closing brace
#
# index names the caller's token index, which moves past what is read. At depth 0 the
# statements end with the tokens, and deeper they end at the group's closing brace.
proc mutrim::liberty::statements {path tokens index_name depth} {
    upvar 1 $index_name index
    set items {}
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] kind text line start

        # End the group
        if {$kind eq "mark" && $text eq "\}"} {
            if {$depth == 0} {
                fail $path $line "a closing brace with no group open"
            }
            return $items
        }

        # Read the statement's name
        if {$kind ne "word"} {
            fail $path $line "expected a name, found '$text'"
        }
        set name $text
        incr index
        lassign [next_token $path $tokens $index $line] next_kind next_text next_line

        # Read a simple attribute
        if {$next_kind eq "mark" && $next_text eq ":"} {
            incr index
            set value {}
            while 1 {
                lassign [next_token $path $tokens $index $line] value_kind value_text value_line
                if {$value_kind eq "mark" && $value_text eq ";"} {
                    break
                }
                if {$value_kind eq "mark"} {
                    fail $path $value_line "attribute $name: expected a value and ';', found '$value_text'"
                }
                lappend value $value_text
                incr index
            }
            if {[llength $value] == 0} {
                fail $path $line "attribute $name has no value"
            }
            incr index
            lappend items [list attr $name [join $value " "] $line]
            continue
        }

        # Read the arguments
        if {!($next_kind eq "mark" && $next_text eq "(")} {
            fail $path $next_line "after '$name' expected ':' or '(', found '$next_text'"
        }
        incr index
        set arguments [arguments $path $tokens index $name $line]

        # Read a complex attribute or a group
        lassign [next_token $path $tokens $index $line] next_kind next_text next_line
        if {$next_kind eq "mark" && $next_text eq ";"} {
            incr index
            lappend items [list complex $name $arguments $line]
        } elseif {$next_kind eq "mark" && $next_text eq "\{"} {
            incr index
            set body [statements $path $tokens index [expr {$depth + 1}]]
            if {$index >= $count} {
                fail $path $line "group $name ([join $arguments {, }]) is not closed"
            }
            set end [lindex $tokens $index 4]
            incr index

            # Allow a semicolon after the closing brace
            if {$index < $count && [lrange [lindex $tokens $index] 0 1] eq {mark ;}} {
                incr index
            }
            lappend items [list group $name $arguments $line $body $start $end]
        } else {
            fail $path $next_line "after $name (...) expected ';' or '\{', found '$next_text'"
        }
    }
    if {$depth > 0} {
        fail $path [lindex $tokens end 2] "the file ends inside a group"
    }
    return $items
}

# Look at the next token
proc mutrim::liberty::next_token {path tokens index line} {
    if {$index >= [llength $tokens]} {
        fail $path $line "the file ends inside a statement"
    }
    return [lindex $tokens $index]
}

# Read arguments up to the closing parenthesis
#
# An argument is a string or words; arguments are separated by commas.
proc mutrim::liberty::arguments {path tokens index_name name line} {
    upvar 1 $index_name index
    set arguments {}
    set current {}
    while 1 {
        lassign [next_token $path $tokens $index $line] kind text token_line
        incr index
        if {$kind eq "mark" && $text eq ")"} {
            if {[llength $current] > 0 || [llength $arguments] > 0} {
                lappend arguments [join $current " "]
            }
            return $arguments
        }
        if {$kind eq "mark" && $text eq ","} {
            lappend arguments [join $current " "]
            set current {}
            continue
        }
        if {$kind eq "mark"} {
            fail $path $token_line "$name (...): unexpected '$text' among the arguments"
        }
        lappend current $text
    }
}

# List the items of a kind and name
# kind is group, attr or complex. Returns the items, so that the caller can name their lines.
proc mutrim::liberty::items {items kind name} {
    set found {}
    foreach item $items {
        if {[lindex $item 0] eq $kind && [lindex $item 1] eq $name} {
            lappend found $item
        }
    }
    return $found
}

# List the groups of a type
proc mutrim::liberty::groups {items type} {
    return [items $items group $type]
}

# List the simple attributes of a name
proc mutrim::liberty::attributes {items name} {
    return [items $items attr $name]
}

# List the complex attributes of a name
proc mutrim::liberty::complexes {items name} {
    return [items $items complex $name]
}

# Find a library's cell groups
proc mutrim::liberty::cells {liberty} {
    return [groups [lindex [dict get $liberty library] 4] cell]
}
