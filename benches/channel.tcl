set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib capacitance.tcl]
source [file join $root benches lib lock_search.tcl]
source [file join $root benches lib locked_start.tcl]
source [file join $root benches lib routed_delays.tcl]
source [file join $root benches lib linearity.tcl]
source [file join $root benches lib model.tcl]
source [file join $root benches lib jitter.tcl]

set folder [bench::setting dir]
set vdd [bench::setting vdd]
set half [expr {$vdd / 2.0}]

# LOCKED CONTROL
# The channel starts locked at the control where its own detector balances
# at this corner, so the run spends its time converting, not acquiring.
set control [lock_search::run $folder "Control voltage search for the channel run" $half]
set search_cpu [bench::cpu_seconds]

# SCHEDULE
# The twelve conversions run as two interleaved halves, each in its own
# ngspice session from the same locked start, so that no single run grows
# past half an hour. Each STOP follows its START by 5.13 ns plus k times
# 21.37 ns. Within a half the frames are packed as tightly as the protocol
# allows. The result forms within about 13 ns of STOP, so frame falls 14 ns
# after STOP and the code is read 23 ns after it, just before frame rises
# again. frame stays low for 10 ns so that its synchroniser sees it low on
# two clk0 edges, and the next START comes 25 ns after frame rises, since the
# logic accepts a START from about 21 ns. That spaces the STARTs 54 ns or
# more apart, beyond the front end's re-arm, and spreads their phases over
# the clock period.
set period 4e-9
set lsb [expr {$period / 16}]
set halves {{0 3 4 7 8 11} {1 2 5 6 9 10}}
set frame_at 2e-9
set intervals {}
for {set k 0} {$k < 12} {incr k} {
    lappend intervals [expr {5.13e-9 + $k * 21.37e-9}]
}
foreach half_name {a b} numbers $halves {
    set frame_rise $frame_at
    set start [expr {$frame_at + 28e-9}]
    set frame_pulses {}
    set trigger_pulses {}
    set stop_pulses {}
    foreach k $numbers {
        set stop [expr {$start + [lindex $intervals $k]}]
        dict set schedule $k [dict create part $half_name start $start read [expr {$stop + 23e-9}]]
        lappend frame_pulses $frame_rise [expr {$stop + 14e-9 - $frame_rise}]
        lappend trigger_pulses [expr {$start - 25e-12}] 0.5e-9
        lappend stop_pulses [expr {$stop - 50e-12}] 5e-9
        set frame_rise [expr {$stop + 24e-9}]
        set start [expr {$frame_rise + 25e-9}]
    }
    dict set sources $half_name [dict create frame $frame_pulses trigger $trigger_pulses stop $stop_pulses \
        end [expr {$stop + 24e-9}]]
}

# ROUTED DELAYS
# The Liberty corner of the routed block nearest this process corner.
set routed [dict get $routed_delays [dict get {tt tt ss slow ff fast} [bench::setting process]]]

# LOGIC PINS
# Input capacitance of the pins that each channel output drives in the
# synthesised conversion block (typical Liberty, before layout).
set pins {
    clk0 7.5f clk8 5.9f enable 54f frame 2.0f locked 2.0f start_evt 3.7f stop_evt 3.7f
    start_q0 6.1f start_q1 4.9f start_q2 1.8f start_q3 4.6f start_q4 6.1f start_q5 4.8f
    start_q6 1.8f start_q7 4.5f start_q8 6.1f start_q9 4.8f start_q10 1.7f start_q11 4.5f
    start_q12 6.0f start_q13 4.8f start_q14 1.8f start_q15 4.5f
    stop_q0 6.1f stop_q1 4.9f stop_q2 1.8f stop_q3 4.6f stop_q4 6.1f stop_q5 4.8f
    stop_q6 1.8f stop_q7 4.5f stop_q8 6.1f stop_q9 4.8f stop_q10 1.7f stop_q11 4.5f
    stop_q12 6.0f stop_q13 4.8f stop_q14 1.8f stop_q15 4.5f
}
set inputs [dict keys $pins]
set outputs {code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid overflow}

# DECKS
file delete -force [file join $folder conversion_cosim.vvp]
file link -symbolic [file join $folder conversion_cosim.vvp] [file join $root build rtl conversion_cosim.vvp]
if {![file exists [file join $root build rtl conversion_cosim.vvp]]} {
    error "build/rtl/conversion_cosim.vvp is missing; run make first"
}
set taps {}
for {set k 0} {$k < 16} {incr k} {
    lappend taps v(xchan.tb$k)
}
lappend taps v(xchan.tb16)
set saved [concat $taps v(xchan.mon) [lmap name $outputs {string cat v( $name )}]]
set with_model [expr {[bench::setting corner] eq "ss"}]
if {$with_model} {
    lappend saved v(xchan.start_clk) v(xchan.stop_clk) v(clk0) v(start_evt) v(stop_evt)
}

# CHANNEL, LOCKED CONTROL
# The channel as drawn up in spice/alkeda_channel.spice, with dll_control
# replaced by its locked state (benches/dll_control_locked.spice): the run
# starts locked, the state's clock is stopped once locked, and only the
# pump gates keep switching.
set handle [open [file join $root spice alkeda_channel.spice]]
set channel_text [read $handle]
close $handle
set pattern {(?n)^(xcontrol [^\n]*) dll_control$}
if {[regexp -all $pattern $channel_text] != 1} {
    error "spice/alkeda_channel.spice has no single xcontrol line ending in dll_control"
}
regsub $pattern $channel_text {\1 dll_control_locked} channel_text
set handle [open [file join $folder channel_locked.spice] w]
puts -nonewline $handle $channel_text
close $handle

set decks {}
foreach part {a b} {
    set deck [file join $folder channel_$part.sp]
    lappend decks $deck
    set handle [open $deck w]
    puts $handle "Alkeda channel started locked: conversions of half $part
.include [bench::setting header]
.include [bench::setting netlist]
.include [file join $root benches dll_control_locked.spice]
.include [file join $folder channel_locked.spice]
.include [file join $root benches spad.spice]

* SUPPLIES
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcathode cathode 0 {22 + vddio}

* SOURCES
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable_source 0 {vdd}
renable enable_source enable 200
vframe frame_source 0 [bench::pwl [bench::pulses {vdd} 200e-12 [dict get $sources $part frame]]]
rframe frame_source frame 200
vstop stop_source 0 [bench::pwl [bench::pulses {vdd} 100e-12 [dict get $sources $part stop]]]
rstop stop_source stop 50
vtrigger trigger 0 [bench::pwl [bench::pulses 1 50e-12 [dict get $sources $part trigger]]]

* CHANNEL AND SPAD
xspad cathode anode trigger spad
canode anode 0 50f
xchan anode clk_ref stop enable frame locked clk0 clk8 start_evt stop_evt
+ [lrange $inputs 7 22]
+ [lrange $inputs 23 38]
+ vdd vddio 0 alkeda_channel

* CONVERSION LOGIC
* The RTL runs in Icarus. Each input bridge carries the pin load of the
* synthesised block and the routed block's delay at the [dict get $routed liberty]
* Liberty corner: clk0 and clk8 to their capture registers, the events to
* theirs by edge, and the other inputs by the shortest sample path, since the
* RTL reads them on the same edges as the routed block.
.model clk0_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=[dict get $routed clk0]n fall_delay=[dict get $routed clk0]n
.model clk8_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=[dict get $routed clk8]n fall_delay=[dict get $routed clk8]n
.model start_evt_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=[dict get $routed start_evt_rise]n fall_delay=[dict get $routed start_evt_fall]n
.model stop_evt_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=[dict get $routed stop_evt_rise]n fall_delay=[dict get $routed stop_evt_fall]n
.model data_in adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=[dict get $routed samples_min]n fall_delay=[dict get $routed samples_min]n
.model data_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"./conversion_cosim.vvp\"\]"
    foreach {name load} $pins {
        puts $handle "cpin_$name $name 0 $load"
    }
    foreach name {clk0 clk8 start_evt stop_evt} {
        puts $handle "a$name \[$name\] \[d_$name\] ${name}_in"
    }
    set data [lmap name $inputs {expr {$name in {clk0 clk8 start_evt stop_evt} ? [continue] : $name}}]
    puts $handle "adata \[$data\] \[[lmap name $data {string cat d_ $name}]\] data_in"
    puts $handle "alogic \[[lmap name $inputs {string cat d_ $name}]\] \[[lmap name $outputs {string cat d_ $name}]\] logic"
    puts $handle "aout \[[lmap name $outputs {string cat d_ $name}]\] \[$outputs\] data_out"
    foreach name $outputs {
        puts $handle "cout_$name $name 0 2f"
    }
    puts $handle "
.ic [join [locked_start::initial xchan. $vdd $control 0]]
.options klu bypass=1
.save [join $saved]
.tran 50p [format %.12g [dict get $sources $part end]]
.control
* With any XSPICE device in the deck ngspice cuts trtol from 7 to 1, which
* doubles the time points of the analog part. The logic needs no such
* accuracy, so the default is put back.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata channel_$part.txt [join $saved]
.endc
.end"
    close $handle
}

# RUN
bench::ngspice_all $decks
set run_cpu [bench::cpu_seconds]

set worst {}
set tap_worst {}
set model_rows {}
set start_delays {}
set stop_delays {}
set clock_delays {}
set event_delays {}
set at_starts {}
set misses 0
set tap16 {}
set steps {}
foreach part {a b} {
    set table [measure::read_table [file join $folder channel_$part.txt]]
    set time [measure::column $table time]
    set starts {}
    dict for {k entry} $schedule {
        if {[dict get $entry part] eq $part} {
            lappend starts [dict get $entry start]
        }
    }
    set starts [lsort -real $starts]

    # PHASE EDGES
    # Phase k rises with tap k for even k and falls with it for odd k. The
    # tap buffers invert, so the latches see even phases on falling edges
    # of tb.
    set edges {}
    for {set k 0} {$k <= 16} {incr k} {
        set direction [expr {$k % 2 ? "rise" : "fall"}]
        lappend edges [measure::crossings $time [measure::column $table [lindex $taps $k]] $half $direction]
    }

    # PHASE ERROR
    # Every phase edge from two periods before the first START to the end of
    # the run, conversions included. The periods before that let the taps
    # settle from their initial conditions.
    # The edge of phase k is its edge as the latches see it, the crossing
    # of the latch's input pair (tb k against tb k+8); the taps' own
    # crossings of half give the tap-based figure printed beside it.
    set rows [measure::phase_errors $edges $lsb [expr {[lindex $starts 0] - 8e-9}] [lindex $time end]]
    if {![llength $rows]} {
        error "no complete period of phase edges after the first START in half $part"
    }
    foreach row $rows {
        lappend tap_worst [measure::worst [lrange $row 1 end]]
    }
    set waveforms [lmap tap [lrange $taps 0 15] {measure::column $table $tap}]
    set boundary_rows [measure::phase_errors [model::boundaries $time $waveforms] $lsb \
        [expr {[lindex $starts 0] - 8e-9}] [lindex $time end]]
    if {![llength $boundary_rows]} {
        error "no complete period of latch input crossings after the first START in half $part"
    }
    foreach row $boundary_rows {
        lappend worst [measure::worst [lrange $row 1 end]]
    }

    # MODEL PARAMETERS AND EVENTS
    # At ss only, where the model's agreement is judged. The model's phase
    # edges are the boundaries that the latches see, as in the phase error,
    # and its times count from the first boundary 0 of these rows. START
    # and STOP reach the latches at the rising edges of their latch clocks,
    # and the logic at start_evt and stop_evt. clk0 is timed from the
    # nearest boundary 0.
    if {$with_model} {
        lappend model_rows {*}$boundary_rows
        set reference [lindex $boundary_rows 0 0]
        foreach node {xchan.start_clk xchan.stop_clk start_evt stop_evt clk0} {
            set rising($node) [measure::crossings $time [measure::column $table v($node)] $half rise]
            if {![llength $rising($node)]} {
                error "$node never rises in half $part"
            }
        }
        if {![info exists shapes]} {
            set shapes [dict create \
                start_clock [model::edge_shape $time [measure::column $table v(xchan.start_clk)] $half rise] \
                stop_clock [model::edge_shape $time [measure::column $table v(xchan.stop_clk)] $half rise] \
                pair [model::pair_shapes $time {*}[lmap k [model::pair_inputs 1] {lindex $waveforms $k}]]]
        }
        foreach pair [measure::offsets [lmap row $boundary_rows {lindex $row 0}] $rising(clk0) 0 [expr {$period / 2}]] {
            lappend clock_delays [lindex $pair 1]
        }
        dict for {k entry} $schedule {
            if {[dict get $entry part] ne $part} {
                continue
            }
            set start [dict get $entry start]
            set stop [expr {$start + [lindex $intervals $k]}]
            foreach event [list $start $stop] side {start stop} {
                set pair [lindex [measure::delays [list $event] $rising(xchan.${side}_clk)] 0]
                if {![llength $pair] || [lindex $pair 1] > 3e-9} {
                    error "no $side latch clock within 3 ns of the event at [format %.3f [expr {$event * 1e9}]] ns in half $part"
                }
                lappend ${side}_delays [lindex $pair 1]
                set pair [lindex [measure::offsets [list [expr {$event + [lindex $pair 1]}]] $rising(${side}_evt) 0 3e-9] 0]
                if {![llength $pair]} {
                    error "no ${side}_evt within 3 ns of its latch clock in half $part"
                }
                lappend event_delays [lindex $pair 1]
            }
            dict set schedule $k model_start [expr {$start - $reference}]
            dict set schedule $k model_stop [expr {$stop - $reference}]
        }
    }

    # LINE AT EVERY START
    # locked starts high and the control logic's clock is stopped, so locked
    # proves nothing here. The line itself is checked instead: at each START
    # the last tap-16 edge lies within 25 ps of a period after its tap-0
    # edge, and the tap-11 monitor reads high.
    set last_tap [measure::offsets [lindex $edges 0] [lindex $edges 16] $period [expr {$period / 2}]]
    set errors [measure::at_events $last_tap $starts]
    set monitor [measure::column $table v(xchan.mon)]
    foreach start $starts error $errors {
        if {abs($error) >= 25e-12 || [measure::value_at $time $monitor $start] < $half} {
            incr misses
        }
    }
    lappend at_starts {*}$errors
    set settled [lmap pair $last_tap {expr {[lindex $pair 0] >= [lindex $starts 0] - 8e-9 ? [lindex $pair 1] : [continue]}}]
    lappend tap16 {*}$settled
    lappend steps {*}[lmap step [measure::steps $settled 1] {expr {abs($step)}}]

    # CODES
    dict for {k entry} $schedule {
        if {[dict get $entry part] ne $part} {
            continue
        }
        set at [dict get $entry read]
        set code 0
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set level [measure::value_at $time [measure::column $table v(code$bit)] $at]
            set code [expr {2 * $code + ($level > $half)}]
        }
        dict set schedule $k code $code
        dict set schedule $k valid [expr {[measure::value_at $time [measure::column $table v(valid)] $at] > $half}]
    }
}

bench::print edge_error_ps [expr {abs([measure::worst $worst]) * 1e12}]
bench::print tap_edge_error_ps [expr {abs([measure::worst $tap_worst]) * 1e12}]
bench::print tap16_at_start_ps [expr {abs([measure::worst $at_starts]) * 1e12}]
bench::print tap16_error_ps [expr {abs([measure::worst $tap16]) * 1e12}]
bench::print fine_step_ps [expr {[measure::median $steps] * 1e12}]

set codes {}
set valid 0
for {set k 0} {$k < 12} {incr k} {
    lappend codes [dict get $schedule $k code]
    incr valid [dict get $schedule $k valid]
}
set result [measure::code_errors $codes [lmap interval $intervals {expr {$interval * 1e9}}] 0.25]
set number 0
foreach code $codes error [dict get $result errors] {
    incr number
    bench::print code_$number $code
    bench::print code_error_$number $error
}
bench::print control_v $control
bench::print valid_conversions $valid
bench::print code_offset_lsb [dict get $result offset]
bench::print code_error_lsb [dict get $result worst]

# MODEL
# The model takes this run's mean boundaries and path delays. The clock
# offset at the logic adds the rise delays of the deck's own clk0 bridge and,
# as their mean, of its two event bridges. On each latch clock one latch,
# with this run's clock edge and the input pair's shapes at phase 1 (tb1
# rising against tb9), gives the aperture whose negative is every latch's
# offset on that clock: the run has no mismatch, and at every boundary the
# positive input rises as the negative one falls. The wider of the two
# latches' metastable windows (no decision 0.95 ns after the clock) is the
# model's, and the tap jitter is the estimate from .noise.
set model_cpu 0.0
if {$with_model} {
    set handle [open [lindex $decks 0]]
    set deck_text [read $handle]
    close $handle
    foreach model_name {clk0_in start_evt_in stop_evt_in} {
        if {![regexp -line [format {^\.model %s adc_bridge .*rise_delay=(\S+)} $model_name] $deck_text -> delay]} {
            error "the deck states no rise delay for its $model_name bridges"
        }
        set bridge($model_name) [model::spice_number $delay]
    }
    set params [model::ideal $period]
    dict set params edge_time [model::edge_times $period [measure::tap_means $model_rows]]
    dict set params start_delay [model::mean $start_delays]
    dict set params stop_delay [model::mean $stop_delays]
    dict set params clock_offset [expr {[model::mean $clock_delays] + $bridge(clk0_in)
        - [model::mean $event_delays] - ($bridge(start_evt_in) + $bridge(stop_evt_in)) / 2.0}]
    set window 0.0
    foreach side {start stop} {
        lassign [model::apertures $folder aperture_$side "Sampling latch aperture on the $side latch clock" $vdd \
            [dict get $shapes ${side}_clock] {*}[dict get $shapes pair]] apertures windows cpu
        set model_cpu [expr {$model_cpu + $cpu}]
        set aperture [lindex $apertures 0]
        dict set params ${side}_offset [lrepeat 16 [expr {-$aperture}]]
        set window [expr {max($window, [lindex $windows 0])}]
        bench::print model_${side}_aperture_ps [expr {$aperture * 1e12}]
        bench::print model_${side}_window_ps [expr {[lindex $windows 0] * 1e12}]
    }
    dict set params metastable_window $window
    bench::print model_metastable_window_ps [expr {$window * 1e12}]
    # JITTER ESTIMATE
    # From .noise at this run's control. Phase k's edge comes k stages after
    # tap 0, so its random error grows with the square root of k.
    set jitter [jitter::estimate $folder $control]
    set model_cpu [expr {$model_cpu + [dict get $jitter cpu_s]}]
    set stage [dict get $jitter stage_s]
    dict set params jitter [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {$stage * sqrt($k)}}]
    bench::print jitter_stage_estimate_ps [expr {$stage * 1e12}]
    bench::print jitter_tap16_estimate_ps [expr {[dict get $jitter tap16_s] * 1e12}]

    set events {}
    set valid_flags {}
    for {set k 0} {$k < 12} {incr k} {
        lappend events [dict get $schedule $k model_start] [dict get $schedule $k model_stop]
        lappend valid_flags [dict get $schedule $k valid]
    }
    lassign [model::codes $folder $params $events] model_codes cpu
    set model_cpu [expr {$model_cpu + $cpu}]
    set number 0
    foreach model_code $model_codes {
        incr number
        bench::print model_code_$number $model_code
    }
    bench::print model_start_delay_ns [expr {[dict get $params start_delay] * 1e9}]
    bench::print model_stop_delay_ns [expr {[dict get $params stop_delay] * 1e9}]
    bench::print model_clock_offset_ns [expr {[dict get $params clock_offset] * 1e9}]
    bench::print model_rms_lsb [model::agreement $model_codes $codes $valid_flags]
}
bench::print cpu_s [expr {$search_cpu + $run_cpu + $model_cpu}]
if {$misses} {
    error "the line was off lock at $misses of 12 STARTs (tap-16 error of 25 ps or more, or the monitor low)"
}
