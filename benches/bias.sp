Bias generator start-up, front-end current and latch reference

.include ../spice/bias_gen.spice
.include ../spice/sa_latch.spice

* SUPPLY AND ENABLE
* Enable is tied high through the supply ramp, then goes low for 1.5 us and
* high again. vsup carries the block's own supply current.
vvdd vdd 0 pwl(0 0 10n 0 110n {vdd})
vsup vdd vdd_bias 0
ven enable_src 0 pwl(0 0 10n 0 110n {vdd} 1000n {vdd} 1000.2n 0 2500n 0 2500.2n {vdd})
ren enable_src enable 1k

* DEVICE UNDER TEST
xdut enable ib_fe vref vdd_bias 0 bias_gen

* FRONT-END LOAD
vsense ib_fe fe 0
xload fe fe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH LOAD
* 32 samplers and 2 detector latches on vref. One group of 16 fires every
* 20 ns over the last 100 ns to show the kick.
vclk clk_src 0 pulse(0 {vdd} 3600n 100p 100p 1n 20n)
rclk clk_src clks 200
xl0 clks vdd vref q0 qb0 vdd 0 sa_latch
xl1 clks 0 vref q1 qb1 vdd 0 sa_latch
xl2 clks vdd vref q2 qb2 vdd 0 sa_latch
xl3 clks 0 vref q3 qb3 vdd 0 sa_latch
xl4 clks vdd vref q4 qb4 vdd 0 sa_latch
xl5 clks 0 vref q5 qb5 vdd 0 sa_latch
xl6 clks vdd vref q6 qb6 vdd 0 sa_latch
xl7 clks 0 vref q7 qb7 vdd 0 sa_latch
xl8 clks vdd vref q8 qb8 vdd 0 sa_latch
xl9 clks 0 vref q9 qb9 vdd 0 sa_latch
xl10 clks vdd vref q10 qb10 vdd 0 sa_latch
xl11 clks 0 vref q11 qb11 vdd 0 sa_latch
xl12 clks vdd vref q12 qb12 vdd 0 sa_latch
xl13 clks 0 vref q13 qb13 vdd 0 sa_latch
xl14 clks vdd vref q14 qb14 vdd 0 sa_latch
xl15 clks 0 vref q15 qb15 vdd 0 sa_latch
xl16 0 vdd vref q16 qb16 vdd 0 sa_latch
xl17 0 0 vref q17 qb17 vdd 0 sa_latch
xl18 0 vdd vref q18 qb18 vdd 0 sa_latch
xl19 0 0 vref q19 qb19 vdd 0 sa_latch
xl20 0 vdd vref q20 qb20 vdd 0 sa_latch
xl21 0 0 vref q21 qb21 vdd 0 sa_latch
xl22 0 vdd vref q22 qb22 vdd 0 sa_latch
xl23 0 0 vref q23 qb23 vdd 0 sa_latch
xl24 0 vdd vref q24 qb24 vdd 0 sa_latch
xl25 0 0 vref q25 qb25 vdd 0 sa_latch
xl26 0 vdd vref q26 qb26 vdd 0 sa_latch
xl27 0 0 vref q27 qb27 vdd 0 sa_latch
xl28 0 vdd vref q28 qb28 vdd 0 sa_latch
xl29 0 0 vref q29 qb29 vdd 0 sa_latch
xl30 0 vdd vref q30 qb30 vdd 0 sa_latch
xl31 0 0 vref q31 qb31 vdd 0 sa_latch
xl32 0 vdd vref q32 qb32 vdd 0 sa_latch
xl33 0 0 vref q33 qb33 vdd 0 sa_latch

* Trapezoidal integration rings on the load's gate capacitance for
* microseconds after the enable step, which reads as a 2% error in the
* measured current, so Gear is used.
.option method=gear
.tran 1n 3700n
.save v(vdd) v(enable) v(vref) i(vsense) i(vsup)

.control
set num_threads=1
run

* SUPPLY RAMP WITH ENABLE HIGH
meas tran vdd_dc avg v(vdd) from=500n to=1000n
let ramp_level = 0.9*vdd_dc
meas tran t_ramp when v(vdd)=$&ramp_level rise=1
meas tran ib_ramp avg i(vsense) from=900n to=1000n
let ramp_error = abs(i(vsense)/ib_ramp - 1)
meas tran t_ramp_settled when ramp_error=0.05 cross=last from=0 to=1000n

* POWER-DOWN
meas tran idd_pd avg i(vsup) from=2300n to=2500n
meas tran ib_pd avg i(vsense) from=2300n to=2500n

* ENABLE WITH THE SUPPLY UP
let enable_level = 0.5*vdd_dc
meas tran t_enable when v(enable)=$&enable_level rise=1 from=2400n
meas tran ib_final avg i(vsense) from=3400n to=3500n
meas tran vref_final avg v(vref) from=3400n to=3500n
meas tran idd_on avg i(vsup) from=3400n to=3500n
let enable_error = abs(i(vsense)/ib_final - 1)
meas tran t_enable_settled when enable_error=0.05 cross=last from=2400n to=3500n
let vref_error = abs(v(vref)/vref_final - 1)
meas tran t_vref_settled when vref_error=0.01 cross=last from=2400n to=3500n

* LATCH KICK
meas tran vref_low min v(vref) from=3600n to=3700n

* FIGURES
* A core that never starts settles trivially on its leakage. A run that
* stays under a tenth of the design current has not started within its
* window, so the window's length (1000 ns after the ramp, 1100 ns after
* enable) is printed as its start-up time.
if ib_ramp < 1e-6
  let startup_ramp = 1000
else
  let startup_ramp = (t_ramp_settled - t_ramp)*1e9
end
if startup_ramp < 0
  let startup_ramp = 0
end
if ib_final < 1e-6
  let startup_enable = 1100
else
  let startup_enable = (t_enable_settled - t_enable)*1e9
end
echo "startup_ns = $&startup_enable"
echo "startup_ns = $&startup_ramp"
let ib_fe_ua = ib_final*1e6
let ib_pd_ua = ib_pd*1e6
let vref_settle_ns = (t_vref_settled - t_enable)*1e9
let vref_kick_mv = (vref_final - vref_low)*1e3
let pd_current_ua = idd_pd*1e6
let idd_ua = idd_on*1e6
let power_uw = idd_on*vdd_dc*1e6
echo "ib_fe_ua = $&ib_fe_ua"
echo "ib_pd_ua = $&ib_pd_ua"
echo "vref_settle_ns = $&vref_settle_ns"
echo "vref_kick_mv = $&vref_kick_mv"
echo "pd_current_ua = $&pd_current_ua"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
rusage everything
.endc

.end
