Bias generator start-up and front-end current

.include ../spice/bias_gen.spice

* SUPPLY AND ENABLE
* Enable is tied high through the supply ramp, then goes low for 1.5 us and
* high again. vsup carries the block's own supply current.
vvdd vdd 0 pwl(0 0 10n 0 110n {vdd})
vsup vdd vdd_bias 0
ven enable_src 0 pwl(0 0 10n 0 110n {vdd} 1000n {vdd} 1000.2n 0 2500n 0 2500.2n {vdd})
ren enable_src enable 1k

* DEVICE UNDER TEST
xdut enable ib_fe vdd_bias 0 bias_gen

* FRONT-END LOAD
vsense ib_fe fe 0
xload fe fe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Trapezoidal integration rings on the load's gate capacitance for
* microseconds after the enable step, which reads as a 2% error in the
* measured current, so Gear is used.
.option method=gear
.tran 1n 3500n
.save v(vdd) v(enable) i(vsense) i(vsup)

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
meas tran idd_on avg i(vsup) from=3400n to=3500n
let enable_error = abs(i(vsense)/ib_final - 1)
meas tran t_enable_settled when enable_error=0.05 cross=last from=2400n to=3500n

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
let pd_current_ua = idd_pd*1e6
let idd_ua = idd_on*1e6
let power_uw = idd_on*vdd_dc*1e6
echo "ib_fe_ua = $&ib_fe_ua"
echo "ib_pd_ua = $&ib_pd_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
rusage everything
.endc

.end
