package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pumpcheck.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# charge to current

test current-known {36 ua up and 30 ua dn from 100 ps offsets} -body {
    # 40 ps reset pulse on both sides: zero charge is (36u - 30u) * 40p
    set zero [expr {6e-6 * 40e-12}]
    set ahead [expr {36e-6 * 140e-12 - 30e-6 * 40e-12}]
    set behind [expr {36e-6 * 40e-12 - 30e-6 * 140e-12}]
    set result [fenring::pumpcheck::charge_to_current $ahead $zero $behind 100e-12]
    list [near [dict get $result up] 36e-6 1e-12] [near [dict get $result dn] 30e-6 1e-12]
} -result {1 1}

test current-double-offset {a doubled offset halves both currents to 18 uA} -body {
    set result [fenring::pumpcheck::charge_to_current 3.6e-15 0 -3.6e-15 200e-12]
    list [near [dict get $result up] 18e-6 1e-12] [near [dict get $result dn] 18e-6 1e-12]
} -result {1 1}

test current-swapped {ahead and behind swapped give -36 uA on both sides} -body {
    set result [fenring::pumpcheck::charge_to_current -3.6e-15 0 3.6e-15 100e-12]
    list [near [dict get $result up] -36e-6 1e-12] [near [dict get $result dn] -36e-6 1e-12]
} -result {1 1}

test current-garbled {a non-numeric charge fails} -body {
    fenring::pumpcheck::charge_to_current 3.6e-15 0 -3.6e-l5 100e-12
} -returnCodes error -match glob -result {charge behind is not a number*}

test current-zero-offset {a zero offset fails} -body {
    fenring::pumpcheck::charge_to_current 3.6e-15 0 -3.6e-15 0
} -returnCodes error -match glob -result {offset must be positive*}

# mismatch and worst

test mismatch-known {40 ua against 36 ua is +10.5 %} -body {
    near [fenring::pumpcheck::mismatch 40e-6 36e-6] [expr {4.0 / 38}] 1e-9
} -result 1

test mismatch-sign {dn larger gives a negative mismatch} -body {
    near [fenring::pumpcheck::mismatch 36e-6 40e-6] [expr {-4.0 / 38}] 1e-9
} -result 1

test mismatch-factor-two {up twice dn is 66.7 %, not 100 % or 200 %} -body {
    near [fenring::pumpcheck::mismatch 40e-6 20e-6] [expr {2.0 / 3}] 1e-9
} -result 1

test mismatch-dead {a pump side with no current fails} -body {
    fenring::pumpcheck::mismatch 36e-6 0
} -returnCodes error -match glob -result {pump currents must be positive*}

test mismatch-garbled {a garbled current fails} -body {
    fenring::pumpcheck::mismatch 36u 36e-6
} -returnCodes error -match glob -result {up current is not a number*}

test worst-order-one {worst magnitude first, sign kept} -body {
    fenring::pumpcheck::worst {-0.12 0.05 0.08}
} -result -0.12

test worst-order-two {worst magnitude last, sign kept} -body {
    fenring::pumpcheck::worst {0.05 0.08 -0.12}
} -result -0.12

test worst-positive {a positive worst beats a smaller negative one} -body {
    list [fenring::pumpcheck::worst {-0.02 0.03}] [fenring::pumpcheck::worst {0.03 -0.02}]
} -result {0.03 0.03}

test worst-empty {an empty list fails} -body {
    fenring::pumpcheck::worst {}
} -returnCodes error -match glob -result {*no values*}

test worst-garbled {a garbled value fails} -body {
    fenring::pumpcheck::worst {0.01 abc}
} -returnCodes error -match glob -result {value is not a number*}

# reset delay from pulse widths

test reset-known {40 ps and 44 ps pulses give a 42 ps reset delay} -body {
    lassign [fenring::measure::read_wrdata [file join $cases pulses_40_44.txt] 2] times up dn
    set edges {}
    foreach wave [list $up $dn] {
        foreach direction {rise fall} {
            lappend edges [fenring::measure::edges $times $wave 0.35 $direction]
        }
    }
    near [fenring::pumpcheck::reset_delay {*}$edges] 42e-12 0.1e-12
} -result 1

test reset-order {up and dn given the other way round give the same delay} -body {
    near [fenring::pumpcheck::reset_delay {102e-12} {146e-12} {100e-12} {140e-12}] 42e-12 1e-18
} -result 1

test reset-swapped-edges {falls given as rises do not give the pulse width} -body {
    set delay [fenring::pumpcheck::reset_delay {140e-12 4.14e-9} {4.1e-9 8.1e-9} {146e-12 4.146e-9} {4.102e-9 8.102e-9}]
    near $delay 42e-12 5e-12
} -result 0

test reset-leading-fall {a fall before the first rise is skipped} -body {
    set widths [fenring::pumpcheck::pulse_widths {1e-9} {0.5e-9 1.04e-9}]
    list [llength $widths] [near [lindex $widths 0] 40e-12 1e-18]
} -result {1 1}

test reset-missing-dn {up pulses without dn pulses fail} -body {
    fenring::pumpcheck::reset_delay {1e-9} {1.04e-9} {} {}
} -returnCodes error -match glob -result {reset delay needs matching*}

test reset-garbled {a garbled waveform file fails} -body {
    fenring::measure::read_wrdata [file join $cases pulses_garbled.txt] 2
} -returnCodes error -match glob -result {*not a number*}

test reset-garbled-edge {a garbled edge time fails} -body {
    fenring::pumpcheck::reset_delay {1e-9x} {1.04e-9} {1e-9} {1.04e-9}
} -returnCodes error -match glob -result {rising edge is not a number*}

# preset settling

test settle-known {exponential from 0 to 0.35 with 40 ns time constant} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 0.1e-9}]
        lappend times $time
        lappend values [expr {$time < 1e-9 ? 0.0 : 0.35 * (1 - exp(-($time - 1e-9) / 40e-9))}]
    }
    # 0.35 V to within 2 mV takes 40 ns * ln(175)
    near [fenring::pumpcheck::settle_time $times $values 0.35 2e-3 1e-9] [expr {40e-9 * log(175)}] 0.2e-9
} -result 1

test settle-never {a wave that ends outside the tolerance fails} -body {
    fenring::pumpcheck::settle_time {0 1e-9 2e-9} {0 0.2 0.3} 0.35 2e-3 0
} -returnCodes error -match glob -result {never settled*}

test settle-garbled {unequal lists fail} -body {
    fenring::pumpcheck::settle_time {0 1e-9 2e-9} {0 0.35} 0.35 2e-3 0
} -returnCodes error -match glob -result {settle_time: 3 times against 2 values*}

# trim pick for later loop benches

test trim-pick {the lowest code reaching the current on both sides} -body {
    set table {0 {up 20e-6 dn 21e-6} 1 {up 21.5e-6 dn 21e-6} 2 {up 23e-6 dn 22e-6}}
    fenring::pumpcheck::pick_trim $table 21.2e-6
} -result 2

test trim-none {no code reaching the current fails} -body {
    fenring::pumpcheck::pick_trim {0 {up 20e-6 dn 21e-6}} 60e-6
} -returnCodes error -match glob -result {no trim code reaches*}

test trim-code-range {a code outside 0 to 15 fails} -body {
    fenring::pumpcheck::trim_sources 16 0.7
} -returnCodes error -match glob -result {trim code must be 0 to 15*}

# dead zone and linearity

test linear-known {36 ua through a 40 ps reset gives a 36 ua slope} -body {
    set offsets {-20 -10 0 10 20}
    set charges {}
    foreach offset $offsets {
        lappend charges [expr {36e-6 * $offset * 1e-12}]
    }
    set result [fenring::pumpcheck::linearity $offsets $charges]
    list [near [dict get $result slope] 36e-18 1e-24] [near [dict get $result residual] 0 1e-9] [dict get $result monotonic]
} -result {1 1 1}

test linear-dead-zone {no charge inside +-10 ps is a dead zone} -body {
    set offsets {-20 -15 -10 -5 0 5 10 15 20}
    set charges {}
    foreach offset $offsets {
        lappend charges [expr {abs($offset) <= 10 ? 0.0 : 36e-6 * ($offset - ($offset > 0 ? 10 : -10)) * 1e-12}]
    }
    # the fit through a 10 ps dead zone has 13.2 uA of slope and misses by 11/30 of full scale
    set result [fenring::pumpcheck::linearity $offsets $charges]
    list [near [dict get $result slope] 13.2e-18 1e-24] [near [dict get $result residual] [expr {11.0 / 30}] 1e-9] \
        [dict get $result monotonic]
} -result {1 1 0}

test linear-order {the same points in reverse order give the same fit} -body {
    set one [fenring::pumpcheck::linearity {-10 0 10} {-1e-15 0.1e-15 1e-15}]
    set two [fenring::pumpcheck::linearity {10 0 -10} {1e-15 0.1e-15 -1e-15}]
    expr {[dict get $one slope] == [dict get $two slope] && [dict get $one residual] == [dict get $two residual]
          && [dict get $one monotonic] && [dict get $two monotonic]}
} -result 1

test linear-sign {a falling charge has a negative slope and is not monotonic} -body {
    set result [fenring::pumpcheck::linearity {-10 0 10} {1e-15 0 -1e-15}]
    list [near [dict get $result slope] -1e-16 1e-24] [dict get $result monotonic]
} -result {1 0}

test linear-garbled {unequal lists fail} -body {
    fenring::pumpcheck::linearity {-10 0 10} {1e-15 0}
} -returnCodes error -match glob -result {linearity: 3 offsets against 2 charges*}

test linear-garbled-value {a garbled charge fails} -body {
    fenring::pumpcheck::linearity {-10 0 10} {1e-15 0 1e-1S}
} -returnCodes error -match glob -result {charge is not a number*}

# complement skew

test skew-known {5 ps late falls of the complement give 5 ps} -body {
    near [fenring::pumpcheck::skew {1e-9 5e-9} {1.005e-9 5.005e-9}] 5e-12 1e-18
} -result 1

test skew-order {the worst edge is found first or last} -body {
    list [near [fenring::pumpcheck::skew {1e-9 5e-9} {1.002e-9 5.008e-9}] 8e-12 1e-18] \
        [near [fenring::pumpcheck::skew {1e-9 5e-9} {1.008e-9 5.002e-9}] 8e-12 1e-18]
} -result {1 1}

test skew-early {an early complement counts as much as a late one} -body {
    near [fenring::pumpcheck::skew {1e-9} {0.994e-9}] 6e-12 1e-18
} -result 1

test skew-missing {no complement edges fail} -body {
    fenring::pumpcheck::skew {1e-9} {}
} -returnCodes error -match glob -result {skew needs edges*}

test skew-garbled {a garbled edge fails} -body {
    fenring::pumpcheck::skew {1e-9} {1.0O5e-9}
} -returnCodes error -match glob -result {complement edge is not a number*}

cleanupTests
