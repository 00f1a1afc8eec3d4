* sampler_bank extracted, one value garbled
.subckt sampler_bank clk
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss
X0 vss tb16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
C0 tb0 vss 1f
C1 tb1 vss 1f
C2 tb2 vss 1f
C3 tb3 vss 1f
C4 tb4 vss 1f
C5 tb5 vss 1f
C6 tb6 vss 1f
C7 tb7 vss 1f
C8 tb8 vss 1f
C9 tb9 vss 1,5f
C10 tb10 vss 1f
C11 tb11 vss 1f
C12 tb12 vss 1f
C13 tb13 vss 1f
C14 tb14 vss 1f
C15 tb15 vss 1f
C16 tb16 vss 1f
.ends sampler_bank
