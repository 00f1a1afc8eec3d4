.subckt dll_control ck8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd vss

* STATE
* s2 s1 s0: 000 restart (filter clamped), 001 force, 011 coarse,
* 100 fine waiting for early, 101 fine waiting for late, 111 fine counting,
* 110 locked. c2 c1 c0 counts agreeing decisions, then fine periods.
* Decisions are taken on ck8, half a period after the detector's ck0 edge.
xclkgate ck8 run vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
xs0 gclk n0 enable vss vss vdd vdd s0 sky130_fd_sc_hd__dfrtp_1
xs1 gclk n1 enable vss vss vdd vdd s1 sky130_fd_sc_hd__dfrtp_1
xs2 gclk n2 enable vss vss vdd vdd s2 sky130_fd_sc_hd__dfrtp_1
xc0 gclk m0 enable vss vss vdd vdd c0 sky130_fd_sc_hd__dfrtp_1
xc1 gclk m1 enable vss vss vdd vdd c1 sky130_fd_sc_hd__dfrtp_1
xc2 gclk m2 enable vss vss vdd vdd c2 sky130_fd_sc_hd__dfrtp_1

* DECODE
xlate early vss vss vdd vdd late sky130_fd_sc_hd__inv_1
xfull c1 c0 vss vss vdd vdd four sky130_fd_sc_hd__and2_1
xfulln c1 c0 vss vss vdd vdd four_b sky130_fd_sc_hd__nand2_1
xeight c2 c1 c0 vss vss vdd vdd eight_b sky130_fd_sc_hd__nand3_1

* NEXT S2
* Coarse after four lates enters fine; fine states keep s2 while the
* monitor agrees.
xn2a s2 s1 late four vss vss vdd vdd to_fine sky130_fd_sc_hd__and4b_1
xn2 s2 mon to_fine vss vss vdd vdd n2 sky130_fd_sc_hd__a21o_1

* NEXT S1
xe4 early four vss vss vdd vdd early4 sky130_fd_sc_hd__and2_1
xn1a s2 s1 s0 early4 vss vss vdd vdd force_out sky130_fd_sc_hd__and4bb_1
xn1b late four vss vss vdd vdd stay_b sky130_fd_sc_hd__nand2_1
xn1c s2 s1 stay_b vss vss vdd vdd coarse_stay sky130_fd_sc_hd__and3b_1
xn1d s0 late s1 vss vss vdd vdd fine_s1 sky130_fd_sc_hd__a21o_1
xn1e s2 mon fine_s1 vss vss vdd vdd fine_keep sky130_fd_sc_hd__and3_1
xn1 force_out coarse_stay fine_keep vss vss vdd vdd n1 sky130_fd_sc_hd__or3_1

* NEXT S0
xn0a s1 late four vss vss vdd vdd hold_b sky130_fd_sc_hd__nand3_1
xn0b s2 hold_b vss vss vdd vdd low_s0 sky130_fd_sc_hd__nor2b_1
xn0c s0 early vss vss vdd vdd s0_or_early sky130_fd_sc_hd__or2_1
xn0d s1 s0_or_early vss vss vdd vdd wait_s0 sky130_fd_sc_hd__and2b_1
xn0e s1 s0 eight_b vss vss vdd vdd count_s0 sky130_fd_sc_hd__and3_1
xn0f wait_s0 count_s0 vss vss vdd vdd fine_s0 sky130_fd_sc_hd__or2_1
xn0g s2 mon fine_s0 vss vss vdd vdd high_s0 sky130_fd_sc_hd__and3_1
xn0 low_s0 high_s0 vss vss vdd vdd n0 sky130_fd_sc_hd__or2_1

* COUNTER
* Counts while force sees early, while coarse sees late, and in the fine
* counting state; anything else clears it.
xk1 s0 early vss vss vdd vdd s0_early sky130_fd_sc_hd__and2_1
xk2 s0_early late s1 vss vss vdd vdd agree sky130_fd_sc_hd__mux2_1
xk3 s2 agree four_b vss vss vdd vdd count_low sky130_fd_sc_hd__and3b_1
xk4 s2 s1 s0 vss vss vdd vdd counting sky130_fd_sc_hd__and3_1
xk5 count_low counting vss vss vdd vdd step sky130_fd_sc_hd__or2_1
xm0 c0 step vss vss vdd vdd m0 sky130_fd_sc_hd__and2b_1
xk6 c1 c0 vss vss vdd vdd c1_next sky130_fd_sc_hd__xor2_1
xm1 c1_next step vss vss vdd vdd m1 sky130_fd_sc_hd__and2_1
xk7 c2 four vss vss vdd vdd c2_next sky130_fd_sc_hd__xor2_1
xm2 c2_next step vss vss vdd vdd m2 sky130_fd_sc_hd__and2_1

* PUMP
* Force and coarse pump down for the whole period. The fine states pump
* only while ck13 and ck14 are both low, one phase step from 3.25 ns after
* ck0, well after the detector has settled, so the fine step is a sixteenth
* of the coarse one.
xp0 ck13 ck14 vss vss vdd vdd window sky130_fd_sc_hd__nor2_1
xp1 s0 early s1 vss vss vdd vdd coarse_dn sky130_fd_sc_hd__mux2_1
xp2 window early vss vss vdd vdd fine_dn sky130_fd_sc_hd__and2_1
xp3 coarse_dn fine_dn s2 vss vss vdd vdd dn sky130_fd_sc_hd__mux2_1
xp4 window late s2 vss vss vdd vdd up_b sky130_fd_sc_hd__nand3_1

* FLAGS
xf1 s2 s1 s0 vss vss vdd vdd clamp_b sky130_fd_sc_hd__or3_1
xf2 s0 s2 s1 vss vss vdd vdd locked sky130_fd_sc_hd__and3b_1
xf3 locked mon vss vss vdd vdd run sky130_fd_sc_hd__nand2_1

.ends dll_control
