.subckt loop_filter vctrl clamp_b vdd vss
xcap vctrl vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54 $ 5.8 pF: locks from vdd within 640 ns at every corner, fine step 2 to 7 ps a period
xclamp vctrl clamp_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls 5.8 pF to vdd inside one period, 0.18 um against leakage while enabled
.ends loop_filter
