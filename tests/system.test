package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl system.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# flag waveform sampled every 1 ns: {time level} pairs where it changes
proc flag {changes stop} {
    set times {}
    set values {}
    set level 0
    for {set step 0} {$step * 1e-9 <= $stop} {incr step} {
        set time [expr {$step * 1e-9}]
        foreach change $changes {
            if {abs([lindex $change 0] - $time) < 1e-13} {
                set level [lindex $change 1]
            }
        }
        lappend times $time
        lappend values $level
    }
    return [list $times $values]
}

# lock time

test lock-time-known {the flag rises at 3.5 us, reset released at 7 ns} -body {
    lassign [flag {{3.5e-6 1}} 5e-6] times values
    near [fenring::system::lock_time $times $values 7e-9] 3.493e-6 1.1e-9
} -result 1

test lock-time-first-rise {the first of two rises counts} -body {
    lassign [flag {{2e-6 1} {3e-6 0} {4e-6 1}} 5e-6] times values
    near [fenring::system::lock_time $times $values 0] 2e-6 1.1e-9
} -result 1

test lock-time-never {a flag that never rises fails} -body {
    lassign [flag {} 1e-6] times values
    fenring::system::lock_time $times $values 7e-9
} -returnCodes error -match glob -result {*never rises*}

test lock-time-garbled {a value that is no number fails} -body {
    fenring::system::lock_time {0 1e-9 2e-9} {0 x 1} 0
} -returnCodes error -match glob -result {*not a number*}

# drops

test drops-two {rise, fall, rise, fall gives two drops} -body {
    lassign [flag {{1e-6 1} {2e-6 0} {3e-6 1} {4e-6 0}} 5e-6] times values
    fenring::system::lock_drops $times $values
} -result 2

test drops-fall-first {a fall before the first rise is no drop} -body {
    lassign [flag {{0 1} {1e-6 0} {2e-6 1} {3e-6 0}} 5e-6] times values
    fenring::system::lock_drops $times $values
} -result 1

test drops-none {a flag that rises and stays gives none} -body {
    lassign [flag {{1e-6 1}} 5e-6] times values
    fenring::system::lock_drops $times $values
} -result 0

test drops-time-backward {time running backward fails} -body {
    fenring::system::lock_drops {0 2e-9 1e-9} {0 1 0}
} -returnCodes error -match glob -result {*does not follow*}

test drops-lengths {unequal columns fail} -body {
    fenring::system::lock_drops {0 1e-9 2e-9} {0 1}
} -returnCodes error -match glob -result {*times against*}

# window margin

proc ramp {from to} {
    set times {}
    set values {}
    for {set step 0} {$step <= 100} {incr step} {
        lappend times [expr {$step * 1e-7}]
        lappend values [expr {$from + ($to - $from) * $step / 100.0}]
    }
    return [list $times $values]
}

test margin-inside {vctrl from 0.25 to 0.45 V stays 100 mV inside} -body {
    lassign [ramp 0.25 0.45] times values
    near [fenring::system::window_margin $times $values 0 1e-5 0.15 0.55] 0.100 1e-9
} -result 1

test margin-low-end {vctrl down to 0.14 V is 10 mV outside} -body {
    lassign [ramp 0.40 0.14] times values
    near [fenring::system::window_margin $times $values 0 1e-5 0.15 0.55] -0.010 1e-9
} -result 1

test margin-high-end {vctrl up to 0.57 V is 20 mV outside} -body {
    lassign [ramp 0.30 0.57] times values
    near [fenring::system::window_margin $times $values 0 1e-5 0.15 0.55] -0.020 1e-9
} -result 1

test margin-both-orders {the nearer end counts whichever comes first} -body {
    set result {}
    foreach pair {{0.17 0.50} {0.50 0.17} {0.20 0.53} {0.53 0.20}} {
        lassign [ramp {*}$pair] times values
        lappend result [format %.3f [fenring::system::window_margin $times $values 0 1e-5 0.15 0.55]]
    }
    set result
} -result {0.020 0.020 0.020 0.020}

test margin-interval {samples outside the interval are not judged} -body {
    lassign [ramp 0.10 0.50] times values
    near [fenring::system::window_margin $times $values 5e-6 1e-5 0.15 0.55] 0.050 1e-9
} -result 1

test margin-empty {an interval without samples fails} -body {
    fenring::system::window_margin {0 1e-9} {0.3 0.3} 5e-9 6e-9 0.15 0.55
} -returnCodes error -match glob -result {*no sample*}

test margin-garbled {a vctrl value that is no number fails} -body {
    fenring::system::window_margin {0 1e-9 2e-9} {0.3 nan 0.3} 0 2e-9 0.15 0.55
} -returnCodes error -match glob -result {*not a number*}

# table writer

test table-known {two rows in GHz with their source} -body {
    fenring::system::table_text {{8 -40 0.35 5.0123e9 measured} {15 125 0.6 9.87654e9 filled}}
} -result "# band  temp_c  vctrl_v  freq_ghz  source
8       -40.0   0.3500    5.0123  measured
15      125.0   0.6000    9.8765  filled
"

test table-bad-band {band 16 fails} -body {
    fenring::system::table_text {{16 25 0.35 5e9 measured}}
} -returnCodes error -match glob -result {*not 0 to 15*}

test table-missing-field {a row without its source fails} -body {
    fenring::system::table_text {{8 25 0.35 5e9}}
} -returnCodes error -match glob -result {*needs band*}

test table-garbled-frequency {a frequency that is no number fails} -body {
    fenring::system::table_text {{8 25 0.35 5.0eGHz measured}}
} -returnCodes error -match glob -result {*not a number*}

test table-unknown-source {a source other than measured or filled fails} -body {
    fenring::system::table_text {{8 25 0.35 5e9 guessed}}
} -returnCodes error -match glob -result {*not measured, filled or estimated*}

test table-empty {an empty table fails} -body {
    fenring::system::table_text {}
} -returnCodes error -match glob -result {*no rows*}

# fits and interpolation

test cubic-known {a cubic through five points is recovered} -body {
    set voltages {0.10 0.20 0.35 0.50 0.60}
    set frequencies [lmap v $voltages {expr {5e9 + 3e9 * ($v - 0.35) - 2e9 * ($v - 0.35) ** 2 + 1e9 * ($v - 0.35) ** 3}}]
    set fit [fenring::system::fit_cubic $voltages $frequencies 0.35]
    lmap value $fit expected {5e9 3e9 -2e9 1e9} {near $value $expected 1e3}
} -result {1 1 1 1}

test cubic-too-few {three points fail} -body {
    fenring::system::fit_cubic {0.1 0.2 0.3} {1 2 3} 0.35
} -returnCodes error -match glob -result {*at least 4*}

test grid-between {half-way between 42.5 and 85 C} -body {
    fenring::system::on_grid {-40 0 42.5 85 125} {1 2 3 5 4} 63.75
} -result 4.0

test grid-clamped {both ends are held outside the grid} -body {
    list [fenring::system::on_grid {-40 0 42.5 85 125} {1 2 3 5 4} -60] \
        [fenring::system::on_grid {-40 0 42.5 85 125} {1 2 3 5 4} 150]
} -result {1 4}

test grid-not-increasing {a grid out of order fails} -body {
    fenring::system::on_grid {-40 42.5 0} {1 2 3} 10
} -returnCodes error -match glob -result {*not increasing*}

# pump and bus sources

test code-pwl-count {fifteen currents fail} -body {
    fenring::system::code_pwl [lrepeat 15 30e-6]
} -returnCodes error -match glob -result {*16 currents*}

test code-pwl-negative {a negative current fails} -body {
    fenring::system::code_pwl [list -1e-6 {*}[lrepeat 15 30e-6]]
} -returnCodes error -match glob -result {*not positive*}

test code-currents-geometric {codes between measured ones follow the geometric step} -body {
    set measured [dict create 0 {up 20e-6 dn 21e-6} 15 {up 50e-6 dn 52.5e-6}]
    set currents [fenring::system::code_currents $measured up]
    list [llength $currents] [near [lindex $currents 0] 20e-6 1e-12] \
        [near [lindex $currents 5] [expr {20e-6 * pow(2.5, 5 / 15.0)}] 1e-12] [near [lindex $currents 15] 50e-6 1e-12]
} -result {16 1 1 1}

test bus-known {one write to NDIV, most significant bit first} -body {
    fenring::system::bus_source 7e-9 {{11e-9 1 24}}
} -result "0.000000e+00 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s
7.000000e-09 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s
1.100000e-08 1s 1s 0s 0s 1s 0s 0s 0s 1s 1s 0s 0s 0s
1.500000e-08 1s 0s 0s 0s 1s 0s 0s 0s 1s 1s 0s 0s 0s
"

test bus-before-release {a write during reset fails} -body {
    fenring::system::bus_source 7e-9 {{5e-9 1 24}}
} -returnCodes error -match glob -result {*before the reset release*}

# d_cosim bit order read-back

proc levels {p band trim} {
    set columns {}
    foreach bit {3 2 1 0} {
        lappend columns [list [expr {($p >> $bit) & 1}]]
    }
    for {set unit 14} {$unit >= 0} {incr unit -1} {
        lappend columns [list [expr {$band < 15 - $unit}]]
    }
    foreach bit {3 2 1 0} {
        lappend columns [list [expr {($trim >> $bit) & 1}]]
    }
    foreach other {1 2 3 4 5 6 7 8} {
        lappend columns 0
    }
    foreach bit {3 2 1 0} {
        lappend columns [list [expr {((15 - $band) >> $bit) & 1}]]
    }
    return $columns
}

test order-known {p 6, band 5, trim 11 and ten units read back} -body {
    set values [fenring::system::order_values {0} [levels 6 5 11] 0]
    list [dict get $values p] [dict get $values band] [dict get $values trim] [dict get $values count]
} -result {6 5 11 10}

test order-no-count {levels without the count of units fail} -body {
    fenring::system::order_values {0} [lrange [levels 6 5 11] 0 30] 0
} -returnCodes error -match glob -result {*31 columns, 35 needed*}

test nodes-order {the ports in vlnggen's order give their nodes in that order} -body {
    set nodes [fenring::system::output_nodes {{band_count 3 0} {pins_out 30 0}}]
    list [llength $nodes] [lrange $nodes 0 4] [lindex $nodes end]
} -result {35 {count3 count2 count1 count0 p3} mon_flag}

test nodes-width {a count port of the wrong width fails} -body {
    fenring::system::output_nodes {{pins_out 30 0} {band_count 4 0}}
} -returnCodes error -match glob -result {*not one of the wrapper's*}

test ports-list {vlnggen's port list read in its order} -body {
    set dir [makeDirectory logic_ports]
    file mkdir [file join $dir fenring_cosim_obj_dir]
    set channel [open [file join $dir fenring_cosim_obj_dir outputs.h] w]
    puts $channel "/* Generated code: do not edit. */\nVL_DATA(8,band_count,3,0)\nVL_DATA(,pins_out,30,0)"
    close $channel
    fenring::system::logic_ports [file join $dir fenring_cosim.so]
} -result {{band_count 3 0} {pins_out 30 0}}

test ports-missing-count {a port list without band_count fails} -body {
    set dir [makeDirectory logic_ports_old]
    file mkdir [file join $dir fenring_cosim_obj_dir]
    set channel [open [file join $dir fenring_cosim_obj_dir outputs.h] w]
    puts $channel "VL_DATA(,pins_out,30,0)"
    close $channel
    fenring::system::logic_ports [file join $dir fenring_cosim.so]
} -returnCodes error -match glob -result {*not pins_out and band_count*}

test order-reversed-band {a thermometer read in the wrong order fails} -body {
    set columns [levels 6 5 11]
    set columns [list {*}[lrange $columns 0 3] {*}[lreverse [lrange $columns 4 18]] {*}[lrange $columns 19 end]]
    fenring::system::order_values {0} $columns 0
} -returnCodes error -match glob -result {*no thermometer*}

# ring model: the clock of a known table, compiled and run

test ring-va-missing-band {a table without band 7 fails} -body {
    set table [dict create]
    for {set band 0} {$band < 16} {incr band} {
        if {$band != 7} {
            dict set table $band [lrepeat 5 {5e9 3e9 0 0}]
        }
    }
    fenring::system::ring_va $table 0.35
} -returnCodes error -match glob -result {*band 7 missing*}

test ring-va-known {band 9, 0.45 V, 63.75 C and N = 21 give the table's frequency divided by N and by 16} -body {
    # f = (4 + 0.1 band + 0.05 index) GHz + 2 GHz/V above mid-window, index of the temperature;
    # 63.75 C lies half-way between indices 2 and 3, so 4.9 + 0.125 + 0.2 = 5.225 GHz
    set table [dict create]
    for {set band 0} {$band < 16} {incr band} {
        set list {}
        for {set index 0} {$index < 5} {incr index} {
            lappend list [list [expr {(4.0 + 0.1 * $band + 0.05 * $index) * 1e9}] 2e9 0 0]
        }
        dict set table $band $list
    }
    set dir [makeDirectory ring_model]
    set channel [open [file join $dir ring.va] w]
    puts $channel [fenring::system::ring_va $table 0.35]
    close $channel
    exec openvaf [file join $dir ring.va] -o [file join $dir ring.osdi] 2>@1

    # band 9 is six units on (0110) and N = 21 is p = 5 (0101), which read reversed
    # would be band 6 and N = 26
    set levels ""
    foreach bit {3 2 1 0} {
        append levels "vc$bit c$bit 0 [expr {(6 >> $bit) & 1}]\n"
        append levels "vp$bit p$bit 0 [expr {(5 >> $bit) & 1}]\n"
    }
    set channel [open [file join $dir ring.sp] w]
    puts $channel "* ring model known answer
.model ring fenring_ring level=1 fnom=5e9 rout=1e3 cstate=1e-12
vctrl vctrl 0 0.45
vtemp temp 0 0.6375
$levels
Nring vctrl temp c3 c2 c1 c0 p3 p2 p1 p0 fdiv mon phase divided 0 ring
cfdiv fdiv 0 1p
rmon mon 0 1meg
.ic v(phase)=0 v(divided)=0
.options method=trap
.control
set num_threads=1
pre_osdi [file join $dir ring.osdi]
tran 1p 41n 0 5p uic
wrdata [file join $dir clock.txt] v(fdiv) v(mon)
echo run_complete
.endc
.end"
    close $channel
    exec ngspice -b [file join $dir ring.sp] -o [file join $dir ring.log]
    lassign [fenring::measure::read_wrdata [file join $dir clock.txt] 2] times fdiv mon
    set divided [fenring::measure::frequency [fenring::measure::edges $times $fdiv 0.5 rise]]
    set monitor [fenring::measure::frequency [fenring::measure::edges $times $mon 0.5 rise]]
    list [near $divided [expr {5.225e9 / 21}] 0.1e6] [near $monitor [expr {5.225e9 / 16}] 0.3e6]
} -result {1 1}

# jobs

test jobs-status {a failing job reports its status and output} -body {
    set results [fenring::system::run_jobs {{sh -c "echo first"} {sh -c "echo second; exit 3"}} 2]
    list [lindex [dict get $results 0] 0] [string trim [lindex [dict get $results 0] 1]] [lindex [dict get $results 1] 0]
} -result {0 first 1}

test jobs-limit {a limit of zero fails} -body {
    fenring::system::run_jobs {{true}} 0
} -returnCodes error -match glob -result {*positive integer*}

test jobs-priority {the higher priority starts first, ties in order} -body {
    set order {}
    proc note {name status output} {
        lappend ::order $name
        return {}
    }
    fenring::system::run_queue {{low 1 true} {first 5 true} {second 5 true}} 1 note
    set order
} -result {first second low}

test jobs-added {a job added on completion runs, and its own additions too} -body {
    set order {}
    proc chain {name status output} {
        lappend ::order $name
        switch -- $name {
            start {return {{middle 0 true}}}
            middle {return {{end 9 true}}}
        }
        return {}
    }
    set results [fenring::system::run_queue {{start 0 true} {other 0 true}} 1 chain]
    list $order [lsort [dict keys $results]]
} -result {{start other middle end} {end middle other start}}

test jobs-stop-after-failure {after a failure no further job starts} -body {
    set results [fenring::system::run_queue {{bad 2 {sh -c "exit 1"}} {later 1 true}} 1]
    list [dict keys $results] [lindex [dict get $results bad] 0]
} -result {bad 1}

test jobs-callback-error {an error of the completion call fails its job} -body {
    proc broken {name status output} {
        error "no result file"
    }
    set results [fenring::system::run_queue {{only 0 true}} 1 broken]
    lassign [dict get $results only] status output
    list $status [string match "*no result file*" $output]
} -result {1 1}

test jobs-twice {a name used twice fails} -body {
    fenring::system::run_queue {{same 0 true} {same 0 true}} 1
} -returnCodes error -match glob -result {*used twice*}

# band estimates and coverage

test geometric-known {2 GHz to 8 GHz in fifteen equal ratios} -body {
    set bands [fenring::system::geometric_bands 2e9 8e9]
    list [llength $bands] [near [lindex $bands 0] 2e9 1] [near [lindex $bands 15] 8e9 1] \
        [near [lindex $bands 5] [expr {2e9 * pow(4.0, 1.0 / 3.0)}] 1] [expr {[lindex $bands 9] < [lindex $bands 10]}]
} -result {16 1 1 1 1}

test geometric-garbled {a frequency that is no number fails} -body {
    fenring::system::geometric_bands 2e9 eightGHz
} -returnCodes error -match glob -result {*not a number*}

test geometric-negative {a negative frequency fails} -body {
    fenring::system::geometric_bands -2e9 8e9
} -returnCodes error -match glob -result {*not positive*}

test brackets-between {25 C weighs 0 and 42.5 C} -body {
    fenring::system::brackets {-40 0 42.5 85 125} 25
} -result {0 42.5}

test brackets-on-point {85 C weighs itself only} -body {
    fenring::system::brackets {-40 0 42.5 85 125} 85.0000001
} -result 85

test brackets-ends {both ends and beyond weigh the end point} -body {
    list [fenring::system::brackets {-40 0 42.5 85 125} -40] [fenring::system::brackets {-40 0 42.5 85 125} 130]
} -result {-40 125}

test visits-unmeasured {band 9 at 25 C needs 0 and 42.5 C; 42.5 C lacks it} -body {
    set measured [dict create -40 {0 15} 0 {0 8 9 15} 42.5 {0 8 15} 85 {0 15} 125 {0 15}]
    fenring::system::unmeasured_visits {0 1e-9 2e-9 3e-9} {8 8.5 9 9} {25 25 25 25} $measured {-40 0 42.5 85 125}
} -result {{9 42.5}}

test visits-covered {a ramp in a band measured everywhere passes} -body {
    set measured [dict create -40 {0 6 15} 0 {6} 42.5 {6} 85 {6} 125 {0 6 15}]
    fenring::system::unmeasured_visits {0 1e-9 2e-9 3e-9} {6 6 6 6} {-40 0 100 125} $measured {-40 0 42.5 85 125}
} -result {}

test visits-both-orders {the ramp down finds band 7 at 125 C as the ramp up does} -body {
    set measured [dict create -40 {7} 0 {7} 42.5 {7} 85 {7} 125 {6}]
    list [fenring::system::unmeasured_visits {0 1e-9 2e-9} {7 7 7} {-40 42.5 125} $measured {-40 0 42.5 85 125}] \
        [fenring::system::unmeasured_visits {0 1e-9 2e-9} {7 7 7} {125 42.5 -40} $measured {-40 0 42.5 85 125}]
} -result {{{7 125}} {{7 125}}}

test visits-garbled {a band value that is no number fails} -body {
    fenring::system::unmeasured_visits {0 1e-9} {6 six} {25 25} {} {-40 125}
} -returnCodes error -match glob -result {*not a number*}

# band choice and the sweeps it needs

proc geometric_table {low high} {
    set mids [dict create]
    foreach temperature {-40 0 42.5 85 125} {
        set band 0
        foreach frequency [fenring::system::geometric_bands $low $high] {
            dict set mids $temperature $band $frequency
            incr band
        }
    }
    return $mids
}

test choose-known {4 and 6 GHz on bands 2.2 to 9.97 GHz pick bands 6 and 10} -body {
    fenring::system::choose [geometric_table 2.2e9 9.97e9] {-40 25 125} {{4.0e9 16} {6.0e9 24}}
} -result {{6 10} {4 5 6 7 8 9 10 11 12}}

test choose-neighbour {a neighbour within 1/128 of the target is chosen too, from either side} -body {
    # band 6 at 4.02 GHz and band 7 at 3.99 GHz in one order, swapped in the other
    set mids [geometric_table 2.2e9 9.97e9]
    foreach temperature {-40 0 42.5 85 125} {
        dict set mids $temperature 6 3.99e9
        dict set mids $temperature 7 4.02e9
    }
    set first [lindex [fenring::system::choose $mids {25} {{4.0e9 16}}] 0]
    foreach temperature {-40 0 42.5 85 125} {
        dict set mids $temperature 6 3.97e9
        dict set mids $temperature 7 4.0e9
    }
    list $first [lindex [fenring::system::choose $mids {25} {{4.0e9 16}}] 0]
} -result {{6 7} {6 7}}

test full-mids-estimate {unmeasured bands take the geometric estimate, measured ones stay} -body {
    set measured [dict create]
    foreach temperature {-40 0 42.5 85 125} {
        dict set measured $temperature 0 2e9
        dict set measured $temperature 15 8e9
    }
    dict set measured 0 5 3.5e9
    set mids [fenring::system::full_mids $measured]
    list [dict get $mids 0 5] [near [dict get $mids 42.5 5] [expr {2e9 * pow(4.0, 1.0 / 3.0)}] 1]
} -result {3.5e9 1}

test full-mids-no-end {a temperature without band 15 fails} -body {
    set measured [dict create]
    foreach temperature {-40 0 42.5 85 125} {
        dict set measured $temperature 0 2e9
        dict set measured $temperature 15 8e9
    }
    dict unset measured 85 15
    fenring::system::full_mids $measured
} -returnCodes error -match glob -result {*not measured at 85 C*}

test missing-mids-known {read bands around 25 C and at the ends, chosen bands everywhere} -body {
    set measured [dict create -40 {0 1 15 1 6 1} 0 {0 1 15 1} 42.5 {0 1 15 1} 85 {0 1 15 1} 125 {0 1 15 1 6 1 7 1}]
    fenring::system::missing_mids $measured {6} {6 7} {-40 25 125}
} -result {-40 7 0 {6 7} 42.5 {6 7} 85 6 125 {}}

test missing-curves-known {chosen bands without curves} -body {
    set curves [dict create -40 {6 x 10 x} 0 {6 x} 42.5 {} 85 {10 x} 125 {6 x 10 x}]
    fenring::system::missing_curves $curves {6 10}
} -result {-40 {} 0 10 42.5 {6 10} 85 6 125 {}}

cleanupTests
