# figures of the crossing runs and their judgement against the specification's rows
package provide fenring::crossings 1.0

namespace eval ::fenring::crossings {}

# [[spec]] rows of a limits file: name -> {figure, unit, and min and/or max}
proc ::fenring::crossings::limits {text} {
    set rows [dict create]
    set row ""
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                add_row rows $row
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            error "limits line $number is not a key and value: $line"
        }
        if {[regexp {^"([^"]*)"$} $value -> text_value]} {
            set value $text_value
        }
        if {$key in {min max} && ![string is double -strict $value]} {
            error "limits line $number: $key is not a number ($value)"
        }
        dict set row $key $value
    }
    if {$inside} {
        add_row rows $row
    }
    return $rows
}

proc ::fenring::crossings::add_row {rows_name row} {
    upvar $rows_name rows
    if {![dict exists $row name]} {
        error "a \[\[spec\]\] row has no name"
    }
    if {![dict exists $row figure]} {
        error "row [dict get $row name] has no figure"
    }
    dict set rows [dict get $row name] $row
}

# printed 'name = value' lines: name -> every value as printed, in order
proc ::fenring::crossings::printed {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

# the worst of a row's printed values with its margin, positive when the row is met;
# anything but a finite number leaves no figure
proc ::fenring::crossings::judge {row found} {
    set name [lindex [split [dict get $row figure] .] end]
    if {![dict exists $found $name]} {
        return [dict create status "no figure" reason "$name was not printed"]
    }
    set values [dict get $found $name]
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            return [dict create status "no figure" reason "$name is not a number ($value)"]
        }
    }
    set worst ""
    set margin ""
    foreach value $values {
        set least [margin $row $value]
        if {$margin eq "" || $least < $margin} {
            set margin $least
            set worst $value
        }
    }
    return [dict create status [expr {$margin >= 0 ? "met" : "missed"}] value $worst margin $margin]
}

# distance of a value from a row's bounds, positive when met; with both bounds the
# nearer counts
proc ::fenring::crossings::margin {row value} {
    set least Inf
    if {[dict exists $row min]} {
        set least [expr {min($least, $value - [dict get $row min])}]
    }
    if {[dict exists $row max]} {
        set least [expr {min($least, [dict get $row max] - $value)}]
    }
    if {$least == Inf} {
        error "row [dict get $row name] has no limit"
    }
    return $least
}

# the limit as the specification writes it
proc ::fenring::crossings::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set parts {}
    if {[dict exists $row min]} {
        lappend parts ">= [dict get $row min]$unit"
    }
    if {[dict exists $row max]} {
        lappend parts "<= [dict get $row max]$unit"
    }
    return [join $parts ", "]
}

# the least margin of a set of judgements: missed before met, and no figure before either
proc ::fenring::crossings::worst {judgements} {
    set result ""
    foreach judgement $judgements {
        if {$result eq ""} {
            set result $judgement
            continue
        }
        set rank [dict create "no figure" 0 missed 1 met 2]
        set new [dict get $rank [dict get $judgement status]]
        set old [dict get $rank [dict get $result status]]
        if {$new < $old || ($new == $old && $new > 0 && [dict get $judgement margin] < [dict get $result margin])} {
            set result $judgement
        }
    }
    if {$result eq ""} {
        error "no judgement to choose from"
    }
    return $result
}

# the last lines of a log that name an error, else its last lines
proc ::fenring::crossings::reason {text {count 2}} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    set errors [lsearch -all -inline -regexp $lines {(?i)error|failed|abort|timestep too small|time-out|timed out|not in lock|killed}]
    if {[llength $errors]} {
        return [join [lrange $errors end-[expr {$count - 1}] end] " / "]
    }
    if {![llength $lines]} {
        return "nothing was printed"
    }
    return [join [lrange $lines end-[expr {$count - 1}] end] " / "]
}

# user and system time of the children from the second line of sh's 'times'
proc ::fenring::crossings::child_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "no children's times in '$text'"
    }
    set total 0.0
    set fields [regexp -all -inline {(\d+)m([\d.]+)s} [lindex $lines end]]
    if {[llength $fields] != 6} {
        error "times line not understood: [lindex $lines end]"
    }
    foreach {all minutes seconds} $fields {
        set total [expr {$total + 60.0 * $minutes + $seconds}]
    }
    return $total
}
