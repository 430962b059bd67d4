# presets and whole-IP decks shared by the loop and power benches
package provide fenring::loopbench 1.0
package require fenring::spice
package require fenring::measure
package require fenring::vcoband
package require fenring::tuning

namespace eval ::fenring::loopbench {
    variable ref_period 4e-9
    variable leaves {vco_bias ring bank outbuf div23 pfd cp lpf vset div16}

    # the pump is released after this many steady divider edges of the open-loop start,
    # whose reference starts at probe_delay to measure the buffer delay of the pin
    variable release_edge 3
    variable probe_delay 1e-9

    # divider periods kept after the first steady edge in an open-loop start, and the
    # frequency offset of a corrected start that calls for one more correction
    variable open_periods 3
    variable retry_pct 0.1
}

# divider programming pins p0 to p3 for N = 16 + p0 + 2 p1 + 4 p2 + 8 p3
proc ::fenring::loopbench::ratio_levels {ratio} {
    if {![string is integer -strict $ratio] || $ratio < 16 || $ratio > 31} {
        error "divider ratio must be 16 to 31, not '$ratio'"
    }
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels [expr {(($ratio - 16) >> $bit) & 1}]
    }
    return $levels
}

# mid-window frequency of the bands that the band search reads. The search reads only the
# bands it tries, so it is repeated with the measured values until every band it tried
# has been measured, which gives the same band as a sweep of all 16 at a third of the cost.
proc ::fenring::loopbench::search_band {corner dir target} {
    set mid [expr {[dict get $corner vdd] / 2.0}]
    set middle [lrepeat 16 0.0]
    set measured {}
    for {set round 0} {$round < 16} {incr round} {
        lassign [fenring::vcoband::search $middle $target] band tried
        set missing {}
        foreach code $tried {
            if {$code ni $measured} {
                lappend missing $code
            }
        }
        if {![llength $missing]} {
            return $band
        }
        set sweep [fenring::vcoband::sweep $corner $dir presets_mid$round $missing [list $mid]]
        foreach code $missing {
            set frequency [dict get $sweep $code $mid]
            if {$frequency eq ""} {
                error "band $code does not run at mid-window ($mid V)"
            }
            lset middle $code $frequency
            lappend measured $code
        }
    }
    error "the band search did not settle on a band"
}

# presets as the calibration would leave them: band by the search at mid-window, trim from
# the counts at 2/7, 1/2 and 5/7 of vdd, vctrl where the band meets the target
proc ::fenring::loopbench::presets {corner dir target} {
    set vdd [dict get $corner vdd]
    set mid [expr {$vdd / 2.0}]
    set band [search_band $corner $dir $target]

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
    set ratio [expr {int(round($target / 250e6))}]
    set counts [fenring::tuning::calibration_counts [dict get $curve $band $low] [dict get $curve $band $mid] \
        [dict get $curve $band $high] $ratio]
    set trim [fenring::tuning::trim_from_counts {*}$counts]
    set gain [expr {[fenring::tuning::trim_difference {*}$counts] / [fenring::tuning::gain_counts 1.0 $vdd]}]
    if {$target < [lindex $frequencies 0] || $target > [lindex $frequencies end]} {
        error [format "band %d spans %.4g to %.4g Hz and misses the target %.4g Hz" \
            $band [lindex $frequencies 0] [lindex $frequencies end] $target]
    }
    set vctrl [fenring::measure::interp_x $voltages $frequencies $target]
    return [dict create band $band trim $trim vctrl $vctrl gain $gain \
        voltages $voltages frequencies $frequencies mid $mid target $target]
}

proc ::fenring::loopbench::control_sources {corner preset hiz_release} {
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
# A period other than the 4 ns of 250 MHz keeps the 20 ps edges and a half-period high time.
proc ::fenring::loopbench::reference {ref_delay {period ""}} {
    if {$period eq ""} {
        set text [format "vrefsrc refsrc 0 pulse(0 {vdd} %.6g 20p 20p 1.98n 4n)\n" $ref_delay]
    } else {
        set text [format "vrefsrc refsrc 0 pulse(0 {vdd} %.6g 20p 20p %.10g %.10g)\n" $ref_delay \
            [expr {$period / 2.0 - 20e-12}] $period]
    }
    append text "rref refsrc ref_clk 200\ncref ref_clk 0 10f\n"
    return $text
}

# detector, pump, filter and ladder around a phase-domain oscillator of the given model,
# squared by two inverters like the divider's own output stage
proc ::fenring::loopbench::phase_loop {model {state ""}} {
    set text {xpfd ref_clk fdiv up upb dn dnb vdd 0 pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp
xlpf vctrl vc1 0 lpf
xvset sel_lo sel_mid sel_hi vctrl vc1 vdd 0 vset
}
    append text "Nosc vctrl phased x y vdd 0 $model\n" $state "cphased phased 0 1f\n"
    append text {Nsq1p squared phased vdd vdd pmos_rvt l=21n nfin=1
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
    return $text
}

# the whole IP on transistors; measures go into the control block before the waveforms.
# The monitor's load inverter has a supply of its own, so that i(vdd) is the IP's alone.
proc ::fenring::loopbench::whole_deck {corner preset ratio hiz_release ref_delay stop name {measures ""} {ref_period ""}} {
    variable leaves
    set vdd [dict get $corner vdd]
    set text "* whole IP $name\n"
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
    set index 0
    foreach level [ratio_levels $ratio] {
        append text "vp$index p$index 0 [expr {$level ? "{vdd}" : 0}]\n"
        incr index
    }
    append text [control_sources $corner $preset $hiz_release]
    append text [reference $ref_delay $ref_period]
    append text "xip ref_clk p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14"
    append text " trim0 trim1 trim2 trim3 hiz sel_lo sel_mid sel_hi clk_out fdiv mon_clk vdd 0 fenring\n"
    append text {ctree clk_out 0 50f
cfdiv fdiv 0 1f
cmon mon_clk 0 1f
vdrive vdrive 0 {vdd}
Nmonp monb mon_clk vdrive vdrive pmos_lvt l=21n nfin=2
Nmonn monb mon_clk 0 0 nmos_lvt l=21n nfin=2
cmonb monb 0 1f
}
    set vctrl [dict get $preset vctrl]
    append text [format ".ic v(xip.vctrl)=%.5f v(xip.vc1)=%.5f v(xip.xvco.o1)=0 v(xip.xvco.o2)=0.45 v(xip.xvco.o3)=0.2\n" $vctrl $vctrl]
    append text ".options method=trap\n.control\n"
    append text [format "tran 3p %.6g 0 3p uic\n" $stop]
    append text $measures
    append text "wrdata $name.txt v(ref_clk) v(fdiv) v(xip.vctrl) v(xip.vc1) v(clk_out)\n"
    append text "rusage totaltime\necho run_complete\n.endc\n.end\n"
    return $text
}

# columns of a whole-IP run: times, ref_clk, fdiv, vctrl, vc1, clk_out
proc ::fenring::loopbench::waveforms {path} {
    return [fenring::measure::read_wrdata $path 5]
}

proc ::fenring::loopbench::rising {times values vdd} {
    return [fenring::measure::edges $times $values [expr {$vdd / 2.0}] rise]
}

# first divider edge that starts a period of the reference's length; a start-up glitch
# before it is cleared by the first reference edge
proc ::fenring::loopbench::first_steady {edges} {
    variable ref_period
    for {set index 0} {$index < [llength $edges] - 1} {incr index} {
        set interval [expr {[lindex $edges [expr {$index + 1}]] - [lindex $edges $index]}]
        if {abs($interval - $ref_period) < 0.1 * $ref_period} {
            return $index
        }
    }
    error "the divider never settled to the reference period in the open-loop start"
}

# open-loop start with the pump parked at the preset vctrl: divider edges, index of the
# first steady one, first reference edge and the output frequency
proc ::fenring::loopbench::open_start {corner preset ratio dir name} {
    variable ref_period
    variable open_periods
    variable probe_delay
    set vdd [dict get $corner vdd]
    set stop [expr {($open_periods + 2) * $ref_period + 2e-9}]
    fenring::spice::run $dir $name [whole_deck $corner $preset $ratio "" $probe_delay $stop $name]
    return [open_edges $vdd $ratio [file join $dir $name.txt]]
}

proc ::fenring::loopbench::open_edges {vdd ratio path} {
    variable release_edge
    variable open_periods
    lassign [waveforms $path] times ref fdiv
    set divider [rising $times $fdiv $vdd]
    set index [first_steady $divider]
    if {[llength $divider] < $index + max($release_edge, $open_periods) + 1} {
        error "the divider gave [llength $divider] edges in the open-loop start"
    }
    set frequency [expr {$ratio * [fenring::measure::frequency [lrange $divider $index end]]}]
    return [dict create divider $divider index $index ref_first [lindex [rising $times $ref $vdd] 0] \
        frequency $frequency]
}

# The sweep's testbench loads the ring a little differently from the whole IP, so the
# preset vctrl is corrected by the gain and the frequency error of a first open-loop
# start, and a second start at that voltage gives the divider edges to align to. Where
# that start is still more than retry_pct off, as at ss where the IP's gain lies well
# below the sweep's, the gain between the two starts sets a third. Returns the preset
# with its corrected vctrl and the last start.
proc ::fenring::loopbench::aligned_start {corner preset ratio dir name} {
    variable retry_pct
    set target [dict get $preset target]
    set probe [open_start $corner $preset $ratio $dir ${name}_probe]
    set first [dict get $preset vctrl]
    set shift [expr {($target - [dict get $probe frequency]) / ([dict get $preset gain] * $target)}]
    dict set preset vctrl [expr {$first + $shift}]
    set start [open_start $corner $preset $ratio $dir ${name}_open]

    set offset [expr {[dict get $start frequency] / $target - 1.0}]
    if {abs($offset) * 100.0 > $retry_pct && $shift != 0} {
        set slope [expr {([dict get $start frequency] - [dict get $probe frequency]) / $shift}]
        if {$slope <= 0} {
            error "the whole IP's frequency did not rise with vctrl between its open-loop starts"
        }
        dict set preset vctrl [expr {[dict get $preset vctrl] - $offset * $target / $slope}]
        set start [open_start $corner $preset $ratio $dir ${name}_retry]
    }
    return [list $preset $start]
}

# reference delay and release for an aligned start: the pump is released half a period
# after the divider edge of release_edge, and the reference edge after the release comes
# the given error ahead of the divider edge of the open-loop start, so that the start's
# own frequency offset does not change the step
proc ::fenring::loopbench::alignment {start error} {
    variable ref_period
    variable release_edge
    variable probe_delay
    set divider [dict get $start divider]
    set index [dict get $start index]
    if {[llength $divider] < $index + $release_edge + 1} {
        error "alignment: [llength $divider] divider edges, the first steady one at $index"
    }
    set buffer [expr {[dict get $start ref_first] - $probe_delay - 10e-12}]
    set first [expr {[lindex $divider [expr {$index + $release_edge}]] - $release_edge * $ref_period}]
    set ref_delay [expr {$first - $error - $buffer - 10e-12}]
    set release [expr {[lindex $divider [expr {$index + $release_edge - 1}]] + $ref_period / 2.0}]
    return [list $ref_delay $release]
}

# start of the final window of a closed-loop run, which must not lie before the limit
proc ::fenring::loopbench::window_start {closed final_window limit} {
    foreach {what value} [list "closed-loop time" $closed "final window" $final_window limit $limit] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "window_start: $what '$value' is not a number"
        }
    }
    if {$final_window <= 0 || $final_window > $closed} {
        error "window_start: a final window of $final_window s does not fit a closed-loop time of $closed s"
    }
    set start [expr {$closed - $final_window}]
    if {$start < $limit} {
        error [format "the final window starts %.4g ns after the release, before the %.4g ns limit of the lock rows" \
            [expr {$start * 1e9}] [expr {$limit * 1e9}]]
    }
    return $start
}

# ngspice in the background, for two runs side by side; finish waits and reads the log
proc ::fenring::loopbench::start {dir name deck} {
    fenring::spice::write_deck $dir $name $deck
    file delete [file join $dir $name.log]
    set channel [open |[list sh -c "cd '$dir' && exec ngspice -b '$name.sp' -o '$name.log' </dev/null 2>&1"] r]
    return [list $channel $dir $name]
}

proc ::fenring::loopbench::finish {job} {
    lassign $job channel dir name
    fconfigure $channel -blocking 1
    set output [read $channel]
    set status [catch {close $channel} message]
    return [fenring::spice::read_log $dir $name $status [string trim "$output $message"]]
}

# stops a background run; the blocking close reaps it, so that its CPU time is counted
proc ::fenring::loopbench::abandon {job} {
    set channel [lindex $job 0]
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
    catch {fconfigure $channel -blocking 1}
    catch {close $channel}
}

# netlist text with its .include lines replaced by the files they name
proc ::fenring::loopbench::expand_includes {text {depth 0}} {
    if {$depth > 8} {
        error "netlist includes nest more than 8 deep"
    }
    set result ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set path [string trim $path {"'}]
            if {[catch {open $path} f]} {
                error "cannot read the included netlist $path"
            }
            set included [read $f]
            close $f
            append result [expand_includes $included [expr {$depth + 1}]] \n
        } else {
            append result $line \n
        }
    }
    return $result
}

# output frequency of an open-loop start over a window, from the whole divider periods
# that lie within it
proc ::fenring::loopbench::window_frequency {edges ratio from to} {
    if {![string is double -strict $from] || ![string is double -strict $to] || $to <= $from} {
        error "window_frequency: no window from '$from' to '$to'"
    }
    set kept {}
    set last ""
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "window_frequency: divider edge '$edge' is not a number"
        }
        if {$last ne "" && $edge <= $last} {
            error "window_frequency: divider edges out of order at $edge"
        }
        set last $edge
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    if {[llength $kept] < 2} {
        error "window_frequency: [llength $kept] divider edges from $from to $to, at least 2 needed"
    }
    set periods [expr {[llength $kept] - 1}]
    set span [expr {[lindex $kept end] - [lindex $kept 0]}]
    return [list [expr {$ratio * $periods / $span}] [lindex $kept 0] [lindex $kept end]]
}
