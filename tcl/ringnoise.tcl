# ring phase noise from its impulse sensitivity and the device noise at the cycle's bias points
package provide fenring::ringnoise 1.0
package require math::linearalgebra

namespace eval ::fenring::ringnoise {
    variable leaves {vco_bias ring bank outbuf}
    variable boltzmann 1.380649e-23
    variable offset 1e6

    # supply-side nodes of the ring that get kicks of their own and are held in .noise
    variable rails {xring.rail}

    # time step: 1 ps is near 170 points a period at 6 GHz
    variable step 1e-12
    variable start 0.6e-9
    variable cycles 10
    variable delta_vctrl 0.01
    variable delta_vdd 0.01

    # kicks: charge as a share of qmax, cycles between kicks, cycles left out after one
    variable node_kicks 24
    variable node_share 0.02
    variable node_spacing 3
    variable node_settle 1.5
    variable rail_kicks 16
    variable rail_share 0.05
    variable rail_spacing 5
    variable rail_settle 3.0

    variable phases 24
    variable divider_input 1.1f
}

# checks

proc ::fenring::ringnoise::check_numbers {caller what values} {
    if {![llength $values]} {
        error "$caller: no $what given"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$caller: $what '$value' is not a number"
        }
    }
}

proc ::fenring::ringnoise::check_positive {caller what value} {
    check_numbers $caller $what [list $value]
    if {$value <= 0} {
        error "$caller: $what must be positive, not $value"
    }
}

proc ::fenring::ringnoise::check_levels {caller sources} {
    if {[catch {dict size $sources} size] || $size == 0} {
        error "$caller: no noise sources given"
    }
    dict for {name levels} $sources {
        if {[catch {dict get $levels white_dbc} white] || [catch {dict get $levels flicker_dbc} flicker]} {
            error "$caller: source '$name' lacks white_dbc or flicker_dbc"
        }
        check_numbers $caller "level of $name" [list $white $flicker]
    }
}

# periodic sensitivity: mean and rms over one cycle

# samples are {phase value} pairs, phase in cycles; the trapezoid rule over the sorted,
# wrapped samples is exact for low harmonics at even spacing
proc ::fenring::ringnoise::isf_stats {samples} {
    if {[llength $samples] < 4} {
        error "isf_stats: at least 4 samples needed, [llength $samples] given"
    }
    set sorted [sorted_samples isf_stats $samples]
    lassign [lindex $sorted 0] first_phase first_value
    lappend sorted [list [expr {$first_phase + 1.0}] $first_value]
    set sum 0.0
    set squares 0.0
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        lassign $a x0 y0
        lassign $b x1 y1
        set width [expr {$x1 - $x0}]
        set sum [expr {$sum + 0.5 * $width * ($y0 + $y1)}]
        set squares [expr {$squares + 0.5 * $width * ($y0 * $y0 + $y1 * $y1)}]
    }
    return [dict create dc $sum rms [expr {sqrt($squares)}]]
}

proc ::fenring::ringnoise::sorted_samples {caller samples} {
    set wrapped {}
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "$caller: sample '$sample' is not a phase and a value"
        }
        check_numbers $caller "sample" $sample
        lassign $sample phase value
        set phase [expr {$phase - floor($phase)}]
        lappend wrapped [list $phase $value]
    }
    set sorted [lsort -real -index 0 $wrapped]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {[lindex $b 0] - [lindex $a 0] < 1e-9} {
            error "$caller: two samples at phase [lindex $a 0]"
        }
    }
    return $sorted
}

# periodic linear interpolation of the samples at each phase
proc ::fenring::ringnoise::resample {samples phases} {
    set sorted [sorted_samples resample $samples]
    lassign [lindex $sorted 0] first_phase first_value
    lassign [lindex $sorted end] last_phase last_value
    set extended [concat [list [list [expr {$last_phase - 1.0}] $last_value]] $sorted \
        [list [list [expr {$first_phase + 1.0}] $first_value]]]
    set result {}
    foreach phase $phases {
        set phase [expr {$phase - floor($phase)}]
        foreach a [lrange $extended 0 end-1] b [lrange $extended 1 end] {
            lassign $a x0 y0
            lassign $b x1 y1
            if {$phase >= $x0 && $phase <= $x1} {
                lappend result [expr {$y0 + ($y1 - $y0) * ($phase - $x0) / ($x1 - $x0)}]
                break
            }
        }
    }
    return $result
}

# one source: the normalized sensitivity isf and the noise current's white PSD near dc
# and near the harmonics and its flicker PSD at the offset (A^2/Hz), all at the same
# evenly spaced phases. Returns the 1/f^2 and 1/f^3 levels at the offset in dBc/Hz.
proc ::fenring::ringnoise::source_levels {isf qmax white_low white_high flicker} {
    variable offset
    check_positive source_levels qmax $qmax
    set count [llength $isf]
    foreach {what list} [list isf $isf "white PSD near dc" $white_low "white PSD at the harmonics" $white_high \
            "flicker PSD" $flicker] {
        check_numbers source_levels $what $list
        if {[llength $list] != $count} {
            error "source_levels: $count sensitivity samples against [llength $list] of $what"
        }
    }
    foreach list [list $white_low $white_high $flicker] {
        foreach value $list {
            if {$value < 0} {
                error "source_levels: negative PSD $value"
            }
        }
    }

    # the noise near dc meets the mean of the modulated sensitivity, the noise near
    # the harmonics its varying part
    set low 0.0
    set high 0.0
    set high_squares 0.0
    set slow 0.0
    foreach gamma $isf wl $white_low wh $white_high fl $flicker {
        set gamma [expr {$gamma / $qmax}]
        set low [expr {$low + $gamma * sqrt($wl)}]
        set high [expr {$high + $gamma * sqrt($wh)}]
        set high_squares [expr {$high_squares + $gamma * $gamma * $wh}]
        set slow [expr {$slow + $gamma * sqrt($fl)}]
    }
    set low [expr {$low / $count}]
    set high [expr {$high / $count}]
    set high_squares [expr {$high_squares / $count}]
    set slow [expr {$slow / $count}]
    set omega [expr {2.0 * acos(-1) * $offset}]
    set white [expr {($low * $low + max(0.0, $high_squares - $high * $high)) / (2.0 * $omega * $omega)}]
    set flicker_level [expr {$slow * $slow / (2.0 * $omega * $omega)}]
    return [dict create white_dbc [decibels $white] flicker_dbc [decibels $flicker_level]]
}

proc ::fenring::ringnoise::decibels {power} {
    if {$power <= 0} {
        return -400.0
    }
    return [expr {10.0 * log10($power)}]
}

# L(df) in dBc/Hz from the sources' levels at the offset
proc ::fenring::ringnoise::level {sources df} {
    variable offset
    check_levels level $sources
    check_positive level offset $df
    set total 0.0
    dict for {name levels} $sources {
        set ratio [expr {$offset / double($df)}]
        set total [expr {$total + pow(10.0, [dict get $levels white_dbc] / 10.0) * $ratio * $ratio
            + pow(10.0, [dict get $levels flicker_dbc] / 10.0) * $ratio * $ratio * $ratio}]
    }
    return [decibels $total]
}

# summed levels of every source, white and flicker apart
proc ::fenring::ringnoise::totals {sources} {
    check_levels totals $sources
    set white 0.0
    set flicker 0.0
    dict for {name levels} $sources {
        set white [expr {$white + pow(10.0, [dict get $levels white_dbc] / 10.0)}]
        set flicker [expr {$flicker + pow(10.0, [dict get $levels flicker_dbc] / 10.0)}]
    }
    return [list [decibels $white] [decibels $flicker]]
}

# the source with the highest phase noise at the offset
proc ::fenring::ringnoise::worst_source {sources} {
    variable offset
    check_levels worst_source $sources
    set worst ""
    dict for {name levels} $sources {
        set value [level [dict create $name $levels] $offset]
        if {$worst eq "" || $value > $highest} {
            set worst $name
            set highest $value
        }
    }
    return $worst
}

proc ::fenring::ringnoise::thermal_bound {power f0 temperature} {
    variable boltzmann
    variable offset
    check_positive thermal_bound power $power
    check_positive thermal_bound frequency $f0
    set kelvin [expr {$temperature + 273.15}]
    check_positive thermal_bound temperature $kelvin
    return [expr {10.0 * log10(7.33 * $boltzmann * $kelvin / $power * pow($f0 / $offset, 2))}]
}

proc ::fenring::ringnoise::figure_of_merit {level_dbc power f0} {
    variable offset
    check_numbers figure_of_merit level [list $level_dbc]
    check_positive figure_of_merit power $power
    check_positive figure_of_merit frequency $f0
    return [expr {-$level_dbc + 20.0 * log10($f0 / $offset) - 10.0 * log10($power / 1e-3)}]
}

# rms jitter of the oscillator inside a second-order type-2 loop of -3 dB bandwidth
# (Hz), sqrt(2 * integral of L |1-H|^2 df) / (2 pi f0) from fmin to fmax
proc ::fenring::ringnoise::loop_jitter {sources f0 bandwidth {zeta 0.707} {fmin 1e4} {fmax 1e8} {points 4000}} {
    check_levels loop_jitter $sources
    foreach {what value} [list frequency $f0 bandwidth $bandwidth damping $zeta "lower limit" $fmin \
            "upper limit" $fmax] {
        check_positive loop_jitter $what $value
    }
    if {$fmax <= $fmin} {
        error "loop_jitter: upper limit $fmax is not above the lower limit $fmin"
    }
    set pi [expr {acos(-1)}]
    set stretch [expr {1.0 + 2.0 * $zeta * $zeta}]
    set natural [expr {2.0 * $pi * $bandwidth / sqrt($stretch + sqrt($stretch * $stretch + 1.0))}]

    set sum 0.0
    set ratio [expr {log($fmax / $fmin) / $points}]
    set previous ""
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$fmin * exp($ratio * $i)}]
        set omega [expr {2.0 * $pi * $f}]
        set high_pass [expr {pow($omega, 4) / (pow($natural * $natural - $omega * $omega, 2)
            + pow(2.0 * $zeta * $natural * $omega, 2))}]
        set value [expr {pow(10.0, [level $sources $f] / 10.0) * $high_pass * $f}]
        if {$previous ne ""} {
            set sum [expr {$sum + 0.5 * $ratio * ($previous + $value)}]
        }
        set previous $value
    }
    return [expr {sqrt(2.0 * $sum) / (2.0 * $pi * $f0)}]
}

# phase steps from crossing times of a kicked run and of the same run without kicks.
# Both hold a sorted list of times for each kind of crossing; kicks is a list of
# {time charge} in time order. The delay of each crossing against its unkicked twin is
# averaged between kicks, leaving out crossings from 4 ps before a kick to its settle
# time after it (one time, or one a kick). Returns the step of each kick (s, positive
# later), its phase after the reference kind's last unkicked crossing (cycles) and the
# rms spread of the kept delays about their means (s).
proc ::fenring::ringnoise::kick_steps {kicked unkicked kicks reference settle} {
    foreach {what runs} [list kicked $kicked unkicked $unkicked] {
        if {[catch {dict size $runs} kinds] || $kinds == 0} {
            error "kick_steps: no crossings of the $what run given"
        }
    }
    if {![dict exists $unkicked $reference]} {
        error "kick_steps: no crossings of the reference kind '$reference'"
    }
    if {![llength $kicks]} {
        error "kick_steps: no kicks given"
    }
    check_numbers kick_steps settle $settle
    if {[llength $settle] == 1} {
        set settle [lrepeat [llength $kicks] $settle]
    } elseif {[llength $settle] != [llength $kicks]} {
        error "kick_steps: [llength $settle] settle times for [llength $kicks] kicks"
    }
    set times {}
    foreach kick $kicks {
        if {[llength $kick] != 2} {
            error "kick_steps: kick '$kick' is not a time and a charge"
        }
        check_numbers kick_steps kick $kick
        lappend times [lindex $kick 0]
    }
    if {[lsort -real $times] ne $times} {
        error "kick_steps: kicks are not in time order"
    }
    set count [llength $kicks]

    # delays by segment; a crossing lost or gained breaks the pairing, so counts must agree
    set sums [lrepeat [expr {$count + 1}] 0.0]
    set squares [lrepeat [expr {$count + 1}] 0.0]
    set used [lrepeat [expr {$count + 1}] 0]
    dict for {kind list} $unkicked {
        if {![dict exists $kicked $kind]} {
            error "kick_steps: no crossings of $kind in the kicked run"
        }
        set other [dict get $kicked $kind]
        check_numbers kick_steps "crossing time" $list
        check_numbers kick_steps "crossing time" $other
        if {[llength $other] != [llength $list]} {
            error "kick_steps: [llength $other] crossings of $kind in the kicked run against [llength $list] without kicks"
        }
        foreach time $list moved $other {
            set segment 0
            set skip 0
            foreach kick_time $times wait $settle {
                if {$time >= $kick_time - 4e-12 && $time < $kick_time + $wait} {
                    set skip 1
                }
                if {$time >= $kick_time} {
                    incr segment
                }
            }
            if {$skip} {
                continue
            }
            set delay [expr {$moved - $time}]
            lset sums $segment [expr {[lindex $sums $segment] + $delay}]
            lset squares $segment [expr {[lindex $squares $segment] + $delay * $delay}]
            lset used $segment [expr {[lindex $used $segment] + 1}]
        }
    }
    set means {}
    set spread 0.0
    set total 0
    for {set segment 0} {$segment <= $count} {incr segment} {
        set number [lindex $used $segment]
        if {$number < 2} {
            error "kick_steps: [expr {$segment == 0 ? "the run before the first kick" : "the run after kick $segment"}] keeps $number crossings, at least 2 needed"
        }
        set mean [expr {[lindex $sums $segment] / $number}]
        lappend means $mean
        set spread [expr {$spread + max(0.0, [lindex $squares $segment] - $number * $mean * $mean)}]
        incr total $number
    }

    set edges [dict get $unkicked $reference]
    set steps {}
    set phases {}
    foreach kick_time $times earlier [lrange $means 0 end-1] later [lrange $means 1 end] {
        lappend steps [expr {$later - $earlier}]
        set index [expr {[lsearch -sorted -real -bisect $edges $kick_time]}]
        if {$index < 0 || $index >= [llength $edges] - 1} {
            error "kick_steps: kick at [format %.4g $kick_time] s lies outside the reference crossings"
        }
        set last [lindex $edges $index]
        set next [lindex $edges [expr {$index + 1}]]
        lappend phases [expr {($kick_time - $last) / ($next - $last)}]
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    return [dict create period $period steps $steps phases $phases residual [expr {sqrt($spread / $total)}]]
}

# normalized sensitivity of each kick: phase advance over charge share
proc ::fenring::ringnoise::isf_samples {fit kicks qmax} {
    check_positive isf_samples qmax $qmax
    set period [dict get $fit period]
    set samples {}
    foreach kick $kicks step [dict get $fit steps] phase [dict get $fit phases] {
        set charge [lindex $kick 1]
        if {$charge == 0} {
            error "isf_samples: a kick of no charge"
        }
        set advance [expr {-2.0 * acos(-1) * $step / $period}]
        lappend samples [list $phase [expr {$advance * $qmax / $charge}]]
    }
    return $samples
}

# netlists

# the oscillator as ip/vco.sp builds it, with the buffer on a supply of its own and the
# ring's supply current through an ammeter
proc ::fenring::ringnoise::oscillator {corner band vctrl {buffer 1}} {
    variable leaves
    variable divider_input
    set vdd [dict get $corner vdd]
    set text [fenring::spice::header $corner]
    append text [fenring::spice::netlist $leaves]
    append text "vdd vdd 0 dc $vdd ac 0\n"
    append text "vring vdd vddring dc 0\n"
    append text "vctrl vctrl 0 dc $vctrl\n"
    set units ""
    set index 0
    foreach level [fenring::vcoband::thermometer $band] {
        append text "vt$index t$index 0 dc [expr {$level ? $vdd : 0}]\n"
        append units "t$index "
        incr index
    }
    append text "xbias vctrl vbp vdd 0 vco_bias\n"
    append text "xring vbp o1 o2 o3 vddring 0 ring\n"
    foreach node {o1 o2 o3} number {1 2 3} {
        append text "xbank$number $node $units vdd 0 bank\n"
        append text "cw$node $node 0 {cwire}\n"
    }
    append text "cwvbp vbp 0 {cwire}\n"
    if {$buffer} {
        append text "vbuf vddbuf 0 dc $vdd\n"
        append text "xbuf o3 clk_out fb vddbuf 0 outbuf\n"
        append text "ctree clk_out 0 50f\ncdividers fb 0 $divider_input\n"
    }
    return $text
}

# kick time at a phase of an unkicked cycle
proc ::fenring::ringnoise::kick_at {rises cycle phase charge} {
    if {$cycle + 1 >= [llength $rises]} {
        error "kick in cycle $cycle lies past the unkicked run"
    }
    set last [lindex $rises $cycle]
    set next [lindex $rises [expr {$cycle + 1}]]
    return [list [expr {$last + $phase * ($next - $last)}] $charge]
}

# the ring starts from its operating point with a small push on o1
proc ::fenring::ringnoise::start_push {} {
    return "istart 0 o1 pwl(0 0 2p 20u 20p 20u 22p 0)\n"
}

# each kick is a 6 ps trapezoid; 1 ps edges stalled the step control at tt in band 8
proc ::fenring::ringnoise::pwl {name node kicks} {
    set points "0 0"
    foreach kick $kicks {
        lassign $kick time charge
        set current [expr {$charge / 4e-12}]
        append points [format " %.6e 0 %.6e %.6e %.6e %.6e %.6e 0" \
            [expr {$time - 3e-12}] [expr {$time - 1e-12}] $current [expr {$time + 1e-12}] $current \
            [expr {$time + 3e-12}]]
    }
    set text "$name 0 $node pwl("
    set words [split $points]
    for {set i 0} {$i < [llength $words]} {incr i 16} {
        append text [join [lrange $words $i [expr {$i + 15}]]] "\n+ "
    }
    return "[string trimright $text "\n+ "])\n"
}

# waveforms

proc ::fenring::ringnoise::read_columns {path count} {
    return [fenring::measure::read_wrdata $path $count]
}

proc ::fenring::ringnoise::crossing_level {times values from} {
    set low ""
    set high ""
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
    }
    if {$low eq "" || $high - $low < 0.05} {
        error "the ring does not swing (from [format %.3g $low] to [format %.3g $high] V)"
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::fenring::ringnoise::edges_after {times values threshold from direction} {
    set result {}
    foreach edge [fenring::measure::edges $times $values $threshold $direction] {
        if {$edge >= $from} {
            lappend result $edge
        }
    }
    return $result
}

proc ::fenring::ringnoise::run_frequency {path from} {
    lassign [read_columns $path 1] times values
    set threshold [crossing_level $times $values $from]
    set edges [edges_after $times $values $threshold $from rise]
    if {[llength $edges] < 5} {
        error "fewer than 5 cycles in $path"
    }
    return [fenring::measure::frequency $edges]
}

proc ::fenring::ringnoise::mean_between {times values t0 t1} {
    set sum 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        if {$previous_time ne ""} {
            set sum [expr {$sum + 0.5 * ($time - $previous_time) * ($value + $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$sum / ($t1 - $t0)}]
}

proc ::fenring::ringnoise::value_at {times values time} {
    set previous_time ""
    foreach t $times value $values {
        if {$t >= $time} {
            if {$previous_time eq "" || $t == $time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $value
    }
    error "no sample at [format %.4g $time] s"
}

# noise files: the scale, then one column a vector, names in the first line

proc ::fenring::ringnoise::read_noise {path} {
    if {![file isfile $path]} {
        error "noise file missing: $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] != 3} {
        error "noise file $path holds [llength $lines] lines, 3 expected"
    }
    set names [lindex $lines 0]
    set rows [lrange $lines 1 end]
    foreach row $rows {
        if {[llength $row] != [llength $names]} {
            error "noise file $path: [llength $row] values for [llength $names] names"
        }
        check_numbers read_noise "noise value in $path" $row
    }
    set suffixes {1overf corl id igb igbd igbs igd igs rd rg rs}
    set result [dict create]
    foreach name $names low [lindex $rows 0] high [lindex $rows 1] {
        if {![regexp {^onoise_n\.(.+)$} $name -> device]} {
            continue
        }
        if {[regexp {^(.+)_([a-z0-9]+)$} $device -> base suffix] && $suffix in $suffixes} {
            if {$suffix eq "1overf"} {
                dict set result $base flicker [expr {$low * $low}]
            }
            continue
        }
        dict set result $device low [expr {$low * $low}]
        dict set result $device high [expr {$high * $high}]
    }
    dict for {device values} $result {
        if {![dict exists $values low] || ![dict exists $values flicker]} {
            error "noise file $path lacks the total or the flicker part of $device"
        }
    }
    return $result
}

# measurement

proc ::fenring::ringnoise::measure {corner dir band vctrl} {
    variable step
    variable start
    variable cycles
    variable delta_vctrl
    variable delta_vdd
    variable rails
    variable node_kicks
    variable node_share
    variable node_spacing
    variable node_settle
    variable rail_kicks
    variable rail_share
    variable rail_spacing
    variable rail_settle
    variable phases
    variable offset

    if {[string is list $corner] && [llength $corner] == 1} {
        set corner [fenring::spice::corner $corner]
    }
    check_numbers measure vctrl [list $vctrl]
    fenring::vcoband::thermometer $band
    file mkdir $dir
    set vdd [dict get $corner vdd]
    set from [expr {$start + 0.4e-9}]

    # tuning gain and pushing
    set stop [expr {$from + $cycles * 0.18e-9}]
    set tran [format "tran %.4g %.4g 0 %.4g\n" $step $stop $step]
    set control ".control\n"
    foreach {name source value} [list tune_low vctrl [expr {$vctrl - $delta_vctrl}] \
            tune_high vctrl [expr {$vctrl + $delta_vctrl}]] {
        append control "alter $source dc=$value\n$tran" "wrdata $name.txt v(o1)\n"
    }
    append control "alter vctrl dc=$vctrl\n"
    foreach {name value} [list supply_low [expr {$vdd - $delta_vdd}] supply_high [expr {$vdd + $delta_vdd}]] {
        append control "alter vdd dc=$value\nalter vbuf dc=$value\n$tran" "wrdata $name.txt v(o1)\n"
    }
    append control "echo run_complete\n.endc\n.end\n"
    set deck "* ring tuning gain and pushing\n[oscillator $corner $band $vctrl][start_push].options method=trap\n$control"
    fenring::spice::run $dir operating $deck
    foreach name {tune_low tune_high supply_low supply_high} {
        set f($name) [run_frequency [file join $dir $name.txt] $from]
    }
    set kvco [expr {($f(tune_high) - $f(tune_low)) / (2.0 * $delta_vctrl)}]
    set pushing [expr {($f(supply_high) - $f(supply_low)) / (2.0 * $delta_vdd)}]
    set estimate [expr {2.0 / ($f(tune_low) + $f(tune_high))}]

    # the unkicked run, long enough for the kicks with a margin for the slow settling of the bias
    set total [expr {3 + $node_kicks * $node_spacing + [llength $rails] * $rail_kicks * $rail_spacing + 4}]
    set stop [expr {$from + $total * $estimate * 1.03}]
    set saved "v(o1) v(o2) v(o3)"
    foreach rail $rails {
        append saved " v($rail)"
    }
    append saved " i(vring) i(vdd)"
    set deck "* ring sensitivity, unkicked\n[oscillator $corner $band $vctrl][start_push]"
    append deck ".options method=trap\n.control\n"
    append deck [format "tran %.4g %.4g 0 %.4g\n" $step $stop $step]
    append deck "wrdata unkicked.txt $saved\necho run_complete\n.endc\n.end\n"
    fenring::spice::run $dir unkicked $deck

    set wave [read_columns [file join $dir unkicked.txt] [expr {5 + [llength $rails]}]]
    set times [lindex $wave 0]
    set nodes [dict create]
    foreach name [concat {o1 o2 o3} $rails] column [lrange $wave 1 end-2] {
        dict set nodes $name $column
    }
    set thresholds [dict create]
    foreach name {o1 o2 o3} {
        dict set thresholds $name [crossing_level $times [dict get $nodes $name] $from]
    }
    set rises [edges_after $times [dict get $nodes o1] [dict get $thresholds o1] $from rise]
    if {[llength $rises] < $total - 2} {
        error "the unkicked run at band $band, vctrl $vctrl holds [llength $rises] cycles, $total needed"
    }

    # operating point over the last ten cycles
    set t0 [lindex $rises end-10]
    set t1 [lindex $rises end]
    set period [expr {($t1 - $t0) / 10.0}]
    set f0 [expr {1.0 / $period}]
    set power [expr {-$vdd * [mean_between $times [lindex $wave end] $t0 $t1]}]
    set ring_power [expr {$vdd * [mean_between $times [lindex $wave end-1] $t0 $t1]}]
    set qmax [expr {$ring_power / $vdd * $period / 3.0}]
    check_positive measure power $power
    check_positive measure qmax $qmax

    # kicks on o1, then on each rail, at evenly spread phases of the unkicked cycle and
    # alternate signs
    set kicks [dict create o1 {}]
    set cycle 3
    for {set k 0} {$k < $node_kicks} {incr k} {
        dict lappend kicks o1 [kick_at $rises $cycle [expr {double($k) / $node_kicks}] \
            [expr {($k % 2 ? -1 : 1) * $node_share * $qmax}]]
        incr cycle $node_spacing
    }
    foreach rail $rails {
        dict set kicks $rail {}
        for {set k 0} {$k < $rail_kicks} {incr k} {
            dict lappend kicks $rail [kick_at $rises $cycle [expr {double($k) / $rail_kicks}] \
                [expr {($k % 2 ? -1 : 1) * $rail_share * $qmax}]]
            incr cycle $rail_spacing
        }
    }
    # a step collapse at a kick is retried once with every kick 0.37 ps later
    foreach shift {0 0.37e-12} {
        if {$shift != 0} {
            dict for {node list} $kicks {
                dict set kicks $node [lmap kick $list {list [expr {[lindex $kick 0] + $shift}] [lindex $kick 1]}]
            }
        }
        set deck "* ring sensitivity, kicked\n[oscillator $corner $band $vctrl][start_push]"
        set index 0
        dict for {node list} $kicks {
            append deck [pwl ikick$index $node $list]
            incr index
        }
        append deck ".options method=trap\n.control\n"
        append deck [format "tran %.4g %.4g 0 %.4g\n" $step $stop $step]
        append deck "wrdata kicked.txt v(o1) v(o2) v(o3)\necho run_complete\n.endc\n.end\n"
        if {![catch {fenring::spice::run $dir kicked $deck} message]} {
            break
        }
        if {$shift != 0 || ![string match -nocase "*timestep too small*" $message]} {
            error $message
        }
    }

    set runs [dict create]
    lassign [read_columns [file join $dir kicked.txt] 3] kicked_times o1 o2 o3
    foreach name {o1 o2 o3} values [list $o1 $o2 $o3] {
        foreach direction {rise fall} {
            dict set runs kicked $name.$direction \
                [edges_after $kicked_times $values [dict get $thresholds $name] $from $direction]
            dict set runs unkicked $name.$direction \
                [edges_after $times [dict get $nodes $name] [dict get $thresholds $name] $from $direction]
        }
    }

    # node kicks are left out for a shorter time than rail kicks, which the rail's
    # capacitor carries over several cycles
    set all {}
    set settles {}
    dict for {node list} $kicks {
        lappend all {*}$list
        foreach kick $list {
            lappend settles [expr {($node eq "o1" ? $node_settle : $rail_settle) * $period}]
        }
    }
    set fit [kick_steps [dict get $runs kicked] [dict get $runs unkicked] $all o1.rise $settles]
    set isf [dict create]
    set position 0
    dict for {node list} $kicks {
        set last [expr {$position + [llength $list] - 1}]
        set part [dict create period [dict get $fit period] steps [lrange [dict get $fit steps] $position $last] \
            phases [lrange [dict get $fit phases] $position $last]]
        dict set isf $node [isf_samples $part $list $qmax]
        set position [expr {$last + 1}]
    }

    # lag of o2 and o3 behind o1, from the unkicked run
    set lags [dict create o1 0.0]
    foreach name {o2 o3} {
        set edges [edges_after [lindex $wave 0] [dict get $nodes $name] [dict get $thresholds $name] $t0 rise]
        set lag [expr {([lindex $edges 0] - $t0) / $period}]
        dict set lags $name [expr {$lag - floor($lag)}]
    }

    # noise at the bias points of the cycle: ring nodes and rails held at their values
    set held [concat {o1 o2 o3} $rails]
    set deck "* ring noise at the cycle's bias points\n[oscillator $corner $band $vctrl 0]"
    set index 0
    foreach name $held {
        append deck "vhold$index $name 0 dc 0\nhsense$index sense$index 0 vhold$index 1\n"
        incr index
    }
    append deck ".control\nset wr_vecnames\nset wr_singlescale\n"
    set grid {}
    for {set j 0} {$j < $phases} {incr j} {
        set x [expr {double($j) / $phases}]
        lappend grid $x
        set time [expr {$t0 + $x * $period}]
        set index 0
        foreach name $held {
            append deck [format "alter vhold%d dc=%.6f\n" $index \
                [value_at [lindex $wave 0] [dict get $nodes $name] $time]]
            incr index
        }
        set index 0
        foreach name $held {
            append deck [format "noise v(sense%d) vdd lin 2 %g %.6g 1\n" $index $offset $f0]
            append deck "setplot noise1\nwrdata noise_${j}_$index.txt all\ndestroy all\n"
            incr index
        }
    }
    append deck "echo run_complete\n.endc\n.end\n"
    fenring::spice::run $dir noise $deck

    # each device's noise at every held node and phase
    set psd [dict create]
    for {set j 0} {$j < $phases} {incr j} {
        set index 0
        foreach name $held {
            dict for {device values} [read_noise [file join $dir noise_${j}_$index.txt]] {
                dict set psd $device $name $j $values
            }
            incr index
        }
    }

    # sensitivity of every held node at the noise phases
    set gamma [dict create]
    foreach name {o1 o2 o3} {
        set shifted {}
        foreach x $grid {
            lappend shifted [expr {$x - [dict get $lags $name]}]
        }
        dict set gamma $name [resample [dict get $isf o1] $shifted]
    }
    foreach rail $rails {
        dict set gamma $rail [resample [dict get $isf $rail] $grid]
    }

    # a device feeds the held node where its noise is largest; one that feeds a second
    # node nearly as much lies between the two and sees the difference of their sensitivities
    set sources [dict create]
    dict for {device by_node} $psd {
        if {![regexp {^(xring|xbias)\.} $device]} {
            continue
        }
        set sums [dict create]
        dict for {name by_phase} $by_node {
            set sum 0.0
            dict for {j values} $by_phase {
                set sum [expr {$sum + [dict get $values high]}]
            }
            dict set sums $name $sum
        }
        set home [lindex [lsort -real -decreasing -stride 2 -index 1 $sums] 0]
        set home_sum [dict get $sums $home]
        if {$home_sum <= 0} {
            continue
        }
        set effective [dict get $gamma $home]
        dict for {name sum} $sums {
            if {$name ne $home && $sum > 0.5 * $home_sum} {
                set effective [lmap a $effective b [dict get $gamma $name] {expr {$a - $b}}]
            }
        }
        set white_low {}
        set white_high {}
        set flicker {}
        for {set j 0} {$j < $phases} {incr j} {
            set values [dict get $by_node $home $j]
            lappend flicker [dict get $values flicker]
            lappend white_low [expr {max(0.0, [dict get $values low] - [dict get $values flicker])}]
            lappend white_high [dict get $values high]
        }
        dict set sources $device [source_levels $effective $qmax $white_low $white_high $flicker]
    }

    lassign [totals $sources] total_white total_flicker
    set stats [dict create]
    dict for {node samples} $isf {
        dict set stats [expr {$node eq "o1" ? "node" : $node eq [lindex $rails 0] ? "rail" : $node}] \
            [dict create {*}[isf_stats $samples]]
    }
    set isf_normalized [dict create]
    dict for {name stat} $stats {
        dict set isf_normalized $name [list [dict get $stat rms] [dict get $stat dc]]
    }
    return [dict create f0_hz $f0 power_w $power ring_power_w $ring_power qmax_c $qmax \
        kvco_hz_per_v $kvco pushing_hz_per_v $pushing isf $isf_normalized isf_samples $isf \
        isf_residual_s [dict get $fit residual] sources $sources total_white_dbc $total_white \
        total_flicker_dbc $total_flicker \
        fom_db [figure_of_merit [level $sources $offset] $power $f0] \
        thermal_bound_dbc [thermal_bound $power $f0 [dict get $corner temp]]]
}
