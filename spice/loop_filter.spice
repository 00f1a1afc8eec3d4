.subckt loop_filter vctrl clamp_b vdd vss
xcap vctrl vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, pump step near 1 mV a period
xclamp vctrl clamp_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls 3 pF to vdd inside one period
.ends loop_filter
