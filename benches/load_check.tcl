set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib lock_search.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set half [expr {$vdd / 2.0}]
set period 4e-9
set control [lock_search::run $folder "Control voltage search for the load check" $half latch_load]
set cpu [bench::cpu_seconds]

# HELD LINE
# The line held at the searched control, once with the whole latches on its
# taps and once with their input stage alone, phases taken over three
# periods after ten as in dll_mismatch.
set taps {}
for {set k 0} {$k < 16} {incr k} {
    lappend taps v(tb$k)
}
lappend taps v(xcore.tb16)
foreach load {sa_latch latch_load} {
    set deck [file join $folder $load.sp]
    set handle [open $deck w]
    puts $handle "Delay line held at a fixed control, $load on the taps
.include [bench::setting header]
.include [bench::setting netlist]
[lock_search::circuit $load]
.options klu bypass=1
.save [join $taps]
.control
set wr_singlescale
set wr_vecnames
alter vcontrol = $control
tran 50p 54n 38n
wrdata $load.txt [join $taps]
.endc
.end"
    close $handle
    bench::ngspice $deck
    set cpu [expr {$cpu + [bench::cpu_seconds]}]
    set table [measure::read_table [file join $folder $load.txt]]
    set time [measure::column $table time]
    set edges {}
    for {set k 0} {$k <= 16} {incr k} {
        set direction [expr {$k % 2 ? "rise" : "fall"}]
        lappend edges [measure::crossings $time [measure::column $table [lindex $taps $k]] $half $direction]
    }
    set rows [measure::phase_errors $edges [expr {$period / 16}] 38e-9 50e-9]
    if {[llength $rows] < 2} {
        error "fewer than two complete periods of phase edges with $load on the taps"
    }
    set means($load) [measure::tap_means $rows]
}

bench::print control_v $control
bench::print load_difference_ps [expr {abs([measure::largest_difference $means(sa_latch) $means(latch_load)]) * 1e12}]
bench::print tap16_full_ps [expr {[lindex $means(sa_latch) end] * 1e12}]
bench::print tap16_input_stage_ps [expr {[lindex $means(latch_load) end] * 1e12}]
bench::print cpu_s $cpu
