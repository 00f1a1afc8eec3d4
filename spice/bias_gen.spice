.subckt bias_gen enable ib_fe vdd vss

* ENABLE INVERTER
xinvp enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives three small gates
xinvn enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* BETA MULTIPLIER
* The pair is kept near weak inversion, where the current goes as T/R, so
* the corners give 7.6 to 12.6 uA. In strong inversion the mobility and the
* square of R add to the spread (7.2 to 16.9 uA with W/L = 1).
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit device, W/L = 10 keeps the pair near weak inversion
xn2a vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of eight units, K = 8 gives 80 mV across xrs
xn2b vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8
xn2c vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8
xn2d vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8
xn2e vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8
xn2f vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8
xn2g vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8
xn2h vbp vbn rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8
xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=7.6 $ 8.5 kOhm sets 9.6 uA, narrow so that poly CD offsets the sheet corner
xp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 mirror, wide for 1.7 V at -20 C headroom
xp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode of the mirror

* FRONT-END CURRENT
xpfe ib_fe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copy of the core current
cwfe ib_fe vss 30f $ wire to the front end

* START-UP
* The enable switch sits at the supply end of the pull-up stack. enb follows
* vdd early in a supply ramp and then drops, and with the switch gate on su
* that edge pulled su below ground and held the kick off until the ramp ended.
xsuen sup enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, opens the start-up when enabled
xsuup su vbn sup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA at vbn = 0, under 1 uA once running
xsuoff su vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of xn1, sinks the core current against xsuup
xkick vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the mirror on, tens of uA

* POWER-DOWN CLAMPS
xpdp vbp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the pmos gates at vdd, long for leakage
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the nmos gates at vss
xpdsu su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the kick off

.ends bias_gen
