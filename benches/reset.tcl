#!/usr/bin/env tclsh
# reset test: every output of fenring_ctrl known after reset, in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl svbench.tcl]

proc main {} {
    global root
    set dir [fenring::svbench::run_dir reset]
    set sources [concat [file join $root benches reset tb_reset.sv] [fenring::svbench::rtl_files]]
    set image [file join $dir tb_reset.vvp]
    file delete -force $image
    fenring::svbench::run [file join $dir build.log] iverilog -g2012 -s tb_reset -o $image {*}$sources
    set text [fenring::svbench::run [file join $dir run.log] vvp -n $image]

    set unknowns [fenring::svbench::reset_unknowns $text]
    foreach name $unknowns {
        puts "unknown: $name"
    }
    puts "unknown_outputs = [llength $unknowns]"
}

if {[catch main message]} {
    puts stderr "reset test failed: $message"
    exit 1
}
