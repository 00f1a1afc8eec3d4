.subckt stop_buffer stop frame stop_clk stop_evt vdd vss

* INPUT
xpi stop_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small pin load
xni stop_b stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xpf frame_b frame vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, slow path
xnf frame_b frame vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum

* GATE
* Only the first STOP of a frame passes. done rises once that STOP has
* fallen again, so it never cuts the pulse of the STOP that set it.
xg1 g_b stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast edge, stop in the timing path
xg2 g_b frame vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xg3 g_b done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xg4 g_b stop g1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three, stop on top
xg5 g1 frame g2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three
xg6 g2 done_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three
xg7 g g_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives delay line and pulse gate
xg8 g g_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ g falls only when STOP ends, not timed

* EVALUATE PULSE
* Three slow inverters make the 1 ns pulse width for all sixteen latches.
xd1p d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, about 350 ps a stage
xd1n d1 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, matches xd1p
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long
xd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long
xd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long
xe1 p_b g vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives the output stage
xe2 p_b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches xe1
xe3 p_b g e1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stacked, g on top for speed
xe4 e1 d3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stacked

* LATCH CLOCK DRIVER
* The PMOS devices that are off in power-down (xg7, xo1, xv1) are 0.18 um
* long, as in start_gate, because at 0.15 um xo1 alone leaked 200 nA at ff
* and 85 C. xg7 and xo1 are wider so that STOP reaches the latches as early
* as it did with 0.15 um devices.
xo1 stop_clk p_b vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.18 ad=4.87 as=4.87 pd=34.18 ps=34.18 $ the bank's clock, about 200 fF with its drawn wire
xo2 stop_clk p_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ falling edge only starts the precharge

* SEEN AND DONE
xs1 seen frame_b s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked nor pull-up
xs2 s1 seen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked nor pull-up
xs3 seen frame_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xs4 seen seen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xs5 seen_b stop_clk s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked nor pull-up
xs6 s2 seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked nor pull-up
xs7 seen_b stop_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xs8 seen_b seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xv1 stop_evt seen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the logic pin and wire
xv2 stop_evt seen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
cv stop_evt vss 5f
xt1 done_b seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xt2 done_b stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
xt3 done_b seen t1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.18 as=0.18 pd=1.9 ps=1.9 $ stacked
xt4 t1 stop_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.18 as=0.18 pd=1.9 ps=1.9 $ stacked

.ends stop_buffer
