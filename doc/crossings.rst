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

Every figure is from the schematic (no block is drawn yet), from one run
of ``make crossings``. Every row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start delay (1 ns)
     - Re-arm (50 ns)
     - Early avalanche passed (0)
     - Bias start-up, enable / ramp (250 ns)
     - Power-down current (2 uA)
   * - ss
     - 0.735 ns
     - 28.7 ns
     - 0
     - 45.1 / 41.0 ns
     - 0.028 uA
   * - slow_cold_vddio_high
     - 0.711 ns
     - 29.0 ns
     - 0
     - 45.1 / 41.0 ns
     - 0.028 uA
   * - fast_hot_low_supply
     - 0.577 ns
     - 20.2 ns
     - 0
     - 34.3 / 21.8 ns
     - 1.04 uA
   * - fast_hot_low_supply_vddio_high
     - 0.562 ns
     - 20.4 ns
     - 0
     - 34.3 / 21.8 ns
     - 1.04 uA
   * - slow_low_rc
     - 0.735 ns
     - 23.2 ns
     - 0
     - 40.6 / 36.2 ns
     - 0.028 uA
   * - fast_high_rc
     - 0.496 ns
     - 26.6 ns
     - 0
     - 35.6 / 23.0 ns
     - 1.50 uA

The run took 14.7 processor-minutes on two cores (8.1 minutes of wall
time). Each power_down run took 78 to 111 s and each front_end run 30 to
38 s, as ngspice reported.

Notes
-----

- At fast_hot_low_supply the hold-off is 19.0 ns, so the START of the
  avalanche 20 ns before frame rises has already fallen at the frame edge
  (start_at_frame_v is 0 V). The early_avalanche_blocked row still reads 0,
  but at that crossing it does not exercise a START that is high at the
  frame edge.
- At ss and slow_low_rc the front_end deck reads q_low_v as 1.73 V at
  152 ns. The set-reset output of that latch switches about 1.3 ns after
  its clock at the slow corner, just after the probe, and the logic reads
  it two periods later.
- The power-down current is set by dll_core at every fast crossing
  (0.94 uA of 1.04 uA at fast_hot_low_supply, 1.38 uA of 1.50 uA at
  fast_high_rc).
