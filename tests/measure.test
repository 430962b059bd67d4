package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
namespace path ::fenring::measure
set cases [file join $here cases]

# numbers, and lists of them at any depth, agree to 1e-9 relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] == 1 && [lindex $expected 0] eq $expected} {
        if {![string is double -strict $actual]} {
            return 0
        }
        return [expr {abs($actual - $expected) <= 1e-9 * max(abs($expected), abs($actual)) + 1e-21}]
    }
    foreach wanted $expected got $actual {
        if {![near $wanted $got]} {
            return 0
        }
    }
    return 1
}
customMatch near near

# 5 GHz clock from 0 to 0.7 V: rises from 50 to 70 ps and falls from 150 to 170 ps of
# every period, so the 0.35 V crossings are at 60 ps and 160 ps
proc clock_level {time} {
    set phase [expr {fmod($time, 200e-12)}]
    if {$phase < 50e-12} {
        return 0.0
    }
    if {$phase < 70e-12} {
        return [expr {0.7 * ($phase - 50e-12) / 20e-12}]
    }
    if {$phase < 150e-12} {
        return 0.7
    }
    if {$phase < 170e-12} {
        return [expr {0.7 - 0.7 * ($phase - 150e-12) / 20e-12}]
    }
    return 0.0
}

# uneven steps, all shorter than half an edge, so both samples around a crossing sit on the ramp
proc clock_trace {stop} {
    set steps {1.3e-12 2.9e-12 0.7e-12 3.7e-12 2.1e-12 0.4e-12}
    set times {}
    set values {}
    set time 0.0
    set step 0
    while {$time <= $stop} {
        lappend times $time
        lappend values [clock_level $time]
        set time [expr {$time + [lindex $steps [expr {$step % [llength $steps]}]]}]
        incr step
    }
    return [list $times $values]
}
lassign [clock_trace 1e-9] clock_times clock_values

proc series {start step values} {
    set result {}
    set k 0
    foreach value $values {
        lappend result [list [expr {$start + $k * $step}] $value]
        incr k
    }
    return $result
}

proc picoseconds {values} {
    lmap value $values {expr {$value * 1e-12}}
}

proc ramp {first count step {offset 0.0}} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * $step + $offset}]
    }
    return $result
}

# read_wrdata

test read_wrdata-1.1 {two vectors come back as times and two value columns} -body {
    lassign [read_wrdata [file join $cases clock_5ghz_with_inverse.txt] 2] times clock inverse
    list [llength $times] [llength $clock] [llength $inverse] \
        [lindex $times 4] [lindex $clock 4] [lindex $inverse 4]
} -match near -result {23 23 23 6.3e-11 0.455 0.245}

test read_wrdata-1.2 {one vector} -body {
    lassign [read_wrdata [file join $cases touch_then_cross.txt] 1] times values
    list [llength $times] [lindex $times end] [lindex $values 2]
} -match near -result {8 7e-11 0.35}

test read_wrdata-2.1 {missing file} -body {
    read_wrdata [file join $cases no_such_file.txt] 1
} -returnCodes error -match glob -result {read_wrdata: waveform file missing: */no_such_file.txt}

test read_wrdata-2.2 {a folder is no waveform file} -body {
    read_wrdata $cases 1
} -returnCodes error -match glob -result {read_wrdata: waveform file missing: */cases}

test read_wrdata-2.3 {empty file} -body {
    read_wrdata [file join $cases empty.txt] 1
} -returnCodes error -match glob -result {read_wrdata: */empty.txt holds no samples}

test read_wrdata-2.4 {a single sample is too few} -body {
    read_wrdata [file join $cases single_sample.txt] 1
} -returnCodes error -match glob -result {read_wrdata: */single_sample.txt holds only one sample*}

test read_wrdata-2.5 {garbled number} -body {
    read_wrdata [file join $cases non_numeric_field.txt] 1
} -returnCodes error -match glob -result {read_wrdata: */non_numeric_field.txt line 2: field 2 ('4.55000000e-0l') is not a number}

test read_wrdata-2.6 {nan from a failed run} -body {
    read_wrdata [file join $cases nan_value.txt] 1
} -returnCodes error -match glob -result {read_wrdata: */nan_value.txt line 2: field 2 ('nan') is not a number}

test read_wrdata-2.7 {truncated line} -body {
    read_wrdata [file join $cases wrong_column_count.txt] 2
} -returnCodes error -match glob -result {read_wrdata: */wrong_column_count.txt line 3: 3 fields where 4 were expected}

test read_wrdata-2.8 {vector count too low for the file} -body {
    read_wrdata [file join $cases clock_5ghz_with_inverse.txt] 1
} -returnCodes error -match glob -result {read_wrdata: */clock_5ghz_with_inverse.txt line 1: 4 fields where 2 were expected}

test read_wrdata-2.9 {time runs backward} -body {
    read_wrdata [file join $cases time_backward.txt] 1
} -returnCodes error -match glob -result {read_wrdata: */time_backward.txt line 3: time 1.00000000e-11 runs backward from 2.00000000e-11}

test read_wrdata-2.10 {time columns disagree} -body {
    read_wrdata [file join $cases time_columns_differ.txt] 2
} -returnCodes error -match glob -result {read_wrdata: */time_columns_differ.txt line 2: time of vector 2 (1.10000000e-11) differs from the first (1.00000000e-11)}

test read_wrdata-2.11 {vector count is not a positive integer} -body {
    list [catch {read_wrdata [file join $cases touch_then_cross.txt] 0} zero] $zero \
        [catch {read_wrdata [file join $cases touch_then_cross.txt] two} two] $two
} -match glob -result {1 {read_wrdata: vector count must be*not '0'} 1 {read_wrdata: vector count must be*not 'two'}}

test read_wrdata-2.12 {exponent cut short} -body {
    read_wrdata [file join $cases truncated_exponent.txt] 1
} -returnCodes error -match glob -result {read_wrdata: */truncated_exponent.txt line 3: field 2 ('7.00000000e-') is not a number}

test read_wrdata-2.13 {integer with a leading zero would read as octal} -body {
    read_wrdata [file join $cases leading_zero_integer.txt] 1
} -returnCodes error -match glob -result {read_wrdata: */leading_zero_integer.txt line 2: field 2 ('010') is not a number}

# edges

test edges-1.1 {rising edges of the 5 GHz clock} -body {
    edges $clock_times $clock_values 0.35 rise
} -match near -result {60e-12 260e-12 460e-12 660e-12 860e-12}

test edges-1.2 {falling edges of the 5 GHz clock} -body {
    edges $clock_times $clock_values 0.35 fall
} -match near -result {160e-12 360e-12 560e-12 760e-12 960e-12}

test edges-1.3 {both directions interleave} -body {
    edges $clock_times $clock_values 0.35 both
} -match near -result {60e-12 160e-12 260e-12 360e-12 460e-12 560e-12 660e-12 760e-12 860e-12 960e-12}

test window-edges-known {rises then falls of each wave inside the window, the inverse second} -body {
    set inverse [lmap value $clock_values {expr {0.7 - $value}}]
    window_edges $clock_times [list $clock_values $inverse] 0.35 200e-12 500e-12
} -match near -result {{260e-12 460e-12} {360e-12} {360e-12} {260e-12 460e-12}}

test window-edges-open {an edge on the window's end is left out} -body {
    window_edges $clock_times [list $clock_values] 0.35 60e-12 260e-12
} -match near -result {{} {160e-12}}

test window-edges-backwards {a window that ends before it starts fails} -body {
    window_edges $clock_times [list $clock_values] 0.35 500e-12 200e-12
} -returnCodes error -match glob -result {window_edges: the window ends*}

test edges-1.4 {direction defaults to rise} -body {
    edges $clock_times $clock_values 0.35
} -match near -result {60e-12 260e-12 460e-12 660e-12 860e-12}

test edges-1.5 {clock and inverse from a file, with samples on the threshold} -body {
    lassign [read_wrdata [file join $cases clock_5ghz_with_inverse.txt] 2] times clock inverse
    list [edges $times $clock 0.35 rise] [edges $times $clock 0.35 fall] \
        [edges $times $inverse 0.35 rise] [edges $times $inverse 0.35 fall]
} -match near -result {{60e-12 260e-12} {160e-12 360e-12} {160e-12 360e-12} {60e-12 260e-12}}

test edges-1.6 {rise through a sample on the threshold counts once} -body {
    list [edges {0 1 2} {0 0.35 0.7} 0.35 rise] [edges {0 1 2} {0 0.35 0.7} 0.35 both] \
        [edges {0 1 2} {0 0.35 0.7} 0.35 fall]
} -result {1 1 {}}

test edges-1.7 {fall through a sample on the threshold counts once} -body {
    list [edges {0 1 2} {0.7 0.35 0} 0.35 fall] [edges {0 1 2} {0.7 0.35 0} 0.35 both] \
        [edges {0 1 2} {0.7 0.35 0} 0.35 rise]
} -result {1 1 {}}

test edges-1.8 {touching the threshold from below and turning back is no edge} -body {
    edges {0 1 2} {-1 0 -1} 0 both
} -result {}

test edges-1.9 {touching the threshold from above and turning back is no edge} -body {
    edges {0 1 2} {1 0 1} 0 both
} -result {}

test edges-1.10 {a run on the threshold then across gives one edge where it arrived} -body {
    list [edges {0 1 2 3} {-1 0 0 1} 0 rise] [edges {0 1 2 3} {-1 0 0 -1} 0 both]
} -result {1 {}}

test edges-1.11 {a trace that starts on the threshold has no edge there} -body {
    edges {0 1 2} {0.35 0.5 0.7} 0.35 both
} -result {}

test edges-1.12 {touch, then a crossing through a run on the threshold, from a file} -body {
    lassign [read_wrdata [file join $cases touch_then_cross.txt] 1] times values
    list [edges $times $values 0.35 rise] [edges $times $values 0.35 fall]
} -match near -result {4e-11 {}}

test edges-1.13 {crossing is interpolated between samples} -body {
    edges {0 1e-9} {0.1 0.5} 0.2 rise
} -match near -result {2.5e-10}

test edges-1.14 {a step at a repeated time} -body {
    edges {0 1 1 2} {-1 -1 1 1} 0 rise
} -result {1}

test edges-2.1 {mismatched lengths} -body {
    edges {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {edges: 3 times against 2 values}

test edges-2.2 {too few samples} -body {
    edges {0} {0} 0.5 rise
} -returnCodes error -match glob -result {edges: too few samples (1 given, at least 2 needed)}

test edges-2.3 {empty trace} -body {
    edges {} {} 0.5 rise
} -returnCodes error -match glob -result {edges: too few samples (0 given*}

test edges-2.4 {unknown direction} -body {
    edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {edges: direction must be rise, fall or both, not 'up'}

test edges-2.5 {non-numeric value} -body {
    edges {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {edges: value 1 ('x') is not a number}

test edges-2.6 {non-numeric threshold} -body {
    edges {0 1 2} {0 0.5 1} vdd/2 rise
} -returnCodes error -match glob -result {edges: threshold 'vdd/2' is not a number}

test edges-2.7 {unsorted times} -body {
    edges {0 2 1} {0 0.5 1} 0.5 rise
} -returnCodes error -match glob -result {edges: times out of time order at index 2 (1 after 2)}

# frequency and periods

test frequency-1.1 {5 GHz from rising edges at uneven steps} -body {
    frequency [edges $clock_times $clock_values 0.35 rise]
} -match near -result 5e9

test frequency-1.2 {5 GHz from falling edges} -body {
    frequency [edges $clock_times $clock_values 0.35 fall]
} -match near -result 5e9

test frequency-1.3 {both directions double the count} -body {
    frequency [edges $clock_times $clock_values 0.35 both]
} -match near -result 10e9

test frequency-1.4 {uneven edges give count over span} -body {
    frequency {0 1e-9 3e-9}
} -match near -result 6.666666666666667e8

test frequency-2.1 {one edge is too few} -body {
    frequency {1e-9}
} -returnCodes error -match glob -result {frequency: too few edges (1 given, at least 2 needed)}

test frequency-2.2 {no edges} -body {
    frequency {}
} -returnCodes error -match glob -result {frequency: too few edges (0 given*}

test frequency-2.3 {non-numeric edge} -body {
    frequency {0 2e-10 NaN}
} -returnCodes error -match glob -result {frequency: edge 2 ('NaN') is not a number}

test frequency-2.4 {unsorted edges} -body {
    frequency {0 4e-10 2e-10}
} -returnCodes error -match glob -result {frequency: edges out of time order at index 2*}

test frequency-2.5 {repeated edge} -body {
    frequency {0 2e-10 2e-10}
} -returnCodes error -match glob -result {frequency: edges out of time order at index 2*}

test frequency-2.6 {infinite edge} -body {
    frequency {0 2e-10 Inf}
} -returnCodes error -match glob -result {frequency: edge 2 ('Inf') is not a number}

test periods-1.1 {successive differences in order} -body {
    periods {0 1e-9 3e-9}
} -match near -result {1e-9 2e-9}

test periods-1.2 {5 GHz clock periods} -body {
    periods [edges $clock_times $clock_values 0.35 rise]
} -match near -result {200e-12 200e-12 200e-12 200e-12}

test periods-2.1 {one edge is too few} -body {
    periods {1e-9}
} -returnCodes error -match glob -result {periods: too few edges (1 given, at least 2 needed)}

test periods-2.2 {unsorted edges} -body {
    periods {3e-9 1e-9}
} -returnCodes error -match glob -result {periods: edges out of time order at index 1*}

# count_between

test count_between-1.1 {start is inside the window, end is outside} -body {
    count_between {1 2 3 4 5 6 7 8 9 10} 3 7
} -result 4

test count_between-1.2 {window between edges} -body {
    list [count_between {1 2 3 4 5} 3.5 4.5] [count_between {1 2 3 4 5} 5.5 9]
} -result {1 0}

test count_between-1.3 {rising edges of the clock in the first half nanosecond} -body {
    count_between [edges $clock_times $clock_values 0.35 rise] 0 0.5e-9
} -result 3

test count_between-2.1 {no edges} -body {
    count_between {} 0 1
} -returnCodes error -match glob -result {count_between: too few edges (0 given, at least 1 needed)}

test count_between-2.2 {empty window} -body {
    count_between {1 2 3} 2 2
} -returnCodes error -match glob -result {count_between: window end 2 is not after its start 2}

test count_between-2.3 {reversed window} -body {
    count_between {1 2 3} 3 1
} -returnCodes error -match glob -result {count_between: window end 1 is not after its start 3}

test count_between-2.4 {non-numeric window} -body {
    count_between {1 2 3} start 2
} -returnCodes error -match glob -result {count_between: window start 'start' is not a number}

test count_between-2.5 {unsorted edges} -body {
    count_between {1 3 2} 0 5
} -returnCodes error -match glob -result {count_between: edges out of time order at index 2*}

# division_ok

set vco_edges [ramp 0 120 200e-12]
set divided_edges [ramp 0 6 4e-9 35e-12]

test division_ok-1.1 {divide by 20 holds} -body {
    division_ok $vco_edges $divided_edges 20 5
} -result {1 {20 20 20 20 20}}

test division_ok-1.2 {divide by 20 is not divide by 16} -body {
    division_ok $vco_edges $divided_edges 16 5
} -result {0 {20 20 20 20 20}}

test division_ok-1.3 {short first interval} -body {
    division_ok [lreplace $vco_edges 5 5] $divided_edges 20 5
} -result {0 {19 20 20 20 20}}

test division_ok-1.4 {short last interval} -body {
    division_ok [lreplace $vco_edges 95 95] $divided_edges 20 5
} -result {0 {20 20 20 20 19}}

test division_ok-1.5 {input edge on an output edge belongs to the interval it starts} -body {
    division_ok [ramp 0 60 1.0] {0.0 20.0 40.0} 20 2
} -result {1 {20 20}}

test division_ok-1.6 {input edges ahead of the first output edge are ignored} -body {
    division_ok [ramp 0 30 1.0] {5.5 21.5} 16 1
} -result {1 16}

test division_ok-2.1 {fewer output periods than required} -body {
    division_ok $vco_edges $divided_edges 20 8
} -returnCodes error -match glob -result {division_ok: too few output periods (5 given, at least 8 needed)}

test division_ok-2.2 {one output edge} -body {
    division_ok $vco_edges {35e-12} 20 1
} -returnCodes error -match glob -result {division_ok: too few output edges (1 given, at least 2 needed)}

test division_ok-2.3 {no input edges} -body {
    division_ok {} $divided_edges 20 1
} -returnCodes error -match glob -result {division_ok: too few input edges (0 given, at least 1 needed)}

test division_ok-2.4 {ratio is not a positive integer} -body {
    list [catch {division_ok $vco_edges $divided_edges 0 1} zero] $zero \
        [catch {division_ok $vco_edges $divided_edges 20.5 1} half] $half
} -match glob -result {1 {division_ok: division ratio must be a positive integer, not '0'} 1 {division_ok: division ratio must be a positive integer, not '20.5'}}

test division_ok-2.5 {unsorted input edges} -body {
    division_ok {0 2 1 3} {0 4} 4 1
} -returnCodes error -match glob -result {division_ok: input edges out of time order at index 2*}

# phase_errors

set ref_edges [ramp 10e-9 10 4e-9]

test phase_errors-1.1 {late divider gives a positive error} -body {
    phase_errors $ref_edges [ramp 10e-9 10 4e-9 12e-12]
} -match near -result [lmap ref $ref_edges {list $ref 12e-12}]

test phase_errors-1.2 {early divider gives a negative error} -body {
    phase_errors $ref_edges [ramp 10e-9 10 4e-9 -7e-12]
} -match near -result [lmap ref $ref_edges {list $ref -7e-12}]

test phase_errors-1.3 {a reference edge without a divider edge is left out} -body {
    phase_errors {0 4e-9 8e-9 12e-9} {12e-12 8.012e-9 12.012e-9}
} -match near -result {{0 12e-12} {8e-9 12e-12} {12e-9 12e-12}}

test phase_errors-1.4 {more than half a period late belongs to the next reference edge} -body {
    phase_errors {0 4e-9 8e-9 12e-9} {2.5e-9}
} -match near -result {{4e-9 -1.5e-9}}

test phase_errors-1.5 {nearest divider edge wins} -body {
    phase_errors {0 4e-9 8e-9} {3.9e-9 4.3e-9}
} -match near -result {{4e-9 -1e-10}}

test phase_errors-1.6 {half period comes from the median reference period} -body {
    phase_errors {0 4e-9 8e-9 16e-9 20e-9} {0.1e-9 10.2e-9}
} -match near -result {{0 1e-10}}

test phase_errors-2.1 {one reference edge is too few} -body {
    phase_errors {0} {0}
} -returnCodes error -match glob -result {phase_errors: too few reference edges (1 given, at least 2 needed)}

test phase_errors-2.2 {no divider edges} -body {
    phase_errors $ref_edges {}
} -returnCodes error -match glob -result {phase_errors: too few divider edges (0 given, at least 1 needed)}

test phase_errors-2.3 {no divider edge near any reference edge} -body {
    phase_errors {0 4e-9 8e-9} {-3e-9 20e-9}
} -returnCodes error -match glob -result {phase_errors: no divider edge lies within half a reference period*}

test phase_errors-2.4 {unsorted divider edges} -body {
    phase_errors $ref_edges {8e-9 4e-9}
} -returnCodes error -match glob -result {phase_errors: divider edges out of time order at index 1*}

# final_mean and settle_time

set settled [series 0 4e-9 [picoseconds {60 30 12 5 3.5 2.5 3.5 2.5 3.5 2.5 3.5 2.5 3.5 2.5}]]

test final_mean-1.1 {static error of a late divider} -body {
    final_mean $settled 30e-9
} -match near -result 3e-12

test final_mean-1.2 {static error of an early divider} -body {
    final_mean [series 0 4e-9 [picoseconds {-60 -5 -5.5 -4.5 -5.5 -4.5}]] 14e-9
} -match near -result -5e-12

test final_mean-1.3 {window reaches back from the last sample} -body {
    final_mean [series 0 1.0 {100 100 1 2 3 4}] 3.5
} -match near -result 2.5

test final_mean-2.1 {window with three samples} -body {
    final_mean $settled 10e-9
} -returnCodes error -match glob -result {final_mean: final window of 10e-9 s holds 3 samples, at least 4 needed}

test final_mean-2.2 {no samples} -body {
    final_mean {} 10e-9
} -returnCodes error -match glob -result {final_mean: no error samples given}

test final_mean-2.3 {sample is not a pair} -body {
    final_mean {{0 1} {1 2 3} {2 1}} 10
} -returnCodes error -match glob -result {final_mean: sample 1 is not a {time error} pair: '1 2 3'}

test final_mean-2.4 {unsorted sample times} -body {
    final_mean {{0 1} {2 1} {1 1} {3 1} {4 1}} 10
} -returnCodes error -match glob -result {final_mean: sample times out of time order at index 2*}

test final_mean-2.5 {non-numeric error} -body {
    final_mean {{0 1} {1 1} {2 x} {3 1}} 10
} -returnCodes error -match glob -result {final_mean: error of sample 2 ('x') is not a number}

test settle_time-1.1 {settles after the last large error} -body {
    settle_time $settled 30e-9 1e-12
} -match near -result 16e-9

test settle_time-1.2 {largest violation first, last violation decides} -body {
    settle_time [series 0 4e-9 [picoseconds {50 3 3 4.5 3 3 3 3 3 3}]] 20e-9 1e-12
} -match near -result 16e-9

test settle_time-1.3 {largest violation last, last violation decides} -body {
    settle_time [series 0 4e-9 [picoseconds {4.5 3 3 50 3 3 3 3 3 3}]] 20e-9 1e-12
} -match near -result 16e-9

test settle_time-1.4 {sign counts against the final mean} -body {
    settle_time [series 0 4e-9 [picoseconds {-50 -3 3 -3 -3 -3 -3 -3 -3 -3}]] 20e-9 1e-12
} -match near -result 12e-9

test settle_time-1.5 {no violation gives the first sample} -body {
    settle_time [series 10e-9 4e-9 [picoseconds {3.5 2.5 3 3 3 3}]] 14e-9 1e-12
} -match near -result 10e-9

test settle_time-1.6 {deviation equal to the tolerance is within it} -body {
    settle_time [series 0 1.0 {1.0 1.0 1.25 1.0 1.0 1.0 1.0}] 3.5 0.25
} -result 0.0

test settle_time-2.1 {last sample outside the tolerance} -body {
    settle_time [series 0 4e-9 [picoseconds {3 3 3 3 3 3 3 9}]] 20e-9 1e-12
} -returnCodes error -match glob -result {settle_time: last sample at * from the final mean, beyond the tolerance of 1e-12}

test settle_time-2.2 {window with three samples} -body {
    settle_time $settled 10e-9 1e-12
} -returnCodes error -match glob -result {settle_time: final window of 10e-9 s holds 3 samples, at least 4 needed}

test settle_time-2.3 {no samples} -body {
    settle_time {} 10e-9 1e-12
} -returnCodes error -match glob -result {settle_time: no error samples given}

test settle_time-2.4 {tolerance must be positive} -body {
    settle_time $settled 30e-9 -1e-12
} -returnCodes error -match glob -result {settle_time: tolerance must be positive, not -1e-12}

test settle_time-2.5 {unsorted sample times} -body {
    settle_time {{0 1} {2 1} {1 1} {3 1} {4 1}} 10 0.1
} -returnCodes error -match glob -result {settle_time: sample times out of time order at index 2*}

# A 200 ps step whose error then falls by 0.05 ps a nanosecond to zero at 800 ns, sampled
# at the reference edges from 2 ns on. Cut at 460 ns, the last 100 ns hold a mean of
# 19.6 ps and only the errors before 208 ns lie 10 ps from it; run to 1.2 us, the mean of
# the last 200 ns is zero and the error last exceeds 10 ps at 598 ns.
proc slow_tail {stop} {
    set result {}
    for {set edge 0} {2e-9 + 4e-9 * $edge < $stop} {incr edge} {
        set time [expr {2e-9 + 4e-9 * $edge}]
        if {$time < 3e-9} {
            set error 200e-12
        } else {
            set error [expr {max(40e-12 - 0.05e-3 * $time, 0.0)}]
        }
        lappend result [list $time $error]
    }
    return $result
}

test settle_time-3.1 {a slow tail passes a short run judged by its own last 100 ns} -body {
    list [settle_time [slow_tail 460e-9] 100e-9 10e-12] [final_mean [slow_tail 460e-9] 100e-9]
} -match near -result {210e-9 19.6e-12}

test settle_time-3.2 {the same tail run to 1.2 us and judged by its last 200 ns settles later} -body {
    list [settle_time [slow_tail 1.2e-6] 200e-9 10e-12 500e-9] [final_mean [slow_tail 1.2e-6] 200e-9 500e-9]
} -match near -result {602e-9 0.0}

test settle_time-3.3 {a final window before the end of the judged time is refused} -body {
    settle_time [slow_tail 460e-9] 100e-9 10e-12 500e-9
} -returnCodes error -match glob -result {settle_time: final window starts at 3.58e-07 s, before 500e-9 s}

test settle_time-3.4 {the final mean refuses the same window} -body {
    final_mean [slow_tail 460e-9] 100e-9 500e-9
} -returnCodes error -match glob -result {final_mean: final window starts at 3.58e-07 s, before 500e-9 s}

test settle_time-3.5 {a window starting exactly at the limit is judged} -body {
    settle_time [series 0 1.0 {5 1 1 1 1 1}] 4.0 0.5 1.0
} -match near -result 1.0

test settle_time-3.6 {garbled window start} -body {
    settle_time [slow_tail 1.2e-6] 200e-9 10e-12 500e-9x
} -returnCodes error -match glob -result {settle_time: earliest window start '500e-9x' is not a number}

test settle_time-3.7 {empty series with a window start} -body {
    settle_time {} 200e-9 10e-12 500e-9
} -returnCodes error -match glob -result {settle_time: no error samples given}

test settle_time-3.8 {garbled window start of the final mean} -body {
    final_mean [slow_tail 1.2e-6] 200e-9 nan
} -returnCodes error -match glob -result {final_mean: earliest window start 'nan' is not a number}

# slips

set lock_ref [ramp 0 100 4e-9]
set lock_div [ramp 0 100 4e-9 12e-12]

test slips-1.1 {lock without a slip} -body {
    slips $lock_ref $lock_div 10e-9
} -result 0

test slips-1.2 {one dropped divider edge} -body {
    slips $lock_ref [lreplace $lock_div 50 50] 10e-9
} -result 1

test slips-1.3 {one extra divider edge} -body {
    slips $lock_ref [lsort -real [linsert $lock_div end 201e-9]] 10e-9
} -result 1

test slips-1.4 {a dropped edge and a later extra edge are two slips} -body {
    slips $lock_ref [lsort -real [linsert [lreplace $lock_div 30 30] end 281e-9]] 10e-9
} -result 2

test slips-1.5 {edges before the start time are not judged} -body {
    slips $lock_ref [lreplace $lock_div 1 1] 10e-9
} -result 0

test slips-1.6 {the last reference edge is not judged} -body {
    slips $lock_ref [lrange $lock_div 0 end-1] 10e-9
} -result 0

# corrects: a late divider drifting 15 ps a cycle in open loop, whose step turns to -3 ps
set late {{0 55e-12} {4e-9 70e-12} {8e-9 85e-12} {12e-9 94e-12} {16e-9 98e-12} {20e-9 95e-12}}
set early {}
foreach sample $late {
    lappend early [list [lindex $sample 0] [expr {-[lindex $sample 1]}]]
}

# a late divider 0.4 ps a cycle fast in open loop, pulled in faster by the pump
set closing {{0 18.6e-12} {4e-9 15e-12} {8e-9 12e-12} {12e-9 9.5e-12} {16e-9 7.5e-12} {20e-9 6e-12}}

test corrects-1.1 {late divider, vctrl up, step below the open-loop step} -body {
    corrects $late 4.7e-3 15e-12
} -result 1

test corrects-1.2 {late divider with vctrl falling is the wrong sign} -body {
    corrects $late -4.7e-3 15e-12
} -result 0

test corrects-1.3 {early divider, vctrl down, step above the open-loop step} -body {
    corrects $early -4.7e-3 -15e-12
} -result 1

test corrects-1.4 {early divider with vctrl rising is the wrong sign} -body {
    corrects $early 4.7e-3 -15e-12
} -result 0

test corrects-1.5 {late divider falling behind faster than in open loop} -body {
    corrects {{0 10e-12} {4e-9 12e-12} {8e-9 16e-12} {12e-9 22e-12}} 1e-3 2e-12
} -result 0

test corrects-1.6 {late error closing faster than the open-loop drift} -body {
    corrects $closing 0.34e-3 -0.4e-12
} -result 1

test corrects-1.7 {late error closing slower than the open-loop drift} -body {
    corrects $closing 0.34e-3 -2e-12
} -result 0

test corrects-1.8 {the errors given in reverse time order} -body {
    corrects [lreverse $late] 4.7e-3 15e-12
} -returnCodes error -match glob -result {corrects: sample times out of time order*}

test corrects-2.1 {two samples are too few} -body {
    corrects [lrange $late 0 1] 1e-3 0
} -returnCodes error -result {corrects: too few error samples (2 given, at least 3 needed)}

test corrects-2.2 {garbled vctrl change} -body {
    corrects $late 4.7e-3x 0
} -returnCodes error -match glob -result {corrects: vctrl change '4.7e-3x' is not a number}

test corrects-2.3 {garbled open-loop step} -body {
    corrects $late 4.7e-3 nan
} -returnCodes error -match glob -result {corrects: open-loop step 'nan' is not a number}

test corrects-2.4 {zero first error} -body {
    corrects {{0 0} {4e-9 1e-12} {8e-9 1e-12}} 1e-3 0
} -returnCodes error -result {corrects: the first error is zero, so it sets no direction}

# divider 0.9 % slow over 300 reference edges at 4 ns, first divider edge on the first
# reference edge: the divider count up to reference edge k plus half a period is
# floor(0.991 k + 0.4955) + 1, so d_k = 1 - ceil(0.009 k - 0.4955), which steps at
# k = 56, 167 and 278, and the last edge judged is k = 298
test slips-1.7 {steady 0.9 % slow divider} -body {
    slips [ramp 0 300 4e-9] [ramp 0 310 [expr {4e-9 / 0.991}]] -1e-9
} -result 3

# the same divider 0.9 % fast gives d_k = ceil(0.009 k + 0.5045), stepping at the same k
test slips-1.8 {steady 0.9 % fast divider} -body {
    slips [ramp 0 300 4e-9] [ramp 0 310 [expr {4e-9 / 1.009}]] -1e-9
} -result 3

test slips-2.1 {too few reference edges after the start time} -body {
    slips $lock_ref $lock_div 385e-9
} -returnCodes error -match glob -result {slips: too few reference edges after 385e-9 s (2 to judge, at least 3 needed)}

test slips-2.2 {no divider edges} -body {
    slips $lock_ref {} 0
} -returnCodes error -match glob -result {slips: too few divider edges (0 given, at least 1 needed)}

test slips-2.3 {non-numeric start time} -body {
    slips $lock_ref $lock_div lock
} -returnCodes error -match glob -result {slips: start time 'lock' is not a number}

test slips-2.4 {unsorted reference edges} -body {
    slips {0 8e-9 4e-9 12e-9} $lock_div 0
} -returnCodes error -match glob -result {slips: reference edges out of time order at index 2*}

# coverage

test coverage-1.1 {overlapping bands cover the whole range} -body {
    coverage {{4.0e9 4.6e9} {4.5e9 5.2e9} {5.1e9 6.1e9}} 5e9
} -match near -result {4.0e9 6.1e9}

test coverage-1.2 {bands given highest first} -body {
    coverage {{5.1e9 6.1e9} {4.5e9 5.2e9} {4.0e9 4.6e9}} 5e9
} -match near -result {4.0e9 6.1e9}

test coverage-1.3 {limits given high to low} -body {
    coverage {{4.6e9 4.0e9} {5.2e9 4.5e9} {6.1e9 5.1e9}} 5e9
} -match near -result {4.0e9 6.1e9}

test coverage-1.4 {gap below the centre, lowest band first} -body {
    coverage {{4.0e9 4.6e9} {4.7e9 5.2e9} {5.1e9 6.1e9}} 5e9
} -match near -result {4.7e9 6.1e9}

test coverage-1.5 {gap below the centre, lowest band last} -body {
    coverage {{5.1e9 6.1e9} {4.7e9 5.2e9} {4.0e9 4.6e9}} 5e9
} -match near -result {4.7e9 6.1e9}

test coverage-1.6 {gap above the centre, highest band first} -body {
    coverage {{5.3e9 6.1e9} {4.5e9 5.2e9} {4.0e9 4.6e9}} 5e9
} -match near -result {4.0e9 5.2e9}

test coverage-1.7 {gap above the centre, highest band last} -body {
    coverage {{4.0e9 4.6e9} {4.5e9 5.2e9} {5.3e9 6.1e9}} 5e9
} -match near -result {4.0e9 5.2e9}

test coverage-1.8 {centre in a gap is not covered} -body {
    coverage {{4.0e9 4.6e9} {4.7e9 5.2e9}} 4.65e9
} -match near -result {4.65e9 4.65e9}

test coverage-1.9 {centre on a band limit is covered} -body {
    coverage {{4.0e9 4.6e9} {4.7e9 5.2e9}} 4.6e9
} -match near -result {4.0e9 4.6e9}

test coverage-1.10 {a wide band after a narrow one with the same low limit} -body {
    coverage {{4.0e9 4.5e9} {4.0e9 6.0e9} {4.2e9 4.4e9}} 5.5e9
} -match near -result {4.0e9 6.0e9}

test coverage-1.11 {centre outside every band} -body {
    coverage {{4.0e9 4.6e9} {4.5e9 5.2e9}} 6e9
} -match near -result {6e9 6e9}

test coverage-2.1 {no bands} -body {
    coverage {} 5e9
} -returnCodes error -match glob -result {coverage: no bands given}

test coverage-2.2 {band with three limits} -body {
    coverage {{4.0e9 4.6e9} {4.5e9 5.0e9 5.2e9}} 5e9
} -returnCodes error -match glob -result {coverage: band 1 is not a {fmin fmax} pair: '4.5e9 5.0e9 5.2e9'}

test coverage-2.3 {non-numeric limit} -body {
    coverage {{4.0e9 4.6e9} {4.5e9 5.2G}} 5e9
} -returnCodes error -match glob -result {coverage: band 1 limit 1 ('5.2G') is not a number}

test coverage-2.4 {non-numeric centre} -body {
    coverage {{4.0e9 4.6e9}} centre
} -returnCodes error -match glob -result {coverage: centre 'centre' is not a number}

# overlap_pct

test overlap_pct-1.1 {least overlap at the last pair} -body {
    overlap_pct {{4.0e9 4.6e9} {4.5e9 5.2e9} {5.1e9 6.1e9}}
} -match near -result 10.0

test overlap_pct-1.2 {least overlap at the first pair} -body {
    overlap_pct {{5.1e9 6.1e9} {4.5e9 5.2e9} {4.0e9 4.6e9}}
} -match near -result 10.0

test overlap_pct-1.3 {limits given high to low} -body {
    overlap_pct {{4.6e9 4.0e9} {5.2e9 4.5e9} {6.1e9 5.1e9}}
} -match near -result 10.0

test overlap_pct-1.4 {a gap is a negative overlap} -body {
    overlap_pct {{4.0e9 4.6e9} {4.7e9 5.3e9}}
} -match near -result -16.666666666666668

test overlap_pct-1.5 {a gap outranks an overlap, gap last} -body {
    overlap_pct {{4.0e9 4.6e9} {4.5e9 5.1e9} {5.2e9 5.8e9}}
} -match near -result -16.666666666666668

test overlap_pct-1.6 {a gap outranks an overlap, gap first} -body {
    overlap_pct {{5.2e9 5.8e9} {4.5e9 5.1e9} {4.0e9 4.6e9}}
} -match near -result -16.666666666666668

test overlap_pct-1.7 {a band inside its neighbour} -body {
    overlap_pct {{4.0e9 6.0e9} {4.5e9 5.0e9}}
} -match near -result 25.0

test overlap_pct-1.8 {touching bands} -body {
    overlap_pct {{4.0e9 5.0e9} {5.0e9 6.0e9}}
} -match near -result 0.0

test overlap_pct-1.9 {only neighbouring codes are compared} -body {
    overlap_pct {{4.0e9 4.6e9} {5.5e9 6.1e9} {4.5e9 5.6e9}}
} -match near -result -150.0

test overlap_pct-2.1 {one band is too few} -body {
    overlap_pct {{4.0e9 4.6e9}}
} -returnCodes error -match glob -result {overlap_pct: too few bands (1 given, at least 2 needed)}

test overlap_pct-2.2 {no bands} -body {
    overlap_pct {}
} -returnCodes error -match glob -result {overlap_pct: no bands given}

test overlap_pct-2.3 {two bands without span} -body {
    overlap_pct {{4.0e9 4.0e9} {4.0e9 4.0e9}}
} -returnCodes error -match glob -result {overlap_pct: bands 0 and 1 both have zero span}

test overlap_pct-2.4 {non-numeric limit} -body {
    overlap_pct {{4.0e9 4.6e9} {x 5.2e9}}
} -returnCodes error -match glob -result {overlap_pct: band 1 limit 0 ('x') is not a number}

# interp_x

set tuning_x {0 0.1 0.2 0.3}
set tuning_rising {4.0e9 4.5e9 5.2e9 5.8e9}
set tuning_falling {5.8e9 5.2e9 4.5e9 4.0e9}

test interp_x-1.1 {rising curve} -body {
    interp_x $tuning_x $tuning_rising 5e9
} -match near -result 0.17142857142857143

test interp_x-1.2 {falling curve} -body {
    interp_x $tuning_x $tuning_falling 5e9
} -match near -result 0.12857142857142856

test interp_x-1.3 {on a sample and on both ends} -body {
    list [interp_x $tuning_x $tuning_rising 5.2e9] [interp_x $tuning_x $tuning_rising 4.0e9] \
        [interp_x $tuning_x $tuning_rising 5.8e9]
} -match near -result {0.2 0 0.3}

test interp_x-1.4 {x given high to low} -body {
    interp_x [lreverse $tuning_x] [lreverse $tuning_rising] 5e9
} -match near -result 0.17142857142857143

test interp_x-1.5 {a flat run away from the target} -body {
    interp_x $tuning_x {4.0e9 4.0e9 4.5e9 5.2e9} 4.85e9
} -match near -result 0.25

test interp_x-2.1 {target above the curve} -body {
    interp_x $tuning_x $tuning_rising 6e9
} -returnCodes error -match glob -result {interp_x: 6e9 lies outside the sampled range 4.0e9 to 5.8e9}

test interp_x-2.2 {target below the curve} -body {
    interp_x $tuning_x $tuning_falling 3.9e9
} -returnCodes error -match glob -result {interp_x: 3.9e9 lies outside the sampled range 4.0e9 to 5.8e9}

test interp_x-2.3 {curve turns back} -body {
    interp_x $tuning_x {4.0e9 4.5e9 4.4e9 5.8e9} 5e9
} -returnCodes error -match glob -result {interp_x: curve is not monotonic at index 2}

test interp_x-2.4 {target on a flat run} -body {
    interp_x $tuning_x {4.0e9 4.0e9 4.5e9 5.2e9} 4.0e9
} -returnCodes error -match glob -result {interp_x: 4.0e9 is reached on a flat run from x = 0 to 0.1}

test interp_x-2.5 {x not strictly monotonic} -body {
    interp_x {0 0.1 0.1 0.3} $tuning_rising 5e9
} -returnCodes error -match glob -result {interp_x: x values are not strictly monotonic at index 2}

test interp_x-2.6 {mismatched lengths} -body {
    interp_x $tuning_x {4.0e9 4.5e9} 4.2e9
} -returnCodes error -match glob -result {interp_x: 4 x values against 2 y values}

test interp_x-2.7 {one point} -body {
    interp_x {0} {4e9} 4e9
} -returnCodes error -match glob -result {interp_x: too few points (1 given, at least 2 needed)}

test interp_x-2.8 {non-numeric y} -body {
    interp_x $tuning_x {4.0e9 4.5e9 fail 5.8e9} 5e9
} -returnCodes error -match glob -result {interp_x: y value 2 ('fail') is not a number}

test interp_x-2.9 {flat curve} -body {
    interp_x $tuning_x {5e9 5e9 5e9 5e9} 5e9
} -returnCodes error -match glob -result {interp_x: curve is flat or not monotonic*}

# local_slope

test local_slope-1.1 {a straight curve of 3.5 GHz/V through 5 GHz at 0.35 V, and its lock at 5.07 GHz} -body {
    local_slope {{0.33 4.93e9} {0.37 5.07e9}} 5.07e9
} -match near -result {3.5e9 0.37}

test local_slope-1.2 {the same pair given high first} -body {
    local_slope {{0.37 5.07e9} {0.33 4.93e9}} 5.0e9
} -match near -result {3.5e9 0.35}

test local_slope-1.3 {a target outside the pair lies on the chord beyond it} -body {
    local_slope {{0.33 4.93e9} {0.37 5.07e9}} 4.86e9
} -match near -result {3.5e9 0.31}

# 3.6 GHz/V with a steep start about 0.2 V that fades within 0.1 V, 5.5 GHz at 0.33 V, where
# the slope is 3.633 GHz/V; the spline through the model bench's five points reads 14%
# high there (model/test_budget.py) and the chord of +-20 mV 0.3%
proc flattening {v} {
    package require math::special
    set bump [expr {0.06 * sqrt(acos(-1)) / 2 * ([math::special::erf [expr {($v - 0.2) / 0.06}]] - [math::special::erf [expr {0.13 / 0.06}]])}]
    return [expr {5.5e9 + 3.6e9 * ($v - 0.33 + $bump)}]
}

test local_slope-1.4 {the chord of +-20 mV where the curve flattens} -body {
    lassign [local_slope [list [list 0.31 [flattening 0.31]] [list 0.35 [flattening 0.35]]] 5.5e9] slope vctrl
    set true [expr {3.6e9 * (1 + exp(-(((0.33 - 0.2) / 0.06) ** 2)))}]
    list [expr {abs($slope / $true - 1) < 0.005}] [expr {abs($vctrl - 0.33) < 0.001}]
} -result {1 1}

test local_slope-2.1 {frequencies swapped between the voltages fail} -body {
    local_slope {{0.33 5.07e9} {0.37 4.93e9}} 5.0e9
} -returnCodes error -result {local_slope: the curve does not rise from 0.33 to 0.37 V (5.07e9 and 4.93e9 Hz)}

test local_slope-2.2 {a point missing} -body {
    local_slope {{0.33 4.93e9}} 5.0e9
} -returnCodes error -result {local_slope: two points needed, not 1}

test local_slope-2.3 {a ring that did not run} -body {
    local_slope {{0.33 {}} {0.37 5.07e9}} 5.0e9
} -returnCodes error -result {local_slope: frequency '' is not a number}

test local_slope-2.4 {a garbled frequency, voltage or target} -body {
    list [catch {local_slope {{0.33 4.9x9} {0.37 5.07e9}} 5.0e9}] [catch {local_slope {{0.33 4.93e9} {NaN 5.07e9}} 5.0e9}] \
        [catch {local_slope {{0.33 4.93e9} {0.37 5.07e9}} five}]
} -result {1 1 1}

test local_slope-2.5 {both points at one voltage} -body {
    local_slope {{0.35 4.93e9} {0.35 5.07e9}} 5.0e9
} -returnCodes error -result {local_slope: both points are at 0.35 V}

test local_slope-2.6 {a frequency that is not positive} -body {
    local_slope {{0.33 -4.93e9} {0.37 5.07e9}} 5.0e9
} -returnCodes error -result {local_slope: frequency -4.93e9 at 0.33 V is not positive}

# worst_of

test worst_of-1.1 {greatest first and last} -body {
    list [worst_of {9 2 3} max] [worst_of {2 3 9} max]
} -match near -result {9 9}

test worst_of-1.2 {least first and last} -body {
    list [worst_of {-5 2 7} min] [worst_of {7 2 -5} min]
} -match near -result {-5 -5}

test worst_of-1.3 {greatest of negative values} -body {
    worst_of {-5e-12 -1e-12 -3e-12} max
} -match near -result -1e-12

test worst_of-1.4 {single value} -body {
    worst_of {4.2e9} min
} -match near -result 4.2e9

test worst_of-2.1 {no values} -body {
    worst_of {} max
} -returnCodes error -match glob -result {worst_of: no values given}

test worst_of-2.2 {non-numeric value} -body {
    worst_of {1 2 high} max
} -returnCodes error -match glob -result {worst_of: value 2 ('high') is not a number}

test worst_of-2.3 {unknown mode} -body {
    worst_of {1 2} worst
} -returnCodes error -match glob -result {worst_of: mode must be min or max, not 'worst'}

cleanupTests
