set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib lock_search.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set half [expr {$vdd / 2.0}]
set period 4e-9

# DECK
# One sample: the control voltage is bisected to this draw's own detector
# balance, then every phase edge is measured with the control held there.
set taps {}
for {set k 0} {$k < 16} {incr k} {
    lappend taps v(tb$k)
}
lappend taps v(xcore.tb16)
set deck [file join $folder dll_mismatch.sp]
set handle [open $deck w]
puts $handle "Delay line held at its own locked control
.include [bench::setting header]
.include [bench::setting netlist]
[lock_search::circuit]
.options klu bypass=1
.save v(early) v(xcore.ck16) [join $taps]
.control
set wr_singlescale
set wr_vecnames
[lock_search::bisection 0.5 1.7 14 $half]
tran 50p 64n
wrdata phases.txt [join $taps]
echo control_v = \$&vlock
.endc
.end"
close $handle

# RUN
set log [bench::ngspice $deck]
if {![regexp -line {^control_v = (\S+)} $log -> control]} {
    error "the search printed no control voltage"
}
set table [measure::read_table [file join $folder phases.txt]]
set time [measure::column $table time]
set edges {}
for {set k 0} {$k <= 16} {incr k} {
    set direction [expr {$k % 2 ? "rise" : "fall"}]
    lappend edges [measure::crossings $time [measure::column $table [lindex $taps $k]] $half $direction]
}
set rows [measure::phase_errors $edges [expr {$period / 16}] 30e-9 64e-9]
if {![llength $rows]} {
    error "no complete period of phase edges at the searched control"
}
set worst {}
set last {}
foreach row $rows {
    lappend worst [measure::worst [lrange $row 1 end]]
    lappend last [lindex $row end]
}
bench::print control_v $control
bench::print edge_error_ps [expr {abs([measure::worst $worst]) * 1e12}]
bench::print tap16_error_ps [expr {abs([measure::worst $last]) * 1e12}]
bench::print cpu_s [bench::cpu_seconds]
