# judgements of the loop bench: pump kicks, phase steps and the model's step response
package provide fenring::loopcheck 1.0
package require fenring::measure

namespace eval ::fenring::loopcheck {}

proc ::fenring::loopcheck::number {caller what value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$caller: $what '$value' is not a number"
    }
    return $value
}

# value of a sampled waveform at one time, linearly interpolated
proc ::fenring::loopcheck::sample {times values at} {
    number sample time $at
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "sample: [llength $times] times against [llength $values] values"
    }
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "sample: $at lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Charge that entered the filter in each reference cycle after the given time, from half a
# period before each reference edge to half a period after it: c2 times the step of vctrl
# plus c1 times the step of vc1. The charge, unlike the step of vctrl alone, does not turn
# negative when the error shrinks and the resistor hands the last cycle's charge on to c1.
proc ::fenring::loopcheck::cycle_charges {times vctrl vc1 c1 c2 ref_edges after} {
    foreach {what value} [list c1 $c1 c2 $c2 "start time" $after] {
        number cycle_charges $what $value
    }
    if {$c1 <= 0 || $c2 <= 0} {
        error "cycle_charges: filter capacitors must be positive (c1 $c1, c2 $c2)"
    }
    if {[llength $vctrl] != [llength $times] || [llength $vc1] != [llength $times]} {
        error "cycle_charges: [llength $times] times against [llength $vctrl] vctrl and [llength $vc1] vc1 values"
    }
    set half [expr {[fenring::measure::median [fenring::measure::periods $ref_edges]] / 2.0}]
    set result {}
    foreach edge $ref_edges {
        if {$edge <= $after || $edge + $half > [lindex $times end]} {
            continue
        }
        set from [expr {$edge - $half}]
        set to [expr {$edge + $half}]
        set charge [expr {$c2 * ([sample $times $vctrl $to] - [sample $times $vctrl $from])
                          + $c1 * ([sample $times $vc1 $to] - [sample $times $vc1 $from])}]
        lappend result [list $edge $charge]
    }
    if {![llength $result]} {
        error "cycle_charges: no whole reference cycle after $after s"
    }
    return $result
}

# phase error at which the pump's net charge per cycle is zero, from the charge of a
# cycle at zero offset and the up and dn currents
proc ::fenring::loopcheck::pump_zero {charge up dn} {
    foreach {what value} [list "zero-offset charge" $charge "up current" $up "dn current" $dn] {
        number pump_zero $what $value
    }
    if {$up <= 0 || $dn <= 0} {
        error "pump_zero: pump currents must be positive (up $up, dn $dn)"
    }
    if {$charge > 0} {
        return [expr {-$charge / $dn}]
    }
    return [expr {-$charge / $up}]
}

# A late divider (positive error) needs charge into the filter. Each cycle's charge is
# judged against the sign of its error from the pump's zero; cycles closer to that zero
# than the margin are not judged. Returns one {error charge verdict} for each cycle, the
# verdict right, wrong or near.
proc ::fenring::loopcheck::kicks {errors charges zero margin} {
    foreach {what value} [list zero $zero margin $margin] {
        number kicks $what $value
    }
    if {$margin < 0} {
        error "kicks: margin must not be negative, not $margin"
    }
    if {![llength $errors] || [llength $errors] != [llength $charges]} {
        error "kicks: [llength $errors] errors against [llength $charges] charges"
    }
    set result {}
    foreach error $errors charge $charges {
        number kicks error $error
        number kicks charge $charge
        set offset [expr {$error - $zero}]
        if {abs($offset) < $margin} {
            set verdict near
        } elseif {$offset * $charge > 0} {
            set verdict right
        } else {
            set verdict wrong
        }
        lappend result [list $error $charge $verdict]
    }
    return $result
}

# deviation of a measured step from its nominal value, in percent
proc ::fenring::loopcheck::step_deviation {measured nominal} {
    number step_deviation "measured step" $measured
    number step_deviation "nominal step" $nominal
    if {$nominal == 0} {
        error "step_deviation: the nominal step is zero"
    }
    return [expr {100.0 * ($measured - $nominal) / $nominal}]
}

# The model's step: the applied step plus the mean error of the divider periods before
# the release, each taken against the lead that the alignment gave its reference edge.
# before holds {reference_edge error} pairs, open_edges the open-loop start's divider
# edges up to the one the first edge after the release was aligned to, and period the
# reference period. Returns the step and the mean error against the alignment.
proc ::fenring::loopcheck::carried_step {step before open_edges period} {
    number carried_step "applied step" $step
    number carried_step period $period
    if {$period <= 0} {
        error "carried_step: the reference period must be positive, not $period"
    }
    if {[llength $open_edges] < 2} {
        error "carried_step: [llength $open_edges] divider edges of the open-loop start, at least 2 needed"
    }
    foreach edge $open_edges {
        number carried_step "open-loop divider edge" $edge
    }
    set aligned [lindex $open_edges end]
    set sum 0.0
    set count 0
    foreach pair $before {
        if {[llength $pair] != 2} {
            error "carried_step: '$pair' is not a {reference_edge error} pair"
        }
        lassign $pair reference error
        number carried_step "reference edge" $reference
        number carried_step error $error
        set divider [expr {$reference + $error}]
        set open ""
        foreach edge [lrange $open_edges 0 end-1] {
            if {abs($edge - $divider) < $period / 4.0} {
                set open $edge
            }
        }
        if {$open eq ""} {
            continue
        }
        set cycles [expr {round(($aligned - $open) / $period)}]
        set lead [expr {$step + $open - $aligned + $cycles * $period}]
        set sum [expr {$sum + $error - $lead}]
        incr count
    }
    if {!$count} {
        error "carried_step: no error before the release lies on a divider edge of the open-loop start"
    }
    set departure [expr {$sum / $count}]
    return [list [expr {$step + $departure}] $departure]
}

# lines 'cycle error_s' of the model's step response, cycles counted from 0 without a gap
proc ::fenring::loopcheck::read_step {text} {
    set errors {}
    set expected 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "read_step: the line '$line' is not 'cycle error_s'"
        }
        lassign $line cycle value
        if {![string is integer -strict $cycle] || $cycle != $expected} {
            error "read_step: cycle $expected expected, '$cycle' found"
        }
        lappend errors [number read_step "error of cycle $cycle" $value]
        incr expected
    }
    if {![llength $errors]} {
        error "read_step: the model printed no cycle"
    }
    return $errors
}

# largest difference between two error sequences, cycle by cycle, as a share of the
# step in percent; returns the share and the cycle where it falls
proc ::fenring::loopcheck::step_error_pct {model transistor step} {
    number step_error_pct step $step
    if {$step == 0} {
        error "step_error_pct: the step is zero"
    }
    if {![llength $transistor]} {
        error "step_error_pct: no transistor cycles"
    }
    if {[llength $model] < [llength $transistor]} {
        error "step_error_pct: the model gave [llength $model] cycles for [llength $transistor] transistor cycles"
    }
    set worst -1.0
    set where -1
    set cycle 0
    foreach expected $model measured $transistor {
        if {$measured eq ""} {
            break
        }
        number step_error_pct "model error" $expected
        number step_error_pct "transistor error" $measured
        set share [expr {100.0 * abs($expected - $measured) / abs($step)}]
        if {$share > $worst} {
            set worst $share
            set where $cycle
        }
        incr cycle
    }
    return [list $worst $where]
}

# Rz, C1 and C2 of the filter subcircuit lpf in a netlist text, with rscale and cscale
# applied; elements are found by their nodes (vctrl to vc1, vc1 to vss, vctrl to vss)
proc ::fenring::loopcheck::filter_values {text rscale cscale} {
    number filter_values rscale $rscale
    number filter_values cscale $cscale
    set inside 0
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        if {![llength $words]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "lpf"}]
            if {$inside} {
                set ports [lrange $words 2 end]
                if {[llength $ports] != 3} {
                    error "filter_values: lpf has ports '$ports', not vctrl vc1 vss"
                }
                lassign $ports vctrl vc1 vss
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [llength $words] < 4} {
            continue
        }
        # wire loads are not part of the filter
        if {[string match -nocase *cwire* [lindex $words 3]]} {
            continue
        }
        set nodes [lsort [lrange $words 1 2]]
        set kind [string index $first 0]
        set key ""
        if {$kind eq "r" && $nodes eq [lsort [list $vctrl $vc1]]} {
            set key r
        } elseif {$kind eq "c" && $nodes eq [lsort [list $vc1 $vss]]} {
            set key c1
        } elseif {$kind eq "c" && $nodes eq [lsort [list $vctrl $vss]]} {
            set key c2
        }
        if {$key ne ""} {
            if {[dict exists $found $key]} {
                error "filter_values: two elements stand for [string toupper $key] in subcircuit lpf"
            }
            dict set found $key [element_value [lindex $words 3] $rscale $cscale]
        }
    }
    foreach key {r c1 c2} {
        if {![dict exists $found $key]} {
            error "filter_values: no [string toupper $key] found in subcircuit lpf"
        }
    }
    return $found
}

# a value such as 6k, {30p*cscale} or 1e-12
proc ::fenring::loopcheck::element_value {text rscale cscale} {
    set text [string tolower [string trim $text "{}"]]
    set factor 1.0
    if {[regexp {^(.*)\*(rscale|cscale)$} $text -> text name]} {
        set factor [set $name]
    }
    if {![regexp {^([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> number suffix]} {
        error "filter_values: cannot read the value '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suffix]
    return [expr {$number * $scale * $factor}]
}

# mean of a sampled waveform from one time to another, by the trapezoid rule on its own
# points and the values interpolated at both ends
proc ::fenring::loopcheck::mean_between {times values from to} {
    number mean_between start $from
    number mean_between end $to
    if {$to <= $from} {
        error "mean_between: the window from $from to $to is empty"
    }
    set previous_time $from
    set previous_value [sample $times $values $from]
    set area 0.0
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [sample $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}
