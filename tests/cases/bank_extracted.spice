* sampler_bank and dll_core, capacitance only
.subckt dll_core clk_line enable vctrl up_b dn early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 ck0 ck8 ck13 ck14 vdd vss
C0 tb0 vss 10f
C1 tb1 vss 10f
C2 tb2 vss 10f
C3 tb3 vss 10f
C4 tb4 vss 10f
C5 tb5 vss 10f
C6 tb6 vss 10f
C7 tb7 vss 10f
C8 tb8 vss 10f
C9 tb9 vss 10f
C10 tb10 vss 10f
C11 tb11 vss 10f
C12 tb12 vss 10f
C13 tb13 vss 10f
C14 tb14 vss 10f
C15 tb15 vss 10f
C16 tb16 vss 10.3f
.ends dll_core
.subckt sampler_bank clk
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss
X0 vss tb16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
C0 tb0 vss 1.0f
C1 tb1 vss 1.1f
C2 tb2 vss 1.2f
C3 tb3 vss 1.3f
C4 tb4 vss 1.4f
C5 tb5 vss 1.5f
C6 tb6 vss 1.6f
C7 tb7 vss 1.7f
C8 tb8 vss 1.8f
C9 tb9 vss 1.9f
C10 tb10 vss 2.0f
C11 tb11 vss 2.1f
C12 tb12 vss 2.2f
C13 tb13 vss 2.3f
C14 tb14 vss 2.4f
C15 tb15 vss 2.5f
C16 tb16 vss 2.6f
C17 tb7 tb8 0.2f
C20 tb8 tb7 1e-16
C18 x15_p tb16 5e-17
C19 clk vss
+ 3.1f
.ends sampler_bank
