#!/usr/bin/env tclsh
# usage: tclsh benches/mismatch.tcl ?tt|ss|ff? ?detector? ?bank? ?ends? ?gain? ?-seeds list? ?-at name=value ...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl pumpspur.tcl]
source [file join $root tcl pumpcheck.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl blocks.tcl]
source [file join $root tcl tuning.tcl]
source [file join $root tcl mismatch.tcl]

# detector at both ends of the trim with vctrl at mid-supply
set detector_codes {0 15}
set reset_low 30e-12
set reset_high 50e-12

# loop targets, their divider ratios, and the half step of the gain's central difference,
# which the gain part also takes about each lock
set targets {4.0e9 16 6.0e9 24}
set gain_step 0.02

# loop gain: every ratio, the reference, and the model's python
set fref 250e6
set ratios {16 17 18 19 20 21 22 23 24}
set python [file join $root build venv bin python3]

# seeds' sweeps are sized by this share of the nominal's frequency in each band, and every
# sized point takes the vco bench's step at twice its rate. The pairs about each lock take
# it at 1.5 times, which moved the nominal's slopes at ss by at most 0.12% and saved a
# fifth of their CPU.
set floor_share 0.9
set gain_rate_margin 2.0
set slope_rate_margin 1.5

proc report {channel name value {format %.4g}} {
    set line [format "%s = $format" $name $value]
    puts $line
    puts $channel $line
    flush stdout
    flush $channel
}

proc note {channel text} {
    puts $text
    puts $channel $text
    flush stdout
    flush $channel
}

# seeds split over the parallel decks, nominal (seed 0) first
proc chunks {seeds count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result {}
    }
    set index 0
    foreach seed $seeds {
        lset result [expr {$index % $count}] [concat [lindex $result [expr {$index % $count}]] $seed]
        incr index
    }
    return [lsearch -all -inline -not -exact $result {}]
}

proc detector {corner dir seeds channel} {
    global detector_codes reset_low reset_high
    set vdd [dict get $corner vdd]
    set points [list [format %.4f [expr {$vdd / 2.0}]]]
    # mismatch on the detector only: the pump's own offsets are the pump bench's
    set devices [fenring::mismatch::devices {xpfd pfd xpfd.xbias pfd_bias}]
    note $channel "detector: [expr {[llength $devices] / 2}] devices of pfd and its bias"

    set decks {}
    set where {}
    foreach code $detector_codes {
        foreach point $points {
            set part 0
            foreach group [chunks [linsert $seeds 0 0] $::fenring::spice::jobs] {
                set name detector_c${code}_v[string map {. p} $point]_$part
                lappend decks $name [fenring::mismatch::detector_deck $name $corner $code $point $devices $group]
                lappend where [list $name $code $point $group]
                incr part
            }
        }
    }
    set logs [fenring::mismatch::run_decks $dir $decks [expr {$::fenring::mismatch::detector_step / 2}]]

    set widths [dict create]
    set deads [dict create]
    set nears [dict create]
    set skews [dict create]
    foreach item $where log $logs {
        lassign $item name code point group
        foreach seed $group {
            set found [fenring::mismatch::detector_figures $name $corner $dir $log $seed]
            set label c${code}_v[string map {. p} $point]
            set skew [expr {[dict get $found up_width] - [dict get $found dn_width]}]
            note $channel [format "seed %2d code %2d vctrl %s: up %.1f ps, dn %.1f ps, skew %.1f ps, dead zone %.0f ps, at zero %.2f, up %.2f uA, dn %.2f uA" \
                $seed $code $point [expr {[dict get $found up_width] * 1e12}] [expr {[dict get $found dn_width] * 1e12}] \
                [expr {$skew * 1e12}] [expr {[dict get $found dead] * 1e12}] [dict get $found near] \
                [expr {[dict get $found up_gain] * 1e6}] [expr {[dict get $found dn_gain] * 1e6}]]
            if {$seed == 0} {
                continue
            }
            dict set skews $seed,$label [expr {abs($skew)}]
            dict set widths $seed,$label,up [dict get $found up_width]
            dict set widths $seed,$label,dn [dict get $found dn_width]
            dict set deads $seed,$label [dict get $found dead]
            dict set nears $seed,$label [dict get $found near]
        }
    }
    lassign [fenring::mismatch::worst_seed $widths min] key narrow
    note $channel "narrowest pulse: $key"
    report $channel reset_min_ps [expr {$narrow * 1e12}] %.2f
    lassign [fenring::mismatch::worst_seed $widths max] key wide
    note $channel "widest pulse: $key"
    report $channel reset_max_ps [expr {$wide * 1e12}] %.2f
    report $channel reset_margin_ps [expr {min($narrow - $reset_low, $reset_high - $wide) * 1e12}] %.2f
    lassign [fenring::mismatch::worst_seed $skews max] key skew
    note $channel "largest skew of up and dn: $key"
    report $channel skew_max_ps [expr {$skew * 1e12}] %.1f
    lassign [fenring::mismatch::worst_seed $deads max] key dead
    note $channel "widest dead zone: $key"
    report $channel dead_zone_ps [expr {$dead * 1e12}] %.1f
    lassign [fenring::mismatch::worst_seed $nears min] key near
    note $channel "least gain at zero: $key"
    report $channel gain_at_zero_min $near %.3f
}

# band sweep of every seed, then the gain in the bands of the loop's end targets
proc bank {corner dir seeds channel} {
    global targets gain_step
    set vdd [dict get $corner vdd]
    set mid [format %.4f [expr {$vdd / 2.0}]]
    set voltages [list 0.15 $mid 0.55]
    set low [expr {2.0 * $vdd / 7.0}]
    set high [expr {5.0 * $vdd / 7.0}]
    set bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set devices [fenring::mismatch::devices $fenring::mismatch::oscillator]
    note $channel "bank: [expr {[llength $devices] / 2}] devices of vco_bias, ring and three banks"

    set overlaps [dict create]
    set lows [dict create]
    set highs [dict create]
    set steps [dict create]
    set kvco [dict create]
    set loop_gain [dict create]
    set nominal [dict create]
    set failed [dict create]
    foreach seed [linsert $seeds 0 0] {
        set setup [fenring::mismatch::seed_alters $devices $seed]
        set sweep [fenring::vcoband::sweep $corner $dir seed${seed} $bands $voltages "" {} $setup]
        set edges {}
        foreach band $bands {
            lassign [fenring::vcoband::running $sweep [list $band] $voltages] lower centre upper
            lappend edges [list $lower $upper]
            note $channel [format "seed %2d band %2d  %6.3f %6.3f %6.3f GHz" $seed $band \
                [expr {$lower / 1e9}] [expr {$centre / 1e9}] [expr {$upper / 1e9}]]
        }
        set least {}
        foreach voltage $voltages {
            set column [fenring::vcoband::running $sweep $bands [list $voltage]]
            set down [fenring::mismatch::steps_down $column]
            if {[llength $down]} {
                note $channel "seed $seed at $voltage V: band [join $down {, }] not above the band below"
                lappend least 0.0
            } else {
                lappend least [fenring::mismatch::least_step $column]
            }
        }
        set step [tcl::mathfunc::min {*}$least]
        lassign [fenring::measure::coverage $edges 5e9] cover_low cover_high
        set overlap [fenring::measure::overlap_pct $edges]
        note $channel [format "seed %2d: least step %.2f%%, overlap %.2f%%, cover %.4f to %.4f GHz" $seed \
            [expr {100.0 * ($step - 1.0)}] $overlap [expr {$cover_low / 1e9}] [expr {$cover_high / 1e9}]]

        # bands the search picks for the end targets, and their gain and calibration chord.
        # A failed calibration, by the end-band rule or the trim table, is counted at its N;
        # the seed's other figures still count, and the bench fails at its end.
        set middle [fenring::vcoband::running $sweep $bands [list $mid]]
        set floors {}
        set points [dict create]
        foreach {target ratio} $targets {
            if {[fenring::mismatch::calibration_failed {fenring::mismatch::search $middle $target} found]} {
                note $channel [format "seed %2d N = %d: %s" $seed $ratio $found]
                dict lappend failed $ratio $seed
                continue
            }
            set band [lindex $found 0]
            dict set points $target $band
            dict set floors $band [dict get $sweep $band 0.15]
        }
        set near [list [expr {$mid - $gain_step}] [expr {$mid + $gain_step}] $low $high]
        set curve {}
        if {[dict size $points]} {
            set curve [fenring::vcoband::sweep $corner $dir gain${seed} [lsort -unique -integer [dict values $points]] $near "" $floors $setup]
        }
        foreach {target ratio} $targets {
            if {![dict exists $points $target]} {
                continue
            }
            set band [dict get $points $target]
            lassign [fenring::vcoband::running $curve [list $band] $near] below above f_low f_high
            set gain [fenring::mismatch::gain $below $above $gain_step]
            set f_mid [dict get $sweep $band $mid]
            lassign [fenring::tuning::calibration_counts $f_low $f_mid $f_high $ratio] count_low count_mid count_high
            set label [format %.1f [expr {$target / 1e9}]]
            if {[fenring::mismatch::calibration_failed {fenring::tuning::trim_from_counts $count_low $count_mid $count_high} code]} {
                note $channel [format "seed %2d N = %d: band %d, kvco %.4g GHz/V, counts %d, %d and %d, calibration fails (%s)" \
                    $seed $ratio $band [expr {$gain / 1e9}] $count_low $count_mid $count_high $code]
                dict lappend failed $ratio $seed
                if {$seed != 0} {
                    dict set kvco $label $seed $gain
                }
                continue
            }
            set current [expr {$::fenring::tuning::trim_base * pow($::fenring::tuning::trim_step, $code)}]
            note $channel [format "seed %2d N = %d: band %d, kvco %.4g GHz/V, counts %d, %d and %d, trim %d, icp*kvco/n %.4g" \
                $seed $ratio $band [expr {$gain / 1e9}] $count_low $count_mid $count_high $code [expr {$current * $gain / $ratio}]]
            if {$seed == 0} {
                dict set nominal $label kvco $gain
                dict set nominal $label loop [expr {$current * $gain / $ratio}]
            } else {
                dict set kvco $label $seed $gain
                dict set loop_gain $label $seed [expr {$current * $gain / $ratio}]
            }
        }
        if {$seed == 0} {
            continue
        }
        dict set overlaps $seed $overlap
        dict set lows $seed $cover_low
        dict set highs $seed $cover_high
        dict set steps $seed $step
        report $channel cpu_s_after_seed_$seed [fenring::spice::cpu_seconds] %.0f
    }

    lassign [fenring::mismatch::worst_seed $steps min] seed step
    note $channel "least band step: seed $seed"
    report $channel band_step_min_pct [expr {100.0 * ($step - 1.0)}] %.2f
    lassign [fenring::mismatch::worst_seed $overlaps min] seed overlap
    note $channel "least overlap: seed $seed"
    report $channel overlap_pct $overlap %.2f
    lassign [fenring::mismatch::worst_seed $lows max] seed cover_low
    note $channel "highest bottom of cover: seed $seed"
    report $channel cover_low_ghz [expr {$cover_low / 1e9}] %.4f
    lassign [fenring::mismatch::worst_seed $highs min] seed cover_high
    note $channel "lowest top of cover: seed $seed"
    report $channel cover_high_ghz [expr {$cover_high / 1e9}] %.4f
    foreach label {4.0 6.0} {
        set name [string map {. p} $label]
        if {![dict exists $nominal $label] || ![dict exists $loop_gain $label]} {
            note $channel "no gain spread at $label GHz: the nominal or every seed failed its calibration"
            continue
        }
        report $channel kvco_ghz_v_${name}_nominal [expr {[dict get $nominal $label kvco] / 1e9}] %.4f
        lassign [fenring::mismatch::spread_pct [dict values [dict get $kvco $label]] [dict get $nominal $label kvco]] below above
        report $channel kvco_spread_pct_${name}_low $below %.2f
        report $channel kvco_spread_pct_${name}_high $above %.2f
        lassign [fenring::mismatch::spread_pct [dict values [dict get $loop_gain $label]] [dict get $nominal $label loop]] below above
        report $channel trimmed_spread_pct_${name}_low $below %.2f
        report $channel trimmed_spread_pct_${name}_high $above %.2f
    }
    set failures {}
    foreach {target ratio} $targets {
        lassign [fenring::mismatch::cal_fail_count $failed $ratio] count nominal_failed
        report $channel cal_fail_seeds_n$ratio $count %d
        if {$nominal_failed} {
            note $channel "the nominal fails its calibration at N = $ratio"
        }
        if {$count || $nominal_failed} {
            lappend failures "N = $ratio (seeds [join [dict get $failed $ratio] {, }])"
        }
    }
    if {[llength $failures]} {
        error "calibration fails at [join $failures {; }]"
    }
}

# end bands of every seed at mid-window under the logic's end-band rule at the final
# comparison's worst start: band 0 for 4.0 GHz (N = 16) and band 15 for 6.0 GHz (N = 24).
# While the bands rise with the code, as the bank part checks, the search ends in an end
# band whenever the rule would refuse it.
proc ends {corner dir seeds channel} {
    global targets
    set mid [format %.4f [expr {[dict get $corner vdd] / 2.0}]]
    set devices [fenring::mismatch::devices $fenring::mismatch::oscillator]
    set all [linsert $seeds 0 0]
    set groups {}
    foreach seed $all {
        lappend groups [list ends$seed [list [list 0 $mid ""] [list 15 $mid ""]] "" [fenring::mismatch::seed_alters $devices $seed]]
    }

    set failed [dict create]
    foreach seed $all result [fenring::vcoband::run_groups $corner $dir $groups] {
        foreach {target ratio} $targets band {0 15} {
            set frequency [dict get $result $band $mid]
            if {$frequency eq ""} {
                error "seed $seed: band $band does not run at mid-window"
            }
            set middle [lrepeat 16 0.0]
            lset middle $band $frequency
            lassign [fenring::mismatch::compare_counts $frequency $target] low high
            note $channel [format "seed %2d N = %d: band %d at %.4f GHz counts %d or %d" $seed $ratio $band [expr {$frequency / 1e9}] $low $high]
            if {[fenring::mismatch::calibration_failed {fenring::mismatch::end_band $middle $target $band} message]} {
                note $channel "seed $seed N = $ratio: $message"
                dict lappend failed $ratio $seed
            }
        }
    }

    # the seed counts are figures that sign-off judges, so only a refused nominal stops the part
    foreach {target ratio} $targets {
        lassign [fenring::mismatch::cal_fail_count $failed $ratio] count nominal_failed
        report $channel end_band_fail_seeds_n$ratio $count %d
        if {$nominal_failed} {
            error "the logic refuses the nominal's end band at N = $ratio"
        }
    }
}

# mid-window frequencies of the bands that the search reads for every ratio, in rounds, at
# each seed's own mid level; returns seed to band to frequency
proc gain_middles {corner dir seeds levels setups floors} {
    global fref ratios
    set targets [lmap ratio $ratios {expr {$ratio * $fref}}]
    set measured [dict create]
    foreach seed $seeds {
        dict set measured $seed [dict create]
    }
    for {set round 0} {1} {incr round} {
        set requests {}
        set asked {}
        foreach seed $seeds {
            # a target whose search ends in a refused end band has read every band it needs
            set wanted {}
            foreach target $targets {
                if {[fenring::mismatch::calibration_failed {fenring::vcoband::unread_bands [dict get $measured $seed] [list $target]} bands]} {
                    continue
                }
                foreach band $bands {
                    if {$band ni $wanted} {
                        lappend wanted $band
                    }
                }
            }
            if {![llength $wanted]} {
                continue
            }
            set mid [lindex [dict get $levels $seed] 1]
            lappend requests [list mid${seed}_$round $wanted [list $mid] "" [dict get $floors $seed] [dict get $setups $seed]]
            lappend asked $seed $wanted
        }
        if {![llength $requests]} {
            return $measured
        }
        foreach {seed wanted} $asked result [fenring::vcoband::sweeps $corner $dir $requests] {
            set mid [lindex [dict get $levels $seed] 1]
            foreach band $wanted {
                set frequency [dict get $result $band $mid]
                if {$frequency eq ""} {
                    error "seed $seed: band $band does not run at mid-window ($mid V)"
                }
                dict set measured $seed $band $frequency
            }
        }
    }
}

# the loop of every seed at every ratio: ladder levels, the band and trim that calibration
# picks on the seed's ring and bank, the lock point and gain there, the pump's pulsed
# currents at that trim and vctrl, the side that leads, and the model's bandwidth and peaking
proc gain {corner dir seeds channel} {
    global fref ratios python floor_share gain_rate_margin slope_rate_margin gain_step
    if {![file executable $python]} {
        error "no python venv at $python; run tools/setup"
    }
    set ::fenring::vcoband::rate_margin $gain_rate_margin
    set vdd [dict get $corner vdd]
    set all [linsert $seeds 0 0]
    set ladder [fenring::mismatch::devices {xvset vset}]
    set oscillator [fenring::mismatch::devices $fenring::mismatch::oscillator]
    set pump [fenring::mismatch::devices {xpfd pfd xcp cp xpfd.xbias pfd_bias}]
    set held [fenring::mismatch::devices {xcp cp}]
    note $channel "gain: [expr {[llength $ladder] / 2}] devices of vset, [expr {[llength $oscillator] / 2}] of vco_bias, ring and banks, [expr {[llength $pump] / 2}] of pfd and cp"

    set filter [fenring::blocks::filter_values [fenring::blocks::filter_netlist] $corner]
    set cwire [dict get $corner cwire]
    dict set filter c1 [expr {[dict get $filter c1] + $cwire}]
    dict set filter c2 [expr {[dict get $filter c2] + $cwire}]

    # preset ladder levels
    set decks {}
    set groups [chunks $all $::fenring::spice::jobs]
    set part 0
    foreach group $groups {
        lappend decks ladder$part [fenring::mismatch::ladder_deck $corner $ladder $group]
        incr part
    }
    set levels [dict create]
    foreach group $groups log [fenring::mismatch::run_decks $dir $decks] {
        foreach seed $group {
            set names [lmap level {lo mid hi} {format l%s_%s $seed $level}]
            set found [fenring::spice::values $log $names]
            dict set levels $seed [lmap name $names {dict get $found $name}]
            note $channel [format "seed %2d ladder: %.4f, %.4f and %.4f V" $seed {*}[dict get $levels $seed]]
        }
    }

    # bands at mid-window, the nominal first so that the seeds' runs can be sized by it
    set setups [dict create]
    foreach seed $all {
        dict set setups $seed [fenring::mismatch::seed_alters $oscillator $seed]
    }
    set middles [gain_middles $corner $dir 0 $levels $setups [dict create 0 {}]]
    set floors [dict create]
    foreach seed $seeds {
        dict set floors $seed [dict create]
        dict for {band frequency} [dict get $middles 0] {
            dict set floors $seed $band [expr {$floor_share * $frequency}]
        }
    }
    set middles [dict merge $middles [gain_middles $corner $dir $seeds $levels $setups $floors]]

    # band search of every ratio, then the chosen bands at the ladder's low and high levels
    set failed [dict create]
    set chosen [dict create]
    set requests {}
    foreach seed $all {
        set middle {}
        for {set band 0} {$band < 16} {incr band} {
            lappend middle [expr {[dict exists $middles $seed $band] ? [dict get $middles $seed $band] : 0.0}]
        }
        set bands {}
        foreach ratio $ratios {
            if {[fenring::mismatch::calibration_failed {fenring::mismatch::search $middle [expr {$ratio * $fref}]} found]} {
                note $channel [format "seed %2d N = %d: %s" $seed $ratio $found]
                dict lappend failed $seed $ratio
                continue
            }
            set band [lindex $found 0]
            dict set chosen $seed $ratio $band
            if {$band ni $bands} {
                lappend bands $band
            }
        }
        if {![llength $bands]} {
            continue
        }
        set band_floors [dict create]
        foreach band $bands {
            dict set band_floors $band [expr {$floor_share * [dict get $middles $seed $band]}]
        }
        lassign [dict get $levels $seed] low mid high
        lappend requests [list chord$seed [lsort -integer $bands] [list $low $high] "" $band_floors [dict get $setups $seed]]
    }
    set curves [dict create]
    foreach request $requests result [fenring::vcoband::sweeps $corner $dir $requests] {
        dict set curves [string range [lindex $request 0] 5 end] $result
    }

    # trim from the counts as the logic forms them, and the lock point on the seed's curve
    set points [dict create]
    set loops [dict create]
    foreach seed $all {
        if {![dict exists $chosen $seed]} {
            continue
        }
        lassign [dict get $levels $seed] low mid high
        dict for {ratio band} [dict get $chosen $seed] {
            set frequencies [list [dict get $curves $seed $band $low] [dict get $middles $seed $band] [dict get $curves $seed $band $high]]
            if {"" in $frequencies} {
                error "seed $seed: band $band does not run at a ladder level"
            }
            lassign [fenring::tuning::calibration_counts {*}$frequencies $ratio] count_low count_mid count_high
            if {[fenring::mismatch::calibration_failed {fenring::tuning::trim_from_counts $count_low $count_mid $count_high} code]} {
                note $channel [format "seed %2d N = %d: band %d, counts %d, %d and %d, %s" $seed $ratio $band \
                    $count_low $count_mid $count_high $code]
                dict lappend failed $seed $ratio
                continue
            }
            set difference [fenring::tuning::trim_difference $count_low $count_mid $count_high]
            lassign [fenring::mismatch::lock_point [list $low $mid $high] $frequencies [expr {$ratio * $fref}]] vctrl kvco
            dict set loops $seed $ratio [dict create band $band counts [list $count_low $count_mid $count_high] \
                difference $difference code $code vctrl $vctrl kvco $kvco]
            dict lappend points $seed [list $code $vctrl]
        }
    }
    if {[dict exists $failed 0]} {
        error "the nominal's calibration fails at N = [join [dict get $failed 0] {, }]"
    }

    # the loop's own gain from two points about each lock on the seed's ring. The parabola
    # through the ladder's levels reads up to 40% high where the curves flatten mid-window,
    # so it stays the trim's estimate and no more.
    set requests {}
    foreach seed [dict keys $loops] {
        dict for {ratio loop} [dict get $loops $seed] {
            set vctrl [dict get $loop vctrl]
            set band [dict get $loop band]
            set pair [list [format %.4f [expr {$vctrl - $gain_step}]] [format %.4f [expr {$vctrl + $gain_step}]]]
            lappend requests [list slope${seed}_$ratio [list $band] $pair "" \
                [dict create $band [expr {$floor_share * $ratio * $fref}]] [dict get $setups $seed]]
        }
    }
    set ::fenring::vcoband::rate_margin $slope_rate_margin
    set results [fenring::vcoband::sweeps $corner $dir $requests]
    set ::fenring::vcoband::rate_margin $gain_rate_margin
    set outside 0
    foreach request $requests result $results {
        lassign [split [string range [lindex $request 0] 5 end] _] seed ratio
        set loop [dict get $loops $seed $ratio]
        set band [dict get $loop band]
        set pair [lindex $request 2]
        set measured [lmap voltage $pair {list $voltage [lindex [fenring::vcoband::running $result [list $band] [list $voltage]] 0]}]
        lassign [fenring::measure::local_slope $measured [expr {$ratio * $fref}]] kvco chord
        if {$chord < [lindex $pair 0] || $chord > [lindex $pair 1]} {
            note $channel [format "seed %2d N = %d: the lock lies at %.4f V on the chord of %s V, outside the pair" \
                $seed $ratio $chord [join $pair " and "]]
            incr outside
        }
        dict set loops $seed $ratio [dict merge $loop [dict create kvco $kvco parabola [dict get $loop kvco] chord $chord]]
    }
    note $channel "locks outside their slope's pair: $outside of [llength $requests]"

    # held currents at every point, and the pulsed pump at each seed's median point
    set references [dict create]
    dict for {seed list} $points {
        set codes [lsort -integer [lmap point $list {lindex $point 0}]]
        set code [lindex $codes [expr {([llength $codes] - 1) / 2}]]
        set vctrl [fenring::measure::median [lmap point $list {lindex $point 1}]]
        dict set references $seed [list $code $vctrl]
        dict lappend points $seed [list $code $vctrl]
    }
    set decks {}
    set held_groups {}
    set pulsed_groups {}
    set part 0
    foreach group [chunks [dict keys $points] $::fenring::spice::jobs] {
        lappend decks held$part [fenring::mismatch::held_deck $corner $held [dict filter $points script {seed list} {expr {$seed in $group}}]]
        lappend held_groups $group
        lappend decks pulsed$part [fenring::mismatch::pulsed_deck pulsed$part $corner $pump \
            [dict filter $references script {seed point} {expr {$seed in $group}}]]
        lappend pulsed_groups pulsed$part $group
        incr part
    }
    set logs [fenring::mismatch::run_decks $dir $decks 2.5e-12]
    set currents [dict create]
    set pulses [dict create]
    foreach {held_log pulsed_log} $logs group $held_groups {name pulsed_group} $pulsed_groups {
        foreach seed $group {
            dict set currents $seed [fenring::mismatch::held_currents $held_log $seed [llength [dict get $points $seed]]]
            dict set pulses $seed [fenring::mismatch::pulsed_figures $name $corner $dir $pulsed_log $seed]
        }
    }

    # each point's pulsed currents, from the held ones by the seed's pulsed share of each side
    set inputs {}
    foreach seed [dict keys $loops] {
        set pulse [dict get $pulses $seed]
        lassign [lindex [dict get $currents $seed] end] up_held dn_held
        set up_share [expr {[dict get $pulse up] / $up_held}]
        set dn_share [expr {[dict get $pulse dn] / $dn_held}]
        set up_width [dict get $pulse up_width]
        set dn_width [dict get $pulse dn_width]
        lassign [dict get $references $seed] code vctrl
        note $channel [format "seed %2d pump at trim %d, %.4f V: up %.2f uA, dn %.2f uA pulsed (%.3f and %.3f of held), pulses up %.1f ps, dn %.1f ps, skew %.1f ps, zero-error charge %.2f fC" \
            $seed $code $vctrl [expr {[dict get $pulse up] * 1e6}] [expr {[dict get $pulse dn] * 1e6}] $up_share $dn_share \
            [expr {$up_width * 1e12}] [expr {$dn_width * 1e12}] [expr {($up_width - $dn_width) * 1e12}] [expr {[dict get $pulse zero] * 1e15}]]
        set index 0
        dict for {ratio loop} [dict get $loops $seed] {
            lassign [lindex [dict get $currents $seed] $index] up dn
            set up [expr {$up * $up_share}]
            set dn [expr {$dn * $dn_share}]
            set charge [fenring::mismatch::zero_charge [dict get $pulse zero] [dict get $pulse up] [dict get $pulse dn] \
                $up $dn $up_width $dn_width]
            lassign [fenring::mismatch::leading $charge $up $dn] side phase
            set current [expr {$side eq "up" ? $up : $dn}]
            dict set loops $seed $ratio [dict merge $loop [dict create up $up dn $dn side $side phase $phase icp $current]]
            lappend inputs [list $seed:$ratio $ratio [dict get $loop kvco] $current [expr {($up_width + $dn_width) / 2.0}]]
            incr index
        }
    }
    set figures [fenring::mismatch::loop_figures $python $inputs $filter $fref [file join $dir gain_loops.json]]

    # every seed and ratio, then the worst seeds beside the nominal
    set unstable {}
    set lows [dict create]
    set highs [dict create]
    set peaks [dict create]
    foreach seed [dict keys $loops] {
        dict for {ratio loop} [dict get $loops $seed] {
            lassign [dict get $figures $seed:$ratio] bandwidth peaking margin
            set text [format "seed %2d N = %d: band %d, counts %s, difference %d, trim %d (%.2f uA by the trim law), lock %.4f V, kvco %.3f GHz/V (parabola %.3f, lock %.4f V on the chord), up %.2f uA, dn %.2f uA, %s leads, static phase %.1f ps, margin %.1f deg" \
                $seed $ratio [dict get $loop band] [join [dict get $loop counts] /] [dict get $loop difference] [dict get $loop code] \
                [expr {$::fenring::tuning::trim_base * pow($::fenring::tuning::trim_step, [dict get $loop code]) * 1e6}] \
                [dict get $loop vctrl] [expr {[dict get $loop kvco] / 1e9}] [expr {[dict get $loop parabola] / 1e9}] \
                [dict get $loop chord] [expr {[dict get $loop up] * 1e6}] \
                [expr {[dict get $loop dn] * 1e6}] [dict get $loop side] [expr {[dict get $loop phase] * 1e12}] $margin]
            set vctrl [dict get $loop vctrl]
            if {$vctrl < $::fenring::tuning::window_low || $vctrl > $::fenring::tuning::window_high} {
                append text ", lock outside the window"
            }
            if {$bandwidth eq "none"} {
                note $channel "$text, unstable"
                lappend unstable $seed:$ratio
                continue
            }
            note $channel [format "%s, bandwidth %.3f MHz, peaking %.3f dB" $text [expr {$bandwidth / 1e6}] $peaking]
            dict set lows $seed:$ratio $bandwidth
            dict set highs $seed:$ratio $bandwidth
            dict set peaks $seed:$ratio $peaking
        }
    }
    set nominal [dict filter $lows key 0:*]
    set nominal_peaks [dict filter $peaks key 0:*]
    foreach key [dict keys $nominal] {
        dict unset lows $key
        dict unset highs $key
        dict unset peaks $key
    }
    if {[llength [lsearch -all -glob $unstable 0:*]]} {
        error "the nominal loop is unstable at [join $unstable {, }]"
    }
    set failures 0
    foreach seed $seeds {
        if {[dict exists $failed $seed]} {
            incr failures
            note $channel "seed $seed: calibration fails at N = [join [lsort -integer -unique [dict get $failed $seed]] {, }]"
        }
    }
    report $channel cal_fail_seeds $failures %d

    foreach {name values mode scale nominal_values} [list bw_low_mhz $lows min 1e-6 $nominal bw_high_mhz $highs max 1e-6 $nominal \
            peaking_db $peaks max 1.0 $nominal_peaks] {
        report $channel ${name}_nominal [expr {[fenring::measure::worst_of [dict values $nominal_values] $mode] * $scale}] %.4f
        if {[llength $unstable]} {
            note $channel "$name not made: the loop is unstable at [join $unstable {, }]"
            continue
        }
        if {![dict size $values]} {
            note $channel "$name not made: no seed calibrates"
            continue
        }
        lassign [fenring::mismatch::worst_seed $values $mode] key value
        lassign [split $key :] seed ratio
        set loop [dict get $loops $seed $ratio]
        note $channel [format "%s: seed %d at N = %d, trim %d, kvco %.3f GHz/V, up %.2f uA, dn %.2f uA, %s leads" $name $seed $ratio \
            [dict get $loop code] [expr {[dict get $loop kvco] / 1e9}] [expr {[dict get $loop up] * 1e6}] [expr {[dict get $loop dn] * 1e6}] \
            [dict get $loop side]]
        report $channel $name [expr {$value * $scale}] %.4f
    }
}

proc main {argv} {
    fenring::spice::lend_priority
    set parts {}
    set seeds $::fenring::mismatch::seeds
    set name tt
    set settings {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            detector - bank - ends - gain {lappend parts $word}
            -seeds {set argv [lassign $argv seeds]}
            -at {
                if {![llength $argv]} {
                    error "-at needs a setting such as temp=-40"
                }
                set argv [lassign $argv setting]
                lappend settings $setting
            }
            default {set name $word}
        }
    }
    if {![llength $parts]} {
        set parts {detector bank}
    }
    set corner [fenring::mismatch::crossing [fenring::spice::corner $name] $settings]
    set dir [fenring::vcoband::run_dir mismatch $corner]
    foreach part $parts {
        set channel [open [file join $dir figures_$part.txt] w]
        note $channel "corner [dict get $corner name], seeds [join $seeds { }], sigma [expr {$::fenring::mismatch::sigma * 1e3}] mV"
        set before [fenring::spice::cpu_seconds]
        set failed [catch {$part $corner $dir $seeds $channel} message options]
        report $channel cpu_s_$part [expr {[fenring::spice::cpu_seconds] - $before}] %.0f
        close $channel
        if {$failed} {
            return -options $options $message
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "mismatch bench failed: $message"
    exit 1
}
