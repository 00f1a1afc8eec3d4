Crossings
=========

Before the corners are closed, the shortest bench of each block runs once
at the crossings that the specification's ranges allow, outside CI.
``make crossings`` runs the front_end, bias and power_down benches through
benches/crossings.toml, which takes the benches and rows of the sign-off
configuration and adds the corners below. CI runs only the configurations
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

Every figure comes from one run of ``make crossings`` on commit a1f94d7,
with the sampling latches on tap pairs and the 5.8 pF filter, dll_core
simulated as its extraction (capacitance only) and every other block as
its schematic. Slow and cold is the ss corner, which CI runs, and its
figures are in the README. The vddio_high corners change only the front
end's supply, so only the front_end bench ran there. Every row held at
every crossing. The stretch goal of lock within 640 ns, which sign-off
judges at tt, ss and ff, is missed at fast_high_rc (720.4 ns).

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
     - Active power (1.6 mW)
   * - fast_hot_low_supply
     - 0.577 ns
     - 20.2 ns
     - 0
     - 34.5 / 21.8 ns
     - 0.224 uA
     - 540.5 ns
     - 16.8 ps
     - 1.141 mW
   * - fast_hot_low_supply_vddio_high
     - 0.562 ns
     - 20.4 ns
     - 0
     -
     -
     -
     -
     -
   * - slow_cold_vddio_high
     - 0.711 ns
     - 29.0 ns
     - 0
     -
     -
     -
     -
     -
   * - slow_low_rc
     - 0.735 ns
     - 23.2 ns
     - 0
     - 40.6 / 36.2 ns
     - 0.028 uA
     - 456.5 ns
     - 14.7 ps
     - 0.985 mW
   * - fast_high_rc
     - 0.496 ns
     - 26.6 ns
     - 0
     - 35.6 / 23.1 ns
     - 0.292 uA
     - 720.4 ns
     - 17.1 ps
     - 1.555 mW

The lock time comes from the acquisition bench (loop from power-down), the
active power from the power bench over one full-scale conversion, whose
code was 1019 for a 255 ns interval at each crossing. Active power is a
typical-corner row in the specification; at fast_high_rc it comes to
1.555 mW. An earlier run of the crossings, before the latch and filter
changes of the design notes, gave lock times of 572.5 to 944.4 ns with
the 8 pF filter. The first run of crossings, on the first cut with only
the front end, bias and power-down benches, gave 1.04 and 1.50 uA of
power-down current at fast_hot_low_supply and fast_high_rc, most of it in
dll_core's 0.15 um PMOS devices, which are now 0.18 um long.

Notes
-----

- At fast_hot_low_supply the hold-off is about 19 ns, so the START of the
  avalanche 20 ns before frame rises has already fallen at the frame edge.
  The early_avalanche_blocked row still reads 0, but at that crossing it
  does not exercise a START that is high at the frame edge.
- The slowest lock is at fast_high_rc (720.4 ns): the coarse step there falls
  to 3.1 ps a period at its smallest.
- The channel, dll_mismatch, harmonic and line benches were not run at the
  crossings: each block they hold has a shorter bench above.
