#!/usr/bin/env tclsh
# after the power deck: the loop must have run at 6.0 GHz, then the area estimate

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]

proc check_frequency {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set, so the deck's log cannot be found"
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
    if {![file exists $log]} {
        error "the power deck left no log ($log)"
    }
    set frequency [dict get [fenring::spice::values $log {freq_ghz}] freq_ghz]

    # the supply power is only the 6.0 GHz figure when the loop holds that frequency
    if {abs($frequency - 6.0) > 0.006} {
        error [format "the output ran at %.4f GHz, not 6.0 GHz, while the power was averaged" $frequency]
    }
}

if {[catch check_frequency message]} {
    puts stderr "power bench failed: $message"
    exit 1
}
source [file join $root benches area.tcl]
