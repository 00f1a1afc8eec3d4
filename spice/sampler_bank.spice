.subckt sampler_bank clk
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss

* LATCHES
* Phase k is tap k inverted for odd k. The tap buffers invert once, so
* even taps go to the negative input and the latch still reads phase k.
* The other input is tb k+8 (mod 16), eight inverting stages and half a
* period away, which switches the other way at the same instant.
x0 clk tb8 tb0 q0 qb0 vdd vss sa_latch
x1 clk tb1 tb9 q1 qb1 vdd vss sa_latch
x2 clk tb10 tb2 q2 qb2 vdd vss sa_latch
x3 clk tb3 tb11 q3 qb3 vdd vss sa_latch
x4 clk tb12 tb4 q4 qb4 vdd vss sa_latch
x5 clk tb5 tb13 q5 qb5 vdd vss sa_latch
x6 clk tb14 tb6 q6 qb6 vdd vss sa_latch
x7 clk tb7 tb15 q7 qb7 vdd vss sa_latch
x8 clk tb0 tb8 q8 qb8 vdd vss sa_latch
x9 clk tb9 tb1 q9 qb9 vdd vss sa_latch
x10 clk tb2 tb10 q10 qb10 vdd vss sa_latch
x11 clk tb11 tb3 q11 qb11 vdd vss sa_latch
x12 clk tb4 tb12 q12 qb12 vdd vss sa_latch
x13 clk tb13 tb5 q13 qb13 vdd vss sa_latch
x14 clk tb6 tb14 q14 qb14 vdd vss sa_latch
x15 clk tb15 tb7 q15 qb15 vdd vss sa_latch

* TB16 DUMMIES
* tb16 feeds ck16 into the detector against ck0, so it carries the two
* latch inputs that tb0 drives in every bank, with tb0's run beside them.
xd16a vss tb16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as a latch input
xd16b vss tb16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as a latch input

.ends sampler_bank
