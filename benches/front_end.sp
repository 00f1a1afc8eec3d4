front_end testbench: SPAD, front end, start gate and START sampler bank

.include spad.spice
.include ../spice/front_end.spice
.include ../spice/start_gate.spice
.include ../spice/sa_latch.spice
.include ../spice/sampler_bank.spice

.param ibias=10u

* SUPPLIES
* The front end and the start gate have their own vdd sources so that their
* currents can be read alone.
vdd vdd 0 {vdd}
vddfe vdd_fe 0 {vdd}
vddgate vdd_gate 0 {vdd}
vddio vddio 0 {vddio}
vcathode cathode 0 {22 + vddio}

* CONTROLS
venable enable_source 0 pwl(0 0 10n 0 10.2n {vdd})
renable enable_source enable 500
vframe frame_source 0 pwl(0 0 100n 0 100.2n {vdd} 240n {vdd} 240.2n 0)
rframe frame_source frame 500

* AVALANCHE TRIGGERS
* 80 ns: 20 ns before frame rises, so start is still high at the frame edge
* 150 ns: first START of the frame, must pass
* 200 ns: second START of the frame, must not pass
vtrigger trigger 0 pwl(0 0 80n 0 80.05n 1 80.55n 1 80.6n 0
+ 150n 0 150.05n 1 150.55n 1 150.6n 0
+ 200n 0 200.05n 1 200.55n 1 200.6n 0)

* BIAS
* A PMOS mirror stands in for the bias generator output. The current comes up
* with enable.
ireference bias_gate 0 pwl(0 0 10n 0 15n {ibias})
xbiasdiode bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasout bias_out bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbias bias_out ib_fe 0

* SPAD AND FRONT END
xspad cathode anode trigger spad
canode anode 0 50f
xfront anode enable ib_fe start vddio vdd_fe 0 front_end

* START GATE
xgate start frame start_clk start_evt vdd_gate 0 start_gate
cevent start_evt 0 2f

* START BANK
* Each latch sees its tap pair away from its crossing, one input high and
* the other low: tb0 to tb7 and tb16 low, tb8 to tb15 high.
rhigh vdd high 1k
rlow low 0 1k
xbank start_clk low low low low low low low low high high high high high high high high low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sampler_bank
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f
cq9 q9 0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f

.control
set num_threads=1
.endc

* The 20 ps step is also the largest time step ngspice takes. A 5 ps step moved
* start_delay_ns by 4 ps and took three times the CPU time. The extracted bank
* took three times as long again without KLU.
.options klu
.save v(trigger) v(anode) v(start) v(start_clk) v(start_evt) v(frame) v(enable) v(q0) v(q1)
+ v(xfront.sense_n) v(xfront.detect) v(xfront.expired) v(xfront.reset)
+ i(vddfe) i(vddio) i(vddgate) i(vbias)
.tran 20p 250n

* ORDINARY AVALANCHE
.meas tran start_delay_s trig v(trigger) val=0.5 rise=2 targ v(start_clk) val='vdd/2' rise=1 td=149n
.meas tran start_delay_ns param='start_delay_s * 1e9'
.meas tran rearm_s trig v(trigger) val=0.5 rise=2 targ v(anode) val='0.1 * vddio' fall=1 td=151n
.meas tran rearm_ns param='rearm_s * 1e9'
.meas tran sense_s trig v(trigger) val=0.5 rise=2 targ v(xfront.sense_n) val='vddio/2' fall=1 td=149n
.meas tran sense_ns param='sense_s * 1e9'
.meas tran detect_s trig v(trigger) val=0.5 rise=2 targ v(xfront.detect) val='vdd/2' rise=1 td=149n
.meas tran detect_ns param='detect_s * 1e9'
.meas tran start_s trig v(trigger) val=0.5 rise=2 targ v(start) val='vdd/2' rise=1 td=149n
.meas tran front_end_delay_ns param='start_s * 1e9'
.meas tran holdoff_s trig v(trigger) val=0.5 rise=2 targ v(xfront.expired) val='vdd/2' rise=1 td=149n
.meas tran holdoff_ns param='holdoff_s * 1e9'
.meas tran reset_s trig v(xfront.reset) val='vdd/2' rise=1 td=149n targ v(xfront.reset) val='vdd/2' fall=1 td=149n
.meas tran reset_pulse_ns param='reset_s * 1e9'
.meas tran clock_s trig v(start_clk) val='vdd/2' rise=1 td=149n targ v(start_clk) val='vdd/2' fall=1 td=149n
.meas tran clock_pulse_ns param='clock_s * 1e9'
.meas tran event_s trig v(start) val='vdd/2' rise=1 td=149n targ v(start_evt) val='vdd/2' rise=1 td=149n
.meas tran event_delay_ns param='event_s * 1e9'
.meas tran q_high_v find v(q0) at=155n
.meas tran q_low_v find v(q1) at=155n

* START HIGH AT THE FRAME EDGE
.meas tran start_at_frame_v find v(start) when v(frame)='vdd/2' rise=1
.meas tran early_clock_peak_v max v(start_clk) from=80n to=145n
.meas tran early_passes param='early_clock_peak_v > vdd/2 ? 1 : 0'
.meas tran first_clock_peak_v max v(start_clk) from=150n to=160n
.meas tran first_passes param='first_clock_peak_v > vdd/2 ? 1 : 0'
.meas tran second_clock_peak_v max v(start_clk) from=195n to=250n
.meas tran second_passes param='second_clock_peak_v > vdd/2 ? 1 : 0'

* POWER-UP
.meas tran powerup_s trig v(enable) val='vdd/2' rise=1 targ v(anode) val='0.1 * vddio' fall=1
.meas tran powerup_rearm_ns param='powerup_s * 1e9'

* POWER
* frame_power_uw adds the bias current to the idle power and one avalanche
* cycle every 600 ns frame.
.meas tran down_vdd avg i(vddfe) from=3n to=9n
.meas tran down_vddio avg i(vddio) from=3n to=9n
.meas tran powerdown_ua param='-(down_vdd + down_vddio) * 1e6'
.meas tran down_gate avg i(vddgate) from=3n to=9n
.meas tran gate_powerdown_ua param='-down_gate * 1e6'
.meas tran idle_vdd avg i(vddfe) from=40n to=75n
.meas tran idle_vddio avg i(vddio) from=40n to=75n
.meas tran idle_uw param='-(idle_vdd * vdd + idle_vddio * vddio) * 1e6'
.meas tran cycle_vdd integ i(vddfe) from=148n to=198n
.meas tran cycle_vddio integ i(vddio) from=148n to=198n
.meas tran avalanche_pj param='-(cycle_vdd * vdd + cycle_vddio * vddio) * 1e12 - idle_uw * 50e-3'
.meas tran bias_current avg i(vbias) from=40n to=75n
.meas tran bias_ua param='bias_current * 1e6'
.meas tran frame_power_uw param='idle_uw + avalanche_pj / 0.6 + bias_ua * vdd'

.end
