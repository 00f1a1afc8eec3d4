set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib capacitance.tcl]
source [file join $root benches lib lock_search.tcl]
source [file join $root benches lib jitter.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set netlist [bench::setting netlist]
set half [expr {$vdd / 2.0}]
set period 4e-9

# EXTRACTED TAP WIRING
# The detector races ck16 against ck0, so their loads are shown side by
# side. A schematic core has no wiring to show, and its rows go unmet.
set names {}
foreach kind {tap tb} {
    for {set k 0} {$k <= 16} {incr k} {
        lappend names $kind$k
    }
}
lappend names ck0 ck16
lassign [capacitance::nets $netlist dll_core $names] drawn values
if {$drawn} {
    foreach kind {tap tb} first {0 17} {
        set nets [lrange $values $first [expr {$first + 16}]]
        for {set k 0} {$k <= 16} {incr k} {
            bench::print ${kind}${k}_cap_ff [expr {[lindex $nets $k] * 1e15}]
        }
        bench::print ${kind}_cap_spread_ff [expr {[capacitance::spread $nets] * 1e15}]
    }
    foreach net {ck0 ck16} farads [lrange $values end-1 end] {
        bench::print ${net}_cap_ff [expr {$farads * 1e15}]
    }
} else {
    puts "No tap or tb capacitance: dll_core in this netlist is its schematic"
}

# CONTROL
# The core alone is drawn in this configuration, so every tb net carries
# the latches' input stage without the banks' wiring.
set load input_stage_unwired
set control [lock_search::run $folder "Delay line control search" $half $load]
set search_cpu [bench::cpu_seconds]

# DECK
set taps [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat v(tb $k )}]
set deck [file join $folder line.sp]
set handle [open $deck w]
puts $handle "Delay line held at its detector's balance
.include [bench::setting header]
.include $netlist
[lock_search::circuit $load]
.options klu bypass=1
.save [join $taps]
.control
set wr_singlescale
set wr_vecnames
alter vcontrol = $control
tran 50p 64n
wrdata phases.txt [join $taps]
.endc
.end"
close $handle

# RUN
bench::ngspice $deck
set table [measure::read_table [file join $folder phases.txt]]
set time [measure::column $table time]
set edges {}
for {set k 0} {$k <= 16} {incr k} {
    set direction [expr {$k % 2 ? "rise" : "fall"}]
    lappend edges [measure::crossings $time [measure::column $table [lindex $taps $k]] $half $direction]
}
set rows [measure::phase_errors $edges [expr {$period / 16}] 30e-9 64e-9]
if {[llength $rows] < 3} {
    error "fewer than three complete periods of phase edges at the searched control"
}
set worst {}
foreach row $rows {
    lappend worst [measure::worst [lrange $row 1 end]]
}
set run_cpu [bench::cpu_seconds]
bench::print control_v $control
bench::print periods [llength $rows]
bench::print edge_error_ps [expr {abs([measure::worst $worst]) * 1e12}]

# JITTER ESTIMATE
# From .noise at the same control, not from the transient above.
set jitter [jitter::estimate $folder $control $load]
bench::print stage_noise_mv [expr {[dict get $jitter noise_v] * 1e3}]
bench::print stage_slew_v_per_ns [expr {[dict get $jitter slew_v_per_s] * 1e-9}]
bench::print jitter_stage_estimate_ps [expr {[dict get $jitter stage_s] * 1e12}]
bench::print jitter_tap16_estimate_ps [expr {[dict get $jitter tap16_s] * 1e12}]
bench::print cpu_s [expr {$search_cpu + $run_cpu + [dict get $jitter cpu_s]}]
