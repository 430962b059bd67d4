package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pumpspur.tcl]
source [file join $root tcl pumpcheck.tcl]
source [file join $root tcl mismatch.tcl]
source [file join $root tcl tuning.tcl]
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

test seed-draws {a seed's alter lines carry its draws of 20 mV in the pump bench's order, another seed other draws} -body {
    set devices [fenring::mismatch::devices {xpfd pfd xcp cp}]
    set expected [fenring::mismatch::alters $devices [fenring::mismatch::draws 7 [fenring::mismatch::names $devices] 0.02]]
    list [expr {[fenring::mismatch::seed_alters $devices 7] eq $expected}] \
        [expr {[fenring::mismatch::seed_alters $devices 8] ne $expected}]
} -result {1 1}

test seed-same-device {a device draws the same offset alone, in another list and in either order} -body {
    set ring [fenring::mismatch::devices {xvco.xring ring}]
    set ladder [fenring::mismatch::devices {xvset vset}]
    set alone [fenring::mismatch::seed_alters [lrange $ring 0 1] 3]
    set first [lindex [split [fenring::mismatch::seed_alters [concat $ring $ladder] 3] \n] 0]
    set last [lindex [split [fenring::mismatch::seed_alters [concat $ladder $ring] 3] \n] [expr {[llength $ladder] / 2}]]
    list [expr {$alone eq "$first\n"}] [expr {$alone eq "$last\n"}]
} -result {1 1}

test seed-independent {the first devices of the oscillator and of the detector draw apart} -body {
    set pfd [fenring::mismatch::devices {xpfd pfd}]
    set bias [fenring::mismatch::devices {xvco.xbias vco_bias}]
    set result {}
    foreach seed {1 2 3} {
        set a [lindex [regexp -inline {=(\S+)} [fenring::mismatch::seed_alters [lrange $pfd 0 1] $seed]] 1]
        set b [lindex [regexp -inline {=(\S+)} [fenring::mismatch::seed_alters [lrange $bias 0 1] $seed]] 1]
        lappend result [expr {$a != $b}]
    }
    set result
} -result {1 1 1}

test seed-unknown-device {a device outside the loop's drawn blocks fails} -body {
    fenring::mismatch::seed_alters {xdiv nff1} 2
} -returnCodes error -match glob -result {*xdiv.nff1 is not a drawn device*}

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

# the detector's bias cell, defined in the detector's netlist and drawn last

test bias-cell-host {the bias cell's device is read from the detector's netlist} -body {
    fenring::mismatch::devices {xpfd.xbias pfd_bias}
} -result {xpfd.xbias nb}

test bias-cell-last {the detector's bias cell draws after every older device, which keep their draws, and before the tune cell} -body {
    set older [fenring::mismatch::names [fenring::mismatch::devices {xpfd pfd xcp cp xvset vset}]]
    set before [fenring::mismatch::draws 4 $older 0.02]
    set stream [fenring::mismatch::stream 4]
    set kept 1
    foreach name $older {
        if {[dict get $stream $name] != [dict get $before $name]} {
            set kept 0
        }
    }
    list $kept [lindex [dict keys $stream] end-1] [expr {abs([dict get $stream xpfd.nms] - 0.02746) < 1e-5}]
} -result {1 xpfd.xbias.nb 1}

test tune-cell-last {the transconductor's lvt cell draws last, and the devices before it keep their draws} -body {
    set older [fenring::mismatch::names [fenring::mismatch::devices {xpfd pfd xcp cp xvset vset xvco.xbias vco_bias
        xvco.xring ring xvco.xbank1 bank xvco.xbank2 bank xvco.xbank3 bank xpfd.xbias pfd_bias}]]
    set before [fenring::mismatch::draws 7 $older 0.02]
    set stream [fenring::mismatch::stream 7]
    set kept 1
    foreach name $older {
        if {[dict get $stream $name] != [dict get $before $name]} {
            set kept 0
        }
    }
    list $kept [expr {[dict size $stream] - [llength $older]}] [lindex [dict keys $stream] end] \
        [expr {[dict get $stream xvco.xbias.xtune.ntune_nl] != [dict get $stream xpfd.xbias.nb]}]
} -result {1 1 xvco.xbias.xtune.ntune_nl 1}

test oscillator-blocks {the oscillator's instances are all drawn, the tune cell among them} -body {
    set devices [fenring::mismatch::devices $fenring::mismatch::oscillator]
    set alters [fenring::mismatch::seed_alters $devices 3]
    list [expr {[llength [split [string trim $alters] \n]] == [llength $devices] / 2}] [string match *xvco.xbias.xtune.ntune_nl* $alters]
} -result {1 1}

test oscillator-from-stream {the oscillator's list is the stream's vco instances, in the stream's order} -body {
    set fenring::mismatch::oscillator
} -result {xvco.xbias vco_bias xvco.xring ring xvco.xbank1 bank xvco.xbank2 bank xvco.xbank3 bank xvco.xbias.xtune vco_tune}

test tune-cell-hosted {the lvt cell is read from the bias netlist, with its one device} -body {
    fenring::mismatch::devices {xvco.xbias.xtune vco_tune}
} -result {xvco.xbias.xtune ntune_nl}

# crossings of the detector part

test crossing-known {ss moved to -40 C and 0.665 V keeps its process and passives} -body {
    set corner [fenring::mismatch::crossing [fenring::spice::corner ss] {temp=-40 vdd=0.665}]
    list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
        [dict get $corner rscale] [dict get $corner cwire]
} -result {ss_temp-40_vdd0.665 ss -40 0.665 1.2 1.5e-16}

test crossing-order {the later of two settings of one name holds} -body {
    set corner [fenring::mismatch::crossing [fenring::spice::corner ff] {temp=125 temp=-40}]
    dict get $corner temp
} -result -40

test crossing-none {no settings leave the corner as it is} -body {
    expr {[fenring::mismatch::crossing [fenring::spice::corner tt] {}] eq [fenring::spice::corner tt]}
} -result 1

test crossing-unknown {a setting the corner does not have fails} -body {
    fenring::mismatch::crossing [fenring::spice::corner tt] {process=nokit}
} -returnCodes error -match glob -result {crossing: 'process=nokit' is not*}

test crossing-garbled {a value that is not a number fails} -body {
    fenring::mismatch::crossing [fenring::spice::corner tt] {vdd=0.6.5}
} -returnCodes error -match glob -result {crossing: vdd is not a number*}

test crossing-bare {a name without a value fails} -body {
    fenring::mismatch::crossing [fenring::spice::corner tt] {temp}
} -returnCodes error -match glob -result {crossing: 'temp' is not*}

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
    rename ::fenring::mismatch::stream ::fenring::mismatch::stream_kept
    proc ::fenring::mismatch::stream {seed} {return {xpfd.nmp1 0.01 xcp.nsw1 -0.01}}
} -cleanup {
    rename ::fenring::mismatch::stream {}
    rename ::fenring::mismatch::stream_kept ::fenring::mismatch::stream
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

# end bands at the final comparison's worst start

proc middle_with {first last} {
    set middle [list $first]
    for {set band 1} {$band < 15} {incr band} {
        lappend middle [expr {$first * pow(1.09, $band)}]
    }
    lappend middle $last
    return $middle
}

test counts-known {135.36 edges count 135 or 136, and exactly 135 edges count 135 alone} -body {
    list [fenring::mismatch::compare_counts 4.23e9 4.0e9] [fenring::mismatch::compare_counts 4.21875e9 4.0e9]
} -result {{135 136} {135 135}}

test counts-garbled {a frequency that is not a number fails, and so does a zero target} -body {
    list [catch {fenring::mismatch::compare_counts 4.2G 4e9}] [catch {fenring::mismatch::compare_counts 4.2e9 0}]
} -result {1 1}

test end-band-worst-phase {band 0 at 4.23 GHz passes on its floor count and fails on the count of its worst start} -body {
    set middle [middle_with 4.23e9 15e9]
    list [catch {fenring::vcoband::end_band $middle 4.0e9 0}] \
        [fenring::mismatch::calibration_failed {fenring::mismatch::end_band $middle 4.0e9 0} message] $message
} -result {0 1 {cal_fail: band 0 counts 136 for 4.0000 GHz, more than 7 above 128, and the logic refuses it}}

test end-band-exact {band 0 whose edges fit 135 exactly in the window passes at every start} -body {
    fenring::mismatch::calibration_failed {fenring::mismatch::end_band [middle_with 4.21875e9 15e9] 4.0e9 0} message
} -result 0

test end-band-top {band 15 is judged at its floor count: 120.96 edges fail, 121.0 pass} -body {
    list [fenring::mismatch::calibration_failed {fenring::mismatch::end_band [middle_with 1e9 5.67e9] 6.0e9 15} message] \
        [fenring::mismatch::calibration_failed {fenring::mismatch::end_band [middle_with 1e9 5.671875e9] 6.0e9 15} message]
} -result {1 0}

test end-band-order {the worst start refuses band 0 whichever end of the counts is given first} -body {
    set result {}
    foreach frequency {4.23e9 4.2e9} {
        lappend result [fenring::mismatch::calibration_failed {fenring::mismatch::end_band [middle_with $frequency 15e9] 4.0e9 0} message]
    }
    foreach frequency {4.2e9 4.23e9} {
        lappend result [fenring::mismatch::calibration_failed {fenring::mismatch::end_band [middle_with $frequency 15e9] 4.0e9 0} message]
    }
    set result
} -result {1 0 0 1}

test search-worst-phase {the search refuses band 0 at 4.23 GHz for 4.0 GHz, and returns the band the plain search gives otherwise} -body {
    set refused [fenring::mismatch::calibration_failed {fenring::mismatch::search [middle_with 4.23e9 15e9] 4.0e9} found]
    set kept [fenring::mismatch::search [middle_with 4.0e9 15e9] 4.5e9]
    list $refused [expr {$kept eq [fenring::vcoband::search [middle_with 4.0e9 15e9] 4.5e9]}] [lindex $kept 0]
} -result {1 1 1}

test search-unmeasured {a band 0 not measured yet, as a partial search leaves it, is not judged} -body {
    set middle [middle_with 4.23e9 15e9]
    lset middle 0 0.0
    lindex [fenring::mismatch::search $middle 5.0e9] 0
} -result 2

# trim table's range, as the gain part applies it: counts at mid-window of exactly 128 leave
# the count difference equal to the swing of the other two counts
proc table_ends {} {
    set rows [fenring::tuning::read_trim_table $::fenring::tuning::trim_table]
    return [list [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 1}]] [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]]
}

test trim-range-ends {a count difference one below the table's first row or one above its last fails as a calibration, the ends themselves pass} -body {
    lassign [table_ends] least most
    set result {}
    foreach swing [list [expr {$least - 1}] $least $most [expr {$most + 1}]] {
        lappend result [fenring::mismatch::calibration_failed {fenring::tuning::trim_from_counts 200 128 [expr {200 + $swing}]} code]
    }
    set result
} -result {1 0 0 1}

test trim-range-order {the refused difference is caught whether it comes before or after one the table holds} -body {
    lassign [table_ends] least most
    set result {}
    foreach swings [list [list [expr {$least - 1}] $least] [list $least [expr {$least - 1}]]] {
        foreach swing $swings {
            lappend result [fenring::mismatch::calibration_failed {fenring::tuning::trim_from_counts 200 128 [expr {200 + $swing}]} code]
        }
    }
    set result
} -result {1 0 0 1}

# lock point on the tuning parabola

test lock-known {f = 4 GHz + 5 GHz/V (v - 0.35) + 2 GHz/V^2 (v - 0.35)^2 meets 4.5 GHz at 0.448 V with 5.39 GHz/V} -body {
    set voltages {0.2 0.35 0.5}
    set frequencies [lmap v $voltages {expr {4e9 + 5e9 * ($v - 0.35) + 2e9 * ($v - 0.35) ** 2}}]
    lassign [fenring::mismatch::lock_point $voltages $frequencies 4.5e9] vctrl gain
    set expected [expr {0.35 + (-5e9 + sqrt(25e18 + 8e9 * 0.5e9)) / 4e9}]
    list [near $vctrl $expected 1e-9] [near $gain [expr {5e9 + 4e9 * ($expected - 0.35)}] 1.0]
} -result {1 1}

test lock-straight {a straight curve of 3 GHz/V meets 4.3 GHz 0.1 V above the middle, the points in any order} -body {
    lassign [fenring::mismatch::lock_point {0.5 0.2 0.35} {4.45e9 3.55e9 4e9} 4.3e9] vctrl gain
    list [near $vctrl 0.45 1e-9] [near $gain 3e9 1.0]
} -result {1 1}

test lock-falling {a curve that does not rise through the target fails} -body {
    fenring::mismatch::lock_point {0.2 0.35 0.5} {4.45e9 4e9 3.55e9} 4.3e9
} -returnCodes error -match glob -result {*does not rise through 4.3000 GHz*}

# f = 5.5 GHz + 3.6 GHz/V * 0.1 V * sinh((v - 0.35 V) / 0.1 V), flattest at 0.35 V: the parabola
# through 0.2, 0.35 and 0.5 V reads 3.6 * 1.42 GHz/V at the lock there, the chord of +-20 mV
# 3.6 * 1.007
test lock-parabola-high {the parabola reads high where the curve flattens, and the local slope does not} -body {
    set voltages {0.2 0.35 0.5}
    set frequencies [lmap v $voltages {expr {5.5e9 + 3.6e8 * sinh(($v - 0.35) / 0.1)}}]
    lassign [fenring::mismatch::lock_point $voltages $frequencies 5.5e9] vctrl parabola
    set pair [lmap v {0.33 0.37} {list $v [expr {5.5e9 + 3.6e8 * sinh(($v - 0.35) / 0.1)}]}]
    lassign [fenring::measure::local_slope $pair 5.5e9] slope chord
    list [near $vctrl 0.35 1e-9] [expr {$parabola > 1.4 * 3.6e9}] [expr {abs($slope / 3.6e9 - 1) < 0.01}] [near $chord 0.35 1e-9]
} -result {1 1 1 1}

test lock-garbled {a frequency that is not a number fails, and so do two equal voltages} -body {
    list [catch {fenring::mismatch::lock_point {0.2 0.35 0.5} {4e9 x 5e9} 4.3e9}] \
        [catch {fenring::mismatch::lock_point {0.2 0.2 0.5} {4e9 4.2e9 5e9} 4.3e9}]
} -result {1 1}

# leading side

test zero-charge-known {1 uA more up over 40 ps and 2 uA less dn over 50 ps add 0.14 fC} -body {
    near [fenring::mismatch::zero_charge 0.5e-15 30e-6 30e-6 31e-6 28e-6 40e-12 50e-12] 0.64e-15 1e-21
} -result 1

test zero-charge-garbled {a width that is not a number fails} -body {
    fenring::mismatch::zero_charge 0 30e-6 30e-6 31e-6 28e-6 40p 50e-12
} -returnCodes error -match glob -result {*up width is not a number*}

test leading-sides {charge added at zero error leads with dn, charge removed with up, each at its own current} -body {
    lassign [fenring::mismatch::leading 0.6e-15 30e-6 20e-6] side phase
    lassign [fenring::mismatch::leading -0.6e-15 30e-6 20e-6] other other_phase
    list $side [near $phase -30e-12 1e-18] $other [near $other_phase 20e-12 1e-18]
} -result {dn 1 up 1}

test leading-zero-current {a side without current fails} -body {
    fenring::mismatch::leading 0.6e-15 30e-6 0
} -returnCodes error -match glob -result {*must be positive*}

# gain decks and their figures

test ladder-deck {every seed alters the ladder and reads each level in turn} -body {
    set deck [fenring::mismatch::ladder_deck [fenring::spice::corner tt] {xvset nsl1 xvset ntl} {0 5}]
    list [regexp -all {alter @n\.xvset\.\S+\[delvtrand\]} $deck] [regexp -all -line {^op$} $deck] \
        [regexp -line {^print l5_hi$} $deck] [regexp {alter vsel_lo dc=0\nalter vsel_mid dc=0.7\nalter vsel_hi dc=0\nop\nlet l0_mid} $deck]
} -setup {
    proc ::fenring::spice::header {corner} {return "* header\n"}
    proc ::fenring::spice::netlist {names} {return "* netlist\n"}
    rename ::fenring::mismatch::stream ::fenring::mismatch::stream_kept
    proc ::fenring::mismatch::stream {seed} {return {xvset.nsl1 0.01 xvset.ntl -0.01}}
} -cleanup {
    rename ::fenring::mismatch::stream {}
    rename ::fenring::mismatch::stream_kept ::fenring::mismatch::stream
    source [file join $root tcl spice.tcl]
} -result {4 6 1 1}

test held-currents-known {up from the branch current, dn with its sign turned} -body {
    set dir [makeDirectory held]
    set log [file join $dir held.log]
    set f [open $log w]
    puts $f "u3_0 = 3.0e-05\nd3_0 = -2.0e-05\nu3_1 = 3.1e-05\nd3_1 = -2.2e-05"
    close $f
    lmap pair [fenring::mismatch::held_currents $log 3 2] {lmap value $pair {format %.3g $value}}
} -cleanup {
    removeDirectory held
} -result {{3e-05 2e-05} {3.1e-05 2.2e-05}}

test held-currents-reversed {a dn current that flows out of the pump's up side fails} -body {
    set dir [makeDirectory held]
    set log [file join $dir held.log]
    set f [open $log w]
    puts $f "u3_0 = 3.0e-05\nd3_0 = 2.0e-05"
    close $f
    fenring::mismatch::held_currents $log 3 1
} -cleanup {
    removeDirectory held
} -returnCodes error -match glob -result {*held currents*}

test held-currents-missing {a point without its currents fails} -body {
    set dir [makeDirectory held]
    set log [file join $dir held.log]
    set f [open $log w]
    puts $f "u3_0 = 3.0e-05\nd3_0 = -2.0e-05"
    close $f
    fenring::mismatch::held_currents $log 3 2
} -cleanup {
    removeDirectory held
} -returnCodes error -match glob -result {no value of u3_1*}

test pulsed-deck {each seed runs at its own trim and vctrl after its alters} -body {
    set deck [fenring::mismatch::pulsed_deck part [fenring::spice::corner tt] {xpfd nmp1} {0 {5 0.3} 4 {12 0.41}}]
    list [regexp -all -line {^tran 1p \S+ 0 8p$} $deck] [regexp -all -line {^meas tran p4_\d+ } $deck] \
        [regexp {alter vtrim0 dc=0.7\nalter vtrim1 dc=0.0\nalter vtrim2 dc=0.7\nalter vtrim3 dc=0.0\nalter vvc dc=0.300000} $deck] \
        [regexp {alter vtrim0 dc=0.0\nalter vtrim1 dc=0.0\nalter vtrim2 dc=0.7\nalter vtrim3 dc=0.7\nalter vvc dc=0.410000} $deck] \
        [regexp -line {^wrdata part_4\.txt v\(up\) v\(dn\)$} $deck]
} -setup {
    proc ::fenring::spice::header {corner} {return "* header\n"}
    proc ::fenring::spice::netlist {names} {return "* netlist\n"}
    rename ::fenring::mismatch::stream ::fenring::mismatch::stream_kept
    proc ::fenring::mismatch::stream {seed} {return {xpfd.nmp1 0.01}}
} -cleanup {
    rename ::fenring::mismatch::stream {}
    rename ::fenring::mismatch::stream_kept ::fenring::mismatch::stream
    source [file join $root tcl spice.tcl]
} -result {2 3 1 1 1}

test pulsed-figures-known {30 uA up and 20 uA dn from 100 ps steps, 42 and 45 ps pulses} -body {
    set dir [makeDirectory pulsed]
    figures_case $dir {}
    set f [open [file join $dir part.log] w]
    puts $f "p3_1 = 1e-16\np3_2 = [expr {1e-16 + 30e-6 * 100e-12}]\np3_3 = [expr {1e-16 - 20e-6 * 100e-12}]"
    close $f
    set result [fenring::mismatch::pulsed_figures part [fenring::spice::corner tt] $dir [file join $dir part.log] 3]
    list [near [dict get $result up] 30e-6 1e-12] [near [dict get $result dn] 20e-6 1e-12] [near [dict get $result zero] 1e-16 1e-24] \
        [near [dict get $result up_width] 42e-12 1e-16] [near [dict get $result dn_width] 45e-12 1e-16]
} -cleanup {
    removeDirectory pulsed
} -result {1 1 1 1 1}

test pulsed-figures-swapped {cycles with the reference ahead and behind swapped give no positive current, and fail} -body {
    set dir [makeDirectory pulsed]
    figures_case $dir {}
    set f [open [file join $dir part.log] w]
    puts $f "p3_1 = 1e-16\np3_2 = [expr {1e-16 - 20e-6 * 100e-12}]\np3_3 = [expr {1e-16 + 30e-6 * 100e-12}]"
    close $f
    fenring::mismatch::pulsed_figures part [fenring::spice::corner tt] $dir [file join $dir part.log] 3
} -cleanup {
    removeDirectory pulsed
} -returnCodes error -match glob -result {*pulsed currents*}

set python [file join $root build venv bin python3]
testConstraint venv [file executable $python]

test loop-figures-known {the first filter with half a period of sampling delay: 10.87 MHz and 1.51 dB; twice the current moves both} -constraints venv -body {
    set dir [makeDirectory loops]
    set filter {r 7e3 c1 15e-12 c2 0.75e-12}
    set found [fenring::mismatch::loop_figures $python {{a 20 2.5e9 50e-6 0} {b 20 2.5e9 100e-6 0}} $filter 250e6 [file join $dir loops.json]]
    lassign [dict get $found a] bandwidth peaking margin
    lassign [dict get $found b] doubled
    list [near $bandwidth 10.87e6 0.03e6] [near $peaking 1.51 0.01] [expr {$margin > 0}] [expr {$doubled > 1.5 * $bandwidth}]
} -cleanup {
    removeDirectory loops
} -result {1 1 1 1}

test loop-figures-unstable {twenty times the first filter's current leaves no phase margin, so no bandwidth or peaking} -constraints venv -body {
    set dir [makeDirectory loops]
    set found [fenring::mismatch::loop_figures $python {{a 20 2.5e9 1e-3 0}} {r 7e3 c1 15e-12 c2 0.75e-12} 250e6 [file join $dir loops.json]]
    lrange [dict get $found a] 0 1
} -cleanup {
    removeDirectory loops
} -result {none none}

test loop-figures-garbled {a gain that is not a number fails} -body {
    fenring::mismatch::loop_figures python3 {{a 20 2.5G 50e-6 0}} {r 7e3 c1 15e-12 c2 0.75e-12} 250e6 unused.json
} -returnCodes error -match glob -result {*kvco is not a number*}

# retries of a stalled deck

test shorter-step-known {every transient's largest step is cut, its first step and stop kept} -body {
    fenring::mismatch::shorter_step "* t\ntran 1p 3.2e-08 0 3p\nmeas tran q\ntran 1p 1e-08 0 8p\n" 1.5e-12
} -result "* t\ntran 1p 3.2e-08 0 1.5p\nmeas tran q\ntran 1p 1e-08 0 1.5p\n"

test shorter-step-none {a deck without a transient fails} -body {
    fenring::mismatch::shorter_step "* t\nop\n" 1e-12
} -returnCodes error -match glob -result {*no transient*}

test retry-order {a stall mid-run gets the shorter step first and a lost start the shunt, the second retry both} -body {
    set deck "* t\n.control\ntran 1p 3n 0 3p\n"
    set stall "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08"
    set start "doAnalyses: TRAN:  Timestep too small; initial timepoint"
    list [regexp {rshunt} [fenring::mismatch::retry_deck $deck $stall 0 1e-12]] \
        [regexp -line {^tran 1p 3n 0 1p$} [fenring::mismatch::retry_deck $deck $stall 0 1e-12]] \
        [regexp {rshunt} [fenring::mismatch::retry_deck $deck $start 0 1e-12]] \
        [regexp -line {^tran 1p 3n 0 3p$} [fenring::mismatch::retry_deck $deck $start 0 1e-12]] \
        [regexp {rshunt=1e\+?11.*tran 1p 3n 0 1p} [fenring::mismatch::retry_deck $deck $start 1 1e-12]]
} -result {0 1 1 1 1}

test retry-third {a third stall fails with its message} -body {
    fenring::mismatch::retry_deck "* t\n.control\ntran 1p 3n 0 3p\n" "Timestep too small; time = 2e-8" 2 1e-12
} -returnCodes error -match glob -result {*Timestep too small*}

test retry-other-error {an error other than a stall is not retried} -body {
    fenring::mismatch::retry_deck "* t\n.control\ntran 1p 3n 0 3p\n" "singular matrix" 0 1e-12
} -returnCodes error -result {singular matrix}

cleanupTests
