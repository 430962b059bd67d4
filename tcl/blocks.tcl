# block measurements of the model bench: filter values, static pump currents, pump noise
package provide fenring::blocks 1.0
package require fenring::spice

namespace eval ::fenring::blocks {
    # pump output held through this noiseless resistor in .noise, far below the pump's own
    # output resistance, so the noise voltage over it is the output current noise
    variable sense 1e3
}

# spice number with its scale suffix
proc ::fenring::blocks::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is not a spice number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($mantissa) * $scale}]
}

# value of an element: a number or a {product} of numbers and parameters
proc ::fenring::blocks::element_value {text params} {
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set text $inner
    } elseif {[regexp {^'(.*)'$} $text -> inner]} {
        set text $inner
    }
    set value 1.0
    foreach factor [split [string map {" " ""} $text] *] {
        if {$factor eq ""} {
            error "empty factor in value '$text'"
        }
        if {[dict exists $params [string tolower $factor]]} {
            set value [expr {$value * [dict get $params [string tolower $factor]]}]
        } else {
            set value [expr {$value * [spice_number $factor]}]
        }
    }
    return $value
}

# lines of one subcircuit, following .include lines
proc ::fenring::blocks::subckt_lines {path name} {
    if {![file exists $path]} {
        error "netlist $path not found"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included] && !$inside} {
            if {[file pathtype $included] ne "absolute"} {
                set included [file join [file dirname $path] $included]
            }
            if {![catch {subckt_lines $included $name} found]} {
                return $found
            }
            continue
        }
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        if {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend lines [string trim [lindex [split $line \$] 0]]
        }
    }
    error "no subcircuit $name in $path"
}

# R, C1 and C2 of the loop filter, found by their nodes, with the corner's passive spread
proc ::fenring::blocks::filter_values {path corner} {
    set params [dict create rscale [dict get $corner rscale] cscale [dict get $corner cscale] \
        cwire [dict get $corner cwire]]
    set found [dict create]
    foreach line [subckt_lines $path lpf] {
        if {[llength $line] < 4} {
            error "filter element '$line' has no value"
        }
        lassign $line name a b value
        set nodes [lsort [list [string tolower $a] [string tolower $b]]]
        set kind [string tolower [string index $name 0]]
        switch -- "$kind $nodes" {
            "r vc1 vctrl" {set key r}
            "c vc1 vss" {set key c1}
            "c vctrl vss" {set key c2}
            default {error "unexpected filter element '$line'"}
        }
        if {[dict exists $found $key]} {
            error "two filter elements for $key"
        }
        dict set found $key [element_value $value $params]
    }
    foreach key {r c1 c2} {
        if {![dict exists $found $key]} {
            error "the filter has no $key"
        }
        if {[dict get $found $key] <= 0} {
            error "filter $key is not positive ([dict get $found $key])"
        }
    }
    return $found
}

# the netlist that holds lpf: signoff's, else ip/lpf.sp
proc ::fenring::blocks::filter_netlist {} {
    if {[fenring::spice::under_signoff]} {
        return $::env(SIGNOFF_NETLIST)
    }
    return [file join $::fenring::spice::root ip lpf.sp]
}

proc ::fenring::blocks::pump_controls {vdd up dn code} {
    set text ""
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "vtrim$bit trim$bit 0 [expr {(($code >> $bit) & 1) * $vdd}]\n"
    }
    append text "vup up 0 [expr {$up * $vdd}]\nvupb upb 0 [expr {(1 - $up) * $vdd}]\n"
    append text "vdn dn 0 [expr {$dn * $vdd}]\nvdnb dnb 0 [expr {(1 - $dn) * $vdd}]\n"
    append text "vhiz hiz 0 0\n"
    return $text
}

# up and dn current of every trim code with the switches held, vctrl from a source
proc ::fenring::blocks::static_deck {corner vctrl} {
    set vdd [dict get $corner vdd]
    set text "* pump static currents at vctrl $vctrl\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {cp}]
    append text "vdd vdd 0 $vdd\nvvc vctrl 0 $vctrl\n"
    append text [pump_controls $vdd 0 0 0]
    append text "x1 up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n"
    append text ".control\n"
    for {set code 0} {$code < 16} {incr code} {
        for {set bit 0} {$bit < 4} {incr bit} {
            append text "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) * $vdd}]\n"
        }
        foreach {name up dn} {up 1 0 dn 0 1} {
            append text "alter vup dc=[expr {$up * $vdd}]\nalter vupb dc=[expr {(1 - $up) * $vdd}]\n"
            append text "alter vdn dc=[expr {$dn * $vdd}]\nalter vdnb dc=[expr {(1 - $dn) * $vdd}]\n"
            append text "op\nlet value = vvc#branch\necho \"${name}$code = \$&value\"\n"
        }
    }
    append text "echo run_complete\n.endc\n.end\n"
    return $text
}

# current into vctrl is the source's branch current with its sign turned
proc ::fenring::blocks::static_currents {corner vctrl dir} {
    set log [fenring::spice::run_shunted $dir static [static_deck $corner $vctrl]]
    set names {}
    for {set code 0} {$code < 16} {incr code} {
        lappend names up$code dn$code
    }
    set values [fenring::spice::values $log $names]
    set result [dict create]
    for {set code 0} {$code < 16} {incr code} {
        set up [expr {[dict get $values up$code]}]
        set dn [expr {-[dict get $values dn$code]}]
        if {$up <= 0 || $dn <= 0} {
            error "pump code $code gives up $up A and dn $dn A at vctrl $vctrl"
        }
        dict set result $code [dict create up $up dn $dn]
    }
    return $result
}

# output current noise with up and dn both on, as in the reset pulse at lock
proc ::fenring::blocks::noise_deck {corner vctrl code} {
    variable sense
    set vdd [dict get $corner vdd]
    set text "* pump output noise at vctrl $vctrl, code $code\n"
    append text [fenring::spice::header $corner]
    append text [fenring::spice::netlist {cp}]
    append text "vdd vdd 0 $vdd\nvvc bias 0 $vctrl ac 1\nrsense bias vctrl $sense noisy=0\n"
    append text [pump_controls $vdd 1 1 $code]
    append text "x1 up upb dn dnb trim0 trim1 trim2 trim3 hiz vctrl vdd 0 cp\n"
    append text ".control\nop\nlet value = v(vctrl)\necho \"vctrl_op = \$&value\"\n"
    append text "noise v(vctrl) vvc dec 5 1e3 1e9\nsetplot noise1\n"
    append text "wrdata pump_noise.txt onoise_spectrum\necho run_complete\n.endc\n.end\n"
    return $text
}

# frequencies and one-sided current noise (A^2/Hz) of the pump
proc ::fenring::blocks::pump_noise {corner vctrl code dir} {
    variable sense
    set log [fenring::spice::run_shunted $dir pump_noise [noise_deck $corner $vctrl $code]]
    set operating [dict get [fenring::spice::values $log vctrl_op] vctrl_op]
    if {abs($operating - $vctrl) > 0.02} {
        error "pump noise bias moved vctrl to $operating V from $vctrl V"
    }
    lassign [fenring::measure::read_wrdata [file join $dir pump_noise.txt] 1] frequencies values
    set densities {}
    foreach value $values {
        lappend densities [expr {($value / $sense) ** 2}]
    }
    return [list $frequencies $densities]
}

# Tcl scripts in child tclsh processes, at most limit at once; each prints its result
# on a last line 'result: ...'. Returns the results in order, or fails on any failure.
proc ::fenring::blocks::parallel {scripts limit dir} {
    file mkdir $dir
    set pending {}
    set index 0
    foreach script $scripts {
        set path [file join $dir job$index.tcl]
        set f [open $path w]
        puts $f $script
        close $f
        lappend pending $index $path
        incr index
    }
    set ::fenring::blocks::running 0
    set results [dict create]
    set failures {}
    while {[llength $pending] || $::fenring::blocks::running} {
        while {[llength $pending] && $::fenring::blocks::running < $limit} {
            set pending [lassign $pending job path]
            set channel [open |[list [info nameofexecutable] $path 2>@1] r]
            fconfigure $channel -blocking 0
            set ::fenring::blocks::output($job) ""
            fileevent $channel readable [list ::fenring::blocks::collect $channel $job]
            incr ::fenring::blocks::running
        }
        vwait ::fenring::blocks::finished
        lassign $::fenring::blocks::finished job status
        set text $::fenring::blocks::output($job)
        if {$status ne "ok" || ![regexp -line {^result: (.*)$} $text -> result]} {
            lappend failures "job $job ($status): [string trim $text]"
        } else {
            dict set results $job $result
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set ordered {}
    for {set job 0} {$job < $index} {incr job} {
        lappend ordered [dict get $results $job]
    }
    return $ordered
}

proc ::fenring::blocks::collect {channel job} {
    append ::fenring::blocks::output($job) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "failed: $message"
    }
    incr ::fenring::blocks::running -1
    set ::fenring::blocks::finished [list $job $status]
}
