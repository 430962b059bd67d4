package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl bankstep.tcl]

proc clock_edges {period from to} {
    set edges {}
    for {set time $from} {$time < $to} {set time [expr {$time + $period}]} {
        lappend edges $time
    }
    return $edges
}

# 200 ps periods for 3 ns, then 250 ps
proc stepped_edges {} {
    return [concat [clock_edges 200e-12 0 3e-9] [clock_edges 250e-12 3e-9 10e-9]]
}

# windows

test windows-known {1 ns windows of a 5 GHz clock read 5 GHz, and 4 GHz once it slows} -body {
    lmap pair [fenring::bankstep::windows [stepped_edges] 0 1e-9] {
        format "%.3g %.4g" [lindex $pair 0] [lindex $pair 1]
    }
} -result {{0 5e+09} {1e-09 5e+09} {2e-09 5e+09} {3e-09 4e+09} {4e-09 4e+09} {5e-09 4e+09} {6e-09 4e+09} {7e-09 4e+09} {8e-09 4e+09}}

test windows-sparse {a window with fewer than three edges is left out} -body {
    llength [fenring::bankstep::windows {0 1e-9 2e-9 3e-9 3.1e-9 3.2e-9 3.3e-9 3.6e-9} 0 0.5e-9]
} -result 1

test windows-width {a width of zero fails} -body {
    fenring::bankstep::windows [stepped_edges] 0 0
} -returnCodes error -result {windows: the width must be positive, not 0}

test windows-garbled {an edge that is not a number fails} -body {
    fenring::bankstep::windows {0 1e-10 x 3e-10} 0 1e-9
} -returnCodes error -match glob -result {*}

# settled

test settled-after-step {the clock settles at 4 GHz from the window at 3 ns} -body {
    lassign [fenring::bankstep::settled [fenring::bankstep::windows [stepped_edges] 0 1e-9] 4 1e-4] final since
    list [format %.4g $final] [format %.3g $since]
} -result {4e+09 3e-09}

test settled-slow-fall {a frequency that halves its excess every window settles from the first window within the tolerance} -body {
    set windows {}
    foreach start {0 1 2 3 4 5 6 7 8 9} fraction {1.008 1.004 1.002 1.001 1.0005 1 1 1 1 1} {
        lappend windows [list [expr {$start * 1e-9}] [expr {5e9 * $fraction}]]
    }
    lassign [fenring::bankstep::settled $windows 4 1.5e-3] final since
    list [format %.4g $final] [format %.3g $since]
} -result {5e+09 3e-09}

test settled-late-miss {a window outside the tolerance after settled ones restarts the count} -body {
    set windows {}
    foreach start {0 1 2 3 4 5 6 7} value {5.0 5.0 5.1 5.0 5.0 5.0 5.0 5.0} {
        lappend windows [list [expr {$start * 1e-9}] [expr {$value * 1e9}]]
    }
    format %.3g [lindex [fenring::bankstep::settled $windows 4 1e-3] 1]
} -result 3e-09

test settled-last-miss {a last window outside the tolerance fails} -body {
    set windows {}
    foreach start {0 1 2 3 4} value {5.0 5.0 5.0 5.0 5.2} {
        lappend windows [list [expr {$start * 1e-9}] [expr {$value * 1e9}]]
    }
    fenring::bankstep::settled $windows 4 1e-3
} -returnCodes error -result {settled: the last window lies outside the tolerance}

test settled-short {too few windows for the tail fail} -body {
    fenring::bankstep::settled {{0 5e9} {1e-9 5e9}} 4 1e-4
} -returnCodes error -result {settled: 2 windows, at least 5 needed}

# deck

test deck-switches-one-unit {band 12 to 13 switches unit 2 off at the change, and the other lines hold} -body {
    set deck [fenring::bankstep::deck {name tt process tt vdd 0.7 temp 25 rscale 1 cscale 1 cwire 1.5e-16} 12 13 3e-9 2.4e-8 change]
    list [regexp -all {\nvt2 t2 0 pwl\(0 0.7 3e-09 0.7 3.02e-09 0\)\n} $deck] [regexp -all {\nvt[0-9]+ t[0-9]+ 0 pwl} $deck] \
        [regexp -all {\nvt1 t1 0 0.7\n} $deck] [regexp -all {\nvt3 t3 0 0\n} $deck] [regexp -all {tran 2p 2.4e-08 0 2p\n} $deck]
} -result {1 1 1 1 1}

cleanupTests
