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

# listed misses of the logic bench as a dict of case name and reason, from a plain list with a
# case name and its reason on each line; blank lines and lines starting with # are skipped
proc ::fenring::svbench::read_misses {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set misses [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s+(\S.*)$} $line -> name reason]} {
            error "[file tail $path] line $number gives no reason for '$line'"
        }
        if {[dict exists $misses $name]} {
            error "[file tail $path] lists $name twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# failed cases of the logic bench's output, as a dict: failures counts the failed cases that
# misses (a dict of case name and reason) does not list, listed names the listed cases that
# failed and passing the listed cases that passed. Every case line and the closing line must
# agree, and every listed case must have run.
proc ::fenring::svbench::logic_results {text {misses {}}} {
    set names {}
    set failed 0
    set listed {}
    set passing {}
    set complete {}
    foreach line [split $text \n] {
        if {[regexp {^case } $line]} {
            lassign [case_line $line $names] name verdict
            lappend names $name
            if {$verdict eq "FAIL"} {
                incr failed
                if {[dict exists $misses $name]} {
                    lappend listed $name
                }
            } elseif {[dict exists $misses $name]} {
                lappend passing $name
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
    foreach name [dict keys $misses] {
        if {$name ni $names} {
            error "the listed miss $name is not a case of the run"
        }
    }
    return [dict create failures [expr {$failed - [llength $listed]}] listed $listed passing $passing]
}

# failed cases of the logic bench's output that misses does not list
proc ::fenring::svbench::logic_failures {text {misses {}}} {
    return [dict get [logic_results $text $misses] failures]
}

# the bandwidth row after gain trim, lowest and highest in MHz, from the rows bandwidth_low
# and bandwidth_high of a limits file (signoff/fenring.limits.toml unless another is named)
proc ::fenring::svbench::bandwidth_row {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff fenring.limits.toml]
    }
    if {[info commands ::fenring::crossings::limits] eq ""} {
        source [file join $root tcl crossings.tcl]
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows [fenring::crossings::limits $text]
    set row {}
    foreach {name key} {bandwidth_low min bandwidth_high max} {
        if {![dict exists $rows $name $key]} {
            error "[file tail $path] gives no $key in the row $name"
        }
        if {![dict exists $rows $name unit] || [dict get $rows $name unit] ne "MHz"} {
            error "the row $name of [file tail $path] is not in MHz"
        }
        lappend row [dict get $rows $name $key]
    }
    if {[lindex $row 0] >= [lindex $row 1]} {
        error "the bandwidth row of [file tail $path] runs from [lindex $row 0] to [lindex $row 1] MHz"
    }
    return $row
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
