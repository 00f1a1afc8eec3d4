set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib capacitance.tcl]
source [file join $root benches lib lock_search.tcl]
source [file join $root benches lib locked_start.tcl]

set case [lindex $argv 0]
if {$case ni {enable ramp harmonic}} {
    error "usage: acquisition.tcl enable|ramp|harmonic"
}
set folder [bench::setting dir]
set vdd [bench::setting vdd]
set half [expr {$vdd / 2.0}]
set period 4e-9
set search_cpu 0

# CASES
# enable: the loop starts as a locked run leaves it (control logic locked,
# detector holding early, control at 1 V) with enable low, and enable rises
# once power-down has clamped the control to vdd and stopped the bias.
# ramp: the supply ramps up from zero with enable low, then enable rises.
# harmonic: the control logic starts locked while the control sits 130 mV
# below the searched locked value, a line near two periods long at tt, and
# the tap-11 monitor must restart acquisition.
set supply "{vdd}"
set hold 0
if {$case eq "enable"} {
    set from 40e-9
    set initial [concat [locked_start::initial {} $vdd 1.0] [list "v(early)=$vdd"]]
} elseif {$case eq "ramp"} {
    set from 140e-9
    set supply [bench::pwl {0 0 10e-9 0 110e-9 {vdd}}]
    set initial {}
} else {
    set from 0
    set hold {vdd}
    set locked_control [lock_search::run $folder "Control voltage search" $half]
    set search_cpu [bench::cpu_seconds]
    set initial [locked_start::initial {} $vdd [expr {$locked_control - 0.13}]]
}
if {$from > 0} {
    set enable_points [list 0 0 $from 0 [expr {$from + 200e-12}] {vdd}]
} else {
    set enable_points [list 0 {vdd}]
}
set limit [expr {$from + 1600e-9}]

# DECK
# The loop alone: clock buffer, core, filter and control, with the bias
# generator, whose current the enable edge checks. No latch fires here, so
# the taps carry the latches' input stage and the banks' wiring, and the
# logic pins are capacitors.
set deck [file join $folder acquisition.sp]
set handle [open $deck w]
puts $handle "Delay-locked loop acquisition, $case case
.include [bench::setting header]
.include [bench::setting netlist]

vdd vdd 0 $supply
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable_source 0 [bench::pwl $enable_points]
renable enable_source enable 200

xbias enable ib_fe vdd 0 bias_gen
vbias ib_fe fe 0
xfe fe fe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb clk_ref enable clk_line vdd 0 clock_buffer
xcore clk_line enable vctrl up_b dn early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 clk0 clk8 ck13 ck14 vdd 0 dll_core
xfilter vctrl clamp_b vdd 0 loop_filter
xcontrol clk8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd 0 dll_control

* START-UP HOLD
* A line that starts from rest has not yet carried the clock to taps 11 and 12 when
* ck0 first rises, and the monitor would read a wrong lock. In the harmonic
* case the monitor output is held high for 20 ns while the line fills, then
* released, so that only the long line can restart acquisition.
vhold hold 0 pwl(0 $hold 20n $hold 20.1n 0)
shold mon vdd hold 0 start_hold
.model start_hold sw vt={vdd / 2} vh=0.1 ron=200 roff=1e12
cclk0 clk0 0 7.5f
cclk8 clk8 0 5.9f
clocked locked 0 12f

* TAP LOADS
[lock_search::tap_loads input_stage]"

# STOPPING
# The run stops once locked has held for 32 periods. locked can start high
# from the initial state, so the run first waits for the enable edge, or in
# the harmonic case for the restart.
set saved {v(tb0) v(tb16) v(locked) v(clamp_b) v(vctrl) i(vbias)}
if {$case eq "harmonic"} {
    set wait "stop when v(clamp_b) < $half"
} else {
    set wait "stop when time > [format %.12g $from]"
}
append wait "\nrun\ndelete all\nstop when v(locked) > $half\nresume"
if {[llength $initial]} {
    puts $handle ".ic [join $initial]"
}
puts $handle ".options klu bypass=1
.save [join $saved]
.tran 50p [format %.12g $limit]
.control
set wr_singlescale
set wr_vecnames
$wait
let locked_at = time\[length(time) - 1\]
delete all
let finish = locked_at + [expr {32 * $period}]
stop when time > \$&finish
resume
wrdata acquisition.txt [join $saved]
.endc
.end"
close $handle
bench::ngspice $deck

# POWER-DOWN STATE AT THE ENABLE EDGE
set table [measure::read_table [file join $folder acquisition.txt]]
set time [measure::column $table time]
set end [lindex $time end]
if {$case ne "harmonic"} {
    set control_gap [expr {$vdd - [measure::value_at $time [measure::column $table v(vctrl)] $from]}]
    set bias_current [expr {abs([measure::value_at $time [measure::column $table i(vbias)] $from])}]
    bench::print control_below_vdd_mv [expr {$control_gap * 1e3}]
    bench::print bias_at_enable_ua [expr {$bias_current * 1e6}]
    if {abs($control_gap) > 10e-3 || $bias_current > 0.1e-6} {
        error "at the enable edge the control is [expr {$control_gap * 1e3}] mV below vdd and the bias carries [expr {$bias_current * 1e6}] uA: not powered down"
    }
}

# LOCK
set first [measure::crossings $time [measure::column $table v(tb0)] $half fall]
set last [measure::crossings $time [measure::column $table v(tb16)] $half fall]
set pairs [measure::offsets $first $last $period [expr {$period / 2}]]
set locked_wave [measure::column $table v(locked)]
set rises [measure::crossings $time $locked_wave $half rise]
set falls [measure::crossings $time $locked_wave $half fall]
if {![llength $rises] || [measure::value_at $time $locked_wave $end] < $half} {
    error "locked did not rise and stay high by [expr {$end * 1e9}] ns"
}
set locked_at [lindex $rises end]
if {$end - $locked_at < 32 * $period - 1e-12} {
    error "locked held for [expr {($end - $locked_at) * 1e9}] ns only"
}
set lock_at [measure::settle_time [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}] 25e-12]
bench::print lock_ns [expr {($lock_at - $from) * 1e9}]
bench::print locked_ns [expr {($locked_at - $from) * 1e9}]
set clamps [measure::crossings $time [measure::column $table v(clamp_b)] $half fall]
bench::print restarts [llength [lmap edge $clamps {expr {$edge > $from ? $edge : [continue]}}]]
set near {}
foreach pair $pairs {
    if {[lindex $pair 0] >= $locked_at} {
        lappend near [lindex $pair 1]
    }
}
bench::print tap16_at_locked_ps [expr {abs([measure::worst $near]) * 1e12}]

# PUMP STEPS
# Force and coarse pump at the high current every period, so until the line
# first comes within 20 ps of a period its delay grows by one coarse step a
# period. The first four periods after enable are left out, because the
# first tap-0 edge can come from a clipped reference period. The ramp takes
# each tap-0 edge's own tap-16 edge, since at ff the line starts shorter than
# half a period. Once locked the fine step shows as the change between
# periods.
if {$case ne "harmonic"} {
    set ramp {}
    set after [lmap edge $first {expr {$edge > $from ? $edge : [continue]}}]
    foreach pair [lrange [measure::delays $after $last] 4 end] {
        set error [expr {[lindex $pair 1] - $period}]
        if {$error > -20e-12 || ([llength $ramp] && $error < [lindex $ramp end] - $period / 2)} {
            break
        }
        lappend ramp $error
    }
    set coarse [lsort -real [measure::steps $ramp 8]]
    bench::print coarse_step_min_ps [expr {[lindex $coarse 0] * 1e12}]
    bench::print coarse_step_max_ps [expr {[lindex $coarse end] * 1e12}]
    bench::print fine_step_ps [expr {[measure::median [lmap step [measure::steps $near 1] {expr {abs($step)}}]] * 1e12}]
}
bench::print cpu_s [expr {$search_cpu + [bench::cpu_seconds]}]
