* the core alone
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
