package provide fenring::pumpspur 1.0
package require fenring::measure

namespace eval ::fenring::pumpspur {}

proc ::fenring::pumpspur::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what is not a number ($value)"
    }
    return $value
}

# straight-line value at time from the two samples around it; a time within a
# femtosecond of either end is taken as that end, for stop times built by arithmetic
proc ::fenring::pumpspur::sample {times values time} {
    if {abs($time - [lindex $times end]) < 1e-15} {
        return [lindex $values end]
    }
    if {abs($time - [lindex $times 0]) < 1e-15} {
        return [lindex $values 0]
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {$index == [llength $times] - 1 && [lindex $times end] == $time} {
            return [lindex $values end]
        }
        error "time $time lies outside the waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# samples from start to stop, the ends interpolated
proc ::fenring::pumpspur::window {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "window: [llength $times] times against [llength $values] values"
    }
    foreach time $times value $values {
        number $time "time"
        number $value "sample"
    }
    if {$start < [lindex $times 0] - 1e-15 || $stop > [lindex $times end] + 1e-15 || $stop <= $start} {
        error "window $start to $stop is not inside the waveform ([lindex $times 0] to [lindex $times end])"
    }
    set kept_times [list $start]
    set kept_values [list [sample $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    lappend kept_times $stop
    lappend kept_values [sample $times $values $stop]
    return [list $kept_times $kept_values]
}

# trapezoidal integral from start to stop
proc ::fenring::pumpspur::integral {times values start stop} {
    lassign [window $times $values $start $stop] times values
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $sum
}

# peak amplitude of harmonics 1 to orders of the period, by a Fourier sum over
# count whole periods from start
proc ::fenring::pumpspur::harmonics {times values start period count orders} {
    number $start "start"
    number $period "period"
    if {$period <= 0} {
        error "period must be positive, not $period"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "the window must hold a whole number of periods, not $count"
    }
    if {![string is integer -strict $orders] || $orders < 1} {
        error "harmonic orders must be a positive integer, not $orders"
    }
    set span [expr {$count * $period}]
    lassign [window $times $values $start [expr {$start + $span}]] times values
    set amplitudes {}
    for {set order 1} {$order <= $orders} {incr order} {
        set omega [expr {2.0 * acos(-1.0) * $order / $period}]
        set real 0.0
        set imaginary 0.0
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
            set a0 [expr {$omega * ($t0 - $start)}]
            set a1 [expr {$omega * ($t1 - $start)}]
            set width [expr {0.5 * ($t1 - $t0)}]
            set real [expr {$real + $width * ($v0 * cos($a0) + $v1 * cos($a1))}]
            set imaginary [expr {$imaginary + $width * ($v0 * sin($a0) + $v1 * sin($a1))}]
        }
        lappend amplitudes [expr {2.0 / $span * hypot($real, $imaginary)}]
    }
    return $amplitudes
}

# narrowband FM sideband of a ripple of amplitude volts at order times fref, in dBc
proc ::fenring::pumpspur::spur_dbc {gain amplitude order fref} {
    number $gain "oscillator gain"
    number $amplitude "ripple amplitude"
    number $fref "reference frequency"
    if {$gain <= 0 || $fref <= 0} {
        error "gain and reference frequency must be positive ($gain, $fref)"
    }
    if {![string is integer -strict $order] || $order < 1} {
        error "harmonic order must be a positive integer, not $order"
    }
    if {$amplitude <= 0} {
        error "ripple amplitude must be positive, not $amplitude"
    }
    return [expr {20.0 * log10($gain * $amplitude / (2.0 * $order * $fref))}]
}

# worst spur over the harmonics of one ripple
proc ::fenring::pumpspur::ripple_spur {gain amplitudes fref} {
    if {![llength $amplitudes]} {
        error "ripple_spur: no harmonics given"
    }
    set spurs {}
    set order 1
    foreach amplitude $amplitudes {
        lappend spurs [spur_dbc $gain $amplitude $order $fref]
        incr order
    }
    return [fenring::measure::worst_of $spurs max]
}

# mean delay of the divider edge nearest each reference edge, within half a period
proc ::fenring::pumpspur::phase {ref_edges div_edges period} {
    number $period "period"
    if {![llength $ref_edges] || ![llength $div_edges]} {
        error "phase needs edges on both clocks ([llength $ref_edges] reference, [llength $div_edges] divider)"
    }
    set sum 0.0
    set count 0
    foreach ref $ref_edges {
        set best ""
        foreach div $div_edges {
            set offset [expr {[number $div "divider edge"] - [number $ref "reference edge"]}]
            if {abs($offset) < $period / 2 && ($best eq "" || abs($offset) < abs($best))} {
                set best $offset
            }
        }
        if {$best ne ""} {
            set sum [expr {$sum + $best}]
            incr count
        }
    }
    if {!$count} {
        error "phase: no divider edge within half a period of a reference edge"
    }
    return [expr {$sum / $count}]
}

# device names of one subcircuit, following the include lines from a netlist file
proc ::fenring::pumpspur::devices {path cell} {
    set found {}
    set inside 0
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".include"} {
            set name [string trim [lindex $words 1] {"'}]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend found {*}[devices $name $cell]
        } elseif {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $cell]}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[nN]*} $first]} {
            lappend found $first
        }
    }
    return $found
}

# (up - dn) against their mean, in percent
proc ::fenring::pumpspur::mismatch_pct {up dn} {
    number $up "up current"
    number $dn "dn current"
    if {$up <= 0 || $dn <= 0} {
        error "pump currents must be positive (up $up, dn $dn)"
    }
    return [expr {200.0 * ($up - $dn) / ($up + $dn)}]
}

# the value of largest magnitude, sign kept
proc ::fenring::pumpspur::worst_magnitude {values} {
    if {![llength $values]} {
        error "worst_magnitude: no values"
    }
    set worst [number [lindex $values 0] "value"]
    foreach value $values {
        if {abs([number $value "value"]) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# seed whose up or dn current is the least share of the nominal pump's own; nominal is
# a dict of up and dn, currents a dict of seed to such dicts
proc ::fenring::pumpspur::weakest {nominal currents} {
    if {![dict size $currents]} {
        error "weakest: no seeds"
    }
    foreach side {up dn} {
        if {![dict exists $nominal $side] || [number [dict get $nominal $side] "nominal $side current"] <= 0} {
            error "weakest: the nominal $side current must be positive"
        }
    }
    set found {}
    dict for {seed pair} $currents {
        foreach side {up dn} {
            if {![dict exists $pair $side]} {
                error "weakest: seed $seed has no $side current"
            }
            set share [expr {[number [dict get $pair $side] "$side current of seed $seed"] / [dict get $nominal $side]}]
            if {![llength $found] || $share < [dict get $found share]} {
                set found [dict create seed $seed side $side share $share]
            }
        }
    }
    return $found
}

# charge held by the filter at time: C2 at vctrl and C1 at vc1, filter a dict of c1 and c2
proc ::fenring::pumpspur::filter_charge {filter times vctrl vc1 time} {
    foreach key {c1 c2} {
        if {![dict exists $filter $key] || [number [dict get $filter $key] "filter $key"] <= 0} {
            error "filter_charge: $key must be a positive capacitance"
        }
    }
    return [expr {[dict get $filter c2] * [sample $times $vctrl $time] + [dict get $filter c1] * [sample $times $vc1 $time]}]
}

# the pump's own skew of its up and dn pulses: the width of each charge at its current,
# less the phase error, by which a late divider lengthens the up pulse
proc ::fenring::pumpspur::skew {up dn up_charge dn_charge phase} {
    foreach {value what} [list $up "up current" $dn "dn current" $up_charge "up charge" $dn_charge "dn charge" $phase "phase"] {
        number $value $what
    }
    if {$up <= 0 || $dn <= 0} {
        error "pump currents must be positive (up $up, dn $dn)"
    }
    return [expr {double($up_charge) / $up - double($dn_charge) / $dn - $phase}]
}

# next step of a seed's divider delay towards its zero of net charge. The net charge
# rises by about the mean current for each second of delay, so the first step is a Newton
# step on it. Later steps are secants through the last two trials, unless the secant's
# slope lies outside a quarter to four times the mean current: two trials a fraction of a
# picosecond apart carry a secant that the run's charge noise sets, and it can throw the
# delay 87 ps past a seed that had already settled.
proc ::fenring::pumpspur::lock_step {net current {previous ""} {before ""} {last ""}} {
    number $net "net charge"
    number $current "mean current"
    if {$current <= 0} {
        error "lock_step: the mean current must be positive, not $current"
    }
    set newton [expr {-$net / $current}]
    if {$previous eq "" && $before eq "" && $last eq ""} {
        return $newton
    }
    number $previous "previous net charge"
    number $before "delay before the last"
    number $last "last delay"
    if {$last == $before} {
        return $newton
    }
    set slope [expr {($net - $previous) / ($last - $before)}]
    if {$slope < 0.25 * $current || $slope > 4.0 * $current} {
        return $newton
    }
    return [expr {-$net / $slope}]
}
