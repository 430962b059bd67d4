package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl loopbench.tcl]
set cases [file join $root tests cases]

# divider pins

test ratio-20 {N = 20 sets p2 alone} -body {
    fenring::loopbench::ratio_levels 20
} -result {0 0 1 0}

test ratio-24 {N = 24 sets p3 alone} -body {
    fenring::loopbench::ratio_levels 24
} -result {0 0 0 1}

test ratio-23 {N = 23 sets p0, p1 and p2} -body {
    fenring::loopbench::ratio_levels 23
} -result {1 1 1 0}

test ratio-range {N = 32 is beyond the divider} -body {
    fenring::loopbench::ratio_levels 32
} -returnCodes error -result {divider ratio must be 16 to 31, not '32'}

# band search on a stand-in sweep: 3 GHz in band 0 and 9% a band

proc stand_in {bands} {
    set result [dict create]
    foreach band $bands {
        lappend ::swept $band
        dict set result $band 0.35 [expr {3e9 * pow(1.09, $band)}]
    }
    return $result
}

test search-same-band {the partial search finds the band that the full search finds} -setup {
    rename fenring::vcoband::sweep real_sweep
    proc fenring::vcoband::sweep {corner dir name bands voltages} {
        return [stand_in $bands]
    }
} -body {
    set middle {}
    for {set band 0} {$band < 16} {incr band} {
        lappend middle [expr {3e9 * pow(1.09, $band)}]
    }
    set result {}
    foreach target {4.0e9 5.0e9 6.0e9} {
        set ::swept {}
        set found [fenring::loopbench::search_band {vdd 0.7} . $target]
        lappend result [expr {$found == [lindex [fenring::vcoband::search $middle $target] 0]}] [expr {[llength $::swept] < 10}]
    }
    set result
} -cleanup {
    rename fenring::vcoband::sweep {}
    rename real_sweep fenring::vcoband::sweep
} -result {1 1 1 1 1 1}

test search-dead-band {a band that does not run fails} -setup {
    rename fenring::vcoband::sweep real_sweep
    proc fenring::vcoband::sweep {corner dir name bands voltages} {
        set result [stand_in $bands]
        dict set result [lindex $bands 0] 0.35 ""
        return $result
    }
} -body {
    fenring::loopbench::search_band {vdd 0.7} . 5e9
} -cleanup {
    rename fenring::vcoband::sweep {}
    rename real_sweep fenring::vcoband::sweep
} -returnCodes error -match glob -result {band * does not run at mid-window*}

# netlist includes

test includes-expanded {an included file replaces its include line} -body {
    set here [pwd]
    cd $cases
    set text [fenring::loopbench::expand_includes ".include \"include_top.sp\"\n"]
    cd $here
    list [regexp -line {^C1 vc1 vss} $text] [regexp -line {^R1 a vss 1k} $text] [regexp -line {^\.include} $text]
} -result {1 1 0}

test includes-missing {a missing file fails} -body {
    fenring::loopbench::expand_includes ".include /nonexistent/lpf.sp\n"
} -returnCodes error -result {cannot read the included netlist /nonexistent/lpf.sp}

# alignment of the reference to an open-loop start

test alignment-known {reference 50 ps ahead of the edge after the release, release half a period after the third} -body {
    set start [dict create divider {1.2e-9 2.0e-9 4.5e-9 8.5e-9 12.5e-9 16.5e-9} index 2 ref_first 1.032e-9 frequency 5e9]
    lassign [fenring::loopbench::alignment $start 50e-12] ref_delay release
    # the pin delay is 22 ps beyond the 10 ps half edge, so the source starts 50 + 22 + 10 ps early
    list [format %.4g $ref_delay] [format %.4g $release]
} -result {4.418e-09 1.45e-08}

test alignment-drift {a divider 2 ps fast a cycle moves the reference by the drift up to the release} -body {
    set start [dict create divider {1.2e-9 2.0e-9 4.5e-9 8.498e-9 12.496e-9 16.494e-9} index 2 ref_first 1.032e-9 frequency 5e9]
    lassign [fenring::loopbench::alignment $start 50e-12] ref_delay release
    list [format %.5g $ref_delay] [format %.5g $release]
} -result {4.412e-09 1.4496e-08}

test alignment-short {a start without the edge after the release fails} -body {
    set start [dict create divider {1.2e-9 2.0e-9 4.5e-9 8.5e-9 12.5e-9} index 2 ref_first 1.032e-9 frequency 5e9]
    fenring::loopbench::alignment $start 50e-12
} -returnCodes error -match glob -result {alignment: 5 divider edges*}

# vctrl correction on a stand-in start: the IP runs 1% slow at the preset and its gain is
# 60% of the sweep's

proc stand_in_start {corner preset ratio dir name {hold 0}} {
    lappend ::starts $name
    set frequency [expr {5e9 * (0.99 + 0.6 * 0.8 * ([dict get $preset vctrl] - 0.35))}]
    return [dict create divider {} index 0 ref_first 0 frequency $frequency]
}

test correction-retry {a start left off by the sweep's gain is corrected once more} -setup {
    rename fenring::loopbench::open_start real_open_start
    rename stand_in_start fenring::loopbench::open_start
} -body {
    set ::starts {}
    set preset [dict create target 5e9 gain 0.8 vctrl 0.35]
    lassign [fenring::loopbench::aligned_start {} $preset 20 . check] preset start
    list $::starts [expr {abs([dict get $start frequency] / 5e9 - 1.0) < 1e-9}] [format %.5f [dict get $preset vctrl]]
} -cleanup {
    rename fenring::loopbench::open_start stand_in_start
    rename real_open_start fenring::loopbench::open_start
} -result {{check_probe check_open check_retry} 1 0.37083}

test correction-once {a start within 0.1% is kept} -setup {
    rename fenring::loopbench::open_start real_open_start
    proc fenring::loopbench::open_start {corner preset ratio dir name {hold 0}} {
        lappend ::starts $name
        return [dict create divider {} index 0 ref_first 0 frequency [expr {5e9 * (0.99 + 0.8 * ([dict get $preset vctrl] - 0.35))}]]
    }
} -body {
    set ::starts {}
    lassign [fenring::loopbench::aligned_start {} [dict create target 5e9 gain 0.8 vctrl 0.35] 20 . check] preset start
    list $::starts [format %.5f [dict get $preset vctrl]]
} -cleanup {
    rename fenring::loopbench::open_start {}
    rename real_open_start fenring::loopbench::open_start
} -result {{check_probe check_open} 0.36250}

# free-running frequency over the check window

proc divider_edges {start period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$start + $index * $period}]
    }
    return $edges
}

test window-known {4 ns divider periods at N = 20 give 5 GHz, from the edges inside the window} -body {
    lassign [fenring::loopbench::window_frequency [divider_edges 1e-9 4e-9 12] 20 10e-9 40e-9] frequency first last
    list [format %.6g $frequency] [format %.3g $first] [format %.3g $last]
} -result {5e+09 1.3e-08 3.7e-08}

test window-doubled {periods of 8 ns give half the frequency} -body {
    format %.6g [lindex [fenring::loopbench::window_frequency [divider_edges 1e-9 8e-9 12] 20 0 80e-9] 0]
} -result 2.5e+09

test window-drift {a falling frequency is averaged over the window alone} -body {
    set edges {0}
    set period 4.0e-9
    for {set index 0} {$index < 14} {incr index} {
        set period [expr {$period * 1.001}]
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    set early [lindex [fenring::loopbench::window_frequency $edges 20 0 20e-9] 0]
    set late [lindex [fenring::loopbench::window_frequency $edges 20 30e-9 60e-9] 0]
    expr {$late < $early}
} -result 1

test window-one-period {one whole period in the window is enough} -body {
    format %.6g [lindex [fenring::loopbench::window_frequency [divider_edges 1e-9 4e-9 12] 20 10e-9 19e-9] 0]
} -result 5e+09

test window-short {a window without a whole period fails} -body {
    fenring::loopbench::window_frequency [divider_edges 1e-9 4e-9 12] 20 10e-9 16e-9
} -returnCodes error -result {window_frequency: 1 divider edges from 10e-9 to 16e-9, at least 2 needed}

test window-garbled {a divider edge that is not a number fails} -body {
    fenring::loopbench::window_frequency {1e-9 5e-9 nan? 13e-9} 20 0 20e-9
} -returnCodes error -result {window_frequency: divider edge 'nan?' is not a number}

test window-order {divider edges out of order fail} -body {
    fenring::loopbench::window_frequency {1e-9 9e-9 5e-9 13e-9} 20 0 20e-9
} -returnCodes error -result {window_frequency: divider edges out of order at 5e-9}

test window-reversed {a window that ends before it starts fails} -body {
    fenring::loopbench::window_frequency [divider_edges 1e-9 4e-9 12] 20 40e-9 10e-9
} -returnCodes error -result {window_frequency: no window from '40e-9' to '10e-9'}

test phase-loop-model-and-state {the phase-domain loop names its model and carries the state lines only when given} -body {
    set bare [fenring::loopbench::phase_loop first]
    set loaded [fenring::loopbench::phase_loop second "cx x 0 1f\n"]
    list [regexp -all {Nosc vctrl phased x y vdd 0 first\ncphased} $bare] [regexp -all {\ncx } $bare] \
        [regexp -all {Nosc vctrl phased x y vdd 0 second\ncx x 0 1f\ncphased} $loaded] \
        [regexp -all {\n(xpfd|xcp|xlpf|xvset|Nsq1p|Nsq2n|cfdiv) } "\n$bare"]
} -result {1 0 1 7}

test aligned-retry {a corrected start still more than 0.1% off calls for a third start at the slope between the two} -setup {
    rename fenring::loopbench::open_start real_open_start
    proc fenring::loopbench::open_start {corner preset ratio dir name} {
        lappend ::starts $name
        set frequency [expr {5e9 * (0.99 + 0.6 * 0.8 * ([dict get $preset vctrl] - 0.35))}]
        return [dict create divider {} index 0 ref_first 0 frequency $frequency]
    }
} -body {
    set ::starts {}
    lassign [fenring::loopbench::aligned_start {} [dict create target 5e9 gain 0.8 vctrl 0.35] 20 . check] preset start
    list $::starts [format %.5f [dict get $preset vctrl]] [format %.6g [dict get $start frequency]]
} -cleanup {
    rename fenring::loopbench::open_start {}
    rename real_open_start fenring::loopbench::open_start
} -result {{check_probe check_open check_retry} 0.37083 5e+09}

# final window of the settling run against the 500 ns of the lock rows

test window-start-known {a 1.2 us run judged by its last 200 ns starts its window at 1.0 us} -body {
    format %.4g [fenring::loopbench::window_start 1.2e-6 200e-9 500e-9]
} -result 1e-06

test window-start-at-limit {a window starting at the limit is kept} -body {
    format %.4g [fenring::loopbench::window_start 700e-9 200e-9 500e-9]
} -result 5e-07

test window-start-early {the run of 460 ns with its last 100 ns is refused} -body {
    fenring::loopbench::window_start 460e-9 100e-9 500e-9
} -returnCodes error -result {the final window starts 360 ns after the release, before the 500 ns limit of the lock rows}

test window-start-too-long {a window longer than the run fails} -body {
    fenring::loopbench::window_start 460e-9 600e-9 0
} -returnCodes error -match glob -result {window_start: a final window of 600e-9 s does not fit*}

test window-start-garbled {a garbled closed-loop time fails} -body {
    fenring::loopbench::window_start 1.2u 200e-9 500e-9
} -returnCodes error -result {window_start: closed-loop time '1.2u' is not a number}

test window-start-missing {a missing limit fails} -body {
    fenring::loopbench::window_start 1.2e-6 200e-9 {}
} -returnCodes error -result {window_start: limit '' is not a number}

cleanupTests
