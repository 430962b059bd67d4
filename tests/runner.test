package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# the suite runner, copied beside test files of its own; returns its exit status and
# its last line
proc suite {files {misses ""}} {
    set folder [makeDirectory runner_suite]
    foreach old [glob -nocomplain -directory $folder *] {
        file delete -force $old
    }
    file copy -force [file join $::here all.tcl] $folder
    dict for {name body} $files {
        makeFile "package require tcltest 2.5\nnamespace import ::tcltest::*\n$body\ncleanupTests\n" $name $folder
    }
    if {$misses ne ""} {
        makeFile $misses known_misses.txt $folder
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $folder all.tcl] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    removeDirectory runner_suite
    return [list $status [lindex [split [string trim $output] \n] end]]
}

set passing {test one {passes} -body {expr {1 + 1}} -result 2}
set failing {test two {fails} -body {expr {1 + 1}} -result 3}
set skipping {test three {skipped} -constraints notThisMachine -body {expr {1}} -result 1}

test runner-pass {a passing suite passes} -body {
    suite [dict create a.test $passing]
} -result {0 {all: 1 passed, 0 failed, 0 listed misses, 0 skipped in 1 test file}}

test runner-fail {a failing test fails the suite} -body {
    suite [dict create a.test "$passing\n$failing"]
} -result {1 {all: 1 passed, 1 failed, 0 listed misses, 0 skipped in 1 test file}}

test runner-fail-listed {a listed failing test does not fail the suite} -body {
    suite [dict create a.test "$passing\n$failing"] "two the answer is kept as a known miss\n"
} -result {0 {all: 1 passed, 0 failed, 1 listed misses, 0 skipped in 1 test file}}

test runner-skip {a skipped test fails the suite} -body {
    suite [dict create a.test "$passing\n$skipping"]
} -result {1 {all: 1 passed, 1 failed, 0 listed misses, 1 skipped in 1 test file}}

test runner-skip-listed {a skipped test listed with its reason does not} -body {
    suite [dict create a.test "$passing\n$skipping"] "three needs a machine this suite does not have\n"
} -result {0 {all: 1 passed, 0 failed, 1 listed misses, 1 skipped in 1 test file}}

test runner-skip-quiet {a skip in a file that hides its skips fails the suite} -body {
    suite [dict create a.test "configure -verbose {}\n$passing\n$skipping"] "three is listed but cannot be named\n"
} -match glob -result {1 {all: 1 passed, 1 failed, 0 listed misses, 0 skipped in 1 test file*}}

test runner-no-reason {a listed miss without a reason stops the suite} -body {
    lindex [suite [dict create a.test $passing] "three\n"] 0
} -result 2

cleanupTests
