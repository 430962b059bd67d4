package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl powercheck.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Edges of a loop at 250 MHz: reference edges every 4 ns from 1 ns, a divider edge at
# each reference edge plus its error in ps, and per output edges in every divider period,
# evenly spaced from 30 ps after the divider edge
proc loop_edges {errors per} {
    set ref {}
    set div {}
    set index 0
    foreach error $errors {
        set time [expr {1e-9 + $index * 4e-9}]
        lappend ref $time
        lappend div [expr {$time + $error * 1e-12}]
        incr index
    }
    set clock {}
    foreach start [lrange $div 0 end-1] stop [lrange $div 1 end] {
        for {set edge 0} {$edge < $per} {incr edge} {
            lappend clock [expr {$start + 30e-12 + $edge * ($stop - $start) / $per}]
        }
    }
    return [list $ref $div $clock]
}

# errors of a divider with a dead pump: from the step, by drift ps a cycle
proc dead_errors {step drift count} {
    set errors {}
    for {set index 0} {$index < $count} {incr index} {
        lappend errors [expr {$step + $drift * $index}]
    }
    return $errors
}

# the window of the bench: ten reference edges, cycles 8 to 17
proc judge {edges {bound 40e-12} {ratio 24}} {
    lassign $edges ref div clock
    return [fenring::powercheck::judge $ref $div $clock $ratio 31e-9 71e-9 $bound]
}

set locked {-60 -55 -50 -45 -40 -36 -33 -30 -27 -24 -22 -19 -18 -16 -14 -13 -12 -11 -10 -9 -8}

# known answers

test lock-known {a loop settling from the step is locked, 24 a period, errors with their sign} -body {
    set result [judge [loop_edges $locked 24]]
    list [dict get $result ok] [dict get $result counts] \
        [lmap pair [dict get $result errors] {format %.1f [expr {[lindex $pair 1] * 1e12}]}] \
        [format %.1f [expr {[dict get $result worst] * 1e12}]]
} -result {1 {24 24 24 24 24 24 24 24 24 24} {-27.0 -24.0 -22.0 -19.0 -18.0 -16.0 -14.0 -13.0 -12.0 -11.0} -27.0}

test lock-swapped-inputs {reference and divider swapped give the errors the other sign} -body {
    lassign [loop_edges $locked 24] ref div clock
    set result [fenring::powercheck::judge $div $ref $clock 24 31e-9 71e-9 40e-12]
    format %.1f [expr {[lindex [dict get $result errors] 0 1] * 1e12}]
} -result 27.0

test lock-worst-both-orders {the larger error by magnitude is the worst whichever comes first} -body {
    set errors [lrepeat 21 0]
    set first [judge [loop_edges [lreplace $errors 10 11 30 -35] 24]]
    set second [judge [loop_edges [lreplace $errors 10 11 -35 30] 24]]
    list [format %.1f [expr {[dict get $first worst] * 1e12}]] [format %.1f [expr {[dict get $second worst] * 1e12}]]
} -result {-35.0 -35.0}

test lock-bound-edge {an error just inside the bound passes, just outside fails} -body {
    set errors [lrepeat 21 0]
    list [dict get [judge [loop_edges [lreplace $errors 12 12 39.9] 24]] ok] \
        [dict get [judge [loop_edges [lreplace $errors 12 12 40.1] 24]] ok]
} -result {1 0}

# faults the judge must see

test lock-output-double {48 output edges a divider period fail} -body {
    set result [judge [loop_edges $locked 48]]
    list [dict get $result ok] [string match "*48 48*24 expected*" [dict get $result failures]]
} -result {0 1}

test lock-output-half {12 output edges a divider period fail} -body {
    dict get [judge [loop_edges $locked 12]] ok
} -result 0

test lock-one-count-off {one divider period of 25 output edges fails} -body {
    lassign [loop_edges $locked 24] ref div clock
    set extra [expr {[lindex $div 12] - 10e-12}]
    set clock [lsort -real [linsert $clock 0 $extra]]
    set result [fenring::powercheck::judge $ref $div $clock 24 31e-9 71e-9 40e-12]
    list [dict get $result ok] [lsearch -all -inline -not -exact [dict get $result counts] 24]
} -result {0 25}

test lock-falling-edge {a divider read on its falling edge, 1 ns late, fails} -body {
    set result [judge [loop_edges [lrepeat 21 1000] 24]]
    list [dict get $result ok] [string match "*1000.00 ps*" [dict get $result failures]]
} -result {0 1}

test lock-slip {a divider period missing from the window fails} -body {
    lassign [loop_edges $locked 24] ref div clock
    set div [lreplace $div 12 12]
    dict get [fenring::powercheck::judge $ref $div $clock 24 31e-9 71e-9 40e-12] ok
} -result 0

test lock-dead-pump {a dead pump, drifting from the step by 2.4 ps a cycle, fails} -body {
    set result [judge [loop_edges [dead_errors -60 -2.4 21] 24]]
    list [dict get $result ok] [format %.1f [expr {[dict get $result worst] * 1e12}]]
} -result {0 -100.8}

test lock-dead-pump-on-target {a dead pump at exactly the target frequency still fails on the step} -body {
    set result [judge [loop_edges [dead_errors -60 0 21] 24]]
    list [dict get $result ok] [format %.1f [expr {[dict get $result worst] * 1e12}]]
} -result {0 -60.0}

# waveforms as the bench reads them: a dead pump's run written in ngspice's wrdata form

test lock-dead-pump-waveform {the dead pump's waveforms fail through edges read at half vdd} -body {
    set errors [dead_errors -60 -2.4 21]
    lassign [loop_edges $errors 24] ref div clock
    set path [makeFile "" dead_pump.txt]
    set channel [open $path w]
    set level 0.7
    for {set step 0} {$step <= 84000} {incr step 5} {
        set time [expr {$step * 1e-12}]
        set line ""
        foreach edges [list $ref $div $clock] width {2e-9 1e-9 80e-12} {
            set value 0.0
            set index [lsearch -sorted -real -bisect $edges $time]
            if {$index >= 0} {
                set since [expr {$time - [lindex $edges $index]}]
                set value [expr {$since < 10e-12 ? $level * $since / 10e-12 : ($since < $width ? $level : 0.0)}]
            }
            append line [format " %.8e  %.8e " $time $value]
        }
        puts $channel $line
    }
    close $channel
    lassign [fenring::measure::read_wrdata $path 3] times ref_wave div_wave clock_wave
    set edges [lmap wave [list $ref_wave $div_wave $clock_wave] {fenring::measure::edges $times $wave 0.35 rise}]
    set result [judge $edges]
    list [dict get $result ok] [dict get $result counts] [near [dict get $result worst] -100.8e-12 0.5e-12]
} -cleanup {
    removeFile dead_pump.txt
} -result {0 {24 24 24 24 24 24 24 24 24 24} 1}

# inputs that cannot be judged

test lock-garbled-edge {a divider edge that is no number fails} -body {
    lassign [loop_edges $locked 24] ref div clock
    fenring::powercheck::judge $ref [lreplace $div 3 3 0.2e-9x] $clock 24 31e-9 71e-9 40e-12
} -returnCodes error -match glob -result {*divider edge 3*not a number*}

test lock-no-output {no output edges fail} -body {
    lassign [loop_edges $locked 24] ref div clock
    fenring::powercheck::judge $ref $div {} 24 31e-9 71e-9 40e-12
} -returnCodes error -match glob -result {*too few output edges*}

test lock-out-of-order {reference edges out of time order fail} -body {
    lassign [loop_edges $locked 24] ref div clock
    fenring::powercheck::judge [lreverse $ref] $div $clock 24 31e-9 71e-9 40e-12
} -returnCodes error -match glob -result {*out of time order*}

test lock-window-empty {a window without reference edges fails} -body {
    lassign [loop_edges $locked 24] ref div clock
    fenring::powercheck::judge $ref $div $clock 24 100e-9 110e-9 40e-12
} -returnCodes error -match glob -result {*0 reference edges*}

test lock-window-uncovered {a window after the last divider edge fails} -body {
    lassign [loop_edges $locked 24] ref div clock
    fenring::powercheck::judge $ref [lrange $div 0 7] $clock 24 31e-9 71e-9 40e-12
} -returnCodes error -match glob -result {*no divider period ends in the window*}

test lock-bound-zero {a bound of zero fails} -body {
    lassign [loop_edges $locked 24] ref div clock
    fenring::powercheck::judge $ref $div $clock 24 31e-9 71e-9 0
} -returnCodes error -match glob -result {*bound must be positive*}

test lock-ratio-garbled {a ratio that is no whole number fails} -body {
    lassign [loop_edges $locked 24] ref div clock
    fenring::powercheck::judge $ref $div $clock 24.5 31e-9 71e-9 40e-12
} -returnCodes error -match glob -result {*ratio must be a positive integer*}

# side of the free-running drift

# divider edges from 1 ns: two start-up edges, then the given periods in ps
proc start_edges {periods} {
    set edges {1e-9 1.6e-9}
    set time 2.9e-9
    lappend edges $time
    foreach period $periods {
        set time [expr {$time + $period * 1e-12}]
        lappend edges $time
    }
    return $edges
}

test drift-fast {a divider whose periods run short drifts early} -body {
    lassign [fenring::powercheck::drift [start_edges {3993.4 3998.3 3998.4 3998.7}] 2 4e-9] sign mean
    list $sign [format %.2f [expr {$mean * 1e12}]]
} -result {-1 3998.47}

test drift-slow {a divider whose periods run long drifts late} -body {
    lassign [fenring::powercheck::drift [start_edges {4006.6 4001.7 4001.6 4001.3}] 2 4e-9] sign mean
    list $sign [format %.2f [expr {$mean * 1e12}]]
} -result {1 4001.53}

test drift-start-period-left-out {a short period at the start does not turn a slow divider fast} -body {
    set edges [start_edges {3993.4 4001.2 4001.2 4001.2}]
    set mean_all [expr {([lindex $edges end] - [lindex $edges 2]) / 4.0}]
    list [expr {$mean_all < 4e-9}] [lindex [fenring::powercheck::drift $edges 2 4e-9] 0]
} -result {1 1}

test drift-index {the periods counted start after the given first steady edge} -body {
    set edges [start_edges {3980.0 3980.0 3980.0 4010.0 4010.0 4010.0}]
    list [lindex [fenring::powercheck::drift $edges 2 4e-9] 0] [lindex [fenring::powercheck::drift $edges 4 4e-9] 0]
} -result {-1 1}

test drift-too-few {fewer than two periods after the first steady one fail} -body {
    fenring::powercheck::drift [start_edges {3993.4 3998.3}] 2 4e-9
} -returnCodes error -match glob -result {*2 divider edges after the first steady one, at least 3 needed*}

test drift-garbled {a divider edge that is no number fails} -body {
    fenring::powercheck::drift [lreplace [start_edges {3993.4 3998.3 3998.4}] 4 4 6.9e-9x] 2 4e-9
} -returnCodes error -match glob -result {*divider edge 4*not a number*}

test drift-index-garbled {an index that is no whole number fails} -body {
    fenring::powercheck::drift [start_edges {3993.4 3998.3 3998.4}] 1.5 4e-9
} -returnCodes error -match glob -result {*index must be a whole number*}

test drift-period-zero {a reference period of zero fails} -body {
    fenring::powercheck::drift [start_edges {3993.4 3998.3 3998.4}] 2 0
} -returnCodes error -match glob -result {*period must be positive*}

cleanupTests
