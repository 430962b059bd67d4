# reads the run of the monitor bench
package provide fenring::monitor 1.0

source [file join [file dirname [info script]] svbench.tcl]

namespace eval ::fenring::monitor {
    variable f_ref 250.0e6
    variable window 2048
    variable lowest 3.5e9
    variable highest 7.9e9
}

# output frequency that a MON value stands for, in Hz
proc ::fenring::monitor::reading_frequency {mon} {
    variable f_ref
    variable window
    return [expr {$mon * 16.0 * $f_ref / $window}]
}

# error_pct, flag_windows, failures and the case lines of a run, as a dict; every line that
# the run prints for a case, a reading or a flag must be readable and agree with the closing line
proc ::fenring::monitor::figures {text} {
    variable lowest
    variable highest
    set names {}
    set lines {}
    set failed 0
    set errors {}
    set spans [dict create]
    set flags {}
    set complete {}
    foreach line [split $text \n] {
        if {[regexp {^case } $line]} {
            lassign [fenring::svbench::case_line $line $names] name verdict
            lappend names $name
            lappend lines $line
            if {$verdict eq "FAIL"} {
                incr failed
            }
        } elseif {[regexp {^reading} $line]} {
            if {![regexp {^reading: n (\d+), output ([0-9]+\.[0-9]+) GHz, mon (-?\d+)$} $line -> n output mon]} {
                error "unreadable reading line: $line"
            }
            if {$mon < 0} {
                error "MON was unreadable at N = $n and $output GHz"
            }
            set frequency [expr {$output * 1.0e9}]
            if {$frequency <= 0.0} {
                error "reading at no output frequency: $line"
            }
            lappend errors [expr {abs([reading_frequency $mon] - $frequency) / $frequency * 100.0}]
            if {[dict exists $spans $n]} {
                lassign [dict get $spans $n] low high
                dict set spans $n [list [expr {min($low, $frequency)}] [expr {max($high, $frequency)}]]
            } else {
                dict set spans $n [list $frequency $frequency]
            }
        } elseif {[regexp {^flag} $line]} {
            if {![regexp {^flag: ([A-Za-z0-9_]+), windows (-?\d+)$} $line -> name windows]} {
                error "unreadable flag line: $line"
            }
            if {$windows < 0} {
                error "the flag did not rise in $name"
            }
            if {$windows == 0} {
                error "the flag rose before a window ended in $name"
            }
            lappend flags $windows
        } elseif {[regexp {^monitor bench complete} $line]} {
            if {$complete ne "" || ![regexp {^monitor bench complete: (\d+) cases, (\d+) failed, (\d+) readings, (\d+) flag counts$} \
                    $line -> count reported readings flag_count]} {
                error "unreadable or repeated closing line: $line"
            }
            set complete [list $count $reported $readings $flag_count]
        }
    }
    if {$complete eq ""} {
        error "the monitor bench did not complete"
    }
    lassign $complete count reported readings flag_count
    if {$count != [llength $names] || $reported != $failed} {
        error "the closing line counts $count cases and $reported failed, the case lines [llength $names] and $failed"
    }
    if {$readings != [llength $errors] || $flag_count != [llength $flags]} {
        error "the closing line counts $readings readings and $flag_count flag counts, the run shows [llength $errors] and [llength $flags]"
    }
    if {![llength $flags]} {
        error "the monitor bench counted no flag"
    }

    # every N from 16 to 24 over the whole output range
    for {set n 16} {$n <= 24} {incr n} {
        if {![dict exists $spans $n]} {
            error "no reading at N = $n"
        }
        lassign [dict get $spans $n] low high
        if {$low > $lowest * (1.0 + 1e-9) || $high < $highest * (1.0 - 1e-9)} {
            error "the readings at N = $n span [format %.3f [expr {$low * 1e-9}]] to [format %.3f [expr {$high * 1e-9}]] GHz only"
        }
    }

    return [dict create error_pct [tcl::mathfunc::max {*}$errors] flag_windows [tcl::mathfunc::max {*}$flags] \
        failures $failed cases $lines]
}
