# oscillator sweeps shared by the vco and drift benches
package provide fenring::vcoband 1.0

namespace eval ::fenring::vcoband {
    variable leaves {vco_bias ring bank outbuf lpf}

    # input capacitance of div23 and div16 together is 0.95 fF at tt and 1.06 fF at ff
    # (benches/divider_char.tcl); the buffer isolates the ring from this load, and the
    # divider checks drive the real cells
    variable divider_input 1.1f
}

# run folder: signoff's, else one under build/bench
proc ::fenring::vcoband::run_dir {bench corner} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    set name [format "%s-%s-%g" $bench [dict get $corner name] [dict get $corner cwire]]
    set dir [file join $::fenring::spice::root build bench $name]
    file mkdir $dir
    return $dir
}

# thermometer levels of a band: unit k is on while the band code is below 15 - k
proc ::fenring::vcoband::thermometer {band} {
    if {![string is integer -strict $band] || $band < 0 || $band > 15} {
        error "band code must be 0 to 15, not '$band'"
    }
    set levels {}
    for {set unit 0} {$unit < 15} {incr unit} {
        lappend levels [expr {$band < 15 - $unit}]
    }
    return $levels
}

# loaded oscillator: vctrl held on the loop filter, the buffer into the 50 fF tree and the dividers' input load
proc ::fenring::vcoband::testbench {corner} {
    variable leaves
    variable divider_input
    set text "[fenring::spice::header $corner]"
    append text [fenring::spice::netlist $leaves]
    append text [fenring::spice::parents {vco}]
    append text {
vdd vdd 0 {vdd}
vhold hold 0 0.35
xlpf vctrl hold 0 lpf
}
    set units ""
    for {set unit 0} {$unit < 15} {incr unit} {
        append text "vt$unit t$unit 0 0\n"
        append units "t$unit "
    }
    append text "xvco vctrl $units clk_out fb vdd 0 vco\n"
    append text "ctree clk_out 0 50f\n"
    append text "cdividers fb 0 $divider_input\n"
    append text {.ic v(xvco.o1)=0 v(xvco.o2)=0.45 v(xvco.o3)=0.2
.options method=trap
}
    return $text
}

# frequency at clk_out for every band and control voltage; temperature optional.
# A point where the ring does not run is returned as an empty string.
proc ::fenring::vcoband::sweep {corner dir name bands voltages {temperature ""}} {
    set vdd [dict get $corner vdd]
    set control ".control\n"
    if {$temperature ne ""} {
        append control "option temp=$temperature\n"
    }
    set files {}
    foreach band $bands {
        set index 0
        foreach level [thermometer $band] {
            append control "alter vt$index dc=[expr {$level ? $vdd : 0}]\n"
            incr index
        }

        # the bias starts settled from its operating point and the ring needs under
        # 0.6 ns to start, then 7 periods below the slowest corner's rate are kept;
        # 60 steps a period at 3.5 GHz times the band ratio, as coarser steps lost
        # the start-up at ff. Steps over 3 ps collapsed in band 0 at ff.
        set slow [expr {1.0e9 * pow(1.1, $band)}]
        set fast [expr {3.5e9 * pow(1.1, $band)}]
        set stop [expr {0.8e-9 + 7.0 / $slow}]
        set step [expr {min(3e-12, 1.0 / (60.0 * $fast))}]
        foreach voltage $voltages {
            set file [format "%s_b%02d_v%.4f.txt" $name $band $voltage]
            append control "alter vhold dc=$voltage\n"
            append control [format "tran %.4g %.4g 0 %.4g\n" $step $stop $step]
            append control "wrdata $file v(clk_out)\n"
            dict set files $band $voltage $file
        }
    }
    append control "echo run_complete\n.endc\n.end\n"
    set deck "* oscillator sweep $name\n[testbench $corner]$control"
    fenring::spice::run $dir $name $deck

    set result [dict create]
    foreach band $bands {
        foreach voltage $voltages {
            set path [file join $dir [dict get $files $band $voltage]]
            lassign [fenring::measure::read_wrdata $path 1] times values
            dict set result $band $voltage [clock_frequency $times $values $vdd]
        }
    }
    return $result
}

# frequencies of a sweep, band by band and voltage by voltage; a point where the ring
# does not run is an error
proc ::fenring::vcoband::running {sweep bands voltages {temperature ""}} {
    set result {}
    foreach band $bands {
        foreach voltage $voltages {
            if {![dict exists $sweep $band $voltage]} {
                error "band $band was not swept at $voltage V"
            }
            set frequency [dict get $sweep $band $voltage]
            if {$frequency eq ""} {
                set where [expr {$temperature eq "" ? "" : " at $temperature C"}]
                error "band $band does not run at $voltage V$where"
            }
            lappend result $frequency
        }
    }
    return $result
}

# frequency after the ring's start, or empty when fewer than 5 rising edges fall there
proc ::fenring::vcoband::clock_frequency {times values vdd} {
    set edges {}
    set start 0.6e-9
    if {![catch {fenring::measure::edges $times $values [expr {$vdd / 2.0}] rise} all]} {
        foreach edge $all {
            if {$edge >= $start} {
                lappend edges $edge
            }
        }
    }
    if {[llength $edges] < 5} {
        return ""
    }
    return [fenring::measure::frequency $edges]
}

# band codes the binary search tries, and the final neighbours it compares, for every
# target from low to high in steps; middle holds each band's mid-window frequency
proc ::fenring::vcoband::visited_bands {middle low high step} {
    if {[llength $middle] != 16} {
        error "visited_bands: 16 mid-window frequencies needed, [llength $middle] given"
    }
    set visited {}
    for {set target $low} {$target <= $high * 1.000001} {set target [expr {$target + $step}]} {
        lassign [search $middle $target] code tried
        foreach band $tried {
            if {$band ni $visited} {
                lappend visited $band
            }
        }
    }
    return [lsort -integer $visited]
}

# binary search from the top bit, then the closer of the result and the band above
proc ::fenring::vcoband::search {middle target} {
    set code 0
    set tried {}
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        lappend tried $trial
        if {[lindex $middle $trial] <= $target} {
            set code $trial
        }
    }
    if {$code ni $tried} {
        lappend tried $code
    }
    if {$code < 15} {
        set above [expr {$code + 1}]
        if {$above ni $tried} {
            lappend tried $above
        }
        if {abs([lindex $middle $above] - $target) < abs([lindex $middle $code] - $target)} {
            set code $above
        }
    }
    return [list $code $tried]
}

# headroom in percent of the dividers' highest correct input frequency over ring_max.
# Every ratio from 16 to 24 and div16 are checked at 10% above ring_max, the
# requirement, then the first cell alone (ratios 16 and 17, its two modes) and div16
# at 30% and 50% above; the figure is the highest step passed, so 50 means at least 50.
# Both dividers must also work at 3 GHz, the bottom of their range, or the figure is -100.
proc ::fenring::vcoband::divider_headroom {corner dir ring_max} {
    if {![fenring::divcheck::divider_ok $corner 24 3e9 $dir] || ![fenring::divcheck::div16_ok $corner 3e9 $dir]} {
        puts "dividers fail at 3 GHz"
        return -100
    }

    set passed ""
    foreach step {1.10 1.05 1.00 0.95 0.90} {
        if {[every_ratio $corner $dir [expr {$ring_max * $step}]]} {
            set passed $step
            break
        }
    }
    if {$passed eq ""} {
        puts "dividers fail at 90% of the ring's top frequency"
        return -100
    }
    if {$passed == 1.10} {
        foreach step {1.30 1.50} {
            if {![first_cell $corner $dir [expr {$ring_max * $step}]]} {
                break
            }
            set passed $step
        }
    }
    puts [format "divider_pass_ghz = %.4f" [expr {$ring_max * $passed / 1e9}]]
    return [expr {100.0 * ($passed - 1.0)}]
}

proc ::fenring::vcoband::every_ratio {corner dir freq} {
    for {set ratio 16} {$ratio <= 24} {incr ratio} {
        if {![fenring::divcheck::divider_ok $corner $ratio $freq $dir]} {
            puts [format "divider fails at ratio %d, %.3f GHz" $ratio [expr {$freq / 1e9}]]
            return 0
        }
    }
    return [fenring::divcheck::div16_ok $corner $freq $dir]
}

# ratios 16 and 17 exercise both modes of the first cell, the only one at the full rate
proc ::fenring::vcoband::first_cell {corner dir freq} {
    foreach ratio {16 17} {
        if {![fenring::divcheck::divider_ok $corner $ratio $freq $dir]} {
            return 0
        }
    }
    return [fenring::divcheck::div16_ok $corner $freq $dir]
}
