# builds, runs and reads the SystemVerilog benches of fenring_ctrl
package provide fenring::svbench 1.0

namespace eval ::fenring::svbench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# the run folder: $SIGNOFF_DIR under signoff, else build/NAME in the project
proc ::fenring::svbench::run_dir {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build $name]
    }
    file mkdir $dir
    return $dir
}

# the logic's sources in compile order, from rtl/fenring_ctrl.f
proc ::fenring::svbench::rtl_files {} {
    variable root
    set list [file join $root rtl fenring_ctrl.f]
    set channel [open $list]
    set text [read $channel]
    close $channel
    set files {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set path [file join $root $line]
        if {![file isfile $path]} {
            error "rtl/fenring_ctrl.f names a missing file: $line"
        }
        lappend files $path
    }
    if {![llength $files]} {
        error "rtl/fenring_ctrl.f names no file"
    }
    return $files
}

# runs a command with its output into a log; a non-zero exit is an error naming the log
proc ::fenring::svbench::run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[file tail [lindex $args 0]] exited with status [lindex $code 2]; see $log"
        }
        error "[file tail [lindex $args 0]] failed: $message; see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# name and verdict of one case line of a Verilator bench; a name seen before fails
proc ::fenring::svbench::case_line {line seen} {
    if {![regexp {^case ([A-Za-z0-9_]+): (pass|FAIL), \S} $line -> name verdict]} {
        error "unreadable case line: $line"
    }
    if {$name in $seen} {
        error "case $name is reported twice"
    }
    return [list $name $verdict]
}

# failed cases of the logic bench's output; every case line and the closing line must agree
proc ::fenring::svbench::logic_failures {text} {
    set names {}
    set failed 0
    set complete {}
    foreach line [split $text \n] {
        if {[regexp {^case } $line]} {
            lassign [case_line $line $names] name verdict
            lappend names $name
            if {$verdict eq "FAIL"} {
                incr failed
            }
        } elseif {[regexp {^logic bench complete} $line]} {
            if {$complete ne "" || ![regexp {^logic bench complete: (\d+) cases, (\d+) failed$} $line -> count reported]} {
                error "unreadable or repeated closing line: $line"
            }
            set complete [list $count $reported]
        }
    }
    if {$complete eq ""} {
        error "the logic bench did not complete"
    }
    lassign $complete count reported
    if {$count != [llength $names] || $reported != $failed} {
        error "the closing line counts $count cases and $reported failed, the case lines [llength $names] and $failed"
    }
    if {![llength $names]} {
        error "the logic bench reported no case"
    }
    return $failed
}

# unknown output bits of the reset test, as a list of names; the closing line must agree
proc ::fenring::svbench::reset_unknowns {text} {
    set names {}
    set complete {}
    foreach line [split $text \n] {
        if {[regexp {^unknown output} $line]} {
            if {![regexp {^unknown output: (\S+) \(([a-z ]+)\)$} $line -> name when]} {
                error "unreadable unknown-output line: $line"
            }
            lappend names "$name ($when)"
        } elseif {[regexp {^reset test complete} $line]} {
            if {$complete ne "" || ![regexp {^reset test complete: (\d+) output bits checked twice, (\d+) unknown$} \
                    $line -> bits reported]} {
                error "unreadable or repeated closing line: $line"
            }
            set complete [list $bits $reported]
        }
    }
    if {$complete eq ""} {
        error "the reset test did not complete"
    }
    lassign $complete bits reported
    if {$bits == 0} {
        error "the reset test checked no output bit"
    }
    if {$reported != [llength $names]} {
        error "the closing line counts $reported unknown bits, the report lists [llength $names]"
    }
    return $names
}

# synthesis of a top with Yosys's generic cells; any latch, or any problem that check finds, is an error.
# abc runs under /tmp because it can hang under a long TMPDIR.
proc ::fenring::svbench::synth_check {top files log} {
    set script "read_slang [join $files] --top $top; synth -top $top; check -assert; "
    append script {select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*; stat}
    set saved [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]
    set ::env(TMPDIR) /tmp
    set failed [catch {run $log yosys -p $script} result options]
    if {$saved eq ""} {
        unset ::env(TMPDIR)
    } else {
        set ::env(TMPDIR) $saved
    }
    return -options $options $result
}
