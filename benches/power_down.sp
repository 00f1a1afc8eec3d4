Alkeda channel powered down, both rails, with the current of each block

.include ../spice/conversion.spice
.include spad.spice

* SUPPLIES
* Every block has its own vdd source, so that its leakage is read alone.
* Otherwise the blocks are wired exactly as in alkeda_channel.
vbias vdd_bias 0 {vdd}
vfront vdd_front 0 {vdd}
vgate vdd_gate 0 {vdd}
vstopbuffer vdd_stop 0 {vdd}
vclockbuffer vdd_clock 0 {vdd}
vcore vdd_core 0 {vdd}
vcontrol vdd_control 0 {vdd}
vlatches vdd_latch 0 {vdd}
vlogic vdd_logic 0 {vdd}
vddio vddio 0 {vddio}
vcathode cathode 0 {22 + vddio}

* INPUTS
* The reference clock keeps running, as it does for the rest of the array,
* and every other input is held low.
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclock clock_source clk_ref 50
venable enable 0 0
vframe frame 0 0
vstop stop 0 0
vtrigger trigger 0 0

* SPAD
xspad cathode anode trigger spad
canode anode 0 50f

* BIAS AND FRONT END
xbias enable ib_fe vdd_bias 0 bias_gen
xfe anode enable ib_fe start vddio vdd_front 0 front_end
xsg start frame start_clk start_evt vdd_gate 0 start_gate
xsb stop frame stop_clk stop_evt vdd_stop 0 stop_buffer

* DELAY-LOCKED LINE
xcb clk_ref enable clk_line vdd_clock 0 clock_buffer
xcore clk_line enable vctrl up_b dn early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 clk0 clk8 ck13 ck14 vdd_core 0 dll_core
xfilter vctrl clamp_b vdd_core 0 loop_filter
xcontrol clk8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd_control 0 dll_control

* SAMPLERS
xstart0 start_clk tb8 tb0 start_q0 start_qb0 vdd_latch 0 sa_latch
xstart1 start_clk tb1 tb9 start_q1 start_qb1 vdd_latch 0 sa_latch
xstart2 start_clk tb10 tb2 start_q2 start_qb2 vdd_latch 0 sa_latch
xstart3 start_clk tb3 tb11 start_q3 start_qb3 vdd_latch 0 sa_latch
xstart4 start_clk tb12 tb4 start_q4 start_qb4 vdd_latch 0 sa_latch
xstart5 start_clk tb5 tb13 start_q5 start_qb5 vdd_latch 0 sa_latch
xstart6 start_clk tb14 tb6 start_q6 start_qb6 vdd_latch 0 sa_latch
xstart7 start_clk tb7 tb15 start_q7 start_qb7 vdd_latch 0 sa_latch
xstart8 start_clk tb0 tb8 start_q8 start_qb8 vdd_latch 0 sa_latch
xstart9 start_clk tb9 tb1 start_q9 start_qb9 vdd_latch 0 sa_latch
xstart10 start_clk tb2 tb10 start_q10 start_qb10 vdd_latch 0 sa_latch
xstart11 start_clk tb11 tb3 start_q11 start_qb11 vdd_latch 0 sa_latch
xstart12 start_clk tb4 tb12 start_q12 start_qb12 vdd_latch 0 sa_latch
xstart13 start_clk tb13 tb5 start_q13 start_qb13 vdd_latch 0 sa_latch
xstart14 start_clk tb6 tb14 start_q14 start_qb14 vdd_latch 0 sa_latch
xstart15 start_clk tb15 tb7 start_q15 start_qb15 vdd_latch 0 sa_latch
xstop0 stop_clk tb8 tb0 stop_q0 stop_qb0 vdd_latch 0 sa_latch
xstop1 stop_clk tb1 tb9 stop_q1 stop_qb1 vdd_latch 0 sa_latch
xstop2 stop_clk tb10 tb2 stop_q2 stop_qb2 vdd_latch 0 sa_latch
xstop3 stop_clk tb3 tb11 stop_q3 stop_qb3 vdd_latch 0 sa_latch
xstop4 stop_clk tb12 tb4 stop_q4 stop_qb4 vdd_latch 0 sa_latch
xstop5 stop_clk tb5 tb13 stop_q5 stop_qb5 vdd_latch 0 sa_latch
xstop6 stop_clk tb14 tb6 stop_q6 stop_qb6 vdd_latch 0 sa_latch
xstop7 stop_clk tb7 tb15 stop_q7 stop_qb7 vdd_latch 0 sa_latch
xstop8 stop_clk tb0 tb8 stop_q8 stop_qb8 vdd_latch 0 sa_latch
xstop9 stop_clk tb9 tb1 stop_q9 stop_qb9 vdd_latch 0 sa_latch
xstop10 stop_clk tb2 tb10 stop_q10 stop_qb10 vdd_latch 0 sa_latch
xstop11 stop_clk tb11 tb3 stop_q11 stop_qb11 vdd_latch 0 sa_latch
xstop12 stop_clk tb4 tb12 stop_q12 stop_qb12 vdd_latch 0 sa_latch
xstop13 stop_clk tb13 tb5 stop_q13 stop_qb13 vdd_latch 0 sa_latch
xstop14 stop_clk tb6 tb14 stop_q14 stop_qb14 vdd_latch 0 sa_latch
xstop15 stop_clk tb15 tb7 stop_q15 stop_qb15 vdd_latch 0 sa_latch

* WIRING TO THE LOGIC
cwsq0 start_q0 0 4f
cwsq1 start_q1 0 4f
cwsq2 start_q2 0 4f
cwsq3 start_q3 0 4f
cwsq4 start_q4 0 4f
cwsq5 start_q5 0 4f
cwsq6 start_q6 0 4f
cwsq7 start_q7 0 4f
cwsq8 start_q8 0 4f
cwsq9 start_q9 0 4f
cwsq10 start_q10 0 4f
cwsq11 start_q11 0 4f
cwsq12 start_q12 0 4f
cwsq13 start_q13 0 4f
cwsq14 start_q14 0 4f
cwsq15 start_q15 0 4f
cwpq0 stop_q0 0 4f
cwpq1 stop_q1 0 4f
cwpq2 stop_q2 0 4f
cwpq3 stop_q3 0 4f
cwpq4 stop_q4 0 4f
cwpq5 stop_q5 0 4f
cwpq6 stop_q6 0 4f
cwpq7 stop_q7 0 4f
cwpq8 stop_q8 0 4f
cwpq9 stop_q9 0 4f
cwpq10 stop_q10 0 4f
cwpq11 stop_q11 0 4f
cwpq12 stop_q12 0 4f
cwpq13 stop_q13 0 4f
cwpq14 stop_q14 0 4f
cwpq15 stop_q15 0 4f
cwlock locked 0 10f

* CONVERSION LOGIC
xlogic clk0 clk8 enable frame locked start_evt stop_evt
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7
+ start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid overflow
+ vdd_logic 0 conversion

* The leakage is taken from a transient, after 100 ns of settling, because
* an operating point that fails falls back to a transient of its own and can
* leave a latch undecided. With this 1 ns step the edge currents of the
* running reference in clock_buffer do not average out, so its share reads
* about 20 nA high at every corner. The buffer alone with a 10 ps step draws
* 1 nA at ss and 4 nA at ff, and a 0.1 ns step here still read 19 nA at ff
* for 1.7 times the processor time.
.options klu
.tran 1n 200n
.meas tran bias_gen_ua avg par('-i(vbias) * 1e6') from=100n to=200n
.meas tran front_end_vdd_ua avg par('-i(vfront) * 1e6') from=100n to=200n
.meas tran front_end_vddio_ua avg par('-i(vddio) * 1e6') from=100n to=200n
.meas tran front_end_ua param='front_end_vdd_ua + front_end_vddio_ua'
.meas tran start_gate_ua avg par('-i(vgate) * 1e6') from=100n to=200n
.meas tran stop_buffer_ua avg par('-i(vstopbuffer) * 1e6') from=100n to=200n
.meas tran clock_buffer_ua avg par('-i(vclockbuffer) * 1e6') from=100n to=200n
.meas tran dll_core_ua avg par('-i(vcore) * 1e6') from=100n to=200n
.meas tran dll_control_ua avg par('-i(vcontrol) * 1e6') from=100n to=200n
.meas tran latches_ua avg par('-i(vlatches) * 1e6') from=100n to=200n
.meas tran conversion_ua avg par('-i(vlogic) * 1e6') from=100n to=200n
.meas tran vdd_ua param='bias_gen_ua + front_end_vdd_ua + start_gate_ua + stop_buffer_ua + clock_buffer_ua + dll_core_ua + dll_control_ua + latches_ua + conversion_ua'
.meas tran vddio_ua param='front_end_vddio_ua'
.meas tran current_ua param='vdd_ua + vddio_ua'

.end
