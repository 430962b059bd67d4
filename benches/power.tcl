#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl loopbench.tcl]

set power_ratio 24
set power_target [expr {$power_ratio * 250e6}]

# the supply is averaged over whole reference cycles once the pump has run for two
set settle_cycles 2
set average_cycles 10
set frequency_limit_pct 0.1

proc power_main {} {
    global root power_ratio power_target settle_cycles average_cycles frequency_limit_pct
    set period $fenring::loopbench::ref_period
    set corner [fenring::spice::corner]
    set vdd [dict get $corner vdd]
    set dir [fenring::vcoband::run_dir power $corner]
    set preset [fenring::loopbench::presets $corner $dir $power_target]
    lassign [fenring::loopbench::aligned_start $corner $preset $power_ratio $dir power] preset start
    puts [format "preset: N %d, band %d, trim %d, vctrl %.4f V, gain %.3f per volt" $power_ratio \
        [dict get $preset band] [dict get $preset trim] [dict get $preset vctrl] [dict get $preset gain]]

    # reference aligned to the divider, pump released after the open-loop start
    lassign [fenring::loopbench::alignment $start 0.0] ref_delay release
    set from [expr {$release + $settle_cycles * $period}]
    set to [expr {$from + $average_cycles * $period}]
    set stop [expr {$to + 0.1e-9}]
    set measures [format "meas tran supply avg i(vdd) from=%.6g to=%.6g\nmeas tran level avg v(vdd) from=%.6g to=%.6g\n" \
        $from $to $from $to]
    set log [fenring::spice::run $dir power \
        [fenring::loopbench::whole_deck $corner $preset $power_ratio $release $ref_delay $stop power $measures]]
    set values [fenring::spice::values $log {supply level}]

    # the figure is the 6.0 GHz one only when the loop holds that frequency
    lassign [fenring::loopbench::waveforms [file join $dir power.txt]] times ref fdiv vctrl vc1 clock
    set edges {}
    foreach edge [fenring::loopbench::rising $times $clock $vdd] {
        if {$edge >= $from && $edge <= $to} {
            lappend edges $edge
        }
    }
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
