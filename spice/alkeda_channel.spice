.subckt alkeda_channel anode clk_ref stop enable frame locked clk0 clk8 start_evt stop_evt
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7 start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7 stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15
+ vdd vddio vss

* BIAS AND FRONT END
xbias enable ib_fe vdd vss bias_gen
xfe anode enable ib_fe start vddio vdd vss front_end
xsg start frame start_clk start_evt vdd vss start_gate
xsb stop frame stop_clk stop_evt vdd vss stop_buffer

* DELAY-LOCKED LINE
xcb clk_ref enable clk_line vdd vss clock_buffer
xcore clk_line enable vctrl up_b dn early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 clk0 clk8 ck13 ck14 vdd vss dll_core
xfilter vctrl clamp_b vdd vss loop_filter
xcontrol clk8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd vss dll_control

* SAMPLERS
* Phase k is tap k inverted for odd k. The tap buffers invert once, so
* even taps go to the negative input and the latch still reads phase k.
* The other input is tb of tap k+8 (mod 16), which is eight inverting stages
* and half a period away, so it is tb k's complement and switches the other
* way at the same instant. The latch sees a rail-to-rail difference that
* turns at the crossing of the two, for both edge directions alike.
xstart0 start_clk tb8 tb0 start_q0 start_qb0 vdd vss sa_latch
xstart1 start_clk tb1 tb9 start_q1 start_qb1 vdd vss sa_latch
xstart2 start_clk tb10 tb2 start_q2 start_qb2 vdd vss sa_latch
xstart3 start_clk tb3 tb11 start_q3 start_qb3 vdd vss sa_latch
xstart4 start_clk tb12 tb4 start_q4 start_qb4 vdd vss sa_latch
xstart5 start_clk tb5 tb13 start_q5 start_qb5 vdd vss sa_latch
xstart6 start_clk tb14 tb6 start_q6 start_qb6 vdd vss sa_latch
xstart7 start_clk tb7 tb15 start_q7 start_qb7 vdd vss sa_latch
xstart8 start_clk tb0 tb8 start_q8 start_qb8 vdd vss sa_latch
xstart9 start_clk tb9 tb1 start_q9 start_qb9 vdd vss sa_latch
xstart10 start_clk tb2 tb10 start_q10 start_qb10 vdd vss sa_latch
xstart11 start_clk tb11 tb3 start_q11 start_qb11 vdd vss sa_latch
xstart12 start_clk tb4 tb12 start_q12 start_qb12 vdd vss sa_latch
xstart13 start_clk tb13 tb5 start_q13 start_qb13 vdd vss sa_latch
xstart14 start_clk tb6 tb14 start_q14 start_qb14 vdd vss sa_latch
xstart15 start_clk tb15 tb7 start_q15 start_qb15 vdd vss sa_latch
xstop0 stop_clk tb8 tb0 stop_q0 stop_qb0 vdd vss sa_latch
xstop1 stop_clk tb1 tb9 stop_q1 stop_qb1 vdd vss sa_latch
xstop2 stop_clk tb10 tb2 stop_q2 stop_qb2 vdd vss sa_latch
xstop3 stop_clk tb3 tb11 stop_q3 stop_qb3 vdd vss sa_latch
xstop4 stop_clk tb12 tb4 stop_q4 stop_qb4 vdd vss sa_latch
xstop5 stop_clk tb5 tb13 stop_q5 stop_qb5 vdd vss sa_latch
xstop6 stop_clk tb14 tb6 stop_q6 stop_qb6 vdd vss sa_latch
xstop7 stop_clk tb7 tb15 stop_q7 stop_qb7 vdd vss sa_latch
xstop8 stop_clk tb0 tb8 stop_q8 stop_qb8 vdd vss sa_latch
xstop9 stop_clk tb9 tb1 stop_q9 stop_qb9 vdd vss sa_latch
xstop10 stop_clk tb2 tb10 stop_q10 stop_qb10 vdd vss sa_latch
xstop11 stop_clk tb11 tb3 stop_q11 stop_qb11 vdd vss sa_latch
xstop12 stop_clk tb4 tb12 stop_q12 stop_qb12 vdd vss sa_latch
xstop13 stop_clk tb13 tb5 stop_q13 stop_qb13 vdd vss sa_latch
xstop14 stop_clk tb6 tb14 stop_q14 stop_qb14 vdd vss sa_latch
xstop15 stop_clk tb15 tb7 stop_q15 stop_qb15 vdd vss sa_latch

* WIRING TO THE LOGIC
cwsq0 start_q0 vss 4f
cwsq1 start_q1 vss 4f
cwsq2 start_q2 vss 4f
cwsq3 start_q3 vss 4f
cwsq4 start_q4 vss 4f
cwsq5 start_q5 vss 4f
cwsq6 start_q6 vss 4f
cwsq7 start_q7 vss 4f
cwsq8 start_q8 vss 4f
cwsq9 start_q9 vss 4f
cwsq10 start_q10 vss 4f
cwsq11 start_q11 vss 4f
cwsq12 start_q12 vss 4f
cwsq13 start_q13 vss 4f
cwsq14 start_q14 vss 4f
cwsq15 start_q15 vss 4f
cwpq0 stop_q0 vss 4f
cwpq1 stop_q1 vss 4f
cwpq2 stop_q2 vss 4f
cwpq3 stop_q3 vss 4f
cwpq4 stop_q4 vss 4f
cwpq5 stop_q5 vss 4f
cwpq6 stop_q6 vss 4f
cwpq7 stop_q7 vss 4f
cwpq8 stop_q8 vss 4f
cwpq9 stop_q9 vss 4f
cwpq10 stop_q10 vss 4f
cwpq11 stop_q11 vss 4f
cwpq12 stop_q12 vss 4f
cwpq13 stop_q13 vss 4f
cwpq14 stop_q14 vss 4f
cwpq15 stop_q15 vss 4f
cwlock locked vss 10f

.ends alkeda_channel
