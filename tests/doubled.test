package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl margins.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the [[corner]] tables of a configuration, comments dropped
proc corner_tables {text} {
    set tables {}
    set current ""
    foreach line [split $text \n] {
        if {[string match {\[\[*} $line]} {
            if {$current ne ""} {
                lappend tables [string trim $current]
            }
            set current [expr {$line eq {[[corner]]} ? "$line\n" : ""}]
        } elseif {$current ne "" && ![string match #* $line]} {
            append current $line\n
        }
    }
    if {$current ne ""} {
        lappend tables [string trim $current]
    }
    return $tables
}

# the configuration's text with one key of one [[spec]] row set to a new value
proc row_changed {text name key value} {
    set parts [split [string map [list {[[spec]]} \x01] $text] \x01]
    set found 0
    set changed [list [lindex $parts 0]]
    foreach part [lrange $parts 1 end] {
        if {[regexp -line "^name = \"$name\"\$" $part]} {
            if {![regsub -line "^$key = .*\$" $part "$key = $value" part]} {
                error "row $name has no $key"
            }
            incr found
        }
        lappend changed $part
    }
    if {$found != 1} {
        error "$found rows named $name"
    }
    return [join $changed {[[spec]]}]
}

# problems of a changed copy, written to the test's temporary folder
proc copy_problems {name key value} {
    set folder [makeDirectory doubled_copies]
    set path [makeFile [row_changed [read_text $::doubled] $name $key $value] fenring-doubled.toml $folder]
    set rows [fenring::margins::read_limits [list $path]]
    return [fenring::margins::twin_problems [fenring::margins::read_limits [list $::locked]] $rows]
}

set locked [file join $root signoff fenring.limits.toml]
set project [file join $root signoff fenring.toml]
set doubled [file join $root doubled fenring-doubled.toml]

test doubled-corners-locked {the doubled-load configuration has exactly the corners of the locked limits} -body {
    set mine [corner_tables [read_text $doubled]]
    set theirs [corner_tables [read_text $locked]]
    list [llength $mine] [expr {$mine eq $theirs}]
} -result {3 1}

test doubled-corner-tables-read {the corner reader sees a changed temperature} -body {
    set text "\[\[corner\]\]\nname = \"tt\"\ntemp = 25\n\n\[\[spec\]\]\nname = \"a\"\n"
    set changed [string map {"temp = 25" "temp = 27"} $text]
    list [corner_tables $text] [expr {[corner_tables $text] eq [corner_tables $changed]}]
} -result [list [list "\[\[corner\]\]\nname = \"tt\"\ntemp = 25"] 0]

test doubled-rows-apart {every doubled-load row of make doubled is a twin of a locked row and is judged in no other configuration} -body {
    set signoff [fenring::margins::read_limits [list $locked $project]]
    set rows [fenring::margins::read_limits [list $doubled]]
    set problems {}
    dict for {name row} $rows {
        if {![string match *_2x $name] || ![dict exists $signoff [string range $name 0 end-3]]} {
            lappend problems "$name has no nominal row"
        }
        if {[dict exists $signoff $name]} {
            lappend problems "$name is judged twice"
        }
    }
    list [dict keys $rows] $problems
} -result {{drift_low_2x drift_high_2x ramp_lock_2x bandwidth_low_2x bandwidth_high_2x peaking_2x jitter_2x spur_2x} {}}

test doubled-includes-benches {the configuration includes the benches of the sign-off run and nothing else} -body {
    set pattern {(?n)^include\s*=\s*(.*)$}
    regexp $pattern [read_text $doubled] -> mine
    regexp $pattern [read_text $project] -> theirs
    list $mine [expr {[string trim $mine {"}] in [regexp -all -inline {[^\s",\[\]]+} $theirs]}]
} -result {{"signoff/parts/benches.toml"} 1}

test doubled-limits-locked {every doubled-load row has the bounds, unit, corners and figure of its locked twin, at 0.3 fF} -body {
    fenring::margins::twin_problems [fenring::margins::read_limits [list $locked]] \
        [fenring::margins::read_limits [list $doubled]]
} -result {}

test doubled-limit-loosened {a copy with spur_2x loosened to -20 dBc fails} -body {
    copy_problems spur_2x max -20
} -cleanup {
    removeDirectory doubled_copies
} -result {{spur_2x has max -20, spur has -35}}

test doubled-limit-tightened {a copy with jitter_2x tightened to 3.5 ps fails, since the margin table judges both loads by the locked bound} -body {
    copy_problems jitter_2x max 3.5
} -cleanup {
    removeDirectory doubled_copies
} -result {{jitter_2x has max 3.5, jitter has 4}}

test doubled-limit-same-number {a bound written another way is the same bound} -body {
    copy_problems drift_low_2x min 0.150
} -cleanup {
    removeDirectory doubled_copies
} -result {}

test doubled-corner-dropped {a copy whose drift row holds at ss alone fails} -body {
    copy_problems drift_high_2x corners {["ss"]}
} -cleanup {
    removeDirectory doubled_copies
} -result {{drift_high_2x has corners ss, drift_high has ss ff}}

test doubled-unit-changed {a copy with the bandwidth in another unit fails} -body {
    copy_problems bandwidth_high_2x unit {"GHz"}
} -cleanup {
    removeDirectory doubled_copies
} -result {{bandwidth_high_2x has unit GHz, bandwidth_high has MHz}}

test doubled-nominal-load {a copy that runs a row at the nominal wire load fails} -body {
    copy_problems peaking_2x at {{cwire = 1.5e-16}}
} -cleanup {
    removeDirectory doubled_copies
} -result {{peaking_2x is run at {cwire=1.5e-16}, the locked doubled-load rows at {cwire=3e-16}}}

test doubled-figure-changed {a copy that judges another figure fails} -body {
    copy_problems ramp_lock_2x figure {"system.lock_us"}
} -cleanup {
    removeDirectory doubled_copies
} -result {{ramp_lock_2x has figure system.lock_us, ramp_lock has system.ramp_drops}}

test doubled-limit-garbled {a copy whose bound is not a number fails} -body {
    copy_problems spur_2x max minus35
} -cleanup {
    removeDirectory doubled_copies
} -returnCodes error -match glob -result {*max is not a number*}

test doubled-twin-missing {a row without a nominal twin in the locked limits is named} -body {
    fenring::margins::twin_problems [fenring::margins::read_limits [list $locked]] \
        [dict create supply_2x {name supply_2x figure power.power_mw max 20}]
} -result {{supply_2x has no nominal row in the locked limits}}

test doubled-locked-loads-differ {locked doubled-load rows at two wire loads cannot set the load} -body {
    fenring::margins::twin_problems [dict create a_2x {at {{cwire = 3e-16}}} b_2x {at {{cwire = 4e-16}}}] {}
} -returnCodes error -match glob -result {*2 wire loads, one expected*}

cleanupTests
