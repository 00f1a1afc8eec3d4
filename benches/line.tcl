set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib lock_search.tcl]
source [file join $root benches lib capacitance.tcl]
source [file join $root benches lib jitter.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set netlist [bench::setting netlist]
set half [expr {$vdd / 2.0}]
set period 4e-9

# EXTRACTED TAP WIRING
set totals [capacitance::read $netlist dll_core]
foreach kind {tap tb} {
    set values {}
    for {set k 0} {$k <= 16} {incr k} {
        set farads [capacitance::of $totals $kind$k]
        lappend values $farads
        bench::print ${kind}${k}_cap_ff [expr {$farads * 1e15}]
    }
    bench::print ${kind}_cap_spread_ff [expr {[capacitance::spread $values] * 1e15}]
}

# The detector races ck16 against ck0, so their loads are shown side by side.
foreach net {ck0 ck16} {
    bench::print ${net}_cap_ff [expr {[capacitance::of $totals $net] * 1e15}]
}

# CONTROL
# The search runs on the line with its full latches; the phases below are
# taken with the latches' input stage alone.
set control [lock_search::run $folder "Delay line control search" $half]
set search_cpu [bench::cpu_seconds]

# DECK
set taps {}
for {set k 0} {$k < 16} {incr k} {
    lappend taps v(tb$k)
}
lappend taps v(xcore.tb16)
set loads {}
for {set k 0} {$k < 16} {incr k} {
    set inputs [expr {$k % 2 ? "tb$k tb[expr {($k + 8) % 16}]" : "tb[expr {($k + 8) % 16}] tb$k"}]
    append loads "xstart$k 0 $inputs vdd 0 latch_load\nxstop$k 0 $inputs vdd 0 latch_load\n"
}
set deck [file join $folder line.sp]
set handle [open $deck w]
puts $handle "Delay line held at its detector's balance
.include [bench::setting header]
.include $netlist
.include [file join $root benches latch_load.spice]

* SUPPLY AND REFERENCE CLOCK
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable 0 {vdd}

* LINE
xcb clk_ref enable clk_line vdd 0 clock_buffer
xcore clk_line enable vctrl vdd 0 early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 clk0 clk8 ck13 ck14 vdd 0 dll_core
xfilter vctrl vdd vdd 0 loop_filter
vcontrol control 0 $control
rcontrol control vctrl 100

* LOGIC PINS
cclk0 clk0 0 7.7f
cclk8 clk8 0 9.3f
cck13 ck13 0 3.4f
cck14 ck14 0 3.4f
cearly early 0 5.1f
cmon mon 0 5.1f

* LATCH INPUTS
$loads
.options klu bypass=1
.save [join $taps]
.control
set wr_singlescale
set wr_vecnames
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
set jitter [jitter::estimate $folder $control]
bench::print stage_noise_mv [expr {[dict get $jitter noise_v] * 1e3}]
bench::print stage_slew_v_per_ns [expr {[dict get $jitter slew_v_per_s] * 1e-9}]
bench::print jitter_stage_estimate_ps [expr {[dict get $jitter stage_s] * 1e12}]
bench::print jitter_tap16_estimate_ps [expr {[dict get $jitter tap16_s] * 1e12}]
bench::print cpu_s [expr {$search_cpu + $run_cpu + [dict get $jitter cpu_s]}]
