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
    set text [fenring::svbench::run [file join $dir run.log] [file join $dir obj tb_logic]]

    foreach line [split $text \n] {
        if {[string match "case *" $line]} {
            puts $line
        }
    }
    puts "failures = [fenring::svbench::logic_failures $text]"
}

if {[catch main message]} {
    puts stderr "logic bench failed: $message"
    exit 1
}
