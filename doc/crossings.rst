Crossings
=========

Before the corners are closed, the shortest bench of each block runs once
at the crossings that the specification's ranges allow, outside CI.
``make crossings`` runs the front_end, bias, power_down, acquisition and
power benches through benches/crossings.toml, which takes the benches and
rows of the sign-off configuration and adds the corners below, and the
sampler bank's aperture bench through benches/bank_crossings.toml. CI runs only the configurations
in signoff/, so it never runs these.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - vddio
     - Temperature
     - R and C
   * - ss
     - slow
     - 1.7 V
     - 3.0 V
     - -20 C
     - high
   * - slow_cold_vddio_high
     - slow
     - 1.7 V
     - 3.6 V
     - -20 C
     - high
   * - fast_hot_low_supply
     - fast
     - 1.7 V
     - 3.0 V
     - 85 C
     - low
   * - fast_hot_low_supply_vddio_high
     - fast
     - 1.7 V
     - 3.6 V
     - 85 C
     - low
   * - slow_low_rc
     - slow
     - 1.7 V
     - 3.0 V
     - -20 C
     - low
   * - fast_high_rc
     - fast
     - 1.9 V
     - 3.6 V
     - 85 C
     - high

Results
-------

The start delay, re-arm, early avalanche, bias and bank aperture figures
come from one run of ``make crossings`` on commit 0db2d27. Those benches
do not simulate the conversion block, and their circuits and benches are
unchanged since. The power-down, lock, tap-16 and active power figures
come from a run of the power_down, acquisition and power benches alone
through benches/crossings.toml on commit fd87bd2, whose circuits and
benches are those of the CI run of 028c342, with the conversion block's
kit cells as their extractions in the power bench. In both, dll_core and
the two sampler banks are simulated as their extractions (capacitance
only) and every other block as its schematic. The re-arm column is the
front_end bench's, which biases the front end from an ideal 10 uA in place
of bias_gen. Slow and cold is the ss corner, which CI runs, and its
figures are in the README. The vddio_high
corners change only the front end's supply, so only the front_end bench
ran there, and the bank runs on vdd alone, so its aperture bench ran at
the other three. Every row of the specification held at every crossing
where the specification sets it. Two rows were missed outside their
conditions, which is why the target ends with an error:

- active power, which the specification sets at typical, is 1.832 mW at
  fast_high_rc;
- the stretch goal of lock within 640 ns, which sign-off judges at tt, ss
  and ff, takes 736.5 ns at fast_high_rc (720.4 ns before).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start delay (1 ns)
     - Re-arm (50 ns)
     - Early avalanche passed (0)
     - Bias start-up, enable / ramp (250 ns)
     - Power-down current (2 uA)
     - Lock time (1.5 us)
     - Tap-16 error after locked (25 ps)
     - Active power (1.6 mW at tt)
     - Bank aperture spread (10 ps)
   * - fast_hot_low_supply
     - 0.607 ns
     - 20.2 ns
     - 0
     - 34.5 / 21.8 ns
     - 0.226 uA
     - 568.6 ns
     - 17.8 ps
     - 1.431 mW
     - 5 ps
   * - fast_hot_low_supply_vddio_high
     - 0.591 ns
     - 20.4 ns
     - 0
     -
     -
     -
     -
     -
     -
   * - slow_cold_vddio_high
     - 0.748 ns
     - 29.0 ns
     - 0
     -
     -
     -
     -
     -
     -
   * - slow_low_rc
     - 0.771 ns
     - 23.2 ns
     - 0
     - 40.6 / 36.2 ns
     - 0.029 uA
     - 484.6 ns
     - 19.6 ps
     - 1.364 mW
     - 6 ps
   * - fast_high_rc
     - 0.521 ns
     - 26.6 ns
     - 0
     - 35.6 / 23.1 ns
     - 0.292 uA
     - 736.5 ns
     - 19.4 ps
     - 1.832 mW
     - 4 ps

The lock time comes from the acquisition bench (loop from power-down), the
active power from the power bench over one full-scale conversion, whose
code was 1019 for a 255 ns interval at each crossing. At fast_high_rc
the logic alone draws 0.470 mW and the tb nets carry the most wiring
capacitance, which is why the active power is highest there.
The earlier run of the crossings, on commit a1f94d7 before the banks were
drawn, gave start delays about 5% shorter, locks 2 to 6% faster, tap-16
errors after locked of 14.7 to 17.1 ps, and the same re-arm, bias start-up
and power-down figures within 2%.

Notes
-----

- At fast_hot_low_supply the hold-off is about 19 ns, so the START of the
  avalanche 20 ns before frame rises has already fallen at the frame edge.
  The early_avalanche_blocked row still reads 0, but at that crossing it
  does not exercise a START that is high at the frame edge.
- The slowest lock is at fast_high_rc (736.5 ns): the coarse step there
  falls to 3.0 ps a period at its smallest.
- The channel, dll_mismatch, harmonic and line benches were not run at the
  crossings: each block they hold has a shorter bench above.
