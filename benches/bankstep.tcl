#!/usr/bin/env tclsh
# usage: tclsh benches/bankstep.tcl ?tt|ss|ff? ?from_band to_band?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl bankstep.tcl]

set change 3e-9
set span 21e-9
set width 1e-9
set tail 4
set tolerance 1e-4

# the supply ramps from zero with every node at rest, as in the whole-IP decks, and
# vctrl starts at the held voltage because the filter takes tens of ns to reach it
proc start_deck {corner band stop name} {
    set text [fenring::bankstep::deck $corner $band $band 0 $stop $name]
    set text [string map [list "vdd vdd 0 {vdd}\n" "vdd vdd 0 pwl(0 0 100p {vdd})\n" \
        ".ic v(xvco.o1)=0\n" ".ic v(xvco.o1)=0 v(vctrl)=0.35\n" " 0 2p\nwrdata" " 0 2p uic\nwrdata"] $text]
    if {[string first "uic" $text] < 0 || [string first "pwl(0 0 100p" $text] < 0} {
        error "the start deck lost its supply ramp or its uic"
    }
    return $text
}

proc report {corner dir name from} {
    global width tail tolerance
    set vdd [dict get $corner vdd]
    lassign [fenring::measure::read_wrdata [file join $dir $name.txt] 1] times clock
    set edges [fenring::measure::edges $times $clock [expr {$vdd / 2.0}] rise]
    set windows [fenring::bankstep::windows $edges $from $width]
    lassign [fenring::bankstep::settled $windows $tail $tolerance] final since
    puts "$name: time_ns frequency_ghz off_ppm"
    foreach pair $windows {
        lassign $pair start frequency
        puts [format "%7.2f  %10.6f  %8.1f" [expr {($start - $from) * 1e9}] [expr {$frequency * 1e-9}] \
            [expr {1e6 * ($frequency / $final - 1.0)}]]
    }
    puts [format "%s_final_ghz = %.6f" $name [expr {$final * 1e-9}]]
    puts [format "%s_settle_ns = %.2f" $name [expr {($since - $from) * 1e9}]]
}

proc main {argv} {
    global change span
    set corner [fenring::spice::corner [lindex $argv 0]]
    set from 12
    set to 13
    if {[llength $argv] == 3} {
        lassign [lrange $argv 1 2] from to
    } elseif {[llength $argv] > 1} {
        error "give both bands or neither"
    }
    set dir [fenring::vcoband::run_dir bankstep $corner]
    set wall [clock milliseconds]
    set mid [expr {[dict get $corner vdd] / 2.0}]
    set mapping [list "vhold hold 0 0.35" "vhold hold 0 $mid" "v(vctrl)=0.35" "v(vctrl)=$mid"]

    # with one band given twice the first run holds it from the operating point, as the
    # sweeps start
    set first change
    set at $change
    if {$from == $to} {
        set first held
        set at 0.0
    }
    set decks [list $first [string map $mapping [fenring::bankstep::deck $corner $from $to $at [expr {$at + $span}] $first]] \
        start [string map $mapping [start_deck $corner $to $span start]]]
    fenring::spice::run_all $dir $decks
    puts "band $from to $to at vctrl $mid V, corner [dict get $corner name]"
    report $corner $dir $first $at
    report $corner $dir start 0.0
    puts [format "bankstep_cpu_s = %.0f" [fenring::spice::cpu_seconds]]
    puts [format "bankstep_wall_s = %.0f" [expr {([clock milliseconds] - $wall) / 1000.0}]]
}

if {[catch {main $argv} message]} {
    puts stderr "bank settling bench failed: $message"
    exit 1
}
