package provide fenring::pumpcheck 1.0
package require fenring::spice
package require fenring::measure

namespace eval ::fenring::pumpcheck {
    variable period 4e-9
    variable offset 100e-12
    variable start 1e-9
    # high time of div, one oscillator period as the divider gives it
    variable div_high 200e-12
    # offsets of ref ahead of div, one per reference cycle; the first is warm-up
    variable sequence {0 0 1 0 -1}
}

proc ::fenring::pumpcheck::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number ($value)"
    }
    return $value
}

# up and dn current from the charge of cycles at +offset, 0 and -offset
proc ::fenring::pumpcheck::charge_to_current {ahead zero behind offset} {
    foreach {value what} [list $ahead "charge ahead" $zero "charge at zero" $behind "charge behind" $offset offset] {
        number $value $what
    }
    if {$offset <= 0} {
        error "offset must be positive, not $offset"
    }
    return [dict create up [expr {($ahead - $zero) / $offset}] dn [expr {($zero - $behind) / $offset}]]
}

# signed up/dn mismatch against their mean
proc ::fenring::pumpcheck::mismatch {up dn} {
    number $up "up current"
    number $dn "dn current"
    if {$up <= 0 || $dn <= 0} {
        error "pump currents must be positive (up $up, dn $dn)"
    }
    return [expr {2.0 * ($up - $dn) / ($up + $dn)}]
}

# the value of largest magnitude, sign kept
proc ::fenring::pumpcheck::worst {values} {
    set magnitudes {}
    foreach value $values {
        lappend magnitudes [expr {abs([number $value "value"])}]
    }
    set largest [fenring::measure::worst_of $magnitudes max]
    return [lindex $values [lsearch -exact -real $magnitudes $largest]]
}

# high pulses between rising and falling crossings, a leading fall is skipped
proc ::fenring::pumpcheck::pulse_widths {rises falls} {
    set widths {}
    set index 0
    foreach rise $rises {
        number $rise "rising edge"
        while {$index < [llength $falls] && [lindex $falls $index] <= $rise} {
            incr index
        }
        if {$index >= [llength $falls]} {
            break
        }
        lappend widths [expr {[lindex $falls $index] - $rise}]
        incr index
    }
    return $widths
}

# reset delay: mean width of the coincident up and dn pulses
proc ::fenring::pumpcheck::reset_delay {up_rises up_falls dn_rises dn_falls} {
    set up [pulse_widths $up_rises $up_falls]
    set dn [pulse_widths $dn_rises $dn_falls]
    if {[llength $up] == 0 || [llength $up] != [llength $dn]} {
        error "reset delay needs matching up and dn pulses ([llength $up] up, [llength $dn] dn)"
    }
    set sum 0.0
    foreach width [concat $up $dn] {
        if {$width <= 0} {
            error "pulse width $width is not positive"
        }
        set sum [expr {$sum + $width}]
    }
    return [expr {$sum / (2 * [llength $up])}]
}

# worst time between each edge of one signal and the nearest edge of its complement
proc ::fenring::pumpcheck::skew {edges complement_edges} {
    if {[llength $edges] == 0 || [llength $complement_edges] == 0} {
        error "skew needs edges on both signals ([llength $edges] and [llength $complement_edges])"
    }
    set worst 0.0
    foreach edge $edges {
        number $edge "edge"
        set nearest ""
        foreach other $complement_edges {
            number $other "complement edge"
            if {$nearest eq "" || abs($other - $edge) < abs($nearest - $edge)} {
                set nearest $other
            }
        }
        set worst [expr {max($worst, abs($nearest - $edge))}]
    }
    return $worst
}

# time after start at which values last left target +- tolerance
proc ::fenring::pumpcheck::settle_time {times values target tolerance start} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settle_time: [llength $times] times against [llength $values] values"
    }
    if {abs([lindex $values end] - $target) > $tolerance} {
        error "never settled: last value [lindex $values end] against $target +- $tolerance"
    }
    set last $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $target) > $tolerance} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}

proc ::fenring::pumpcheck::trim_sources {code vdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code must be 0 to 15, not $code"
    }
    set text ""
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "vtrim$bit trim$bit 0 [expr {(($code >> $bit) & 1) * $vdd}]\n"
    }
    return $text
}

# pwl of a driver input: falls at each edge time so the driver output rises
proc ::fenring::pumpcheck::clock_pwl {edges vdd high} {
    set points [list 0 $vdd]
    foreach edge $edges {
        lappend points [format %.4e $edge] $vdd [format %.4e [expr {$edge + 20e-12}]] 0 \
            [format %.4e [expr {$edge + $high}]] 0 [format %.4e [expr {$edge + $high + 20e-12}]] $vdd
    }
    return "pwl([join $points])"
}

# 200 ohm and a kit inverter between a pwl source and a pfd input
proc ::fenring::pumpcheck::driver {name pwl} {
    return "v$name s$name 0 $pwl
r$name s$name g$name 200
Nd${name}n $name g$name 0 0 nmos_lvt l=21n nfin=2
Nd${name}p $name g$name vdrv vdrv pmos_lvt l=21n nfin=2
Cw_$name $name 0 {cwire}
"
}

# pfd and pump with vctrl held by a source; hiz 0 or 1
proc ::fenring::pumpcheck::deck {corner code vctrl {hiz 0} {steps ""} {unit ""}} {
    variable period
    variable offset
    variable start
    variable sequence
    if {$steps eq ""} {
        set steps $sequence
    }
    if {$unit eq ""} {
        set unit $offset
    }
    lassign [sources $corner $code $vctrl $hiz $steps $unit] sources stop cycle
    set text "* fenring pump bench, code $code, vctrl $vctrl, hiz $hiz\n"
    append text $sources
    append text "x1 ref div up upb dn dnb vdd 0 pfd\n"
    append text "x2 up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n"
    append text ".options method=trap\n"
    # a 5 ps ceiling lost convergence after the second reference edge
    append text ".tran 1p [format %.4e $stop] 0 3p\n"
    append text ".control\nrun\n"
    for {set index 0} {$index < $cycle} {incr index} {
        set from [expr {$start + ($index - 0.25) * $period}]
        set to [expr {$from + $period}]
        if {$from < 0 || $to > $stop + 1e-15} {
            continue
        }
        append text [format "meas tran q%d integ i(vvc) from=%.4e to=%.4e\n" $index $from $to]
        append text [format "meas tran p%d avg i(vdd) from=%.4e to=%.4e\n" $index $from $to]
    }
    append text "wrdata pulses.txt v(up) v(dn) v(upb) v(dnb)\necho run_complete\n.endc\n.end\n"
    return $text
}

# models, cells, supplies, the two clocks through their drivers, trim, hiz and the held
# vctrl: one cycle a step, div behind ref by step times unit. Returns the text, the stop
# time and the number of cycles.
proc ::fenring::pumpcheck::sources {corner code vctrl hiz steps unit} {
    variable period
    variable start
    variable div_high
    set vdd [dict get $corner vdd]
    set ref_edges {}
    set div_edges {}
    set cycle 0
    foreach step $steps {
        set edge [expr {$start + $cycle * $period}]
        lappend ref_edges $edge
        lappend div_edges [expr {$edge + $step * $unit}]
        incr cycle
    }
    set stop [expr {$start + $cycle * $period - $period / 4}]
    set text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {pfd cp}]
    append text "vdd vdd 0 $vdd\nvdrv vdrv 0 $vdd\n"
    append text [driver ref [clock_pwl $ref_edges $vdd [expr {$period / 2}]]]
    append text [driver div [clock_pwl $div_edges $vdd $div_high]]
    append text [trim_sources $code $vdd]
    append text "vhiz hiz 0 [expr {$hiz * $vdd}]\nvvc vctrl 0 $vctrl\n"
    return [list $text $stop $cycle]
}

# one bench run: charges, currents, reset delay and supply current
proc ::fenring::pumpcheck::measure {corner code vctrl dir {hiz 0}} {
    variable period
    variable offset
    variable start
    variable sequence
    file mkdir $dir
    set log [fenring::spice::run_shunted $dir pump [deck $corner $code $vctrl $hiz]]
    set names {}
    for {set index 1} {$index < [llength $sequence]} {incr index} {
        lappend names q$index p$index
    }
    set found [fenring::spice::values $log $names]
    set ahead {}
    set zero {}
    set behind {}
    set supply {}
    for {set index 1} {$index < [llength $sequence]} {incr index} {
        set charge [dict get $found q$index]
        switch -- [lindex $sequence $index] {
            1 {lappend ahead $charge}
            -1 {lappend behind $charge}
            0 {lappend zero $charge; lappend supply [dict get $found p$index]}
        }
    }
    set zero_mean [expr {[tcl::mathop::+ {*}$zero] / double([llength $zero])}]
    set result [charge_to_current [lindex $ahead 0] $zero_mean [lindex $behind 0] $offset]
    dict set result zero $zero_mean
    dict set result charges [concat $ahead $zero $behind]
    dict set result supply [expr {-[tcl::mathop::+ {*}$supply] / double([llength $supply])}]

    # reset delay from the zero-offset cycles after warm-up
    set vdd [dict get $corner vdd]
    lassign [fenring::measure::read_wrdata [file join $dir pulses.txt] 4] times up dn upb dnb
    set window_from [expr {$start + 0.75 * $period}]
    set window_to [expr {$start + 1.75 * $period}]
    set edges [fenring::measure::window_edges $times [list $up $dn $upb $dnb] [expr {$vdd / 2}] $window_from $window_to]
    lassign $edges up_rises up_falls dn_rises dn_falls upb_rises upb_falls dnb_rises dnb_falls
    dict set result skew [expr {max([skew $up_rises $upb_falls], [skew $up_falls $upb_rises],
                                    [skew $dn_rises $dnb_falls], [skew $dn_falls $dnb_rises])}]
    dict set result reset [reset_delay $up_rises $up_falls $dn_rises $dn_falls]
    return $result
}

# charge per cycle against the phase offset, offsets in ps with ref ahead positive
proc ::fenring::pumpcheck::transfer {corner code vctrl dir offsets} {
    file mkdir $dir
    set steps [linsert $offsets 0 0]
    set log [fenring::spice::run_shunted $dir transfer [deck $corner $code $vctrl 0 $steps 1e-12]]
    set names {}
    for {set index 1} {$index < [llength $steps]} {incr index} {
        lappend names q$index
    }
    set found [fenring::spice::values $log $names]
    set charges {}
    foreach name $names {
        lappend charges [dict get $found $name]
    }
    return $charges
}

# straight-line fit of charge against offset: slope, worst residual against the
# largest charge, and whether the charge rises with every step of offset
proc ::fenring::pumpcheck::linearity {offsets charges} {
    if {[llength $offsets] != [llength $charges] || [llength $offsets] < 3} {
        error "linearity: [llength $offsets] offsets against [llength $charges] charges"
    }
    set count [llength $offsets]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $offsets y $charges {
        number $x "offset"
        number $y "charge"
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $offsets y $charges {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "linearity: all offsets are equal"
    }
    set slope [expr {$sxy / $sxx}]
    set residual 0.0
    set full 0.0
    foreach x $offsets y $charges {
        set residual [expr {max($residual, abs($y - $mean_y - $slope * ($x - $mean_x)))}]
        set full [expr {max($full, abs($y))}]
    }
    set monotonic 1
    set pairs {}
    foreach x $offsets y $charges {
        lappend pairs [list $x $y]
    }
    set previous ""
    foreach pair [lsort -real -index 0 $pairs] {
        if {$previous ne "" && [lindex $pair 1] <= $previous} {
            set monotonic 0
        }
        set previous [lindex $pair 1]
    }
    return [dict create slope $slope residual [expr {$full > 0 ? $residual / $full : 1.0}] monotonic $monotonic]
}

# average up and dn current for each trim code at one vctrl
proc ::fenring::pumpcheck::currents {corner_name vctrl dir {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    set corner [fenring::spice::corner $corner_name]
    set result [dict create]
    foreach code $codes {
        set measured [measure $corner $code $vctrl [file join $dir code$code]]
        dict set result $code [dict create up [dict get $measured up] dn [dict get $measured dn]]
    }
    return $result
}

# lowest code whose up and dn currents both reach the wanted current
proc ::fenring::pumpcheck::pick_trim {table wanted} {
    number $wanted "wanted current"
    foreach code [lsort -integer [dict keys $table]] {
        set up [dict get $table $code up]
        set dn [dict get $table $code dn]
        if {min($up, $dn) >= $wanted} {
            return $code
        }
    }
    error "no trim code reaches $wanted A"
}
