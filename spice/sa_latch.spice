.subckt sa_latch clk inp inn q qb vdd vss
* The inputs are a tb net and its complement, tb of the phase eight away,
* both rail to rail. At the sampled edge one rises as the other falls, so
* the pair turns from fully off to fully on around their crossing for
* either edge direction, and the latch decides quickly on it.

* TAIL AND INPUT PAIR
xtail s clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resolves inside 150 ps at ss
xinp p inp s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 fF on a tap, offset under 1 ps at tap slew
xinn n inn s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xinp

* REGENERATION
xnx x y p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as input pair, gain above 1 early
xny y x n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xnx
xpx x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, only restores the high side
xpy y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ matches xpx

* PRECHARGE
* The inner nodes p and n are precharged as well, so the latch keeps no
* memory of its last decision and its input load is the same every time.
xrx x clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, 1 ns pulse leaves 20 ns to precharge
xry y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xrp p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xrn n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum

* SET-RESET OUTPUT
* The PMOS devices are 0.18 um long. Two of them are off on the low output
* at rest, and at 0.15 um they leaked 7 nA a latch at ff and 85 C. The
* longer devices delay q by about 60 ps at ss, which the logic does not see
* because it reads q two periods after the event. x and y drive the lower
* NMOS of each stack, whose source is grounded, so their gate load does not
* change with the decision held and gives the latch no memory.
xq1 q x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ result needed ns later
xq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ holds q
xq3 q qb q1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.18 as=0.18 pd=1.9 ps=1.9 $ stacked pair, 1.5x minimum
xq4 q1 x vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.18 as=0.18 pd=1.9 ps=1.9 $ stacked pair
xb1 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ matches xq1
xb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ matches xq2
xb3 qb q b1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.18 as=0.18 pd=1.9 ps=1.9 $ stacked pair
xb4 b1 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.18 as=0.18 pd=1.9 ps=1.9 $ stacked pair

.ends sa_latch
