read_db $::env(FLOW_ODB)
foreach file $::env(FLOW_LIBS) {
    read_liberty $file
}

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation

set check $::env(FLOW_CHECK)
set unit "[sta::unit_scale_abbreviation time][sta::unit_suffix time]"
set ends [find_timing_paths -path_delay [dict get {setup max hold min} $check] -group_path_count 1 -sort_by_slack]
foreach end $ends {
    set clock [get_property $end endpoint_clock]
    set clock_name [expr {$clock eq "NULL" ? "none" : [get_full_name $clock]}]
    puts [format "path %s %s %.2f %s %s" $check $clock_name [get_property $end slack] $unit \
        [get_full_name [get_property $end endpoint]]]
}
puts "timing complete: $check, [llength $ends] paths"
