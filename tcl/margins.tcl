# margins of the sign-off rows at the nominal and the doubled wire load
package provide fenring::margins 1.0

namespace eval ::fenring::margins {
    variable suffix _2x
    variable corners {tt ss ff}
}

# min, max, unit and stretch of every [[spec]] row of the configuration files
proc ::fenring::margins::read_limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        set in_spec 0
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                set in_spec [expr {$line eq {[[spec]]}}]
                set row [dict create]
                continue
            }
            if {!$in_spec} {
                continue
            }
            if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
                error "$path:$number: unreadable line in a spec row: $line"
            }
            switch -- $key {
                name - unit {
                    if {![regexp {^"([^"]*)"$} $value -> text]} {
                        error "$path:$number: $key must be a quoted string: $value"
                    }
                    dict set row $key $text
                }
                min - max {
                    if {![string is double -strict $value]} {
                        error "$path:$number: $key must be a number: $value"
                    }
                    dict set row $key $value
                }
                stretch {
                    dict set row stretch [expr {$value eq "true"}]
                }
                corners {
                    if {![regexp {^\[(\s*"[a-z]+"\s*(,\s*"[a-z]+"\s*)*)\]$} $value -> inner]} {
                        error "$path:$number: corners must be a list of quoted names: $value"
                    }
                    dict set row corners [regexp -all -inline {[a-z]+} $inner]
                }
            }
            if {[dict exists $row name]} {
                set name [dict get $row name]
                set entry [expr {[dict exists $limits $name] ? [dict get $limits $name] : {}}]
                dict set limits $name [dict merge $entry [dict remove $row name]]
            }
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

# distance from the limit, positive when met; with both bounds the nearer counts
proc ::fenring::margins::margin {limit value} {
    set margins {}
    if {[dict exists $limit min]} {
        lappend margins [expr {$value - [dict get $limit min]}]
    }
    if {[dict exists $limit max]} {
        lappend margins [expr {[dict get $limit max] - $value}]
    }
    if {![llength $margins]} {
        error "row has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc ::fenring::margins::limit_text {limit} {
    set unit [expr {[dict exists $limit unit] ? " [dict get $limit unit]" : ""}]
    set parts {}
    if {[dict exists $limit min]} {
        lappend parts ">= [dict get $limit min]"
    }
    if {[dict exists $limit max]} {
        lappend parts "<= [dict get $limit max]"
    }
    return "[join $parts { and }]$unit"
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
        set line "| $name | [limit_text $limit] |"
        foreach corner $corners {
            if {[dict exists $limit corners] && $corner ni [dict get $limit corners]} {
                append line " not held | not held | |"
                continue
            }
            set margins {}
            foreach row [list $name $name$suffix] {
                if {[dict exists $values $row $corner]} {
                    set value [dict get $values $row $corner]
                    set margin [margin $limit $value]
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
