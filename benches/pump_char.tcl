#!/usr/bin/env tclsh
# usage: tclsh benches/pump_char.tcl tt|ss|ff ?run folder?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pumpcheck.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/pump_char.tcl tt|ss|ff ?run folder?"
    exit 2
}
set corner_name [lindex $argv 0]
set corner [fenring::spice::corner $corner_name]
if {[llength $argv] == 2} {
    set work [file normalize [lindex $argv 1]]
} else {
    set work [file join /tmp fenring-pump char $corner_name]
}
set vdd [dict get $corner vdd]
set period $fenring::pumpcheck::period

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# leakage into vctrl with hiz high while the pfd runs
set leaks {}
foreach vctrl {0.15 0.35 0.55} {
    set result [fenring::pumpcheck::measure $corner 15 $vctrl [file join $work hiz$vctrl] 1]
    foreach charge [dict get $result charges] {
        lappend leaks [expr {$charge / $period}]
    }
}
report leak_hiz [fenring::pumpcheck::worst $leaks]

# leakage with the pump idle: one coincident edge pair resets the PFD, then the
# clocks stop; an operating point would leave the dynamic PFD nodes undefined
set idle {}
foreach vctrl {0.15 0.35 0.55} {
    set deck "* fenring pump idle leakage, vctrl $vctrl\n"
    append deck [fenring::spice::header $corner]
    append deck [fenring::spice::netlist {pfd cp}]
    append deck "vdd vdd 0 $vdd\nvdrv vdrv 0 $vdd\n"
    append deck [fenring::pumpcheck::driver ref [fenring::pumpcheck::clock_pwl 1e-9 $vdd [expr {$period / 2}]]]
    append deck [fenring::pumpcheck::driver div [fenring::pumpcheck::clock_pwl 1e-9 $vdd $fenring::pumpcheck::div_high]]
    append deck [fenring::pumpcheck::trim_sources 15 $vdd]
    append deck "vhiz hiz 0 0\nvvc vctrl 0 $vctrl\n"
    append deck "x1 ref div up upb dn dnb vdd 0 pfd\n"
    append deck "x2 up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n"
    append deck ".options method=trap\n.tran 1p 13n 0 3p\n"
    append deck ".control\nrun\nmeas tran charge integ i(vvc) from=5n to=13n\necho run_complete\n.endc\n.end\n"
    set log [fenring::spice::run [file join $work idle$vctrl] idle $deck]
    lappend idle [expr {[dict get [fenring::spice::values $log charge] charge] / 8e-9}]
}
report leak_idle [fenring::pumpcheck::worst $idle]

# preset ladder: settling from the far rail with the filter attached
set levels {lo 0.285714286 mid 0.5 hi 0.714285714}
foreach {level fraction} $levels {
    set target [expr {$fraction * $vdd}]
    set initial [expr {$fraction < 0.5 ? $vdd : 0}]
    set deck "* fenring preset ladder, level $level\n"
    append deck [fenring::spice::header $corner]
    append deck [fenring::spice::netlist {vset lpf}]
    append deck "vdd vdd 0 $vdd\nvdrv vdrv 0 $vdd\n"
    # the static selects are held low by sources; inverter drivers with a
    # grounded input stalled the solver on the select edge
    foreach name {lo mid hi} {
        if {$name eq $level} {
            append deck [fenring::pumpcheck::driver sel_$name "pwl(0 $vdd 1n $vdd 1.02n 0)"]
        } else {
            append deck "vsel_$name sel_$name 0 0\n"
        }
    }
    append deck "x1 sel_lo sel_mid sel_hi vctrl vc1 vdd 0 vset\nx2 vctrl vc1 0 lpf\n"
    append deck ".ic v(vctrl)=$initial v(vc1)=$initial\n"
    # trap, and gear at the default reltol, stalled on the select edge at some
    # corners; settling needs no frequency accuracy, so gear with a tight reltol is used
    append deck ".options method=gear reltol=1e-4\n.tran 1p 400n 0 0.5n\n"
    append deck ".control\nrun\nmeas tran ladder avg i(vdd) from=390n to=400n\n"
    append deck "wrdata preset.txt v(vctrl) v(vc1)\necho run_complete\n.endc\n.end\n"
    set dir [file join $work vset-$level]
    set log [fenring::spice::run $dir preset $deck]
    lassign [fenring::measure::read_wrdata [file join $dir preset.txt] 2] times vctrl vc1
    set settle [expr {max([fenring::pumpcheck::settle_time $times $vctrl $target 2e-3 1.01e-9],
                          [fenring::pumpcheck::settle_time $times $vc1 $target 2e-3 1.01e-9])}]
    report vset_${level}_vctrl [lindex $vctrl end]
    report vset_${level}_vc1 [lindex $vc1 end]
    report vset_${level}_error [expr {max(abs([lindex $vctrl end] - $target), abs([lindex $vc1 end] - $target))}]
    report vset_${level}_settle $settle
    report vset_${level}_ladder [expr {-[dict get [fenring::spice::values $log ladder] ladder]}]
}

# preset ladder off: supply current and leakage into the filter
set supplies {}
set leaks {}
foreach vctrl {0.15 0.35 0.55} {
    set deck "* fenring preset ladder off, vctrl and vc1 at $vctrl\n"
    append deck [fenring::spice::header $corner]
    append deck [fenring::spice::netlist {vset}]
    append deck "vdd vdd 0 $vdd\n"
    foreach name {lo mid hi} {
        append deck "vsel_$name sel_$name 0 0\n"
    }
    append deck "vvc vctrl 0 $vctrl\nvc1 vc1 0 $vctrl\n"
    append deck "x1 sel_lo sel_mid sel_hi vctrl vc1 vdd 0 vset\n"
    append deck ".control\nop\nlet supply = -i(vdd)\nlet leak = i(vvc)+i(vc1)\nprint supply leak\necho run_complete\n.endc\n.end\n"
    set log [fenring::spice::run [file join $work vset-off$vctrl] off $deck]
    set off [fenring::spice::values $log {supply leak}]
    lappend supplies [dict get $off supply]
    lappend leaks [dict get $off leak]
}
report vset_off_supply [fenring::measure::worst_of $supplies max]
report vset_off_leak [fenring::pumpcheck::worst $leaks]

# pump current per trim code at mid-range vctrl
set mismatches [dict create]
foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    set result [fenring::pumpcheck::measure $corner $code 0.35 [file join $work code$code]]
    report up_code$code [dict get $result up]
    report dn_code$code [dict get $result dn]
    if {$code in {0 10 15}} {
        dict set mismatches 0.35 $code [fenring::pumpcheck::mismatch [dict get $result up] [dict get $result dn]]
    }
    if {$code == 10} {
        report reset_delay [dict get $result reset]
        report complement_skew [dict get $result skew]
        report power [expr {[dict get $result supply] * $vdd}]
    }
}

# no dead zone: charge per cycle over +-20 ps of phase offset
set offsets {-20 -15 -10 -5 0 5 10 15 20}
set fit [fenring::pumpcheck::linearity $offsets \
    [fenring::pumpcheck::transfer $corner 10 0.35 [file join $work transfer] $offsets]]
report transfer_slope [expr {[dict get $fit slope] * 1e12}]
report transfer_residual [dict get $fit residual]
report transfer_monotonic [dict get $fit monotonic]

# up/dn mismatch at the ends of the control range
foreach vctrl {0.15 0.55} {
    foreach code {0 10 15} {
        set result [fenring::pumpcheck::measure $corner $code $vctrl [file join $work v$vctrl-code$code]]
        dict set mismatches $vctrl $code [fenring::pumpcheck::mismatch [dict get $result up] [dict get $result dn]]
    }
}
foreach vctrl {0.15 0.35 0.55} {
    set label [string map {. {}} $vctrl]
    foreach code {0 10 15} {
        report mismatch_v${label}_code$code [dict get $mismatches $vctrl $code]
    }
    report worst_mismatch_v$label [fenring::pumpcheck::worst [dict values [dict get $mismatches $vctrl]]]
}

# reset delay with doubled wiring load
set doubled [fenring::pumpcheck::measure [dict replace $corner cwire [expr {2 * [dict get $corner cwire]}]] \
    10 0.35 [file join $work doubled]]
report reset_delay_doubled_wire [dict get $doubled reset]

report cpu_seconds [fenring::spice::cpu_seconds]
