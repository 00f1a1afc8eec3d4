set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib capacitance.tcl]
source [file join $root benches lib lock_search.tcl]
source [file join $root benches lib locked_start.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set vddio [bench::setting vddio]
set half [expr {$vdd / 2.0}]
bench::extracted_kit_cells [bench::setting netlist]

# LOCKED CONTROL
# A short search at this corner finds the control voltage at which the
# detector balances, so that the power run can start locked instead of
# spending a microsecond and a half in acquisition.
set control [lock_search::run $folder "Control voltage search for the power run" $half]
set search_cpu [bench::cpu_seconds]

# SCHEDULE
# One full-scale conversion, the busiest stretch of a frame: frame rises at
# 12 ns, the avalanche comes 28 ns later and STOP 255 ns after it. Power is
# averaged from frame rising until the result has formed. The logic's
# registers start wherever the operating point leaves them, so frame is held
# low over the first clk0 edges, which clears the conversion state.
set frame_at 12e-9
set start [expr {$frame_at + 28e-9}]
set stop [expr {$start + 255e-9}]
set read [expr {$stop + 16e-9}]
set frame_pulses [list $frame_at [expr {$read + 2e-9 - $frame_at}]]
set trigger_pulses [list [expr {$start - 25e-12}] 0.5e-9]
set stop_pulses [list [expr {$stop - 50e-12}] 5e-9]
set initial [locked_start::initial xchan. $vdd $control]

set deck [file join $folder power.sp]
set handle [open $deck w]
puts $handle "Alkeda channel locked and converting, logic on cell transistors
.include [bench::setting header]
.include [bench::setting netlist]
.include [file join $root spice alkeda_channel.spice]
.include [file join $root benches spad.spice]

* SUPPLIES
* The logic has a supply source of its own so that its share can be read.
vdd vdd 0 {vdd}
vddlogic vdd_logic 0 {vdd}
vddio vddio 0 {vddio}
vcathode cathode 0 {22 + vddio}

* SOURCES
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable_source 0 {vdd}
renable enable_source enable 200
vframe frame_source 0 [bench::pwl [bench::pulses {vdd} 200e-12 $frame_pulses]]
rframe frame_source frame 200
vstop stop_source 0 [bench::pwl [bench::pulses {vdd} 100e-12 $stop_pulses]]
rstop stop_source stop 50
vtrigger trigger 0 [bench::pwl [bench::pulses 1 50e-12 $trigger_pulses]]

* CHANNEL, SPAD AND LOGIC
xspad cathode anode trigger spad
canode anode 0 50f
xchan anode clk_ref stop enable frame locked clk0 clk8 start_evt stop_evt
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7
+ start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15
+ vdd vddio 0 alkeda_channel
xlogic clk0 clk8 enable frame locked start_evt stop_evt
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7
+ start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid overflow
+ vdd_logic 0 conversion

.ic [join $initial]
.options klu bypass=1
.save i(vdd) i(vddlogic) i(vddio) v(locked) v(valid) [lmap bit {0 1 2 3 4 5 6 7 8 9} {string cat v(code $bit )}]
.tran 50p [format %.12g [expr {$read + 1e-9}]]
.control
set wr_singlescale
set wr_vecnames
run
wrdata power.txt i(vdd) i(vddlogic) i(vddio) v(locked) v(valid) [lmap bit {0 1 2 3 4 5 6 7 8 9} {string cat v(code $bit )}]
.endc
.end"
close $handle
bench::ngspice $deck

# POWER
set table [measure::read_table [file join $folder power.txt]]
set time [measure::column $table time]
set core [expr {-[measure::average $time [measure::column $table i(vdd)] $frame_at $read]}]
set logic [expr {-[measure::average $time [measure::column $table i(vddlogic)] $frame_at $read]}]
set io [expr {-[measure::average $time [measure::column $table i(vddio)] $frame_at $read]}]
if {[lindex [measure::crossings $time [measure::column $table v(locked)] $half fall] 0] ne {}} {
    error "locked fell during the power run, so it did not start locked"
}
set code 0
for {set bit 9} {$bit >= 0} {incr bit -1} {
    set code [expr {2 * $code + ([measure::value_at $time [measure::column $table v(code$bit)] $read] > $half)}]
}
if {[measure::value_at $time [measure::column $table v(valid)] $read] < $half} {
    error "the conversion gave no valid code, so the logic did not convert"
}
bench::print code $code
bench::print control_v $control
bench::print vdd_mw [expr {$vdd * ($core + $logic) * 1e3}]
bench::print logic_mw [expr {$vdd * $logic * 1e3}]
bench::print vddio_mw [expr {$vddio * $io * 1e3}]
bench::print active_mw [expr {($vdd * ($core + $logic) + $vddio * $io) * 1e3}]
bench::print cpu_s [expr {$search_cpu + [bench::cpu_seconds]}]
