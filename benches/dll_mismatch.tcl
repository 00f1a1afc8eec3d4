set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib lock_search.tcl]
source [file join $root benches lib linearity.tcl]
source [file join $root benches lib model.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set half [expr {$vdd / 2.0}]
set period 4e-9

# DECK
# One sample: the search finds this draw's own detector balance, then every
# phase edge is measured with the control held there. No latch fires, so
# the taps carry the latches' input stage alone. The phases are taken over
# three periods after ten, once vp has settled.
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
[lock_search::circuit latch_load]
.options klu bypass=1
.save v(early) [join $taps]
.control
set wr_singlescale
set wr_vecnames
[lock_search::search $half]
tran 50p 54n 38n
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
set rows [measure::phase_errors $edges [expr {$period / 16}] 38e-9 50e-9]
if {[llength $rows] < 2} {
    error "fewer than two complete periods of phase edges at the searched control"
}
set worst {}
set last {}
foreach row $rows {
    lappend worst [measure::worst [lrange $row 1 end]]
    lappend last [lindex $row end]
}
set means [measure::tap_means $rows]
set spice_cpu [bench::cpu_seconds]

# LATCH APERTURES
# No latch fires in the deck above, so the sampling latches are timed in two
# short runs of their own at this draw: start_gate driving its 16 latch
# clocks gives the START clock's edge, and one latch on each tb edge
# direction (taken from this draw's phases), holding a low decision, finds
# its aperture on that clock. These two latches, with their own mismatch,
# stand for all 32, which keeps the processor time per draw down. The STOP
# latches take the same apertures, since stop_buffer drives its clocks with
# a stage of the same size.
set rise [model::edge_shape $time [measure::column $table v(tb1)] $half rise]
set fall [model::edge_shape $time [measure::column $table v(tb0)] $half fall]
lassign [model::start_clock_shape $folder $vdd $half] clock clock_cpu
lassign [model::apertures $folder aperture "Sampling latch apertures on the START clock" $vdd $clock $rise $fall low] \
    aperture_rise aperture_fall aperture_cpu
set offsets {}
for {set k 0} {$k < 16} {incr k} {
    lappend offsets [expr {$k % 2 ? -$aperture_rise : -$aperture_fall}]
}

# CODE DENSITY
# This draw's phase edges, the means over the measured periods, and the
# latch apertures go to the model's code-density run. The deck has no front
# end, event paths or logic, so their delays and the clock offset stay at
# zero: the run spreads its intervals between the latch clocks, and the
# count's domains hold for any clock offset within a quarter period. The
# metastable window is left at zero.
set params [dict replace [model::ideal $period] edge_time [model::edge_times $period $means] \
    start_offset $offsets stop_offset $offsets]
lassign [model::density $folder $params] counts density_cpu
set linearity [linearity::figures $counts]

bench::print control_v $control
bench::print edge_error_ps [expr {abs([measure::worst $worst]) * 1e12}]
bench::print tap16_error_ps [expr {abs([measure::worst $last]) * 1e12}]
set k 0
foreach mean $means {
    incr k
    bench::print phase_error_${k}_ps [expr {$mean * 1e12}]
}
foreach name {dnl_rms_pct inl_rms_pct dnl_worst_pct inl_worst_pct} {
    bench::print $name [dict get $linearity $name]
}
bench::print aperture_rise_ps [expr {$aperture_rise * 1e12}]
bench::print aperture_fall_ps [expr {$aperture_fall * 1e12}]
bench::print model_cpu_s [expr {$clock_cpu + $aperture_cpu + $density_cpu}]
bench::print cpu_s [expr {$spice_cpu + $clock_cpu + $aperture_cpu + $density_cpu}]
