# margins of the sign-off rows at the nominal and the doubled wire load
package provide fenring::margins 1.0

namespace eval ::fenring::margins {
    variable here [file dirname [file normalize [info script]]]
    variable suffix _2x
    variable corners {tt ss ff}
}

if {[catch {package present fenring::crossings}]} {
    source [file join $::fenring::margins::here crossings.tcl]
}


# [[spec]] rows of the configuration files, later files adding rows; corners as a list
proc ::fenring::margins::read_limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set channel [open $path]
        set text [read $channel]
        close $channel
        dict for {name row} [fenring::crossings::limits $text] {
            if {[dict exists $row corners]} {
                set value [dict get $row corners]
                if {![regexp {^\[(\s*"[a-z]+"\s*(,\s*"[a-z]+"\s*)*)\]$} $value -> inner]} {
                    error "$path: corners of $name must be a list of quoted names: $value"
                }
                dict set row corners [regexp -all -inline {[a-z]+} $inner]
            }
            dict set limits $name $row
        }
    }
    return $limits
}

# figures of a values.csv: row, corner and value; a row's 'where' starts with its corner
proc ::fenring::margins::read_values {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a values table (first line '[lindex $lines 0]')"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: expected five fields: $line"
        }
        lassign $fields row where value
        set corner [lindex [split $where] 0]
        if {![string is double -strict $value]} {
            error "$path:$number: value of $row at $where is not a number: '$value'"
        }
        if {[dict exists $values $row $corner]} {
            error "$path:$number: a second value of $row at $corner"
        }
        dict set values $row $corner $value
    }
    return $values
}

# the values of several runs in one table; a row at a corner may come from one run only
proc ::fenring::margins::merge_values {tables} {
    set merged [dict create]
    foreach values $tables {
        dict for {row corners} $values {
            dict for {corner value} $corners {
                if {[dict exists $merged $row $corner]} {
                    error "$row at $corner has a value in two runs"
                }
                dict set merged $row $corner $value
            }
        }
    }
    return $merged
}

proc ::fenring::margins::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# one line for every row that has a doubled-load twin: figure and margin at each corner
# for both loads, and the change of margin
proc ::fenring::margins::table {limits values} {
    variable suffix
    variable corners
    set header "| row | limit |"
    set rule "|---|---|"
    foreach corner $corners {
        append header " $corner nominal | $corner doubled | $corner moved |"
        append rule "---|---|---|"
    }
    set lines [list $header $rule]
    foreach name [dict keys $limits] {
        if {[string match *$suffix $name] || ![dict exists $limits $name$suffix]} {
            continue
        }
        set limit [dict get $limits $name]
        if {![dict exists $limit min] && ![dict exists $limit max]} {
            continue
        }
        set line "| $name | [fenring::crossings::limit_text $limit] |"
        foreach corner $corners {
            if {[dict exists $limit corners] && $corner ni [dict get $limit corners]} {
                append line " not held | not held | |"
                continue
            }
            set margins {}
            foreach row [list $name $name$suffix] {
                if {[dict exists $values $row $corner]} {
                    set value [dict get $values $row $corner]
                    set margin [fenring::crossings::margin $limit $value]
                    lappend margins $margin
                    append line " [number $value] ([number $margin]) |"
                } else {
                    lappend margins ""
                    append line " no figure |"
                }
            }
            lassign $margins nominal doubled
            if {$nominal ne "" && $doubled ne ""} {
                append line " [number [expr {$doubled - $nominal}]] |"
            } else {
                append line " |"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# differences between the doubled-load rows and the locked limits: each row must be the
# twin of a nominal row with its figure, bounds, unit and corners, at the wire load of
# the locked doubled-load rows
proc ::fenring::margins::twin_problems {locked rows} {
    variable suffix
    set loads [lsort -unique [lmap {name row} $locked {
        expr {[string match *$suffix $name] && [dict exists $row at] ? [string map {" " ""} [dict get $row at]] : [continue]}
    }]]
    if {[llength $loads] != 1} {
        error "the locked doubled-load rows give [llength $loads] wire loads, one expected: $loads"
    }
    set load [lindex $loads 0]
    set problems {}
    dict for {name row} $rows {
        set nominal [string range $name 0 end-[string length $suffix]]
        if {![string match *$suffix $name] || ![dict exists $locked $nominal]} {
            lappend problems "$name has no nominal row in the locked limits"
            continue
        }
        set twin [dict get $locked $nominal]
        foreach key {figure min max unit corners} {
            set mine [expr {[dict exists $row $key] ? [dict get $row $key] : "none"}]
            set theirs [expr {[dict exists $twin $key] ? [dict get $twin $key] : "none"}]
            if {$key eq "corners"} {
                set same [expr {[lsort $mine] eq [lsort $theirs]}]
            } elseif {$key in {min max} && $mine ne "none" && $theirs ne "none"} {
                set same [expr {$mine == $theirs}]
            } else {
                set same [expr {$mine eq $theirs}]
            }
            if {!$same} {
                lappend problems "$name has $key $mine, $nominal has $theirs"
            }
        }
        set at [expr {[dict exists $row at] ? [string map {" " ""} [dict get $row at]] : "none"}]
        if {$at ne $load} {
            lappend problems "$name is run at $at, the locked doubled-load rows at $load"
        }
    }
    return $problems
}
