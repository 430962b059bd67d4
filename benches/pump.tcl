#!/usr/bin/env tclsh
# usage: tclsh benches/pump.tcl ?tt|ss|ff?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl pumpspur.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl loopbench.tcl]
source [file join $root tcl loopcheck.tcl]
source [file join $root tcl mismatch.tcl]

set fref 250e6
set period [expr {1.0 / $fref}]
set target 5e9
set sigma $fenring::mismatch::sigma
set seeds $fenring::mismatch::seeds
set orders 5

# decks at once, as FENRING_JOBS sets for the other benches
set at_once $::fenring::spice::jobs

# reference edges fall a quarter period in, so that every run starts with both clocks
# in the middle of their low halves and starts and ends between pulses
set edge [expr {$period / 4}]

# runs of the nominal settle, and the first-pass window that holds the whole pulse
set settle_periods 3
set first_pass 2.0e-9
set max_delay 800e-12
set search_passes 3

# largest step and charge tolerance of the lock decks and the release check. The default chgtol of 1e-14 C lies
# far above the charge of any node here, so the step error control saw no node and the
# ceiling alone set the step; with 1e-18 C it shortens the steps at the pulse edges.
set lock_step 8e-12
set lock_chgtol 1e-18

# pump release in the kick check, mid-way between reference edges as in the loop bench
set release 12e-9
set kick_edge 2e-9
set kick_lag 20e-12
set kick_code 10

proc report {name value {format %.4g}} {
    puts [format "%s = $format" $name $value]
    flush stdout
}

# decks run side by side, at most at_once of them; returns the logs by name
proc run_parallel {dir jobs} {
    global at_once
    set pending $jobs
    set running [dict create]
    set logs [dict create]
    set decks [dict create]
    set retried {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $at_once} {
            set pending [lassign $pending name deck]
            if {![dict exists $decks $name]} {
                dict set decks $name $deck
            }
            set sub [file join $dir $name]
            file mkdir $sub
            fenring::spice::write_init $sub
            set f [open [file join $sub $name.sp] w]
            puts -nonewline $f $deck
            close $f
            set pipe [open "|sh -c {cd '$sub' && ngspice -b '$name.sp' -o '$name.log' </dev/null >/dev/null 2>&1; echo \$?}" r]
            dict set running $name $pipe
        }
        foreach name [dict keys $running] {
            set pipe [dict get $running $name]
            set status [string trim [read $pipe]]
            if {[catch {close $pipe} message]} {
                error "ngspice failed on $name: $message"
            }
            dict unset running $name
            set log [file join $dir $name $name.log]
            if {![file exists $log]} {
                error "ngspice left no log for $name"
            }
            set f [open $log]
            set text [read $f]
            close $f

            # a run that stops on a time step too small runs again as fenring::spice::retry_deck
            # gives it, at most twice, from the deck as first written
            if {[catch {fenring::spice::check_log $text $log} message]} {
                set tries [llength [lsearch -all -exact $retried $name]]
                set deck [fenring::spice::retry_deck [dict get $decks $name] $message $tries 2.5e-12]
                file rename -force $log [file join $dir $name $name.first$tries.log]
                lappend retried $name
                lappend pending $name $deck
                break
            }
            if {$status ne "0"} {
                error "ngspice exited with status $status on $name"
            }
            dict set logs $name $log
            break
        }
    }
    return $logs
}

# band of the calibration search at mid-window, one band a run; returns the band and
# the ratio of neighbouring bands there
proc find_band {corner dir} {
    global target
    set mid [expr {[dict get $corner vdd] / 2.0}]
    set found [dict create]
    set code 0
    foreach bit {8 4 2 1 0} {
        if {$bit} {
            set trial [expr {$code | $bit}]
        } elseif {$code < 15} {
            set trial [expr {$code + 1}]
        } else {
            set trial [expr {$code - 1}]
        }
        if {![dict exists $found $trial]} {
            set frequency [dict get [fenring::vcoband::sweep $corner $dir band$trial [list $trial] [list $mid]] $trial $mid]
            if {$frequency eq ""} {
                error "band $trial does not run at $mid V"
            }
            dict set found $trial $frequency
        }
        if {$bit && [dict get $found $trial] <= $target} {
            set code $trial
        }
    }
    if {![dict exists $found $code]} {
        dict set found $code [dict get [fenring::vcoband::sweep $corner $dir band$code [list $code] [list $mid]] $code $mid]
    }
    set other [expr {$code < 15 ? $code + 1 : $code - 1}]
    set ratio [expr {[dict get $found [expr {max($code, $other)}]] / [dict get $found [expr {min($code, $other)}]]}]
    if {$ratio <= 1.0} {
        error "band [expr {max($code, $other)}] is not faster than band [expr {min($code, $other)}] at $mid V"
    }
    if {$code < 15 && abs([dict get $found $other] - $target) < abs([dict get $found $code] - $target)} {
        incr code
    }
    return [list $code $ratio]
}

# frequency, gain from +-20 mV and curvature of one band at each point
proc band_points {corner dir name band points} {
    set voltages {}
    foreach point $points {
        lappend voltages [expr {$point - 0.02}] $point [expr {$point + 0.02}]
    }
    set curve [fenring::vcoband::sweep $corner $dir $name [list $band] $voltages]
    set result [dict create]
    foreach point $points {
        foreach voltage [list [expr {$point - 0.02}] $point [expr {$point + 0.02}]] {
            if {[dict get $curve $band $voltage] eq ""} {
                error "band $band does not run at $voltage V"
            }
        }
        set below [dict get $curve $band [expr {$point - 0.02}]]
        set centre [dict get $curve $band $point]
        set above [dict get $curve $band [expr {$point + 0.02}]]
        dict set result $point [dict create band $band frequency $centre gain [expr {($above - $below) / 0.04}] \
            curvature [expr {($above - 2.0 * $centre + $below) / (2.0 * 0.02 * 0.02)}]]
    }
    return $result
}

# trim from the calibration's counts of the mid band; at each point the band whose curve
# meets the target nearest that point, predicted from the band ratio
proc ring_gains {corner dir points} {
    global target fref
    lassign [find_band $corner $dir] band ratio
    set vdd [dict get $corner vdd]
    set low [expr {2.0 * $vdd / 7.0}]
    set mid [expr {$vdd / 2.0}]
    set high [expr {5.0 * $vdd / 7.0}]
    set levels [list $low $mid $high]
    set chord [fenring::vcoband::sweep $corner $dir chord [list $band] $levels]
    set frequencies {}
    foreach voltage $levels {
        if {[dict get $chord $band $voltage] eq ""} {
            error "band $band does not run at $voltage V"
        }
        lappend frequencies [dict get $chord $band $voltage]
    }
    set result [band_points $corner $dir gain $band $points]
    dict set result trim [fenring::tuning::trim_code {*}$frequencies [expr {int(round($target / $fref))}]]
    dict set result band $band
    set moved {}
    foreach point $points {
        set shift [expr {int(round(log($target / [dict get $result $point frequency]) / log($ratio)))}]
        set other [expr {max(0, min(15, $band + $shift))}]
        if {$other != $band} {
            dict set moved $other [concat [expr {[dict exists $moved $other] ? [dict get $moved $other] : {}}] $point]
        }
    }
    dict for {other moved_points} $moved {
        set result [dict merge $result [band_points $corner $dir gain$other $other $moved_points]]
    }
    return $result
}

proc trim_sources {code} {
    set text ""
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]\n"
    }
    return $text
}

# reference: 20 ps edges through 200 ohm into the 10 fF of the input pin
proc reference {name delay} {
    global period
    return [format "v${name}src ${name}src 0 pulse(0 {vdd} %.6g 20p 20p %.6g %.6g)\nr$name ${name}src $name 200\nc$name $name 0 10f\n" \
        $delay [expr {$period / 2 - 20e-12}] $period]
}

# detector, pump, filter and ladder on transistors, oscillator and divider in the phase
# domain, locked at vctrl = point; the divider output is squared by two inverters.
# x and y carry no bench capacitor, because 1 fF beside the model's 1 pF state slows
# the oscillator by 0.1 % and moves the lock away from the point.
proc lock_deck {corner code point info osdi {vstart ""} {vc1start ""} {nodes ""}} {
    global fref edge period lock_chgtol
    set frequency [dict get $info frequency]
    set angle [expr {-2.0 * acos(-1.0) * $edge / $period}]
    set text "* pump lock at $point V\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {pfd cp lpf vset}]
    append text [format ".model oscillator vcoshift f0=%.6g f1=%.6g f2=%.6g vmid=%.6g ratio=%.6g sharpness=20 rout=1e3\n" \
        $frequency [dict get $info gain] [expr {[dict get $info curvature] / 2.0}] $point [expr {$frequency / $fref}]]
    append text "vdd vdd 0 {vdd}\n"
    append text [trim_sources $code]
    append text "vhiz hiz 0 0\nvsel_lo sel_lo 0 0\nvsel_mid sel_mid 0 0\nvsel_hi sel_hi 0 0\n"
    append text [reference ref_clk $edge]
    append text [fenring::loopbench::phase_loop oscillator]
    if {$vstart eq ""} {
        set vstart $point
        set vc1start $point
    }
    # the detector starts idle: its dynamic y nodes are held high for the operating point
    append text [format ".ic v(vctrl)=%.8g v(vc1)=%.8g v(x)=%.6f v(y)=%.6f v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}\n" \
        $vstart $vc1start [expr {cos($angle)}] [expr {sin($angle)}]]
    append text $nodes
    append text ".options method=trap chgtol=$lock_chgtol\n.control\npre_osdi $osdi\n"
    append text "save v(vctrl) v(vc1) v(ref_clk) v(fdiv) @n.xcp.nsuo\[ids\] @n.xcp.nsdo\[ids\] @n.xcp.nsud\[ids\] @n.xcp.nsdd\[ids\]\n"
    return $text
}

# one step of the phase search, the divider kept within 0.8 ns of
# the reference so that the short runs hold its edge and every run starts with it low
proc limit_delay {delay step} {
    global max_delay
    return [expr {max(-$max_delay, min($max_delay, $delay + $step))}]
}

proc lock_step_text {} {
    return [format %.3gp [expr {$::lock_step * 1e12}]]
}

proc run_lines {name stop delay} {
    set step [lock_step_text]
    return [format "alter @nosc\[delay\]=%.6g\ntran $step %.6g 0 $step\nwrdata %s.txt v(vctrl) v(vc1) v(ref_clk) v(fdiv) @n.xcp.nsuo\[ids\] @n.xcp.nsdo\[ids\] @n.xcp.nsud\[ids\] @n.xcp.nsdd\[ids\]\n" \
        $delay $stop $name]
}

# C1 and C2 of the netlist's filter at this corner, each with the wire load the decks
# put on vctrl and vc1
proc filter_capacitors {corner} {
    set text [fenring::loopbench::expand_includes [fenring::spice::netlist {lpf}]]
    set filter [fenring::loopcheck::filter_values $text [dict get $corner rscale] [dict get $corner cscale]]
    set cwire [dict get $corner cwire]
    return [dict create c1 [expr {[dict get $filter c1] + $cwire}] c2 [expr {[dict get $filter c2] + $cwire}]]
}

# one run's waveforms: net charge into the filter over start to stop, and with whole
# periods the phase, charges, currents and ripple
proc examine {corner filter dir name start stop} {
    global period orders
    set vdd [dict get $corner vdd]
    lassign [fenring::measure::read_wrdata [file join $dir $name.txt] 8] times vctrl vc1 ref fdiv up dn up_dump dn_dump
    set charge {}
    foreach time [list $start $stop] {
        lappend charge [fenring::pumpspur::filter_charge $filter $times $vctrl $vc1 $time]
    }
    set result [dict create net [expr {[lindex $charge 1] - [lindex $charge 0]}]]
    set ref_edges {}
    foreach time [fenring::measure::edges $times $ref [expr {$vdd / 2}] rise] {
        if {$time > $start && $time < $stop} {
            lappend ref_edges $time
        }
    }
    set div_edges [fenring::measure::edges $times $fdiv [expr {$vdd / 2}] rise]
    dict set result phase [fenring::pumpspur::phase $ref_edges $div_edges $period]
    set up_charge [expr {abs([fenring::pumpspur::integral $times $up $start $stop])}]
    set dn_charge [expr {abs([fenring::pumpspur::integral $times $dn $start $stop])}]
    dict set result up_charge $up_charge
    dict set result dn_charge $dn_charge
    dict set result up_current [expr {abs([fenring::pumpspur::sample $times $up_dump [expr {$start + 0.2e-9}]])}]
    dict set result dn_current [expr {abs([fenring::pumpspur::sample $times $dn_dump [expr {$start + 0.2e-9}]])}]
    set count [expr {int(round(($stop - $start) / $period))}]
    if {abs($count * $period - ($stop - $start)) < 1e-15} {
        dict set result harmonics [fenring::pumpspur::harmonics $times $vctrl $start $period $count $orders]
        dict set result vctrl [fenring::pumpspur::sample $times $vctrl $stop]
        dict set result vc1 [fenring::pumpspur::sample $times $vc1 $stop]
    }
    return $result
}

# net leakage into vctrl and vc1 with the pump in hiz and the ladder off, operating points
proc leak_deck {corner points} {
    set text "* pump leakage in hiz\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {pfd cp vset}]
    append text "vdd vdd 0 {vdd}\n"
    append text [trim_sources 15]
    append text "vhiz hiz 0 {vdd}\nvsel_lo sel_lo 0 0\nvsel_mid sel_mid 0 0\nvsel_hi sel_hi 0 0\n"
    append text "vref ref 0 0\nvdiv div 0 0\nvvctrl vctrl 0 0.35\nvvc1 vc1 0 0.35\n"
    append text "xpfd ref div up upb dn dnb vdd 0 pfd\n"
    append text "xcp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n"
    append text "xvset sel_lo sel_mid sel_hi vctrl vc1 vdd 0 vset\n"
    append text ".nodeset v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}\n.control\n"
    set index 0
    foreach point $points {
        append text "alter vvctrl dc=$point\nalter vvc1 dc=$point\nop\n"
        append text "let leak$index = i(vvctrl) + i(vvc1)\nprint leak$index\n"
        incr index
    }
    append text "echo run_complete\n.endc\n.end\n"
    return $text
}

# release from hiz with the divider late: supply from zero, pump parked until release
proc kick_deck {corner point} {
    global release kick_lag kick_code kick_edge lock_chgtol
    set text "* pump release from hiz, divider [expr {$kick_lag * 1e12}] ps late\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {pfd cp lpf}]
    append text "vdd vdd 0 pwl(0 0 100p {vdd})\n"
    append text [trim_sources $kick_code]
    append text [format "vhiz hiz 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)\n" $release [expr {$release + 20e-12}]]
    append text [reference ref $kick_edge]
    append text [reference div [expr {$kick_edge + $kick_lag}]]
    append text "xpfd ref div up upb dn dnb vdd 0 pfd\n"
    append text "xcp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n"
    append text "xlpf vctrl vc1 0 lpf\ncwvctrl vctrl 0 {cwire}\ncwvc1 vc1 0 {cwire}\n"
    append text [format ".ic v(vctrl)=%.6g v(vc1)=%.6g\n" $point $point]
    append text ".options method=trap chgtol=$lock_chgtol\n.control\n"
    set step [lock_step_text]
    append text [format "tran $step %.6g 0 $step uic\n" [expr {$release + 2.5 * [set ::period]}]]
    append text "wrdata kick.txt v(vctrl) v(vc1)\necho run_complete\n.endc\n.end\n"
    return $text
}

proc main {argv} {
    global root period fref edge sigma seeds settle_periods first_pass release orders search_passes
    fenring::spice::lend_priority
    set corner [fenring::spice::corner [lindex $argv 0]]
    set dir [fenring::vcoband::run_dir pump $corner]
    set vdd [dict get $corner vdd]
    set points [list 0.15 [format %.4f [expr {$vdd / 2.0}]] 0.55]
    set filter [filter_capacitors $corner]
    puts [format "filter: C1 %.4g pF, C2 %.4g pF with the wire loads" [expr {[dict get $filter c1] * 1e12}] \
        [expr {[dict get $filter c2] * 1e12}]]

    set osdi [file join $dir vcoshift.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model vcoshift.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "openvaf did not build the phase-domain oscillator: $message"
    }

    # devices of the detector and pump, for the mismatch seeds; the detector's bias cell
    # comes last so that the older devices keep their draws
    set devices [fenring::mismatch::devices {xpfd pfd xcp cp xpfd.xbias pfd_bias}]
    set names [fenring::mismatch::names $devices]

    # ring gain and calibrated trim at this corner
    set gains [ring_gains $corner $dir $points]
    set code [dict get $gains trim]
    puts "calibrated band [dict get $gains band], trim $code"
    foreach point $points {
        set frequency [dict get $gains $point frequency]
        if {$frequency < 4e9 || $frequency > 6e9} {
            error [format "band %d runs at %.3f GHz at %s V, outside 4.0 to 6.0 GHz" [dict get $gains $point band] \
                [expr {$frequency / 1e9}] $point]
        }
        puts [format "point %s V: band %d, %.4f GHz, gain %.4g GHz/V, ratio %.3f" $point [dict get $gains $point band] \
            [expr {$frequency / 1e9}] [expr {[dict get $gains $point gain] / 1e9}] [expr {$frequency / $fref}]]
    }

    # leakage and the release check run beside the first passes. With doubled wire loads
    # the run feeds the spur row alone: the leakage deck carries no wire load, and the
    # release check is left to the nominal load's run.
    set loaded [fenring::spice::loaded $corner]
    set jobs {}
    if {!$loaded} {
        lappend jobs leak [leak_deck $corner $points] kick [kick_deck $corner [lindex $points 1]]
    }
    foreach point $points {
        set deck [lock_deck $corner $code $point [dict get $gains $point] $osdi]
        append deck [run_lines nominal $first_pass 0]
        append deck "echo run_complete\n.endc\n.end\n"
        lappend jobs first$point $deck
    }
    set logs [run_parallel $dir $jobs]

    if {$loaded} {
        puts "leakage and release check: not run with doubled wire loads"
    } else {
        set leaks {}
        set found [fenring::spice::values [dict get $logs leak] {leak0 leak1 leak2}]
        foreach index {0 1 2} point $points {
            set leak [dict get $found leak$index]
            report leak_na_v[string map {. p} $point] [expr {$leak * 1e9}]
            lappend leaks [expr {$leak * 1e9}]
        }
        set worst_leak 0.0
        foreach leak $leaks {
            if {abs($leak) > abs($worst_leak)} {
                set worst_leak $leak
            }
        }
        report leak_na $worst_leak

        lassign [fenring::measure::read_wrdata [file join $dir kick kick.txt] 2] times vctrl vc1
        set kick_ok 1
        foreach cycle {0 1} {
            set from [expr {$release + $cycle * $period}]
            set to [expr {$from + $period}]
            set charge {}
            foreach time [list $from $to] {
                lappend charge [fenring::pumpspur::filter_charge $filter $times $vctrl $vc1 $time]
            }
            set kick [expr {[lindex $charge 1] - [lindex $charge 0]}]
            report release_charge_fc_$cycle [expr {$kick * 1e15}]
            if {$kick <= 0} {
                set kick_ok 0
            }
        }
        puts "release_kick_ok = $kick_ok"
        if {!$kick_ok} {
            error "the pump moves vctrl the wrong way after its release from hiz"
        }
    }

    # nominal phase from the first pass: each second of reference lead adds the up
    # current to the charge of a cycle, so the divider delay that brings it to zero follows
    set nominal [dict create]
    foreach point $points {
        set first [examine $corner $filter [file join $dir first$point] nominal 0 $first_pass]
        dict set nominal $point [expr {-[dict get $first net] / [dict get $first up_current]}]
    }

    # later decks start their operating point from the first pass's solution, because from
    # the default start the detector's thermal nodes give a singular matrix and each seed
    # falls back to gmin stepping. The nodes of the .ic line keep their initial condition.
    set starts [dict create]
    foreach point $points {
        set f [open [dict get $logs first$point]]
        set text [read $f]
        close $f
        dict set starts $point [fenring::spice::nodesets $text {vctrl vc1 x y xpfd.yu xpfd.yd}]
    }

    # nominal settle at that phase, whole periods
    set jobs {}
    foreach point $points {
        set deck [lock_deck $corner $code $point [dict get $gains $point] $osdi "" "" [dict get $starts $point]]
        append deck [run_lines nominal [expr {$settle_periods * $period}] [dict get $nominal $point]]
        append deck "echo run_complete\n.endc\n.end\n"
        lappend jobs settle$point $deck
    }
    run_parallel $dir $jobs
    set states [dict create]
    foreach point $points {
        dict set states $point [examine $corner $filter [file join $dir settle$point] nominal \
            [expr {($settle_periods - 1) * $period}] [expr {$settle_periods * $period}]]
    }

    # every seed from the settled state: short passes find the phase at which its cycle
    # carries no net charge, by a Newton step on its mean current and then secants, and
    # the last pass is one whole period in lock
    set delays [dict create]
    set charges [dict create]
    set results [dict create]
    set final [expr {$search_passes + 1}]
    for {set pass 1} {$pass <= $final} {incr pass} {
        set jobs {}
        foreach point $points {
            set state [dict get $states $point]
            set deck [lock_deck $corner $code $point [dict get $gains $point] $osdi [dict get $state vctrl] [dict get $state vc1] \
                [dict get $starts $point]]
            foreach seed $seeds {
                if {$pass == 1} {
                    dict set delays $point $seed [list [dict get $nominal $point]]
                }
                append deck [fenring::mismatch::alters $devices [fenring::mismatch::draws $seed $names $sigma]]
                set stop [expr {$pass < $final ? $first_pass : $period}]
                append deck [run_lines seed$seed $stop [lindex [dict get $delays $point $seed] end]]
            }
            append deck "echo run_complete\n.endc\n.end\n"
            lappend jobs pass$pass-$point $deck
        }
        run_parallel $dir $jobs
        foreach point $points {
            foreach seed $seeds {
                set tried [dict get $delays $point $seed]
                if {$pass == $final} {
                    dict set results $point $seed [examine $corner $filter [file join $dir pass$pass-$point] seed$seed 0 $period]
                    continue
                }
                set result [examine $corner $filter [file join $dir pass$pass-$point] seed$seed 0 $first_pass]
                set net [dict get $result net]
                set current [expr {max(1e-6, 0.5 * ([dict get $result up_current] + [dict get $result dn_current]))}]
                if {$pass == 1} {
                    set step [fenring::pumpspur::lock_step $net $current]
                } else {
                    lassign [lrange $tried end-1 end] before last
                    set step [fenring::pumpspur::lock_step $net $current [dict get $charges $point $seed] $before $last]
                }
                dict set charges $point $seed $net
                dict set delays $point $seed [concat $tried [limit_delay [lindex $tried end] $step]]
            }
        }
    }

    # figures of each point: the nominal pump, then the worst seed
    set spurs {}
    set residuals {}
    foreach point $points {
        set gain [dict get $gains $point gain]
        set state [dict get $states $point]
        set label v[string map {. p} $point]
        report static_phase_ps_$label [expr {[dict get $state phase] * 1e12}]
        describe $state $label
        report spur_dbc_nominal_$label [fenring::pumpspur::ripple_spur $gain [dict get $state harmonics] $fref] %.2f
        set point_spurs {}
        set phases {}
        set mismatches {}
        set currents [dict create]
        set skews {}
        foreach seed $seeds {
            set result [dict get $results $point $seed]
            set skew [fenring::pumpspur::skew [dict get $result up_current] [dict get $result dn_current] \
                [dict get $result up_charge] [dict get $result dn_charge] [dict get $result phase]]
            lappend skews $skew
            puts [format "seed %2d at %s V: up %.2f uA, dn %.2f uA, static phase %.1f ps, skew %.1f ps" $seed $point \
                [expr {[dict get $result up_current] * 1e6}] [expr {[dict get $result dn_current] * 1e6}] \
                [expr {[dict get $result phase] * 1e12}] [expr {$skew * 1e12}]]
            dict set currents $seed [dict create up [dict get $result up_current] dn [dict get $result dn_current]]
            lappend point_spurs [fenring::pumpspur::ripple_spur $gain [dict get $result harmonics] $fref]
            lappend phases [dict get $result phase]
            lappend mismatches [fenring::pumpspur::mismatch_pct [dict get $result up_current] [dict get $result dn_current]]
            lappend residuals [expr {abs([dict get $result net]) / [dict get $result up_charge]}]
        }
        set worst [fenring::measure::worst_of $point_spurs max]
        set seed [lindex $seeds [lsearch -exact -real $point_spurs $worst]]
        report spur_dbc_$label $worst %.2f
        puts "worst seed at $point V: $seed"
        set result [dict get $results $point $seed]
        report static_phase_ps_${label}_seed [expr {[dict get $result phase] * 1e12}]
        describe $result ${label}_seed
        report static_phase_ps_${label}_seeds_worst [expr {[fenring::pumpspur::worst_magnitude $phases] * 1e12}]
        report current_mismatch_pct_${label}_seeds_worst [fenring::pumpspur::worst_magnitude $mismatches]
        report skew_ps_${label}_seeds_worst [expr {[fenring::pumpspur::worst_magnitude $skews] * 1e12}]

        # the seed whose weaker current falls furthest under the nominal pump's
        set weakest [fenring::pumpspur::weakest [dict create up [dict get $state up_current] dn [dict get $state dn_current]] $currents]
        set seed [dict get $weakest seed]
        puts "weakest seed at $point V: $seed"
        foreach side {up dn} {
            report ${side}_ua_${label}_weakest [expr {[dict get $currents $seed $side] * 1e6}]
            report ${side}_share_pct_${label}_weakest [expr {100.0 * [dict get $currents $seed $side] / [dict get $state ${side}_current]}]
        }
        lappend spurs $worst
    }

    # a seed whose net charge in its period is not small against its up charge was not in lock
    set residual [fenring::measure::worst_of $residuals max]
    report lock_residual_pct [expr {100.0 * $residual}]
    report cpu_s [fenring::spice::cpu_seconds] %.0f
    if {$residual > 0.2} {
        error "a seed was not in lock: its net charge is [format %.0f [expr {100.0 * $residual}]]% of its up charge"
    }
    report spur_dbc [fenring::measure::worst_of $spurs max] %.2f
}

# charges, currents and the two parts of the phase error of one run
proc describe {result label} {
    set up [dict get $result up_current]
    set dn [dict get $result dn_current]
    set up_charge [dict get $result up_charge]
    set dn_charge [dict get $result dn_charge]
    set up_width [expr {$up_charge / $up}]
    set dn_width [expr {$dn_charge / $dn}]
    set skew [fenring::pumpspur::skew $up $dn $up_charge $dn_charge [dict get $result phase]]
    report up_charge_fc_$label [expr {$up_charge * 1e15}]
    report dn_charge_fc_$label [expr {$dn_charge * 1e15}]
    report charge_mismatch_fc_$label [expr {($up_charge - $dn_charge) * 1e15}]
    report up_ua_$label [expr {$up * 1e6}]
    report dn_ua_$label [expr {$dn * 1e6}]
    report current_mismatch_pct_$label [fenring::pumpspur::mismatch_pct $up $dn]
    report up_width_ps_$label [expr {$up_width * 1e12}]
    report dn_width_ps_$label [expr {$dn_width * 1e12}]
    report skew_ps_$label [expr {$skew * 1e12}]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "pump bench failed: $message"
        exit 1
    }
}
