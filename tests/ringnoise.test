package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl ringnoise.tcl]
namespace path ::fenring::ringnoise
set cases [file join $here cases]

# numbers agree to a relative tolerance
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach wanted $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($got - $wanted) > $tolerance * max(abs($wanted), 1e-30)} {
            return 0
        }
    }
    return 1
}
proc close_to {expected actual} {
    within 1e-7 $expected $actual
}
proc close_to_2pct {expected actual} {
    within 0.02 $expected $actual
}
customMatch close close_to
customMatch close2 close_to_2pct

# 0.1 + 0.5 cos(2 pi x): dc 0.1, rms sqrt(0.01 + 0.125)
proc cosine {count {dc 0.1} {amplitude 0.5}} {
    set list {}
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {double($j) / $count}]
        lappend list [expr {$dc + $amplitude * cos(2.0 * acos(-1) * $x)}]
    }
    return $list
}
proc samples {values} {
    set list {}
    set count [llength $values]
    set j 0
    foreach value $values {
        lappend list [list [expr {double($j) / $count}] $value]
        incr j
    }
    return $list
}
proc flat {count value} {
    lrepeat $count $value
}

# sensitivity statistics

test isf_stats-cosine {a cosine sensitivity gives its dc and rms} -body {
    set stats [isf_stats [samples [cosine 24]]]
    list [dict get $stats dc] [dict get $stats rms]
} -match close -result [list 0.1 [expr {sqrt(0.135)}]]

test isf_stats-unordered {samples out of order and past one cycle give the same figures} -body {
    set list [samples [cosine 24]]
    set shuffled {}
    foreach index {5 17 0 23 11 2 8 14 20 1 3 4 6 7 9 10 12 13 15 16 18 19 21 22} {
        lassign [lindex $list $index] phase value
        lappend shuffled [list [expr {$phase + ($index % 3) - 1}] $value]
    }
    set stats [isf_stats $shuffled]
    list [dict get $stats dc] [dict get $stats rms]
} -match close -result [list 0.1 [expr {sqrt(0.135)}]]

test isf_stats-garbled {a sample that is no number fails} -body {
    isf_stats [lreplace [samples [cosine 8]] 3 3 {0.375 x}]
} -returnCodes error -match glob -result {*not a number*}

test isf_stats-too-few {three samples fail} -body {
    isf_stats {{0 1} {0.3 2} {0.6 1}}
} -returnCodes error -match glob -result {*at least 4*}

test resample-halfway {periodic interpolation wraps across the end of the cycle} -body {
    resample {{0.0 1.0} {0.25 2.0} {0.5 3.0} {0.75 4.0}} {0.125 0.875 1.25}
} -match close -result {1.5 2.5 2.0}

# combining with the noise

test source_levels-cosine {cosine sensitivity, white noise alike at every phase} -body {
    set levels [source_levels [cosine 24] 1e-14 [flat 24 1e-22] [flat 24 1e-22] [flat 24 1e-22]]
    list [dict get $levels white_dbc] [dict get $levels flicker_dbc]
} -match close -result {-87.67055963885205 -98.97389732380212}

test source_levels-dc-only {noise near dc alone meets only the dc of the sensitivity} -body {
    dict get [source_levels [cosine 24] 1e-14 [flat 24 4e-23] [flat 24 0.0] [flat 24 0.0]] white_dbc
} -match close -result -102.9532974105225

test source_levels-double-psd {doubling the noise current's PSD raises both parts by 3 dB} -body {
    set one [source_levels [cosine 24] 1e-14 [flat 24 1e-22] [flat 24 1e-22] [flat 24 3e-22]]
    set two [source_levels [cosine 24] 1e-14 [flat 24 2e-22] [flat 24 2e-22] [flat 24 6e-22]]
    list [expr {[dict get $two white_dbc] - [dict get $one white_dbc]}] \
        [expr {[dict get $two flicker_dbc] - [dict get $one flicker_dbc]}]
} -match close -result [list [expr {10 * log10(2)}] [expr {10 * log10(2)}]]

test source_levels-double-qmax {doubling qmax lowers both parts by 6 dB} -body {
    set one [source_levels [cosine 24] 1e-14 [flat 24 1e-22] [flat 24 1e-22] [flat 24 3e-22]]
    set two [source_levels [cosine 24] 2e-14 [flat 24 1e-22] [flat 24 1e-22] [flat 24 3e-22]]
    list [expr {[dict get $two white_dbc] - [dict get $one white_dbc]}] \
        [expr {[dict get $two flicker_dbc] - [dict get $one flicker_dbc]}]
} -match close -result [list [expr {-20 * log10(2)}] [expr {-20 * log10(2)}]]

test source_levels-modulated {noise on only where the sensitivity is high sees more than the average} -body {
    set gate {}
    foreach value [cosine 24 0.0 1.0] {
        lappend gate [expr {$value > 0 ? 1e-22 : 0.0}]
    }
    set on [dict get [source_levels [cosine 24 0.0 1.0] 1e-14 $gate $gate $gate] flicker_dbc]
    set off [dict get [source_levels [cosine 24 0.0 1.0] 1e-14 [flat 24 1e-22] [flat 24 1e-22] [flat 24 1e-22]] flicker_dbc]
    list [expr {$on > -100.0}] [expr {$off < -300.0}]
} -result {1 1}

test source_levels-length {lists of unequal length fail} -body {
    source_levels [cosine 24] 1e-14 [flat 23 1e-22] [flat 24 1e-22] [flat 24 1e-22]
} -returnCodes error -match glob -result {*24 sensitivity samples against 23*}

test source_levels-negative {a negative PSD fails} -body {
    source_levels [cosine 4] 1e-14 [flat 4 1e-22] [flat 4 -1e-22] [flat 4 1e-22]
} -returnCodes error -match glob -result {*negative PSD*}

test source_levels-qmax {a qmax of zero fails} -body {
    source_levels [cosine 4] 0 [flat 4 1e-22] [flat 4 1e-22] [flat 4 1e-22]
} -returnCodes error -match glob -result {*qmax must be positive*}

# levels, totals and the worst source

set two_sources {
    header {white_dbc -90.0 flicker_dbc -80.0}
    node {white_dbc -85.0 flicker_dbc -95.0}
}

test level-offsets {white falls 20 dB and flicker 30 dB a decade} -body {
    list [level {a {white_dbc -90.0 flicker_dbc -400}} 1e5] [level {a {white_dbc -400 flicker_dbc -90.0}} 1e5] \
        [level {a {white_dbc -90.0 flicker_dbc -90.0}} 1e6]
} -match close -result [list -70.0 -60.0 [expr {-90.0 + 10 * log10(2)}]]

test totals-sum {white and flicker sum apart} -body {
    totals {a {white_dbc -90.0 flicker_dbc -80.0} b {white_dbc -90.0 flicker_dbc -400}}
} -match close -result [list [expr {-90.0 + 10 * log10(2)}] -80.0]

test worst_source-first {the worst source is found in first place} -body {
    worst_source [dict create header {white_dbc -90.0 flicker_dbc -80.0} node {white_dbc -85.0 flicker_dbc -95.0}]
} -result header

test worst_source-second {the worst source is found in second place} -body {
    worst_source [dict create node {white_dbc -85.0 flicker_dbc -95.0} header {white_dbc -90.0 flicker_dbc -80.0}]
} -result header

test worst_source-missing {a source without its flicker level fails} -body {
    worst_source {header {white_dbc -90.0}}
} -returnCodes error -match glob -result {*lacks white_dbc or flicker_dbc*}

test worst_source-garbled {a level that is no number fails} -body {
    worst_source {header {white_dbc -90.0 flicker_dbc high}}
} -returnCodes error -match glob -result {*not a number*}

test worst_source-empty {no source fails} -body {
    worst_source {}
} -returnCodes error -match glob -result {*no noise sources*}

# bound and figure of merit

test thermal_bound-value {7.33 kT/P (f0/1 MHz)^2 at 1 mW, 6 GHz, 25 C} -body {
    thermal_bound 1e-3 6e9 25
} -match close -result [expr {10 * log10(7.33 * 1.380649e-23 * 298.15 / 1e-3 * 36e6)}]

test figure_of_merit-value {-L + 20 log(f0/df) - 10 log(P/1 mW)} -body {
    figure_of_merit -80.0 2e-3 6e9
} -match close -result [expr {80.0 + 20 * log10(6000) - 10 * log10(2)}]

# jitter in the loop

# a 1/f^2 level A at 1 MHz under |1-H|^2 integrates to A 1e12 2 pi^2 / (4 zeta wn)
proc white_jitter {level f0 bandwidth zeta} {
    set pi [expr {acos(-1)}]
    set stretch [expr {1.0 + 2.0 * $zeta * $zeta}]
    set natural [expr {2.0 * $pi * $bandwidth / sqrt($stretch + sqrt($stretch * $stretch + 1.0))}]
    set integral [expr {pow(10.0, $level / 10.0) * 1e12 * 2.0 * $pi * $pi / (4.0 * $zeta * $natural)}]
    return [expr {sqrt(2.0 * $integral) / (2.0 * $pi * $f0)}]
}

test loop_jitter-white {a 1/f^2 oscillator in a 1 MHz loop} -body {
    loop_jitter {ring {white_dbc -80.0 flicker_dbc -400}} 6e9 1e6
} -match close2 -result [white_jitter -80.0 6e9 1e6 0.707]

test loop_jitter-open {a loop far below the band leaves the open integral} -body {
    loop_jitter {ring {white_dbc -80.0 flicker_dbc -400}} 6e9 1.0 0.707 1e4 1e8
} -match close2 -result [expr {sqrt(2.0 * 1e-8 * 1e12 * (1.0 / 1e4 - 1.0 / 1e8)) / (2.0 * acos(-1) * 6e9)}]

test loop_jitter-bandwidth {doubling the bandwidth of a 1/f^2 oscillator cuts the jitter by sqrt(2)} -body {
    set one [loop_jitter {ring {white_dbc -80.0 flicker_dbc -400}} 6e9 2e6]
    set two [loop_jitter {ring {white_dbc -80.0 flicker_dbc -400}} 6e9 4e6]
    expr {$one / $two}
} -match close2 -result [expr {sqrt(2.0)}]

test loop_jitter-limits {an upper limit below the lower fails} -body {
    loop_jitter {ring {white_dbc -80.0 flicker_dbc -90}} 6e9 8e6 0.707 1e8 1e4
} -returnCodes error -match glob -result {*not above*}

# phase steps from crossings

# crossings every 100 ps of three kinds; kick 1 at 1030 ps delays by 0.5 ps, kick 2 at
# 2070 ps advances by 0.3 ps. Both runs share a slow drift that must cancel.
proc crossings {steps} {
    set result [dict create]
    foreach kind {a.rise a.fall b.rise} offset {10e-12 60e-12 43e-12} {
        set list {}
        for {set n 0} {$n < 40} {incr n} {
            set time [expr {$offset + $n * 100e-12 + 1e-15 * $n * $n}]
            foreach {kick shift} $steps {
                if {$time > $kick + 1e-12} {
                    set time [expr {$time + $shift}]
                }
            }
            lappend list $time
        }
        dict set result $kind $list
    }
    return $result
}
set kicks {{1030e-12 1e-16} {2070e-12 -1e-16}}

test kick_steps-known {steps and phases of two kicks against the unkicked run} -body {
    set fit [kick_steps [crossings {1030e-12 0.5e-12 2070e-12 -0.3e-12}] [crossings {}] $kicks a.rise 150e-12]
    concat [dict get $fit steps] [dict get $fit phases]
} -match close -result [list 0.5e-12 -0.3e-12 [expr {19.9 / 100.021}] [expr {59.6 / 100.041}]]

test kick_steps-sign {a delay for a positive charge is a negative sensitivity} -body {
    set fit [kick_steps [crossings {1030e-12 0.5e-12 2070e-12 -0.3e-12}] [crossings {}] $kicks a.rise 150e-12]
    set samples [isf_samples $fit $kicks 1e-14]
    list [lindex $samples 0 1] [lindex $samples 1 1]
} -match close2 -result [list [expr {-2 * acos(-1) * 0.005 * 100}] [expr {-2 * acos(-1) * 0.003 * 100}]]

test kick_steps-lost-crossing {a crossing lost in the kicked run fails} -body {
    set kicked [crossings {1030e-12 0.5e-12}]
    dict set kicked a.fall [lrange [dict get $kicked a.fall] 0 end-1]
    kick_steps $kicked [crossings {}] $kicks a.rise 150e-12
} -returnCodes error -match glob -result {*39 crossings of a.fall in the kicked run against 40*}

test kick_steps-settle {a settle time that leaves a segment empty fails} -body {
    kick_steps [crossings {}] [crossings {}] $kicks a.rise 1200e-12
} -returnCodes error -match glob -result {*after kick 1 keeps 0 crossings*}

test kick_steps-order {kicks out of time order fail} -body {
    kick_steps [crossings {}] [crossings {}] [lreverse $kicks] a.rise 150e-12
} -returnCodes error -match glob -result {*not in time order*}

# noise files

test read_noise-known {totals, flicker and the white part of each device} -body {
    set noise [read_noise [file join $cases ringnoise_noise.txt]]
    list [dict get $noise xring.np1 low] [dict get $noise xring.np1 high] \
        [dict get $noise xring.np1 flicker] [dict get $noise xbias.ntune_n low] [dict get $noise xbias.ntune_n flicker]
} -match close -result {2.5e-23 1.6e-23 9e-24 4e-24 1e-24}

test read_noise-devices {every device once, the parts left out} -body {
    lsort [dict keys [read_noise [file join $cases ringnoise_noise.txt]]]
} -result {xbias.ntune_n xring.np1}

test read_noise-garbled {a field that is no number fails} -body {
    read_noise [file join $cases ringnoise_noise_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read_noise-cut {a file without its second frequency fails} -body {
    read_noise [file join $cases ringnoise_noise_cut.txt]
} -returnCodes error -match glob -result {*2 lines, 3 expected*}

test read_noise-missing {a missing file fails} -body {
    read_noise [file join $cases no_such_noise.txt]
} -returnCodes error -match glob -result {*noise file missing*}

cleanupTests
