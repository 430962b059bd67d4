#!/usr/bin/env tclsh
# usage: tools/margins.tcl VALUES_CSV ...
# prints the margin table of the rows held at both wire loads, from the values of the
# sign-off run and of the doubled-load run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl margins.tcl]

if {![llength $argv]} {
    puts stderr "usage: tools/margins.tcl VALUES_CSV ..."
    exit 2
}
set locked [file join $root signoff fenring.limits.toml]
set doubled [file join $root doubled fenring-doubled.toml]
set configs [list $locked [file join $root signoff fenring.toml] $doubled]
if {[catch {
    # both loads are judged against the nominal row's bound below
    set problems [fenring::margins::twin_problems [fenring::margins::read_limits [list $locked]] \
        [fenring::margins::read_limits [list $doubled]]]
    if {[llength $problems]} {
        error "the doubled-load rows differ from the locked limits: [join $problems {; }]"
    }
    set limits [fenring::margins::read_limits $configs]
    set values [fenring::margins::merge_values [lmap path $argv {fenring::margins::read_values $path}]]
    puts [fenring::margins::table $limits $values]
} message]} {
    puts stderr "margins: $message"
    exit 1
}
