# threshold mismatch by fixed seeds, and the figures of the mismatch bench
package provide fenring::mismatch 1.0

namespace eval ::fenring::mismatch {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # one sigma of threshold offset on every device, and the seeds that every bench draws
    variable sigma 0.02
    variable seeds {1 2 3 4 5 6 7 8 9 10}

    # every drawn device of the loop in one stream, so that a seed gives a device the same
    # offset in every bench. The detector and pump come first, as the pump bench draws them.
    # A block added later goes at the end, so that the older devices keep their draws.
    variable blocks {xpfd pfd xcp cp xvset vset xvco.xbias vco_bias xvco.xring ring
        xvco.xbank1 bank xvco.xbank2 bank xvco.xbank3 bank xpfd.xbias pfd_bias
        xvco.xbias.xtune vco_tune}

    # instances of the oscillator's cells, as the bank, ends and gain parts draw them
    variable oscillator {}
    foreach {instance cell} $blocks {
        if {[string match xvco.* $instance]} {
            lappend oscillator $instance $cell
        }
    }
    unset instance cell

    # cells defined in another cell's netlist in ip/
    variable hosts {pfd_bias pfd vco_tune vco_bias}
    variable streams [dict create]
}

foreach {package file} {fenring::spice spice.tcl fenring::measure measure.tcl fenring::pumpspur pumpspur.tcl
        fenring::pumpcheck pumpcheck.tcl fenring::blocks blocks.tcl fenring::vcoband vcoband.tcl} {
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
    variable hosts
    set result {}
    foreach {instance cell} $instances {
        if {[fenring::spice::under_signoff]} {
            set source $::env(SIGNOFF_NETLIST)
        } elseif {[dict exists $hosts $cell]} {
            set source [file join $root ip [dict get $hosts $cell].sp]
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

# draws of one seed over every device of the loop, by name; the stream of a seed is drawn
# once a netlist
proc ::fenring::mismatch::stream {seed} {
    variable blocks
    variable sigma
    variable streams
    set source [expr {[fenring::spice::under_signoff] ? $::env(SIGNOFF_NETLIST) : ""}]
    if {![dict exists $streams $source $seed]} {
        dict set streams $source $seed [draws $seed [names [devices $blocks]] $sigma]
    }
    return [dict get $streams $source $seed]
}

# alter lines of one seed; seed 0 is the nominal and sets every offset to zero
proc ::fenring::mismatch::seed_alters {devices seed} {
    if {$seed eq "0"} {
        set draws [dict create]
        foreach name [names $devices] {
            dict set draws $name 0.0
        }
        return [alters $devices $draws]
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a positive integer, not $seed"
    }
    set all [stream $seed]
    set draws [dict create]
    foreach name [names $devices] {
        if {![dict exists $all $name]} {
            error "seed_alters: $name is not a drawn device of the loop"
        }
        dict set draws $name [dict get $all $name]
    }
    return [alters $devices $draws]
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

# the corner moved to a crossing by name=value settings of supply, temperature, passives
# or wire load; the name carries the settings, so that the run has a folder of its own
proc ::fenring::mismatch::crossing {corner settings} {
    set name [dict get $corner name]
    foreach setting $settings {
        if {![regexp {^(vdd|temp|rscale|cscale|cwire)=(.+)$} $setting -> key value]} {
            error "crossing: '$setting' is not vdd, temp, rscale, cscale or cwire = a value"
        }
        number crossing $key $value
        dict set corner $key $value
        append name _$key$value
    }
    dict set corner name $name
    return $corner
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
    # at zero gives the reset delay
    variable offsets {0 -20 -10 -5 5 10 20}

    # largest step of the detector decks. At 3 ps the charge of a cycle moved by up to
    # 0.1 fC (4 ps of pump current) with the edges' place on the step grid, which read
    # as a dead step at ff; at 1 ps the charge against offset is straight to about
    # 0.4 ps of current, well under the 5 ps steps.
    variable detector_step 1e-12
}

# detector into the pump with vctrl held, every seed in turn; per seed the charge of
# each cycle (q<seed>_<cycle>) and the up and dn waveforms (<name>_<seed>.txt)
proc ::fenring::mismatch::detector_deck {name corner code vctrl devices seeds} {
    variable offsets
    variable detector_step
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
        append text [format "tran 0.5p %.4e 0 %.3gp\n" $stop [expr {$detector_step * 1e12}]]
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

# end bands

# counts that the final comparison can give a band at frequency against a target: the
# difference of two samples 128 reference cycles apart holds floor or floor + 1 edges by
# the phase of the start, and one count only when the edges fit exactly
proc ::fenring::mismatch::compare_counts {frequency target} {
    number compare_counts frequency $frequency
    number compare_counts target $target
    if {$frequency <= 0 || $target <= 0} {
        error "compare_counts: frequency and target must be positive ($frequency, $target)"
    }
    set edges [expr {$::fenring::vcoband::compare_cycles * double($frequency) / $target}]
    set low [expr {int(floor($edges))}]
    if {$low == $edges} {
        return [list $low $low]
    }
    return [list $low [expr {$low + 1}]]
}

# mid-window frequencies with band 0 moved to the frequency whose floor count is its highest
# possible count. The end-band rule refuses band 0 on a high count and band 15 on a low one,
# so band 0 is judged at its higher count and band 15 already at its lower.
proc ::fenring::mismatch::worst_middle {middle target} {
    set first [lindex $middle 0]
    if {![string is double -strict $first] || $first <= 0} {
        return $middle
    }
    lassign [compare_counts $first $target] low high
    lset middle 0 [expr {($high + 0.5) * $target / $::fenring::vcoband::compare_cycles}]
    return $middle
}

# the logic's end-band rule on a band, at the comparison's worst start
proc ::fenring::mismatch::end_band {middle target code} {
    fenring::vcoband::end_band [worst_middle $middle $target] $target $code
}

# the band search, with the end band judged at the comparison's worst start. Band 0 is never
# a trial of the binary search, so moving it changes no step of the search but its rule.
proc ::fenring::mismatch::search {middle target} {
    set found [fenring::vcoband::search $middle $target]
    fenring::vcoband::search [worst_middle $middle $target] $target
    return $found
}

# loop gain

# lock voltage and gain (Hz/V) on the parabola through three points of a tuning curve: the
# rising root nearest the middle point
proc ::fenring::mismatch::lock_point {voltages frequencies target} {
    if {[llength $voltages] != 3 || [llength $frequencies] != 3} {
        error "lock_point: three voltages and three frequencies needed ([llength $voltages] and [llength $frequencies])"
    }
    foreach voltage $voltages frequency $frequencies {
        number lock_point voltage $voltage
        number lock_point frequency $frequency
    }
    number lock_point target $target
    lassign $voltages x0 x1 x2
    lassign $frequencies y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "lock_point: the voltages must differ ($voltages)"
    }
    set d0 [expr {$y0 / (($x0 - $x1) * ($x0 - $x2))}]
    set d1 [expr {$y1 / (($x1 - $x0) * ($x1 - $x2))}]
    set d2 [expr {$y2 / (($x2 - $x0) * ($x2 - $x1))}]
    set a [expr {$d0 + $d1 + $d2}]
    set b [expr {-$d0 * ($x1 + $x2) - $d1 * ($x0 + $x2) - $d2 * ($x0 + $x1)}]
    set c [expr {$d0 * $x1 * $x2 + $d1 * $x0 * $x2 + $d2 * $x0 * $x1 - $target}]
    set roots {}
    if {abs($a) * ($x2 - $x0) ** 2 < 1e-9 * abs($b * ($x2 - $x0))} {
        if {$b != 0} {
            lappend roots [expr {-$c / $b}]
        }
    } else {
        set discriminant [expr {$b * $b - 4.0 * $a * $c}]
        if {$discriminant >= 0} {
            set root [expr {sqrt($discriminant)}]
            lappend roots [expr {(-$b + $root) / (2.0 * $a)}] [expr {(-$b - $root) / (2.0 * $a)}]
        }
    }
    set best ""
    foreach root $roots {
        set slope [expr {2.0 * $a * $root + $b}]
        if {$slope > 0 && ($best eq "" || abs($root - $x1) < abs([lindex $best 0] - $x1))} {
            set best [list $root $slope]
        }
    }
    if {$best eq ""} {
        error [format "lock_point: the curve through %s V does not rise through %.4f GHz" [join $voltages {, }] [expr {$target / 1e9}]]
    }
    return $best
}

# charge of a cycle at zero phase error with the currents moved from the reference point's,
# each side's change over its own pulse width
proc ::fenring::mismatch::zero_charge {charge up_reference dn_reference up dn up_width dn_width} {
    foreach {what value} [list charge $charge "reference up current" $up_reference "reference dn current" $dn_reference \
            "up current" $up "dn current" $dn "up width" $up_width "dn width" $dn_width] {
        number zero_charge $what $value
    }
    return [expr {$charge + ($up - $up_reference) * $up_width - ($dn - $dn_reference) * $dn_width}]
}

# side whose pulse leads at lock, and the static phase (reference ahead positive). A pump
# that adds charge at zero error settles with the divider ahead, where only the dn pulse
# moves with phase, and one that removes charge with the reference ahead.
proc ::fenring::mismatch::leading {charge up dn} {
    number leading charge $charge
    number leading "up current" $up
    number leading "dn current" $dn
    if {$up <= 0 || $dn <= 0} {
        error "leading: pump currents must be positive (up $up, dn $dn)"
    }
    if {$charge > 0} {
        return [list dn [expr {-$charge / $dn}]]
    }
    return [list up [expr {-double($charge) / $up}]]
}

# the deck with the largest step of every transient cut to step; a deck with no transient
# fails
proc ::fenring::mismatch::shorter_step {deck step} {
    set text [format %.3gp [expr {$step * 1e12}]]
    if {![regsub -all -line {^tran (\S+) (\S+) 0 \S+$} $deck "tran \\1 \\2 0 $text" deck]} {
        error "deck has no transient whose largest step could be cut"
    }
    return $deck
}

# the deck to try after a run that stopped on a time step too small: a lost operating point
# gets the node shunt first and a transient that stalls part way the shorter step first, and
# the second retry takes both, as fenring::spice::retry_deck does for decks whose first step
# is their largest
proc ::fenring::mismatch::retry_deck {deck message tries step} {
    if {![string match -nocase "*timestep too small*" $message]} {
        error $message
    }
    set lost [fenring::spice::start_lost $message]
    switch -- $tries {
        0 {
            return [expr {$lost ? [fenring::spice::shunted $deck 1e11] : [shorter_step $deck $step]}]
        }
        1 {
            return [shorter_step [fenring::spice::shunted $deck 1e11] $step]
        }
        default {
            error $message
        }
    }
}

# decks run side by side; one that stops on a time step too small runs again as retry_deck
# gives it, at most twice. Returns the logs in order.
proc ::fenring::mismatch::run_decks {dir decks {step 1e-12}} {
    set logs [dict create]
    set pending $decks
    set tries [dict create]
    while {[llength $pending]} {
        set again {}
        foreach {name result} [fenring::spice::run_each $dir $pending] {
            lassign $result ok log
            if {$ok} {
                dict set logs $name $log
                continue
            }
            set count [expr {[dict exists $tries $name] ? [dict get $tries $name] : 0}]
            set deck [retry_deck [dict get $decks $name] $log $count $step]
            file rename -force [file join $dir $name.log] [file join $dir $name.first$count.log]
            dict set tries $name [expr {$count + 1}]
            puts "deck $name runs again ([expr {$count + 1}]): [string trim $log]"
            lappend again $name $deck
        }
        set pending $again
    }
    set result {}
    foreach {name deck} $decks {
        lappend result [dict get $logs $name]
    }
    return $result
}

# preset ladder's level at vctrl for each select in turn, every seed; values l<seed>_<level>
proc ::fenring::mismatch::ladder_deck {corner devices seeds} {
    set vdd [dict get $corner vdd]
    set text "* preset ladder levels\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {vset lpf}]
    append text "vdd vdd 0 $vdd\nvsel_lo sel_lo 0 0\nvsel_mid sel_mid 0 0\nvsel_hi sel_hi 0 0\n"
    append text "xvset sel_lo sel_mid sel_hi vctrl vc1 vdd 0 vset\nxlpf vctrl vc1 0 lpf\n"
    append text "cwvctrl vctrl 0 {cwire}\ncwvc1 vc1 0 {cwire}\n.control\n"
    foreach seed $seeds {
        append text [seed_alters $devices $seed]
        foreach level {lo mid hi} {
            foreach other {lo mid hi} {
                append text "alter vsel_$other dc=[expr {$other eq $level ? $vdd : 0}]\n"
            }
            append text "op\nlet l${seed}_$level = v(vctrl)\nprint l${seed}_$level\n"
        }
    }
    append text "echo run_complete\n.endc\n.end\n"
    return $text
}

# held pump currents of each seed at its points {code vctrl}; values u<seed>_<index> and
# d<seed>_<index> are the branch current of the vctrl source
proc ::fenring::mismatch::held_deck {corner devices points} {
    set vdd [dict get $corner vdd]
    set text "* pump currents held on\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {cp}]
    append text "vdd vdd 0 $vdd\nvvc vctrl 0 [expr {$vdd / 2.0}]\n"
    append text [fenring::blocks::pump_controls $vdd 0 0 0]
    append text "xcp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n.control\n"
    dict for {seed list} $points {
        append text [seed_alters $devices $seed]
        set index 0
        foreach point $list {
            lassign $point code vctrl
            for {set bit 0} {$bit < 4} {incr bit} {
                append text "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) * $vdd}]\n"
            }
            append text [format "alter vvc dc=%.6f\n" $vctrl]
            foreach {name up dn} {u 1 0 d 0 1} {
                append text "alter vup dc=[expr {$up * $vdd}]\nalter vupb dc=[expr {(1 - $up) * $vdd}]\n"
                append text "alter vdn dc=[expr {$dn * $vdd}]\nalter vdnb dc=[expr {(1 - $dn) * $vdd}]\n"
                append text "op\nlet ${name}${seed}_$index = vvc#branch\nprint ${name}${seed}_$index\n"
            }
            incr index
        }
    }
    append text "echo run_complete\n.endc\n.end\n"
    return $text
}

# held up and dn currents (into vctrl, both positive) of one seed's points
proc ::fenring::mismatch::held_currents {log seed count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names u${seed}_$index d${seed}_$index
    }
    set found [fenring::spice::values $log $names]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set up [dict get $found u${seed}_$index]
        set dn [expr {-[dict get $found d${seed}_$index]}]
        if {$up <= 0 || $dn <= 0} {
            error "seed $seed point $index: held currents up $up A and dn $dn A"
        }
        lappend result [list $up $dn]
    }
    return $result
}

namespace eval ::fenring::mismatch {
    # cycles of the pulsed pump deck after warm-up: zero error, reference ahead, behind
    variable pulsed_steps {0 0 1 -1}
    variable pulsed_unit 100e-12
}

# detector into the pump with vctrl held, each seed at its own point {code vctrl}; per seed
# the charge of each cycle (p<seed>_<cycle>) and the up and dn waveforms (<name>_<seed>.txt).
# The largest step and charge tolerance are the pump bench's lock decks'.
proc ::fenring::mismatch::pulsed_deck {name corner devices points} {
    variable pulsed_steps
    variable pulsed_unit
    set period $::fenring::pumpcheck::period
    set start $::fenring::pumpcheck::start
    set vdd [dict get $corner vdd]
    lassign [fenring::pumpcheck::sources $corner 0 [expr {$vdd / 2.0}] 0 $pulsed_steps $pulsed_unit] sources stop cycles
    set text "* detector and pump of each seed at its own trim and vctrl\n"
    append text $sources
    append text "xpfd ref div up upb dn dnb vdd 0 pfd\n"
    append text "xcp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n"
    append text ".ic v(xpfd.yu)=$vdd v(xpfd.yd)=$vdd\n"
    append text ".options method=trap chgtol=1e-18\n.control\n"
    dict for {seed point} $points {
        lassign $point code vctrl
        append text [seed_alters $devices $seed]
        for {set bit 0} {$bit < 4} {incr bit} {
            append text "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) * $vdd}]\n"
        }
        append text [format "alter vvc dc=%.6f\n" $vctrl]
        append text [format "tran 1p %.4e 0 8p\n" $stop]
        for {set index 1} {$index < $cycles} {incr index} {
            set from [expr {$start + ($index - 0.25) * $period}]
            append text [format "meas tran p%d_%d integ i(vvc) from=%.4e to=%.4e\n" $seed $index $from [expr {$from + $period}]]
        }
        append text "wrdata ${name}_$seed.txt v(up) v(dn)\n"
    }
    append text "echo run_complete\n.endc\n.end\n"
    return $text
}

# pulsed currents, zero-error charge and pulse widths of one seed
proc ::fenring::mismatch::pulsed_figures {name corner dir log seed} {
    variable pulsed_steps
    variable pulsed_unit
    set period $::fenring::pumpcheck::period
    set start $::fenring::pumpcheck::start
    set cycles {}
    for {set index 1} {$index < [llength $pulsed_steps]} {incr index} {
        lappend cycles p${seed}_$index
    }
    set found [fenring::spice::values $log $cycles]
    lassign [lmap cycle $cycles {dict get $found $cycle}] zero ahead behind
    set result [fenring::pumpcheck::charge_to_current $ahead $zero $behind $pulsed_unit]
    dict set result zero $zero
    if {[dict get $result up] <= 0 || [dict get $result dn] <= 0} {
        error [format "seed %s: pulsed currents up %.3g A and dn %.3g A" $seed [dict get $result up] [dict get $result dn]]
    }
    set vdd [dict get $corner vdd]
    lassign [fenring::measure::read_wrdata [file join $dir ${name}_$seed.txt] 2] times up dn
    set from [expr {$start + 0.75 * $period}]
    set edges [fenring::measure::window_edges $times [list $up $dn] [expr {$vdd / 2}] $from [expr {$from + $period}]]
    lassign [zero_widths {*}$edges] up_width dn_width
    dict set result up_width $up_width
    dict set result dn_width $dn_width
    return $result
}

# bandwidth, peaking and phase margin of each loop {key n kvco icp reset} in the phase-domain
# model; an unstable loop has margin alone. Returns key and {bandwidth peaking margin}.
proc ::fenring::mismatch::loop_figures {python loops filter fref path} {
    variable root
    set items {}
    foreach loop $loops {
        lassign $loop key n kvco icp reset
        foreach {what value} [list kvco $kvco icp $icp reset $reset] {
            number loop_figures $what $value
        }
        lappend items [format {{"key": "%s", "n": %d, "kvco": %.10g, "icp": %.10g, "reset": %.10g}} $key $n $kvco $icp $reset]
    }
    set f [open $path w]
    puts $f [format {{"fref": %.10g, "r": %.10g, "c1": %.10g, "c2": %.10g, "loops": [%s]}} $fref \
        [dict get $filter r] [dict get $filter c1] [dict get $filter c2] [join $items ,]]
    close $f
    set script {
import json, sys
sys.path.insert(0, sys.argv[1])
import pll
data = json.load(open(sys.argv[2]))
for item in data["loops"]:
    loop = pll.Loop(data["fref"], item["n"], item["kvco"], item["icp"], data["r"], data["c1"], data["c2"],
                    pll.sampling_delay(data["fref"], item["reset"]))
    margin, _ = pll.phase_margin(loop)
    if margin > 0:
        print(item["key"], repr(pll.bandwidth(loop)), repr(pll.peaking(loop)), repr(margin))
    else:
        print(item["key"], "none", "none", repr(margin))
}
    if {[catch {exec $python -c $script [file join $root model] $path 2>@1} output]} {
        error "the loop model failed: $output"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {[llength $line] != 4} {
            error "unread line of the loop model: '$line'"
        }
        lassign $line key bandwidth peaking margin
        dict set result $key [list $bandwidth $peaking $margin]
    }
    foreach loop $loops {
        if {![dict exists $result [lindex $loop 0]]} {
            error "the loop model gave no figures for [lindex $loop 0]"
        }
    }
    return $result
}
