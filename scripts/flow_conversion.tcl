#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set update [expr {[lsearch -exact $argv --update] >= 0}]
set arguments [lsearch -all -inline -not -exact $argv --update]
if {[llength $arguments] > 1} {
    puts stderr "usage: tclsh scripts/flow_conversion.tcl ?--update? ?RUN_FOLDER?"
    exit 2
}
set run [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build flow]}]]
set committed [file join $root benches lib routed_delays.tcl]
set config [file join $root flow config.mk]

proc fail {message} {
    puts stderr "flow_conversion: $message"
    exit 1
}

# Runs a command under bash and returns the processor time of its children,
# which is where make and OpenROAD spend it.
proc timed {name command log} {
    set pipe [open "|bash -c {$command > '$log' 2>&1; status=\$?; times; exit \$status}" r]
    set times [read $pipe]
    if {[catch {close $pipe}]} {
        fail "$name failed, see $log"
    }
    set lines [split $times \n]
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines 1] -> um us sm ss]} {
        fail "no processor time from bash for $log"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A path line of a timing report: kind, port, register, clock, the delays
# of a rising and a falling input, and the clock delay.
proc paths_row {line} {
    if {[llength $line] != 7} {
        return 0
    }
    foreach value [lrange $line 4 6] {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}

# INPUTS
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
foreach tool {make bash openroad yosys klayout} {
    if {[auto_execok $tool] eq {}} {
        fail "$tool is not on PATH"
    }
}
set make_arguments [list -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config WORK_HOME=$run/orfs \
                        ALKEDA_ROOT=$root NUM_CORES=1]

# LIBERTY OF EACH CORNER
# The slow and fast views are the ones that config.mk gives the flow, and the
# typical one is the platform's own.
if {[catch {exec make -s {*}$make_arguments print-LIB_FILES print-SLOW_LIB_FILES print-FAST_LIB_FILES} listing]} {
    fail "make cannot read $config: $listing"
}
set liberty [dict create]
foreach {corner name} {tt LIB_FILES slow SLOW_LIB_FILES fast FAST_LIB_FILES} {
    if {![regexp -line "^$name: *(\\S+) *\$" $listing -> file] || ![file readable $file]} {
        fail "no readable $name in $config"
    }
    dict set liberty $corner $file
}

# FLOW
# Every run starts from an empty folder, so that a stale result can never be
# read as a fresh one.
file delete -force $run/orfs
file mkdir $run/orfs
set cpu [timed "the flow" "cd '$run' && make [join $make_arguments] finish" $run/flow.log]

set results $run/orfs/results/sky130hd/conversion/base
set reports $run/orfs/reports/sky130hd/conversion/base
set logs $run/orfs/logs/sky130hd/conversion/base
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists $results/$name]} {
        fail "the flow wrote no $results/$name"
    }
}

# ROUTING
set route_log [read_file $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)\.} $route_log]
if {![llength $counts]} {
    fail "no violation count in $logs/5_2_route.log"
}
set violations [lindex $counts end]
set listed [regexp -all {violation type:} [read_file $reports/5_route_drc.rpt]]
if {$listed != $violations} {
    fail "the router counted $violations violations but its report lists $listed"
}

# TIMING
set figures [dict create]
dict for {corner file} $liberty {
    set report $run/timing_$corner.txt
    file delete $report
    set command "cd '$run' && FLOW_LIBERTY='$file' FLOW_ODB='$results/6_final.odb'\
        FLOW_SPEF='$results/6_final.spef' FLOW_SDC='$root/flow/constraint.sdc' FLOW_REPORT='$report'\
        openroad -no_init -no_splash -exit '$root/flow/timing.tcl'"
    set cpu [expr {$cpu + [timed "timing at $corner" $command $run/timing_$corner.log]}]

    set slacks [dict create]
    set events {}
    set samples {}
    foreach line [split [read_file $report] \n] {
        if {$line eq {}} {
            continue
        }
        set kind [lindex $line 0]
        if {$kind in {setup_slack_ns hold_slack_ns} && [llength $line] == 2 &&
            [string is double -strict [lindex $line 1]]} {
            dict set slacks $kind [lindex $line 1]
        } elseif {$kind eq "event" && [paths_row $line]} {
            lappend events [lrange $line 1 end]
        } elseif {$kind eq "sample" && [paths_row $line]} {
            lappend samples [lrange $line 1 end]
        } else {
            fail "cannot read '$line' in $report"
        }
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {![dict exists $slacks $name]} {
            fail "no $name in $report"
        }
    }

    # Each event port must reach one capture register in each clock domain.
    foreach port {start_evt stop_evt} {
        set domains {}
        foreach row $events {
            if {[lindex $row 0] eq $port} {
                lappend domains [lindex $row 2]
            }
        }
        if {[lsort $domains] ne {clk0 clk8}} {
            fail "$port reaches registers on '$domains' in $report, expected one on clk0 and one on clk8"
        }
    }
    if {![llength $samples]} {
        fail "no phase-sample paths in $report"
    }
    dict set figures $corner [dict create slacks $slacks events $events samples $samples]
}

# ROUTED DELAYS
set lines {}
dict for {corner entry} $figures {
    set delays [dict create liberty [file rootname [file tail [dict get $liberty $corner]]]]
    foreach row [dict get $entry events] {
        lassign $row port register clock rise_ns fall_ns clock_ns
        foreach {key value} [list $clock $clock_ns ${port}_rise $rise_ns ${port}_fall $fall_ns] {
            if {![dict exists $delays $key] || $value > [dict get $delays $key]} {
                dict set delays $key $value
            }
        }
    }
    set sample_delays {}
    foreach row [dict get $entry samples] {
        lappend sample_delays {*}[lrange $row 3 4]
    }
    dict set delays samples_min [tcl::mathfunc::min {*}$sample_delays]
    dict set delays samples_max [tcl::mathfunc::max {*}$sample_delays]
    set text [dict get $delays liberty]
    dict for {key value} [dict remove $delays liberty] {
        append text [format " %s %.3f" $key $value]
    }
    lappend lines "    $corner {liberty $text}"
}
set handle [open $run/routed_delays.tcl w]
puts $handle "# Generated by scripts/flow_conversion.tcl from the routed conversion block. Do not edit by hand."
puts $handle "# Delays in ns without derate at each Liberty corner: clk0 and clk8 from their ports to the"
puts $handle "# capture registers' CLK pins (rising), start_evt and stop_evt to those registers' D pins for"
puts $handle "# a rising and a falling input, and the shortest and longest paths from the phase samples"
puts $handle "# (start_q, stop_q) to any register."
puts $handle "set routed_delays {"
puts $handle [join $lines \n]
puts $handle "}"
close $handle

# FIGURES
# Slacks are the worst of the slow and fast corners. The clock offset is
# the clock delay less the rising event's delay into each capture register,
# and the one furthest from zero over every corner is given.
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [dict get $figures $corner slacks setup_slack_ns]
    lappend hold [dict get $figures $corner slacks hold_slack_ns]
}
set offset {}
dict for {corner entry} $figures {
    foreach row [dict get $entry events] {
        lassign $row port register clock rise_ns fall_ns clock_ns
        set difference [expr {$clock_ns - $rise_ns}]
        puts [format "%-5s %-9s %-26s clock %6.3f ns  event %6.3f ns  offset %+.3f ns" \
                  $corner $port $register $clock_ns $rise_ns $difference]
        if {$offset eq {} || abs($difference) > abs($offset)} {
            set offset $difference
        }
    }
    puts [format "%-5s setup slack %.3f ns, hold slack %.3f ns" $corner \
              [dict get $entry slacks setup_slack_ns] [dict get $entry slacks hold_slack_ns]]
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
puts [format "clock_offset_ns = %.4f" $offset]
puts [format "flow_cpu_s = %.1f" $cpu]

if {$update} {
    file copy -force $run/routed_delays.tcl $committed
    puts "flow_conversion: copied to $committed"
}
