#!/usr/bin/env tclsh

set tests [file dirname [file normalize [info script]]]
set timeout 1800
set patterns {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    if {$word eq "-timeout"} {
        set argv [lassign $argv timeout]
        if {![string is integer -strict $timeout] || $timeout < 1} {
            puts stderr "all.tcl: -timeout needs a whole number of seconds"
            exit 2
        }
    } else {
        lappend patterns $word
    }
}
if {![llength $patterns]} {
    set patterns {*.test}
}

set files {}
foreach pattern $patterns {
    lappend files {*}[glob -nocomplain -types f -directory $tests -- $pattern]
}
set files [lsearch -all -inline -glob $files *.test]
set files [lsort -unique $files]
if {![llength $files]} {
    puts stderr "all.tcl: no test file in $tests matches $patterns"
    exit 1
}

# listed misses

set misses [dict create]
set misses_path [file join $tests known_misses.txt]
if {[file exists $misses_path]} {
    set channel [open $misses_path]
    set line_number 0
    foreach line [split [read $channel] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts stderr "all.tcl: known_misses.txt line $line_number gives no reason for '$line'"
            exit 2
        }
        dict set misses $name $reason
    }
    close $channel
}

# each file runs in its own tclsh, so a crash or an exit in one file cannot hide the others

set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] fenring-tests-[pid]]
file mkdir $scratch
set bootstrap [file join $scratch bootstrap.tcl]
set channel [open $bootstrap w]
puts $channel {
    package require tcltest
    tcltest::configure -verbose {body pass skip error} -tmpdir [lindex $argv 1]
    set file [lindex $argv 0]
    set argv {}
    set argc 0
    set argv0 $file
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "==== test file error: $::errorInfo"
        exit 1
    }
    exit 0
}
close $channel

proc collect {channel file} {
    append ::output($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set ::status($file) "exit status [lindex $code 2]"
        } else {
            set ::status($file) $message
        }
    } else {
        set ::status($file) ok
    }
}

proc expire {channel file} {
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
    catch {close $channel}
    set ::status($file) "no result after $::timeout s"
}

proc run {file} {
    set ::output($file) ""
    set channel [open |[list [info nameofexecutable] $::bootstrap $file $::scratch 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $file]
    set timer [after [expr {$::timeout * 1000}] [list expire $channel $file]]
    vwait ::status($file)
    after cancel $timer
}

# results

set passed 0
set failed 0
set skipped 0
set listed 0
set broken {}
set ran {}
cd $tests
foreach file $files {
    run $file
    set name [file tail $file]
    set file_passed 0
    set file_skipped {}
    set file_failed {}
    set block ""
    set report {}
    set totals {}
    foreach line [split $output($file) \n] {
        if {$block ne ""} {
            append text $line\n
            if {$line eq "==== $block FAILED"} {
                if {![dict exists $misses $block]} {
                    append report $text
                }
                set block ""
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            incr file_passed
            lappend ran $test passed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> test]} {
            lappend file_skipped $test
            lappend ran $test skipped
            append report $line\n
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> test]} {
            lappend file_failed $test
            lappend ran $test failed
            set block $test
            set text $line\n
        } elseif {[regexp {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> \
                total_passed total_skipped total_failed]} {
            lappend totals $total_passed $total_skipped $total_failed
        } elseif {$line ne ""} {
            append report $line\n
        }
    }
    if {$block ne ""} {
        append report $text
    }
    puts -nonewline $report

    # a skipped test fails unless it is listed with its reason
    set file_listed 0
    set unlisted 0
    foreach test [concat $file_failed $file_skipped] {
        if {[dict exists $misses $test]} {
            incr file_listed
            puts "listed miss: $test ([dict get $misses $test])"
        } else {
            incr unlisted
        }
    }
    foreach test $file_skipped {
        if {![dict exists $misses $test]} {
            puts "skipped test not listed in known_misses.txt: $test"
        }
    }

    # a file that sets its own verbosity hides its passes and skips, but the tcltest totals
    # still count them; a skip that names no test cannot be listed, so it fails
    foreach {total_passed total_skipped total_failed} $totals {
        set file_passed [expr {max($file_passed, $total_passed)}]
        if {$total_skipped > [llength $file_skipped]} {
            incr unlisted [expr {$total_skipped - [llength $file_skipped]}]
            puts "$name: [expr {$total_skipped - [llength $file_skipped]}] skipped tests that print no name"
        }
        if {$total_failed > [llength $file_failed]} {
            incr unlisted [expr {$total_failed - [llength $file_failed]}]
        }
    }
    set file_skipped [llength $file_skipped]
    if {$status($file) ne "ok"} {
        lappend broken "$name: $status($file)"
    } elseif {$file_passed + $file_skipped + $unlisted + $file_listed == 0} {
        lappend broken "$name: no test ran"
    }
    puts "$name: $file_passed passed, $unlisted failed, $file_listed listed misses, $file_skipped skipped"
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $unlisted
    incr listed $file_listed
}
file delete -force $scratch

# stale lines in the list of misses

foreach test [dict keys $misses] {
    if {![dict exists $ran $test]} {
        if {$patterns eq "*.test"} {
            puts "listed miss did not run: $test"
        }
    } elseif {[dict get $ran $test] eq "passed"} {
        puts "listed miss now passes, remove its line from known_misses.txt: $test"
    }
}
foreach line $broken {
    puts "test file failed: $line"
}
set count [llength $files]
set summary "all: $passed passed, $failed failed, $listed listed misses, $skipped skipped in $count test file[expr {$count == 1 ? "" : "s"}]"
if {[llength $broken]} {
    append summary " ([llength $broken] with errors)"
}
puts $summary
exit [expr {$failed > 0 || [llength $broken] > 0}]
