#!/usr/bin/env tclsh
# ring phase noise by source at the band and vctrl where the search puts a target

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcoband.tcl]
source [file join $root tcl ringnoise.tcl]

proc main {argv} {
    set started [clock milliseconds]
    set corner [fenring::spice::corner [lindex $argv 0]]
    set target [expr {[llength $argv] > 1 ? [lindex $argv 1] : 6.0e9}]
    set dir [fenring::vcoband::run_dir ringnoise $corner]
    set vdd [dict get $corner vdd]
    set mid [expr {$vdd / 2.0}]

    # band the search picks, then the vctrl where that band meets the target
    set bands {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set sweep [fenring::vcoband::sweep $corner $dir middle $bands [list $mid]]
    set middle {}
    foreach band $bands {
        set frequency [dict get $sweep $band $mid]
        if {$frequency eq ""} {
            error "band $band does not run at mid-window"
        }
        lappend middle $frequency
    }
    lassign [fenring::vcoband::search $middle $target] band
    set voltages [list 0.15 0.25 $mid 0.45 0.55]
    set curve [fenring::vcoband::sweep $corner $dir curve [list $band] $voltages]
    set frequencies {}
    foreach voltage $voltages {
        set frequency [dict get $curve $band $voltage]
        if {$frequency eq ""} {
            error "band $band does not run at $voltage V"
        }
        lappend frequencies $frequency
    }
    set vctrl [fenring::measure::interp_x $voltages $frequencies $target]
    puts [format "band %d, vctrl %.4f V for %.4f GHz" $band $vctrl [expr {$target / 1e9}]]

    set result [fenring::ringnoise::measure $corner [file join $dir noise] $band $vctrl]
    report $result
    puts [format "elapsed_s = %.0f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc report {result} {
    set f0 [dict get $result f0_hz]
    puts [format "f0_ghz = %.4f" [expr {$f0 / 1e9}]]
    puts [format "power_mw = %.4f (ring %.4f)" [expr {[dict get $result power_w] * 1e3}] \
        [expr {[dict get $result ring_power_w] * 1e3}]]
    set kvco [dict get $result kvco_hz_per_v]
    set pushing [dict get $result pushing_hz_per_v]
    puts [format "kvco = %.3f GHz/V (%.3f /V)" [expr {$kvco / 1e9}] [expr {$kvco / $f0}]]
    puts [format "pushing = %.3f GHz/V (%.3f /V, %.2f times the tuning gain)" [expr {$pushing / 1e9}] \
        [expr {$pushing / $f0}] [expr {$pushing / $kvco}]]
    dict for {node stat} [dict get $result isf] {
        lassign $stat rms dc
        puts [format "isf %s: rms %.3f, dc %.3f" $node $rms $dc]
    }
    puts [format "isf_residual_fs = %.2f" [expr {[dict get $result isf_residual_s] * 1e15}]]

    # sources, largest first, then the groups
    set sources [dict get $result sources]
    set rows {}
    dict for {name levels} $sources {
        lappend rows [list $name [fenring::ringnoise::level [dict create $name $levels] 1e6] \
            [dict get $levels white_dbc] [dict get $levels flicker_dbc]]
    }
    puts "source              L(1 MHz)   1/f^2   1/f^3  dBc/Hz"
    foreach row [lsort -real -decreasing -index 1 $rows] {
        puts [format "%-18s %8.2f %8.2f %8.2f" {*}$row]
    }
    set groups [dict create]
    dict for {name levels} $sources {
        dict set groups [group $name] $name $levels
    }
    dict for {group members} $groups {
        lassign [fenring::ringnoise::totals $members] white flicker
        puts [format "group %-12s %8.2f %8.2f %8.2f" $group [fenring::ringnoise::level $members 1e6] $white $flicker]
    }
    puts "worst_source = [fenring::ringnoise::worst_source $sources]"
    puts [format "total_white_dbc = %.2f" [dict get $result total_white_dbc]]
    puts [format "total_flicker_dbc = %.2f" [dict get $result total_flicker_dbc]]
    puts [format "level_1mhz_dbc = %.2f" [fenring::ringnoise::level $sources 1e6]]
    puts [format "thermal_bound_dbc = %.2f" [dict get $result thermal_bound_dbc]]
    puts [format "fom_db = %.2f" [dict get $result fom_db]]
    foreach bandwidth {6e6 8e6 12e6} {
        puts [format "jitter_%gmhz_ps = %.3f" [expr {$bandwidth / 1e6}] \
            [expr {[fenring::ringnoise::loop_jitter $sources $f0 $bandwidth] * 1e12}]]
    }
}

# ring pull-downs, pull-ups, header, bias
proc group {name} {
    if {[regexp {^xring\.nhead} $name]} {
        return header
    }
    if {[regexp {^xring\.np} $name]} {
        return pull-up
    }
    if {[regexp {^xring\.nn} $name]} {
        return pull-down
    }
    if {[regexp {^xring\.} $name]} {
        return ring-other
    }
    return bias
}

if {[catch {main $argv} message]} {
    puts stderr "ring noise bench failed: $message"
    exit 1
}
