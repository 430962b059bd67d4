#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl loopbench.tcl]
source [file join $root tcl powercheck.tcl]

set power_ratio 24
set power_target [expr {$power_ratio * 250e6}]

# The reference is released 60 ps off the divider, in the direction in which the
# free-running divider drifts, so that without a working pump the error only grows.
# The bound of 45 ps lies 15 ps inside that, and at tt the loop takes the error from
# 60 to 19 ps in the twelve cycles before the supply is averaged, while a dead pump
# drifts to 75 ps (power-lock-check.md, power-dead-pump.md).
set release_step 60e-12
set phase_bound 45e-12
set settle_cycles 12
set average_cycles 10
set frequency_limit_pct 0.1

proc power_main {} {
    global root power_ratio power_target release_step phase_bound settle_cycles average_cycles frequency_limit_pct
    set period $fenring::loopbench::ref_period
    set corner [fenring::spice::corner]
    set vdd [dict get $corner vdd]
    set dir [fenring::vcoband::run_dir power $corner]
    set preset [fenring::loopbench::presets $corner $dir $power_target]
    lassign [fenring::loopbench::aligned_start $corner $preset $power_ratio $dir power] preset start
    puts [format "preset: N %d, band %d, trim %d, vctrl %.4f V, gain %.3f per volt" $power_ratio \
        [dict get $preset band] [dict get $preset trim] [dict get $preset vctrl] [dict get $preset gain]]

    # reference stepped against the divider, pump released after the open-loop start
    lassign [fenring::powercheck::drift [dict get $start divider] [dict get $start index] $period] drift steady
    lassign [fenring::loopbench::alignment $start [expr {$drift * $release_step}]] ref_delay release
    puts [format "free-running offset %.4f%%, %.4f%% after the first steady period, reference step %.0f ps at the release" \
        [expr {100.0 * ([dict get $start frequency] / $power_target - 1.0)}] [expr {100.0 * ($period / $steady - 1.0)}] \
        [expr {$drift * $release_step * 1e12}]]
    set from [expr {$release + $settle_cycles * $period}]
    set to [expr {$from + $average_cycles * $period}]
    set stop [expr {$to + 0.1e-9}]
    set measures [format "meas tran supply avg i(vdd) from=%.6g to=%.6g\nmeas tran level avg v(vdd) from=%.6g to=%.6g\n" \
        $from $to $from $to]
    set log [fenring::spice::run $dir power \
        [fenring::loopbench::whole_deck $corner $preset $power_ratio $release $ref_delay $stop power $measures]]
    set values [fenring::spice::values $log {supply level}]

    # the figure is the 6.0 GHz one only when the loop is locked over the window
    lassign [fenring::loopbench::waveforms [file join $dir power.txt]] times ref fdiv vctrl vc1 clock
    set clock_edges [fenring::loopbench::rising $times $clock $vdd]
    set lock [fenring::powercheck::judge [fenring::loopbench::rising $times $ref $vdd] \
        [fenring::loopbench::rising $times $fdiv $vdd] $clock_edges $power_ratio $from $to $phase_bound]
    puts "output edges in the divider periods of the window: [join [dict get $lock counts] { }]"
    puts "phase errors in the window (ps): [join [lmap pair [dict get $lock errors] {format %.2f [expr {[lindex $pair 1] * 1e12}]}] { }]"
    if {[dict get $lock worst] ne ""} {
        puts [format "lock_worst_ps = %.2f" [expr {[dict get $lock worst] * 1e12}]]
    }
    if {![dict get $lock ok]} {
        error "the loop was not locked while the power was averaged: [join [dict get $lock failures] {; }]"
    }
    set edges [lmap edge $clock_edges {expr {$edge >= $from && $edge <= $to ? $edge : [continue]}}]
    set frequency [fenring::measure::frequency $edges]
    set offset [expr {100.0 * ($frequency / $power_target - 1.0)}]
    puts [format "freq_ghz = %.5f" [expr {$frequency / 1e9}]]
    puts [format "freq_offset_pct = %.4f" $offset]
    if {abs($offset) > $frequency_limit_pct} {
        error [format "the output ran at %.4f GHz, not 6.0 GHz, while the power was averaged" [expr {$frequency / 1e9}]]
    }
    puts [format "power_mw = %.4f" [expr {-[dict get $values supply] * [dict get $values level] * 1e3}]]
    puts [format "power_cpu_s = %.0f" [fenring::spice::cpu_seconds]]
}

# the power row is held at the typical corner, and the whole-loop runs cost 11 CPU-minutes,
# so the other corners report the area estimate alone
set corner_name [dict get [fenring::spice::corner] name]
if {$corner_name ne "tt"} {
    puts "supply runs skipped at $corner_name: the power row holds at tt"
} elseif {[catch power_main message]} {
    puts stderr "power bench failed: $message"
    exit 1
}
if {[catch {exec tclsh [file join $root benches area.tcl]} message]} {
    puts stderr "power bench failed: $message"
    exit 1
}
puts $message
