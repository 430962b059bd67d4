#!/usr/bin/env tclsh
# blocks of the loop measured at the corner, then the phase-domain model and its noise budget

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice measure vcoband pumpcheck blocks} {
    source [file join $root tcl $library.tcl]
}

set fref 250e6
set ratios {16 17 18 19 20 21 22 23 24}
set jitter_ratio 24
set python [file join $root build venv bin python3]

# ngspice runs at once
set workers 2

# half the span of the two points that give the loop gain at each lock, V
set slope_step 0.02

# the oscillator's noise takes four of the bench's six CPU-minutes, so it is measured
# where the jitter row is held, at that corner's own supply and temperature, and elsewhere
# only when -noise asks for it
set noise_corners {ss}

# the pump's transfer near zero phase error, ps, for the dead zone. Steps of 1 ps move
# the charge by about 30 aC, near the integration noise of the run, so the steps are wider.
set transfer_offsets {-10 -5 -2 2 5 10}

proc job {corner body} {
    global root
    set script "set root [list $root]\n"
    append script "foreach library {spice measure vcoband pumpcheck blocks} {source \[file join \$root tcl \$library.tcl\]}\n"
    append script "set corner \[fenring::spice::corner [list [dict get $corner name]]\]\n"
    append script "if {\[catch {$body} result\]} {puts stderr \$::errorInfo; exit 1}\n"
    append script "puts \"result: \$result\"\n"
    return $script
}

proc json_value {value} {
    if {[string is double -strict $value]} {
        if {$value != $value || abs($value) == Inf} {
            error "not a finite number: $value"
        }
        return $value
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

proc json_list {values} {
    set items {}
    foreach value $values {
        lappend items [json_value $value]
    }
    return "\[[join $items ,]\]"
}

proc json_object {pairs} {
    set items {}
    foreach {key value} $pairs {
        lappend items "\"[string map {\\ \\\\ \" \\\"} $key]\": $value"
    }
    return "{[join $items ,]}"
}

proc main {argv} {
    global root fref ratios jitter_ratio python workers transfer_offsets noise_corners slope_step
    fenring::spice::lend_priority
    set forced_noise [expr {[lsearch -exact $argv -noise] >= 0}]
    set argv [lsearch -all -inline -not -exact $argv -noise]
    if {[lindex $argv 1] eq "-workers"} {
        set workers [lindex $argv 2]
    }
    set corner [fenring::spice::corner [lindex $argv 0]]
    set dir [fenring::vcoband::run_dir model $corner]
    set vdd [dict get $corner vdd]
    if {![file executable $python]} {
        error "no python venv at $python; run tools/setup"
    }

    # filter
    set filter [fenring::blocks::filter_values [fenring::blocks::filter_netlist] $corner]
    set cwire [dict get $corner cwire]
    set r [dict get $filter r]
    set c1 [expr {[dict get $filter c1] + $cwire}]
    set c2 [expr {[dict get $filter c2] + $cwire}]
    puts [format "filter: R %.0f ohm, C1 %.3f pF, C2 %.4f pF with the wire loads" $r [expr {$c1 * 1e12}] [expr {$c2 * 1e12}]]

    # mid-window frequencies for the band search, in rounds: only the bands that the
    # search reads for some ratio are swept, and the other bands never enter a result
    set mid [expr {$vdd / 2.0}]
    set targets [lmap ratio $ratios {expr {$ratio * $fref}}]
    set measured [dict create]
    while {[llength [set wanted [fenring::vcoband::unread_bands $measured $targets]]]} {
        set scripts {}
        set size [expr {int(ceil([llength $wanted] / double($workers)))}]
        for {set first 0} {$first < [llength $wanted]} {incr first $size} {
            set group [lrange $wanted $first [expr {$first + $size - 1}]]
            set name mid[lindex $group 0]
            lappend scripts [job $corner "fenring::vcoband::sweep \$corner [list [file join $dir $name]] $name [list $group] [list $mid]"]
        }
        foreach result [fenring::blocks::parallel $scripts $workers [file join $dir jobs_mid[lindex $wanted 0]]] {
            dict for {band values} $result {
                set frequency [dict get $values $mid]
                if {$frequency eq ""} {
                    error "band $band does not run at mid-window"
                }
                dict set measured $band $frequency
            }
        }
        foreach band $wanted {
            if {![dict exists $measured $band]} {
                error "band $band was not swept at mid-window"
            }
        }
    }
    set middle {}
    for {set band 0} {$band < 16} {incr band} {
        lappend middle [expr {[dict exists $measured $band] ? [dict get $measured $band] : 0.0}]
    }
    puts "bands swept at mid-window: [join [lsort -integer [dict keys $measured]] {, }]"

    # bands that the search selects, and their tuning curves
    set selection {}
    set selected_bands {}
    foreach ratio $ratios {
        lassign [fenring::vcoband::search $middle [expr {$ratio * $fref}]] band
        lappend selection $ratio $band
        if {$band ni $selected_bands} {
            lappend selected_bands $band
        }
    }
    set voltages [list 0.15 [expr {2.0 * $vdd / 7.0}] [expr {5.0 * $vdd / 7.0}] 0.55]
    set scripts {}
    set groups {}
    set index 0
    foreach band [lsort -integer $selected_bands] {
        dict lappend groups [expr {$index % $workers}] $band
        incr index
    }
    dict for {key group} $groups {
        set name curve$key
        lappend scripts [job $corner "fenring::vcoband::sweep \$corner [list [file join $dir $name]] $name [list $group] [list $voltages]"]
    }
    set curves {}
    foreach result [fenring::blocks::parallel $scripts $workers [file join $dir jobs_curve]] {
        set curves [dict merge $curves $result]
    }
    set bands_json {}
    foreach band $selected_bands {
        set points [dict get $curves $band]
        dict set points $mid [lindex $middle $band]
        set vs {}
        set fs {}
        foreach voltage [lsort -real [dict keys $points]] {
            set frequency [dict get $points $voltage]
            if {$frequency eq ""} {
                error "band $band does not run at $voltage V"
            }
            lappend vs $voltage
            lappend fs $frequency
        }
        puts "band $band: [join [lmap v $vs f $fs {format {%.4f V %.4f GHz} $v [expr {$f / 1e9}]}] {, }]"
        lappend bands_json $band [json_object [list voltages [json_list $vs] frequencies [json_list $fs]]]
    }
    set selection_json {}
    foreach {ratio band} $selection {
        lappend selection_json $ratio $band
    }
    set data [json_object [list vdd $vdd fref $fref temp [dict get $corner temp] \
        trim_table [json_value [file join $root model trim_table.txt]] \
        bands [json_object $bands_json] selection [json_object $selection_json]]]
    set path [file join $dir select.json]
    set f [open $path w]
    puts $f $data
    close $f

    # trim the logic would pick from the same counts
    set selected_path [file join $dir selected.json]
    set lines [exec $python [file join $root model budget.py] select $path $selected_path]
    set f [open $selected_path]
    set selected [read $f]
    close $f
    set locks {}
    set codes {}
    set lock_points [dict create]
    set spline_kvco [dict create]
    foreach line [split [string trim $lines] \n] {
        if {[llength $line] != 9} {
            error "unreadable trim choice: '$line'"
        }
        lassign $line ratio band vctrl count_low count_mid count_high difference code kvco
        dict set spline_kvco $ratio $kvco
        puts [format "N %d: band %d, lock vctrl %.4f V, counts %d, %d and %d, trim difference %d, trim %d" \
            $ratio $band $vctrl $count_low $count_mid $count_high $difference $code]
        lappend locks $vctrl
        lappend codes $code
        dict set lock_points $ratio [list $band $vctrl]
        if {$ratio == $jitter_ratio} {
            set ring_band $band
            set ring_vctrl $vctrl
            set noise_code $code
        }
    }
    if {[llength $codes] != [llength $ratios]} {
        error "the trim choice gave [llength $codes] ratios of [llength $ratios]"
    }
    set lock_vctrl [fenring::measure::median $locks]
    set pulse_code [fenring::measure::median $codes]

    # loop gain from two points about each lock. The spline's slope reads up to 4% off at
    # the corners and up to 13% high at the cold crossings, between its uneven points.
    set requests [dict create]
    set index 0
    dict for {ratio point} $lock_points {
        lassign $point band vctrl
        set pair [list [format %.4f [expr {$vctrl - $slope_step}]] [format %.4f [expr {$vctrl + $slope_step}]]]
        dict lappend requests [expr {$index % $workers}] [list slope$ratio [list $band] $pair "" \
            [dict create $band [dict get $curves $band 0.15]] ""]
        dict set lock_points $ratio [list $band $vctrl $pair]
        incr index
    }
    set scripts {}
    dict for {key group} $requests {
        lappend scripts [job $corner "fenring::vcoband::sweeps \$corner [list $dir] [list $group]"]
    }
    set pairs [dict create]
    foreach group [dict values $requests] result [fenring::blocks::parallel $scripts $workers [file join $dir jobs_slope]] {
        foreach request $group sweep $result {
            dict set pairs [string range [lindex $request 0] 5 end] $sweep
        }
    }
    set kvco_json {}
    dict for {ratio point} $lock_points {
        lassign $point band vctrl pair
        set points [lmap voltage $pair {list $voltage [lindex [fenring::vcoband::running [dict get $pairs $ratio] [list $band] [list $voltage]] 0]}]
        lassign [fenring::measure::local_slope $points [expr {$ratio * $fref}]] kvco chord
        if {$chord < [lindex $pair 0] || $chord > [lindex $pair 1]} {
            error [format "N %d: the lock lies at %.4f V on the chord of band %d, outside %s V about the spline's %.4f V" \
                $ratio $chord $band [join $pair " to "] $vctrl]
        }
        puts [format "N %d: kvco %.4f GHz/V from %s V (%.4f and %.4f GHz), %.4f GHz/V on the spline, lock %.4f V on the chord" \
            $ratio [expr {$kvco / 1e9}] [join $pair " and "] [expr {[lindex $points 0 1] / 1e9}] [expr {[lindex $points 1 1] / 1e9}] \
            [expr {[dict get $spline_kvco $ratio] / 1e9}] $chord]
        lappend kvco_json $ratio $kvco
    }

    # oscillator's noise at 6.0 GHz, the longest job, then the detector and pump at the lock bias
    set scripts {}
    set ring_library [file join $root tcl ringnoise.tcl]
    set have_ring [file exists $ring_library]
    set nominal [dict get $fenring::spice::corners [dict get $corner process]]
    set at_nominal [expr {[dict get $corner temp] == [dict get $nominal temp]
        && abs([dict get $corner vdd] - [dict get $nominal vdd]) < 1e-6}]
    set noise_wanted [expr {$forced_noise || ([dict get $corner name] in $noise_corners && $at_nominal)}]
    if {$have_ring && $noise_wanted} {
        lappend scripts [job $corner "source [list $ring_library]\nfenring::ringnoise::measure \$corner [list [file join $dir ring]] $ring_band $ring_vctrl"]
    }
    lappend scripts [job $corner "fenring::pumpcheck::measure \$corner $pulse_code $lock_vctrl [list [file join $dir pulse]]"]
    lappend scripts [job $corner "fenring::pumpcheck::transfer \$corner $pulse_code $lock_vctrl [list [file join $dir transfer]] [list $transfer_offsets]"]
    lappend scripts [job $corner "list \[fenring::blocks::static_currents \$corner $lock_vctrl [list [file join $dir static]]\] \[fenring::blocks::pump_noise \$corner $ring_vctrl $noise_code [list [file join $dir noise]]\]"]
    set results [fenring::blocks::parallel $scripts $workers [file join $dir jobs_blocks]]
    if {$have_ring && $noise_wanted} {
        set results [lassign $results ring]
    }
    lassign $results pulse charges static_noise
    lassign $static_noise static pump_noise

    set linearity [fenring::pumpcheck::linearity $transfer_offsets $charges]
    set reset [dict get $pulse reset]
    set pulsed [expr {([dict get $pulse up] + [dict get $pulse dn]) / 2.0}]
    set held [expr {([dict get $static $pulse_code up] + [dict get $static $pulse_code dn]) / 2.0}]
    set scale [expr {$pulsed / $held}]
    puts [format "pump at code %d, vctrl %.4f V: up %.3f uA, dn %.3f uA pulsed, %.3f uA held, reset pulse %.2f ps" \
        $pulse_code $lock_vctrl [expr {[dict get $pulse up] * 1e6}] [expr {[dict get $pulse dn] * 1e6}] \
        [expr {$held * 1e6}] [expr {$reset * 1e12}]]
    puts [format "reset_delay_ps = %.3f" [expr {$reset * 1e12}]]
    puts [format "pump_gain_ua = %.3f" [expr {[dict get $linearity slope] * 1e12 * 1e6}]]
    puts [format "dead_zone_residual_pct = %.2f" [expr {100.0 * [dict get $linearity residual]}]]
    if {![dict get $linearity monotonic]} {
        error "the pump's charge does not rise with every step of phase error from -10 to 10 ps: a dead zone"
    }

    set static_json {}
    dict for {code values} $static {
        lappend static_json $code [json_object [list up [dict get $values up] dn [dict get $values dn]]]
    }
    set pump_json [json_object [list static [json_object $static_json] scale $scale reset_delay $reset \
        zero_charge [dict get $pulse zero]]]
    set noise_json [json_object [list frequencies [json_list [lindex $pump_noise 0]] densities [json_list [lindex $pump_noise 1]]]]
    set ring_json null
    if {$have_ring && $noise_wanted} {
        set sources {}
        dict for {name levels} [dict get $ring sources] {
            lappend sources $name [json_object [list white_dbc [dict get $levels white_dbc] flicker_dbc [dict get $levels flicker_dbc]]]
        }
        set ring_json [json_object [list f0_hz [dict get $ring f0_hz] fom_db [dict get $ring fom_db] \
            power_w [dict get $ring power_w] sources [json_object $sources]]]
        puts [format "oscillator at band %d, vctrl %.4f V: %.4f GHz, %.3f mW, FoM %.1f dB, thermal bound %.1f dBc/Hz" \
            $ring_band $ring_vctrl [expr {[dict get $ring f0_hz] / 1e9}] [expr {[dict get $ring power_w] * 1e3}] \
            [dict get $ring fom_db] [dict get $ring thermal_bound_dbc]]
        dict for {name levels} [dict get $ring sources] {
            puts [format "  %-12s white %.1f dBc/Hz, flicker %.1f dBc/Hz at 1 MHz" $name \
                [dict get $levels white_dbc] [dict get $levels flicker_dbc]]
        }
        if {[dict exists $ring pushing_hz_per_v]} {
            puts [format "ring_pushing_ghz_per_v = %.3f" [expr {[dict get $ring pushing_hz_per_v] / 1e9}]]
        }
    }

    set data [json_object [list vdd $vdd fref $fref temp [dict get $corner temp] selected $selected \
        kvco [json_object $kvco_json] filter [json_object [list r $r c1 $c1 c2 $c2]] pump $pump_json pump_noise $noise_json ring $ring_json]]
    set path [file join $dir budget.json]
    set f [open $path w]
    puts $f $data
    close $f

    puts [format "model_cpu_s = %.0f" [fenring::spice::cpu_seconds]]
    set status [catch {exec $python [file join $root model budget.py] report $path 2>@1} output]
    puts $output
    if {$status} {
        error "the budget failed"
    }

    # the jitter row fails on its missing figure, and the other rows stand
    if {!$have_ring} {
        puts stderr "model bench: no oscillator noise library ($ring_library), so no jitter figure"
    } elseif {!$noise_wanted} {
        puts [format "oscillator noise not measured at %s, %g C and %g V: the jitter row is held at %s" \
            [dict get $corner name] [dict get $corner temp] [dict get $corner vdd] [join $noise_corners {, }]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}
