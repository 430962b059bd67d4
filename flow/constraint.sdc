current_design fenring_ctrl

# times in ps, loads in fF
set ref_period 4000
set fdiv_period 2667
set mon_period 2000
set io_fraction 0.2

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]
create_clock -name mon_clk -period $mon_period [get_ports mon_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# margin of 10% of every period for setup, for the reference's jitter and for logic still to come
foreach clock {clk_ref fdiv mon_clk} {
    set_clock_uncertainty -setup [expr {0.1 * [get_property [get_clocks $clock] period]}] [get_clocks $clock]
    set_clock_uncertainty -hold 20 [get_clocks $clock]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports, all on the reference clock
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]
set_input_delay [expr {$ref_period * $io_fraction}] -clock clk_ref $inputs
set_output_delay [expr {$ref_period * $io_fraction}] -clock clk_ref [all_outputs]

# the divider and monitor counts cross in Gray code through two-flop synchronisers, so
# every crossing is bounded to one period of its launching clock instead of being cut;
# a longer path could skew the sampled code by more than one count
foreach {from period} [list fdiv $fdiv_period mon_clk $mon_period clk_ref $ref_period] {
    foreach to {clk_ref fdiv mon_clk} {
        if {$to ne $from} {
            set_max_delay $period -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
            set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
        }
    }
}
