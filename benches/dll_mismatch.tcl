set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib capacitance.tcl]
source [file join $root benches lib lock_search.tcl]
source [file join $root benches lib linearity.tcl]
source [file join $root benches lib model.tcl]
source [file join $root benches lib jitter.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set half [expr {$vdd / 2.0}]
set period 4e-9

# DECK
# One sample: the search finds this draw's own detector balance, then every
# phase edge is measured with the control held there. No latch fires, so
# the taps carry the latches' input stage and the banks' wiring. The phases
# are taken over three periods after ten, once vp has settled.
set taps [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat v(tb $k )}]
set deck [file join $folder dll_mismatch.sp]
set handle [open $deck w]
puts $handle "Delay line held at its own locked control
.include [bench::setting header]
.include [bench::setting netlist]
[lock_search::circuit input_stage]
.options klu bypass=1
.save v(early) [join $taps] [join [lmap k {4 5 6 7 8 9 10 11 12} {string cat v(xcore.tap $k )}]]
.control
set wr_singlescale
set wr_vecnames
[lock_search::search $half]
tran 50p 54n 38n
wrdata phases.txt [join $taps]
echo control_v = \$&vlock
[jitter::slew_lines $half]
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

# PHASE BOUNDARIES
# Each latch compares tb of its phase with tb of the phase eight away, so
# the model's phase edges are the crossings of those pairs, taken over the
# same periods as the phase errors above.
set waveforms [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {measure::column $table v(tb$k)}]
set boundary_rows [measure::phase_errors [model::boundaries $time $waveforms] [expr {$period / 16}] 38e-9 50e-9]
if {[llength $boundary_rows] < 2} {
    error "fewer than two complete periods of latch input crossings at the searched control"
}
set boundary_means [measure::tap_means $boundary_rows]
set boundary_worst [lmap row $boundary_rows {measure::worst [lrange $row 1 end]}]

# LATCH APERTURES
# No latch fires in the deck above, so the sampling latches are timed in two
# short runs of their own at this draw: start_gate driving a sampler bank
# gives the START clock's edge, and two latches, each its own
# mismatch draw, find their apertures on that clock with the input pair
# shapes of phase 1 (tb1 rising against tb9) from this draw's run. The
# first stands for the 16 START latches and the second for the 16 STOP
# latches; stop_buffer drives its clocks with a stage of the same size as
# start_gate, so both take the START clock's edge. Timing all 32 latches
# costs about 16 times as much; the design notes give what it changed.
lassign [model::pair_inputs 1] positive negative
lassign [model::pair_shapes $time [lindex $waveforms $positive] [lindex $waveforms $negative]] inp inn
lassign [model::start_clock_shape $folder $vdd $half] clock clock_cpu
lassign [model::apertures $folder aperture "Sampling latch apertures on the START clock" $vdd $clock $inp $inn 2] \
    apertures windows aperture_cpu
lassign $apertures start_aperture stop_aperture
set start_offsets [lrepeat 16 [expr {-$start_aperture}]]
set stop_offsets [lrepeat 16 [expr {-$stop_aperture}]]

# METASTABLE WINDOW
# The wider of the two latches' windows: a pair crossing within it is not
# decided 0.95 ns after the clock, where the aperture search reads it.
set window [tcl::mathfunc::max {*}$windows]

# JITTER ESTIMATE
# The stage's noise at its switching point, from .noise at this draw's
# control, over the slews of this draw's own run. Phase k's edge comes k
# stages after tap 0, so its random error grows with the square root of k.
set noise_log [bench::ngspice [jitter::noise_deck $folder $control]]
set jitter_cpu [bench::cpu_seconds]
set jitter [jitter::from_logs $noise_log $log]
set stage [dict get $jitter stage_s]

# CODE DENSITY
# This draw's boundaries, the means over the measured periods, the two
# latch apertures, the metastable window and the jitter estimate go to the
# model's code-density run. The deck has no front end, event paths or
# logic, so their delays and the clock offset stay at zero: the run spreads
# its intervals between the latch clocks, and the count's domains hold for
# any clock offset within a quarter period.
set params [dict replace [model::ideal $period] edge_time [model::edge_times $period $boundary_means] \
    start_offset $start_offsets stop_offset $stop_offsets metastable_window $window \
    jitter [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$stage * sqrt($k)}}]]
lassign [model::density $folder $params] counts density_cpu
set linearity [linearity::figures $counts]

bench::print control_v $control
# The edge of phase k is its edge as the latches see it, the crossing of
# the latch's input pair; the tap's own crossing of half is printed beside
# it.
bench::print edge_error_ps [expr {abs([measure::worst $boundary_worst]) * 1e12}]
bench::print tap_edge_error_ps [expr {abs([measure::worst $worst]) * 1e12}]
bench::print tap16_error_ps [expr {abs([measure::worst $last]) * 1e12}]
set k 0
foreach mean $means {
    incr k
    bench::print phase_error_${k}_ps [expr {$mean * 1e12}]
}
foreach name {dnl_rms_pct inl_rms_pct dnl_worst_pct inl_worst_pct} {
    bench::print $name [dict get $linearity $name]
}
bench::print aperture_start_ps [expr {$start_aperture * 1e12}]
bench::print aperture_stop_ps [expr {$stop_aperture * 1e12}]
bench::print metastable_window_ps [expr {$window * 1e12}]
bench::print jitter_stage_estimate_ps [expr {$stage * 1e12}]
bench::print model_cpu_s [expr {$clock_cpu + $aperture_cpu + $jitter_cpu + $density_cpu}]
bench::print cpu_s [expr {$spice_cpu + $clock_cpu + $aperture_cpu + $jitter_cpu + $density_cpu}]
