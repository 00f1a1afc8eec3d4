# One Liberty corner at a time, because a session with several corners mixes
# their clock latencies. Run by scripts/flow_conversion.tcl in OpenROAD.

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

set report [open $::env(FLOW_REPORT) w]

# SLACK
# worst_slack covers the recovery and clock-gating checks too.
puts $report "setup_slack_ns [worst_slack -max]"
puts $report "hold_slack_ns [worst_slack -min]"
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}

# PATH DELAYS
# Taken without the derate, as the channel bench will see them. The event
# delay runs from the port to the register's D pin, and the clock delay from
# the clock port to the same register's CLK pin. An event is resolved on its
# rising edge. The falling edge takes about 40% longer through the buffers at
# the slow corner, so each edge is given.
unset_timing_derate

proc path_delays {port edge} {
    set rows {}
    foreach path_end [find_timing_paths -${edge}_from [get_ports $port] -path_delay max \
                          -group_path_count 1000 -endpoint_path_count 1] {
        set points [get_property $path_end points]
        set first [get_property [lindex $points 0] arrival]
        set last [get_property [lindex $points end] arrival]
        set register [get_full_name [get_cells -of_objects [$path_end pin]]]
        set clock [get_name [$path_end target_clk]]
        dict set rows $register [list $clock [expr {$last - $first}] [expr {[$path_end target_clk_delay] * 1e9}]]
    }
    return $rows
}

proc report_paths {report kind port} {
    set rising [path_delays $port rise]
    set falling [path_delays $port fall]
    dict for {register row} $rising {
        lassign $row clock rise_ns clock_ns
        if {![dict exists $falling $register]} {
            puts stderr "timing: no falling path from $port to $register"
            exit 1
        }
        set fall_ns [lindex [dict get $falling $register] 1]
        puts $report [list $kind $port $register $clock $rise_ns $fall_ns $clock_ns]
    }
}

foreach port {start_evt stop_evt} {
    report_paths $report event $port
}
foreach port [get_ports {start_q[*] stop_q[*]}] {
    report_paths $report sample [get_full_name $port]
}

close $report
exit 0
