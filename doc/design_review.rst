Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Each
reviewer worked concrete cases through the plan and reported only faults that
could be shown with a failing case. The table keeps each finding, the fix
that went into the plan and the design, and what now covers it. A second
review of the plan added three cases (S1 to S3). A third review read the
first transistor cut and the revised verification plan (V1 to V9). A
further review read the plan's two steps beyond the specification against
the built design: the sampling latches drawn in banks stacked on the core,
and two channels sharing one line (B1 to B6).

Runs named here are sign-off bench runs of signoff/alkeda.toml, with
dll_core and the sampler banks as their extractions, at the corners of
their rows; the line bench belongs to signoff/dll_core.toml. A row named in the last column is a
sign-off row of those configurations. "Not built yet" means that the part
the finding concerns does not exist yet, so no test or run can check it.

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
     - RTL test (tests/test_conversion_rtl.tcl), and the same test on the
       synthesised netlist (tests/test_conversion_netlist.tcl): every fine
       code, events 10 ps either side of 1 ns, 3 ns and the period edge,
       START and STOP in both orders, at clock-minus-event offsets of -0.5,
       0 and +0.5 ns, checked against the event times. logic bench (row
       logic_bench): the RTL against the model over 11,112 frames at the
       same offsets, which catches the planted fault marker_late_quadrant.
       channel bench at tt, ss and ff, twelve conversions (rows
       conversion_tt and conversion).
   * - R2
     - A START late in its period and a 253 ns interval need N = 64, which a
       6-bit count loses.
     - serious
     - 7-bit count; overflow only above code 1023.
     - RTL test and logic bench: 253 ns from a START 3.9 ns into its period
       gives 1012 and valid, 256.5 ns gives overflow, and the 1022 to 1024
       and 1040 edges; the logic bench adds 3,000 random intervals up to
       270 ns at each offset. The model's code density over the full range
       on every dll_mismatch draw at ss, 20,000 hits a code (rows dnl and
       inl), and the model tests of an ideal and a late-phase converter
       (tests/test_model.tcl).
   * - R3
     - Clock pins on taps 0 and 8 and the start latches' changing input load
       slow single stages by 20 to 125 ps.
     - serious
     - An identical buffer on every tap and a second identical buffer behind
       it for the clocks; the latches evaluate for a 1 ns pulse and precharge
       again. The pulse is formed once for each group of 16 latches in
       start_gate and stop_buffer.
     - channel bench at every corner: edge_error_ps over the whole run,
       which starts locked and takes in the twelve conversions (row
       phase_error), with the logic clocks loaded by the synthesised block's
       pin capacitance. load_check at tt and ss compares the tap delays with
       whole latches and with their input stage (row input_stage_load).
   * - R4
     - A settled tap-16 error of 22 ps with a 4 ps limit cycle never stays
       under 25 ps, and locked can rise after the first START.
     - moderate
     - Settled error budget under 20 ps; locked after 8 fine periods.
     - acquisition bench at every corner prints lock_ns, locked_ns and
       tap16_at_locked_ps (rows lock_time and settled_when_locked); the
       channel bench prints tap16_error_ps over its settled periods and
       checks tap16_at_start_ps at every START.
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
     - power_down bench at every corner (row powerdown_current), with each
       rail and each block's share printed.
   * - R7
     - A detector that keeps "early" after a locked run lets force end at
       once, and the line locks at minimum delay.
     - serious
     - Detector cleared while enable is low; four agreeing decisions to leave
       force and coarse; the tap-11 monitor gates locked and restarts
       acquisition with the filter clamped for one period.
     - acquisition bench at every corner: it starts from a locked state
       with the detector holding early and enable low, and locks again from
       the enable edge (row lock_time). harmonic at tt: the control logic
       starts locked with the control 130 mV below its locked value, a line
       near two periods long (rows harmonic_restart and harmonic_lock).
       acquisition_ramp at tt (row lock_from_supply_ramp).
   * - R8
     - A pump current from a poly resistor falls 3.5 to 4 times from ff to ss,
       so lock takes 1.2 to 2.2 us at ss.
     - serious
     - Both pump currents are copies of the replica current; res_high_po in
       the bias generator.
     - acquisition bench at every corner: lock_ns (row lock_time), and the
       coarse step per period over the acquisition (coarse_step_min_ps,
       coarse_step_max_ps) and the fine step once locked (fine_step_ps).
   * - R9
     - An avalanche 20 ns before frame rises keeps START high across the
       frame edge, and the gate passes the frame edge as a START.
     - moderate
     - The gate arms only after START is seen low while frame is high; START
       is masked during hold-off and reset.
     - front_end bench at every corner: an avalanche 20 ns before frame
       rises does not pass (early_passes, row early_avalanche_blocked), a
       later one in the frame does, and a second one is blocked.
   * - R10
     - About 50 free-running flip-flops, the line and a 1:1 replica reach
       1.64 mW against 1.6 mW.
     - serious
     - Logic clocks gated outside a conversion; the control logic's clock
       stops once locked; replica scaled 1:4.
     - power bench at tt with the conversion block on the kit's cell
       transistors (row active_power).
   * - R11
     - The channel bench runs about 19 minutes a corner and a power bench
       that locks from enable about an hour.
     - serious
     - The power bench starts at a searched lock control; faults aim at the
       short benches; every bench's CPU time is measured.
     - Every command bench prints cpu_s, and the README lists every
       bench's processor time at every corner from one whole CI run, with
       the sum. The budget of a whole run stays open on signoff/pending
       (cpu_budget). See V1.
   * - R12
     - At ss and -20 C a gate in series with a two-stage clock drive brings
       the start delay to about 1.04 ns.
     - moderate
     - Gate merged into the first stage of the start distribution.
     - front_end bench at every corner (start_delay_ns, row start_delay).
   * - R13
     - Holding the nominal control for every mismatch draw adds the replica's
       and the whole line's mismatch, about 55 ps for the worst draw.
     - moderate
     - Each draw is held at its own locked control, found by bisection on
       the detector's decision; starving devices 0.7 um long.
     - dll_mismatch bench at ss, 20 draws on the extracted core, each at its
       own searched control (row phase_error_mismatch).
   * - S1
     - The routed clock tree delays clk0 by up to 1.3 ns at slow while START
       reaches its synchroniser in 0.2 ns, so an event 1.02 ns after tap 0 is
       taken one period early and the code is 16 LSB off. No row sees it.
     - serious
     - The conversion block must keep clock insertion delay less event path
       delay within plus or minus 0.5 ns at every timing corner of the routed
       netlist.
     - RTL test and logic bench at -0.5, 0 and +0.5 ns offsets. flow bench
       (row clock_insertion): clock insertion delay less event path delay
       into each capture register of the routed block, furthest from zero
       over its typical, slow and fast Liberty corners. The channel bench's
       bridges take the routed delays (benches/lib/routed_delays.tcl,
       written by make flow).
   * - S2
     - The phase-error, lock and linearity rows apply to the extracted line,
       but a schematic run can meet them while the drawn line misses.
     - serious
     - dll_core is drawn, and every bench that lists it (channel,
       acquisition, dll_mismatch, power and the others) simulates its
       extraction, capacitance only.
     - The dll_core layout key in signoff/alkeda.toml, so that every bench
       that lists dll_core simulates its extraction; the line bench of
       signoff/dll_core.toml (row line_phase_error). The model takes its
       phases from the extracted core in dll_mismatch (rows dnl and inl) and
       in the channel bench (row model_agreement). Every figure in the
       README says which blocks were extracted.
   * - S3
     - locked rose 8 periods after entering fine whatever the phase error,
       so an edge could be 77 ps off while locked and valid are high.
     - serious
     - The eight-period count starts only after the detector has changed
       sign in fine in both directions (late to early, then early to late).
     - acquisition bench at every corner: tap16_at_locked_ps over the 32
       periods after locked rises (row settled_when_locked). The channel
       bench starts locked and checks the line at every START instead
       (tap16_at_start_ps).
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
       count and the wall time of .ci/run, from one whole CI run. Three CI
       runs of the same design took about 110 to 207 processor-minutes, so
       the budget stays open on signoff/pending (cpu_budget).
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
       phase_error_mismatch); the design note "Phase error with mismatch:
       common part and scatter" gives the per-tap mean and sigma before and
       after.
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
     - channel at every corner (tap16_at_start_ps). The bench fails if the
       line is off lock at any START.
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
     - dll_mismatch at ss, 20 draws: each draw's phase boundaries, latch
       apertures, metastable window and jitter estimate go to the model's
       code density (rows dnl, dnl_stretch and inl). The [[fault]] entries
       of both configurations aim at single-run rows: startup_clamp_polarity
       at bias_startup, marker_late_quadrant at logic_bench, tb4_via_missing
       at LVS and tap16_dummy_width at line_phase_error.
   * - V9
     - The parts list on signoff/pending missed the jitter estimate from
       .noise and the datasheet.
     - moderate
     - Both are listed under keys of their own until built.
     - The line bench of signoff/dll_core.toml and the channel bench print
       the jitter estimate from .noise (jitter_stage_estimate_ps and
       jitter_tap16_estimate_ps), and dll_mismatch prints the stage estimate
       of each draw. The datasheet is doc/datasheet.rst. Neither is on
       signoff/pending any more.
   * - B1
     - With each latch pair met midway, six sideways runs cross the tb7 and
       tb8 columns and none crosses tb0 or tb16 (about 0.065 fF a
       crossing), and the runs in mid-channel have more than twice the
       neighbouring run of those at the edges (about 0.09 fF/um). The tb
       spread reaches about 3 to 5 fF for one channel and 4 to 7.5 fF for a
       pair, against 1 fF.
     - serious
     - A vss track on each side of every sideways run; grounded stubs so
       that every tb column sees the same crossings in every bank, the clock
       spine and the outputs included; tb16 gets tb0's neighbours; the
       spread is printed bank by bank and whole.
     - load_check bench with the extracted core and two banks, row
       bank_tb_cap_spread (under 1 fF, printed bank by bank and whole):
       0.074 fF whole and 0.037 fF for one bank in the CI run of fd8fc44.
   * - B2
     - A frame with channel A's START at 30 ns, channel B's at 340 ns and
       the shared STOP at 590 ns. If one channel's done stops a shared
       clock, B's START is never marked and B gives valid low for a 250 ns
       interval. If the clock runs until both are done, A counts past 64
       periods, its 7-bit count wraps and its overflow drops, so A gives
       valid with a code near 192.
     - serious
     - Each channel has its own done and its own pair of clock gates; the
       STOP capture runs on a gate that is open while either channel
       converts; the stand-in load on ck16 follows the pair's clk0 pin load.
     - The pair's logic bench: an early START that times out beside a later
       one that converts, and a frame that wraps the count. Not built yet.
   * - B3
     - Runs of the same design took 90 to 207 processor-minutes. The pair
       at three corners adds about 80, so a CI run reaches about 170 on a
       quiet machine and about 390 at the slowest speed seen, and the
       pair's channel bench at ff takes about 33 minutes, over the 30
       allowed for one run.
     - serious
     - CI runs the pair's conversions at ss, its lock at every corner and
       its power at tt. The pair's conversions at tt and ff are a make
       target outside CI whose results are recorded. The budget is measured
       on a clean run with nothing else on the machine.
     - The processor time of a clean CI run with nothing else on the
       machine, in the datasheet's sign-off cost (116 minutes for the run
       of fd8fc44, without the pair). The pair and its make target are not
       built yet.
   * - B4
     - Kickback moves a sampled edge by only 2 to 3 ps (about 1% of an
       LSB), which a 1 LSB code row cannot see, while channel B's
       intervals, 0.05 to 0.5 ns behind A's, already give 0.40 to 0.96 LSB
       on a perfect converter. No case puts a START just before the shared
       STOP.
     - moderate
     - Kickback is judged in picoseconds within the run, edges inside
       another bank's evaluate window against the same edges outside it;
       B's intervals are chosen so that a perfect converter shows at most
       0.6 LSB; one case puts a START 0.1 to 0.5 ns before the STOP.
     - The pair's channel bench at ss. Not built yet.
   * - B5
     - The planted fault tap16_dummy_width patches tb16's dummy latch
       inputs in the core. Once they move into the banks the patch no
       longer applies, and a fault that cannot run fails CI.
     - moderate
     - The fault is aimed at the banks' tb16 dummy inputs.
     - The moved tap16_dummy_width fault, caught by row input_stage_load
       (load_check: 51.8 and 53.5 ps at tt and ss in the CI run of
       fd8fc44).
   * - B6
     - An 800 ps mode that stretches the line by its control alone needs
       12.8 ns at ff, four periods at 250 MHz, where the detector balances
       and the monitor, which is right only up to 2.18 periods, reads the
       line as locked.
     - moderate
     - The mode switches extra load or a second starving bias into the
       stages, so that the 250 MHz range stays as it is; failing that, a
       harmonic case at four periods.
     - The 800 ps mode's own acquisition and harmonic runs. Not built yet.
   * - C1
     - Extracted kit cells: one clk0 gate clocking fifty registers all
       frame gave 1.914 mW against 1.6 mW.
     - serious
     - Power bench takes extracted kit cells; each register group gated
       separately.
     - power bench at tt, row active_power.
   * - C2
     - enable high while the supplies ramp: the filter starts at 0 V, the
       line carries no edge, locked stays low.
     - moderate
     - Datasheet: hold enable low until both supplies are up.
     - Documents only; no bench ramps with enable high.
