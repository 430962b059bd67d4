#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl pumpcheck.tcl]
source [file join $root tcl loopbench.tcl]
source [file join $root tcl loopcheck.tcl]
namespace import ::fenring::tuning::fit_cubic

set ratio 20
set target [expr {$ratio * 250e6}]
set ref_period $fenring::loopbench::ref_period
set initial_error 200e-12

# the whole transistor loop passes 30 minutes of CPU at every corner (doc/notes/
# loop-run-time.md), so it runs only when asked for with -whole, outside sign-off
set whole_run 0

# closed-loop time after the release, and the final window that defines lock. The window
# must start after the 500 ns of the lock rows, or a tail slower than the run is taken as
# the final mean (doc/notes/loop-lock-window.md).
set closed 1.2e-6
set final_window 200e-9
set lock_limit 500e-9
set tolerance 10e-12

# check run: a 50 ps reference phase step at the release, then twenty reference cycles.
# Over ten cycles the model with half its C1 still agreed within 20% at every corner.
# The reference also runs 0.1% fast (5 MHz at the output), because after the phase step
# alone the model with R halved came within 20% of the transistors at tt.
set check_cycles 20
set check_step 50e-12

# The settling run's largest step is 8 ps, with a charge tolerance that lets the error
# control see the femtofarad nodes; a stalled run runs again at 2.5 ps
# (doc/notes/loop-cpu-settling-step.md).
set settling_step 8e-12
set settling_charge 1e-18
set settling_retry_step 2.5e-12
set check_ref_period [expr {$ref_period / 1.001}]

# the settling probe and the alignment of the check run set a step within 5%, and a
# step more than 10% off its nominal value fails the bench
set step_limit_pct 10

# the model with R or Kvco halved must differ from the check run by more than the 20%
# that model_agreement allows
set discern_pct 20

# cycles whose error lies within this of the pump's zero are not judged for their kick;
# the pump bench's zero and the loop's differ by the edges that drive the detector
set kick_margin 5e-12
set kick_cycles_min 3

# detector, pump, filter and ladder on transistors; oscillator and divider in the phase
# domain, whose first rising edge comes at first_div, squared by two inverters like the
# divider's own output stage
proc phase_domain_deck {corner preset hiz_release ref_delay first_div stop name osdi {step 3e-12} {charge ""}} {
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
    append text [fenring::loopbench::control_sources $corner $preset $hiz_release]
    append text [fenring::loopbench::reference $ref_delay]
    append text [fenring::loopbench::phase_loop vcodiv_fit "cx x 0 1f\ncy y 0 1f\n"]
    set vctrl [dict get $preset vctrl]
    append text [format ".ic v(vctrl)=%.5f v(vc1)=%.5f v(x)=%.6f v(y)=%.6f\n" $vctrl $vctrl [expr {cos($angle)}] [expr {sin($angle)}]]
    append text ".options method=trap"
    if {$charge ne ""} {
        append text [format " chgtol=%.3g" $charge]
    }
    append text "\n.control\npre_osdi $osdi\n"
    append text [format "tran 3p %.6g 0 %.3gp uic\n" $stop [expr {$step * 1e12}]]
    append text "wrdata $name.txt v(ref_clk) v(fdiv) v(vctrl) v(vc1)\n"
    append text "rusage totaltime\necho run_complete\n.endc\n.end\n"
    return $text
}

proc rising {times values vdd} {
    return [fenring::loopbench::rising $times $values $vdd]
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
            lappend before $pair
        }
    }
    return [list $before $after]
}

# a step against its nominal value
proc judge_step {name step nominal} {
    global step_limit_pct
    set deviation [fenring::loopcheck::step_deviation $step $nominal]
    puts [format "%s_ps = %.2f" $name [expr {$step * 1e12}]]
    puts [format "%s_off_pct = %.2f" $name $deviation]
    if {abs($deviation) > $step_limit_pct} {
        return [format "the %s of %.2f ps lies %.1f%% from its nominal %.0f ps" \
            $name [expr {$step * 1e12}] $deviation [expr {$nominal * 1e12}]]
    }
    return ""
}

proc report_settling {ref fdiv release run} {
    global final_window tolerance initial_error lock_limit
    lassign [split_errors $ref $fdiv $release] before errors
    if {![llength $errors]} {
        error "the settling run gave no phase error after the release"
    }
    set step [lindex $errors 0 1]
    set settle [fenring::measure::settle_time $errors $final_window $tolerance $lock_limit]
    set static [fenring::measure::final_mean $errors $final_window $lock_limit]
    set slips [fenring::measure::slips $ref $fdiv [expr {$release + $settle}]]
    puts "settling run: $run"
    set last [lindex $errors end 0]
    puts [format "settling_window_ns = %.2f to %.2f" [expr {($last - $final_window) * 1e9}] [expr {$last * 1e9}]]
    set failure [judge_step initial_error $step $initial_error]
    puts [format "settle_ns = %.2f" [expr {$settle * 1e9}]]
    puts "slips = $slips"
    puts [format "static_phase_ps = %.3f" [expr {abs($static) * 1e12}]]
    return $failure
}

# the whole loop on transistors: aligned open-loop start, then the reference edges ahead
# of the divider by the given error and the pump released
proc transistor_loop {corner preset dir error closed_time name} {
    global ratio
    lassign [fenring::loopbench::aligned_start $corner $preset $ratio $dir $name] preset start
    lassign [fenring::loopbench::alignment $start $error] ref_delay release
    set stop [expr {$release + $closed_time}]
    fenring::spice::run $dir $name [fenring::loopbench::whole_deck $corner $preset $ratio $release $ref_delay $stop $name]
    return [list [fenring::loopbench::waveforms [file join $dir $name.txt]] $release $preset $start]
}

proc single_run {corner preset dir} {
    global initial_error closed final_window lock_limit
    fenring::loopbench::window_start $closed $final_window $lock_limit
    set vdd [dict get $corner vdd]
    lassign [transistor_loop $corner $preset $dir $initial_error $closed closed] data release
    lassign $data times ref fdiv
    set failure [report_settling [rising $times $ref $vdd] [rising $times $fdiv $vdd] $release "whole loop on transistors"]
    if {$failure ne ""} {
        error $failure
    }
}

# settling run in the background: divider edges where the phase passes whole cycles, the
# first 200 ps behind a reference edge, and the pump released after that first pair. A
# short run with the pump held measures the error at the first edge after the release,
# and the reference is moved by its excess over 200 ps, which the squaring inverters and
# the fitted frequency add.
proc start_settling {corner preset dir} {
    global root initial_error closed ref_period settling_step settling_charge settling_retry_step final_window lock_limit
    fenring::loopbench::window_start $closed $final_window $lock_limit
    set vdd [dict get $corner vdd]
    set osdi [file join $dir vcodiv.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model vcodiv.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "openvaf did not build the phase-domain oscillator: $message"
    }
    set first_div [expr {0.45 * $ref_period}]
    set ref_delay [expr {$first_div - $initial_error}]
    set release [expr {$first_div + $ref_period / 2.0}]

    set stop [expr {$release + $ref_period}]
    fenring::spice::run $dir settling_probe [phase_domain_deck $corner $preset "" $ref_delay $first_div $stop settling_probe $osdi]
    lassign [fenring::measure::read_wrdata [file join $dir settling_probe.txt] 4] times ref fdiv
    lassign [split_errors [rising $times $ref $vdd] [rising $times $fdiv $vdd] $release] before after
    if {![llength $after]} {
        error "the settling probe gave no phase error after [expr {$release * 1e9}] ns"
    }
    set probe_step [lindex $after 0 1]
    puts [format "settling_probe_step_ps = %.2f" [expr {$probe_step * 1e12}]]
    set ref_delay [expr {$ref_delay + $probe_step - $initial_error}]

    set stop [expr {$release + $closed}]
    set deck [phase_domain_deck $corner $preset $release $ref_delay $first_div $stop settling $osdi \
        $settling_step $settling_charge]
    set retry [phase_domain_deck $corner $preset $release $ref_delay $first_div $stop settling $osdi \
        $settling_retry_step $settling_charge]
    return [list [fenring::loopbench::start $dir settling $deck] $release $retry]
}

# The step control can stall at a reference edge, as at ff after the bank's pull-ups moved
# the presets (doc/notes/loop-timestep-stall.md), so a settling run that stops on a time
# step too small runs once more with a shorter largest step. The first log is kept as
# settling.first.log.
proc finish_settling {dir job retry} {
    if {![catch {fenring::loopbench::finish $job} log]} {
        return $log
    }
    if {![string match -nocase "*timestep too small*" $log]} {
        error $log
    }
    file rename -force [file join $dir settling.log] [file join $dir settling.first.log]
    puts [format "settling run stopped on a time step too small; run again with a largest step of %.2g ps" \
        [expr {$::settling_retry_step * 1e12}]]
    return [fenring::spice::run $dir settling $retry]
}

proc judge_settling {corner dir release} {
    set vdd [dict get $corner vdd]
    lassign [fenring::measure::read_wrdata [file join $dir settling.txt] 4] times ref fdiv
    return [report_settling [rising $times $ref $vdd] [rising $times $fdiv $vdd] $release \
        "detector, pump, filter and ladder on transistors, oscillator and divider fitted in the phase domain"]
}

# model parameters measured by this bench at this corner: oscillator gain from the fitted
# band at the lock vctrl, pump current and reset delay at the trim and vctrl, filter values
# of the netlist with the corner's scales
proc model_parameters {corner preset dir} {
    global ratio ref_period
    lassign [fit_cubic [dict get $preset voltages] [dict get $preset frequencies] [dict get $preset mid]] f0 f1 f2 f3
    set dv [expr {[dict get $preset vctrl] - [dict get $preset mid]}]
    set kvco [expr {$f1 + 2.0 * $f2 * $dv + 3.0 * $f3 * $dv * $dv}]

    set pump [fenring::pumpcheck::measure $corner [dict get $preset trim] [dict get $preset vctrl] [file join $dir pump]]

    set text [fenring::loopbench::expand_includes [fenring::spice::netlist {lpf}]]
    set filter [fenring::loopcheck::filter_values $text [dict get $corner rscale] [dict get $corner cscale]]
    return [dict create fref_hz [expr {1.0 / $ref_period}] n $ratio kvco_hz_per_v $kvco \
        icp_a [expr {([dict get $pump up] + [dict get $pump dn]) / 2.0}] \
        r_ohm [dict get $filter r] c1_f [dict get $filter c1] c2_f [dict get $filter c2] \
        reset_delay_s [dict get $pump reset] up [dict get $pump up] dn [dict get $pump dn] zero [dict get $pump zero]]
}

# the model's step response, one error a reference cycle
proc model_step {dir parameters {name model_step}} {
    global root
    set path [file join $dir $name.json]
    set fields {}
    foreach key {fref_hz n kvco_hz_per_v icp_a r_ohm c1_f c2_f reset_delay_s step_s start_offset_hz start_vctrl_v cycles} {
        lappend fields [format "\"%s\": %.10g" $key [dict get $parameters $key]]
    }
    set f [open $path w]
    puts $f "\{[join $fields {, }]\}"
    close $f
    set script [file join $root model pll.py]
    if {![file exists $script]} {
        error "the model $script is missing"
    }
    set python [file join $root build venv bin python3]
    if {![file executable $python]} {
        error "no python venv at $python; run tools/setup"
    }
    if {[catch {exec $python $script step $path 2>@1} output]} {
        error "the model failed: $output"
    }
    return [fenring::loopcheck::read_step $output]
}

# check run: the whole IP on transistors, started in lock, with the reference moved 50 ps
# ahead as the pump is released; it runs beside the settling run
proc check_lane {corner preset dir} {
    global ratio check_cycles check_step ref_period check_ref_period
    lassign [fenring::loopbench::aligned_start $corner $preset $ratio $dir check] preset start
    lassign [fenring::loopbench::alignment $start $check_step] ref_delay release
    set ref_delay [expr {$ref_delay + $fenring::loopbench::release_edge * ($ref_period - $check_ref_period)}]
    set stop [expr {$release + $check_cycles * $ref_period}]
    fenring::spice::run $dir check \
        [fenring::loopbench::whole_deck $corner $preset $ratio $release $ref_delay $stop check "" $check_ref_period]
    set parameters [model_parameters $corner $preset $dir]
    dict set parameters aligned_offset_hz [expr {[dict get $start frequency] - $ratio / $ref_period}]
    set index [dict get $start index]
    dict set parameters aligned_edges \
        [lrange [dict get $start divider] $index [expr {$index + $fenring::loopbench::release_edge}]]
    dict set parameters fref_hz [expr {1.0 / $check_ref_period}]
    return [list $preset $release $parameters]
}

# The model starts from the check run's own state before the release, so that no figure
# of the compared cycles goes into it: vctrl above the C1 node at the release, and the
# free-running offset with vctrl at the C1 node, over the last whole divider period before
# the release. The first steady period is left out, because the IP's frequency still
# settles for about 8 ns after the supply ramp.
proc start_state {times div_edges vctrl vc1 release kvco} {
    global ratio check_ref_period
    set steady [lrange $div_edges [fenring::loopbench::first_steady $div_edges] end]
    lassign [fenring::loopbench::window_frequency $steady $ratio [lindex $steady 1] $release] frequency first last
    set excess {}
    foreach high $vctrl low $vc1 {
        lappend excess [expr {$high - $low}]
    }
    set mean [fenring::loopcheck::mean_between $times $excess $first $last]
    return [dict create start_offset_hz [expr {$frequency - $ratio / $check_ref_period - $kvco * $mean}] \
        start_vctrl_v [fenring::loopcheck::sample $times $excess $release] offset_edges [list $first $last]]
}

proc judge_check {corner dir preset release parameters} {
    global ratio check_cycles check_step kick_margin kick_cycles_min discern_pct
    set vdd [dict get $corner vdd]
    set failures {}
    lassign [fenring::loopbench::waveforms [file join $dir check.txt]] times ref fdiv vctrl vc1 clock
    set ref_edges [rising $times $ref $vdd]
    set div_edges [rising $times $fdiv $vdd]
    set clock_edges [rising $times $clock $vdd]
    set vctrl_start [dict get $preset vctrl]
    puts "check run: whole loop on transistors, $check_cycles reference cycles from lock, a 50 ps reference step and the reference 0.1% fast from the release"
    puts [format "check_start_vctrl_v = %.5f" $vctrl_start]
    puts [format "check_start_offset_pct = %.4f" \
        [expr {100.0 * [dict get $parameters aligned_offset_hz] / ($ratio * [dict get $parameters fref_hz])}]]
    set parameters [dict merge $parameters [start_state $times $div_edges $vctrl $vc1 $release [dict get $parameters kvco_hz_per_v]]]
    lassign [dict get $parameters offset_edges] first last
    puts [format "check_offset_edges_ns = %.3f to %.3f" [expr {$first * 1e9}] [expr {$last * 1e9}]]
    puts [format "check_offset_hz = %.4g" [dict get $parameters start_offset_hz]]
    puts [format "check_start_vctrl_excess_mv = %.4f" [expr {[dict get $parameters start_vctrl_v] * 1e3}]]

    # counts
    set kept {}
    foreach edge $div_edges {
        if {$edge > $release} {
            lappend kept $edge
        }
    }
    lassign [fenring::measure::division_ok $clock_edges $kept $ratio [expr {$check_cycles - 2}]] count_ok counts
    puts "check run counts: [join $counts { }]"
    puts "check_count_ok = $count_ok"
    if {!$count_ok} {
        lappend failures "the divider does not count $ratio output cycles in every period"
    }

    # errors at the reference edges, the step and the correction over the run
    lassign [split_errors $ref_edges $div_edges $release] before after
    if {[llength $before] < 2} {
        error "the check run gave [llength $before] phase errors before the release, at least 2 needed"
    }
    if {[llength $after] < $check_cycles} {
        error "the check run gave [llength $after] phase errors after the release, $check_cycles needed"
    }
    set after [lrange $after 0 [expr {$check_cycles - 1}]]
    set errors [lmap pair $after {lindex $pair 1}]
    set failure [judge_step check_step [lindex $errors 0] $check_step]
    if {$failure ne ""} {
        lappend failures $failure
    }
    set open_step [expr {[lindex $before end 1] - [lindex $before end-1 1]}]
    set rise [expr {[lindex $vctrl end] - $vctrl_start}]
    set correction_ok [fenring::measure::corrects $after $rise $open_step]
    puts [format "check_open_step_ps = %.3f" [expr {$open_step * 1e12}]]
    puts [format "check_error_last_ps = %.2f" [expr {[lindex $errors end] * 1e12}]]
    puts [format "check_vctrl_rise_mv = %.3f" [expr {$rise * 1e3}]]
    puts "check_correction_ok = $correction_ok"
    if {!$correction_ok} {
        lappend failures "the loop corrects the wrong way over the check run"
    }

    # the kick of every cycle after the release
    set charges [fenring::loopcheck::cycle_charges $times $vctrl $vc1 [dict get $parameters c1_f] [dict get $parameters c2_f] \
        $ref_edges $release]
    set charges [lrange $charges 0 [expr {$check_cycles - 1}]]
    set steps {}
    foreach pair $charges timed $after {
        if {abs([lindex $pair 0] - $release - [lindex $timed 0]) > 1e-12} {
            error "the charge and error of a check cycle belong to different reference edges"
        }
        set edge [lindex $pair 0]
        set half [expr {0.5 / [dict get $parameters fref_hz]}]
        lappend steps [expr {[fenring::loopcheck::sample $times $vctrl [expr {$edge + $half}]]
                             - [fenring::loopcheck::sample $times $vctrl [expr {$edge - $half}]]}]
    }
    set zero [fenring::loopcheck::pump_zero [dict get $parameters zero] [dict get $parameters up] [dict get $parameters dn]]
    set verdicts [fenring::loopcheck::kicks $errors [lmap pair $charges {lindex $pair 1}] $zero $kick_margin]
    puts [format "check_pump_zero_ps = %.2f" [expr {$zero * 1e12}]]

    # model against transistors, from cycle 0. The model's step comes from the periods
    # before the release, so that the first compared cycle is not fitted.
    lassign [fenring::loopcheck::carried_step $check_step $before [dict get $parameters aligned_edges] \
        [expr {1.0 / [dict get $parameters fref_hz]}]] step departure
    puts [format "check_departure_ps = %.3f" [expr {$departure * 1e12}]]
    set failure [judge_step check_model_step $step $check_step]
    if {$failure ne ""} {
        lappend failures $failure
    }
    dict set parameters step_s $step
    dict set parameters cycles $check_cycles
    puts [format "model parameters: kvco %.4g Hz/V, icp %.4g A, r %.4g ohm, c1 %.4g F, c2 %.4g F, reset delay %.4g s, step %.4g s, start offset %.4g Hz, start vctrl %.4g V above C1" \
        [dict get $parameters kvco_hz_per_v] [dict get $parameters icp_a] [dict get $parameters r_ohm] \
        [dict get $parameters c1_f] [dict get $parameters c2_f] [dict get $parameters reset_delay_s] \
        [dict get $parameters step_s] [dict get $parameters start_offset_hz] [dict get $parameters start_vctrl_v]]
    if {[catch {model_step $dir $parameters} model]} {
        puts "model step response not available, so step_error_pct is not measured: $model"
        set model {}
    }

    set wrong 0
    set judged 0
    puts "cycle  transistor_ps  model_ps  vctrl_step_mv  charge_fc  kick"
    set cycle 0
    foreach verdict $verdicts step_vctrl $steps {
        lassign $verdict error charge kick
        set expected [lindex $model $cycle]
        puts [format "%5d  %13.2f  %8s  %13.3f  %9.3f  %s" $cycle [expr {$error * 1e12}] \
            [expr {$expected eq "" ? "-" : [format %.2f [expr {$expected * 1e12}]]}] \
            [expr {$step_vctrl * 1e3}] [expr {$charge * 1e15}] $kick]
        if {$kick eq "wrong"} {
            incr wrong
        }
        if {$kick ne "near"} {
            incr judged
        }
        incr cycle
    }
    puts "check_wrong_kicks = $wrong"
    puts "check_judged_kicks = $judged"
    if {$wrong} {
        lappend failures "the pump kicks against the error in $wrong cycles after the release"
    }
    if {$judged < $kick_cycles_min} {
        lappend failures "only $judged cycles lie far enough from the pump's zero to judge their kick"
    }
    if {[llength $model]} {
        lassign [fenring::loopcheck::step_error_pct $model $errors $check_step] share worst
        puts [format "step_error_pct = %.2f" $share]
        puts "step_error_cycle = $worst"
    }

    # the same comparison with R or Kvco halved in the model must miss the limit by far,
    # or the run is too short to tell a wrong model from a right one
    foreach {key label} {r_ohm r_half kvco_hz_per_v kvco_half} {
        set halved [dict replace $parameters $key [expr {[dict get $parameters $key] / 2.0}]]
        if {[catch {model_step $dir $halved model_step_$label} other]} {
            lappend failures "the model with $key halved gave no step response: $other"
            continue
        }
        lassign [fenring::loopcheck::step_error_pct $other $errors $check_step] share worst
        puts [format "step_error_%s_pct = %.2f" $label $share]
        if {$share <= $discern_pct} {
            lappend failures [format "the check run does not tell the model with %s halved (%.2f%%) from the transistors" $key $share]
        }
    }
    return $failures
}

# with doubled wire loads sign-off holds lock_typ_2x at tt, so the check run is made there
# as at the nominal load; at ss and ff it is made only when FENRING_LOOP_CHECK is set, as
# make doubled does, to keep CI within its time
proc check_wanted {corner} {
    if {[info exists ::env(FENRING_LOOP_CHECK)] && $::env(FENRING_LOOP_CHECK) ni {"" 0}} {
        return 1
    }
    return [expr {![fenring::spice::loaded $corner] || [dict get $corner process] eq "tt"}]
}

proc two_runs {corner preset dir} {
    set checked [check_wanted $corner]
    lassign [start_settling $corner $preset $dir] job release retry
    if {!$checked} {
        puts "check run not made with these wire loads at this corner: set FENRING_LOOP_CHECK=1 (make doubled) for it"
    } elseif {[catch {check_lane $corner $preset $dir} check options]} {
        catch {fenring::loopbench::abandon $job}
        return -options $options $check
    }
    # the check lane has ended, so the children's CPU gained from here is the settling run's
    set cpu [fenring::spice::cpu_seconds]
    finish_settling $dir $job $retry
    puts [format "settling_cpu_s = %.0f" [expr {[fenring::spice::cpu_seconds] - $cpu}]]
    set failures {}
    set failure [judge_settling $corner $dir $release]
    if {$failure ne ""} {
        lappend failures $failure
    }
    if {$checked} {
        lassign $check preset check_release parameters
        lappend failures {*}[judge_check $corner $dir $preset $check_release $parameters]
    }
    return $failures
}

proc main {argv} {
    global whole_run target
    set wall [clock milliseconds]
    if {[lindex $argv end] eq "-whole"} {
        set whole_run 1
        set argv [lrange $argv 0 end-1]
    }
    set corner [fenring::spice::corner [lindex $argv 0]]
    if {[llength $argv] > 1} {
        dict set corner cwire [lindex $argv 1]
    }
    set dir [fenring::vcoband::run_dir loop $corner]
    set preset [fenring::loopbench::presets $corner $dir $target]
    puts [format "preset: band %d, trim %d, vctrl %.4f V, gain %.3f per volt" \
        [dict get $preset band] [dict get $preset trim] [dict get $preset vctrl] [dict get $preset gain]]
    set failures {}
    if {$whole_run} {
        single_run $corner $preset $dir
    } else {
        set failures [two_runs $corner $preset $dir]
    }
    puts [format "loop_cpu_s = %.0f" [fenring::spice::cpu_seconds]]
    puts [format "loop_wall_s = %.0f" [expr {([clock milliseconds] - $wall) / 1000.0}]]
    if {[llength $failures]} {
        error [join $failures "; "]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "loop bench failed: $message"
    exit 1
}
