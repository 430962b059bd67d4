package provide fenring::system 1.0
package require math::linearalgebra

namespace eval ::fenring::system {
    variable temperatures {-40 0 42.5 85 125}
    variable ref_period 4e-9

    # the ring table holds the temperature as a voltage, 1 V for 100 C
    variable volts_per_degree 0.01

    # vctrl window that the ramps are judged against
    variable window {0.15 0.55}
}

proc ::fenring::system::number {caller what value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$caller: $what is not a number ($value)"
    }
    return $value
}

# least-squares cubic in (v - vmid); at least four points
proc ::fenring::system::fit_cubic {voltages frequencies vmid} {
    if {[llength $voltages] != [llength $frequencies] || [llength $voltages] < 4} {
        error "fit_cubic: [llength $voltages] voltages against [llength $frequencies] frequencies, at least 4 needed"
    }
    set a [math::linearalgebra::mkMatrix 4 4 0.0]
    set b [math::linearalgebra::mkVector 4 0.0]
    foreach voltage $voltages frequency $frequencies {
        number fit_cubic voltage $voltage
        number fit_cubic frequency $frequency
        set dv [expr {$voltage - $vmid}]
        set row [list 1.0 $dv [expr {$dv * $dv}] [expr {$dv * $dv * $dv}]]
        for {set i 0} {$i < 4} {incr i} {
            lset b $i [expr {[lindex $b $i] + [lindex $row $i] * $frequency}]
            for {set j 0} {$j < 4} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [math::linearalgebra::solveGauss $a $b]
}

proc ::fenring::system::cubic {coefficients dv} {
    lassign $coefficients c0 c1 c2 c3
    return [expr {$c0 + $dv * ($c1 + $dv * ($c2 + $dv * $c3))}]
}

# ring table as Verilog-A: a cubic in (vctrl - vmid) for every band and temperature,
# interpolated linearly between bands and between temperatures. table is a dict from
# band to one coefficient list per temperature of the grid. The band comes in as the
# count of units on (c3 to c0) and the divider setting as p3 to p0, all as levels from 0
# to 1. The outputs are the divided clock (fdiv, N = 16 + p) and the monitor clock (mon,
# divided by 16); no ring-rate signal leaves the model.
proc ::fenring::system::ring_va {table vmid} {
    variable temperatures
    variable volts_per_degree
    variable ref_period
    foreach band [dict keys $table] {
        if {![string is integer -strict $band] || $band < 0 || $band > 15} {
            error "ring_va: band '$band' is not 0 to 15"
        }
    }
    for {set band 0} {$band < 16} {incr band} {
        if {![dict exists $table $band]} {
            error "ring_va: band $band missing from the table"
        }
        if {[llength [dict get $table $band]] != [llength $temperatures]} {
            error "ring_va: band $band has [llength [dict get $table $band]] temperatures, [llength $temperatures] needed"
        }
        foreach coefficients [dict get $table $band] {
            if {[llength $coefficients] != 4} {
                error "ring_va: band $band needs four coefficients a temperature"
            }
            foreach value $coefficients {
                number ring_va coefficient $value
            }
        }
    }
    set ports "vctrl, temp, c3, c2, c1, c0, p3, p2, p1, p0, fdiv, mon, ph, pd, vss"
    set text "`include \"disciplines.vams\"\n`include \"constants.vams\"\n\n"
    append text "module fenring_ring($ports);\n"
    append text "    inout $ports;\n"
    append text "    electrical $ports, mout;\n\n"
    append text "    parameter real level = 0.7;\n"
    append text "    parameter real fnom = 6e9;\n"
    append text [format "    parameter real fref = %.6g;\n" [expr {1.0 / $ref_period}]]
    append text "    parameter real sharpness = 50;\n"
    append text "    parameter real soft = 2;\n"
    append text "    parameter real rout = 1e3;\n"
    append text "    parameter real cstate = 1e-12;\n\n"
    set weights {}
    for {set index 0} {$index < [llength $temperatures]} {incr index} {
        lappend weights w$index
    }
    append text "    real count, band, ratio, dv, tc, f, wb, ring, divided, rising, slope, [join $weights {, }];\n\n"
    append text "    analog begin\n"
    append text "        count = 8 * V(c3, vss) + 4 * V(c2, vss) + 2 * V(c1, vss) + V(c0, vss);\n"
    append text "        band = 15 - count;\n"
    append text "        ratio = 16 + 8 * V(p3, vss) + 4 * V(p2, vss) + 2 * V(p1, vss) + V(p0, vss);\n"
    append text [format "        dv = V(vctrl, vss) - %.6g;\n" $vmid]
    append text [format "        tc = min(max(V(temp, vss) / %.6g, %g), %g);\n\n" $volts_per_degree \
        [lindex $temperatures 0] [lindex $temperatures end]]

    # hat weights on the temperature grid
    set count [llength $temperatures]
    for {set index 0} {$index < $count} {incr index} {
        set here [lindex $temperatures $index]
        set terms {}
        if {$index > 0} {
            set below [lindex $temperatures [expr {$index - 1}]]
            lappend terms [format "(tc > %g && tc <= %g) ? (tc - %g) / %g" $below $here $below [expr {$here - $below}]]
        } else {
            lappend terms [format "(tc <= %g) ? 1.0" $here]
        }
        if {$index < $count - 1} {
            set above [lindex $temperatures [expr {$index + 1}]]
            lappend terms [format "(tc > %g && tc < %g) ? (%g - tc) / %g" $here $above $above [expr {$above - $here}]]
        } else {
            lappend terms [format "(tc > %g) ? 1.0" $here]
        }
        append text "        w$index = [join $terms { : }] : 0.0;\n"
    }
    append text "\n        f = 0;\n"
    for {set band 0} {$band < 16} {incr band} {
        set sums {}
        set index 0
        foreach coefficients [dict get $table $band] {
            lassign $coefficients c0 c1 c2 c3
            lappend sums [format "w%d * (%.8g + dv * (%.8g + dv * (%.8g + dv * %.8g)))" $index $c0 $c1 $c2 $c3]
            incr index
        }
        append text "        wb = max(0.0, 1.0 - abs(band - $band));\n"
        append text "        if (wb > 0)\n"
        append text "            f = f + wb * ([join $sums "\n                + "]);\n"
    }

    # Both phases are held as their excess in kilocycles, so that the states stay small in
    # lock, and the divided phase has its own state because N changes while the ring runs.
    # fdiv rises steeply at each whole divided cycle and falls gently, since only its rising
    # edge is read, and its ten times wider second term shortens the time step before the
    # edge. It has no source resistance, so the capacitor on it does not delay the edge.
    append text {
        I(ph, vss) <+ cstate * ddt(V(ph, vss));
        I(ph, vss) <+ -cstate * 1e-3 * (f - fnom);
        I(pd, vss) <+ cstate * ddt(V(pd, vss));
        I(pd, vss) <+ -cstate * 1e-3 * (f / ratio - fref);

        ring = fnom * $abstime + 1e3 * V(ph, vss);
        divided = fref * $abstime + 1e3 * V(pd, vss);
        rising = 0.5 + 0.5 * cos(2 * `M_PI * divided);
        slope = (soft + (sharpness - soft) * pow(rising, 4)) * sin(2 * `M_PI * divided);
        V(fdiv, vss) <+ 0.5 * level * (1 + 0.5 * tanh(slope) + 0.5 * tanh(slope / 10));
        V(mout, vss) <+ 0.5 * level * (1 + tanh(4 * sin(2 * `M_PI * ring / 16)));
        I(mout, mon) <+ V(mout, mon) / rout;
    end
endmodule
}
    return $text
}

# register writes and reset as a d_source vector file: rst_n, we, addr[2:0], wdata[7:0].
# writes is a list of {time address data}; each write holds we for one reference cycle.
proc ::fenring::system::bus_source {release writes} {
    variable ref_period
    set events [list [list 0 0 0 0 0]]
    lappend events [list $release 1 0 0 0]
    foreach write $writes {
        lassign $write time address data
        foreach {value what} [list $time "write time" $address address $data data] {
            number bus_source $what $value
        }
        if {$time <= $release} {
            error "bus_source: a write at $time comes before the reset release at $release"
        }
        if {$address < 0 || $address > 7 || $data < 0 || $data > 255} {
            error "bus_source: address $address or data $data out of range"
        }
        lappend events [list $time 1 1 $address $data]
        lappend events [list [expr {$time + $ref_period}] 1 0 $address $data]
    }
    set events [lsort -real -index 0 $events]
    set text ""
    foreach event $events {
        lassign $event time reset_n we address data
        set states [list ${reset_n}s ${we}s]
        for {set bit 2} {$bit >= 0} {incr bit -1} {
            lappend states [expr {($address >> $bit) & 1}]s
        }
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend states [expr {($data >> $bit) & 1}]s
        }
        append text [format "%.6e %s\n" $time [join $states]]
    }
    return $text
}

# ngspice pwl value list from pairs of time and value
proc ::fenring::system::pwl {pairs} {
    set points {}
    foreach pair $pairs {
        lassign $pair time value
        lappend points [format %.6g $time] [format %.6g $value]
    }
    return "pwl([join $points])"
}

# current of each trim code as a pwl of the code, in A
proc ::fenring::system::code_pwl {currents} {
    if {[llength $currents] != 16} {
        error "code_pwl: 16 currents needed, [llength $currents] given"
    }
    set points {}
    set code 0
    foreach current $currents {
        number code_pwl current $current
        if {$current <= 0} {
            error "code_pwl: current of code $code is not positive ($current)"
        }
        lappend points $code [format %.6g $current]
        incr code
    }
    return "pwl(v(trim_code), [join $points {, }])"
}

# behavioural loop deck. settings: ratio, fnom, temperature (pairs of time and C), stop,
# up and dn (currents of the 16 codes), reset_delay, flop_delay, gate_delay, logic
# (the d_cosim library), osdi, bus (the d_source file), vdd, rscale, and the name
proc ::fenring::system::deck {header netlist settings} {
    variable volts_per_degree
    dict with settings {}
    set temperature_pwl [pwl [lmap pair $temperature {list [lindex $pair 0] [expr {[lindex $pair 1] * $volts_per_degree}]}]]
    set text "* behavioural loop $name\n"
    append text $header
    append text $netlist
    append text [format ".model ring fenring_ring level=1 fnom=%.6g rout=1e3 cstate=1e-12\n" $fnom]

    # reference: 20 ps edges through 200 ohm into the pin's 10 fF
    append text "vdd vdd 0 {vdd}\n"
    append text "vrefsrc refsrc 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)\n"
    append text "rref refsrc ref_clk 200\ncref ref_clk 0 10f\n"
    append text "aref \[ref_clk\] \[ref_d\] clock_in\n"
    append text ".model clock_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)\n"

    # die temperature
    append text "vtemp temp 0 $temperature_pwl\n"

    # ring and dividers, with the count of units on and p as levels from 0 to 1
    append text "acount \[count3 count2 count1 count0 p3 p2 p1 p0\] \[ca3 ca2 ca1 ca0 pa3 pa2 pa1 pa0\] level\n"
    append text ".model level dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)\n"
    append text "Nring vctrl temp ca3 ca2 ca1 ca0 pa3 pa2 pa1 pa0 fdiv_a mon_a phase divided 0 ring\n"
    append text "cphase phase 0 1f\ncdivided divided 0 1f\nrmon mon_a 0 1meg\n"
    append text "bband band 0 v=15 - (8 * v(ca3) + 4 * v(ca2) + 2 * v(ca1) + v(ca0))\n"

    # The capacitor on fdiv makes the time step follow its edges, so that the bridge
    # sees the crossing within a few ps. mon_clk has none because nothing in the loop
    # reads it. The bridges' delays are those of the divider's output flop and gate.
    append text "cfdiv fdiv_a 0 1p\n"
    append text "afdiv \[fdiv_a\] \[fdiv_d\] fdiv_in\n"
    append text ".model fdiv_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=[expr {1e-12 + $flop_delay + $gate_delay}] fall_delay=1p)\n"
    append text "amon \[mon_a\] \[mon_d\] mon_in\n"
    append text ".model mon_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=[expr {1e-12 + $flop_delay}] fall_delay=[expr {1e-12 + $flop_delay}])\n"
    append text ".model flop d_dff(clk_delay=$flop_delay set_delay=$flop_delay reset_delay=$flop_delay rise_delay=1p fall_delay=1p)\n"
    append text ".model tie_high d_pullup\n"
    append text "ahigh high tie_high\n"

    # detector: two flops cleared by their AND after the reset delay
    append text "aup high ref_d NULL reset up NULL flop\n"
    append text "adn high fdiv_d NULL reset dn NULL flop\n"
    append text "areset \[up dn\] reset detector_reset\n"
    append text ".model detector_reset d_and(rise_delay=[expr {max(1e-12, $reset_delay - $flop_delay)}] fall_delay=$gate_delay)\n"

    # logic
    set inputs [list ref_d reset_n fdiv_d mon_d we addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0]
    set outputs [output_nodes [logic_ports $logic]]
    append text "abus \[reset_n we addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0\] bus\n"
    append text ".model bus d_source(input_file=\"$bus\")\n"
    append text "alogic \[[join $inputs]\] \[[join $outputs]\] logic\n"
    append text ".model logic d_cosim(simulation=\"$logic\" delay=50p)\n"

    # controls as levels from 0 to 1
    set controls {hiz sel_lo sel_mid sel_hi trim0 trim1 trim2 trim3 up dn lock cal_done cal_fail}
    append text "acontrols \[[join $controls]\] \[[join [lmap control $controls {string cat ${control}_a}]]\] level\n"
    append text "btrim trim_code 0 v=v(trim0_a) + 2*v(trim1_a) + 4*v(trim2_a) + 8*v(trim3_a)\n"
    append text "bup iup 0 v=[code_pwl $up]\nbdn idn 0 v=[code_pwl $down]\n"

    # pump: the currents of the 16 codes as measured on transistors, off in hiz
    append text "bpump 0 vctrl i=(1 - v(hiz_a)) * (v(iup) * v(up_a) - v(idn) * v(dn_a))\n"

    # filter, and the ladder's taps through its source resistance
    append text "xlpf vctrl vc1 0 lpf\n"
    set tap {(v(sel_lo_a) * 2 / 7 + v(sel_mid_a) / 2 + v(sel_hi_a) * 5 / 7) * {vdd}}
    set on {(v(sel_lo_a) + v(sel_mid_a) + v(sel_hi_a))}
    append text "bsetc 0 vctrl i=($tap - $on * v(vctrl)) / $ladder_vctrl\n"
    append text "bset1 0 vc1 i=($tap - $on * v(vc1)) / $ladder_vc1\n"
    append text "cwvctrl vctrl 0 {cwire}\ncwvc1 vc1 0 {cwire}\n"

    append text ".ic v(phase)=0 v(divided)=0 v(vctrl)=0 v(vc1)=0\n"
    append text ".options method=trap interp\n"
    append text ".control\n"
    append text "pre_osdi $osdi\n"
    append text [format "tran 1n %.6g 0 %.6g uic\n" $stop $max_step]
    append text "wrdata $name.txt v(vctrl) v(lock_a) v(cal_done_a) v(cal_fail_a) v(temp) v(trim_code) v(band) v(phase)\n"
    append text "rusage all\necho run_complete\n.endc\n.end\n"
    return $text
}

# run shell command lists with at most limit at once; returns a dict from index to
# {status output}, status 0 for success
proc ::fenring::system::run_jobs {commands limit} {
    set jobs {}
    set index 0
    foreach command $commands {
        lappend jobs [list $index 0 $command]
        incr index
    }
    return [run_queue $jobs $limit]
}

# jobs as {name priority command}, the highest priority first and ties in order. done,
# when given, is called with a finished job's name, status and output and returns more
# jobs. After a failure no job starts. Returns a dict from name to {status output}.
proc ::fenring::system::run_queue {jobs limit {done ""}} {
    variable queue
    if {![string is integer -strict $limit] || $limit < 1} {
        error "run_jobs: limit must be a positive integer, not '$limit'"
    }
    set queue [dict create results {} running 0 waiting {} output {} failed 0 done $done]
    add_jobs $jobs
    start_jobs $limit
    while {[dict get $queue running] > 0} {
        vwait ::fenring::system::queue
        start_jobs $limit
    }
    return [dict get $queue results]
}

proc ::fenring::system::add_jobs {jobs} {
    variable queue
    set waiting [dict get $queue waiting]
    foreach job $jobs {
        if {[llength $job] != 3 || ![string is integer -strict [lindex $job 1]]} {
            error "run_queue: job '$job' is not {name priority command}"
        }
        set name [lindex $job 0]
        if {[dict exists $queue results $name] || [dict exists $queue output $name]
                || [lsearch -exact -index 0 $waiting $name] >= 0} {
            error "run_queue: job name '$name' is used twice"
        }
        set at [llength $waiting]
        for {set index 0} {$index < [llength $waiting]} {incr index} {
            if {[lindex $waiting $index 1] < [lindex $job 1]} {
                set at $index
                break
            }
        }
        set waiting [linsert $waiting $at $job]
    }
    dict set queue waiting $waiting
}

proc ::fenring::system::start_jobs {limit} {
    variable queue
    while {[dict get $queue running] < $limit && ![dict get $queue failed] && [llength [dict get $queue waiting]] > 0} {
        set waiting [dict get $queue waiting]
        lassign [lindex $waiting 0] name priority command
        dict set queue waiting [lrange $waiting 1 end]
        set channel [open |[list {*}$command 2>@1] r]
        fconfigure $channel -blocking 0
        dict set queue output $name ""
        dict incr queue running
        fileevent $channel readable [list ::fenring::system::job_output $channel $name]
    }
}

proc ::fenring::system::job_output {channel name} {
    variable queue
    set text [read $channel]
    set output [dict get $queue output $name]
    append output $text
    if {![eof $channel]} {
        dict set queue output $name $output
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    if {$status && $message ne ""} {
        append output "\n$message"
    }
    dict unset queue output $name
    set done [dict get $queue done]
    if {!$status && $done ne ""} {
        if {[catch {uplevel #0 [list {*}$done $name $status $output]} more]} {
            set status 1
            append output "\n$more"
        } elseif {[catch {add_jobs $more} message]} {
            set status 1
            append output "\n$message"
        }
    }
    if {$status} {
        dict set queue failed 1
    }
    dict set queue results $name [list $status $output]
    dict incr queue running -1
}

# short oscillator sweep on the vco bench's testbench. points is a list of
# {band voltage slowest} with slowest a lower bound of the frequency there; each point
# runs 0.9 ns and five periods of that bound, and the last four periods are measured.
# The testbench's start on the ring nodes can fail its initial operating point (at ss,
# 85 C and 0.19 V, and at tt, -40 C and 0.10 V), so a deck that fails there is run again
# a point at a time, and a point that fails again starts from its own operating point
# with 2 ns more.
proc ::fenring::system::sweep {corner dir name points temperature} {
    if {![catch {sweep_run $corner $dir $name $points $temperature 1} result]} {
        return $result
    }
    if {![fenring::spice::start_lost $result]} {
        error $result
    }
    set result {}
    set index 0
    foreach point $points {
        set single [format "%s_single%03d" $name $index]
        if {[catch {sweep_run $corner $dir $single [list $point] $temperature 1} one]} {
            if {![fenring::spice::start_lost $one]} {
                error $one
            }
            set one [sweep_run $corner $dir ${single}_free [list $point] $temperature 0]
        }
        lappend result [lindex $one 0]
        incr index
    }
    return $result
}

proc ::fenring::system::sweep_run {corner dir name points temperature start_ring} {
    set vdd [dict get $corner vdd]
    set control ".control\noption temp=$temperature\n"
    set files {}
    set index 0
    foreach point $points {
        lassign $point band voltage slowest
        number sweep "frequency bound" $slowest
        set level_index 0
        foreach level [fenring::vcoband::thermometer $band] {
            append control "alter vt$level_index dc=[expr {$level ? $vdd : 0}]\n"
            incr level_index
        }
        set stop [expr {0.9e-9 + 5.0 / $slowest + ($start_ring ? 0 : 2e-9)}]
        set step [expr {min(3e-12, 1.0 / (60.0 * 1.6 * $slowest))}]
        set file [format "%s_%03d.txt" $name $index]
        append control "alter vhold dc=$voltage\n"
        append control [format "tran %.4g %.4g 0 %.4g\n" $step $stop $step]
        append control "wrdata $file v(clk_out)\n"
        lappend files $file
        incr index
    }
    append control "echo run_complete\n.endc\n.end\n"
    set testbench [fenring::vcoband::testbench $corner]
    if {!$start_ring} {
        if {![regsub -line {^\.ic v\(xvco\.o1\).*$} $testbench "" testbench]} {
            error "sweep: the testbench's start on the ring nodes was not found"
        }
    }
    set deck "* short oscillator sweep $name\n$testbench$control"
    fenring::spice::run $dir $name $deck

    set result {}
    foreach point $points file $files {
        lassign [fenring::measure::read_wrdata [file join $dir $file] 1] times values
        lappend result [list {*}[lrange $point 0 1] [last_frequency $times $values [expr {$vdd / 2.0}] 4]]
    }
    return $result
}

# frequency over the last count periods, empty when the ring gave fewer edges after 0.6 ns
proc ::fenring::system::last_frequency {times values threshold count} {
    set edges {}
    foreach edge [fenring::measure::edges $times $values $threshold rise] {
        if {$edge >= 0.6e-9} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < $count + 1} {
        return ""
    }
    return [fenring::measure::frequency [lrange $edges end-$count end]]
}

# waveform checks shared by the measurements
proc ::fenring::system::series {caller times values} {
    if {[llength $times] != [llength $values]} {
        error "$caller: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$caller: too few samples ([llength $times])"
    }
    set previous ""
    foreach time $times value $values {
        number $caller time $time
        number $caller value $value
        if {$previous ne "" && $time <= $previous} {
            error "$caller: time $time does not follow $previous"
        }
        set previous $time
    }
}

# crossings of half the flag's level, each as {time rise|fall}
proc ::fenring::system::flag_edges {times values} {
    series flag_edges $times $values
    set result {}
    set high ""
    foreach time $times value $values {
        set now [expr {$value > 0.5}]
        if {$high ne "" && $now != $high} {
            lappend result [list $time [expr {$now ? "rise" : "fall"}]]
        }
        set high $now
    }
    return $result
}

# time from the reset release to the first rise of the lock flag
proc ::fenring::system::lock_time {times lock release} {
    number lock_time release $release
    foreach edge [flag_edges $times $lock] {
        lassign $edge time direction
        if {$direction eq "rise" && $time > $release} {
            return [expr {$time - $release}]
        }
    }
    error "lock_time: the lock flag never rises after the reset release"
}

# falls of the lock flag after its first rise
proc ::fenring::system::lock_drops {times lock} {
    set drops 0
    set locked 0
    foreach edge [flag_edges $times $lock] {
        lassign $edge time direction
        if {$direction eq "rise"} {
            set locked 1
        } elseif {$locked} {
            incr drops
        }
    }
    return $drops
}

# least distance of the samples from start to stop inside the window low to high,
# negative where a sample lies outside it
proc ::fenring::system::window_margin {times values start stop low high} {
    series window_margin $times $values
    foreach {what value} [list start $start stop $stop low $low high $high] {
        number window_margin $what $value
    }
    if {$stop <= $start || $high <= $low} {
        error "window_margin: empty interval ($start to $stop) or window ($low to $high)"
    }
    set margin ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        set distance [expr {min($value - $low, $high - $value)}]
        if {$margin eq "" || $distance < $margin} {
            set margin $distance
        }
    }
    if {$margin eq ""} {
        error "window_margin: no sample from $start to $stop"
    }
    return $margin
}

# frequency table as text: one row a band, temperature and vctrl, with its source
# (measured; filled from the mid-window point and a measured band's shape; or
# estimated, geometric between bands 0 and 15)
proc ::fenring::system::table_text {rows} {
    set text "# band  temp_c  vctrl_v  freq_ghz  source\n"
    if {[llength $rows] == 0} {
        error "table_text: no rows"
    }
    foreach row $rows {
        if {[llength $row] != 5} {
            error "table_text: row '$row' needs band, temperature, vctrl, frequency and source"
        }
        lassign $row band temperature voltage frequency source
        if {![string is integer -strict $band] || $band < 0 || $band > 15} {
            error "table_text: band '$band' is not 0 to 15"
        }
        number table_text temperature $temperature
        number table_text vctrl $voltage
        number table_text frequency $frequency
        if {$frequency <= 0} {
            error "table_text: frequency $frequency is not positive"
        }
        if {$source ni {measured filled estimated}} {
            error "table_text: source '$source' is not measured, filled or estimated"
        }
        append text [format "%-5d %7.1f  %7.4f  %8.4f  %s\n" $band $temperature $voltage [expr {$frequency / 1e9}] $source]
    }
    return $text
}

# the logic as a d_cosim library, built by vlnggen in dir; sources are the wrapper
# and the files of rtl/fenring_ctrl.f
proc ::fenring::system::build_logic {root dir} {
    foreach tool {verilator ngspice g++} {
        if {[auto_execok $tool] eq ""} {
            error "build_logic: $tool is not installed"
        }
    }
    set wrapper [file join $root benches system fenring_cosim.v]
    set list [file join $root rtl fenring_ctrl.f]
    if {![file exists $list]} {
        error "build_logic: no file list $list"
    }
    set channel [open $list]
    set sources {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line] || [string match //* $line]} {
            continue
        }
        set path [file join $root $line]
        if {![file exists $path]} {
            error "build_logic: $path of $list is missing"
        }
        lappend sources $path
    }
    close $channel
    set library [file join $dir fenring_cosim.so]
    set objects [file join $dir fenring_cosim_obj_dir]
    file delete -force $library $objects
    set status [catch {
        exec -ignorestderr sh -c "cd '$dir' && exec ngspice vlnggen -- -Wno-fatal --top-module fenring_cosim '$wrapper' [join [lmap source $sources {string cat ' $source '}]]" \
            </dev/null >[file join $dir vlnggen.log] 2>@1
    } message]

    # vlnggen can end without the library; the link step it runs is repeated here
    if {![file exists $library]} {
        set parts [list verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a]
        foreach part $parts {
            if {![file exists [file join $objects $part]]} {
                error "build_logic: vlnggen left neither $library nor $part (see [file join $dir vlnggen.log]): $message"
            }
        }
        exec g++ --shared {*}[lmap part $parts {file join $objects $part}] -pthread -lpthread -o $library
    }
    if {![file exists $library]} {
        error "build_logic: no library $library"
    }
    foreach source [list $wrapper {*}$sources] {
        if {[file mtime $source] > [file mtime $library]} {
            error "build_logic: $library is older than $source"
        }
    }
    return $library
}

# logic alone, driven through the bus, with its outputs as levels: the known answers
# of the d_cosim bit order. p must read N - 16 after each NDIV write, then band_t and
# trim the manual band 5 and trim 11 (0101 and 1011, unequal when reversed).
namespace eval ::fenring::system {
    variable order_writes {{19e-9 1 17} {51e-9 1 22} {91e-9 1 24} {131e-9 0 25} {139e-9 2 5} {147e-9 3 11}}
    variable order_samples {{40e-9 p 1} {80e-9 p 6} {120e-9 p 8} {190e-9 band 5} {190e-9 trim 11} {190e-9 count 10}}
}

proc ::fenring::system::order_deck {logic bus} {
    set outputs [output_nodes [logic_ports $logic]]
    set levels [lmap output $outputs {string cat ${output}_a}]
    set text "* d_cosim bit order\n"
    append text "vrefsrc refsrc 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)\nrref refsrc ref_clk 200\ncref ref_clk 0 10f\n"
    append text "aref \[ref_clk\] \[ref_d\] clock_in\n"
    append text ".model clock_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)\n"
    append text "alow low tie_low\n.model tie_low d_pulldown\n"
    append text "abus \[reset_n we addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0\] bus\n"
    append text ".model bus d_source(input_file=\"$bus\")\n"
    append text "alogic \[ref_d reset_n low low we addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0\] \[[join $outputs]\] logic\n"
    append text ".model logic d_cosim(simulation=\"$logic\" delay=50p)\n"
    append text "alevels \[[join $outputs]\] \[[join $levels]\] level\n"
    append text ".model level dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)\n"
    foreach level $levels {
        append text "r$level $level 0 1meg\n"
    }
    append text ".options interp\n.control\ntran 1n 200n\n"
    append text "wrdata order.txt [join [lmap level $levels {string cat v( $level )}]]\n"
    append text "echo run_complete\n.endc\n.end\n"
    return $text
}

# p, band, trim and the count of units read from the levels at one time, in the
# order of output_nodes with pins_out first; band from the thermometer, which must be one
proc ::fenring::system::order_values {times columns time} {
    if {[llength $columns] != 35} {
        error "order check: [llength $columns] columns, 35 needed"
    }
    set index -1
    foreach sample $times {
        incr index
        if {$sample >= $time} {
            break
        }
    }
    set bits [lmap column $columns {expr {[lindex $column $index] > 0.5}}]
    set p [expr {[lindex $bits 0] * 8 + [lindex $bits 1] * 4 + [lindex $bits 2] * 2 + [lindex $bits 3]}]
    set units [lreverse [lrange $bits 4 18]]
    set on [tcl::mathop::+ {*}$units]
    if {$units ne [concat [lrepeat $on 1] [lrepeat [expr {15 - $on}] 0]]} {
        error "order check: band_t is no thermometer at $time s ([join $units {}], unit 0 first)"
    }
    set trim [expr {[lindex $bits 19] * 8 + [lindex $bits 20] * 4 + [lindex $bits 21] * 2 + [lindex $bits 22]}]
    set count [expr {[lindex $bits 31] * 8 + [lindex $bits 32] * 4 + [lindex $bits 33] * 2 + [lindex $bits 34]}]
    return [dict create p $p band [expr {15 - $on}] trim $trim count $count]
}

proc ::fenring::system::order_check {logic dir} {
    variable order_writes
    variable order_samples
    set bus [file join $dir order_bus.txt]
    set channel [open $bus w]
    puts -nonewline $channel [bus_source 7e-9 $order_writes]
    close $channel
    fenring::spice::run $dir order [order_deck $logic $bus]
    set nodes [output_nodes [logic_ports $logic]]
    set data [fenring::measure::read_wrdata [file join $dir order.txt] [llength $nodes]]
    set times [lindex $data 0]
    set columns {}
    foreach node [output_nodes {{pins_out 30 0} {band_count 3 0}}] {
        lappend columns [lindex $data [expr {[lsearch -exact $nodes $node] + 1}]]
    }
    foreach sample $order_samples {
        lassign $sample time name expected
        set found [dict get [order_values $times $columns $time] $name]
        if {$found != $expected} {
            error "order check: $name reads $found at $time s, $expected expected"
        }
    }
}

# output ports of the d_cosim library in vlnggen's order, each as {name msb lsb}, from
# the port list it leaves beside the library
proc ::fenring::system::logic_ports {library} {
    set list [file join [file dirname $library] fenring_cosim_obj_dir outputs.h]
    if {![file exists $list]} {
        error "logic_ports: no port list $list"
    }
    set channel [open $list]
    set text [read $channel]
    close $channel
    set ports {}
    foreach {line name msb lsb} [regexp -all -inline {VL_DATA\([^,]*,(\w+),(\d+),(\d+)\)} $text] {
        lappend ports [list $name $msb $lsb]
    }
    if {[lsort [lmap port $ports {lindex $port 0}]] ne {band_count pins_out}} {
        error "logic_ports: $list lists '[join [lmap port $ports {lindex $port 0}] {, }]', not pins_out and band_count"
    }
    return $ports
}

# d_cosim output nodes of the ports, most significant bit first
proc ::fenring::system::output_nodes {ports} {
    set units {}
    for {set unit 14} {$unit >= 0} {incr unit -1} {
        lappend units t$unit
    }
    set bits [dict create \
        pins_out [list p3 p2 p1 p0 {*}$units trim3 trim2 trim1 trim0 hiz sel_lo sel_mid sel_hi lock cal_done cal_fail mon_flag] \
        band_count {count3 count2 count1 count0}]
    set nodes {}
    foreach port $ports {
        lassign $port name msb lsb
        if {![dict exists $bits $name] || $msb - $lsb + 1 != [llength [dict get $bits $name]] || $lsb != 0} {
            error "output_nodes: port $name\[$msb:$lsb\] is not one of the wrapper's"
        }
        lappend nodes {*}[dict get $bits $name]
    }
    return $nodes
}

# linear interpolation of values on an increasing grid, clamped at its ends
proc ::fenring::system::on_grid {grid values x} {
    if {[llength $grid] != [llength $values] || [llength $grid] < 2} {
        error "on_grid: [llength $grid] grid points against [llength $values] values"
    }
    number on_grid position $x
    set previous ""
    foreach point $grid value $values {
        number on_grid "grid point" $point
        number on_grid value $value
        if {$previous ne "" && $point <= $previous} {
            error "on_grid: grid is not increasing at $point"
        }
        set previous $point
    }
    if {$x <= [lindex $grid 0]} {
        return [lindex $values 0]
    }
    for {set i 1} {$i < [llength $grid]} {incr i} {
        set x1 [lindex $grid $i]
        if {$x <= $x1} {
            set x0 [lindex $grid $i-1]
            set y0 [lindex $values $i-1]
            return [expr {$y0 + ([lindex $values $i] - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return [lindex $values end]
}

# pump currents of every code from the measured ones, log-linear between them
proc ::fenring::system::code_currents {measured which} {
    set codes [lsort -integer [dict keys $measured]]
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        set below [lindex $codes 0]
        set above [lindex $codes end]
        foreach known $codes {
            if {$known <= $code} {
                set below $known
            }
        }
        foreach known [lreverse $codes] {
            if {$known >= $code} {
                set above $known
            }
        }
        set low [dict get $measured $below $which]
        set high [dict get $measured $above $which]
        number code_currents current $low
        number code_currents current $high
        if {$low <= 0 || $high <= 0} {
            error "code_currents: current of code $below or $above is not positive"
        }
        if {$above == $below} {
            lappend currents $low
        } else {
            set fraction [expr {double($code - $below) / ($above - $below)}]
            lappend currents [expr {$low * pow($high / $low, $fraction)}]
        }
    }
    return $currents
}

# mid-window frequency of every band, geometric between bands 0 and 15
proc ::fenring::system::geometric_bands {low high} {
    foreach value [list $low $high] {
        number geometric_bands frequency $value
        if {$value <= 0} {
            error "geometric_bands: frequency $value is not positive"
        }
    }
    set step [expr {pow($high / $low, 1.0 / 15.0)}]
    set result {}
    for {set band 0} {$band < 16} {incr band} {
        lappend result [expr {$low * pow($step, $band)}]
    }
    return $result
}

# grid points whose values on_grid weighs at x: one on or beyond the grid's ends and
# at a point, else the two around it
proc ::fenring::system::brackets {grid x} {
    number brackets position $x
    set tolerance 1e-3
    if {$x <= [lindex $grid 0] + $tolerance} {
        return [list [lindex $grid 0]]
    }
    if {$x >= [lindex $grid end] - $tolerance} {
        return [list [lindex $grid end]]
    }
    for {set i 1} {$i < [llength $grid]} {incr i} {
        set point [lindex $grid $i]
        if {abs($x - $point) <= $tolerance} {
            return [list $point]
        }
        if {$x < $point} {
            return [list [lindex $grid $i-1] $point]
        }
    }
}

# bands that a run settles in at temperatures where their mid-window frequency was not
# measured, as {band grid_point}; measured is a dict from grid point to bands.
# Samples between bands are passed over.
proc ::fenring::system::unmeasured_visits {times bands temperatures measured grid} {
    series unmeasured_visits $times $bands
    series unmeasured_visits $times $temperatures
    set result {}
    foreach band $bands temperature $temperatures {
        set nearest [expr {round($band)}]
        if {abs($band - $nearest) > 0.05} {
            continue
        }
        foreach point [brackets $grid $temperature] {
            if {![dict exists $measured $point] || $nearest ni [dict get $measured $point]} {
                if {[list $nearest $point] ni $result} {
                    lappend result [list $nearest $point]
                }
            }
        }
    }
    return $result
}

# frequency at mid-window of every band at one temperature, interpolated on the grid;
# mids is a dict from grid temperature and band to frequency
proc ::fenring::system::mids_at {mids temperature} {
    variable temperatures
    set result {}
    for {set band 0} {$band < 16} {incr band} {
        set values [lmap point $temperatures {dict get $mids $point $band}]
        lappend result [on_grid $temperatures $values $temperature]
    }
    return $result
}

# mid-window frequency of every band at every grid temperature: measured, else
# geometric between bands 0 and 15, which must be measured
proc ::fenring::system::full_mids {measured} {
    variable temperatures
    set result [dict create]
    foreach temperature $temperatures {
        if {![dict exists $measured $temperature 0] || ![dict exists $measured $temperature 15]} {
            error "full_mids: band 0 or 15 not measured at $temperature C"
        }
        set known [dict get $measured $temperature]
        set estimate [geometric_bands [dict get $known 0] [dict get $known 15]]
        for {set band 0} {$band < 16} {incr band} {
            if {[dict exists $known $band]} {
                dict set result $temperature $band [dict get $known $band]
            } else {
                dict set result $temperature $band [lindex $estimate $band]
            }
        }
    }
    return $result
}

# the band search at every temperature where calibration runs, for every target
# {frequency ratio}: the bands chosen and their neighbours within 1/128 of the target,
# whose tuning curves are measured, and every band whose mid-window frequency the
# search and that choice read
proc ::fenring::system::choose {mids calibrations targets} {
    set chosen {}
    set read {}
    foreach temperature $calibrations {
        set middle [mids_at $mids $temperature]
        foreach target $targets {
            set frequency [lindex $target 0]
            lassign [fenring::vcoband::search $middle $frequency] code tried
            lappend chosen $code
            lappend read {*}$tried
            foreach other [list [expr {$code - 1}] [expr {$code + 1}]] {
                if {$other >= 0 && $other <= 15} {
                    lappend read $other
                    if {abs([lindex $middle $other] - $frequency) - abs([lindex $middle $code] - $frequency) <= $frequency / 128.0} {
                        lappend chosen $other
                    }
                }
            }
        }
    }
    return [list [lsort -integer -unique $chosen] [lsort -integer -unique $read]]
}

# bands still to sweep at mid-window, as a dict from grid temperature to bands: those
# that the search reads, at the grid points around each calibration temperature, and
# the chosen bands everywhere
proc ::fenring::system::missing_mids {measured chosen read calibrations} {
    variable temperatures
    set wanted [dict create]
    foreach temperature $temperatures {
        dict set wanted $temperature $chosen
    }
    foreach temperature $calibrations {
        foreach point [brackets $temperatures $temperature] {
            dict lappend wanted $point {*}$read
        }
    }
    set missing [dict create]
    foreach temperature $temperatures {
        set bands {}
        foreach band [lsort -integer -unique [dict get $wanted $temperature]] {
            if {![dict exists $measured $temperature $band]} {
                lappend bands $band
            }
        }
        dict set missing $temperature $bands
    }
    return $missing
}

# chosen bands without tuning curves, by grid temperature
proc ::fenring::system::missing_curves {curves chosen} {
    variable temperatures
    set missing [dict create]
    foreach temperature $temperatures {
        dict set missing $temperature [lmap band $chosen {
            expr {[dict exists $curves $temperature $band] ? [continue] : $band}
        }]
    }
    return $missing
}
