Alkeda channel powered down, both rails

.include ../spice/alkeda_channel.spice
.include ../spice/conversion.spice
.include spad.spice

* SUPPLIES
vdd vdd 0 {vdd}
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
+ vdd 0 conversion

* The leakage is taken from a transient, after 100 ns of settling, because
* an operating point that fails falls back to a transient of its own and can
* leave a latch undecided.
.options klu
.tran 1n 200n
.meas tran vdd_ua avg par('-i(vdd) * 1e6') from=100n to=200n
.meas tran vddio_ua avg par('-i(vddio) * 1e6') from=100n to=200n
.meas tran current_ua param='vdd_ua + vddio_ua'

.end
