foreach name {KHATUNE_LIBERTY KHATUNE_ODB KHATUNE_RCX KHATUNE_SDC KHATUNE_SPEF KHATUNE_FIGURES KHATUNE_CHECK} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}

read_liberty $::env(KHATUNE_LIBERTY)
read_db $::env(KHATUNE_ODB)

extract_parasitics -ext_model_file $::env(KHATUNE_RCX)
write_spef $::env(KHATUNE_SPEF)
read_spef $::env(KHATUNE_SPEF)

set ::clock_tree_built 1
source $::env(KHATUNE_SDC)
set_propagated_clock [all_clocks]

set figures [open $::env(KHATUNE_FIGURES) w]

if {$::env(KHATUNE_CHECK) eq "timing"} {
    report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 5 -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    check_setup -verbose

    # the kit's gate carries its own setup and hold on the enable, against the clock's rising edge
    set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
    foreach gate $gates {
        report_checks -path_delay min_max -to [get_pins [get_full_name $gate]/GATE] -digits 3
    }

    puts $figures "setup_slack_ns = [format %.4f [worst_slack -max]]"
    puts $figures "hold_slack_ns = [format %.4f [worst_slack -min]]"
    puts $figures "derate_pct = $derate_pct"
    puts $figures "antenna_violations = [check_antennas]"

    # latest and earliest arrival at each array and dither line
    foreach port [get_ports {fine[*] dith[*]}] {
        set name [string map {[ _ ] {}} [get_full_name $port]]
        foreach {delay label} {max late min early} {
            set ends [find_timing_paths -to $port -path_delay $delay]
            if {[llength $ends] != 1} { error "[llength $ends] $delay paths to [get_full_name $port]" }
            set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
            puts $figures "${label}_${name}_ns = [format %.4f $arrival]"
        }
    }
} else {
    # in lock the divider runs at the reference rate
    create_clock -name div -period 10.0 [get_ports div]
    set_propagated_clock [get_clocks div]
    report_power -digits 4

    # In lock the bus is idle and the band search has ended, so both clock gates stay shut. Left to itself OpenSTA
    # would derive their enables' duty from the default input activity.
    set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
    if {[llength $gates] != 2} { error "[llength $gates] clock gates in the routed block, 2 expected" }
    set enables {}
    foreach gate $gates { lappend enables [get_pins [get_full_name $gate]/GATE] }
    set_power_activity -pins $enables -activity 0 -duty 0
    puts "clock gates shut: [lmap gate $gates {get_full_name $gate}]"
    report_power -digits 4
    lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
    puts $figures "power_mw = [format %.4f [expr {$total * 1e3}]]"
}
close $figures
