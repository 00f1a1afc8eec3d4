Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Each
reviewer worked concrete cases through the plan and reported only faults that
could be shown with a failing case. The table keeps each finding, the fix
that went into the plan and the design, and what now covers it. A second
review of the plan added three cases (S1 to S3). A third review read the
first transistor cut and the revised verification plan (V1 to V9).

Runs named here are sign-off bench runs on the schematic at the typical
corner (tt) unless stated. "Not covered yet" means that no test or run checks
the finding today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A START at fine code 13 and a STOP at fine code 3 taken from the clk8
       domain with one correction come out 16 LSB short.
     - serious
     - Codes 12 to 15 take one more period off than codes 0 to 3.
     - RTL test (tests/test_conversion_rtl.tcl): every fine code, events
       10 ps either side of 1 ns, 3 ns and the period edge, START and STOP in
       both orders, at clock-minus-event offsets of -0.5, 0 and +0.5 ns,
       checked against the event times. Channel bench at tt, twelve
       conversions.
   * - R2
     - A START late in its period and a 253 ns interval need N = 64, which a
       6-bit count loses.
     - serious
     - 7-bit count; overflow only above code 1023.
     - RTL test: 253 ns from a START 3.9 ns into its period gives 1012 and
       valid, 256.5 ns gives overflow, and the 1022 to 1024 and 1040 edges.
       The code-density test over the full range comes with the model and is
       not covered yet.
   * - R3
     - Clock pins on taps 0 and 8 and the start latches' changing input load
       slow single stages by 20 to 125 ps.
     - serious
     - An identical buffer on every tap and a second identical buffer behind
       it for the clocks; the latches evaluate for a 1 ns pulse and precharge
       again. The pulse is formed once for each group of 16 latches in
       start_gate and stop_buffer.
     - Channel bench: edge_error_ps from the moment locked rises, and
       edge_error_converting_ps over the conversions, with the logic clocks
       loaded by the synthesised block's pin capacitance.
   * - R4
     - A settled tap-16 error of 22 ps with a 4 ps limit cycle never stays
       under 25 ps, and locked can rise after the first START.
     - moderate
     - Settled error budget under 20 ps; locked after 8 fine periods.
     - Acquisition bench at every corner prints lock_ns, locked_ns and
       tap16_at_locked_ps (row settled_when_locked); the channel bench prints
       tap16_error_ps over the conversions.
   * - R5
     - A perfect converter already shows 0.52 to 0.94 LSB on the twelve
       intervals after midpoint offset removal.
     - minor
     - Budget 0.94 LSB for quantisation; hold phase errors near 30 ps.
     - Unit tests of the code-error measurement (tests/test_measure.tcl),
       with a perfect quantiser at a fixed start phase (0.36 LSB) and on the
       channel bench's own schedule (0.56 LSB).
   * - R6
     - In power-down the replica conducts fully into its diode, tens to
       hundreds of uA at ff and 85 C.
     - serious
     - The replica branch is opened at both ends and vp is grounded; every
       bias branch and the quench device are off.
     - power_down bench at every corner, each rail printed. At ff and 85 C
       the first cut draws just over the limit, see signoff/pending.
   * - R7
     - A detector that keeps "early" after a locked run lets force end at
       once, and the line locks at minimum delay.
     - serious
     - Detector cleared while enable is low; four agreeing decisions to leave
       force and coarse; the tap-11 monitor gates locked and restarts
       acquisition with the filter clamped for one period.
     - Acquisition bench at every corner: it starts from a locked state with
       the detector holding early and enable low, and locks again from the
       enable edge. harmonic bench at tt (logic locked while the line is
       100 mV of control too long). acquisition_ramp at tt (supply ramp).
   * - R8
     - A pump current from a poly resistor falls 3.5 to 4 times from ff to ss,
       so lock takes 1.2 to 2.2 us at ss.
     - serious
     - Both pump currents are copies of the replica current; res_high_po in
       the bias generator.
     - Acquisition bench at every corner: lock_ns, and the coarse step per
       period over the acquisition (coarse_step_min_ps, coarse_step_max_ps)
       and the fine step once locked (fine_step_ps).
   * - R9
     - An avalanche 20 ns before frame rises keeps START high across the
       frame edge, and the gate passes the frame edge as a START.
     - moderate
     - The gate arms only after START is seen low while frame is high; START
       is masked during hold-off and reset.
     - front_end bench: an avalanche 20 ns before frame rises does not pass
       (early_passes), a later one in the frame does, and a second one is
       blocked.
   * - R10
     - About 50 free-running flip-flops, the line and a 1:1 replica reach
       1.64 mW against 1.6 mW.
     - serious
     - Logic clocks gated outside a conversion; the control logic's clock
       stops once locked; replica scaled 1:4.
     - power bench at tt with the conversion block on the kit's cell
       transistors.
   * - R11
     - The channel bench runs about 19 minutes a corner and a power bench
       that locks from enable about an hour.
     - serious
     - The power bench starts at a searched lock control; faults aim at the
       short benches; every bench's CPU time is measured.
     - Every command bench prints cpu_s, and the README lists every
       bench's processor time at every corner from one whole CI run, with
       the sum. See V1.
   * - R12
     - At ss and -20 C a gate in series with a two-stage clock drive brings
       the start delay to about 1.04 ns.
     - moderate
     - Gate merged into the first stage of the start distribution.
     - front_end bench at every corner (start_delay_ns).
   * - R13
     - Holding the nominal control for every mismatch draw adds the replica's
       and the whole line's mismatch, about 55 ps for the worst draw.
     - moderate
     - Each draw is held at its own locked control, found by bisection on
       the detector's decision; starving devices 0.7 um long.
     - dll_mismatch bench at ss, 20 draws.
   * - S1
     - The routed clock tree delays clk0 by up to 1.3 ns at slow while START
       reaches its synchroniser in 0.2 ns, so an event 1.02 ns after tap 0 is
       taken one period early and the code is 16 LSB off. No row sees it.
     - serious
     - The conversion block must keep clock insertion delay less event path
       delay within plus or minus 0.5 ns at every timing corner of the routed
       netlist.
     - RTL test at -0.5, 0 and +0.5 ns offsets. The channel bench uses 350 ps
       on the clock bridges and 150 ps on the event bridges, estimates until
       the routed block gives its own. The check on the routed netlist comes
       with the flow and is not covered yet.
   * - S2
     - The phase-error, lock and linearity rows apply to the extracted line,
       but a schematic run can meet them while the drawn line misses.
     - serious
     - dll_core is drawn, and every bench that lists it (channel,
       acquisition, dll_mismatch, power and the others) simulates its
       extraction, capacitance only.
     - The dll_core layout key in signoff/alkeda.toml; the line bench of
       signoff/dll_core.toml. Every figure in the README says which blocks
       were extracted. The model is not built yet.
   * - S3
     - locked rose 8 periods after entering fine whatever the phase error,
       so an edge could be 77 ps off while locked and valid are high.
     - serious
     - The eight-period count starts only after the detector has changed
       sign in fine in both directions (late to early, then early to late).
     - Acquisition bench: tap16_at_locked_ps over the 32 periods after
       locked rises (row settled_when_locked). The channel bench starts
       locked and checks the line at every START instead.
   * - V1
     - One CI cost about 480 processor-minutes (channel 64 to 67 a corner,
       20 mismatch draws at 6 to 7 each, power 59, harmonic 26, relock 22),
       nearly four hours on a 2-core machine against CI's 120 minutes.
     - serious
     - The channel and power benches start locked at a searched control;
       the channel's twelve conversions run as two parallel sessions of
       about 1 us; acquisition, relock and the harmonic start share one
       bench that stops once locked has held for 32 periods; every search
       is a secant on the tap-16 delay and a short bisection in one session;
       the searches, dll_mismatch and the line load the taps with the
       latches' input stage; dll_control is hand-written (346 transistors
       in place of 482); CI runs at most four sign-off jobs at a time.
     - README CPU table: every bench at every corner, the sum, the core
       count and the wall time of .ci/run, from one whole CI run.
   * - V2
     - An idle transistor costs as much as a switching one, so dll_control's
       482 kit-cell transistors and the 608 of the latches set a third and
       two fifths of the channel's cost even when still.
     - moderate
     - Benches leave out blocks that their figures don't need; the control
       logic is hand-written with fewer transistors; where no latch fires
       the taps carry the latches' input stage (5 of 19 transistors).
     - README CPU table; design note "Control logic set the cost of every
       loop bench" (60 ns of the locked channel: 46 s with the kit cells,
       27 s without the block); row input_stage_load (load_check at tt and
       ss, under 0.02 ps).
   * - V3
     - 20 draws at ss gave 34 to 75 ps, 5 over 60 ps; the common error and
       the scatter were not separated.
     - serious
     - The draws were split into the per-tap mean and the scatter about it.
       The common part was 12.5 ps at most; the scatter (17 to 31 ps a
       phase) broke the row. The switches, the starving pair, the replica
       and the tap buffer's first inverter are twice as wide, and the tap
       buffer's ratio balances odd against even phases over the corners.
     - dll_mismatch at ss, 20 draws, extracted dll_core (row
       phase_error_mismatch); per-tap mean and sigma before and after in
       the design notes.
   * - V4
     - Power-down drew 2.05 uA at ff and 85 C with no breakdown by block.
     - moderate
     - The power_down bench gives every block its own supply and prints its
       share; the off PMOS devices that leaked (0.15 um long) are 0.18 um.
     - power_down at every corner (row powerdown_current), with each
       block's share.
   * - V5
     - An acquisition bench started locked with no power-down interval would
       lock in 100 to 250 ns without acquiring; a detector never cleared on
       enable would pass too.
     - serious
     - The acquisition bench starts from a locked state with the detector
       holding early and enable low; enable rises only once the control is
       within 10 mV of vdd and the bias is off, which the bench checks and
       prints at the edge; lock is timed from that edge. One more start
       comes from a supply ramp.
     - acquisition at every corner (rows lock_time, settled_when_locked;
       figures control_below_vdd_mv, bias_at_enable_ua);
       acquisition_ramp at tt (row lock_from_supply_ramp).
   * - V6
     - In a channel bench started locked the control logic's clock is
       stopped, so "locked stays high" passes whatever the line does.
     - minor
     - The channel bench checks the line at every START: tap-16 error under
       25 ps and the tap-11 monitor high, and fails otherwise.
     - channel at every corner (tap16_at_start_ps).
   * - V7
     - Equal-length ck0 and ck16 routes across the row add 5 to 11 fF to a
       tap node if they hang there; one femtofarad costs about 25 ps.
     - serious
     - The detector and the clock outputs hang only off the second tap
       buffer (ck); the detector's input pair sits under the middle of the
       row so that ck0 and ck16 have mirror-image routes; every tap and tb
       net is extracted whole.
     - line bench on the drawn core at every corner (rows
       line_phase_error, tap_cap_spread and tb_cap_spread, and the ck0 and
       ck16 capacitances printed).
   * - V8
     - A separate model_density bench would simulate each line draw again
       (about 35 processor-minutes more), and a fault aimed at a 20-sample
       row reruns all 20.
     - serious
     - dll_mismatch is the one bench per draw; the linearity rows take their
       figures from it once the model exists. Faults aim at single-run rows:
       the bias start-up row, LVS and the line row of the drawn core.
     - dll_mismatch at ss (20 draws); the [[fault]] entries of both
       configurations. The model is not built yet (signoff/pending).
   * - V9
     - The parts list on signoff/pending missed the jitter estimate from
       .noise and the datasheet.
     - moderate
     - Both are listed under keys of their own until built.
     - signoff/pending (jitter, datasheet).
