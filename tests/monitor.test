package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl monitor.tcl]
set cases [file join $root tests cases]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set run [read_text [file join $cases monitor_run.txt]]

proc rounded {value} {
    format %.6f $value
}

# reading scale

test monitor-reading-frequency {2560 counts over 2048 reference cycles read 5 GHz} -body {
    fenring::monitor::reading_frequency 2560
} -result 5000000000.0

test monitor-reading-frequency-saturated {4095, the highest reading, is 7.998 GHz} -body {
    rounded [expr {[fenring::monitor::reading_frequency 4095] * 1e-9}]
} -result 7.998047

# figures of a run

test monitor-error-known {the largest error is one of 4.25 GHz read as 2174 counts} -body {
    rounded [dict get [fenring::monitor::figures $run] error_pct]
} -result 0.091912

test monitor-error-either-order {the same figures with the lines in reverse order} -body {
    set figures [fenring::monitor::figures [join [lreverse [split $run \n]] \n]]
    list [rounded [dict get $figures error_pct]] [dict get $figures flag_windows]
} -result {0.091912 2}

test monitor-error-smaller-first {with the 4.25 GHz reading exact, the 4.0 GHz one is the largest} -body {
    rounded [dict get [fenring::monitor::figures [string map {"mon 2174" "mon 2176"} $run]] error_pct]
} -result 0.048828

test monitor-flag-windows {the most windows to the flag} -body {
    dict get [fenring::monitor::figures $run] flag_windows
} -result 2

test monitor-flag-windows-three {a start that needs three windows} -body {
    dict get [fenring::monitor::figures [string map {"overflow_9ghz, windows 1" "overflow_9ghz, windows 3"} $run]] flag_windows
} -result 3

test monitor-failures {one failed case of four, listed with the others} -body {
    set figures [fenring::monitor::figures $run]
    list [dict get $figures failures] [llength [dict get $figures cases]]
} -result {1 4}

# broken runs

test monitor-garbled-reading {a reading without its count} -body {
    fenring::monitor::figures [string map {"mon 2049" "mon x"} $run]
} -returnCodes error -match glob -result {unreadable reading line*}

test monitor-unread-mon {a MON read whose high byte was wrong} -body {
    fenring::monitor::figures [string map {"mon 2049" "mon -1"} $run]
} -returnCodes error -match glob -result {MON was unreadable*}

test monitor-flag-never {a flag that did not rise within the bench's limit} -body {
    fenring::monitor::figures [string map {"start15, windows 2" "start15, windows -1"} $run]
} -returnCodes error -match glob -result {the flag did not rise in plus_1pct_n16_start15}

test monitor-flag-no-window {a flag seen before any window end, which a window out of step gives} -body {
    fenring::monitor::figures [string map {"start0, windows 1" "start0, windows 0"} $run]
} -returnCodes error -match glob -result {the flag rose before a window ended in plus_1pct_n16_start0}

test monitor-garbled-flag {a flag line without its count} -body {
    fenring::monitor::figures [string map {"start15, windows 2" "start15, two windows"} $run]
} -returnCodes error -match glob -result {unreadable flag line*}

test monitor-no-closing {a run cut before its closing line} -body {
    fenring::monitor::figures [join [lrange [split $run \n] 0 end-3] \n]
} -returnCodes error -match glob -result {*did not complete*}

test monitor-lost-reading {a reading missing against the closing count} -body {
    fenring::monitor::figures [string map {"20 readings" "21 readings"} $run]
} -returnCodes error -match glob -result {*counts 21 readings*shows 20*}

test monitor-closing-disagrees {the closing line counts no failure} -body {
    fenring::monitor::figures [string map {"1 failed" "0 failed"} $run]
} -returnCodes error -match glob -result {*closing line counts*}

test monitor-missing-n {no reading at N = 24} -body {
    fenring::monitor::figures [string map {"n 24," "n 25,"} $run]
} -returnCodes error -match glob -result {no reading at N = 24}

test monitor-short-span {readings at N = 20 that stop at 7.8 GHz} -body {
    fenring::monitor::figures [string map {"n 20, output 7.900000" "n 20, output 7.800000"} $run]
} -returnCodes error -match glob -result {the readings at N = 20 span 3.500 to 7.800 GHz only}

test monitor-empty {an empty log} -body {
    fenring::monitor::figures [read_text [file join $cases empty.txt]]
} -returnCodes error -match glob -result {*did not complete*}

cleanupTests
