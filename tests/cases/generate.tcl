#!/usr/bin/env tclsh
# writes the waveform cases of the measurement and divider tests into the folder given,
# by default this one; the pump cases come from their own tests

set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set folder [file normalize [lindex $argv 0]]
}
file mkdir $folder

proc write {name lines} {
    set channel [open [file join $::folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines ""]
    close $channel
}

# ngspice wrdata layout: a leading blank, two blanks between fields, a trailing blank
proc wrdata_line {args} {
    set text ""
    foreach value $args {
        append text [format " %.8e " $value]
    }
    return "$text\n"
}

# 5 GHz clock from 0 to 0.7 V, rising from 50 to 70 ps and falling from 150 to 170 ps of
# every period, sampled unevenly, with its inverse
proc clock_level {time} {
    set phase [expr {fmod($time, 200e-12)}]
    if {$phase < 50e-12} {
        return 0.0
    }
    if {$phase < 70e-12} {
        return [expr {0.7 * ($phase - 50e-12) / 20e-12}]
    }
    if {$phase < 150e-12} {
        return 0.7
    }
    if {$phase < 170e-12} {
        return [expr {0.7 - 0.7 * ($phase - 150e-12) / 20e-12}]
    }
    return 0.0
}

set lines {}
foreach picoseconds {0 30 55 58 63 70 100 140 152 157 166 175 200 230 251 260 268 290 340 355 360 371 400} {
    set time [expr {$picoseconds * 1e-12}]
    set level [clock_level $time]
    lappend lines [wrdata_line $time $level $time [expr {0.7 - $level}]]
}
write clock_5ghz_with_inverse.txt $lines

# a trace that touches the threshold and turns back, then crosses through it
set lines {}
set index 0
foreach value {0 0.2 0.35 0.2 0.35 0.35 0.5 0.7} {
    lappend lines [wrdata_line [expr {$index * 10e-12}] $value]
    incr index
}
write touch_then_cross.txt $lines

# divide by 4 at 10 GHz, 10 ps samples: the clock is high in the second half of each
# period, the output rises 20 ps after the clock and stays high for two clock periods,
# the supply draws 20 uA, and the sense current is 10 uA at each clock edge, positive on
# the rise
proc div4_line {index garbled} {
    set time [format %e [expr {$index * 10e-12}]]
    set clock [expr {$index % 10 >= 5 ? 0.7 : 0.0}]
    set out [expr {$index >= 7 && ($index - 7) % 40 < 20 ? 0.7 : 0.0}]
    set sense 0.0
    if {$index % 10 == 5} {
        set sense 1e-5
    } elseif {$index > 0 && $index % 10 == 0} {
        set sense -1e-5
    }
    set clock_field [format %e $clock]
    if {$garbled} {
        set clock_field 0.7x
    }
    return "$time $clock_field $time [format %e $out] $time [format %e -2e-5] $time [format %e $sense]\n"
}

foreach {name bad} {divcheck_div4.txt -1 divcheck_garbled.txt 56} {
    set lines {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend lines [div4_line $index [expr {$index == $bad}]]
    }
    write $name $lines
}

# malformed files, each with one fault that read_wrdata must name
write empty.txt {}
write single_sample.txt [list [wrdata_line 0 0]]
foreach {name second} {
    leading_zero_integer.txt {" 1.00000000e-11  010 \n"}
    nan_value.txt {" 1.00000000e-11  nan \n"}
    non_numeric_field.txt {" 1.00000000e-11  4.55000000e-0l \n"}
    truncated_exponent.txt {" 1.00000000e-11  3.50000000e-01 \n" " 2.00000000e-11  7.00000000e- \n"}
} {
    set lines [list [wrdata_line 0 0]]
    lappend lines {*}$second
    if {[llength $second] == 1} {
        lappend lines [wrdata_line 20e-12 0.7]
    }
    write $name $lines
}
write time_backward.txt [list [wrdata_line 0 0] [wrdata_line 20e-12 0.35] [wrdata_line 10e-12 0.7]]
write time_columns_differ.txt [list [wrdata_line 0 0 0 0.7] [wrdata_line 10e-12 0.35 11e-12 0.35] \
    [wrdata_line 20e-12 0.7 20e-12 0]]
write wrong_column_count.txt [list [wrdata_line 0 0 0 0.7] [wrdata_line 10e-12 0.35 10e-12 0.35] \
    [wrdata_line 20e-12 0.7 20e-12]]
