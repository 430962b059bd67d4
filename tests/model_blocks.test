package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl blocks.tcl]
set cases [file join $root tests cases]
set ss {name ss rscale 1.2 cscale 1.2 cwire 1.5e-16}
set ff {name ff rscale 0.8 cscale 0.8 cwire 1.5e-16}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * abs($expected)}]
}

proc values {dict} {
    return [list [near [dict get $dict r] [lindex $::expected 0]] [near [dict get $dict c1] [lindex $::expected 1]] \
        [near [dict get $dict c2] [lindex $::expected 2]]]
}

# numbers and values

test number-suffixes {spice suffixes scale the mantissa} -body {
    list [near [fenring::blocks::spice_number 6k] 6e3] [near [fenring::blocks::spice_number 30p] 30e-12] \
        [near [fenring::blocks::spice_number 1.5MEG] 1.5e6] [near [fenring::blocks::spice_number 2m] 2e-3] \
        [near [fenring::blocks::spice_number 1e-15] 1e-15] [near [fenring::blocks::spice_number 10pF] 10e-12]
} -result {1 1 1 1 1 1}

test number-garbled {a value that is not a number fails} -body {
    fenring::blocks::spice_number 6x2
} -returnCodes error -match glob -result {*not a spice number*}

test value-product {a braced product of a number and a parameter} -body {
    near [fenring::blocks::element_value {{30p*cscale}} {cscale 1.2}] 36e-12
} -result 1

# filter

test filter-ss {R and the capacitors at ss, found by their nodes} -body {
    set ::expected {7200 36e-12 1.2e-12}
    values [fenring::blocks::filter_values [file join $cases model_lpf.sp] $ss]
} -result {1 1 1}

test filter-ff {the passive spread moves every value} -body {
    set ::expected {4800 24e-12 0.8e-12}
    values [fenring::blocks::filter_values [file join $cases model_lpf.sp] $ff]
} -result {1 1 1}

test filter-swapped {capacitors on each other's node swap C1 and C2} -body {
    set ::expected {7200 1.2e-12 36e-12}
    values [fenring::blocks::filter_values [file join $cases model_lpf_swapped.sp] $ss]
} -result {1 1 1}

test filter-include {the filter is found through an include} -body {
    set ::expected {7200 36e-12 1.2e-12}
    values [fenring::blocks::filter_values [file join $cases model_lpf_include.sp] $ss]
} -result {1 1 1}

test filter-garbled {an unreadable value fails} -body {
    fenring::blocks::filter_values [file join $cases model_lpf_garbled.sp] $ss
} -returnCodes error -match glob -result {*is not a spice number*}

test filter-missing {a filter without C2 fails} -body {
    fenring::blocks::filter_values [file join $cases model_lpf_missing.sp] $ss
} -returnCodes error -result {the filter has no c2}

test filter-no-subckt {a netlist without the filter fails} -body {
    fenring::blocks::filter_values [file join $cases empty.txt] $ss
} -returnCodes error -match glob -result {no subcircuit lpf*}

# parallel jobs

test parallel-order {results come back in the order of the scripts} -body {
    fenring::blocks::parallel [list {after 300; puts "result: slow"} {puts "result: fast"} {puts "result: third"}] 2 \
        [file join [temporaryDirectory] jobs_order]
} -cleanup {
    file delete -force [file join [temporaryDirectory] jobs_order]
} -result {slow fast third}

test parallel-failure {a failing job fails the set} -body {
    fenring::blocks::parallel [list {puts "result: fine"} {exit 1}] 2 [file join [temporaryDirectory] jobs_fail]
} -cleanup {
    file delete -force [file join [temporaryDirectory] jobs_fail]
} -returnCodes error -match glob -result {job 1 *}

test parallel-no-result {a job that prints no result fails the set} -body {
    fenring::blocks::parallel [list {puts "nothing"}] 1 [file join [temporaryDirectory] jobs_none]
} -cleanup {
    file delete -force [file join [temporaryDirectory] jobs_none]
} -returnCodes error -match glob -result {job 0 *}

cleanupTests
