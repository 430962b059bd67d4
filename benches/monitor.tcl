#!/usr/bin/env tclsh
# monitor bench: fenring_ctrl in Verilator with the ring's output as a set frequency, MON read over the bus

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl svbench.tcl]
source [file join $root tcl monitor.tcl]

proc main {} {
    global root
    set dir [fenring::svbench::run_dir monitor]
    set sources [concat [fenring::svbench::rtl_files] [file join $root benches monitor tb_monitor.sv]]

    file delete -force [file join $dir obj]
    fenring::svbench::run [file join $dir build.log] verilator --binary --timing --timescale 1ps/1ps +incdir+[file join $root benches logic] \
        -Wno-fatal --build-jobs 1 -Mdir [file join $dir obj] --top-module tb_monitor -o tb_monitor {*}$sources
    set text [fenring::svbench::run [file join $dir run.log] [file join $dir obj tb_monitor]]

    set result [fenring::monitor::figures $text]
    foreach line [dict get $result cases] {
        puts $line
    }
    set failures [dict get $result failures]
    puts "failures = $failures"

    # a failed case leaves both figures unprinted, so that neither row can pass
    if {$failures > 0} {
        error "$failures cases failed; see [file join $dir run.log]"
    }
    puts [format "error_pct = %.4f" [dict get $result error_pct]]
    puts "flag_windows = [dict get $result flag_windows]"
}

if {[catch main message]} {
    puts stderr "monitor bench failed: $message"
    exit 1
}
