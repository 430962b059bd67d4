#!/usr/bin/env tclsh
# usage: tclsh benches/divider_char.tcl CORNER ?-part divider|div16? ?-hold? ?-dir DIR?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl divcheck.tcl]

proc usage {} {
    puts stderr "usage: tclsh benches/divider_char.tcl tt|ss|ff ?-part divider|div16? ?-hold? ?-dir DIR?"
    exit 2
}

set name [lindex $argv 0]
if {$name ni {tt ss ff}} {
    usage
}
set hold 0
set part all
set dir ""
set rest [lrange $argv 1 end]
while {[llength $rest]} {
    set rest [lassign $rest option]
    switch -- $option {
        -hold {set hold 1}
        -dir {set rest [lassign $rest dir]}
        -part {set rest [lassign $rest part]}
        default {usage}
    }
}
if {$part ni {all divider div16}} {
    usage
}
if {$dir eq ""} {
    set dir [file join /tmp fenring-divider-char [expr {$hold ? "$name-hold" : $name}]]
}
file mkdir $dir

set corner [fenring::spice::corner $name]
set results [dict create]
set low 3e9
set ratios_required {16 17 18 19 20 21 22 23 24}
set ratios_extra {25 26 27 28 29 30 31}

# fine list in 5 % steps; the coarse list takes 3 and 5.94 GHz, then every fourth
# point from 9.68 GHz, because the runs below 10 GHz cost the most and decide little
set fine [fenring::divcheck::freq_list $low 40e9 1.05]
set coarse [lrange $fine 0 0]
lappend coarse [lindex $fine 14]
for {set index 24} {$index < [llength $fine]} {incr index 4} {
    lappend coarse [lindex $fine $index]
}

# leakage failures show up hot, so every ratio is checked at 3 GHz only at ss and
# in the hold check
if {$name eq "ss"} {
    set ratios_low $ratios_required
} else {
    set ratios_low {16 20 24}
}

proc report {key value} {
    puts [format "%s = %.4g" $key $value]
    flush stdout
}

# results are kept, so a frequency is never simulated twice
proc divider_at {ratio freq} {
    if {![dict exists $::results divider $ratio $freq]} {
        dict set ::results divider $ratio $freq [fenring::divcheck::divider_ok $::corner $ratio $freq $::dir]
    }
    return [dict get $::results divider $ratio $freq]
}

proc div16_at {freq} {
    if {![dict exists $::results div16 $freq]} {
        dict set ::results div16 $freq [fenring::divcheck::div16_ok $::corner $freq $::dir]
    }
    return [dict get $::results div16 $freq]
}

proc all_ratios {ratios freq} {
    set failed {}
    foreach ratio $ratios {
        if {![divider_at $ratio $freq]} {
            lappend failed $ratio
        }
    }
    return $failed
}

# coarse scan, then 5 % steps up to the first coarse failure
proc scan {check} {
    set result [fenring::divcheck::max_freq $::coarse $check]
    set highest [dict get $result highest]
    set failed [dict get $result failed]
    if {$failed eq ""} {
        return [list $highest 1]
    }
    set between {}
    foreach freq $::fine {
        if {$freq > $highest && $freq < $failed} {
            lappend between $freq
        }
    }
    if {[llength $between]} {
        set inner [fenring::divcheck::max_freq [linsert $between 0 $highest] $check]
        set highest [dict get $inner highest]
    }
    return [list $highest 0]
}

# hold check: ff process at 125 C and 0.70 V leaks most, ss at its own corner
if {$hold} {
    if {[fenring::spice::under_signoff]} {
        error "the hold check sets its own temperature and supply, which signoff's header fixes"
    }
    if {$name eq "ff"} {
        dict set corner temp 125
        dict set corner vdd 0.70
    }
    set failed [all_ratios [concat $ratios_required 31] $low]
    report hold_divider_failures [llength $failed]
    report hold_div16_ok [div16_at $low]
    report hold_temp_c [dict get $corner temp]
    report hold_vdd_v [dict get $corner vdd]
    report hold_freq_hz $low
    report cpu_seconds [fenring::spice::cpu_seconds]
    exit [expr {[llength $failed] ? 1 : 0}]
}

# divider: scan with n=31 (every cell swallows), then every ratio at both ends
if {$part in {all divider}} {
    lassign [scan {divider_at 31}] divider_fmax divider_top
    while 1 {
        set failed [all_ratios [concat $ratios_required 31] $divider_fmax]
        if {![llength $failed]} {
            break
        }
        set index [lsearch -exact $fine $divider_fmax]
        if {$index <= 0} {
            error "divider fails at $divider_fmax for n = $failed"
        }
        set divider_fmax [lindex $fine [expr {$index - 1}]]
    }
    report divider_fmax_hz $divider_fmax
    report divider_fmax_is_list_top $divider_top

    # n from 25 to 30 only where speed is tightest, to keep tt and ff short
    if {$name eq "ss"} {
        report divider_n25_31_failures_at_fmax [llength [all_ratios $ratios_extra $divider_fmax]]
    }
    set failed [all_ratios $ratios_low $low]
    if {[llength $failed]} {
        error "divider fails at $low for n = $failed"
    }
    report divider_fmin_checked_hz $low
    report divider_ratios_checked_at_fmin [llength [lsort -unique [concat $ratios_low 31]]]

    # power and input capacitance at 6 GHz, n=24
    if {![fenring::divcheck::divider_ok $corner 24 6e9 $dir]} {
        error "divider fails at 6 GHz, n=24"
    }
    report divider_power_6ghz_w [fenring::divcheck::last_power]
    report divider_cin_f [fenring::divcheck::last_input_cap]
}

if {$part in {all div16}} {
    lassign [scan div16_at] div16_fmax div16_top
    report div16_fmax_hz $div16_fmax
    report div16_fmax_is_list_top $div16_top
    report div16_fmin_checked_hz $low
    if {![fenring::divcheck::div16_ok $corner 6e9 $dir]} {
        error "div16 fails at 6 GHz"
    }
    report div16_power_6ghz_w [fenring::divcheck::last_power]
    report div16_cin_f [fenring::divcheck::last_input_cap]
}
report cpu_seconds [fenring::spice::cpu_seconds]
