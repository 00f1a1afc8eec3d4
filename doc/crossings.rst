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

Every figure comes from one run of ``make crossings`` on the design as it
stands, with dll_core simulated as its extraction (capacitance only) and
every other block as its schematic. Slow and cold is the ss corner, which
CI runs, and its figures are in the README. The vddio_high corners change
only the front end's supply, so only the front_end bench ran there. Every
row held at every crossing.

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
     - 34.3 / 21.8 ns
     - 0.218 uA
     - 696.5 ns
     - 14.4 ps
     - 1.036 mW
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
     - 0.027 uA
     - 572.5 ns
     - 16.2 ps
     - 0.919 mW
   * - fast_high_rc
     - 0.496 ns
     - 26.6 ns
     - 0
     - 35.6 / 23.0 ns
     - 0.284 uA
     - 944.4 ns
     - 13.8 ps
     - 1.385 mW

The lock time and the tap-16 error come from a second run of the acquisition
bench alone at the three crossings, after the monitor was changed to race
tap 11 against tap 12 (``signoff sim benches/crossings.toml acquisition``).
The lock times were those of the first run to 0.1 ns. The other columns are
from the first run, on the monitor that sampled tap 12 against vref, and
were not run again. The lock time comes from the acquisition bench (loop from power-down), the
active power from the power bench over one full-scale conversion; both codes
of that run were 1018 and 1019 for a 255 ns interval. The first run of
crossings, on the first cut with only the front end, bias and power-down
benches, gave 1.04 and 1.50 uA of power-down current at fast_hot_low_supply
and fast_high_rc, most of it in dll_core's 0.15 um PMOS devices, which are
now 0.18 um long.

Notes
-----

- At fast_hot_low_supply the hold-off is about 19 ns, so the START of the
  avalanche 20 ns before frame rises has already fallen at the frame edge.
  The early_avalanche_blocked row still reads 0, but at that crossing it
  does not exercise a START that is high at the frame edge.
- The slowest lock is at fast_high_rc (944.4 ns): the coarse step there falls
  to 2.0 ps a period at its smallest.
- The channel, dll_mismatch, harmonic and line benches were not run at the
  crossings: each block they hold has a shorter bench above.
