#!/usr/bin/env tclsh
# logic bench: fenring_ctrl in Verilator around the behavioural loop

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl svbench.tcl]

proc main {} {
    global root
    set dir [fenring::svbench::run_dir logic]
    set sources [concat [fenring::svbench::rtl_files] \
        [file join $root benches logic analog_model.sv] [file join $root benches logic tb_logic.sv]]

    # one build job, since benches of every corner run side by side
    file delete -force [file join $dir obj]
    fenring::svbench::run [file join $dir build.log] verilator --binary --timing --timescale 1ps/1ps +incdir+[file join $root benches logic] \
        -Wno-fatal --build-jobs 1 -Mdir [file join $dir obj] --top-module tb_logic -o tb_logic {*}$sources
    # the bandwidth row after gain trim, which the cases with an unequal pump are judged against
    lassign [fenring::svbench::bandwidth_row] low high
    set text [fenring::svbench::run [file join $dir run.log] [file join $dir obj tb_logic] \
        +bandwidth_low_mhz=$low +bandwidth_high_mhz=$high]

    foreach line [split $text \n] {
        if {[string match "case *" $line]} {
            puts $line
        }
    }

    # a listed case that fails is named with its reason and left out of the failures
    set misses [fenring::svbench::read_misses [file join $root benches logic known_misses.txt]]
    set results [fenring::svbench::logic_results $text $misses]
    foreach name [dict get $results listed] {
        puts "listed miss: $name ([dict get $misses $name])"
    }
    foreach name [dict get $results passing] {
        puts "listed miss now passes, remove its line from benches/logic/known_misses.txt: $name"
    }
    puts "failures = [dict get $results failures]"
}

if {[catch main message]} {
    puts stderr "logic bench failed: $message"
    exit 1
}
