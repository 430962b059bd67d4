#!/usr/bin/env tclsh
# flow bench: fenring_ctrl through the stock OpenROAD flow on asap7, timed again from the routed design

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl svbench.tcl]
source [file join $root tcl flow.tcl]

proc main {} {
    global root env
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME names no OpenROAD flow"
    }
    set dir [fenring::svbench::run_dir flow]
    set work [file join $dir orfs]
    file delete -force $work
    set make [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]

    # the flow writes a few files into its working folder, so it runs in the run folder
    cd $dir
    fenring::svbench::run [file join $dir flow.log] {*}$make finish
    set lists [fenring::flow::make_lists \
        [fenring::svbench::run [file join $dir lists.log] {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES] \
        {SLOW_LIB_FILES FAST_LIB_FILES}]

    set results [file join $work results asap7 fenring_ctrl base]
    set logs [file join $work logs asap7 fenring_ctrl base]
    set reports [file join $work reports asap7 fenring_ctrl base]
    foreach name {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            error "the flow left no $name"
        }
    }

    # one corner for each openroad run
    set env(FLOW_ODB) [file join $results 6_final.odb]
    set env(FLOW_SPEF) [file join $results 6_final.spef]
    set env(FLOW_SDC) [file join $root flow constraint.sdc]
    foreach {corner check} {SLOW setup FAST hold} {
        set env(FLOW_LIBS) [dict get $lists ${corner}_LIB_FILES]
        set env(FLOW_CHECK) $check
        set text [fenring::svbench::run [file join $dir timing_$check.log] \
            openroad -exit -no_init -threads 1 [file join $root benches flow timing.tcl]]
        set slack($check) [fenring::flow::worst_slack $text $check]
    }

    set violations [fenring::flow::route_violations \
        [fenring::flow::read_report [file join $logs 5_2_route.log]] \
        [fenring::flow::read_report [file join $reports 5_route_drc.rpt]]]

    puts [format "setup_slack_ns = %.4f" $slack(setup)]
    puts [format "hold_slack_ns = %.4f" $slack(hold)]
    puts "route_violations = $violations"
}

if {[catch main message]} {
    puts stderr "flow bench failed: $message"
    exit 1
}
