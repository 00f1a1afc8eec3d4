set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib lock_search.tcl]

set case [lindex $argv 0]
if {$case ni {relock harmonic}} {
    error "usage: acquisition.tcl relock|harmonic"
}
set folder [bench::setting dir]
set vdd [bench::setting vdd]
set half [expr {$vdd / 2.0}]
set period 4e-9

# CASES
# relock: the loop starts locked with the detector holding early, is powered
# down for 40 ns and enabled again, as after an earlier locked run.
# harmonic: the control logic starts locked while the control sits 100 mV
# below the locked value, a line near two periods long; the tap-12 monitor
# must restart acquisition.
set locked_state {xs2 1 xs1 1 xs0 0 xc0 0 xc1 0 xc2 0}
if {$case eq "relock"} {
    set control 1.0
    set enable_points [list 0 {vdd} 10e-9 {vdd} 10.2e-9 0 50e-9 0 50.2e-9 {vdd}]
    set from 50e-9
    set hold 0
    set initial [list "v(early)=$vdd" "v(xcore.xpd.qb)=0"]
} else {
    set locked_control [lock_search::run $folder "Control voltage search" $half]
    set control [expr {$locked_control - 0.1}]
    set enable_points [list 0 {vdd}]
    set from 0
    set hold {vdd}
    set initial [list "v(mon)=$vdd" "v(xcore.xmon.qb)=0"]
}
lappend initial "v(vctrl)=$control"
foreach {flop level} $locked_state {
    if {$level} {
        lappend initial "v(xcontrol.$flop.a_1108_47#)=$vdd" "v(xcontrol.$flop.a_1283_21#)=0"
    } else {
        lappend initial "v(xcontrol.$flop.a_1108_47#)=0" "v(xcontrol.$flop.a_1283_21#)=$vdd"
    }
}
set end [expr {$from + 1600e-9}]

# DECK
# The loop alone: clock buffer, core, filter and control, with the bias
# generator for vref, the 32 latches as tap loads and the logic pins as
# capacitors.
set deck [file join $folder acquisition.sp]
set handle [open $deck w]
puts $handle "Delay-locked loop acquisition, $case case
.include [bench::setting header]
.include [bench::setting netlist]

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable_source 0 [bench::pwl $enable_points]
renable enable_source enable 200

xbias enable ib_fe vref vdd 0 bias_gen
xfe ib_fe ib_fe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb clk_ref enable clk_line vdd 0 clock_buffer
xcore clk_line enable vctrl vref up_b dn early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 clk0 clk8 ck13 ck14 vdd 0 dll_core
xfilter vctrl clamp_b vdd 0 loop_filter
xcontrol clk8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd 0 dll_control

* START-UP HOLD
* The line starts from rest, so for its first few periods tap 12 has not yet
* been reached when ck0 rises and the monitor would read a wrong lock. In the
* harmonic case the monitor output is held high for 20 ns while the line
* fills, then released, so that only the long line can restart acquisition.
vhold hold 0 pwl(0 $hold 20n $hold 20.1n 0)
shold mon vdd hold 0 start_hold
.model start_hold sw vt={vdd / 2} vh=0.1 ron=200 roff=1e12
cclk0 clk0 0 7.7f
cclk8 clk8 0 5.9f
clocked locked 0 12f"
for {set k 0} {$k < 16} {incr k} {
    set inputs [expr {$k % 2 ? "tb$k vref" : "vref tb$k"}]
    puts $handle "xstart$k 0 $inputs start_q$k start_qb$k vdd 0 sa_latch"
    puts $handle "xstop$k 0 $inputs stop_q$k stop_qb$k vdd 0 sa_latch"
}
puts $handle "
.ic [join $initial]
.options klu bypass=1
.save v(tb0) v(xcore.tb16) v(locked) v(clamp_b)
.tran 50p [format %.12g $end]
.control
set wr_singlescale
set wr_vecnames
run
wrdata acquisition.txt v(tb0) v(xcore.tb16) v(locked) v(clamp_b)
.endc
.end"
close $handle
bench::ngspice $deck

# MEASURE
set table [measure::read_table [file join $folder acquisition.txt]]
set time [measure::column $table time]
set first [measure::crossings $time [measure::column $table v(tb0)] $half fall]
set last [measure::crossings $time [measure::column $table v(xcore.tb16)] $half fall]
set pairs [measure::offsets $first $last $period [expr {$period / 2}]]
set lock_at [measure::settle_time [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}] 25e-12]
set restarts [llength [measure::crossings $time [measure::column $table v(clamp_b)] $half fall]]
set rises [measure::crossings $time [measure::column $table v(locked)] $half rise]
set locked [expr {[measure::value_at $time [measure::column $table v(locked)] $end] > $half}]
bench::print lock_ns [expr {($lock_at - $from) * 1e9}]
bench::print restarts $restarts
bench::print locked_at_end $locked
if {[llength $rises]} {
    bench::print locked_ns [expr {([lindex $rises 0] - $from) * 1e9}]
}
set settled {}
foreach pair $pairs {
    if {[lindex $pair 0] > $end - 200e-9} {
        lappend settled [lindex $pair 1]
    }
}
bench::print tap16_error_ps [expr {abs([measure::worst $settled]) * 1e12}]
bench::print cpu_s [bench::cpu_seconds]
