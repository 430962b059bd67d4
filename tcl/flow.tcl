# runs the logic through the stock flow and reads its routed result
package provide fenring::flow 1.0

namespace eval ::fenring::flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# text of a file that the flow must have written
proc ::fenring::flow::read_report {path} {
    if {![file isfile $path]} {
        error "the flow left no [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# worst slack in ns of one check (setup or hold) from the output of benches/flow/timing.tcl;
# every path line and the closing line must agree
proc ::fenring::flow::worst_slack {text check} {
    set worst {}
    set paths 0
    set complete {}
    foreach line [split $text \n] {
        if {[regexp {^path } $line]} {
            if {![regexp {^path (setup|hold) (\S+) (-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?) (ps|ns) (\S+)$} \
                    $line -> kind clock value unit endpoint]} {
                error "unreadable path line: $line"
            }
            if {$kind ne $check} {
                error "a $kind path in a $check report"
            }
            set slack [expr {$unit eq "ps" ? $value / 1000.0 : double($value)}]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
            incr paths
        } elseif {[regexp {^timing complete} $line]} {
            if {$complete ne "" || ![regexp {^timing complete: (setup|hold), (\d+) paths$} $line -> kind count]} {
                error "unreadable or repeated closing line: $line"
            }
            if {$kind ne $check} {
                error "the closing line reports $kind, not $check"
            }
            set complete $count
        }
    }
    if {$complete eq ""} {
        error "the $check timing report did not complete"
    }
    if {$complete != $paths} {
        error "the closing line counts $complete paths, the report lists $paths"
    }
    if {!$paths} {
        error "the $check timing report has no constrained path"
    }
    return $worst
}

# violations left by the detailed router: the last count in its log, which must match
# the markers of its final report
proc ::fenring::flow::route_violations {log report} {
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $log]
    if {![llength $counts]} {
        error "the detailed route log gives no violation count"
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing} $log]} {
        error "the detailed route log does not show a completed route"
    }
    set count [lindex $counts end]
    set markers [regexp -all {(?n)^\s*violation type:} $report]
    if {$markers != $count} {
        error "the route log counts $count violations, its report lists $markers"
    }
    return $count
}

# NAME: list lines of make's print- targets, as a dictionary
proc ::fenring::flow::make_lists {text names} {
    set lists [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+):\s*(.*)$} $line -> name value]} {
            dict set lists $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $lists $name] || ![llength [dict get $lists $name]]} {
            error "the flow gives no $name"
        }
    }
    return $lists
}
