.subckt dll_stage in out vn vp vdd vss
xps a vp vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.7 ad=1.95 as=1.95 pd=14 ps=14 $ 4x replica pmos, long and wide for matching
xp out in a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wide to match at slow input edges, 0.18 um against leakage when off
xn out in b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, wide to match at slow input edges
xns b vn vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.7 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ 4x replica nmos, long and wide for matching
.ends dll_stage

.subckt dll_tap tap tb ck vdd vss
xp1 tb tap vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.18 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ slow tap edge, wide to match; width spreads rise against fall over corners
xn1 tb tap vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ slow tap edge, wide to match
xp2 ck tb vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.18 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ clock and detector loads up to 20 fF, 0.18 um against leakage
xn2 ck tb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8 $ half of xp2
.ends dll_tap

.subckt dll_dummy vdd vss
xps a vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.7 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ as dll_stage
xp out vdd a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as dll_stage
xn out vss b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as dll_stage
xns b vss vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.7 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ as dll_stage
xp1 tb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.18 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as dll_tap
xn1 tb vss vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as dll_tap
xp2 ck vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.18 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ as dll_tap
xn2 ck vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as dll_tap
.ends dll_dummy

.subckt dll_detector clk inp inn q enable vdd vss
xtail s clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in sa_latch
xinp p inp s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as in sa_latch
xinn n inn s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as in sa_latch
xnx x y p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as in sa_latch
xny y x n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as in sa_latch
xpx x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xpy y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xrx x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, 2 ns to precharge
xry y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xrp p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xrn n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum

* The third input of the qb gate clears the decision to late while the
* channel is off, so that acquisition never starts from a stale early.
xq1 q x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ flips q against its routing within one evaluation at ss
xq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xq1
xq3 q x q1 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ stacked pair
xq4 q1 qb vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ stacked pair
xb1 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xq1
xb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xq1
xb5 qb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clear, as xq1
xb3 qb y b1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ stack of three
xb4 b1 q b2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ stack of three
xb6 b2 enable vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ stack of three
.ends dll_detector

.subckt dll_core clk_line enable vctrl up_b dn early mon
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 ck0 ck8 ck13 ck14 vdd vss

* LINE
* Stage 0 makes tap 0 from the buffered reference, and stage 17 only loads
* tap 16 like every other tap.
xs0 clk_line tap0 vctrl vp vdd vss dll_stage
xs1 tap0 tap1 vctrl vp vdd vss dll_stage
xs2 tap1 tap2 vctrl vp vdd vss dll_stage
xs3 tap2 tap3 vctrl vp vdd vss dll_stage
xs4 tap3 tap4 vctrl vp vdd vss dll_stage
xs5 tap4 tap5 vctrl vp vdd vss dll_stage
xs6 tap5 tap6 vctrl vp vdd vss dll_stage
xs7 tap6 tap7 vctrl vp vdd vss dll_stage
xs8 tap7 tap8 vctrl vp vdd vss dll_stage
xs9 tap8 tap9 vctrl vp vdd vss dll_stage
xs10 tap9 tap10 vctrl vp vdd vss dll_stage
xs11 tap10 tap11 vctrl vp vdd vss dll_stage
xs12 tap11 tap12 vctrl vp vdd vss dll_stage
xs13 tap12 tap13 vctrl vp vdd vss dll_stage
xs14 tap13 tap14 vctrl vp vdd vss dll_stage
xs15 tap14 tap15 vctrl vp vdd vss dll_stage
xs16 tap15 tap16 vctrl vp vdd vss dll_stage
xs17 tap16 tap17 vctrl vp vdd vss dll_stage
xt17 tap17 tb17 ck17 vdd vss dll_tap

* TAP BUFFERS
xt0 tap0 tb0 ck0 vdd vss dll_tap
xt1 tap1 tb1 ck1 vdd vss dll_tap
xt2 tap2 tb2 ck2 vdd vss dll_tap
xt3 tap3 tb3 ck3 vdd vss dll_tap
xt4 tap4 tb4 ck4 vdd vss dll_tap
xt5 tap5 tb5 ck5 vdd vss dll_tap
xt6 tap6 tb6 ck6 vdd vss dll_tap
xt7 tap7 tb7 ck7 vdd vss dll_tap
xt8 tap8 tb8 ck8 vdd vss dll_tap
xt9 tap9 tb9 ck9 vdd vss dll_tap
xt10 tap10 tb10 ck10 vdd vss dll_tap
xt11 tap11 tb11 ck11 vdd vss dll_tap
xt12 tap12 tb12 ck12 vdd vss dll_tap
xt13 tap13 tb13 ck13 vdd vss dll_tap
xt14 tap14 tb14 ck14 vdd vss dll_tap
xt15 tap15 tb15 ck15 vdd vss dll_tap
xt16 tap16 tb16 ck16 vdd vss dll_tap

* DUMMY STAGES
* The row ends in one dummy stage with its tap buffer on each side, every
* gate off, so that stages 0 and 17 have the neighbours of every other.
xdl vdd vss dll_dummy
xdr vdd vss dll_dummy

* tb16 leaves the core like every other tb net, and each sampler bank
* gives it tb0's two latch inputs as dummies. tb17 ends here, so it
* carries its four latch inputs in the core.
xd17a vss tb17 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0 $ two latch inputs
xd17b vss tb17 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0 $ two latch inputs

* REPLICA BIAS
* One quarter of a stage's starving pair, so vp gives the pmos the current
* that vctrl gives the nmos. Off and vp grounded when disabled.
xrn vp vctrl rs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ quarter of stage nmos
xrs rs enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, drop under 10 mV
xrp vp vp rt vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ quarter of stage pmos
xrt rt enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, drop under 10 mV, 0.18 um against leakage
xrg vp enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ grounds vp when off
xei enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xen enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum

* CHARGE PUMP
* Both currents are copies of the replica current, so the delay step per
* period follows the line over the control range and the corners.
xup ua vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.05 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ coarse step near 20 ps a period at lock
xus vctrl up_b ua vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, small injection
xds vctrl dn da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, small injection
xdn da vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ matches xup

* DETECTOR AND MONITOR
* The detector races ck16 against ck0 in a sense amplifier that starts
* evaluating on ck14, two stages earlier, so neither input
* waits on the other's clock and the decision has no aperture offset.
* The monitor reads tap 11 on ck0, raced against ck12, so that both inputs
* swing rail to rail and one side of the sense amplifier is fully on. On a
* line of one period ck11 (inverted) is low and ck12 high from 1 ns before
* ck0's edge to 750 ps after it, and mon is high for a line from 0.73 to
* 1.45 periods. On a line of two periods ck11 is high from 500 ps before to
* 1.5 ns after, so mon is low from 1.45 to 2.18 periods. Tap 12 against vref
* had its edge on ck0 at two periods.
* ck0 and ck16 carry the same load: one detector input, one latch clock and
* a logic pin.
xpd ck14 ck16 ck0 early enable vdd vss dll_detector
xmon ck0 ck12 ck11 mon enable vdd vss dll_detector
xd16n vss ck16 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ monitor tail
xd16p vdd ck16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0 $ four precharge gates
xd16ln vss ck16 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ with xd16lp, about 7.7 fF, near the 7.5 fF of the logic clk0 pin
xd16lp vdd ck16 vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18 $ with xd16ln
.ends dll_core
