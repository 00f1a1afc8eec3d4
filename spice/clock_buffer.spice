.subckt clock_buffer clk_ref enable clk_line vdd vss

* GATE
* The reference is gated at the first stage, so nothing behind it toggles
* while the channel is off. clk_line then rests high and tap 0 low.
xp1 g clk_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 fF on the reference pin
xp2 g enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xp1
xn1 g clk_ref n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked, twice minimum
xn2 n1 enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked

* DRIVE
xp3 h g vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.18 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ sharpens the pad edge, off in power-down so 0.18 um long
xn3 h g vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ half of xp3
xp4 clk_line h vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage 0 and wire, edge under 60 ps
xn4 clk_line h vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half of xp4
cw clk_line vss 5f
.ends clock_buffer
