package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pumpspur.tcl]
source [file join $root tcl pumpcheck.tcl]
source [file join $root tcl mismatch.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# charges of a pump of gain amperes (dn amperes for a lagging reference when given) and
# offset coulombs at the detector's offsets, the charge held at the offset within +-flat
proc charges {gain offset {flat 0} {dn ""}} {
    if {$dn eq ""} {
        set dn $gain
    }
    set result {}
    foreach step $::fenring::mismatch::offsets {
        set phase [expr {$step * 1e-12}]
        if {abs($phase) <= $flat} {
            set phase 0.0
        } elseif {$phase > 0} {
            set phase [expr {$phase - $flat}]
        } else {
            set phase [expr {$phase + $flat}]
        }
        lappend result [expr {$offset + ($phase > 0 ? $gain : $dn) * $phase}]
    }
    return $result
}

proc seconds {} {
    return [lmap step $::fenring::mismatch::offsets {expr {$step * 1e-12}}]
}

# signoff's netlist stands in for ip/ while a test runs
proc with_netlist {path script} {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) $path
    set code [catch {uplevel 1 $script} result options]
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    return -options $options $result
}

# seeds and alter lines

test alters-known {each device gets its draw on one alter line, in the order given} -body {
    fenring::mismatch::alters {xpfd nmp1 xcp nsw1} {xcp.nsw1 -0.02 xpfd.nmp1 0.0123456789}
} -result "alter @n.xpfd.nmp1\[delvtrand\]=0.0123457\nalter @n.xcp.nsw1\[delvtrand\]=-0.02\n"

test alters-missing {a device without a draw fails} -body {
    fenring::mismatch::alters {xpfd nmp1 xcp nsw1} {xpfd.nmp1 0.01}
} -returnCodes error -match glob -result {*xcp.nsw1*}

test seed-nominal {seed 0 sets every offset to zero} -body {
    fenring::mismatch::seed_alters {xvco.xring np1 xvco.xbias ntap1} 0
} -result "alter @n.xvco.xring.np1\[delvtrand\]=0\nalter @n.xvco.xbias.ntap1\[delvtrand\]=0\n"

test seed-draws {a seed's alter lines carry its draws of 20 mV, another seed other draws} -body {
    set devices {xpfd nmp1 xcp nsw1 xcp nsw2}
    set expected [fenring::mismatch::alters $devices [fenring::mismatch::draws 7 {xpfd.nmp1 xcp.nsw1 xcp.nsw2} 0.02]]
    list [expr {[fenring::mismatch::seed_alters $devices 7] eq $expected}] \
        [expr {[fenring::mismatch::seed_alters $devices 8] ne $expected}]
} -result {1 1}

test next-known {the first two outputs of splitmix64 from state zero} -body {
    lassign [fenring::mismatch::next 0] first state
    lassign [fenring::mismatch::next $state] second
    list [format %llX $first] [format %llX $second]
} -result {E220A8397B1DCDAF 6E789E6AA1B965F4}

test draws-known {the first draws of seed 1, to the microvolt} -body {
    lmap value [dict values [fenring::mismatch::draws 1 {a b c} 0.02]] {format %.6f $value}
} -result {-0.000685 -0.050001 0.001754}

test draws-seeds {each of the first devices spreads by 20 mV over 400 seeds, with a mean near zero} -body {
    set names {d0 d1 d2 d3 d4}
    set sums [dict create]
    for {set seed 1} {$seed <= 400} {incr seed} {
        dict for {name value} [fenring::mismatch::draws $seed $names 0.02] {
            dict lappend sums $name $value
        }
    }
    set result {}
    foreach name $names {
        set values [dict get $sums $name]
        set mean [expr {[tcl::mathop::+ {*}$values] / 400.0}]
        set square [expr {[tcl::mathop::+ {*}[lmap value $values {expr {$value * $value}}]] / 400.0}]
        lappend result [expr {abs($mean) < 0.003 && abs(sqrt($square) - 0.02) < 0.003}]
    }
    set result
} -result {1 1 1 1 1}

test draws-sigma {2000 devices of one seed spread by 20 mV} -body {
    set names {}
    for {set index 0} {$index < 2000} {incr index} {
        lappend names n$index
    }
    set sum 0.0
    foreach value [dict values [fenring::mismatch::draws 3 $names 0.02]] {
        set sum [expr {$sum + $value * $value}]
    }
    near [expr {sqrt($sum / 2000)}] 0.02 0.002
} -result 1

test draws-sign {ten seeds do not all draw one sign for any of the first twenty devices} -body {
    set names [lmap index [lrepeat 20 0] {incr ::count}]
    set signs [dict create]
    foreach seed {1 2 3 4 5 6 7 8 9 10} {
        dict for {name value} [fenring::mismatch::draws $seed $names 0.02] {
            dict lappend signs $name [expr {$value > 0}]
        }
    }
    lsort -unique [lmap name $names {expr {[tcl::mathop::+ {*}[dict get $signs $name]] % 10 != 0}}]
} -setup {
    set ::count 0
} -result 1

test draws-garbled {a sigma that is not a number fails} -body {
    fenring::mismatch::draws 1 {a} 20m
} -returnCodes error -match glob -result {*sigma is not a number*}

test seed-garbled {a seed that is not a whole number fails} -body {
    fenring::mismatch::seed_alters {xpfd nmp1} 2.5
} -returnCodes error -match glob -result {seed must be a positive integer*}

test devices-instances {devices of each instance, from the netlist that signoff names} -body {
    with_netlist [file join $cases pump_cells.spice] {
        fenring::mismatch::devices {xpfd pfd xcp cp}
    }
} -result {xpfd nmp1 xcp nsw1 xcp nsw2}

test devices-none {a cell with no devices in the netlist fails} -body {
    with_netlist [file join $cases pump_cells.spice] {
        fenring::mismatch::devices {xring ring}
    }
} -returnCodes error -match glob -result {no devices of ring in *}

test names-known {device names joined to their instance} -body {
    fenring::mismatch::names {xvco.xbank1 nsw0 xvco.xring nhead}
} -result {xvco.xbank1.nsw0 xvco.xring.nhead}

# worst of the seeds

test worst-min {the least value and its seed, in either order} -body {
    list [fenring::mismatch::worst_seed {3 31.5 7 28.2} min] [fenring::mismatch::worst_seed {7 28.2 3 31.5} min]
} -result {{7 28.2} {7 28.2}}

test worst-max {the largest value and its seed, in either order} -body {
    list [fenring::mismatch::worst_seed {3 31.5 7 28.2} max] [fenring::mismatch::worst_seed {7 28.2 3 31.5} max]
} -result {{3 31.5} {3 31.5}}

test worst-empty {no seeds fail} -body {
    fenring::mismatch::worst_seed {} min
} -returnCodes error -match glob -result {worst_seed: no seeds*}

test worst-garbled {a value that is not a number fails} -body {
    fenring::mismatch::worst_seed {1 28.2 2 2o.1} min
} -returnCodes error -match glob -result {*not a number*}

# pulse widths at zero phase error

test widths-known {a 41 ps up pulse and a 43 ps dn pulse} -body {
    lassign [fenring::mismatch::zero_widths {1.000e-9} {1.041e-9} {1.002e-9} {1.045e-9}] up dn
    list [near $up 41e-12 1e-16] [near $dn 43e-12 1e-16]
} -result {1 1}

test widths-leading-fall {a fall before the rise, the end of the previous pulse, is skipped} -body {
    lassign [fenring::mismatch::zero_widths {1.000e-9} {0.9e-9 1.041e-9} {1.002e-9} {1.045e-9}] up dn
    list [near $up 41e-12 1e-16] [near $dn 43e-12 1e-16]
} -result {1 1}

test widths-unended {a pulse that does not end in the cycle fails} -body {
    fenring::mismatch::zero_widths {1.000e-9} {1.041e-9} {1.002e-9} {0.9e-9}
} -returnCodes error -match glob -result {*dn pulse does not end*}

test widths-two-rises {two rises in the zero-error cycle fail} -body {
    fenring::mismatch::zero_widths {1.000e-9 2.0e-9} {1.041e-9 2.04e-9} {1.002e-9} {1.045e-9}
} -returnCodes error -match glob -result {*2 rising edges of up*}

test widths-missing {an output with no pulse fails} -body {
    fenring::mismatch::zero_widths {1.000e-9} {1.041e-9} {} {}
} -returnCodes error -match glob -result {*0 rising edges of dn*}

test widths-garbled {an edge time that is not a number fails} -body {
    fenring::mismatch::zero_widths {1.000e-9} {1.041e-9} {l.002e-9} {1.045e-9}
} -returnCodes error -match glob -result {*not a number*}

# dead zone

test dead-none {straight lines of 18 uA up and 12 uA down with an offset have no dead zone} -body {
    set result [fenring::mismatch::dead_zone [seconds] [charges 18e-6 2e-16 0 12e-6]]
    list [near [dict get $result up_gain] 18e-6 1e-12] [near [dict get $result dn_gain] 12e-6 1e-12] [dict get $result dead]
} -result {1 1 0.0}

test dead-sides {the up and dn gains come from their own sides, in either order of size} -body {
    set one [fenring::mismatch::dead_zone [seconds] [charges 36e-6 0 0 9e-6]]
    set two [fenring::mismatch::dead_zone [seconds] [charges 9e-6 0 0 36e-6]]
    list [near [dict get $one up_gain] 36e-6 1e-12] [near [dict get $one dn_gain] 9e-6 1e-12] \
        [near [dict get $two up_gain] 9e-6 1e-12] [near [dict get $two dn_gain] 36e-6 1e-12] \
        [dict get $one dead] [dict get $two dead]
} -result {1 1 1 1 0.0 0.0}

test dead-flat {charge held within +-5 ps is a dead zone of the two 5 ps steps about zero} -body {
    set result [fenring::mismatch::dead_zone [seconds] [charges 18e-6 1e-16 5e-12]]
    near [dict get $result dead] 10e-12 1e-16
} -result 1

test dead-order {the offsets may come in any order} -body {
    set pairs [lsort -real -index 0 -decreasing [lmap x [seconds] y [charges 18e-6 1e-16 5e-12] {list $x $y}]]
    near [dict get [fenring::mismatch::dead_zone [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]] dead] 10e-12 1e-16
} -result 1

test dead-backward {the 5 ps step into a charge below the one at zero counts as dead} -body {
    set charges [charges 18e-6 0]
    lset charges 4 [expr {-2e-16}]
    near [dict get [fenring::mismatch::dead_zone [seconds] $charges] dead] 5e-12 1e-16
} -result 1

test dead-bend {a flat step beyond a full step at zero is a bend, not a dead zone} -body {
    # -10 ps reads -0.12 fC in place of -0.18: the dn gain is 24 uA, the step to -5 ps is
    # 6 uA and the step at zero 18 uA
    set charges [charges 18e-6 0]
    lset charges 2 [expr {-1.2e-16}]
    set result [fenring::mismatch::dead_zone [seconds] $charges]
    list [dict get $result dead] [format %.3f [dict get $result near]]
} -result {0.0 0.750}

test dead-near {the least of the two steps at zero against its side's gain, in either order} -body {
    set one [charges 18e-6 0]
    lset one 3 [expr {-0.6e-16}]
    set two [charges 18e-6 0]
    lset two 4 [expr {0.6e-16}]
    lmap charges [list $one $two] {format %.3f [dict get [fenring::mismatch::dead_zone [seconds] $charges] near]}
} -result {0.667 0.667}

test dead-side-off {a pump side with no current is dead over its whole side} -body {
    near [dict get [fenring::mismatch::dead_zone [seconds] [charges 18e-6 0 0 0]] dead] 20e-12 1e-16
} -result 1

test dead-sign {charge that falls as the reference leads is dead throughout} -body {
    near [dict get [fenring::mismatch::dead_zone [seconds] [charges -18e-6 0]] dead] 40e-12 1e-16
} -result 1

test dead-no-zero {a transfer without the zero-error cycle fails} -body {
    fenring::mismatch::dead_zone {-20e-12 -10e-12 -5e-12 5e-12 10e-12 20e-12} {-4e-16 -2e-16 -1e-16 1e-16 2e-16 4e-16}
} -returnCodes error -match glob -result {*zero and two offsets on each side*}

test dead-short {offsets and charges of unequal length fail} -body {
    fenring::mismatch::dead_zone [seconds] [lrange [charges 18e-6 0] 1 end]
} -returnCodes error -match glob -result {*offsets against*}

test dead-garbled {a charge that is not a number fails} -body {
    set charges [charges 18e-6 0]
    lset charges 2 1.0e-l6
    fenring::mismatch::dead_zone [seconds] $charges
} -returnCodes error -match glob -result {*charge is not a number*}

test dead-twice {an offset given twice fails} -body {
    fenring::mismatch::dead_zone {0 5e-12 5e-12} {0 1e-16 1e-16}
} -returnCodes error -match glob -result {*given twice*}

# detector deck and its figures

test detector-deck {every seed alters every device, runs and writes its own waveforms, from an idle detector} -body {
    set deck [fenring::mismatch::detector_deck part [fenring::spice::corner tt] 0 0.35 {xpfd nmp1 xcp nsw1} {0 4}]
    list [regexp -all {alter @n\.\S+\[delvtrand\]} $deck] [regexp -all -line {^tran } $deck] \
        [regexp -all -line {^meas tran q4_\d+ } $deck] [regexp -line {^wrdata part_4\.txt v\(up\) v\(dn\)$} $deck] \
        [regexp {alter @n.xpfd.nmp1\[delvtrand\]=0\n} $deck] [regexp -line {^\.ic v\(xpfd\.yu\)=0\.70 v\(xpfd\.yd\)=0\.70$} $deck]
} -setup {
    proc ::fenring::spice::header {corner} {return "* header\n"}
    proc ::fenring::spice::netlist {names} {return "* netlist\n"}
} -cleanup {
    source [file join $root tcl spice.tcl]
} -result {4 2 7 1 1 1}

# a zero-error cycle with a 42 ps up pulse and a 45 ps dn pulse, crossings half way between samples
proc figures_case {dir charges} {
    set start [expr {$::fenring::pumpcheck::start + $::fenring::pumpcheck::period}]
    set f [open [file join $dir part_3.txt] w]
    foreach time [list 0 [expr {$start - 1e-12}] $start [expr {$start + 41e-12}] [expr {$start + 42e-12}] \
            [expr {$start + 44e-12}] [expr {$start + 45e-12}] [expr {$start + 2e-9}]] \
            up {0 0 0.7 0.7 0 0 0 0} dn {0 0 0.7 0.7 0.7 0.7 0 0} {
        puts $f [format "%.8e %.6f %.8e %.6f" $time $up $time $dn]
    }
    close $f
    set log [file join $dir part.log]
    set f [open $log w]
    set index 1
    foreach charge $charges {
        puts $f "q3_$index = $charge"
        incr index
    }
    close $f
    return $log
}

test figures-known {widths between the crossings of half supply, and the dead zone of the charges} -body {
    set dir [makeDirectory figures]
    set log [figures_case $dir [charges 18e-6 1e-16 5e-12]]
    set result [fenring::mismatch::detector_figures part [fenring::spice::corner tt] $dir $log 3]
    list [near [dict get $result up_width] 42e-12 1e-16] [near [dict get $result dn_width] 45e-12 1e-16] \
        [near [dict get $result dead] 10e-12 1e-16]
} -cleanup {
    removeDirectory figures
} -result {1 1 1}

test figures-missing-charge {a log without a cycle's charge fails} -body {
    set dir [makeDirectory figures]
    set log [figures_case $dir [lrange [charges 18e-6 0] 0 end-1]]
    fenring::mismatch::detector_figures part [fenring::spice::corner tt] $dir $log 3
} -cleanup {
    removeDirectory figures
} -returnCodes error -match glob -result {no value of q3_7*}

test figures-missing-waveform {a seed without its waveform file fails} -body {
    set dir [makeDirectory figures]
    set log [figures_case $dir [charges 18e-6 0]]
    file delete [file join $dir part_3.txt]
    fenring::mismatch::detector_figures part [fenring::spice::corner tt] $dir $log 3
} -cleanup {
    removeDirectory figures
} -returnCodes error -match glob -result {*waveform file missing*}

# band steps

test steps-rising {sixteen rising bands have no step down, and the least step is 5 %} -body {
    set frequencies {}
    for {set band 0} {$band < 16} {incr band} {
        lappend frequencies [expr {3.0e9 * pow(1.08, $band)}]
    }
    lset frequencies 9 [expr {[lindex $frequencies 8] * 1.05}]
    list [fenring::mismatch::steps_down $frequencies] [format %.4f [fenring::mismatch::least_step $frequencies]]
} -result {{} 1.0500}

test steps-down {a band below the band beneath it is named} -body {
    fenring::mismatch::steps_down {3.0e9 3.3e9 3.2e9 3.5e9 3.5e9}
} -result {2 4}

test steps-order {the least step is found whichever of two steps comes first} -body {
    list [format %.4f [fenring::mismatch::least_step {1.0e9 1.05e9 1.155e9}]] \
        [format %.4f [fenring::mismatch::least_step {1.0e9 1.1e9 1.155e9}]]
} -result {1.0500 1.0500}

test steps-dead {a band where the ring does not run fails} -body {
    fenring::mismatch::steps_down {3.0e9 {} 3.5e9}
} -returnCodes error -match glob -result {*band 1 has no frequency*}

test steps-garbled {a frequency that is not a number fails} -body {
    fenring::mismatch::least_step {3.0e9 3.3e9 3.5e9x}
} -returnCodes error -match glob -result {*band 2 has no frequency*}

# tuning gain

test gain-known {200 MHz over +-20 mV is 5 GHz/V} -body {
    near [fenring::mismatch::gain 4.9e9 5.1e9 0.02] 5e9 1
} -result 1

test gain-swapped {points given the wrong way round read a negative gain} -body {
    near [fenring::mismatch::gain 5.1e9 4.9e9 0.02] -5e9 1
} -result 1

test gain-garbled {a frequency that is not a number fails} -body {
    fenring::mismatch::gain 4.9e9 {} 0.02
} -returnCodes error -match glob -result {*frequency above is not a number*}

test spread-known {gains of 0.9 and 1.1 of the nominal, in either order} -body {
    lmap spread [list [fenring::mismatch::spread_pct {4.5e9 5.5e9} 5e9] [fenring::mismatch::spread_pct {5.5e9 4.5e9} 5e9]] {
        lmap value $spread {format %.3f $value}
    }
} -result {{-10.000 10.000} {-10.000 10.000}}

test spread-whole {whole numbers are divided as real numbers} -body {
    lmap value [fenring::mismatch::spread_pct {9 11} 10] {format %.3f $value}
} -result {-10.000 10.000}

test spread-zero {a zero nominal fails} -body {
    fenring::mismatch::spread_pct {4.5e9} 0
} -returnCodes error -match glob -result {*nominal is zero*}

# failed calibrations

test cal-fail-count-known {three seeds and the nominal fail at N = 16, one at N = 24} -body {
    set failed {16 {3 0 4 7} 24 {5}}
    list [fenring::mismatch::cal_fail_count $failed 16] [fenring::mismatch::cal_fail_count $failed 24]
} -result {{3 1} {1 0}}

test cal-fail-count-none {a ratio with no failed seed counts none} -body {
    fenring::mismatch::cal_fail_count {16 {3}} 24
} -result {0 0}

test cal-fail-count-twice {a seed that fails twice at one ratio counts once} -body {
    fenring::mismatch::cal_fail_count {16 {3 3 4}} 16
} -result {2 0}

test cal-fail-count-garbled {a seed that is no number fails} -body {
    fenring::mismatch::cal_fail_count {16 {3 x}} 16
} -returnCodes error -match glob -result {*'x' is not a seed*}

test calibration-failed-caught {a refused end band counts as a failed calibration} -body {
    proc refuse {} {
        return -code error -errorcode {FENRING CAL_FAIL} "cal_fail: band 0 counts 145"
    }
    list [fenring::mismatch::calibration_failed refuse message] $message
} -cleanup {
    rename refuse {}
} -result {1 {cal_fail: band 0 counts 145}}

test calibration-failed-passes {a calibration that works returns its result} -body {
    set target 4.0e9
    list [fenring::mismatch::calibration_failed {expr {$target / 1e9}} value] $value
} -result {0 4.0}

test calibration-failed-other {any other error passes on} -body {
    fenring::mismatch::calibration_failed {error "band 3 does not run at 0.15 V"} message
} -returnCodes error -result {band 3 does not run at 0.15 V}

cleanupTests
