package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl crossings.tcl]

set limits_text {
kind = "models"

[[corner]]
name = "ss"
temp = 125

[[spec]]
name = "range_low"
figure = "vco.cover_low_ghz"
max = 4.0
unit = "GHz"
about = "lowest frequency"

[[spec]]
name = "drift_low"
figure = "drift.vctrl_low_v"
min = 0.15
unit = "V"
corners = ["ss", "ff"]

[[spec]]
name = "window"
figure = "drift.vctrl_v"
min = 0.15
max = 0.55
unit = "V"
}

proc row {name} {
    return [dict get [fenring::crossings::limits $::limits_text] $name]
}

# limits

test crossings-limits-read {rows of the limits file with their bounds} -body {
    set rows [fenring::crossings::limits $limits_text]
    list [dict keys $rows] [dict get $rows range_low max] [dict get $rows drift_low min] [dict get $rows drift_low figure]
} -result {{range_low drift_low window} 4.0 0.15 drift.vctrl_low_v}

test crossings-limits-garbled {a bound that is not a number fails} -body {
    fenring::crossings::limits "\[\[spec\]\]\nname = \"spur\"\nfigure = \"pump.spur_dbc\"\nmax = -3 5\n"
} -returnCodes error -match glob -result {*max is not a number*}

test crossings-limits-no-figure {a row without its figure fails} -body {
    fenring::crossings::limits "\[\[spec\]\]\nname = \"spur\"\nmax = -35\n"
} -returnCodes error -result {row spur has no figure}

# printed figures

test crossings-printed {name = value lines, repeats kept in order} -body {
    fenring::crossings::printed "band  3  4.1 4.2 GHz\ncover_low_ghz = 3.7510\nx = 1\n  x = 2 \nN 20: band 13\n"
} -result {cover_low_ghz 3.7510 x {1 2}}

# judgement: known answers

test crossings-judge-max-met {a lone max met, with its margin} -body {
    set judgement [fenring::crossings::judge [row range_low] [dict create cover_low_ghz 3.75]]
    list [dict get $judgement status] [format %.3f [dict get $judgement margin]]
} -result {met 0.250}

test crossings-judge-max-missed {a lone max missed, negative margin} -body {
    set judgement [fenring::crossings::judge [row range_low] [dict create cover_low_ghz 4.5]]
    list [dict get $judgement status] [format %.3f [dict get $judgement margin]]
} -result {missed -0.500}

test crossings-judge-min-sign {a min row: above the bound is met, below missed} -body {
    list [dict get [fenring::crossings::judge [row drift_low] [dict create vctrl_low_v 0.20]] status] \
        [dict get [fenring::crossings::judge [row drift_low] [dict create vctrl_low_v 0.10]] status] \
        [format %.3f [dict get [fenring::crossings::judge [row drift_low] [dict create vctrl_low_v 0.10]] margin]]
} -result {met missed -0.050}

test crossings-judge-window {both bounds: the nearer one sets the margin} -body {
    list [format %.3f [dict get [fenring::crossings::judge [row window] [dict create vctrl_v 0.50]] margin]] \
        [format %.3f [dict get [fenring::crossings::judge [row window] [dict create vctrl_v 0.20]] margin]]
} -result {0.050 0.050}

test crossings-judge-edge {a figure on the bound is met} -body {
    dict get [fenring::crossings::judge [row range_low] [dict create cover_low_ghz 4.0]] status
} -result met

# a worst is picked among repeated values and among rows, in both orders

test crossings-judge-worst-first {the missing value first} -body {
    set judgement [fenring::crossings::judge [row range_low] [dict create cover_low_ghz {4.2 3.9}]]
    list [dict get $judgement status] [dict get $judgement value]
} -result {missed 4.2}

test crossings-judge-worst-last {the missing value last} -body {
    set judgement [fenring::crossings::judge [row range_low] [dict create cover_low_ghz {3.9 4.2}]]
    list [dict get $judgement status] [dict get $judgement value]
} -result {missed 4.2}

test crossings-worst-both-orders {the least margin of two rows, in either order} -body {
    set met [dict create status met margin 0.3 row a]
    set missed [dict create status missed margin -0.1 row b]
    set close [dict create status met margin 0.1 row c]
    list [dict get [fenring::crossings::worst [list $met $missed]] row] \
        [dict get [fenring::crossings::worst [list $missed $met]] row] \
        [dict get [fenring::crossings::worst [list $met $close]] row] \
        [dict get [fenring::crossings::worst [list $close $met]] row]
} -result {b b c c}

test crossings-worst-no-figure {no figure outranks a miss, in either order} -body {
    set missed [dict create status missed margin -5 row b]
    set none [dict create status "no figure" reason x row n]
    list [dict get [fenring::crossings::worst [list $missed $none]] row] \
        [dict get [fenring::crossings::worst [list $none $missed]] row]
} -result {n n}

# a missing or garbled figure fails

test crossings-judge-missing {a figure not printed is no figure, never a zero} -body {
    set judgement [fenring::crossings::judge [row range_low] [dict create cover_high_ghz 6.2]]
    list [dict get $judgement status] [dict exists $judgement value]
} -result {{no figure} 0}

test crossings-judge-garbled {a value that is not a number is no figure} -body {
    dict get [fenring::crossings::judge [row range_low] [dict create cover_low_ghz 3.7x]] status
} -result {no figure}

test crossings-judge-nan {nan is no figure} -body {
    dict get [fenring::crossings::judge [row drift_low] [dict create vctrl_low_v nan]] status
} -result {no figure}

test crossings-judge-empty {an empty value is no figure} -body {
    dict get [fenring::crossings::judge [row drift_low] [fenring::crossings::printed "vctrl_low_v =\n"]] status
} -result {no figure}

test crossings-judge-garbled-repeat {one garbled value among good ones is no figure} -body {
    dict get [fenring::crossings::judge [row range_low] [dict create cover_low_ghz {3.7 abc}]] status
} -result {no figure}

# failure reasons and times

test crossings-reason-errors {the last error lines are the reason} -body {
    fenring::crossings::reason "band 1\nngspice run failed (a.log): Error: x\nmore\npump bench failed: a seed was not in lock\n"
} -result {ngspice run failed (a.log): Error: x / pump bench failed: a seed was not in lock}

test crossings-reason-quiet {without an error line, the last lines} -body {
    fenring::crossings::reason "one\n\ntwo\nthree\n"
} -result {two / three}

test crossings-reason-empty {an empty log says so} -body {
    fenring::crossings::reason "\n"
} -result {nothing was printed}

test crossings-child-seconds {children's user and system time from sh's times} -body {
    fenring::crossings::child_seconds "0m0.010s 0m0.002s\n2m3.500s 0m1.500s\n"
} -result 125.0

test crossings-child-seconds-garbled {a times line not understood fails} -body {
    fenring::crossings::child_seconds "0m0.010s 0m0.002s\nsoon\n"
} -returnCodes error -match glob -result {times line not understood*}

cleanupTests
