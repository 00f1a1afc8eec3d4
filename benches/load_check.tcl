set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib capacitance.tcl]
source [file join $root benches lib lock_search.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set netlist [bench::setting netlist]
set half [expr {$vdd / 2.0}]
set period 4e-9

# TB NET CAPACITANCE
# Both banks are one extracted cell, so one bank's figures serve for each.
# The whole net is the core's wiring and that of the two banks stacked on
# it. A schematic has no wiring, so its figures are left out and their rows
# go unmet.
set nets [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat tb $k}]
lassign [capacitance::nets $netlist dll_core $nets] core_drawn core
lassign [capacitance::nets $netlist sampler_bank $nets] bank_drawn bank
if {$bank_drawn} {
    foreach net $nets farads $bank {
        bench::print bank_${net}_cap_ff [expr {$farads * 1e15}]
    }
    bench::print bank_tb_cap_spread_ff [expr {[capacitance::spread $bank] * 1e15}]
}
if {$core_drawn && $bank_drawn} {
    set whole [capacitance::stacked $core $bank 2]
    foreach net $nets farads $whole {
        bench::print ${net}_cap_ff [expr {$farads * 1e15}]
    }
    bench::print tb_cap_spread_ff [expr {[capacitance::spread $whole] * 1e15}]
} else {
    foreach cell {dll_core sampler_bank} drawn [list $core_drawn $bank_drawn] {
        if {!$drawn} {
            puts "No whole tb net capacitance: $cell in this netlist is its schematic"
        }
    }
}

# CONTROL
set control [lock_search::run $folder "Control voltage search for the load check" $half input_stage]
set cpu [bench::cpu_seconds]

# HELD LINE
# The line held at the searched control, once with the two whole banks on
# its taps and once with their input stage and wiring, phases taken over
# three periods after ten as in dll_mismatch.
set taps [lmap net $nets {string cat v( $net )}]
foreach load {banks input_stage} {
    set deck [file join $folder $load.sp]
    set handle [open $deck w]
    puts $handle "Delay line held at a fixed control, load $load on the taps
.include [bench::setting header]
.include $netlist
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
        error "fewer than two complete periods of phase edges with load $load on the taps"
    }
    set means($load) [measure::tap_means $rows]
}

bench::print control_v $control
bench::print load_difference_ps [expr {abs([measure::largest_difference $means(banks) $means(input_stage)]) * 1e12}]
bench::print tap16_full_ps [expr {[lindex $means(banks) end] * 1e12}]
bench::print tap16_input_stage_ps [expr {[lindex $means(input_stage) end] * 1e12}]
bench::print cpu_s $cpu
