#!/usr/bin/env tclsh
# closed loop at 5.0 GHz: preset band, trim and vctrl, then a 200 ps phase step.
# The whole transistor loop passes 30 minutes of CPU, so two runs stand in for it: the
# settling run with the oscillator and divider in the phase domain, fitted to this
# corner's sweep, and ten reference cycles of the transistor loop started in lock.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl tuning.tcl]
namespace import ::fenring::tuning::fit_cubic ::fenring::tuning::trim_code

set ratio 20
set target [expr {$ratio * 250e6}]
set ref_period 4e-9
set initial_error 200e-12

# the whole transistor loop passes 30 minutes of CPU at every corner (doc/notes/
# loop-run-time.md), so it runs only when asked for with -whole, outside sign-off
set whole_run 0

# the pump is released after this many divider edges of the open-loop start, whose
# reference starts at probe_delay to measure the buffer delay of the pin
set release_edge 3
set probe_delay 1e-9

# closed-loop time after the release, and the final window that defines lock
set closed 460e-9
set final_window 100e-9
set tolerance 10e-12

# transistor cycles of the two-run form, and their small starting error
set check_cycles 10
set check_error 20e-12

# pump trim: 20 uA at code 0, 2.5^(1/15) a step; the loop is set for 36 uA at 0.7 per volt
set trim_base 20e-6
set trim_step [expr {pow(2.5, 1.0 / 15.0)}]
set loop_gain_product [expr {36e-6 * 0.7}]

set leaves {vco_bias ring bank outbuf div23 pfd cp lpf vset div16}

# presets as the calibration would leave them: band by the search at mid-window,
# trim from the gain between 2/7 and 5/7 of vdd, vctrl where the band meets the target
proc presets {corner dir} {
    global target
    set vdd [dict get $corner vdd]
    set mid [expr {$vdd / 2.0}]
    set bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set sweep [fenring::vcoband::sweep $corner $dir presets_mid $bands [list $mid]]
    set middle {}
    foreach band $bands {
        lappend middle [dict get $sweep $band $mid]
    }
    lassign [fenring::vcoband::search $middle $target] band

    set low [expr {2.0 * $vdd / 7.0}]
    set high [expr {5.0 * $vdd / 7.0}]
    set voltages [list 0.15 $low 0.25 $mid 0.40 0.45 $high 0.55]
    set curve [fenring::vcoband::sweep $corner $dir presets_curve [list $band] $voltages]
    set frequencies {}
    foreach voltage $voltages {
        set frequency [dict get $curve $band $voltage]
        if {$frequency eq ""} {
            error "band $band does not run at $voltage V"
        }
        lappend frequencies $frequency
    }
    set gain [expr {([dict get $curve $band $high] - [dict get $curve $band $low]) / ($high - $low) / $target}]
    set vctrl [fenring::measure::interp_x $voltages $frequencies $target]
    return [dict create band $band trim [trim_code $gain] vctrl $vctrl gain $gain \
        voltages $voltages frequencies $frequencies mid $mid]
}

proc control_sources {corner preset hiz_release} {
    set vdd [dict get $corner vdd]
    set text ""
    set code [dict get $preset trim]
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append text "vsel_lo sel_lo 0 0\nvsel_mid sel_mid 0 0\nvsel_hi sel_hi 0 0\n"
    if {$hiz_release eq ""} {
        append text "vhiz hiz 0 {vdd}\n"
    } else {
        append text [format "vhiz hiz 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)\n" $hiz_release [expr {$hiz_release + 20e-12}]]
    }
    return $text
}

# reference: 20 ps edges through 200 ohm into the 10 fF of the input pin and its routing.
# Every bench net carries a capacitor, and no bench inverter drives the pin: with either,
# the transient stalled with "timestep too small" (doc/notes/loop-timestep-stall.md)
proc reference {ref_delay} {
    set text [format "vrefsrc refsrc 0 pulse(0 {vdd} %.6g 20p 20p 1.98n 4n)\n" $ref_delay]
    append text "rref refsrc ref_clk 200\ncref ref_clk 0 10f\n"
    return $text
}

# the whole IP on transistors
proc transistor_deck {corner preset hiz_release ref_delay stop name} {
    global leaves
    set vdd [dict get $corner vdd]
    set text "* closed loop $name\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist $leaves]
    append text [fenring::spice::parents {vco divider fenring}]

    # the supply ramps from zero so that the dynamic nodes power up as on silicon
    append text "vdd vdd 0 pwl(0 0 100p {vdd})\n"
    set index 0
    foreach level [fenring::vcoband::thermometer [dict get $preset band]] {
        append text "vt$index t$index 0 [expr {$level ? $vdd : 0}]\n"
        incr index
    }
    append text "vp0 p0 0 0\nvp1 p1 0 0\nvp2 p2 0 {vdd}\nvp3 p3 0 0\n"
    append text [control_sources $corner $preset $hiz_release]
    append text [reference $ref_delay]
    append text "xip ref_clk p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14"
    append text " trim0 trim1 trim2 trim3 hiz sel_lo sel_mid sel_hi clk_out fdiv mon_clk vdd 0 fenring\n"
    append text {ctree clk_out 0 50f
cfdiv fdiv 0 1f
cmon mon_clk 0 1f
Nmonp monb mon_clk vdd vdd pmos_lvt l=21n nfin=2
Nmonn monb mon_clk 0 0 nmos_lvt l=21n nfin=2
cmonb monb 0 1f
}
    set vctrl [dict get $preset vctrl]
    append text [format ".ic v(xip.vctrl)=%.5f v(xip.vc1)=%.5f v(xip.xvco.o1)=0 v(xip.xvco.o2)=0.45 v(xip.xvco.o3)=0.2\n" $vctrl $vctrl]
    append text ".options method=trap\n.control\n"
    append text [format "tran 3p %.6g 0 3p uic\n" $stop]
    append text "wrdata $name.txt v(ref_clk) v(fdiv) v(xip.vctrl) v(clk_out)\n"
    append text "rusage totaltime\necho run_complete\n.endc\n.end\n"
    return $text
}

# detector, pump, filter and ladder on transistors; oscillator and divider in the phase
# domain, whose first rising edge comes at first_div, squared by two inverters like the
# divider's own output stage
proc phase_domain_deck {corner preset hiz_release ref_delay first_div stop name osdi} {
    global ratio ref_period
    set coefficients [fit_cubic [dict get $preset voltages] [dict get $preset frequencies] [dict get $preset mid]]
    lassign $coefficients f0 f1 f2 f3
    set angle [expr {-2.0 * acos(-1.0) * $first_div / $ref_period}]
    set text "* settling run $name\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {pfd cp lpf vset}]
    append text [format ".model vcodiv_fit vcodiv f0=%.6g f1=%.6g f2=%.6g f3=%.6g vmid=%.6g ratio=%d sharpness=20 rout=1e3\n" \
        $f0 $f1 $f2 $f3 [dict get $preset mid] $ratio]
    append text "vdd vdd 0 {vdd}\n"
    append text [control_sources $corner $preset $hiz_release]
    append text [reference $ref_delay]
    append text {xpfd ref_clk fdiv up upb dn dnb vdd 0 pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp
xlpf vctrl vc1 0 lpf
xvset sel_lo sel_mid sel_hi vctrl vc1 vdd 0 vset
Nosc vctrl phased x y vdd 0 vcodiv_fit
cx x 0 1f
cy y 0 1f
cphased phased 0 1f
Nsq1p squared phased vdd vdd pmos_rvt l=21n nfin=1
Nsq1n squared phased 0 0 nmos_rvt l=21n nfin=1
csquared squared 0 {cwire}
Nsq2p fdiv squared vdd vdd pmos_rvt l=21n nfin=2
Nsq2n fdiv squared 0 0 nmos_rvt l=21n nfin=2
cwup up 0 {cwire}
cwupb upb 0 {cwire}
cwdn dn 0 {cwire}
cwdnb dnb 0 {cwire}
cwvctrl vctrl 0 {cwire}
cwvc1 vc1 0 {cwire}
cfdiv fdiv 0 1f
}
    set vctrl [dict get $preset vctrl]
    append text [format ".ic v(vctrl)=%.5f v(vc1)=%.5f v(x)=%.6f v(y)=%.6f\n" $vctrl $vctrl [expr {cos($angle)}] [expr {sin($angle)}]]
    append text ".options method=trap\n.control\n"
    append text "pre_osdi $osdi\n"
    append text [format "tran 3p %.6g 0 3p uic\n" $stop]
    append text "wrdata $name.txt v(ref_clk) v(fdiv) v(vctrl) v(vc1)\n"
    append text "rusage totaltime\necho run_complete\n.endc\n.end\n"
    return $text
}

proc waveforms {path} {
    return [fenring::measure::read_wrdata $path 4]
}

proc rising {times values vdd} {
    return [fenring::measure::edges $times $values [expr {$vdd / 2.0}] rise]
}

# first divider edge that starts a period of the reference's length; a start-up glitch
# before it is cleared by the first reference edge
proc first_steady {edges} {
    global ref_period
    for {set index 0} {$index < [llength $edges] - 1} {incr index} {
        set interval [expr {[lindex $edges [expr {$index + 1}]] - [lindex $edges $index]}]
        if {abs($interval - $ref_period) < 0.1 * $ref_period} {
            return $index
        }
    }
    error "the divider never settled to the reference period in the open-loop start"
}

# open-loop start with the pump parked at the preset vctrl; returns the divider edges,
# the index of the first steady one and the output frequency they give
proc open_start {corner preset dir name} {
    global ref_period release_edge ratio probe_delay
    set vdd [dict get $corner vdd]
    set stop [expr {($release_edge + 3) * $ref_period + 2e-9}]
    fenring::spice::run $dir $name [transistor_deck $corner $preset "" $probe_delay $stop $name]
    lassign [waveforms [file join $dir $name.txt]] times ref fdiv
    set divider [rising $times $fdiv $vdd]
    set index [first_steady $divider]
    if {[llength $divider] < $index + $release_edge + 1} {
        error "the divider gave [llength $divider] edges in the open-loop start"
    }
    set frequency [expr {$ratio * [fenring::measure::frequency [lrange $divider $index end]]}]
    return [list $divider $index [lindex [rising $times $ref $vdd] 0] $frequency]
}

# open loop with the pump parked, then the closed run with reference edges ahead of the
# divider by the given error. The sweep's testbench loads the ring a little differently
# from the whole IP, so the preset vctrl is first corrected by the measured gain from a
# first open-loop start. Returns the run's waveforms, release time, CPU time and the
# frequency error of the start.
proc transistor_loop {corner preset dir error closed_time name} {
    global ref_period release_edge target probe_delay
    set start [clock milliseconds]
    lassign [open_start $corner $preset $dir ${name}_probe] divider index ref_first frequency
    set shift [expr {($target - $frequency) / ([dict get $preset gain] * $target)}]
    dict set preset vctrl [expr {[dict get $preset vctrl] + $shift}]
    lassign [open_start $corner $preset $dir ${name}_open] divider index ref_first frequency
    set offset [expr {100.0 * ($frequency / $target - 1.0)}]

    set buffer [expr {$ref_first - $probe_delay - 10e-12}]
    set ref_delay [expr {[lindex $divider $index] - $error - $buffer - 10e-12}]
    set release [expr {[lindex $divider [expr {$index + $release_edge - 1}]] + $ref_period / 2.0}]
    set stop [expr {$release + $closed_time}]
    fenring::spice::run $dir $name [transistor_deck $corner $preset $release $ref_delay $stop $name]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list [waveforms [file join $dir $name.txt]] $release $seconds $offset [dict get $preset vctrl]]
}

# phase errors before the release, and after it with times from the release
proc split_errors {ref fdiv release} {
    set before {}
    set after {}
    foreach pair [fenring::measure::phase_errors $ref $fdiv] {
        lassign $pair time error
        if {$time > $release} {
            lappend after [list [expr {$time - $release}] $error]
        } else {
            lappend before $error
        }
    }
    return [list $before $after]
}

proc report_settling {ref fdiv release run} {
    global final_window tolerance
    lassign [split_errors $ref $fdiv $release] before errors
    set step [lindex $errors 0 1]
    set settle [fenring::measure::settle_time $errors $final_window $tolerance]
    set static [fenring::measure::final_mean $errors $final_window]
    set slips [fenring::measure::slips $ref $fdiv [expr {$release + $settle}]]
    puts "settling run: $run"
    puts [format "initial_error_ps = %.2f" [expr {$step * 1e12}]]
    puts [format "settle_ns = %.2f" [expr {$settle * 1e9}]]
    puts "slips = $slips"
    puts [format "static_phase_ps = %.3f" [expr {abs($static) * 1e12}]]
}

proc single_run {corner preset dir} {
    global initial_error closed
    set vdd [dict get $corner vdd]
    lassign [transistor_loop $corner $preset $dir $initial_error $closed closed] data release seconds offset
    lassign $data times ref fdiv
    puts [format "loop_cpu_s = %.0f" $seconds]
    report_settling [rising $times $ref $vdd] [rising $times $fdiv $vdd] $release "whole loop on transistors"
}

proc two_runs {corner preset dir} {
    global root initial_error closed ref_period ratio check_cycles check_error
    set vdd [dict get $corner vdd]

    # settling run: divider edges where the phase passes whole cycles, the first 200 ps
    # behind a reference edge; the pump is released after that first pair
    set osdi [file join $dir vcodiv.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model vcodiv.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "openvaf did not build the phase-domain oscillator: $message"
    }
    set first_div [expr {0.45 * $ref_period}]
    set ref_delay [expr {$first_div - $initial_error}]
    set release [expr {$first_div + $ref_period / 2.0}]
    set start [clock milliseconds]
    fenring::spice::run $dir settling [phase_domain_deck $corner $preset $release $ref_delay $first_div \
        [expr {$release + $closed}] settling $osdi]
    puts [format "settling_cpu_s = %.0f" [expr {([clock milliseconds] - $start) / 1000.0}]]
    lassign [waveforms [file join $dir settling.txt]] times ref fdiv
    report_settling [rising $times $ref $vdd] [rising $times $fdiv $vdd] $release \
        "detector, pump, filter and ladder on transistors, oscillator and divider fitted in the phase domain"

    # transistor run: started in lock with the divider 20 ps late, ten reference cycles
    lassign [transistor_loop $corner $preset $dir $check_error [expr {$check_cycles * $ref_period}] check] \
        data check_release seconds offset vctrl_start
    lassign $data times ref fdiv vctrl clock
    puts [format "check_cpu_s = %.0f" $seconds]
    set ref_edges [rising $times $ref $vdd]
    set div_edges [rising $times $fdiv $vdd]
    set clock_edges [rising $times $clock $vdd]
    set kept {}
    foreach edge $div_edges {
        if {$edge > $check_release} {
            lappend kept $edge
        }
    }
    lassign [fenring::measure::division_ok $clock_edges $kept $ratio [expr {$check_cycles - 2}]] count_ok counts
    lassign [split_errors $ref_edges $div_edges $check_release] before errors
    set rise [expr {[lindex $vctrl end] - $vctrl_start}]

    # error step of the last open-loop cycle, before the pump is released
    if {[llength $before] < 2} {
        error "the check run gave [llength $before] phase errors before the release, at least 2 needed"
    }
    set open_step [expr {[lindex $before end] - [lindex $before end-1]}]
    set correction_ok [fenring::measure::corrects $errors $rise $open_step]
    puts "check run: whole loop on transistors, ten reference cycles from lock"
    puts [format "check_start_vctrl_v = %.5f" $vctrl_start]
    puts [format "check_start_offset_pct = %.4f" $offset]
    puts "check run counts: [join $counts { }]"
    puts "check_count_ok = $count_ok"
    puts [format "check_open_step_ps = %.3f" [expr {$open_step * 1e12}]]
    puts [format "check_error_first_ps = %.2f" [expr {[lindex $errors 0 1] * 1e12}]]
    puts [format "check_last_step_ps = %.3f" [expr {([lindex $errors end 1] - [lindex $errors end-1 1]) * 1e12}]]
    puts [format "check_error_last_ps = %.2f" [expr {[lindex $errors end 1] * 1e12}]]
    puts [format "check_vctrl_rise_mv = %.3f" [expr {$rise * 1e3}]]
    puts "check_correction_ok = $correction_ok"
    if {!$count_ok || !$correction_ok} {
        error "the transistor loop does not count right or corrects the wrong way"
    }
}

proc main {argv} {
    global whole_run
    if {[lindex $argv end] eq "-whole"} {
        set whole_run 1
        set argv [lrange $argv 0 end-1]
    }
    set corner [fenring::spice::corner [lindex $argv 0]]
    set dir [fenring::vcoband::run_dir loop $corner]
    set preset [presets $corner $dir]
    puts [format "preset: band %d, trim %d, vctrl %.4f V, gain %.3f per volt" \
        [dict get $preset band] [dict get $preset trim] [dict get $preset vctrl] [dict get $preset gain]]
    if {$whole_run} {
        single_run $corner $preset $dir
    } else {
        two_runs $corner $preset $dir
    }
}

if {[catch {main $argv} message]} {
    puts stderr "loop bench failed: $message"
    exit 1
}
