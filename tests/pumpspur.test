package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl pumpspur.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ripple of 1 mV at fref and 2 mV at 2 fref on 0.35 V, sampled every ps
proc ripple {periods {first 1e-3} {second 2e-3} {slope 0}} {
    set times {}
    set values {}
    set steps [expr {4000 * $periods}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 1e-12}]
        set angle [expr {2.0 * acos(-1.0) * $time / 4e-9}]
        lappend times $time
        lappend values [expr {0.35 + $first * sin($angle) + $second * cos(2.0 * $angle) + $slope * $time}]
    }
    return [list $times $values]
}

# harmonics

test harmonics-known {1 mV at fref and 2 mV at twice fref, nothing at three times} -body {
    lassign [ripple 1] times values
    lassign [fenring::pumpspur::harmonics $times $values 0 4e-9 1 3] one two three
    list [near $one 1e-3 1e-9] [near $two 2e-3 1e-9] [near $three 0 1e-9]
} -result {1 1 1}

test harmonics-whole-periods {two whole periods from a later start give the same amplitudes} -body {
    lassign [ripple 3] times values
    lassign [fenring::pumpspur::harmonics $times $values 3e-9 4e-9 2 2] one two
    list [near $one 1e-3 1e-9] [near $two 2e-3 1e-9]
} -result {1 1}

test harmonics-sign {a ripple of the other sign has the same amplitude} -body {
    lassign [ripple 1 -1e-3 -2e-3] times values
    lassign [fenring::pumpspur::harmonics $times $values 0 4e-9 1 2] one two
    list [near $one 1e-3 1e-9] [near $two 2e-3 1e-9]
} -result {1 1}

test harmonics-half-period {a period given twice too long moves the ripple to the second harmonic} -body {
    lassign [ripple 2 1e-3 0] times values
    lassign [fenring::pumpspur::harmonics $times $values 0 8e-9 1 2] one two
    list [near $one 0 1e-9] [near $two 1e-3 1e-9]
} -result {1 1}

test harmonics-fraction {a window of a fraction of a period fails} -body {
    lassign [ripple 2] times values
    fenring::pumpspur::harmonics $times $values 0 4e-9 1.5 2
} -returnCodes error -match glob -result {the window must hold a whole number of periods*}

test harmonics-outside {a window past the end of the waveform fails} -body {
    lassign [ripple 1] times values
    fenring::pumpspur::harmonics $times $values 1e-9 4e-9 1 2
} -returnCodes error -match glob -result {window * is not inside the waveform*}

test harmonics-end-rounding {a stop time a rounding step past the last sample is the last sample} -body {
    lassign [ripple 3] times values
    lassign [fenring::pumpspur::harmonics $times $values [expr {2 * 4e-9}] 4e-9 1 1] one
    near $one 1e-3 1e-9
} -result 1

test harmonics-garbled {a garbled sample fails} -body {
    fenring::pumpspur::harmonics {0 1e-9 2e-9 3e-9 4e-9} {0.35 0.36 0.3S 0.34 0.35} 0 4e-9 1 1
} -returnCodes error -match glob -result {sample is not a number*}

test harmonics-unequal {unequal lists fail} -body {
    fenring::pumpspur::harmonics {0 1e-9 2e-9} {0.35 0.36} 0 1e-9 1 1
} -returnCodes error -match glob -result {window: 3 times against 2 values*}

# spur by narrowband FM

test spur-known {1 mV at fref with 3.5 GHz/V is -43.10 dBc} -body {
    near [fenring::pumpspur::spur_dbc 3.5e9 1e-3 1 250e6] [expr {20 * log10(3.5e9 * 1e-3 / 5e8)}] 1e-9
} -result 1

test spur-value {the same spur against its printed value} -body {
    format %.3f [fenring::pumpspur::spur_dbc 3.5e9 1e-3 1 250e6]
} -result -43.098

test spur-factor-two {twice the ripple is 6.02 dB more, the second harmonic 6.02 dB less} -body {
    set base [fenring::pumpspur::spur_dbc 3.5e9 1e-3 1 250e6]
    list [format %.2f [expr {[fenring::pumpspur::spur_dbc 3.5e9 2e-3 1 250e6] - $base}]] \
        [format %.2f [expr {[fenring::pumpspur::spur_dbc 3.5e9 1e-3 2 250e6] - $base}]]
} -result {6.02 -6.02}

test spur-from-ripple {the ripple of both signs gives the spur of its second harmonic} -body {
    set spurs {}
    foreach sign {1 -1} {
        lassign [ripple 1 [expr {$sign * 1e-3}] [expr {$sign * 2e-3}]] times values
        set amplitudes [fenring::pumpspur::harmonics $times $values 0 4e-9 1 3]
        lappend spurs [format %.3f [fenring::pumpspur::ripple_spur 3.5e9 $amplitudes 250e6]]
    }
    set spurs
} -result {-43.098 -43.098}

test spur-zero {a ripple of zero amplitude fails} -body {
    fenring::pumpspur::spur_dbc 3.5e9 0 1 250e6
} -returnCodes error -match glob -result {ripple amplitude must be positive*}

test spur-garbled {a garbled gain fails} -body {
    fenring::pumpspur::spur_dbc 3.5e9x 1e-3 1 250e6
} -returnCodes error -match glob -result {oscillator gain is not a number*}

test spur-order {a harmonic order of zero fails} -body {
    fenring::pumpspur::spur_dbc 3.5e9 1e-3 0 250e6
} -returnCodes error -match glob -result {harmonic order must be a positive integer*}

# worst picks

test worst-spur-orders {the highest spur is picked first or last} -body {
    list [fenring::measure::worst_of {-38.5 -52.0 -47.1} max] [fenring::measure::worst_of {-47.1 -52.0 -38.5} max]
} -result {-38.5 -38.5}

test worst-harmonic-orders {the worst harmonic is found at either end of the list} -body {
    list [format %.3f [fenring::pumpspur::ripple_spur 3.5e9 {1e-3 1e-5} 250e6]] \
        [format %.3f [fenring::pumpspur::ripple_spur 3.5e9 {1e-5 4e-3} 250e6]]
} -result {-43.098 -37.077}

test worst-magnitude-orders {the largest magnitude keeps its sign in both orders} -body {
    list [fenring::pumpspur::worst_magnitude {-12.5 3.0 8.0}] [fenring::pumpspur::worst_magnitude {8.0 3.0 -12.5}]
} -result {-12.5 -12.5}

test worst-magnitude-garbled {a garbled value fails} -body {
    fenring::pumpspur::worst_magnitude {1.0 abc}
} -returnCodes error -match glob -result {value is not a number*}

# phase, charge and mismatch

test phase-known {a divider 10 ps late gives +10 ps} -body {
    near [fenring::pumpspur::phase {2e-9 6e-9} {2.01e-9 6.01e-9} 4e-9] 10e-12 1e-18
} -result 1

test phase-early {a divider 10 ps early gives -10 ps} -body {
    near [fenring::pumpspur::phase {2e-9 6e-9} {1.99e-9 5.99e-9} 4e-9] -10e-12 1e-18
} -result 1

test phase-missing {no divider edge fails} -body {
    fenring::pumpspur::phase {2e-9} {} 4e-9
} -returnCodes error -match glob -result {phase needs edges on both clocks*}

test charge-known {36 uA for 60 ps at half height is 2.16 fC} -body {
    near [fenring::pumpspur::integral {0 1e-9 1.01e-9 1.06e-9 1.07e-9 2e-9} {0 0 36e-6 36e-6 0 0} 0 2e-9] 2.16e-15 1e-24
} -result 1

test mismatch-known {40 uA against 36 uA is +10.53 %, the other way -10.53 %} -body {
    list [format %.2f [fenring::pumpspur::mismatch_pct 40e-6 36e-6]] [format %.2f [fenring::pumpspur::mismatch_pct 36e-6 40e-6]]
} -result {10.53 -10.53}

test mismatch-dead {a dead side fails} -body {
    fenring::pumpspur::mismatch_pct 36e-6 0
} -returnCodes error -match glob -result {pump currents must be positive*}

# mismatch seeds and device lists

test devices-include {devices of each cell through an include} -body {
    list [fenring::pumpspur::devices [file join $cases pump_cells.spice] cp] \
        [fenring::pumpspur::devices [file join $cases pump_cells.spice] pfd]
} -result {{nsw1 nsw2} nmp1}

test devices-missing {a missing netlist fails} -body {
    fenring::pumpspur::devices [file join $cases no_such_cells.spice] cp
} -returnCodes error -match glob -result {couldn't open*}

# weakest seed against the nominal pump

test weakest-known {the dn current of seed 3 at 5 uA is a quarter of the nominal 20 uA} -body {
    set found [fenring::pumpspur::weakest {up 20e-6 dn 20e-6} {1 {up 18e-6 dn 22e-6} 3 {up 30e-6 dn 5e-6} 7 {up 12e-6 dn 25e-6}}]
    list [dict get $found seed] [dict get $found side] [near [dict get $found share] 0.25 1e-12]
} -result {3 dn 1}

test weakest-order {the same seeds in the other order give the same seed} -body {
    set found [fenring::pumpspur::weakest {up 20e-6 dn 20e-6} {7 {up 12e-6 dn 25e-6} 3 {up 30e-6 dn 5e-6} 1 {up 18e-6 dn 22e-6}}]
    list [dict get $found seed] [dict get $found side]
} -result {3 dn}

test weakest-up-side {an up current far under its nominal is found on the up side} -body {
    set found [fenring::pumpspur::weakest {up 40e-6 dn 20e-6} {1 {up 10e-6 dn 12e-6} 2 {up 30e-6 dn 15e-6}}]
    list [dict get $found seed] [dict get $found side] [near [dict get $found share] 0.25 1e-12]
} -result {1 up 1}

test weakest-own-nominal {each side is taken against its own nominal, so 10 uA of 20 beats 12 uA of 40} -body {
    set found [fenring::pumpspur::weakest {up 40e-6 dn 20e-6} {1 {up 12e-6 dn 30e-6} 2 {up 40e-6 dn 10e-6}}]
    list [dict get $found seed] [dict get $found side] [near [dict get $found share] 0.3 1e-12]
} -result {1 up 1}

test weakest-missing {a seed without its dn current fails} -body {
    fenring::pumpspur::weakest {up 20e-6 dn 20e-6} {1 {up 18e-6}}
} -returnCodes error -match glob -result {*seed 1 has no dn current*}

test weakest-garbled {a current that is not a number fails} -body {
    fenring::pumpspur::weakest {up 20e-6 dn 20e-6} {1 {up 18e-6 dn nan}}
} -returnCodes error -match glob -result {*dn current of seed 1 is not a number*}

test weakest-no-seeds {no seeds fail} -body {
    fenring::pumpspur::weakest {up 20e-6 dn 20e-6} {}
} -returnCodes error -match glob -result {*no seeds*}

test weakest-zero-nominal {a nominal current of zero fails} -body {
    fenring::pumpspur::weakest {up 0 dn 20e-6} {1 {up 18e-6 dn 22e-6}}
} -returnCodes error -match glob -result {*nominal up current must be positive*}

# charge held by the filter

test filter-charge-known {1 pF at 0.40 V and 30 pF at 0.35 V hold 10.9 pC, halfway between samples} -body {
    set charge [fenring::pumpspur::filter_charge {c1 30e-12 c2 1e-12} {0 1e-9} {0.38 0.42} {0.34 0.36} 0.5e-9]
    near $charge 10.9e-12 1e-18
} -result 1

test filter-charge-swapped {c1 and c2 given the other way round change the charge} -body {
    set charge [fenring::pumpspur::filter_charge {c1 1e-12 c2 30e-12} {0 1e-9} {0.38 0.42} {0.34 0.36} 0.5e-9]
    near $charge 10.9e-12 1e-15
} -result 0

test filter-charge-missing {a filter without c1 fails} -body {
    fenring::pumpspur::filter_charge {c2 1e-12} {0 1e-9} {0.38 0.42} {0.34 0.36} 0.5e-9
} -returnCodes error -match glob -result {*c1 must be a positive capacitance*}

test filter-charge-garbled {a capacitance that is not a number fails} -body {
    fenring::pumpspur::filter_charge {c1 30p c2 1e-12} {0 1e-9} {0.38 0.42} {0.34 0.36} 0.5e-9
} -returnCodes error -match glob -result {*not a number*}

# skew of the pump's pulses

test skew-known {42 ps of up and 40 ps of dn charge with the divider 5 ps late leave -3 ps of skew} -body {
    near [fenring::pumpspur::skew 30e-6 20e-6 [expr {30e-6 * 42e-12}] [expr {20e-6 * 40e-12}] 5e-12] -3e-12 1e-18
} -result 1

test skew-swapped {up and dn given the other way round turn the skew's sign} -body {
    near [fenring::pumpspur::skew 20e-6 30e-6 [expr {20e-6 * 40e-12}] [expr {30e-6 * 42e-12}] -5e-12] 3e-12 1e-18
} -result 1

test skew-zero-current {a pump side without current fails} -body {
    fenring::pumpspur::skew 30e-6 0 1e-15 1e-15 0
} -returnCodes error -match glob -result {*must be positive*}

test skew-garbled {a charge that is not a number fails} -body {
    fenring::pumpspur::skew 30e-6 20e-6 1fC 1e-15 0
} -returnCodes error -match glob -result {*up charge is not a number*}

# steps of the lock search

test lock-step-newton {the first step is the net charge over the mean current: 0.5 fC at 25 uA is 20 ps back} -body {
    near [fenring::pumpspur::lock_step 0.5e-15 25e-6] -20e-12 1e-18
} -result 1

test lock-step-secant {a straight charge curve of 30 uA a second of delay, zero at -50 ps, is reached from either side} -body {
    set charge {{delay} {expr {30e-6 * ($delay + 50e-12)}}}
    set a [fenring::pumpspur::lock_step [apply $charge -30e-12] 25e-6 [apply $charge -20e-12] -20e-12 -30e-12]
    set b [fenring::pumpspur::lock_step [apply $charge -70e-12] 25e-6 [apply $charge -80e-12] -80e-12 -70e-12]
    list [near [expr {-30e-12 + $a}] -50e-12 1e-18] [near [expr {-70e-12 + $b}] -50e-12 1e-18]
} -result {1 1}

test lock-step-close-trials {trials 0.03 ps apart whose charges differ by noise take the Newton step} -body {
    near [fenring::pumpspur::lock_step 0.02e-15 25e-6 0.0199e-15 -21.83e-12 -21.80e-12] -0.8e-12 1e-18
} -result 1

test lock-step-wrong-sign {a secant that falls with delay takes the Newton step} -body {
    near [fenring::pumpspur::lock_step 0.5e-15 25e-6 0.6e-15 -30e-12 -20e-12] -20e-12 1e-18
} -result 1

test lock-step-steep-kept {a secant at twice the mean current is kept, and halves the Newton step} -body {
    near [fenring::pumpspur::lock_step 0.5e-15 25e-6 0.0 -30e-12 -20e-12] -10e-12 1e-18
} -result 1

test lock-step-bounds {secants at 0.2 and 5 times the mean current are refused, 0.3 and 3 times kept} -body {
    lmap ratio {0.2 0.3 3.0 5.0} {
        set previous [expr {1e-15 - $ratio * 25e-6 * 10e-12}]
        expr {round([fenring::pumpspur::lock_step 1e-15 25e-6 $previous -30e-12 -20e-12] * 1e12)}
    }
} -result {-40 -133 -13 -40}

test lock-step-same-delay {two trials at one delay take the Newton step} -body {
    near [fenring::pumpspur::lock_step 0.5e-15 25e-6 0.4e-15 -20e-12 -20e-12] -20e-12 1e-18
} -result 1

test lock-step-garbled {a charge that is no number fails} -body {
    fenring::pumpspur::lock_step 0.5fC 25e-6
} -returnCodes error -match glob -result {*net charge is not a number*}

test lock-step-no-current {a mean current of zero fails} -body {
    fenring::pumpspur::lock_step 0.5e-15 0.0
} -returnCodes error -match glob -result {*mean current must be positive*}

test lock-step-half-trial {a previous charge without its delays fails} -body {
    fenring::pumpspur::lock_step 0.5e-15 25e-6 0.4e-15
} -returnCodes error -match glob -result {*delay before the last is not a number*}

cleanupTests
