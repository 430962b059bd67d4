#!/usr/bin/env tclsh
# usage: tclsh tools/crossings.tcl ?-report? ?-blocks "vco drift"? ?-crossings "slow_cold ..."? ?-pairs "vco:slow_cold ..."?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl crossings.tcl]

# process corner and the settings of each crossing. Every run gets all five settings, so
# that the rows of a bench with an 'at' of their own (the doubled loads, the fast corner
# at -40 C and 0.665 V) collapse into the one run of the crossing.
set crossings {
    slow_cold {corner ss vdd 0.665 temp -40 rscale 1.2 cscale 1.2 cwire 1.5e-16
        title "slow and cold"}
    fast_hot_low {corner ff vdd 0.665 temp 125 rscale 0.8 cscale 0.8 cwire 1.5e-16
        title "fast and hot at low supply"}
    fast_cold_low {corner ff vdd 0.665 temp -40 rscale 0.8 cscale 0.8 cwire 1.5e-16
        title "fast and cold at low supply"}
    passives_slow {corner ss vdd 0.665 temp 125 rscale 0.8 cscale 0.8 cwire 1.5e-16
        title "passives against transistors, slow"}
    passives_fast {corner ff vdd 0.735 temp -40 rscale 1.2 cscale 1.2 cwire 1.5e-16
        title "passives against transistors, fast"}
}

# benches in the order they run, cheapest first, with the rows they answer, the figures
# kept for the record and the ngspice runs each may hold at once (FENRING_JOBS)
set blocks {
    model {rows {bandwidth_low bandwidth_high peaking} kept {^jitter_ps$ ^dead_zone_residual_pct$ ^model_cpu_s$}
        jobs 1}
    pump {rows {spur} kept {^spur_dbc_v[0-9p]+$ ^static_phase_ps_v[0-9p]+$ ^static_phase_ps_v[0-9p]+_seeds_worst$ ^leak_na$ ^lock_residual_pct$ ^cpu_s$}
        jobs 2}
    drift {rows {drift_low drift_high} kept {^drift_mid_pct$}
        jobs 2}
    vco {rows {range_low range_high band_overlap divider_headroom} kept {^ring_max_ghz$ ^divider_pass_ghz$}
        jobs 2}
}

# two benches at once, each of at most two ngspice runs (the model's two workers at one each)
set slots 2

# outer guard on a run, above signoff's own time-out of the bench
set guard_minutes 75

set output [file join $root build crossings]
set document [file join $root doc crossings.md]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc command_of {block crossing} {
    global crossings
    set settings [dict get $crossings $crossing]
    set command [list signoff sim signoff/fenring.toml $block --corner [dict get $settings corner]]
    foreach name {vdd temp rscale cscale cwire} {
        lappend command --at $name=[dict get $settings $name]
    }
    return $command
}

# run folder of one bench at one crossing
proc folder {block crossing} {
    global output
    return [file join $output $crossing $block]
}

# runs

proc start {block crossing} {
    global root blocks guard_minutes running
    set out [folder $block $crossing]
    file delete -force $out $out.txt $out.record
    file mkdir [file dirname $out]
    set command [concat [command_of $block $crossing] --out [list $out]]
    set jobs [dict get $blocks $block jobs]
    set script "cd [list $root] && FENRING_JOBS=$jobs timeout [expr {$guard_minutes * 60}] [join $command] > [list $out.txt] 2>&1; status=\$?; times; exit \$status"
    puts "start $block at $crossing: [join $command]"
    flush stdout
    set channel [open |[list sh -c $script] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $block $crossing $channel]
    dict set running $block,$crossing [dict create started [clock milliseconds] output "" command [join $command]]
}

proc finish {block crossing channel} {
    global running
    set key $block,$crossing
    dict set running $key output "[dict get $running $key output][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set run [dict get $running $key]
    set wall [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]
    if {[catch {fenring::crossings::child_seconds [dict get $run output]} cpu]} {
        set cpu ""
    }
    set record [dict create status $status wall_s [format %.0f $wall] cpu_s [expr {$cpu eq "" ? "" : [format %.0f $cpu]}] \
        command [dict get $run command] finished [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]]
    write_text [folder $block $crossing].record $record
    puts "done $block at $crossing: status $status, [format %.0f $wall] s wall, $cpu s CPU"
    flush stdout
    dict unset running $key
    set ::finished $key
}

proc run_all {pairs} {
    global slots running
    set running [dict create]
    set waiting $pairs
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $slots} {
            set waiting [lassign $waiting pair]
            start {*}$pair
        }
        vwait ::finished
    }
}

# figures of one run

proc run_folder {block crossing} {
    set found [glob -nocomplain -types d -directory [file join [folder $block $crossing] spec $block] *]
    if {[llength $found] != 1} {
        error "[llength $found] run folders under [file join [folder $block $crossing] spec $block], one expected"
    }
    return [lindex $found 0]
}

# the crossing's settings as the run's header gave them to ngspice
proc header_check {block crossing dir} {
    global crossings
    set settings [dict get $crossings $crossing]
    set header [read_text [file join $dir header.spice]]
    set wrong {}
    if {![regexp -line {^\.temp\s+(\S+)} $header -> temp] || $temp != [dict get $settings temp]} {
        lappend wrong temp
    }
    foreach name {vdd rscale cscale cwire} {
        if {![regexp -line "^\\.param\\s+$name=(\\S+)" $header -> value] || $value != [dict get $settings $name]} {
            lappend wrong $name
        }
    }
    set model [expr {[dict get $settings corner] eq "ss" ? "7nm_SS.pm" : "7nm_FF.pm"}]
    if {![string match "*$model*" $header]} {
        lappend wrong process
    }
    return $wrong
}

# temperatures that the run's ngspice logs report, for the record
proc log_temperatures {dir} {
    set found {}
    foreach log [glob -nocomplain -directory $dir -types f *.log */*.log */*/*.log] {
        if {[file tail $log] eq "command.log"} {
            continue
        }
        foreach {all temp} [regexp -all -inline {Doing analysis at TEMP = ([-\d.]+)} [read_text $log]] {
            if {$temp ni $found} {
                lappend found $temp
            }
        }
    }
    return [lsort -real $found]
}

proc examine {block crossing limits} {
    global blocks crossings
    set out [folder $block $crossing]
    set result [dict create block $block crossing $crossing]
    if {![file exists $out.record]} {
        dict set result state "not run"
        return $result
    }
    set record [read_text $out.record]
    dict set result state run
    dict set result record $record
    set text ""
    if {[catch {run_folder $block $crossing} dir]} {
        dict set result reason $dir
        set dir ""
    } else {
        dict set result dir $dir
        set log [file join $dir command.log]
        if {[file exists $log]} {
            set text [read_text $log]
        }
        dict set result wrong [header_check $block $crossing $dir]
        dict set result temperatures [log_temperatures $dir]
    }
    set summary [expr {[file exists $out.txt] ? [read_text $out.txt] : ""}]
    dict set result summary $summary
    set found [fenring::crossings::printed $text]
    set judgements {}
    foreach row [dict get $blocks $block rows] {
        set judgement [fenring::crossings::judge [dict get $limits $row] $found]
        dict set judgement row $row
        lappend judgements $judgement
    }
    dict set result judgements $judgements
    set kept {}
    foreach pattern [dict get $blocks $block kept] {
        foreach name [lsearch -all -inline -regexp [dict keys $found] $pattern] {
            lappend kept $name [lindex [dict get $found $name] end]
        }
    }
    dict set result kept $kept
    if {"no figure" in [lmap judgement $judgements {dict get $judgement status}]
            || [dict get $record status] != 0 && ![regexp {row \S+, } $summary]} {
        set source [expr {[regexp -nocase {error|failed|abort|timestep too small} $text] ? $text : $summary}]
        dict set result reason [string map [list $::root/ ""] [fenring::crossings::reason $source 2]]
    }
    if {[dict get $record status] == 124} {
        dict set result reason "stopped by the outer guard after $::guard_minutes minutes"
    }
    if {$block eq "vco"} {
        dict set result three_ghz [expr {[regexp {fail[s]? at 3(\.000)? GHz} $text] ? "failed" :
            [dict exists $found div_headroom_pct] ? "divided correctly" : "not reached"}]
    }
    return $result
}

# the document

proc figure_text {judgement unit} {
    if {[dict get $judgement status] eq "no figure"} {
        return "| no figure | | no figure |"
    }
    return [format "| %.4g %s | %+.4g | %s |" [dict get $judgement value] $unit [dict get $judgement margin] [dict get $judgement status]]
}

# the hand-written findings of the last document, kept when the tables are rewritten
proc findings {} {
    global document
    if {![file exists $document]} {
        return ""
    }
    set text [read_text $document]
    set start [string first "\n## Findings\n" $text]
    if {$start < 0} {
        return ""
    }
    set text [string range $text [expr {$start + 1}] end]
    set end [string first "\n## " $text 3]
    if {$end >= 0} {
        set text [string range $text 0 $end]
    }
    return "[string trimright $text]\n\n"
}

proc document {results limits} {
    global crossings blocks root
    set relative [string length $root/]
    set text "# Corner crossings\n\n"
    append text "Generated by `make crossings` (tools/crossings.tcl), which runs each block's shortest bench once at each crossing through `signoff sim` and judges the printed figures against the rows of `signoff/fenring.limits.toml`. The runs are outside CI, and this file is rewritten from their run folders under `build/crossings/` (`tclsh tools/crossings.tcl -report` rewrites it without running). The findings are written by hand and kept when the tables are rewritten.\n\n"
    append text [findings]
    append text "## Crossings\n\n"
    append text "| crossing | name | process | supply | temperature | passives | signoff sim settings |\n|---|---|---|---|---|---|---|\n"
    dict for {name settings} $crossings {
        set passive [expr {[dict get $settings rscale] > 1.0 ? "+20%" : "-20%"}]
        append text "| [dict get $settings title] | $name | [dict get $settings corner] | [dict get $settings vdd] V | [dict get $settings temp] C | $passive | `--corner [dict get $settings corner][join [lmap key {vdd temp rscale cscale cwire} {format " --at %s=%s" $key [dict get $settings $key]}] ""]` |\n"
    }
    append text "\nEvery run is given all five settings, the typical ones too, so that the rows of a bench with an `at` of their own (the doubled wire loads of the oscillator rows, the fast corner at -40 C and 0.665 V) fall on the same point and the bench runs once. The header of every run folder was read back for its temperature, supply, passives, wire load and model card, and the ngspice logs for the temperature that they report.\n\n"
    append text "## Results\n\n"
    append text "Margins are positive where the row is met. The vco, drift and pump figures are schematic (transistors, no layout). The model figures come from the phase-domain model fitted at that crossing to the schematic blocks.\n\n"
    append text "| crossing | block | figures | row | limit | figure | margin | status |\n|---|---|---|---|---|---|---|---|\n"
    set runs {}
    foreach result $results {
        set block [dict get $result block]
        set crossing [dict get $result crossing]
        if {[dict get $result state] eq "not run"} {
            append text "| $crossing | $block | | | | | | not run |\n"
            continue
        }
        foreach judgement [dict get $result judgements] {
            set row [dict get $limits [dict get $judgement row]]
            append text "| $crossing | $block | [expr {$block eq "model" ? "model" : "schematic"}] | [dict get $judgement row] | [fenring::crossings::limit_text $row] [figure_text $judgement [dict get $row unit]]\n"
        }
        set record [dict get $result record]
        set dir [expr {[dict exists $result dir] ? "`[string range [dict get $result dir] $relative end]`" : ""}]
        set line ""
        if {[dict exists $result reason]} {
            append line "Stopped: [string map {| /} [dict get $result reason]]. "
        }
        if {[dict exists $result wrong]} {
            if {[llength [dict get $result wrong]]} {
                append line "The header differs from the crossing in [join [dict get $result wrong] {, }]. "
            } else {
                append line "Header as set. "
            }
        }
        if {[dict exists $result temperatures]} {
            append line "Logs report TEMP [join [lmap temp [dict get $result temperatures] {format %g $temp}] {, }]. "
        }
        if {[llength [dict get $result kept]]} {
            append line "[join [lmap {name value} [dict get $result kept] {format {%s = %s} $name $value}] {, }]. "
        }
        if {[dict exists $result three_ghz]} {
            append line "3 GHz divider runs: [dict get $result three_ghz]. "
        }
        set cpu [dict get $record cpu_s]
        lappend runs "| $crossing | $block | [expr {$cpu eq "" ? "unknown" : $cpu}] | [dict get $record wall_s] | [dict get $record status] | $dir | [string trim $line] |"
    }
    append text "\n## Runs\n\n"
    append text "CPU time is that of signoff and every process below it, and wall time is the run's own, with two benches side by side and each at two ngspice runs at once (the model at two workers of one). The exit status is that of `signoff sim`, which is 1 when a row is missed or a run fails. Jitter is the model's estimate from simulated sensitivities and device noise.\n\n"
    append text "| crossing | block | CPU (s) | wall (s) | exit | run folder | notes |\n|---|---|---|---|---|---|---|\n[join $runs \n]\n"
    return $text
}

proc main {argv} {
    global root blocks crossings document
    set chosen_blocks [dict keys $blocks]
    set chosen_crossings [dict keys $crossings]
    set report_only 0
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -report {set report_only 1}
            -blocks {set argv [lassign $argv chosen_blocks]}
            -crossings {set argv [lassign $argv chosen_crossings]}
            -pairs {set argv [lassign $argv pairs]}
            default {error "unknown argument '$word'"}
        }
    }
    foreach block $chosen_blocks {
        if {![dict exists $blocks $block]} {
            error "unknown block '$block' ([join [dict keys $blocks] {, }])"
        }
    }
    foreach crossing $chosen_crossings {
        if {![dict exists $crossings $crossing]} {
            error "unknown crossing '$crossing' ([join [dict keys $crossings] {, }])"
        }
    }
    set limits [fenring::crossings::limits [read_text [file join $root signoff fenring.limits.toml]]]

    if {!$report_only && ![info exists pairs]} {
        set pairs {}
        foreach block [dict keys $blocks] {
            if {$block ni $chosen_blocks} {
                continue
            }
            foreach crossing [dict keys $crossings] {
                if {$crossing in $chosen_crossings} {
                    lappend pairs $block:$crossing
                }
            }
        }
    }
    if {!$report_only} {
        foreach pair $pairs {
            lassign [split $pair :] block crossing
            if {![dict exists $blocks $block] || ![dict exists $crossings $crossing]} {
                error "unknown block or crossing in '$pair'"
            }
        }
        run_all [lmap pair $pairs {split $pair :}]
    }

    # every block at every crossing goes into the document, run now or before
    set results {}
    foreach crossing [dict keys $crossings] {
        foreach block [dict keys $blocks] {
            lappend results [examine $block $crossing $limits]
        }
    }
    write_text $document [document $results $limits]
    puts "wrote $document"
    set missed 0
    foreach result $results {
        if {[dict get $result state] eq "not run"} {
            continue
        }
        foreach judgement [dict get $result judgements] {
            puts [format "%-14s %-6s %-16s %s" [dict get $result crossing] [dict get $result block] [dict get $judgement row] [dict get $judgement status]]
            if {[dict get $judgement status] ne "met"} {
                set missed 1
            }
        }
    }
    return $missed
}

if {[catch {main $argv} missed]} {
    puts stderr "crossings failed: $missed"
    exit 2
}
exit $missed
