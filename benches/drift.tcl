#!/usr/bin/env tclsh
# temperature window: a band chosen at one end of the range must reach its target at every temperature

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]

set temperatures {-40 0 42.5 85 125}
set ends {-40 125}

# control voltages sampled for the tuning curves; the window is 0.15 to 0.55 V
set curve_points {0.10 0.15 0.25 mid 0.45 0.55 0.60}

# targets: every ratio from 16 to 24, and both sides of every point where the search
# changes band, one count of the 128-cycle comparison apart
proc targets {middle} {
    set list {}
    for {set ratio 16} {$ratio <= 24} {incr ratio} {
        lappend list [expr {$ratio * 250e6}]
    }
    for {set band 0} {$band < 15} {incr band} {
        set edge [expr {([lindex $middle $band] + [lindex $middle [expr {$band + 1}]]) / 2.0}]
        foreach side {-1 1} {
            set target [expr {$edge * (1.0 + $side / 128.0)}]
            if {$target >= 4.0e9 && $target <= 6.0e9} {
                lappend list $target
            }
        }
    }
    return [lsort -real -unique $list]
}

# bands the search can end in: its own choice, and the other neighbour when the two
# lie within one count of each other
proc chosen {middle target} {
    lassign [fenring::vcoband::search $middle $target] code
    set bands [list $code]
    foreach other [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$other < 0 || $other > 15} {
            continue
        }
        set mine [expr {abs([lindex $middle $code] - $target)}]
        set theirs [expr {abs([lindex $middle $other] - $target)}]
        if {$theirs - $mine <= $target / 128.0} {
            lappend bands $other
        }
    }
    return $bands
}

# control voltage that a target needs on one sampled curve; outside the samples the
# nearest end is returned, which already lies outside the window
proc needed {voltages frequencies target} {
    set xs {}
    set ys {}
    foreach voltage $voltages frequency $frequencies {
        if {$frequency ne ""} {
            lappend xs $voltage
            lappend ys $frequency
        }
    }
    if {[llength $xs] < 3} {
        error "fewer than three running points on the tuning curve"
    }
    if {$target < [lindex $ys 0]} {
        return [list [lindex $xs 0] below]
    }
    if {$target > [lindex $ys end]} {
        return [list [lindex $xs end] above]
    }
    return [list [fenring::measure::interp_x $xs $ys $target] inside]
}

proc main {argv} {
    global temperatures ends curve_points
    set corner [fenring::spice::corner [lindex $argv 0]]
    set dir [fenring::vcoband::run_dir drift $corner]
    set vdd [dict get $corner vdd]
    set mid [expr {$vdd / 2.0}]
    set voltages [string map [list mid $mid] $curve_points]
    set bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    # band choice at each end of the range
    set pairs {}
    foreach end $ends {
        set sweep [fenring::vcoband::sweep $corner $dir [format "middle_%g" $end] $bands [list $mid] $end]
        set middle {}
        foreach band $bands {
            set frequency [dict get $sweep $band $mid]
            if {$frequency eq ""} {
                error "band $band does not run at mid-window at $end C"
            }
            lappend middle $frequency
        }
        foreach target [targets $middle] {
            foreach band [chosen $middle $target] {
                dict lappend pairs $band [list $end $target]
            }
        }
    }
    set used [lsort -integer [dict keys $pairs]]
    puts "bands chosen = [join $used {, }]"

    # tuning curves of the chosen bands at five temperatures
    set curves [dict create]
    foreach temperature $temperatures {
        set sweep [fenring::vcoband::sweep $corner $dir [format "curve_%g" $temperature] $used $voltages $temperature]
        foreach band $used {
            set frequencies {}
            foreach voltage $voltages {
                lappend frequencies [dict get $sweep $band $voltage]
            }
            dict set curves $band $temperature $frequencies
        }
    }

    # every pair at every temperature
    set low ""
    set high ""
    foreach band $used {
        foreach pair [dict get $pairs $band] {
            lassign $pair end target
            foreach temperature $temperatures {
                lassign [needed $voltages [dict get $curves $band $temperature] $target] voltage where
                if {$where ne "inside"} {
                    puts [format "band %d, target %.4f GHz chosen at %g C: %s the sampled curve at %g C" \
                        $band [expr {$target / 1e9}] $end $where $temperature]
                }
                if {$low eq "" || $voltage < [lindex $low 0]} {
                    set low [list $voltage $band $target $end $temperature]
                }
                if {$high eq "" || $voltage > [lindex $high 0]} {
                    set high [list $voltage $band $target $end $temperature]
                }
            }
        }
    }
    foreach {name worst} [list lowest $low highest $high] {
        lassign $worst voltage band target end temperature
        puts [format "%s: %.4f V in band %d for %.4f GHz, chosen at %g C, run at %g C" \
            $name $voltage $band [expr {$target / 1e9}] $end $temperature]
    }

    # largest drift of any chosen band at mid-window, for the record
    set drift 0.0
    set mid_index [lsearch -exact $voltages $mid]
    foreach band $used {
        set values {}
        foreach temperature $temperatures {
            lappend values [lindex [dict get $curves $band $temperature] $mid_index]
        }
        set ratio [expr {[fenring::measure::worst_of $values max] / [fenring::measure::worst_of $values min]}]
        set drift [expr {max($drift, 100.0 * ($ratio - 1.0))}]
    }
    puts "drift_mid_pct = [format %.2f $drift]"
    puts "vctrl_low_v = [format %.4f [lindex $low 0]]"
    puts "vctrl_high_v = [format %.4f [lindex $high 0]]"
}

if {[catch {main $argv} message]} {
    puts stderr "drift bench failed: $message"
    exit 1
}
