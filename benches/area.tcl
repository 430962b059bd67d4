#!/usr/bin/env tclsh
# area estimate of the fenring hierarchy from its netlists (schematic estimate, binds nothing)

set root [file normalize [file join [file dirname [info script]] ..]]

# fin pitch and gate pitch of the kit; capacitors at 2 fF/um2 and resistors at 1 um2/kohm, in SI units
set fin_pitch 27e-9
set gate_pitch 54e-9
set cap_density 2e-3
set resistor_area_per_ohm 1e-15

# one device: fins plus two of guard, over two gate pitches for each minimum length
proc device_area {nfin length} {
    global fin_pitch gate_pitch
    return [expr {($nfin + 2) * $fin_pitch * 2.0 * $gate_pitch * $length / 21e-9}]
}

proc value {text} {
    set text [string tolower [string trim $text "{}"]]
    regsub -all {\*(rscale|cscale)} $text "" text
    if {![regexp {^([0-9.eE+-]+)(meg|[fpnumk])?$} $text -> number suffix]} {
        error "cannot read the value '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suffix]
    return [expr {$number * $scale}]
}

# subcircuits of the given files: name -> list of lines
proc read_subcircuits {paths} {
    set subcircuits [dict create]
    foreach path $paths {
        set f [open $path]
        set lines {}
        foreach line [split [read $f] \n] {
            if {[string match +* $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $f
        set name ""
        foreach line $lines {
            set line [lindex [split $line \$] 0]
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words]} {
                continue
            }
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                dict set subcircuits $name {}
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string index $first 0] ni {. *}} {
                dict lappend subcircuits $name $words
            }
        }
    }
    return $subcircuits
}

# devices, capacitor and resistor areas of one subcircuit, children included
proc area {subcircuits name} {
    global cap_density resistor_area_per_ohm
    if {![dict exists $subcircuits $name]} {
        error "no subcircuit '$name' in the netlists"
    }
    set total [dict create devices 0.0 capacitors 0.0 resistors 0.0]
    foreach words [dict get $subcircuits $name] {
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            n {
                set nfin ""
                set length ""
                foreach word $words {
                    regexp -nocase {^nfin=(\d+)$} $word -> nfin
                    regexp -nocase {^l=(\S+)$} $word -> length
                }
                if {$nfin eq "" || $length eq ""} {
                    error "device without nfin or l in $name: $words"
                }
                dict set total devices [expr {[dict get $total devices] + [device_area $nfin [value $length]]}]
            }
            c {
                # wire loads stand in for routing, which is not counted here
                if {![string match -nocase "*cwire*" [lindex $words 3]]} {
                    set capacitance [value [lindex $words 3]]
                    dict set total capacitors [expr {[dict get $total capacitors] + $capacitance / $cap_density}]
                }
            }
            r {
                set resistance [value [lindex $words 3]]
                dict set total resistors [expr {[dict get $total resistors] + $resistance * $resistor_area_per_ohm}]
            }
            x {
                set child [lindex $words end]
                set part [area $subcircuits $child]
                foreach key {devices capacitors resistors} {
                    dict set total $key [expr {[dict get $total $key] + [dict get $part $key]}]
                }
            }
            v {}
            default {
                error "unexpected element in $name: $words"
            }
        }
    }
    return $total
}

# leaf netlists from signoff's list of includes, parents from ip/; else every file of ip/
proc netlist_paths {} {
    global root
    if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
        return [glob -directory [file join $root ip] *.sp]
    }
    set f [open $::env(SIGNOFF_NETLIST)]
    set text [read $f]
    close $f
    set paths {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"]+?)"?\s*$} $line -> path]} {
            lappend paths $path
        }
    }
    if {![llength $paths]} {
        error "no .include line in $::env(SIGNOFF_NETLIST)"
    }
    foreach parent {vco divider fenring} {
        lappend paths [file join $root ip $parent.sp]
    }
    return $paths
}

proc main {} {
    set paths [netlist_paths]
    set subcircuits [read_subcircuits $paths]
    set total [area $subcircuits fenring]
    set sum 0.0
    foreach key {devices capacitors resistors} {
        set um2 [expr {[dict get $total $key] * 1e12}]
        puts [format "area_%s_um2 = %.2f" $key $um2]
        set sum [expr {$sum + $um2}]
    }
    puts [format "est_area_um2 = %.1f" $sum]
}

if {[catch main message]} {
    puts stderr "area estimate failed: $message"
    exit 1
}
