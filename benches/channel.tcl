set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]

# SCHEDULE
# Enable, then the first avalanche 1601.3 ns later. Each STOP follows its
# START by 5.13 ns plus k times 21.37 ns, and each next START comes 60.3 ns
# after the last STOP, so the start phases spread over the clock period.
# frame rises 30 ns before each START, because the logic needs about 21 ns
# from frame to accept a START, and falls 20 ns after STOP; the result is
# read 28 ns after STOP.
set period 4e-9
set lsb [expr {$period / 16}]
set enable_at 10e-9
set starts {}
set stops {}
set intervals {}
set start [expr {$enable_at + 1601.3e-9}]
for {set k 0} {$k < 12} {incr k} {
    set interval [expr {5.13e-9 + $k * 21.37e-9}]
    lappend starts $start
    lappend stops [expr {$start + $interval}]
    lappend intervals $interval
    set start [expr {$start + $interval + 60.3e-9}]
}
set end [expr {[lindex $stops end] + 30e-9}]

set trigger_pulses {}
set stop_pulses {}
set frame_pulses {}
foreach start $starts stop $stops {
    lappend trigger_pulses [expr {$start - 25e-12}] 0.5e-9
    lappend stop_pulses [expr {$stop - 50e-12}] 5e-9
    lappend frame_pulses [expr {$start - 30e-9}] [expr {$stop - $start + 50e-9}]
}

# LOGIC PINS
# Input capacitance of the pins that each channel output drives in the
# synthesised conversion block (typical Liberty, before layout).
set pins {
    clk0 7.7f clk8 5.9f enable 54f frame 2.0f locked 2.0f start_evt 3.7f stop_evt 3.7f
    start_q0 6.1f start_q1 4.9f start_q2 1.8f start_q3 4.6f start_q4 6.1f start_q5 4.8f
    start_q6 1.8f start_q7 4.5f start_q8 6.1f start_q9 4.8f start_q10 1.7f start_q11 4.5f
    start_q12 6.0f start_q13 4.8f start_q14 1.8f start_q15 4.5f
    stop_q0 6.1f stop_q1 4.9f stop_q2 1.8f stop_q3 4.6f stop_q4 6.1f stop_q5 4.8f
    stop_q6 1.8f stop_q7 4.5f stop_q8 6.1f stop_q9 4.8f stop_q10 1.7f stop_q11 4.5f
    stop_q12 6.0f stop_q13 4.8f stop_q14 1.8f stop_q15 4.5f
}
set inputs [dict keys $pins]
set outputs {code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid overflow}

# DECK
file delete -force [file join $folder conversion_cosim.vvp]
file link -symbolic [file join $folder conversion_cosim.vvp] [file join $root build rtl conversion_cosim.vvp]
if {![file exists [file join $root build rtl conversion_cosim.vvp]]} {
    error "build/rtl/conversion_cosim.vvp is missing; run make first"
}

set deck [file join $folder channel.sp]
set handle [open $deck w]
puts $handle "Alkeda channel from enable: lock, then twelve conversions
.include [bench::setting header]
.include [bench::setting netlist]
.include [file join $root spice alkeda_channel.spice]
.include [file join $root benches spad.spice]

* SUPPLIES
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcathode cathode 0 {22 + vddio}

* SOURCES
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable_source 0 [bench::pwl [list 0 0 $enable_at 0 [expr {$enable_at + 200e-12}] {vdd}]]
renable enable_source enable 200
vframe frame_source 0 [bench::pwl [bench::pulses {vdd} 200e-12 $frame_pulses]]
rframe frame_source frame 200
vstop stop_source 0 [bench::pwl [bench::pulses {vdd} 100e-12 $stop_pulses]]
rstop stop_source stop 50
vtrigger trigger 0 [bench::pwl [bench::pulses 1 50e-12 $trigger_pulses]]

* CHANNEL AND SPAD
xspad cathode anode trigger spad
canode anode 0 50f
xchan anode clk_ref stop enable frame locked clk0 clk8 start_evt stop_evt
+ [lrange $inputs 7 22]
+ [lrange $inputs 23 38]
+ vdd vddio 0 alkeda_channel

* CONVERSION LOGIC
* The RTL runs in Icarus. Each input bridge carries the pin load of the
* synthesised block. The clock bridges add 350 ps for the clock gate and
* tree, the data bridges 150 ps for the event path, an estimate until the
* routed block gives its own delays.
.model clock_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=350p fall_delay=350p
.model data_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=150p fall_delay=150p
.model data_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"./conversion_cosim.vvp\"\]"
foreach {name load} $pins {
    puts $handle "cpin_$name $name 0 $load"
}
puts $handle "aclocks \[clk0 clk8\] \[d_clk0 d_clk8\] clock_in"
puts $handle "adata \[[lrange $inputs 2 end]\] \[[lmap name [lrange $inputs 2 end] {string cat d_ $name}]\] data_in"
puts $handle "alogic \[[lmap name $inputs {string cat d_ $name}]\] \[[lmap name $outputs {string cat d_ $name}]\] logic"
puts $handle "aout \[[lmap name $outputs {string cat d_ $name}]\] \[$outputs\] data_out"
foreach name $outputs {
    puts $handle "cout_$name $name 0 2f"
}

set taps {}
for {set k 0} {$k < 16} {incr k} {
    lappend taps v(xchan.tb$k)
}
lappend taps v(xchan.xcore.tb16)
set saved [concat $taps v(xchan.vctrl) v(locked) [lmap name $outputs {string cat v( $name )}]]
puts $handle "
.options klu bypass=1
.save [join $saved]
.tran 50p [format %.12g $end]
.control
* With any XSPICE device in the deck ngspice cuts trtol from 7 to 1, which
* doubles the time points of the analog part. The logic needs no such
* accuracy, so the default is put back.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata channel.txt [join $saved]
.endc
.end"
close $handle

# RUN
bench::ngspice $deck
set table [measure::read_table [file join $folder channel.txt]]
set time [measure::column $table time]
set half [expr {$vdd / 2.0}]

# PHASE EDGES
# Phase k rises with tap k for even k and falls with it for odd k. The tap
# buffers invert, so the latches see even phases on falling edges of tb.
set edges {}
for {set k 0} {$k <= 16} {incr k} {
    set direction [expr {$k % 2 ? "rise" : "fall"}]
    lappend edges [measure::crossings $time [measure::column $table [lindex $taps $k]] $half $direction]
}

# LOCK
set locked_rises [measure::crossings $time [measure::column $table v(locked)] $half rise]
if {![llength $locked_rises]} {
    error "locked never rose"
}
set locked_at [lindex $locked_rises 0]
set last_tap [measure::offsets [lindex $edges 0] [lindex $edges 16] $period [expr {$period / 2}]]
set lock_at [measure::settle_time [lmap pair $last_tap {lindex $pair 0}] [lmap pair $last_tap {lindex $pair 1}] 25e-12]
bench::print lock_ns [expr {($lock_at - $enable_at) * 1e9}]
bench::print locked_ns [expr {($locked_at - $enable_at) * 1e9}]

# PHASE ERROR
# Every phase edge from the moment locked rises to the end of the run,
# conversions included.
set worst {}
foreach row [measure::phase_errors $edges $lsb $locked_at $end] {
    lappend worst [measure::worst [lrange $row 1 end]]
}
if {![llength $worst]} {
    error "no complete period of phase edges after locked rose"
}
bench::print edge_error_ps [expr {abs([measure::worst $worst]) * 1e12}]
set converting {}
foreach row [measure::phase_errors $edges $lsb [expr {[lindex $starts 0] - 30e-9}] $end] {
    lappend converting [measure::worst [lrange $row 1 end]]
}
bench::print edge_error_converting_ps [expr {abs([measure::worst $converting]) * 1e12}]
set settled {}
foreach pair $last_tap {
    if {[lindex $pair 0] >= [lindex $starts 0] - 30e-9} {
        lappend settled [lindex $pair 1]
    }
}
bench::print tap16_error_ps [expr {abs([measure::worst $settled]) * 1e12}]
set near {}
foreach pair $last_tap {
    if {[lindex $pair 0] >= $locked_at && [lindex $pair 0] < $locked_at + 32e-9} {
        lappend near [lindex $pair 1]
    }
}
bench::print tap16_at_locked_ps [expr {abs([measure::worst $near]) * 1e12}]

# PUMP STEPS
# Force and coarse pump at the high current every period, so until the line
# first comes within 20 ps of a period its delay grows by one coarse step a
# period. The first four periods after enable are left out, because the
# first tap-0 edge can come from a clipped reference period. Once locked the
# fine step shows as the change between periods.
# The ramp takes the delay of each tap-0 edge to its own tap-16 edge (the
# first one after it), not the nearest tap-16 edge to a period later: at ff
# the line starts shorter than half a period, where the nearest edge is the
# one of the next period. The ramp ends within 20 ps of a period, or where
# the delay wraps past a period.
set ramp {}
foreach pair [lrange [measure::delays [lindex $edges 0] [lindex $edges 16]] 4 end] {
    set error [expr {[lindex $pair 1] - $period}]
    if {$error > -20e-12 || ([llength $ramp] && $error < [lindex $ramp end] - $period / 2)} {
        break
    }
    lappend ramp $error
}
set coarse [lsort -real [measure::steps $ramp 8]]
bench::print coarse_step_min_ps [expr {[lindex $coarse 0] * 1e12}]
bench::print coarse_step_max_ps [expr {[lindex $coarse end] * 1e12}]
bench::print fine_step_ps [expr {[measure::median [lmap step [measure::steps $settled 1] {expr {abs($step)}}]] * 1e12}]

# CODES
set codes {}
set valid 0
foreach stop $stops {
    set at [expr {$stop + 28e-9}]
    set code 0
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set level [measure::value_at $time [measure::column $table v(code$bit)] $at]
        set code [expr {2 * $code + ($level > $half)}]
    }
    lappend codes $code
    incr valid [expr {[measure::value_at $time [measure::column $table v(valid)] $at] > $half}]
}
set result [measure::code_errors $codes [lmap interval $intervals {expr {$interval * 1e9}}] 0.25]
set number 0
foreach code $codes error [dict get $result errors] {
    incr number
    bench::print code_$number $code
    bench::print code_error_$number $error
}
bench::print valid_conversions $valid
bench::print code_offset_lsb [dict get $result offset]
bench::print code_error_lsb [dict get $result worst]
bench::print cpu_s [bench::cpu_seconds]
