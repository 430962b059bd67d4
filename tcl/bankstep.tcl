# frequency of the loaded oscillator against time after a band change or a start
package provide fenring::bankstep 1.0
package require fenring::spice
package require fenring::measure
package require fenring::vcoband

namespace eval ::fenring::bankstep {}

# the sweep's testbench with the thermometer lines of band 'from', switched to band 'to'
# at 'change' by 20 ps ramps
proc ::fenring::bankstep::deck {corner from to change stop name} {
    set vdd [dict get $corner vdd]
    set text [fenring::vcoband::testbench $corner]
    set unit 0
    foreach before [fenring::vcoband::thermometer $from] after [fenring::vcoband::thermometer $to] {
        set level [expr {$before ? $vdd : 0}]
        set source "vt$unit t$unit 0 $level"
        if {$before != $after} {
            set source [format "vt%d t%d 0 pwl(0 %g %.6g %g %.6g %g)" $unit $unit $level $change $level \
                [expr {$change + 20e-12}] [expr {$after ? $vdd : 0}]]
        }
        set text [string map [list "vt$unit t$unit 0 0\n" "$source\n"] $text]
        incr unit
    }
    return "* bank settling $name\n$text.control\ntran 2p [format %.6g $stop] 0 2p\nwrdata $name.txt v(clk_out)\nrusage totaltime\necho run_complete\n.endc\n.end\n"
}

# mean frequency in windows of the given width from 'from' on, one {start frequency}
# pair for each window that holds three or more edges
proc ::fenring::bankstep::windows {edges from width} {
    fenring::measure::check_edges windows "" $edges 2
    fenring::measure::check_number windows "start" $from
    fenring::measure::check_number windows "width" $width
    if {$width <= 0} {
        error "windows: the width must be positive, not $width"
    }
    set result {}
    set start $from
    while {$start + $width <= [lindex $edges end]} {
        set inside {}
        foreach edge $edges {
            if {$edge >= $start && $edge < $start + $width} {
                lappend inside $edge
            }
        }
        if {[llength $inside] >= 3} {
            lappend result [list $start [fenring::measure::frequency $inside]]
        }
        set start [expr {$start + $width}]
    }
    return $result
}

# settled frequency as the mean of the last 'tail' windows, and the first window start
# from which every window stays within tolerance (a fraction) of it
proc ::fenring::bankstep::settled {windows tail tolerance} {
    if {![string is integer -strict $tail] || $tail < 1} {
        error "settled: the tail must be a whole number of windows, not '$tail'"
    }
    if {[llength $windows] < $tail + 1} {
        error "settled: [llength $windows] windows, at least [expr {$tail + 1}] needed"
    }
    set sum 0.0
    foreach pair [lrange $windows end-[expr {$tail - 1}] end] {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    set final [expr {$sum / $tail}]
    set since [lindex $windows 0 0]
    foreach pair $windows {
        lassign $pair start frequency
        if {abs($frequency / $final - 1.0) > $tolerance} {
            set since ""
        } elseif {$since eq ""} {
            set since $start
        }
    }
    if {$since eq ""} {
        error "settled: the last window lies outside the tolerance"
    }
    return [list $final $since]
}
