#!/usr/bin/env tclsh
# usage: tools/margins.tcl VALUES_CSV [CONFIG ...]
# prints the margin table of the rows held at both wire loads, from a sign-off run's values

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl margins.tcl]

if {![llength $argv]} {
    puts stderr "usage: tools/margins.tcl VALUES_CSV \[CONFIG ...\]"
    exit 2
}
set configs [lrange $argv 1 end]
if {![llength $configs]} {
    set configs [list [file join $root signoff fenring.limits.toml] [file join $root signoff fenring.toml]]
}
if {[catch {
    set limits [fenring::margins::read_limits $configs]
    set values [fenring::margins::read_values [lindex $argv 0]]
    puts [fenring::margins::table $limits $values]
} message]} {
    puts stderr "margins: $message"
    exit 1
}
