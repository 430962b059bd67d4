# threshold mismatch by fixed seeds, and the figures of the mismatch bench
package provide fenring::mismatch 1.0

namespace eval ::fenring::mismatch {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # one sigma of threshold offset on every device, and the seeds that every bench draws
    variable sigma 0.02
    variable seeds {1 2 3 4 5 6 7 8 9 10}
}

foreach {package file} {fenring::spice spice.tcl fenring::measure measure.tcl fenring::pumpspur pumpspur.tcl
        fenring::pumpcheck pumpcheck.tcl} {
    if {[catch {package present $package}]} {
        source [file join $::fenring::mismatch::root tcl $file]
    }
}
unset package file

proc ::fenring::mismatch::number {caller what value} {
    if {![string is double -strict $value]} {
        error "$caller: $what is not a number ($value)"
    }
    return $value
}

# devices of each instance as {instance device ...}, instances given as {path cell ...};
# the netlist is signoff's, else the cell's own file in ip/
proc ::fenring::mismatch::devices {instances} {
    variable root
    set result {}
    foreach {instance cell} $instances {
        if {[fenring::spice::under_signoff]} {
            set source $::env(SIGNOFF_NETLIST)
        } else {
            set source [file join $root ip $cell.sp]
        }
        set found [fenring::pumpspur::devices $source $cell]
        if {![llength $found]} {
            error "no devices of $cell in $source"
        }
        foreach device $found {
            lappend result $instance $device
        }
    }
    return $result
}

proc ::fenring::mismatch::names {devices} {
    set names {}
    foreach {instance device} $devices {
        lappend names $instance.$device
    }
    return $names
}

# alter lines that set each device's threshold offset from its draw
proc ::fenring::mismatch::alters {devices draws} {
    set text ""
    foreach {instance device} $devices {
        append text [format "alter @n.%s.%s\[delvtrand\]=%.6g\n" $instance $device [dict get $draws $instance.$device]]
    }
    return $text
}

# next 64-bit output of a splitmix64 stream, and the stream's new state
proc ::fenring::mismatch::next {state} {
    set mask 0xFFFFFFFFFFFFFFFF
    set state [expr {($state + 0x9E3779B97F4A7C15) & $mask}]
    set z $state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [list [expr {$z ^ ($z >> 31)}] $state]
}

# fixed-seed normal draws, one for each name, sigma in volts. Tcl's srand and rand
# give the k-th uniform of seed s as s times a constant, modulo one, so over seeds 1
# to 10 a device's draws fall on a lattice: with them the pfd's starving device (Nms)
# draws +4 to +34 mV at all ten seeds. splitmix64 keeps the seeds apart.
proc ::fenring::mismatch::draws {seed names sigma} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a positive integer, not $seed"
    }
    number draws sigma $sigma
    set state $seed
    set result [dict create]
    foreach name $names {
        lassign [next $state] first state
        lassign [next $state] second state
        set u1 [expr {($first >> 11) / 9007199254740992.0}]
        set u2 [expr {($second >> 11) / 9007199254740992.0}]
        dict set result $name [expr {$sigma * sqrt(-2.0 * log(1.0 - $u1)) * cos(2.0 * acos(-1.0) * $u2)}]
    }
    return $result
}

# alter lines of one seed; seed 0 is the nominal and sets every offset to zero
proc ::fenring::mismatch::seed_alters {devices seed} {
    variable sigma
    if {$seed eq "0"} {
        set draws [dict create]
        foreach name [names $devices] {
            dict set draws $name 0.0
        }
        return [alters $devices $draws]
    }
    return [alters $devices [draws $seed [names $devices] $sigma]]
}

# value per seed as a dict: the worst by mode (min or max) and its seed
proc ::fenring::mismatch::worst_seed {values mode} {
    if {![dict size $values]} {
        error "worst_seed: no seeds given"
    }
    set worst [fenring::measure::worst_of [dict values $values] $mode]
    dict for {seed value} $values {
        if {$value == $worst} {
            return [list $seed $value]
        }
    }
}

# detector

# widths of the up and dn pulses of the one cycle at zero phase error: the rise of each
# output in the window and the fall that follows it
proc ::fenring::mismatch::zero_widths {up_rises up_falls dn_rises dn_falls} {
    set widths {}
    foreach what {up dn} rises [list $up_rises $dn_rises] falls [list $up_falls $dn_falls] {
        if {[llength $rises] != 1} {
            error "zero_widths: [llength $rises] rising edges of $what in the zero-error cycle, one needed"
        }
        set width [lindex [fenring::pumpcheck::pulse_widths $rises $falls] 0]
        if {$width eq ""} {
            error "zero_widths: the $what pulse does not end in the zero-error cycle"
        }
        if {$width <= 0} {
            error "zero_widths: $what pulse width $width is not positive"
        }
        lappend widths $width
    }
    return $widths
}

# charge per cycle against phase error (ref ahead positive), zero included. Each side's
# gain is the slope of its two points farthest from zero, the up current for a leading
# reference and the dn current for a lagging one. A step is dead when its slope is under
# half its side's gain or moves charge the wrong way, and every step of a side whose gain
# is not positive is dead. The dead zone is the width of the dead steps that run
# outward from zero without a live step between; a dead step beyond a live one is a
# bend of the curve and not a dead zone. near is the least slope of the two steps at
# zero against its side's gain.
proc ::fenring::mismatch::dead_zone {offsets charges} {
    if {[llength $offsets] != [llength $charges]} {
        error "dead_zone: [llength $offsets] offsets against [llength $charges] charges"
    }
    set pairs {}
    foreach offset $offsets charge $charges {
        lappend pairs [list [number dead_zone offset $offset] [number dead_zone charge $charge]]
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        if {[lindex $pairs $index 0] == [lindex $pairs $index-1 0]} {
            error "dead_zone: offset [lindex $pairs $index 0] given twice"
        }
    }
    set zero [lsearch -exact -real -index 0 $pairs 0]
    if {$zero < 2 || $zero > [llength $pairs] - 3} {
        error "dead_zone: zero and two offsets on each side of it are needed"
    }
    set gains [dict create]
    foreach side {dn up} pair [list [lrange $pairs 0 1] [lrange $pairs end-1 end]] {
        lassign $pair lower upper
        dict set gains $side [expr {([lindex $upper 1] - [lindex $lower 1]) / ([lindex $upper 0] - [lindex $lower 0])}]
    }
    set dead 0.0
    set near ""
    foreach side {dn up} direction {-1 1} {
        set gain [dict get $gains $side]
        for {set index $zero} {$index + $direction >= 0 && $index + $direction < [llength $pairs]} {incr index $direction} {
            lassign [lindex $pairs $index] x0 y0
            lassign [lindex $pairs [expr {$index + $direction}]] x1 y1
            set ratio [expr {$gain > 0 ? ($y1 - $y0) / ($x1 - $x0) / $gain : -1.0}]
            if {$index == $zero && ($near eq "" || $ratio < $near)} {
                set near $ratio
            }
            if {$ratio >= 0.5} {
                break
            }
            set dead [expr {$dead + abs($x1 - $x0)}]
        }
    }
    return [dict create up_gain [dict get $gains up] dn_gain [dict get $gains dn] dead $dead near $near]
}

# bank

# bands whose frequency at one voltage is not above the band below, in a list of 16
# frequencies from band 0 up; empty when every step rises
proc ::fenring::mismatch::steps_down {frequencies} {
    if {[llength $frequencies] < 2} {
        error "steps_down: [llength $frequencies] frequencies, two or more needed"
    }
    set failed {}
    set previous ""
    set band 0
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "steps_down: band $band has no frequency ('$frequency')"
        }
        if {$previous ne "" && $frequency <= $previous} {
            lappend failed $band
        }
        set previous $frequency
        incr band
    }
    return $failed
}

# smallest ratio of a band's frequency to the band below
proc ::fenring::mismatch::least_step {frequencies} {
    steps_down $frequencies
    set least ""
    foreach lower [lrange $frequencies 0 end-1] upper [lrange $frequencies 1 end] {
        set ratio [expr {double($upper) / $lower}]
        if {$least eq "" || $ratio < $least} {
            set least $ratio
        }
    }
    return $least
}

# tuning gain

# gain in Hz/V by the central difference of three points about a voltage
proc ::fenring::mismatch::gain {below above step} {
    foreach {what value} [list "frequency below" $below "frequency above" $above step $step] {
        number gain $what $value
    }
    if {$step <= 0} {
        error "gain: step must be positive, not $step"
    }
    if {$below <= 0 || $above <= 0} {
        error "gain: frequencies must be positive ($below, $above)"
    }
    return [expr {($above - $below) / (2.0 * $step)}]
}

# largest and smallest of values against a nominal, in percent
proc ::fenring::mismatch::spread_pct {values nominal} {
    number spread_pct nominal $nominal
    if {$nominal == 0} {
        error "spread_pct: the nominal is zero"
    }
    set high [fenring::measure::worst_of $values max]
    set low [fenring::measure::worst_of $values min]
    return [list [expr {100.0 * (double($low) / $nominal - 1.0)}] [expr {100.0 * (double($high) / $nominal - 1.0)}]]
}

# detector decks

namespace eval ::fenring::mismatch {
    # ref ahead of div in ps, one reference cycle each after a warm-up cycle; the first
    # at zero gives the reset delay. Steps of 1 ps read as flat in the nominal at tt,
    # where the charge of a cycle scatters by about 1 ps of pump current, so the
    # smallest step is 5 ps.
    variable offsets {0 -20 -10 -5 5 10 20}
}

# detector into the pump with vctrl held, every seed in turn; per seed the charge of
# each cycle (q<seed>_<cycle>) and the up and dn waveforms (<name>_<seed>.txt)
proc ::fenring::mismatch::detector_deck {name corner code vctrl devices seeds} {
    variable offsets
    set period $::fenring::pumpcheck::period
    set start $::fenring::pumpcheck::start
    set vdd [dict get $corner vdd]
    lassign [fenring::pumpcheck::sources $corner $code $vctrl 0 [linsert $offsets 0 0] 1e-12] sources stop cycle
    set text "* detector and pump mismatch, code $code, vctrl $vctrl\n"
    append text $sources
    append text "xpfd ref div up upb dn dnb vdd 0 pfd\n"
    append text "xcp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n"
    # the detector starts idle, as in the pump bench. Its y nodes float at dc, and at
    # seed 2 at tt the operating point went singular there, with a nodeset as well.
    append text ".ic v(xpfd.yu)=$vdd v(xpfd.yd)=$vdd\n"
    append text ".options method=trap\n.control\n"
    foreach seed $seeds {
        append text [seed_alters $devices $seed]
        append text [format "tran 1p %.4e 0 3p\n" $stop]
        for {set index 1} {$index < $cycle} {incr index} {
            set from [expr {$start + ($index - 0.25) * $period}]
            append text [format "meas tran q%d_%d integ i(vvc) from=%.4e to=%.4e\n" $seed $index $from [expr {$from + $period}]]
        }
        append text "wrdata ${name}_$seed.txt v(up) v(dn)\n"
    }
    append text "echo run_complete\n.endc\n.end\n"
    return $text
}

# reset delay and dead zone of one seed from its deck's log and waveforms
proc ::fenring::mismatch::detector_figures {name corner dir log seed} {
    variable offsets
    set period $::fenring::pumpcheck::period
    set start $::fenring::pumpcheck::start
    set cycles {}
    for {set index 1} {$index <= [llength $offsets]} {incr index} {
        lappend cycles q${seed}_$index
    }
    set found [fenring::spice::values $log $cycles]
    set charges {}
    foreach cycle $cycles {
        lappend charges [dict get $found $cycle]
    }

    # the zero-error cycle is the first after warm-up
    set vdd [dict get $corner vdd]
    lassign [fenring::measure::read_wrdata [file join $dir ${name}_$seed.txt] 2] times up dn
    set from [expr {$start + 0.75 * $period}]
    set to [expr {$from + $period}]
    set edges [fenring::measure::window_edges $times [list $up $dn] [expr {$vdd / 2}] $from $to]
    lassign [zero_widths {*}$edges] up_width dn_width
    set result [dead_zone [lmap offset $offsets {expr {$offset * 1e-12}}] $charges]
    dict set result up_width $up_width
    dict set result dn_width $dn_width
    return $result
}

# runs script in the caller; 1 when it fails as a calibration does (error code FENRING
# CAL_FAIL), with the message in the named variable. Any other error passes on.
proc ::fenring::mismatch::calibration_failed {script name} {
    upvar 1 $name result
    if {![catch {uplevel 1 $script} result options]} {
        return 0
    }
    if {[dict get $options -errorcode] eq {FENRING CAL_FAIL}} {
        return 1
    }
    return -options $options $result
}

# seeds whose calibration fails at one ratio, from a dict of ratio and failed seeds:
# the number of seeds other than the nominal (seed 0), and 1 when the nominal fails
proc ::fenring::mismatch::cal_fail_count {failed ratio} {
    if {![dict exists $failed $ratio]} {
        return {0 0}
    }
    set seeds [lsort -unique [dict get $failed $ratio]]
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 0} {
            error "cal_fail_count: '$seed' is not a seed"
        }
    }
    set others [lsearch -all -inline -not -exact $seeds 0]
    return [list [llength $others] [expr {0 in $seeds}]]
}
