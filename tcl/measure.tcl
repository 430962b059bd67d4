# waveform measurements for the fenring benches
package provide fenring::measure 1.0

namespace eval ::fenring::measure {
    # waveform files hold plain decimals only, because expr reads 010 as octal
    variable number {(?:[-+]?(?:(?:[0-9]+\.?[0-9]*|\.[0-9]+)[eE][-+]?[0-9]+|[0-9]+\.[0-9]*|\.[0-9]+|0|[1-9][0-9]*))}
    variable largest 1.7976931348623157e308
}

# input checks

proc ::fenring::measure::check_number {caller what value} {
    variable largest
    if {[catch {tcl::mathfunc::double $value} number] || abs($number) > $largest} {
        error "$caller: $what '$value' is not a number"
    }
}

# lsort converts every element in C and rejects NaN, so the loop only runs to name the culprit
proc ::fenring::measure::check_numbers {caller what values} {
    variable largest
    if {![catch {lsort -real $values} sorted]
            && (![llength $sorted] || ([lindex $sorted 0] >= -$largest && [lindex $sorted end] <= $largest))} {
        return
    }
    set index 0
    foreach value $values {
        if {[catch {tcl::mathfunc::double $value} number] || abs($number) > $largest} {
            error "$caller: $what $index ('$value') is not a number"
        }
        incr index
    }
}

proc ::fenring::measure::check_count {caller what value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$caller: $what must be a positive integer, not '$value'"
    }
}

# the lsort comparison is the quick path, the loop finds the culprit
proc ::fenring::measure::check_order {caller what values strict} {
    if {[lsort -real $values] eq $values
            && (!$strict || [llength [lsort -real -unique $values]] == [llength $values])} {
        return
    }
    set index 0
    foreach value $values {
        if {$index > 0 && ($value < $previous || ($strict && $value == $previous))} {
            error "$caller: $what out of time order at index $index ($value after $previous)"
        }
        set previous $value
        incr index
    }
}

proc ::fenring::measure::check_edges {caller what edges minimum} {
    set name [string trim "$what edges"]
    if {[llength $edges] < $minimum} {
        error "$caller: too few $name ([llength $edges] given, at least $minimum needed)"
    }
    check_numbers $caller [string trim "$what edge"] $edges
    check_order $caller $name $edges 1
}

# {time error} pairs, split into a time list and a value list
proc ::fenring::measure::check_series {caller series} {
    if {![llength $series]} {
        error "$caller: no error samples given"
    }
    set times {}
    set values {}
    set index 0
    foreach sample $series {
        if {[llength $sample] != 2} {
            error "$caller: sample $index is not a {time error} pair: '$sample'"
        }
        lappend times [lindex $sample 0]
        lappend values [lindex $sample 1]
        incr index
    }
    check_numbers $caller "sample time" $times
    check_numbers $caller "error of sample" $values
    check_order $caller "sample times" $times 1
    return [list $times $values]
}

# each band as {low high}, whichever order it was given in
proc ::fenring::measure::check_bands {caller bands} {
    if {![llength $bands]} {
        error "$caller: no bands given"
    }
    set result {}
    set index 0
    foreach band $bands {
        if {[llength $band] != 2} {
            error "$caller: band $index is not a {fmin fmax} pair: '$band'"
        }
        check_numbers $caller "band $index limit" $band
        lappend result [lsort -real $band]
        incr index
    }
    return $result
}

proc ::fenring::measure::median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# A final window that starts before earliest, the end of the time being judged, is
# refused, because a slow tail then sets its own final mean.
proc ::fenring::measure::window_mean {caller times values final_window {earliest ""}} {
    check_number $caller "final window" $final_window
    if {$final_window <= 0} {
        error "$caller: final window must be positive, not $final_window"
    }
    set start [expr {[lindex $times end] - $final_window}]
    if {$earliest ne ""} {
        check_number $caller "earliest window start" $earliest
        if {$start < $earliest} {
            error "$caller: final window starts at [format %.6g $start] s, before $earliest s"
        }
    }
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $start} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < 4} {
        error "$caller: final window of $final_window s holds $count samples, at least 4 needed"
    }
    return [expr {$sum / $count}]
}

# waveform files

# reason a wrdata line is unusable, empty if it is fine
proc ::fenring::measure::wrdata_fault {line width} {
    variable number
    set fields [regexp -all -inline {\S+} $line]
    if {![llength $fields]} {
        return ""
    }
    if {[llength $fields] != $width} {
        return "[llength $fields] fields where $width were expected"
    }
    set index 0
    foreach field $fields {
        incr index
        if {![regexp "^${number}\$" $field]} {
            return "field $index ('$field') is not a number"
        }
    }
    return ""
}

# names the first unusable line from index first on
proc ::fenring::measure::wrdata_error {path lines width first} {
    for {set index $first} {$index < [llength $lines]} {incr index} {
        set fault [wrdata_fault [lindex $lines $index] $width]
        if {$fault ne ""} {
            error "read_wrdata: $path line [expr {$index + 1}]: $fault"
        }
    }
    error "read_wrdata: $path holds a value that is not a number"
}

# ngspice wrdata text: a time column and a value column for each vector
proc ::fenring::measure::read_wrdata {path count} {
    if {![regexp {^[1-9][0-9]*$} $count]} {
        error "read_wrdata: vector count must be a positive integer, not '$count'"
    }
    if {![file isfile $path]} {
        error "read_wrdata: waveform file missing: $path"
    }
    if {[catch {open $path} channel]} {
        error "read_wrdata: cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel

    # whole-file checks run in C, and the line scan runs only to name a bad line
    set width [expr {2 * $count}]
    set lines [split $text \n]
    if {[regexp -indices {[^ \t\r\n0-9eE.+-]} $text at]} {
        wrdata_error $path $lines $width [regexp -all \n [string range $text 0 [lindex $at 0]]]
    }
    set sizes [lmap line $lines {llength $line}]
    if {[lsearch -not -regexp $sizes "^(?:0|$width)\$"] >= 0} {
        wrdata_error $path $lines $width 0
    }
    set samples [lsearch -all -not -exact $sizes 0]
    if {[llength $samples] < 2} {
        if {![llength $samples]} {
            error "read_wrdata: $path holds no samples"
        }
        error "read_wrdata: $path holds only one sample, at least 2 needed"
    }

    # octal-looking integers and fields that are no number at all. A value out of range
    # reads as Inf here and is rejected by the procedures that use it.
    if {[regexp -line {(?:^|[ \t])[-+]?0[0-9]+(?:[ \t\r]|$)} $text]
            || [catch {tcl::mathfunc::max {*}$text}]} {
        wrdata_error $path $lines $width 0
    }

    # split into columns
    set names {}
    for {set i 0} {$i < $width} {incr i} {
        lappend names field$i
    }
    set times [lmap $names $text {set field0}]
    for {set i 1} {$i < $count} {incr i} {
        set other [lmap $names $text [list set field[expr {2 * $i}]]]
        if {$other ne $times} {
            foreach index $samples reference $times time $other {
                if {$time != $reference} {
                    error "read_wrdata: $path line [expr {$index + 1}]: time of vector [expr {$i + 1}] ($time) differs from the first ($reference)"
                }
            }
        }
    }
    if {[lsort -real $times] ne $times} {
        foreach index [lrange $samples 1 end] earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            if {$later < $earlier} {
                error "read_wrdata: $path line [expr {$index + 1}]: time $later runs backward from $earlier"
            }
        }
    }
    set result [list $times]
    for {set i 0} {$i < $count} {incr i} {
        lappend result [lmap $names $text [list set field[expr {2 * $i + 1}]]]
    }
    return $result
}

# threshold crossings, linearly interpolated, in direction rise, fall or both
proc ::fenring::measure::edges {times values threshold {direction rise}} {
    if {[llength $times] != [llength $values]} {
        error "edges: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "edges: too few samples ([llength $times] given, at least 2 needed)"
    }
    if {$direction ni {rise fall both}} {
        error "edges: direction must be rise, fall or both, not '$direction'"
    }
    check_number edges threshold $threshold
    check_numbers edges time $times
    check_numbers edges value $values
    check_order edges times $times 0

    # a crossing is a change of side, and samples on the threshold belong to neither side.
    # A touch that turns back is then no crossing, and a crossing through samples on the
    # threshold is counted once, at the time the threshold was first reached.
    set result {}
    set side 0
    set reached ""
    foreach time $times value $values {
        set offset [expr {$value - $threshold}]
        if {$offset == 0} {
            if {$reached eq ""} {
                set reached $time
            }
        } else {
            set now [expr {$offset > 0 ? 1 : -1}]
            if {$side != 0 && $now != $side
                    && ($direction eq "both" || ($now > 0) == ($direction eq "rise"))} {
                if {$reached ne ""} {
                    lappend result $reached
                } else {
                    lappend result [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $offset)}]
                }
            }
            set side $now
            set reached ""
        }
        set previous_time $time
        set previous $offset
    }
    return $result
}

# edge lists

proc ::fenring::measure::frequency {edges} {
    check_edges frequency "" $edges 2
    return [expr {([llength $edges] - 1) / double([lindex $edges end] - [lindex $edges 0])}]
}

proc ::fenring::measure::periods {edges} {
    check_edges periods "" $edges 2
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

proc ::fenring::measure::count_between {edges t0 t1} {
    check_edges count_between "" $edges 1
    check_number count_between "window start" $t0
    check_number count_between "window end" $t1
    if {$t1 <= $t0} {
        error "count_between: window end $t1 is not after its start $t0"
    }
    set count 0
    foreach time $edges {
        if {$time >= $t1} {
            break
        }
        if {$time >= $t0} {
            incr count
        }
    }
    return $count
}

proc ::fenring::measure::division_ok {in_edges out_edges ratio min_periods} {
    check_count division_ok "division ratio" $ratio
    check_count division_ok "minimum period count" $min_periods
    check_edges division_ok input $in_edges 1
    check_edges division_ok output $out_edges 2
    set intervals [expr {[llength $out_edges] - 1}]
    if {$intervals < $min_periods} {
        error "division_ok: too few output periods ($intervals given, at least $min_periods needed)"
    }

    set index 0
    set total [llength $in_edges]
    while {$index < $total && [lindex $in_edges $index] < [lindex $out_edges 0]} {
        incr index
    }
    set counts {}
    set ok 1
    foreach stop [lrange $out_edges 1 end] {
        set count 0
        while {$index < $total && [lindex $in_edges $index] < $stop} {
            incr count
            incr index
        }
        lappend counts $count
        if {$count != $ratio} {
            set ok 0
        }
    }
    return [list $ok $counts]
}

# loop behaviour

proc ::fenring::measure::phase_errors {ref_edges div_edges} {
    check_edges phase_errors reference $ref_edges 2
    check_edges phase_errors divider $div_edges 1
    set half [expr {[median [periods $ref_edges]] / 2.0}]

    # the divider edges on either side of each reference edge, nearest one wins
    set result {}
    set next 0
    set count [llength $div_edges]
    foreach ref $ref_edges {
        while {$next < $count && [lindex $div_edges $next] <= $ref} {
            incr next
        }
        set best ""
        foreach index [list [expr {$next - 1}] $next] {
            if {$index < 0 || $index >= $count} {
                continue
            }
            set offset [expr {[lindex $div_edges $index] - $ref}]
            if {abs($offset) < $half && ($best eq "" || abs($offset) < abs($best))} {
                set best $offset
            }
        }
        if {$best ne ""} {
            lappend result [list $ref $best]
        }
    }
    if {![llength $result]} {
        error "phase_errors: no divider edge lies within half a reference period of a reference edge"
    }
    return $result
}

proc ::fenring::measure::final_mean {errors final_window {earliest ""}} {
    lassign [check_series final_mean $errors] times values
    return [window_mean final_mean $times $values $final_window $earliest]
}

proc ::fenring::measure::settle_time {errors final_window tolerance {earliest ""}} {
    lassign [check_series settle_time $errors] times values
    set mean [window_mean settle_time $times $values $final_window $earliest]
    check_number settle_time tolerance $tolerance
    if {$tolerance <= 0} {
        error "settle_time: tolerance must be positive, not $tolerance"
    }

    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $mean) > $tolerance} {
            set last $index
        }
        incr index
    }
    if {$last == [llength $values] - 1} {
        error "settle_time: last sample at [lindex $times end] s is [expr {[lindex $values end] - $mean}] from the final mean, beyond the tolerance of $tolerance"
    }
    return [lindex $times [expr {$last + 1}]]
}

# a reference edge is judged only when a later reference edge shows that the trace ran
# past its half-period window, so the last reference edge is never judged
proc ::fenring::measure::slips {ref_edges div_edges t_start} {
    check_edges slips reference $ref_edges 2
    check_edges slips divider $div_edges 1
    check_number slips "start time" $t_start
    set half [expr {[median [periods $ref_edges]] / 2.0}]
    set last [lindex $ref_edges end]
    set judged {}
    foreach ref $ref_edges {
        if {$ref > $t_start && $ref + $half <= $last} {
            lappend judged $ref
        }
    }
    if {[llength $judged] < 3} {
        error "slips: too few reference edges after $t_start s ([llength $judged] to judge, at least 3 needed)"
    }

    set index 0
    set total [llength $div_edges]
    while {$index < $total && [lindex $div_edges $index] <= $t_start} {
        incr index
    }
    set seen 0
    set count 0
    set k 0
    foreach ref $judged {
        set limit [expr {$ref + $half}]
        while {$index < $total && [lindex $div_edges $index] < $limit} {
            incr index
            incr seen
        }
        set surplus [expr {$seen - $k}]
        if {$k > 0 && $surplus != $previous} {
            incr count
        }
        set previous $surplus
        incr k
    }
    return $count
}

# A late divider (positive error) needs a higher vctrl. The correction has the right sign
# when vctrl moves that way and the error's last step per cycle lies below the open-loop
# step, so that the divider has sped up against the reference; an early divider mirrors it.
proc ::fenring::measure::corrects {errors rise open_step} {
    lassign [check_series corrects $errors] times values
    if {[llength $values] < 3} {
        error "corrects: too few error samples ([llength $values] given, at least 3 needed)"
    }
    check_number corrects "vctrl change" $rise
    check_number corrects "open-loop step" $open_step
    set first [lindex $values 0]
    if {$first == 0} {
        error "corrects: the first error is zero, so it sets no direction"
    }
    set sense [expr {$first > 0 ? 1 : -1}]
    set last_step [expr {[lindex $values end] - [lindex $values end-1]}]
    return [expr {$rise * $sense > 0 && ($last_step - $open_step) * $sense < 0}]
}

# tuning bands and curves

proc ::fenring::measure::coverage {bands centre} {
    set intervals [lsort -real -index 0 [check_bands coverage $bands]]
    check_number coverage centre $centre

    lassign [lindex $intervals 0] low high
    foreach band [lrange $intervals 1 end] {
        lassign $band next_low next_high
        if {$next_low > $high} {
            if {$centre >= $low && $centre <= $high} {
                break
            }
            set low $next_low
        }
        if {$next_high > $high} {
            set high $next_high
        }
    }
    if {$centre >= $low && $centre <= $high} {
        return [list $low $high]
    }
    return [list $centre $centre]
}

proc ::fenring::measure::overlap_pct {bands} {
    set intervals [check_bands overlap_pct $bands]
    if {[llength $intervals] < 2} {
        error "overlap_pct: too few bands ([llength $intervals] given, at least 2 needed)"
    }
    set worst ""
    set code 0
    foreach lower [lrange $intervals 0 end-1] upper [lrange $intervals 1 end] {
        lassign $lower low high
        lassign $upper next_low next_high
        set overlap [expr {min($high, $next_high) - max($low, $next_low)}]
        set span [expr {max($high - $low, $next_high - $next_low)}]
        if {$span <= 0} {
            error "overlap_pct: bands $code and [expr {$code + 1}] both have zero span"
        }
        set percent [expr {100.0 * $overlap / $span}]
        if {$worst eq "" || $percent < $worst} {
            set worst $percent
        }
        incr code
    }
    return $worst
}

proc ::fenring::measure::interp_x {xs ys y} {
    if {[llength $xs] != [llength $ys]} {
        error "interp_x: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        error "interp_x: too few points ([llength $xs] given, at least 2 needed)"
    }
    check_numbers interp_x "x value" $xs
    check_numbers interp_x "y value" $ys
    check_number interp_x target $y

    # x strictly monotonic, y monotonic with flat runs allowed
    set x_sense [expr {[lindex $xs 1] > [lindex $xs 0] ? 1 : -1}]
    set y_sense [expr {[lindex $ys end] > [lindex $ys 0] ? 1 : -1}]
    if {[lindex $ys end] == [lindex $ys 0]} {
        error "interp_x: curve is flat or not monotonic (first and last y are both [lindex $ys 0])"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {([lindex $xs $i] - [lindex $xs $i-1]) * $x_sense <= 0} {
            error "interp_x: x values are not strictly monotonic at index $i"
        }
        if {([lindex $ys $i] - [lindex $ys $i-1]) * $y_sense < 0} {
            error "interp_x: curve is not monotonic at index $i"
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$y < $low || $y > $high} {
        error "interp_x: $y lies outside the sampled range $low to $high"
    }

    set hits [lsearch -all -exact -real $ys $y]
    if {[llength $hits] > 1} {
        error "interp_x: $y is reached on a flat run from x = [lindex $xs [lindex $hits 0]] to [lindex $xs [lindex $hits end]]"
    }
    if {[llength $hits] == 1} {
        return [lindex $xs [lindex $hits 0]]
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set y0 [lindex $ys $i-1]
        set y1 [lindex $ys $i]
        if {($y - $y0) * ($y - $y1) < 0} {
            set x0 [lindex $xs $i-1]
            return [expr {$x0 + ([lindex $xs $i] - $x0) * ($y - $y0) / double($y1 - $y0)}]
        }
    }
    error "interp_x: $y not bracketed by the samples"
}

# slope of a tuning curve from two points {voltage frequency} about a lock, in either
# order, and the voltage where their chord meets the target; a curve that does not rise
# between them fails
proc ::fenring::measure::local_slope {points target} {
    if {[llength $points] != 2} {
        error "local_slope: two points needed, not [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "local_slope: a point is a voltage and a frequency, not '$point'"
        }
        lassign $point voltage frequency
        check_number local_slope voltage $voltage
        check_number local_slope frequency $frequency
        if {$frequency <= 0} {
            error "local_slope: frequency $frequency at $voltage V is not positive"
        }
    }
    check_number local_slope target $target
    lassign [lsort -real -index 0 $points] lower upper
    lassign $lower v0 f0
    lassign $upper v1 f1
    if {$v1 == $v0} {
        error "local_slope: both points are at $v0 V"
    }
    if {$f1 <= $f0} {
        error "local_slope: the curve does not rise from $v0 to $v1 V ($f0 and $f1 Hz)"
    }
    set slope [expr {($f1 - $f0) / double($v1 - $v0)}]
    return [list $slope [expr {$v0 + ($target - $f0) / $slope}]]
}

proc ::fenring::measure::worst_of {values mode} {
    if {$mode ni {min max}} {
        error "worst_of: mode must be min or max, not '$mode'"
    }
    if {![llength $values]} {
        error "worst_of: no values given"
    }
    check_numbers worst_of value $values
    return [tcl::mathfunc::$mode {*}$values]
}

# rising and then falling crossings of each wave strictly inside a window, as a list of
# lists in the order of the waves
proc ::fenring::measure::window_edges {times waves threshold from to} {
    if {$to <= $from} {
        error "window_edges: the window ends at $to, not after its start $from"
    }
    set result {}
    foreach wave $waves {
        foreach direction {rise fall} {
            set kept {}
            foreach time [edges $times $wave $threshold $direction] {
                if {$time > $from && $time < $to} {
                    lappend kept $time
                }
            }
            lappend result $kept
        }
    }
    return $result
}
