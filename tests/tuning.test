package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl tuning.tcl]
set cases [file join $root tests cases]

# band k sits at 2.0 + 0.3 k GHz at mid-window
set middle {}
for {set band 0} {$band < 16} {incr band} {
    lappend middle [expr {2.0e9 + $band * 0.3e9}]
}

# tuning curve of 2 GHz per volt through 4.0 GHz at 0.10 V
set voltages {0.10 0.15 0.25 0.35 0.45 0.55 0.60}
proc curve {args} {
    set result {}
    foreach voltage $::voltages {
        if {$voltage in $args} {
            lappend result ""
        } else {
            lappend result [expr {4.0e9 + ($voltage - 0.10) * 2.0e9}]
        }
    }
    return $result
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

# targets and band choice

test targets-known {ratios and one count either side of every band change} -body {
    set list [fenring::tuning::targets $middle]
    list [llength $list] [rounded [lrange $list 0 5]] [rounded [lrange $list end-1 end]]
} -result {21 {4e+09 4.2168e+09 4.25e+09 4.2832e+09 4.5e+09 4.51445e+09} {5.79492e+09 6e+09}}

test targets-short {fifteen frequencies are refused} -body {
    fenring::tuning::targets [lrange $middle 0 14]
} -returnCodes error -match glob -result {*16 mid-window frequencies needed, 15 given*}

test targets-garbled {a frequency that is no number is refused} -body {
    fenring::tuning::targets [lreplace $middle 3 3 4.1GHz]
} -returnCodes error -match glob -result {*'4.1GHz' is not a positive number*}

test chosen-tie {a target midway between two bands can end in either} -body {
    fenring::tuning::chosen $middle 4.25e9
} -result {7 8}

test chosen-near-one {a target near one band ends there alone} -body {
    fenring::tuning::chosen $middle 4.12e9
} -result 7

test chosen-within-count {the lower neighbour 20 MHz farther, under one count, is kept} -body {
    fenring::tuning::chosen $middle 4.26e9
} -result {8 7}

test chosen-beyond-count {the lower neighbour 40 MHz farther, over one count, is not} -body {
    fenring::tuning::chosen $middle 4.27e9
} -result 8

test chosen-above-within-count {the upper neighbour 20 MHz farther, under one count, is kept} -body {
    fenring::tuning::chosen $middle 4.24e9
} -result {7 8}

# control voltage a target needs

test needed-inside {a target on the curve} -body {
    format %.6f [fenring::tuning::needed $voltages [curve] 4.2e9]
} -result 0.200000

test needed-falling {a curve that falls with the voltage} -body {
    set falling [lmap value [curve] {expr {9.0e9 - $value}}]
    format %.6f [fenring::tuning::needed $voltages $falling 4.8e9]
} -result 0.200000

test needed-below {a target below the curve fails, not the lowest voltage} -body {
    fenring::tuning::needed $voltages [curve] 3.9e9
} -returnCodes error -match glob -result {target 3.9000 GHz lies off the sampled curve*}

test needed-above {a target above the curve fails, not the highest voltage} -body {
    fenring::tuning::needed $voltages [curve] 5.1e9
} -returnCodes error -match glob -result {target 5.1000 GHz lies off the sampled curve*}

test needed-dead-outside {a dead point below the window is dropped} -body {
    format %.6f [fenring::tuning::needed $voltages [curve 0.10] 4.2e9]
} -result 0.200000

test needed-dead-cut {a dead point below the window cuts the curve, and a target there fails} -body {
    fenring::tuning::needed $voltages [curve 0.10] 4.05e9
} -returnCodes error -match glob -result {*off the sampled curve (4.1000 to 5.0000 GHz from 0.15 to 0.6 V)*}

test needed-dead-window-edge {a dead point at the window's edge fails} -body {
    fenring::tuning::needed $voltages [curve 0.10 0.15] 4.5e9
} -returnCodes error -match glob -result {the ring does not run at 0.15 V, inside the window}

test needed-dead-inside {a dead point inside the window fails though the target lies elsewhere} -body {
    fenring::tuning::needed $voltages [curve 0.45] 4.2e9
} -returnCodes error -match glob -result {the ring does not run at 0.45 V*}

test needed-too-few {two running points are not a curve} -body {
    fenring::tuning::needed {0.10 0.60 0.65} {4.0e9 5.0e9 ""} 4.5e9
} -returnCodes error -match glob -result {fewer than three running points*}

test needed-lengths {voltages and frequencies of unequal length fail} -body {
    fenring::tuning::needed $voltages [lrange [curve] 0 end-1] 4.2e9
} -returnCodes error -match glob -result {*7 voltages against 6 frequencies*}

# worst pick

test extremes-ascending {lowest and highest from records in rising order} -body {
    fenring::tuning::extremes {{0.20 b} {0.30 a} {0.45 c}}
} -result {{0.20 b} {0.45 c}}

test extremes-descending {the same records in falling order} -body {
    fenring::tuning::extremes {{0.45 c} {0.30 a} {0.20 b}}
} -result {{0.20 b} {0.45 c}}

test extremes-middle {extremes in the middle of the list} -body {
    fenring::tuning::extremes {{0.30 a} {0.18 b} {0.52 c} {0.31 d}}
} -result {{0.18 b} {0.52 c}}

test extremes-empty {no records fail} -body {
    fenring::tuning::extremes {}
} -returnCodes error -match glob -result {*no records*}

test extremes-garbled {a record without a voltage fails} -body {
    fenring::tuning::extremes {{0.30 a} {{} b}}
} -returnCodes error -match glob -result {*is not a voltage*}

# gain trim

test trim-supply {the same gain counts in proportion to the supply, both ways} -body {
    list [format %.2f [fenring::tuning::gain_counts 1.0 0.665]] [format %.2f [fenring::tuning::gain_counts 1.0 0.735]]
} -result {72.96 80.64}

test trim-design-counts {0.7 per volt counts 53.76 at 0.7 V} -body {
    format %.2f [fenring::tuning::gain_counts 0.7]
} -result 53.76

test trim-supply-garbled {a supply that is not a voltage fails} -body {
    fenring::tuning::gain_counts 1.0 0.7V
} -returnCodes error -match glob -result {*positive voltage*}

test trim-difference-at-mid {a mid count of 128 keeps the full swing} -body {
    fenring::tuning::trim_difference 229 128 282
} -result 53

test trim-difference-above {lock above mid on a bending curve: 59, where the lower half reads 42 and the mirror 47} -body {
    fenring::tuning::trim_difference 229 125 282
} -result 59

test trim-difference-below {lock below mid on the same bend: 49, where the upper half reads 68} -body {
    fenring::tuning::trim_difference 243 133 300
} -result 49

test trim-difference-bend-sign {a curve that flattens upward turns both corrections round} -body {
    list [fenring::tuning::trim_difference 230 133 284] [fenring::tuning::trim_difference 230 124 284]
} -result {68 63}

test trim-difference-limit {a lock point beyond the half swing takes the slope at its end} -body {
    list [fenring::tuning::trim_difference 207 115 257] [fenring::tuning::trim_difference 197 110 247]
} -result {58 58}

test trim-difference-no-swing {counts that do not rise keep their difference} -body {
    fenring::tuning::trim_difference 282 125 229
} -result -53

test trim-difference-garbled {a mid count that is no whole number fails} -body {
    fenring::tuning::trim_difference 229 12.5 282
} -returnCodes error -match glob -result {*mid count must be a whole number*}

test trim-code-design {0.7 per volt at 5 GHz over 0.3 V gives the design code} -body {
    fenring::tuning::trim_code 4.475e9 5.0e9 5.525e9 20
} -result 10

test trim-code-above-table {a gain of 1.42 per volt counts 109 and fails as the calibration does} -body {
    catch {fenring::tuning::trim_code [expr {5e9 * (1 - 0.15 * 1.42)}] 5e9 [expr {5e9 * (1 + 0.15 * 1.42)}] 20} message options
    list $message [dict get $options -errorcode]
} -result {{count difference 109 lies outside the trim table} {FENRING CAL_FAIL}}

test trim-code-order {a higher gain gives a lower code} -body {
    list [fenring::tuning::trim_code [expr {5e9 * (1 - 0.15 * 0.6)}] 5e9 [expr {5e9 * (1 + 0.15 * 0.6)}] 20] \
        [fenring::tuning::trim_code [expr {5e9 * (1 - 0.15 * 0.8)}] 5e9 [expr {5e9 * (1 + 0.15 * 0.8)}] 20]
} -result {12 8}

test fit-cubic-known {coefficients of a known cubic about mid-window} -body {
    set points {0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55}
    set values {}
    foreach voltage $points {
        set dv [expr {$voltage - 0.35}]
        lappend values [expr {5.0e9 + 3.0e9 * $dv - 4.0e9 * $dv * $dv - 9.0e9 * $dv * $dv * $dv}]
    }
    rounded [fenring::tuning::fit_cubic $points $values 0.35]
} -result {5e+09 3e+09 -4e+09 -9e+09}

test fit-cubic-short {three points cannot set a cubic} -body {
    fenring::tuning::fit_cubic {0.2 0.3 0.4} {1 2 3} 0.3
} -returnCodes error -match glob -result {*four or more points*}

# calibration counts

test counts-known {divider edges over 1.024 us at the levels and 0.512 us at mid-window, rounded down} -body {
    fenring::tuning::calibration_counts 4.85e9 5.03e9 5.2e9 20
} -result {248 128 266}

test counts-exact {a whole count is not lost to rounding} -body {
    fenring::tuning::calibration_counts 5.0e9 5.0e9 6.0e9 20
} -result {256 128 307}

test counts-ratio {the ratio divides the count} -body {
    fenring::tuning::calibration_counts 5.0e9 5.0e9 6.0e9 16
} -result {320 160 384}

test counts-bad-ratio {a ratio outside the divider fails} -body {
    fenring::tuning::calibration_counts 5.0e9 5.5e9 6.0e9 15
} -returnCodes error -match glob -result {*ratio must be an integer from 16 to 31*}

test counts-garbled {a frequency that is no number fails} -body {
    fenring::tuning::calibration_counts 5.0e9 5.5e9 six 20
} -returnCodes error -match glob -result {*high frequency must be a positive number*}

test counts-mid-garbled {a missing mid frequency fails} -body {
    fenring::tuning::calibration_counts 5.0e9 {} 6.0e9 20
} -returnCodes error -match glob -result {*mid frequency must be a positive number*}

test trim-from-counts-design {a difference of 54 counts at mid-window gives code 10} -body {
    fenring::tuning::trim_from_counts 1241 128 1295
} -result 10

test trim-from-counts-neighbour {one count more gives code 9} -body {
    fenring::tuning::trim_from_counts 1241 128 1296
} -result 9

test trim-from-counts-ends {the ends of the table} -body {
    list [fenring::tuning::trim_from_counts 200 128 238] [fenring::tuning::trim_from_counts 200 128 299] \
        [fenring::tuning::trim_from_counts 200 128 308]
} -result {15 0 0}

test trim-from-counts-below {a difference below the table fails} -body {
    fenring::tuning::trim_from_counts 200 128 237
} -returnCodes error -match glob -result {count difference 37 lies outside the trim table}

test trim-from-counts-above {a difference above the table fails} -body {
    fenring::tuning::trim_from_counts 200 128 309
} -returnCodes error -match glob -result {count difference 109 lies outside the trim table}

test trim-from-counts-swapped {counts given in the wrong order fail} -body {
    fenring::tuning::trim_from_counts 1295 128 1241
} -returnCodes error -match glob -result {count difference -54 lies outside the trim table}

test trim-from-counts-lock-point {the lock point moves the code both ways from the full swing's 10} -body {
    list [fenring::tuning::trim_from_counts 229 125 282] [fenring::tuning::trim_from_counts 243 133 300] \
        [fenring::tuning::trim_from_counts 243 128 300]
} -result {8 11 9}

test trim-from-counts-chain {0.7 per volt at 5 GHz over 0.3 V gives the design code} -body {
    set counts [fenring::tuning::calibration_counts 4.475e9 5.0e9 5.525e9 20]
    list {*}$counts [fenring::tuning::trim_from_counts {*}$counts]
} -result {229 128 282 10}

test trim-from-counts-not-integer {a count that is no whole number fails} -body {
    fenring::tuning::trim_from_counts 1241.5 128 1295
} -returnCodes error -match glob -result {*low count must be a whole number*}

test trim-table-missing {a missing table fails} -body {
    fenring::tuning::trim_from_counts 1241 128 1295 [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {trim table missing*}

test trim-table-garbled {a garbled row fails} -body {
    fenring::tuning::trim_from_counts 1241 128 1295 [file join $cases trim_table_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not 'code least_count most_count'*}

test trim-table-overlap {rows that overlap fail where they do} -body {
    fenring::tuning::trim_from_counts 1241 128 1292 [file join $cases trim_table_overlap.txt]
} -returnCodes error -match glob -result {*gives codes 11, 10*}

test trim-table-generated {the committed table equals a fresh generation} -body {
    set scratch [makeDirectory trim_generation]
    file mkdir [file join $scratch tools] [file join $scratch model]
    file copy -force [file join $root tools trim_table.tcl] [file join $scratch tools]
    exec [info nameofexecutable] [file join $scratch tools trim_table.tcl]
    set channel [open [file join $scratch model trim_table.txt]]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $root model trim_table.txt]]
    set committed [read $channel]
    close $channel
    removeDirectory trim_generation
    expr {$fresh eq $committed}
} -result 1

# curves of two bands at two temperatures, 4 to 5 GHz and 5 to 6 GHz from 0.10 to 0.55 V
proc two_curves {} {
    set voltages {0.10 0.15 0.25 0.35 0.45 0.55}
    set curves [dict create]
    foreach temperature {-40 125} shift {0.0 0.2e9} {
        dict set curves 4 $temperature [list $voltages [lmap f {4.0 4.2 4.4 4.6 4.8 5.0} {expr {$f * 1e9 - $shift}}]]
        dict set curves 5 $temperature [list $voltages [lmap f {5.0 5.2 5.4 5.6 5.8 6.0} {expr {$f * 1e9 - $shift}}]]
    }
    return $curves
}

test short-none {every target on its curves needs no point above the window} -body {
    fenring::tuning::short_curves [two_curves] {4 {{-40 4.5e9}} 5 {{125 5.5e9}}}
} -result {}

test short-above {a target above one curve's top lists that band and temperature only} -body {
    fenring::tuning::short_curves [two_curves] {4 {{-40 4.5e9} {125 4.9e9}} 5 {{125 5.5e9}}}
} -result {125 4}

test short-order {bands come out sorted whatever the order of the records} -body {
    fenring::tuning::short_curves [two_curves] {5 {{-40 5.9e9}} 4 {{-40 4.95e9}}}
} -result {125 {4 5}}

test short-below {a target below the cold curve only lists the cold curve} -body {
    fenring::tuning::short_curves [two_curves] {4 {{-40 3.9e9}}}
} -result {-40 4}

test short-dead-inside {a curve that stops inside the window is listed} -body {
    set curves [two_curves]
    dict set curves 4 -40 [list {0.10 0.15 0.25 0.35 0.45 0.55} {4.0e9 4.2e9 {} 4.6e9 4.8e9 5.0e9}]
    fenring::tuning::short_curves $curves {4 {{125 4.5e9}}}
} -result {-40 4}

cleanupTests
