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
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 clk0 clk8 ck13 ck14 vdd vss dll_core
xfilter vctrl clamp_b vdd vss loop_filter
xcontrol clk8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd vss dll_control

* SAMPLERS
xstart start_clk tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7
+ start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15 vdd vss sampler_bank
xstop stop_clk tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15 vdd vss sampler_bank

* WIRING TO THE LOGIC
cwlock locked vss 10f

.ends alkeda_channel
