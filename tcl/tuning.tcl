# band choice, drift targets and gain trim of the benches and the model
package provide fenring::tuning 1.0
package require math::linearalgebra

namespace eval ::fenring::tuning {
    namespace export fit_cubic trim_code
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # control window and the comparison that picks between neighbouring bands
    variable window_low 0.15
    variable window_high 0.55
    variable compare_cycles 128

    # pump trim: 20 uA at code 0, 2.5^(1/15) a step
    variable trim_base 20e-6
    variable trim_step [expr {pow(2.5, 1.0 / 15.0)}]

    # gain-trim counts: divider edges in 256 reference cycles of 4 ns
    variable count_cycles 256
    variable reference_ns 4
    variable trim_table [file join $root model trim_table.txt]
}

foreach {package file} {fenring::measure measure.tcl fenring::vcoband vcoband.tcl} {
    if {[catch {package present $package}]} {
        source [file join $::fenring::tuning::root tcl $file]
    }
}
unset package file

proc ::fenring::tuning::check_middle {caller middle} {
    if {[llength $middle] != 16} {
        error "$caller: 16 mid-window frequencies needed, [llength $middle] given"
    }
    foreach frequency $middle {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "$caller: mid-window frequency '$frequency' is not a positive number"
        }
    }
}

# targets: every ratio from 16 to 24, and both sides of every point where the search
# changes band, one count of the 128-cycle comparison apart
proc ::fenring::tuning::targets {middle} {
    variable compare_cycles
    check_middle targets $middle
    set list {}
    for {set ratio 16} {$ratio <= 24} {incr ratio} {
        lappend list [expr {$ratio * 250e6}]
    }
    for {set band 0} {$band < 15} {incr band} {
        set edge [expr {([lindex $middle $band] + [lindex $middle [expr {$band + 1}]]) / 2.0}]
        foreach side {-1 1} {
            set target [expr {$edge * (1.0 + double($side) / $compare_cycles)}]
            if {$target >= 4.0e9 && $target <= 6.0e9} {
                lappend list $target
            }
        }
    }
    return [lsort -real -unique $list]
}

# bands the search can end in: its own choice, and the other neighbour when the two
# lie within one count of each other
proc ::fenring::tuning::chosen {middle target} {
    variable compare_cycles
    check_middle chosen $middle
    lassign [::fenring::vcoband::search $middle $target] code
    set bands [list $code]
    foreach other [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$other < 0 || $other > 15} {
            continue
        }
        set mine [expr {abs([lindex $middle $code] - $target)}]
        set theirs [expr {abs([lindex $middle $other] - $target)}]
        if {$theirs - $mine <= $target / $compare_cycles} {
            lappend bands $other
        }
    }
    return $bands
}

# control voltage that a target needs on one sampled curve. Points outside the window
# where the ring does not run are dropped; a dead point inside the window, or a target
# beyond the running points, is an error.
proc ::fenring::tuning::needed {voltages frequencies target} {
    variable window_low
    variable window_high
    if {[llength $voltages] != [llength $frequencies]} {
        error "needed: [llength $voltages] voltages against [llength $frequencies] frequencies"
    }
    set xs {}
    set ys {}
    foreach voltage $voltages frequency $frequencies {
        if {$frequency ne ""} {
            lappend xs $voltage
            lappend ys $frequency
        } elseif {$voltage >= $window_low && $voltage <= $window_high} {
            error "the ring does not run at $voltage V, inside the window"
        }
    }
    if {[llength $xs] < 3} {
        error "fewer than three running points on the tuning curve"
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$target < $low || $target > $high} {
        error [format "target %.4f GHz lies off the sampled curve (%.4f to %.4f GHz from %g to %g V)" \
            [expr {$target / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}] [lindex $xs 0] [lindex $xs end]]
    }
    return [::fenring::measure::interp_x $xs $ys $target]
}

# curves as band, temperature and {voltages frequencies}, pairs as band and {end target}
# records; returns the bands of each temperature on which some target cannot be found
proc ::fenring::tuning::short_curves {curves pairs} {
    set short [dict create]
    dict for {band temperatures} $curves {
        if {![dict exists $pairs $band]} {
            continue
        }
        dict for {temperature curve} $temperatures {
            foreach pair [dict get $pairs $band] {
                lassign $pair end target
                if {[catch {needed {*}$curve $target}]} {
                    dict lappend short $temperature $band
                    break
                }
            }
        }
    }
    dict for {temperature bands} $short {
        dict set short $temperature [lsort -integer -unique $bands]
    }
    return $short
}

# lowest and highest of records whose first element is the voltage; the first of equal
# records wins
proc ::fenring::tuning::extremes {records} {
    if {![llength $records]} {
        error "extremes: no records given"
    }
    set low ""
    set high ""
    foreach record $records {
        set voltage [lindex $record 0]
        if {![string is double -strict $voltage]} {
            error "extremes: '$voltage' is not a voltage"
        }
        if {$low eq "" || $voltage < [lindex $low 0]} {
            set low $record
        }
        if {$high eq "" || $voltage > [lindex $high 0]} {
            set high $record
        }
    }
    return [list $low $high]
}

# code the calibration picks for a band running at f_low, f_mid and f_high at 2/7, 1/2 and
# 5/7 of vdd; a count difference outside the table fails as the logic does
proc ::fenring::tuning::trim_code {f_low f_mid f_high n {path ""}} {
    return [trim_from_counts {*}[calibration_counts $f_low $f_mid $f_high $n] $path]
}

# count difference of a relative gain per volt between 2/7 and 5/7 of the supply
proc ::fenring::tuning::gain_counts {gain {vdd 0.7}} {
    variable count_cycles
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "gain_counts: supply must be a positive voltage, not '$vdd'"
    }
    return [expr {$count_cycles * $gain * $vdd * 3.0 / 7.0}]
}

# cubic through the sweep about mid-window, by least squares
proc ::fenring::tuning::fit_cubic {voltages frequencies mid} {
    if {[llength $voltages] != [llength $frequencies] || [llength $voltages] < 4} {
        error "fit_cubic: needs four or more points, [llength $voltages] voltages against [llength $frequencies] frequencies"
    }
    set rows {}
    foreach voltage $voltages {
        set dv [expr {$voltage - $mid}]
        lappend rows [list 1.0 $dv [expr {$dv * $dv}] [expr {$dv * $dv * $dv}]]
    }
    set a [math::linearalgebra::mkMatrix 4 4 0.0]
    set b [math::linearalgebra::mkVector 4 0.0]
    foreach row $rows frequency $frequencies {
        for {set i 0} {$i < 4} {incr i} {
            lset b $i [expr {[lindex $b $i] + [lindex $row $i] * $frequency}]
            for {set j 0} {$j < 4} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [math::linearalgebra::solveGauss $a $b]
}

# divider edges counted at 2/7 of vdd, at mid-window and at 5/7 of vdd; the mid count
# spans the 128 cycles of the final band comparison, the others 256
proc ::fenring::tuning::calibration_counts {f_low f_mid f_high n} {
    variable count_cycles
    variable compare_cycles
    variable reference_ns
    foreach {what value} [list "low frequency" $f_low "mid frequency" $f_mid "high frequency" $f_high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "calibration_counts: $what must be a positive number, not '$value'"
        }
    }
    if {![string is integer -strict $n] || $n < 16 || $n > 31} {
        error "calibration_counts: ratio must be an integer from 16 to 31, not '$n'"
    }

    # whole nanoseconds keep the product exact where the count is a whole number
    set counts {}
    foreach frequency [list $f_low $f_mid $f_high] cycles [list $count_cycles $compare_cycles $count_cycles] {
        lappend counts [expr {int(floor($frequency * $cycles * $reference_ns / ($n * 1e9)))}]
    }
    return $counts
}

# count difference at the lock point on the scale of 256 cycles over 3/7 of vdd, from the
# parabola through the three counts. The lock lies 16*offset/swing eighths of the half
# swing above mid-window, rounded and limited to 8, and the bend tilts the swing by that much.
proc ::fenring::tuning::trim_difference {count_low count_mid count_high} {
    foreach {what value} [list "low count" $count_low "mid count" $count_mid "high count" $count_high] {
        if {![string is integer -strict $value] || $value < 0} {
            error "trim_difference: $what must be a whole number, not '$value'"
        }
    }
    set swing [expr {$count_high - $count_low}]
    set bend [expr {$count_high + $count_low - 4 * $count_mid}]
    set offset [expr {256 - 2 * $count_mid}]
    set eighths 0
    if {$swing > 0} {
        for {set k 1} {$k <= 8} {incr k} {
            if {32 * abs($offset) >= (2 * $k - 1) * $swing} {
                set eighths $k
            }
        }
    }
    set correction [expr {(abs($bend) * $eighths + 2) / 4}]
    if {($bend < 0) != ($offset < 0)} {
        set correction [expr {-$correction}]
    }
    return [expr {$swing + $correction}]
}

# rows of the gain-trim table as {code least most}
proc ::fenring::tuning::read_trim_table {path} {
    if {[catch {open $path} channel]} {
        error "trim table missing: $path"
    }
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([0-9]+)\s+([0-9]+)\s+([0-9]+)$} $line -> code least most]
                || [scan $code %d] > 15 || [scan $least %d] > [scan $most %d]} {
            error "trim table $path line $number is not 'code least_count most_count': '$line'"
        }
        lappend rows [list [scan $code %d] [scan $least %d] [scan $most %d]]
    }
    if {![llength $rows]} {
        error "trim table $path holds no rows"
    }
    return $rows
}

# trim code for the three calibration counts; a difference outside the table fails
proc ::fenring::tuning::trim_from_counts {count_low count_mid count_high {path ""}} {
    variable trim_table
    if {$path eq ""} {
        set path $trim_table
    }
    set difference [trim_difference $count_low $count_mid $count_high]
    set found {}
    foreach row [read_trim_table $path] {
        lassign $row code least most
        if {$difference >= $least && $difference <= $most} {
            lappend found $code
        }
    }
    if {[llength $found] > 1} {
        error "trim table $path gives codes [join $found {, }] for a count difference of $difference"
    }
    if {![llength $found]} {
        return -code error -errorcode {FENRING CAL_FAIL} "count difference $difference lies outside the trim table"
    }
    return [lindex $found 0]
}
