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
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 clk0 clk8 ck13 ck14 vdd_core 0 dll_core
xfilter vctrl clamp_b vdd_core 0 loop_filter
xcontrol clk8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd_control 0 dll_control

* SAMPLERS
xstart start_clk tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7
+ start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15 vdd_latch 0 sampler_bank
xstop stop_clk tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15 vdd_latch 0 sampler_bank

* WIRING TO THE LOGIC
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
