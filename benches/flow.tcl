set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]

set folder [bench::setting dir]
set started [clock milliseconds]

# FLOW
# The script prints its own figures. Its processor time comes from bash's
# account of every tool that it ran.
if {[catch {exec tclsh [file join $root scripts flow_conversion.tcl] [file join $folder flow] 2>@1} output]} {
    puts $output
    puts stderr "flow: the flow script failed"
    exit 1
}

# FIGURES
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            puts stderr "flow: cannot read '$line'"
            exit 1
        }
        dict set figures $name $value
    } else {
        puts $line
    }
}
foreach name {setup_slack_ns hold_slack_ns route_violations clock_offset_ns flow_cpu_s} {
    if {![dict exists $figures $name]} {
        puts stderr "flow: the flow script printed no $name"
        exit 1
    }
}

bench::print setup_slack_ns [dict get $figures setup_slack_ns]
bench::print hold_slack_ns [dict get $figures hold_slack_ns]
bench::print route_violations [dict get $figures route_violations]
bench::print clock_offset_ns [dict get $figures clock_offset_ns]
bench::print elapsed_s [expr {([clock milliseconds] - $started) / 1000.0}]
bench::print cpu_s [dict get $figures flow_cpu_s]
