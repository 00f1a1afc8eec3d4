.subckt front_end anode enable ib_fe start vddio vdd vss

* BIAS INPUT
xbias ib_fe ib_fe vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference diode, matches the load on the bias output
xbiasclamp ib_fe enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only clamps in power-down
xholdsink holdsink ib_fe vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the reference, tracks it over the corners
xresetsink resetsink ib_fe vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the reference

* ENABLE
xenn enable_n enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xenp enable_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ENABLE UP-SHIFT TO VDDIO
xupn1 enable_hv_n enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the load at 1.7 V gate drive
xupn2 enable_hv enable_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xupn1
xupp1 enable_hv_n enable_hv vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled load
xupp2 enable_hv enable_hv_n vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xupp1

* SPAD SWITCHES
* The quench gate sits on enable, so the device is off in power-down and carries
* 15 to 26 uA at the anode over the corners, well under the 50 uA holding current.
xquench anode enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 150 kOhm at vddio, quenches below 50 uA
xreset anode reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ empties the anode within 2 ns at ss
xspadoff anode enable_hv vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds only leakage, light on the anode

* SENSING INVERTER
xsensen sense_n anode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-down puts the trip near 1.1 V
xsensep sense_n anode vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores only after reset

* LEVEL SHIFT DOWN
xdetn detect sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast at 3.3 V gate drive
xdetp detect sense_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ timed edge with only 1.8 V of gate drive

* START OUTPUT
* Wide PMOS devices that are off in power-down use L = 0.18 um here and in the
* reset drive, because a 0.15 um device leaks about 40 nA per um at ff and 85 C.
xsgp1 start_n detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, restoring edge
xsgp2 start_n window vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsgn1 start_n detect sg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timed edge, stack of two
xsgn2 sg1 window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two
xstp start start_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the start wire and the gate input
xstn start start_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pull-up
cstart start vss 10f $ wire to start_gate

* HOLD LATCH
* Set by detect or power-down, cleared by done. Set wins, so an anode that is
* still high when done rises (an avalanche during the reset) keeps start masked
* until the quench device has pulled the anode down, about 40 ns later.
xh3p1 h3a detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of three, not timed
xh3p2 h3b enable_n h3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of three
xh3p3 hold_n held h3b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of three
xh3n1 hold_n detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xh3n2 hold_n enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xh3n3 hold_n held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xh2p1 h2a hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two
xh2p2 held done h2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two
xh2n1 held hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xh2n2 held done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xhip hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xhin hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* HOLD-OFF TIMER
* Power-down forces the hold-off expired, so enable starts with a reset and the
* anode is pulled down from vddio at once.
xholdpre holdramp hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the recharge is not timed
xholdrun holdramp hold holdsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch above the sink
xholdoff holdramp enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, expires the hold-off in power-down
xholdcap holdramp vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ hold-off near 23 ns at 10 uA
xexp1p expired holdramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, the input ramps slowly
xexp1n expired holdramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, the input ramps slowly
xexp2p window expired vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xexp2n window expired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* RESET-WIDTH TIMER
xresetpre resetramp expired vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xresetoff resetramp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the width timer ready in power-down
xresetrun resetramp expired resetsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch above the sink
xresetcap resetramp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ reset pulse near 4 ns at 10 uA
xdonep done resetramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, the input ramps slowly
xdonen done resetramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, the input ramps slowly

* RESET DRIVE
xrdp1 rd1 window vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ stack of three into about 15 fF
xrdp2 rd2 done rd1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ stack of three
xrdp3 reset enable_n rd2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ stack of three
xrdn1 reset window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrdn2 reset done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xrdn3 reset enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends front_end
