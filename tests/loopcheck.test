package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl loopcheck.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc read_case {name} {
    set f [open [file join $::cases $name]]
    set text [read $f]
    close $f
    return $text
}

# filter voltages in 1 ps steps over four 4 ns cycles; each cycle's kick lands 100 ps
# after its reference edge, vctrl by dv2 and vc1 by dv1
proc kicked {dv2 dv1} {
    set times {}
    set vctrl {}
    set vc1 {}
    for {set step 0} {$step <= 18000} {incr step 10} {
        set time [expr {$step * 1e-12}]
        set count 0
        foreach edge {2e-9 6e-9 10e-9 14e-9} {
            if {$time >= $edge + 100e-12} {
                incr count
            }
        }
        lappend times $time
        lappend vctrl [expr {0.35 + $count * $dv2}]
        lappend vc1 [expr {0.35 + $count * $dv1}]
    }
    return [list $times $vctrl $vc1]
}

# sampling

test sample-known {halfway along a ramp} -body {
    near [fenring::loopcheck::sample {0 1e-9 2e-9} {0.1 0.3 0.7} 1.5e-9] 0.5 1e-12
} -result 1

test sample-outside {a time after the run fails} -body {
    fenring::loopcheck::sample {0 1e-9} {0.1 0.3} 2e-9
} -returnCodes error -match glob -result {sample: 2e-9 lies outside the run*}

test sample-garbled {a garbled time fails} -body {
    fenring::loopcheck::sample {0 1e-9} {0.1 0.3} 1e-9x
} -returnCodes error -match glob -result {sample: time '1e-9x' is not a number}

# charge per cycle

test charges-known {1 mV on c2 and 0.1 mV on c1 is 4 fC a cycle} -body {
    lassign [kicked 1e-3 0.1e-3] times vctrl vc1
    set result [fenring::loopcheck::cycle_charges $times $vctrl $vc1 30e-12 1e-12 {2e-9 6e-9 10e-9 14e-9} 1e-9]
    list [llength $result] [lmap pair $result {near [lindex $pair 1] 4e-15 1e-20}]
} -result {4 {1 1 1 1}}

test charges-handover {vctrl falling while vc1 rises is charge in} -body {
    lassign [kicked -0.1e-3 0.1e-3] times vctrl vc1
    set result [fenring::loopcheck::cycle_charges $times $vctrl $vc1 30e-12 1e-12 {2e-9 6e-9 10e-9 14e-9} 1e-9]
    near [lindex $result 0 1] 2.9e-15 1e-20
} -result 1

test charges-capacitors-swapped {c1 and c2 swapped give a different charge} -body {
    lassign [kicked 1e-3 0.1e-3] times vctrl vc1
    set result [fenring::loopcheck::cycle_charges $times $vctrl $vc1 1e-12 30e-12 {2e-9 6e-9 10e-9 14e-9} 1e-9]
    near [lindex $result 0 1] 4e-15 1e-16
} -result 0

test charges-after {only edges after the given time are taken} -body {
    lassign [kicked 1e-3 0.1e-3] times vctrl vc1
    set result [fenring::loopcheck::cycle_charges $times $vctrl $vc1 30e-12 1e-12 {2e-9 6e-9 10e-9 14e-9} 7e-9]
    lmap pair $result {lindex $pair 0}
} -result {10e-9 14e-9}

test charges-mismatched {vc1 shorter than the times fails} -body {
    lassign [kicked 1e-3 0.1e-3] times vctrl vc1
    fenring::loopcheck::cycle_charges $times $vctrl [lrange $vc1 1 end] 30e-12 1e-12 {2e-9 6e-9 10e-9 14e-9} 1e-9
} -returnCodes error -match glob -result {cycle_charges: * times against * vctrl and * vc1 values}

test charges-none {no whole cycle after the start fails} -body {
    lassign [kicked 1e-3 0.1e-3] times vctrl vc1
    fenring::loopcheck::cycle_charges $times $vctrl $vc1 30e-12 1e-12 {2e-9 6e-9 10e-9 14e-9} 15e-9
} -returnCodes error -match glob -result {cycle_charges: no whole reference cycle*}

# pump zero

test zero-dn-heavy {net charge out at zero offset puts the zero on the late side} -body {
    near [fenring::loopcheck::pump_zero -0.36e-15 36e-6 30e-6] 10e-12 1e-18
} -result 1

test zero-up-heavy {net charge in at zero offset puts the zero on the early side, through dn} -body {
    near [fenring::loopcheck::pump_zero 0.24e-15 36e-6 30e-6] -8e-12 1e-18
} -result 1

test zero-dead {a pump side with no current fails} -body {
    fenring::loopcheck::pump_zero 0.24e-15 36e-6 0
} -returnCodes error -match glob -result {pump_zero: pump currents must be positive*}

# kick verdicts

test kicks-known {wrong-way kicks at the first two cycles, one near the zero} -body {
    set errors {18e-12 15e-12 10e-12 2e-12 -6e-12}
    set charges {-1e-15 -0.5e-15 0.3e-15 -0.01e-15 -0.2e-15}
    lmap result [fenring::loopcheck::kicks $errors $charges 0 3e-12] {lindex $result 2}
} -result {wrong wrong right near right}

test kicks-zero-shift {errors are judged from the pump's zero} -body {
    set errors {18e-12 6e-12 2e-12}
    set charges {0.5e-15 -0.1e-15 -0.3e-15}
    lmap result [fenring::loopcheck::kicks $errors $charges 8e-12 1e-12] {lindex $result 2}
} -result {right right right}

test kicks-early {an early divider needs charge out} -body {
    lmap result [fenring::loopcheck::kicks {-20e-12 -20e-12} {-0.4e-15 0.4e-15} 0 3e-12] {lindex $result 2}
} -result {right wrong}

test kicks-count {one error short fails} -body {
    fenring::loopcheck::kicks {18e-12 15e-12} {0.5e-15} 0 3e-12
} -returnCodes error -match glob -result {kicks: 2 errors against 1 charges}

test kicks-garbled {a garbled charge fails} -body {
    fenring::loopcheck::kicks {18e-12} {nan} 0 3e-12
} -returnCodes error -match glob -result {kicks: charge 'nan' is not a number}

# steps

test deviation-known {210 ps for 200 ps is +5 %} -body {
    near [fenring::loopcheck::step_deviation 210e-12 200e-12] 5.0 1e-9
} -result 1

test deviation-short {47.5 ps for 50 ps is -5 %} -body {
    near [fenring::loopcheck::step_deviation 47.5e-12 50e-12] -5.0 1e-9
} -result 1

test deviation-zero {a zero nominal step fails} -body {
    fenring::loopcheck::step_deviation 50e-12 0
} -returnCodes error -match glob -result {step_deviation: the nominal step is zero}

# model step from the periods before the release: an open-loop start with 4.002 ns divider
# periods, a reference 0.1% fast aligned 50 ps ahead of its edge at 16.506 ns

set open_edges {4.5e-9 8.502e-9 12.504e-9 16.506e-9}
set fast_period [expr {4e-9 / 1.001}]

# {reference_edge error} pairs of the edges before the release, the divider moved by
# the given amounts against the open-loop start and the reference by late
proc pre_release {moved {late 0.0}} {
    set result {}
    foreach edge [lrange $::open_edges 0 end-1] shift $moved cycles {3 2 1} {
        set reference [expr {16.506e-9 - 50e-12 - $cycles * $::fast_period + $late}]
        lappend result [list $reference [expr {$edge + $shift - $reference}]]
    }
    return $result
}

test carried-step-known {a divider 1 ps behind its open-loop start carries a 51 ps step} -body {
    lassign [fenring::loopcheck::carried_step 50e-12 [pre_release {1e-12 1e-12 1e-12}] $open_edges $fast_period] step departure
    list [format %.3f [expr {$step * 1e12}]] [format %.3f [expr {$departure * 1e12}]]
} -result {51.000 1.000}

test carried-step-aligned {errors that keep the aligned leads give the applied step} -body {
    set before [pre_release {0 0 0}]
    list [format %.3f [expr {[lindex $before 0 1] * 1e12}]] \
        [format %.3f [expr {[lindex [fenring::loopcheck::carried_step 50e-12 $before $open_edges $fast_period] 0] * 1e12}]]
} -result {32.012 50.000}

test carried-step-late-reference {a reference 0.5 ps late shortens the step} -body {
    format %.3f [expr {[lindex [fenring::loopcheck::carried_step 50e-12 [pre_release {0 0 0} 0.5e-12] $open_edges $fast_period] 0] * 1e12}]
} -result 49.500

test carried-step-mean {the departures are averaged} -body {
    format %.3f [expr {[lindex [fenring::loopcheck::carried_step 50e-12 [pre_release {-1e-12 1e-12 3e-12}] $open_edges $fast_period] 0] * 1e12}]
} -result 51.000

test carried-step-glitch {an error on no edge of the open-loop start is left out} -body {
    set before [lreplace [pre_release {0 1e-12 3e-12}] 0 0 {2.0e-9 -1.3e-9}]
    format %.3f [expr {[lindex [fenring::loopcheck::carried_step 50e-12 $before $open_edges $fast_period] 0] * 1e12}]
} -result 52.000

test carried-step-none {no error on an edge of the open-loop start fails} -body {
    fenring::loopcheck::carried_step 50e-12 {{2.0e-9 -1.3e-9}} $open_edges $fast_period
} -returnCodes error -match glob -result {carried_step: no error before the release lies on a divider edge*}

test carried-step-empty {no error before the release fails} -body {
    fenring::loopcheck::carried_step 50e-12 {} $open_edges $fast_period
} -returnCodes error -match glob -result {carried_step: no error before the release*}

test carried-step-garbled {a garbled error fails} -body {
    fenring::loopcheck::carried_step 50e-12 {{4.45e-9 5x}} $open_edges $fast_period
} -returnCodes error -result {carried_step: error '5x' is not a number}

test carried-step-pair {a sample that is not a pair fails} -body {
    fenring::loopcheck::carried_step 50e-12 {{4.45e-9}} $open_edges $fast_period
} -returnCodes error -result {carried_step: '4.45e-9' is not a {reference_edge error} pair}

test carried-step-short-start {one open-loop edge fails} -body {
    fenring::loopcheck::carried_step 50e-12 [pre_release {0 0 0}] {16.506e-9} $fast_period
} -returnCodes error -result {carried_step: 1 divider edges of the open-loop start, at least 2 needed}

test read-step-known {three cycles} -body {
    fenring::loopcheck::read_step "0 5.0e-11\n1 4.1e-11\n2 -3.0e-12\n"
} -result {5.0e-11 4.1e-11 -3.0e-12}

test read-step-garbled {a garbled error fails} -body {
    fenring::loopcheck::read_step [read_case step_garbled.txt]
} -returnCodes error -match glob -result {read_step: error of cycle 2 '3.3e-l1' is not a number}

test read-step-gap {a missing cycle fails} -body {
    fenring::loopcheck::read_step "0 5e-11\n2 3e-11\n"
} -returnCodes error -match glob -result {read_step: cycle 1 expected, '2' found}

test read-step-empty {no output fails} -body {
    fenring::loopcheck::read_step "\n"
} -returnCodes error -result {read_step: the model printed no cycle}

test step-error-known {5 ps at cycle 1 of a 50 ps step is 10 %} -body {
    lassign [fenring::loopcheck::step_error_pct {50e-12 40e-12 30e-12} {50e-12 35e-12 32e-12} 50e-12] share cycle
    list [near $share 10.0 1e-9] $cycle
} -result {1 1}

test step-error-order {the worst is found first or last, either way round} -body {
    lassign [fenring::loopcheck::step_error_pct {40e-12 30e-12 20e-12} {48e-12 31e-12 21e-12} 50e-12] first where_first
    lassign [fenring::loopcheck::step_error_pct {40e-12 30e-12 20e-12} {41e-12 31e-12 28e-12} 50e-12] last where_last
    list [near $first 16.0 1e-9] $where_first [near $last 16.0 1e-9] $where_last
} -result {1 0 1 2}

test step-error-sign {an opposite response is not a small difference} -body {
    lassign [fenring::loopcheck::step_error_pct {50e-12 20e-12} {50e-12 -20e-12} 50e-12] share
    near $share 80.0 1e-9
} -result 1

test step-error-short-model {a model with fewer cycles fails} -body {
    fenring::loopcheck::step_error_pct {50e-12} {50e-12 35e-12} 50e-12
} -returnCodes error -match glob -result {step_error_pct: the model gave 1 cycles for 2 transistor cycles}

# filter values

test filter-scaled {rscale and cscale of a slow corner} -body {
    set values [fenring::loopcheck::filter_values [read_case lpf_scaled.sp] 1.2 0.8]
    list [near [dict get $values r] 7200 1e-6] [near [dict get $values c1] 24e-12 1e-18] [near [dict get $values c2] 0.8e-12 1e-20]
} -result {1 1 1}

test filter-swapped-nodes {elements are found by their nodes, either way round} -body {
    set values [fenring::loopcheck::filter_values [read_case lpf_swapped.sp] 1.0 1.0]
    list [near [dict get $values c1] 30e-12 1e-18] [near [dict get $values c2] 1e-12 1e-20]
} -result {1 1}

test filter-project {the project's filter at the typical corner} -body {
    set f [open [file join $root ip lpf.sp]]
    set values [fenring::loopcheck::filter_values [read $f] 1.0 1.0]
    close $f
    list [near [dict get $values r] 6700 1e-6] [near [dict get $values c1] 22.25e-12 1e-18] [near [dict get $values c2] 0.225e-12 1e-20]
} -result {1 1 1}

test filter-missing {a filter without c2 fails} -body {
    fenring::loopcheck::filter_values [read_case lpf_no_c2.sp] 1.0 1.0
} -returnCodes error -result {filter_values: no C2 found in subcircuit lpf}

# mean over a window

test mean-ramp {the mean of a ramp over a window is its value at the window's middle} -body {
    format %.6g [fenring::loopcheck::mean_between {0 1e-9 2e-9 3e-9 4e-9} {0 1 2 3 4} 0.5e-9 3e-9]
} -result 1.75

test mean-step {a step halfway through the window gives the mean of both levels} -body {
    format %.6g [fenring::loopcheck::mean_between {0 1e-9 1e-9 2e-9} {1 1 3 3} 0 2e-9]
} -result 2

test mean-order {a window that ends before it starts fails} -body {
    fenring::loopcheck::mean_between {0 1e-9 2e-9} {0 1 2} 2e-9 1e-9
} -returnCodes error -result {mean_between: the window from 2e-9 to 1e-9 is empty}

test mean-outside {a window past the run fails} -body {
    fenring::loopcheck::mean_between {0 1e-9 2e-9} {0 1 2} 1e-9 3e-9
} -returnCodes error -match glob -result {sample: 3e-9 lies outside the run*}

cleanupTests
