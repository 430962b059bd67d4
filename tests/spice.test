package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice.tcl]
set cases [file join $here cases]

# log checks

test check_log-clean {a finished log passes} -body {
    fenring::spice::check_log "No. of Data Rows : 1668\nrun_complete\n" clean.log
} -result {}

test check_log-unfinished {a log without the completion line fails} -body {
    fenring::spice::check_log "No. of Data Rows : 1668\n" unfinished.log
} -returnCodes error -match glob -result {*did not complete*}

test check_log-timestep {an aborted transient fails though the control block went on} -body {
    fenring::spice::check_log "doAnalyses: TRAN:  Timestep too small; time = 4.3e-09\ntran simulation(s) aborted\nrun_complete\n" aborted.log
} -returnCodes error -match glob -result {*imestep too small*}

test check_log-cause-first {the cause is named, not the error line that follows an aborted transient} -body {
    fenring::spice::check_log "doAnalyses: TRAN:  Timestep too small; time = 2.8e-09\ntran simulation(s) aborted\nrun_complete\nError: incomplete or empty netlist\n" aborted.log
} -returnCodes error -match glob -result {*Timestep too small; time = 2.8e-09*}

test check_log-error-line {an error line fails} -body {
    fenring::spice::check_log "Error: no such vector v(clk_out)\nrun_complete\n" error.log
} -returnCodes error -match glob -result {*no such vector*}

test check_log-failed-op {a failed operating point fails} -body {
    fenring::spice::check_log "Error: The operating point could not be simulated successfully.\nrun_complete\n" op.log
} -returnCodes error -match glob -result {*operating point*}

test check_log-singular-warning {a singular matrix warning that gmin stepping recovered passes} -body {
    fenring::spice::check_log "Warning: singular matrix:  check node n.x#t\nNo. of Data Rows : 1722\nrun_complete\n" warning.log
} -result {}

test check_log-singular-error {a singular matrix that is no warning fails} -body {
    fenring::spice::check_log "singular matrix:  check node x\nrun_complete\n" singular.log
} -returnCodes error -match glob -result {*singular matrix*}

# printed values

test values-read {every name is read, the last value wins} -body {
    fenring::spice::values [file join $cases spice_values.log] {power_mw freq_ghz}
} -result {power_mw 1.5 freq_ghz 6.02}

test values-missing {a name that was not printed fails} -body {
    fenring::spice::values [file join $cases spice_values.log] {power_mw settle_ns}
} -returnCodes error -match glob -result {*no value of settle_ns*}

test values-not-number {a value that is no number fails} -body {
    fenring::spice::values [file join $cases spice_values.log] {slips}
} -returnCodes error -match glob -result {*not a number*}

# decks side by side

proc tiny {volts} {
    return "* tiny deck\nv1 a 0 $volts\nr1 a 0 1k\n.control\nop\nlet volts = v(a)\nprint volts\necho run_complete\n.endc\n.end\n"
}

test run_all-order {five decks, two at once, give their logs in the order given} -body {
    set dir [makeDirectory parallel]
    set saved $fenring::spice::jobs
    set fenring::spice::jobs 2
    set decks {}
    foreach volts {5 1 4 2 3} {
        lappend decks deck$volts [tiny $volts]
    }
    set logs [fenring::spice::run_all $dir $decks]
    set fenring::spice::jobs $saved
    set values [lmap log $logs {dict get [fenring::spice::values $log volts] volts}]
    removeDirectory parallel
    list [lmap log $logs {file tail $log}] $values
} -result {{deck5.log deck1.log deck4.log deck2.log deck3.log} {5.000000e+00 1.000000e+00 4.000000e+00 2.000000e+00 3.000000e+00}}

test run_all-failure {an unfinished deck fails the set after every deck has run} -body {
    set dir [makeDirectory parallel]
    set decks [list good1 [tiny 1] bad "* no end\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" good2 [tiny 2]]
    set failed [catch {fenring::spice::run_all $dir $decks} message]
    set ran [file exists [file join $dir good2.log]]
    removeDirectory parallel
    list $failed $ran [string match "*did not complete*bad.log*" $message]
} -result {1 1 1}

test run_each-results {each deck reports its own result} -body {
    set dir [makeDirectory parallel]
    set decks [list good [tiny 1] bad "* no end\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"]
    set results [fenring::spice::run_each $dir $decks]
    removeDirectory parallel
    list [dict keys $results] [lindex [dict get $results good] 0] [lindex [dict get $results bad] 0]
} -result {{good bad} 1 0}

test run_all-twice {a name given twice fails} -body {
    fenring::spice::run_all /nonexistent [list same [tiny 1] same [tiny 2]]
} -returnCodes error -match glob -result {*given twice*}

# corners

test corner-table {the slow corner carries its supply, temperature and passive spread} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set corner [fenring::spice::corner ss]
    array set ::env $saved
    list [dict get $corner vdd] [dict get $corner temp] [dict get $corner rscale] [dict get $corner cscale]
} -result {0.665 125 1.2 1.2}

test corner-unknown {an unknown corner fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    catch {fenring::spice::corner nokit} message
    array set ::env $saved
    set message
} -match glob -result {unknown corner*}

test cpu-seconds-counts-children {the cpu time grows by a child's own time} -body {
    set before [fenring::spice::cpu_seconds]
    # the child spins until it has used 0.3 s of its own cpu, because on a loaded machine
    # 300 ms of wall time can give it less than 0.2 s
    exec [info nameofexecutable] << {
        proc used {} {
            set channel [open /proc/self/stat]
            set stat [read $channel]
            close $channel
            set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
            return [expr {[lindex $fields 11] + [lindex $fields 12]}]
        }
        set ticks [exec getconf CLK_TCK]
        while {[used] < 0.3 * $ticks} {}
    }
    set spent [expr {[fenring::spice::cpu_seconds] - $before}]
    expr {$spent > 0.2 && $spent < 1.5}
} -result 1

test write-init-keeps-file {a second write leaves the same file in place, and a changed one is replaced whole} -body {
    set dir [tcltest::makeDirectory spiceinit]
    fenring::spice::write_init $dir
    set path [file join $dir .spiceinit]
    set first [file stat $path stat]
    set inode $stat(ino)
    fenring::spice::write_init $dir
    file stat $path stat
    set kept [expr {$stat(ino) == $inode}]
    set f [open $path w]
    puts $f "garbled"
    close $f
    fenring::spice::write_init $dir
    set f [open $path]
    set text [read $f]
    close $f
    list $kept [regexp {^set num_threads=1\nosdi \S+bsimcmg.osdi\n$} $text] [llength [glob -nocomplain -directory $dir .spiceinit.*]]
} -result {1 1 0}

test shunted-before-control {the shunt option goes ahead of the control block, once} -body {
    fenring::spice::shunted "* deck\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" 1e11
} -result "* deck\nr1 a 0 1k\n.options rshunt=1e11\n.control\nop\n.endc\n.end\n"

test shunted-no-control {a deck without a control block fails} -body {
    fenring::spice::shunted "* deck\nr1 a 0 1k\n.end\n" 1e11
} -returnCodes error -result {deck has no control block for the shunt option}

# wire load

test loaded-doubled {twice the nominal wire load counts as loaded} -body {
    fenring::spice::loaded {name ff process ff cwire 3e-16}
} -result 1

test loaded-nominal {the nominal wire load, at another supply and temperature, does not} -body {
    fenring::spice::loaded {name ff process ff vdd 0.665 temp -40 cwire 1.5e-16}
} -result 0

test loaded-unknown {a process outside the table fails} -body {
    fenring::spice::loaded {name nokit process nokit cwire 3e-16}
} -returnCodes error -result {no nominal wire load for process 'nokit'}

test shorter-step-known {every transient takes the shorter largest step, its options kept} -body {
    fenring::spice::shorter_step "* deck\ntran 3p 4e-09 0 3p\ntran 3p 1e-08 0 3p uic\n.end\n" 2.5e-12
} -result "* deck\ntran 2.5p 4e-09 0 2.5p\ntran 2.5p 1e-08 0 2.5p uic\n.end\n"

test shorter-step-other-size {the step given, not a fixed one, is written} -body {
    fenring::spice::shorter_step "tran 3p 4e-09 0 3p\n" 1e-12
} -result "tran 1p 4e-09 0 1p\n"

test shorter-step-no-transient {a deck without a transient fails} -body {
    fenring::spice::shorter_step "op\n.end\n" 2.5e-12
} -returnCodes error -match glob -result {*no transient*}

test shorter-step-unequal {a transient whose print step differs from its largest step is not matched} -body {
    fenring::spice::shorter_step "tran 1p 4e-09 0 3p\n" 2.5e-12
} -returnCodes error -match glob -result {*no transient*}

set retry_deck "* deck\nr1 a 0 1k\n.control\ntran 3p 4e-09 0 3p\n.endc\n.end\n"
set stall_message {ngspice run failed (x.log): doAnalyses: TRAN:  Timestep too small; time = 3.0515e-09, timestep = 3.75e-24: trouble with node "ref_clk"}
set lost_message {ngspice run failed (x.log): Error: Transient op failed, timestep too small}
set initial_message {ngspice run failed (x.log): doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "ref_clk"}

test retry-stall-shorter-step {a transient that stalls part way runs first with the shorter step and no shunt} -body {
    set deck [fenring::spice::retry_deck $retry_deck $stall_message 0 2.5e-12]
    list [regexp {tran 2.5p 4e-09 0 2.5p} $deck] [string match *rshunt* $deck]
} -result {1 0}

test retry-lost-shunt {a lost operating point runs first with the shunt at the step as written} -body {
    set deck [fenring::spice::retry_deck $retry_deck $lost_message 0 2.5e-12]
    list [regexp {tran 3p 4e-09 0 3p} $deck] [regexp {\.options rshunt=1e11\n\.control} $deck]
} -result {1 1}

test retry-initial-timepoint-shunt {a stop at the initial time point counts as a lost operating point} -body {
    set deck [fenring::spice::retry_deck $retry_deck $initial_message 0 2.5e-12]
    list [regexp {tran 3p} $deck] [string match *rshunt=1e11* $deck]
} -result {1 1}

test retry-second-both {the second retry takes the shunt and the shorter step, whichever came first} -body {
    set first [fenring::spice::retry_deck $retry_deck $stall_message 1 2.5e-12]
    set second [fenring::spice::retry_deck $retry_deck $lost_message 1 2.5e-12]
    list [expr {$first eq $second}] [regexp {tran 2.5p 4e-09 0 2.5p} $first] [regexp -all {rshunt} $first]
} -result {1 1 1}

test retry-third-fails {a third stop on a time step too small fails with its message} -body {
    fenring::spice::retry_deck $retry_deck $stall_message 2 2.5e-12
} -returnCodes error -match glob -result {*time = 3.0515e-09*}

test retry-other-error-fails {an error other than a time step too small is not retried} -body {
    fenring::spice::retry_deck $retry_deck {ngspice run failed (x.log): no such vector vctrl} 0 2.5e-12
} -returnCodes error -match glob -result {*no such vector*}

test retry-garbled-tries {a count of tries that is not a whole number fails} -body {
    fenring::spice::retry_deck $retry_deck $stall_message one 2.5e-12
} -returnCodes error -match glob -result {*tries must be a count*}

# start from a logged solution

proc solution_text {} {
    set channel [open [file join $::cases spice_initial_solution.log]]
    set text [read $channel]
    close $channel
    return $text
}

test nodesets-known {node voltages become nodesets, branches and device nodes are left out} -body {
    fenring::spice::nodesets [solution_text] {}
} -result {.nodeset v(vdd)=0.665
.nodeset v(xpfd.yu)=0.665
.nodeset v(xpfd.rst)=2.61066e-05
.nodeset v(vctrl)=0.332492
.nodeset v(squared)=0.664996
}

test nodesets-skip {the nodes given to skip are left out} -body {
    fenring::spice::nodesets [solution_text] {vctrl xpfd.yu}
} -result {.nodeset v(vdd)=0.665
.nodeset v(xpfd.rst)=2.61066e-05
.nodeset v(squared)=0.664996
}

test nodesets-missing {a log without the initial solution fails} -body {
    fenring::spice::nodesets "No. of Data Rows : 682\nrun_complete\n" {}
} -returnCodes error -match glob -result {*no initial transient solution*}

test nodesets-garbled {a garbled voltage fails} -body {
    fenring::spice::nodesets [string map {2.61066e-05 2.61x} [solution_text]] {}
} -returnCodes error -match glob -result {*unread line*xpfd.rst*}

test nodesets-nan {a voltage that is not a number fails} -body {
    fenring::spice::nodesets [string map {0.664996 nan} [solution_text]] {}
} -returnCodes error -match glob -result {*unread line*squared*}

test nodesets-empty {a table with no node fails} -body {
    fenring::spice::nodesets "Initial Transient Solution\n---\n\nNode   Voltage\n----   -------\n\n\nrun_complete\n" {}
} -returnCodes error -match glob -result {*no node voltage*}

# priority lent to the loop bench

test lend_priority-child {a bench below the lent niceness moves there, and its children follow} -body {
    set script [makeFile "source [list [file join $here .. tcl spice.tcl]]\nputs \[list \[fenring::spice::lend_priority\] \[exec sh -c {cat /proc/\$\$/stat}\]\]\n" lend.tcl]
    lassign [exec [info nameofexecutable] $script] bench child
    set fields [regexp -all -inline {\S+} [string range $child [expr {[string last ")" $child] + 1}] end]]
    set expected [expr {max($fenring::spice::lent_niceness, [fenring::spice::niceness])}]
    list [expr {$bench == $expected}] [expr {[lindex $fields 16] == $expected}]
} -result {1 1}

test niceness-own {the test's own niceness reads as an integer} -body {
    string is integer -strict [fenring::spice::niceness]
} -result 1

test niceness-no-process {a process that does not exist fails} -body {
    fenring::spice::niceness 999999999
} -returnCodes error -match glob -result {*no such file*}

# a run's lost start

test start-lost-timepoint {a transient that stops at its initial timepoint lost its start} -body {
    fenring::spice::start_lost {ngspice run failed (x.log): doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xvco.o1"}
} -result 1

test start-lost-op {an operating point that failed before the transient lost its start} -body {
    fenring::spice::start_lost {ngspice run failed (curve0.log): Error: Transient op failed, timestep too small}
} -result 1

test start-lost-later {a time step too small later in the run is no lost start} -body {
    fenring::spice::start_lost {ngspice run failed (x.log): doAnalyses: TRAN:  Timestep too small; time = 1.2e-09}
} -result 0

test start-lost-other {another error and an empty message are no lost start} -body {
    list [fenring::spice::start_lost {no data rows in curve0_003.txt}] [fenring::spice::start_lost {}]
} -result {0 0}

cleanupTests
