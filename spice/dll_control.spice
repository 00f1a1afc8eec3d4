* LEAF GATES
* Every PMOS is 0.25 um long, because a 0.15 um PMOS leaks about 45 nA per um
* when off at ff and 85 C and the block sits in power-down between bursts.
* Only the pump window path is faster, at 0.18 um.
.subckt ctl_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends ctl_inv

.subckt ctl_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_nand2

.subckt ctl_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_nand3

.subckt ctl_nand5 a b c d e y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpe y e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd m3 d m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xne m4 e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_nand5

.subckt ctl_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_nor2

.subckt ctl_nor3 a b c y vdd vss
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_nor3

.subckt ctl_aoi22 a b c d y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd y d m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y c m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd m2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_aoi22

.subckt ctl_aoi23 a b c d e y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd y d m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpe y e m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y c m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd m2 d m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xne m3 e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_aoi23

.subckt ctl_aoi_keep a b c d e y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd m d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpe m e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd m2 d m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xne m3 e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_aoi_keep

* Static master-slave flip-flop, cleared while rb is low. qb is the slave's
* storage node and is driven at all times.
.subckt ctl_flop d clk clkb rb r q qb vdd vss
* MASTER, open while clk is low
xtn1 d clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp1 d clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpb mb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna mb m mx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb mx rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp1 f1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp2 m clkb f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn2 m clk f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn1 f2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* SLAVE, open while clk is high
xtn2 mb clk qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp2 mb clkb qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspa sx qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspb q r sx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsna q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsnb q r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp1 g1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp2 qb clk g1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2 qb clkb g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn1 g2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctl_flop

.subckt ctl_clk_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the 24 clock gates of the flops
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xpa
xna y a m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stacked pair
.ends ctl_clk_nand2

.subckt ctl_clk_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives the 24 clock gates of the flops
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ half of xp
.ends ctl_clk_inv

.subckt ctl_fast_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 ps window, L = 0.18 um leaks 2 nA/um at ff and 85 C
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpa
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends ctl_fast_nor2

.subckt ctl_fast_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pump window path
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pump window path
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pump window path
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack of three
.ends ctl_fast_nand3

.subckt ctl_pump s2 s2_b s1 s1_b s0 early late ck13 ck14 up_b dn vdd vss
* Force and coarse pump down for the whole period. The fine states pump
* only while ck13 and ck14 are both low, one phase step from 3.25 ns after
* ck0, well after the detector has settled, so the fine step is a sixteenth
* of the coarse one. The pump gates stay live once locked, so the loop keeps
* tracking while the state's clock is stopped.
xp0 ck13 ck14 window vdd vss ctl_fast_nor2
xp1 s2 window early fine_dn_b vdd vss ctl_fast_nand3
xp2 s2_b s1 early coarse_dn_b vdd vss ctl_nand3
xp3 s2_b s1_b s0 force_dn_b vdd vss ctl_nand3
xp4 fine_dn_b coarse_dn_b force_dn_b dn vdd vss ctl_fast_nand3
xp5 window late s2 up_b vdd vss ctl_fast_nand3
.ends ctl_pump

.subckt dll_control ck8 ck13 ck14 early mon enable up_b dn clamp_b locked vdd vss

* CLOCK GATE
* As the kit's latch gate: run is latched while ck8 is low, so gclk never
* glitches. The clock stops once locked while the monitor agrees.
xck8b ck8 ck8_b vdd vss ctl_inv
xgtn run ck8_b hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgtp run ck8 hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgi hold hold_n vdd vss ctl_inv
xgfp1 gf1 hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgfp2 hold ck8_b gf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgfn2 hold ck8 gf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgfn1 gf2 hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn ck8 hold clk_b vdd vss ctl_clk_nand2
xgclk clk_b clk vdd vss ctl_clk_inv
xrst enable reset vdd vss ctl_inv

* STATE AND COUNT
* s2 s1 s0: 000 restart (filter clamped), 001 force, 011 coarse,
* 100 fine waiting for early, 101 fine waiting for late, 111 fine counting,
* 110 locked. c2 c1 c0 counts agreeing decisions, then fine periods.
xs2 n2 clk clk_b enable reset s2 s2_b vdd vss ctl_flop
xs1 n1 clk clk_b enable reset s1 s1_b vdd vss ctl_flop
xs0 n0 clk clk_b enable reset s0 s0_b vdd vss ctl_flop
xc2 m2 clk clk_b enable reset c2 c2_b vdd vss ctl_flop
xc1 m1 clk clk_b enable reset c1 c1_b vdd vss ctl_flop
xc0 m0 clk clk_b enable reset c0 c0_b vdd vss ctl_flop

* DECODE
xlate early late vdd vss ctl_inv
xfourn c1 c0 four_b vdd vss ctl_nand2
xfour four_b four vdd vss ctl_inv
xeight c2 c1 c0 eight_b vdd vss ctl_nand3
xlfn late four late_four_b vdd vss ctl_nand2
xlf late_four_b late_four vdd vss ctl_inv
xhold s1 late_four hold_b vdd vss ctl_nand2

* NEXT S2
* Coarse after four lates enters fine. The fine states keep s2 while the
* monitor agrees.
xn2a s2 mon keep2_b vdd vss ctl_nand2
xn2b s2_b s1 late_four to_fine_b vdd vss ctl_nand3
xn2 keep2_b to_fine_b n2 vdd vss ctl_nand2

* NEXT S1
xn1a s2_b s1_b s0 early four force_out_b vdd vss ctl_nand5
xn1b s2_b s1 late_four_b coarse_stay_b vdd vss ctl_nand3
xn1c s2 mon s1 s0 late fine_keep_b vdd vss ctl_aoi_keep
xn1 force_out_b coarse_stay_b fine_keep_b n1 vdd vss ctl_nand3

* NEXT S0
xn0a s2_b hold_b low_s0_b vdd vss ctl_nand2
xn0b s0 eight_b count_b vdd vss ctl_nand2
xn0c s0 early wait_b vdd vss ctl_nor2
xn0d s1 count_b s1_b wait_b fine_s0 vdd vss ctl_aoi22
xn0e s2 mon fine_s0 high_s0_b vdd vss ctl_nand3
xn0 low_s0_b high_s0_b n0 vdd vss ctl_nand2

* COUNTER
* Counts while force sees early, while coarse sees late, and in the fine
* counting state. Anything else clears it.
xk1 s1 late s1_b s0 early agree_b vdd vss ctl_aoi23
xk2 agree_b agree vdd vss ctl_inv
xk3 s2_b four_b agree count_low_b vdd vss ctl_nand3
xk4 s2 s1 s0 counting_b vdd vss ctl_nand3
xk5 count_low_b counting_b step vdd vss ctl_nand2
xk6 step step_b vdd vss ctl_inv
xm0 c0 step_b m0 vdd vss ctl_nor2
xk7 c1 c0_b c1_b c0 same10 vdd vss ctl_aoi22
xm1 step_b same10 m1 vdd vss ctl_nor2
xk8 c2 four_b c2_b four same2 vdd vss ctl_aoi22
xm2 step_b same2 m2 vdd vss ctl_nor2

* PUMP
xpump s2 s2_b s1 s1_b s0 early late ck13 ck14 up_b dn vdd vss ctl_pump

* FLAGS
xf1 s2_b s1_b s0_b clamp_b vdd vss ctl_nand3
xf2 s2_b s1_b s0 locked vdd vss ctl_nor3
xf3 locked mon run vdd vss ctl_nand2

.ends dll_control
