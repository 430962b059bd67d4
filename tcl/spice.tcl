# ngspice runner shared by the benches
package provide fenring::spice 1.0

namespace eval ::fenring::spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # process, supply, temperature and passive spread of each corner
    variable corners {
        tt {process tt vdd 0.70  temp 25  rscale 1.0 cscale 1.0 cwire 1.5e-16}
        ss {process ss vdd 0.665 temp 125 rscale 1.2 cscale 1.2 cwire 1.5e-16}
        ff {process ff vdd 0.735 temp -40 rscale 0.8 cscale 0.8 cwire 1.5e-16}
    }
    variable models {tt 7nm_TT.pm ss 7nm_SS.pm ff 7nm_FF.pm}
}

proc ::fenring::spice::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc ::fenring::spice::under_signoff {} {
    return [expr {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""}]
}

# corner settings: from signoff's environment, else from the table
proc ::fenring::spice::corner {{name ""}} {
    variable corners
    if {[under_signoff]} {
        set c [dict create name $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS)]
        foreach key {vdd temp rscale cscale cwire} {
            set var SIGNOFF_[string toupper $key]
            if {![info exists ::env($var)] || $::env($var) eq ""} {
                error "signoff environment lacks $var"
            }
            dict set c $key $::env($var)
        }
        return $c
    }
    if {$name eq ""} {
        set name tt
    }
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (tt, ss or ff)"
    }
    return [dict merge [dict create name $name] [dict get $corners $name]]
}

# 1 when the corner carries more than the nominal wire load of its table row
proc ::fenring::spice::loaded {corner} {
    variable corners
    set process [dict get $corner process]
    if {![dict exists $corners $process]} {
        error "no nominal wire load for process '$process'"
    }
    return [expr {[dict get $corner cwire] > 1.01 * [dict get $corners $process cwire]}]
}

# header lines: models, temperature and parameters of the corner
proc ::fenring::spice::header {corner} {
    variable models
    if {[under_signoff]} {
        set text ".include $::env(SIGNOFF_HEADER)\n"
        # the doubled-load rows change cwire through the environment
        append text ".param cwire=[dict get $corner cwire]\n"
        return $text
    }
    set model [file join [pdk_root] asap7 models ngspice [dict get $models [dict get $corner process]]]
    set text ".include $model\n.temp [dict get $corner temp]\n"
    foreach key {vdd rscale cscale cwire} {
        append text ".param $key=[dict get $corner $key]\n"
    }
    return $text
}

# include lines for netlists of ip/
proc ::fenring::spice::includes {names what} {
    variable root
    set text ""
    foreach name $names {
        set path [file join $root ip $name.sp]
        if {![file exists $path]} {
            error "no netlist for $what '$name' ($path)"
        }
        append text ".include $path\n"
    }
    return $text
}

# leaf netlists: signoff's list, else the project's files
proc ::fenring::spice::netlist {leaves} {
    if {[under_signoff]} {
        return ".include $::env(SIGNOFF_NETLIST)\n"
    }
    return [includes $leaves cell]
}

# parent levels are always included from ip/
proc ::fenring::spice::parents {names} {
    return [includes $names parent]
}

proc ::fenring::spice::write_init {dir} {
    set osdi [file join [pdk_root] asap7 models osdi bsimcmg.osdi]
    if {![file exists $osdi]} {
        error "device model library missing: $osdi"
    }
    set text "set num_threads=1\nosdi $osdi\n"
    set path [file join $dir .spiceinit]
    if {[file exists $path]} {
        set f [open $path]
        set old [read $f]
        close $f
        if {$old eq $text} {
            return
        }
    }

    # decks of one folder run side by side, so an ngspice that starts while the file
    # is rewritten must never read it empty: write a twin and rename it into place
    set twin [file join $dir .spiceinit.[pid].[clock clicks]]
    set f [open $twin w]
    puts -nonewline $f $text
    close $f
    file rename -force $twin $path
}

# decks run side by side, at most this many at once
namespace eval ::fenring::spice {
    variable jobs 3
    if {[info exists ::env(FENRING_JOBS)] && [string is integer -strict $::env(FENRING_JOBS)]
            && $::env(FENRING_JOBS) >= 1 && $::env(FENRING_JOBS) <= 3} {
        set jobs $::env(FENRING_JOBS)
    }
}

proc ::fenring::spice::write_deck {dir name deck} {
    file mkdir $dir
    write_init $dir
    set path [file join $dir $name.sp]
    set f [open $path w]
    puts -nonewline $f $deck
    close $f
    return $path
}

proc ::fenring::spice::read_log {dir name status message} {
    set log [file join $dir $name.log]
    if {![file exists $log]} {
        error "ngspice left no log for [file join $dir $name.sp]: $message"
    }
    set f [open $log]
    set text [read $f]
    close $f
    check_log $text $log
    if {$status} {
        error "ngspice failed on [file join $dir $name.sp]: $message"
    }
    return $log
}

# run one deck in dir; the deck's control block must end with 'echo run_complete'
proc ::fenring::spice::run {dir name deck} {
    write_deck $dir $name $deck
    set status [catch {
        exec -ignorestderr sh -c "cd '$dir' && exec ngspice -b '$name.sp' -o '$name.log'" </dev/null 2>@1
    } message]
    return [read_log $dir $name $status $message]
}

# the deck with a shunt from every node to ground, ahead of its control block
proc ::fenring::spice::shunted {deck resistance} {
    set index [string first "\n.control" $deck]
    if {$index < 0} {
        error "deck has no control block for the shunt option"
    }
    return "[string range $deck 0 $index].options rshunt=$resistance\n[string range $deck [expr {$index + 1}] end]"
}

# the deck with the largest step of every transient cut to the one given; a deck with no
# transient whose step equals its largest step fails
proc ::fenring::spice::shorter_step {deck step} {
    set text [format %.3gp [expr {$step * 1e12}]]
    set count [regsub -all -line {^tran (\S+) (\S+) 0 \1(.*)$} $deck "tran $text \\2 0 $text\\3" deck]
    if {!$count} {
        error "deck has no transient with its largest step to shorten"
    }
    return $deck
}

# 1 when a run's error says that its start found no operating point: the transient's
# initial timepoint, or the operating point before it
proc ::fenring::spice::start_lost {message} {
    return [expr {[string match -nocase "*initial timepoint*" $message]
        || [string match -nocase "*op failed*" $message]}]
}

# the deck to try after a run that stopped on a time step too small, or an error once two
# retries have failed. A lost operating point gets the node shunt first and a transient that
# stalls part way gets the shorter step first, because at ff a seed whose operating point
# holds without the shunt loses it with the shunt at the shorter step; the second retry
# takes both.
proc ::fenring::spice::retry_deck {deck message tries step {resistance 1e11}} {
    if {![string match -nocase "*timestep too small*" $message]} {
        error $message
    }
    if {![string is integer -strict $tries] || $tries < 0} {
        error "retry_deck: tries must be a count, not '$tries'"
    }
    set lost [start_lost $message]
    switch -- $tries {
        0 {
            if {$lost} {
                return [shunted $deck $resistance]
            }
            return [shorter_step $deck $step]
        }
        1 {
            return [shorter_step [shunted $deck $resistance] $step]
        }
        default {
            error $message
        }
    }
}

# At ss and -40 C the pump's operating point fails for want of conductance on nodes that
# only subthreshold devices hold, so a run that stops on a time step too small runs once
# more with 100 Gohm from every node to ground. That draws 7 pA at most, against the pump's
# leakage of about 1 nA. The first log is kept as NAME.first.log.
proc ::fenring::spice::run_shunted {dir name deck} {
    if {![catch {run $dir $name $deck} log]} {
        return $log
    }
    if {![string match -nocase "*timestep too small*" $log]} {
        error $log
    }
    file rename -force [file join $dir $name.log] [file join $dir $name.first.log]
    return [run $dir $name [shunted $deck 1e11]]
}

proc ::fenring::spice::finished {name channel} {
    variable done
    append done($name,output) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set done($name) [list $status [string trim "$done($name,output) $message"]]
}

# run decks given as name and deck pairs, at most 'jobs' at once; every deck runs to its
# end. Returns for each name, in order, {1 log} or {0 message}.
proc ::fenring::spice::run_each {dir decks} {
    variable jobs
    variable done
    array unset done
    set names {}
    foreach {name deck} $decks {
        if {$name in $names} {
            error "run_each: deck name '$name' given twice"
        }
        write_deck $dir $name $deck
        lappend names $name
    }
    set waiting $names
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < $jobs} {
            set waiting [lassign $waiting name]
            set done($name,output) ""
            set channel [open |[list sh -c "cd '$dir' && exec ngspice -b '$name.sp' -o '$name.log'" </dev/null 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::fenring::spice::finished $name $channel]
            lappend running $name
        }
        set still {}
        foreach name $running {
            if {![info exists done($name)]} {
                lappend still $name
            }
        }
        if {[llength $still] == [llength $running]} {
            vwait ::fenring::spice::done
            continue
        }
        set running $still
    }
    set results {}
    foreach name $names {
        lassign $done($name) status message
        if {[catch {read_log $dir $name $status $message} log]} {
            lappend results $name [list 0 $log]
        } else {
            lappend results $name [list 1 $log]
        }
    }
    array unset done
    return $results
}

# as run_each, but the first failure is raised once every deck has run; returns the logs
proc ::fenring::spice::run_all {dir decks} {
    set logs {}
    foreach {name result} [run_each $dir $decks] {
        lassign $result ok log
        if {!$ok} {
            error $log
        }
        lappend logs $log
    }
    return $logs
}

# an aborted run can exit with status 0, so the log is read. The causes come before the
# generic error line, because an aborted transient is followed by an "Error: incomplete
# or empty netlist" that names no cause.
proc ::fenring::spice::check_log {text log} {
    foreach pattern {
        {(?i)^.*timestep too small.*$}
        {(?i)^(?!\s*warning).*singular matrix.*$}
        {(?i)^.*no such vector.*$}
        {(?i)^.*doanalyses: .*$}
        {(?i)^.*simulation\(s\) aborted.*$}
        {(?i)^\s*error[: ].*$}
    } {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice run failed ($log): [string trim $line]"
        }
    }
    if {![regexp -line {^run_complete\s*$} $text]} {
        error "ngspice run did not complete ($log)"
    }
}

# values printed as 'name = number' in a log; every name must be present and numeric
proc ::fenring::spice::values {log names} {
    set f [open $log]
    set text [read $f]
    close $f
    set result [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*[string tolower $name]\\s*=\\s*(\\S+)" [string tolower $text]]
        if {[llength $matches] == 0} {
            error "no value of $name in $log"
        }
        set value [lindex $matches end]
        if {![string is double -strict $value]} {
            error "value of $name is not a number ($value) in $log"
        }
        dict set result $name $value
    }
    return $result
}

# fields of /proc/ID/stat after the command name, the state first
proc ::fenring::spice::stat_fields {id} {
    set channel [open /proc/$id/stat]
    set stat [read $channel]
    close $channel
    return [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
}

# own and reaped children's cpu time, from /proc
proc ::fenring::spice::cpu_seconds {} {
    set fields [stat_fields [pid]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# .nodeset lines for the node voltages of a log's initial transient solution, leaving out
# branch currents, device-internal nodes and the nodes given in skip
proc ::fenring::spice::nodesets {text skip} {
    set start [string first "Initial Transient Solution" $text]
    if {$start < 0} {
        error "log holds no initial transient solution"
    }
    set lines [split [string range $text $start end] \n]
    set header [lsearch -regexp $lines {^Node\s+Voltage\s*$}]
    if {$header < 0} {
        error "initial transient solution has no node table"
    }
    set result ""
    foreach line [lrange $lines [expr {$header + 1}] end] {
        if {[regexp {^-+\s+-+\s*$} $line]} {
            continue
        }
        if {[string trim $line] eq ""} {
            break
        }
        lassign [regexp -all -inline {\S+} $line] node volts extra
        if {$extra ne "" || ![string is double -strict $volts] || [regexp -nocase {nan|inf} $volts]} {
            error "initial transient solution has an unread line: '$line'"
        }
        if {[string match *#* $node] || [lsearch -exact $skip $node] >= 0} {
            continue
        }
        append result ".nodeset v($node)=$volts\n"
    }
    if {$result eq ""} {
        error "initial transient solution gives no node voltage"
    }
    return $result
}

# The serial whole-IP lanes of the loop and power benches set the length of a sign-off run,
# so the other spice benches run themselves and their ngspice children at a lower
# priority and lend those lanes their share.
namespace eval ::fenring::spice {
    variable lent_niceness 5
}

proc ::fenring::spice::niceness {{id ""}} {
    if {$id eq ""} {
        set id [pid]
    }
    set value [lindex [stat_fields $id] 16]
    if {![string is integer -strict $value]} {
        error "no niceness in /proc/$id/stat"
    }
    return $value
}

proc ::fenring::spice::lend_priority {} {
    variable lent_niceness
    set now [niceness]
    if {$now >= $lent_niceness} {
        return $now
    }
    if {[catch {exec renice -n $lent_niceness -p [pid]} message]} {
        error "renice failed: $message"
    }
    set now [niceness]
    if {$now < $lent_niceness} {
        error "renice left the bench at niceness $now"
    }
    return $now
}
