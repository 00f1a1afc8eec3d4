Design notes
============

Each entry is a failure met while building the channel, with its cause and
the fix that went in. Each figure was taken on the design as it stood at
the time, and says whether it comes from the schematic or from the
extracted dll_core; entries that name neither come from the first cut's
schematic. The line "Run:" under each entry names the run. Runs
marked "not kept" were one-off decks or scripts during design and are not
in the project.

Delay line and loop
-------------------

Detector locked the line 180 ps long
   The first detector was a sense amplifier clocked by ck0 that compared ck16
   with vref. With its input common mode at vdd/2 it takes about 200 ps to
   regenerate, and ck16 rising inside that time still wins the decision, so
   the effective sampling instant sat well after the clock edge. A closed-loop
   run locked with tap 16 between 155 and 217 ps late, which would put every
   odd phase far outside the 60 ps limit. The detector now races ck16 against
   ck0 in the same sense amplifier, clocked two stages earlier by ck14, so both
   inputs see the same path and the decision is which edge came first. An
   open-loop sweep of the control voltage put the balance between +26 ps and
   -48 ps of tap-16 error, within one 5 mV step of the control.
   Run: channel bench at tt, and an open-loop sweep of the control on
   dll_core at tt (not kept).

Lock point close to threshold
   With L = 0.5 um starving devices the line reached one period at a control
   of 0.97 V at tt, where the delay changes by 16 ns/V, and near 0.8 V at ff.
   The starving devices and the replica are now 0.7 um long. The line locks
   higher up the curve (13 ns/V at tt) and matches better, at the cost of a
   minimum delay at ss of about 0.73 of a period, close to the 0.75 that
   acquisition needs.
   Run: sweeps of line delay against control on dll_core at tt, ss and ff
   (not kept).

Replica branch would conduct in power-down
   Power-down grounds vp so that the stage pull-ups are fully on and no tap
   floats. With the diode-connected replica PMOS tied straight to vdd this
   would have drawn a large current through the diode. A PMOS switch now opens
   the top of the replica branch as the NMOS switch opens its bottom.

Coarse step too small
   The first pump (PMOS L = 4 um, NMOS L = 8 um) moved the line by 3 ps a
   period near minimum delay and 15 ps near lock, and force plus coarse took
   1.1 us from enable. The pump devices were shortened by a factor of 1.5,
   after which lock took 808 ns at tt.
   Run: channel bench at tt (lock_ns; 859.5 ns in today's channel run).

Fine step set by switch charge, not by the window
   The fine pump window of an eighth of a period was meant to give a step
   near 3 ps, but once locked the tap-16 error swung by 12 to 18 ps either
   way over an 11-period cycle, and halving the window to a sixteenth of a
   period changed nothing. The pump's switches share about 1 fC with the
   control node at each window, through the charge on the nodes between
   switch and source and their own channel charge, against 0.27 fC pumped in
   the window itself, so the switches set the step. The filter grew from
   3.2 to 8 pF and the pump currents by 2.5 times, which keeps the coarse
   step and shrinks the switch charge's share of the fine step by the same
   factor.
   Run: channel bench at tt (tap16_error_ps); the charges are hand
   estimates from the device sizes, not simulated.

Lock from power-down over the 640 ns stretch goal
   With the 8 pF filter the loop locked from enable in 796.5, 692.5 and
   768.4 ns at tt, ss and ff. Most of that is the coarse slew of the
   control from vdd, and the pump's current is mirrored from the replica
   branch, so it falls as the control falls: at tt the control came down at
   1.4 mV/ns just after enable and at 0.46 mV/ns near lock. The time goes
   with the filter capacitance. A 6.3 pF filter (56 um square) gave 652.5 ns
   at tt, still over 640. A 5.8 pF filter (54 um square) gave 612.5, 532.5
   and 596.4 ns at tt, ss and ff, with the tap-16 error after locked at
   14.7, 13.8 and 19.5 ps (25 ps allowed, 13.2 to 17.6 ps before), and the
   harmonic start and the supply ramp at tt still met their rows (one
   restart and lock in 568.5 ns; lock in 612.5 ns). The filter is now 5.8
   pF; the fine step rose with it, to 5.0, 2.1 and 6.9 ps a period.
   Run: signoff sim signoff/alkeda.toml acquisition at tt (6.3 pF), and
   acquisition at tt, ss and ff, harmonic and acquisition_ramp at tt (5.8
   pF), extracted core, in a copy of the project (not kept).

Filter clamp leaked into the control
   The clamp that holds the loop filter at vdd in power-down is a 16 um
   PMOS, off while the channel runs. At 0.15 um it leaked 57.6 nA into the
   control at ff and 85 C (control at 1.0 V), against 0.40 nA at 0.18 um,
   which the project uses elsewhere for devices that are off. That leak
   is a sizeable share of the fine pump's charge in a period. The clamp is
   now 0.18 um long. The settled tap-16 error after locked at ff went from
   19.51 to 18.88 ps, and the lock from power-down from 596.4 to 592.4 ns.
   Run: one-device operating point at ff (not kept); signoff sim
   signoff/alkeda.toml acquisition --corner ff before and after the change,
   extracted core of 97347f5 with schematic latches, in a copy of the
   project (not kept).

Pump currents unequal
   With equal lengths the NMOS sink gave 2.2 times the PMOS source at a 1 V
   control. The sink is now twice as long as the source. A DC sweep at tt
   then gave the two within 12% at 1 V and 20% at 0.8 V.
   Run: DC sweep of the pump currents at tt (not kept).

Control search too slow
   The first search bisected the control over 0.5 to 1.7 V in 14 steps of
   48 ns each, with the 32 whole latches on the taps, and took 188 s at tt.
   The search now takes a secant on the reciprocal of the tap-16 delay from
   0.95 and 1.1 V, and then bisects on the detector's own decision inside a
   bracket of 2 to a few millivolts around the secant's point, down to
   0.15 mV, all in one ngspice session. The replica's vp needs about ten
   periods to settle after each start (the first edge through the line is
   46 ps short of the settled one at ss), so the secant times the fifth edge
   and each decision is read after ten periods. On the first cut at tt the
   two searches land 0.01 mV apart (0.95795 V and 0.95796 V), and tap 16
   sits 6.91 and 6.77 ps late at the two controls, both with the whole
   latches on the taps.

   ====================================  ========  ========
   Search at tt, first-cut sizes         Control   CPU
   ====================================  ========  ========
   14-step bisection, whole latches      0.95795   188 s
   Secant and bisection, whole latches   0.95796   111 s
   Secant and bisection, input stage     0.95796   54 s
   ====================================  ========  ========

   Run: the old and new searches at tt through signoff sim (not kept), and
   the held line at both controls (not kept).

Input stage as the tap load
   Where no latch fires, the taps may carry the latches' input stage alone
   (benches/latch_load.spice). With the line held at the searched control,
   the tap delays with the input stage and with the whole latches differ by
   at most 0.018 ps at tt and 0.011 ps at ss, and tap 16 sits 11.6 and
   9.0 ps late either way (0.007 and 0.005 ps on the first cut). The
   searches and dll_mismatch use the input stage.
   Run: load_check at tt and ss, schematic (load_difference_ps 0.0179 and
   0.0106, cpu_s 86 and 85; first cut 0.0066 and 0.0055, cpu_s 80 each).

Phase error with mismatch: common part and scatter
   The first cut gave 33.9 to 74.7 ps over the 20 draws at ss, 5 of them
   over 60 ps. Split over the draws, the common part is small and the
   scatter is not:

   - The per-tap mean over the 20 draws stays within 12.5 ps (phase 8
     +12.5 ps, phase 4 +11.5 ps, phase 11 -11.6 ps), inside the 15 ps share.
     With only 20 draws it still carries about 6 ps of scatter (28 ps over
     the square root of 20).
   - The line without mismatch has 8.6 ps at worst at ss and 7.8 ps at tt.
     The detector balances with tap 16 late by 8.0 ps at ss (7.3 ps at tt),
     which stretches the line by half a picosecond a tap, and the odd
     phases come 7 to 8.5 ps early at ss (1 to 4.5 ps at tt).
   - The scatter about the mean has a sigma of 17 to 31 ps a phase (8.9 ps
     at tap 16, which the loop pins), and the worst draw lies 71 ps from the
     mean. The step into an odd phase scatters by 22 to 30 ps and the step
     into an even phase by 9 to 19 ps, so the falling tap with its 0.5 um
     NMOS switch, and each tap's own buffer, carry most of it. This is five
     to six times the 5 ps a stage that the plan allows, so the scatter,
     not the common part, broke the row.

   Run: dll_mismatch at ss, 20 draws, schematic, first-cut sizes,
   cpu_s 46.6 to 68.2 a draw; dll_mismatch at ss and tt without mismatch
   (--samples 0), cpu_s 58.8 and 55.9.

Scatter against device size
   Every device that turns a slow tap edge into time (the switches and the
   tap buffer's first inverter) mismatches in threshold, which the tap's
   slew turns into time, while the starving pair mismatches in current by
   its threshold over its overdrive. Four draws of each of three sizings
   were paired with the first four draws of the first cut (rms in ps of
   phases 1 to 15 over the four draws):

   ==============================================  =======  =========  =====
   Sizing                                          Control  Min delay  rms
   ==============================================  =======  =========  =====
   First cut                                       1.05 V   0.72 T     24.5
   Switches, starving pair, replica, buffer x2     0.93 V   0.52 T     21.2
   The same x3                                     0.90 V              27.4
   Switches x2, starving pair L 0.7 to 1.0 um      1.32 V   0.86 T     42.9
   ==============================================  =======  =========  =====

   In the x2 and x3 rows the buffer's PMOS was 1.75 times its NMOS, which
   puts the odd phases about 20 ps late, so their rms holds that offset as
   well as the scatter. A wider starving pair locks at a lower overdrive
   and loses its gain in area, and a longer one puts the lock close to the
   switch-limited minimum delay, where the switches set the delay and
   their mismatch dominates. The x2 sizing was kept: the switches, the
   starving pair, the replica and the buffer's first inverter are twice as
   wide at the same lengths, so the line keeps its 1:4 replica and its
   delay against control, and its minimum delay at ss falls from 0.72 to
   0.55 of a period with the final buffer.
   Run: dll_mismatch at ss, 4 draws each, schematic (sizings not kept);
   the lock control and the minimum delay (control at vdd) from one-off
   runs at ss (not kept), on the tenth edge except for the first cut,
   whose figure is the first to fourth edge of a control sweep.

Phase error with mismatch after resizing
   With the x2 sizing and the tap buffer at 2.4:1 the 20 draws at ss give
   15.3 to 41.6 ps, all within 60 ps.

   ==========================================  ============  ============
   20 draws at ss                              First cut     Now
   ==========================================  ============  ============
   Worst draw (edge_error_ps)                  74.7 ps       41.6 ps
   Best draw                                   33.9 ps       15.3 ps
   Per-tap mean, largest over phases 1 to 15   12.5 ps       9.9 ps
   Per-tap mean at tap 16                      5.3 ps        11.3 ps
   Per-tap sigma, phases 1 to 15               17 to 31 ps   10 to 15 ps
   Per-tap sigma at tap 16                     8.9 ps        6.7 ps
   Worst draw's distance from the mean         71 ps         35.2 ps
   Step sigma into odd / even phases           22-30 / 9-19  10-14 / 7-10
   ==========================================  ============  ============

   The scatter is about half the first cut's. The mid-line sigma of 13 to
   15 ps still points to about 7 ps a stage, above the 5 ps that the plan
   assumes, so the margin comes from the smaller common part as well.
   Run: dll_mismatch at ss, 20 draws, schematic, cpu_s 46.5 to 69.0 a
   draw (on a loaded machine).

Phase error with mismatch on the extracted line
   On the drawn core, with the tap buffer's PMOS at 2.9/0.18 um and the line's
   other PMOS switches at 0.18 um, the 20 draws at ss give 16.7 to 54.2 ps,
   all within 60 ps but with less margin than the schematic. The per-tap
   mean over the draws reaches 16.9 ps (phase 15; phases 11, 13 and 15 lie
   13.5 to 16.9 ps early), a little over the plan's 15 ps share, and the
   per-tap sigma is 11 to 22 ps, 14.4 ps at tap 16 against 6.7 ps on the
   schematic. The worst draw lies 49 ps from the mean. Doubling the second
   tap inverter (ck) to spread the detector's input edges made it worse
   (18.5 to 71.5 ps, two draws over), so it was not kept. The cause of the
   larger scatter at tap 16 on the extraction is open. After the detector's
   set-reset stage was doubled and the block rerouted (below), the whole CI
   run gave 20.3 to 58.4 ps, so the row holds by 1.6 ps.
   Run: dll_mismatch at ss, 20 draws, extracted dll_core, cpu_s 45 to 68 a
   draw; the same with the second tap inverter at 2.88/0.18 and 1.2/0.15 um
   (not kept).

Cost of the wider line
   The wider devices move the line's range and current:

   ============================================  ===========  ===========
   Figure                                        First cut    Now
   ============================================  ===========  ===========
   Lock control at tt                            0.958 V      0.899 V
   Lock control at ss                            1.049 V      0.950 V
   Lock control at ff                            not run      0.874 V
   Minimum delay at ss (control at vdd)          2.88 ns      2.21 ns
   Delay at ff with the control at 0.8 V         7.8 ns       6.5 ns
   Supply current at tt, locked                  306 uA       376 uA
   ============================================  ===========  ===========

   The minimum delay at ss is 0.55 of a period (0.75 needed) and the delay
   at ff reaches 1.6 periods at 0.8 V (1.25 needed). The current is that of
   the search circuit (line, tap buffers, replica, detector, bias generator
   and the latches' input stages), so the 70 uA more is the line's own,
   0.13 mW at 1.8 V. The power bench has not been run on the new sizes.
   Run: one-off control sweeps at ss and ff and locked runs at tt (not
   kept), schematic; first-cut figures from the same runs on the old
   sizes, whose minimum delay is from the fourth edge.

Odd phases set by the tap buffer's ratio
   With the x2 sizing and the tap buffer still at 2:1, the odd phases came
   9 to 23 ps late at tt and up to 28 ps at ff without mismatch. An odd
   phase is a falling tap read through a rising buffer output. The tap
   edge is slow (the stage is starved), so the first inverter's switching
   threshold against mid-rail sets when the odd phases come relative to
   the even ones, and the wider devices now drive a load that is small
   beside them, which leaves the threshold to decide. The odd phases moved
   by about 33 ps per micrometre of the buffer's PMOS at tt, and by less
   at ss than at ff:

   ========  =============  =============  =============
   xp1       tt             ss             ff
   ========  =============  =============  =============
   2.4 um    23.7 ps        9.7 ps         28.3 ps
   2.7 um    16.3 (11.9)    9.3 (7.6)      19.7 (18.3)
   2.85 um   12.7 (8.1)     12.2 (12.1)    17.4 (11.7)
   3.0 um    15.6 (11.6)
   3.6 um    27.3                          31.5
   ========  =============  =============  =============

   The figure is the bench's edge_error_ps, which takes tap 16 as well,
   with the largest over phases 1 to 15 alone in brackets. No ratio
   centres every corner, because the detector's balance adds a ramp at tt
   and ff (below). The buffer's PMOS is now 2.85 um against 1.2 um
   (2.4:1), which leaves the odd phases about 5 ps early at tt, 10 ps early
   at ss and level at ff, and every phase within 12.1 ps of ideal.
   Run: dll_mismatch at tt, ss and ff without mismatch (--samples 0),
   schematic, one run per size, cpu_s 45 to 71 each.

Detector balance with tap 16 late
   With the x2 sizing and the 2.4:1 buffer the loop balances with tap 16
   late by 11.6 ps at tt, 9.0 ps at ss and 15.8 ps at ff, against 7.3 and
   8.0 ps at tt and ss in the first cut. The line is long evenly, about 1 ps a
   stage at tt, so the late end of the line carries most of it. The offset
   is not in the detector's sense amplifier: with its inputs and its
   output sense swapped the search lands on the same control to 0.01 mV,
   wider pull-downs on x (equal loads on x and y) changed nothing, and a
   whole monitor copy on ck16 in place of the tail and precharge dummies
   moved tap 16 by 0.1 ps. Whole latch input stages on tb16 in place of
   its two gate dummies made it worse (tap 16 +15.0 ps, phase 14 +16.6 ps
   at tt). At mid-rail the tap-to-ck delays of taps 0 and 16 agree within
   1.5 ps. The cause is still open.
   Run: dll_mismatch at tt without mismatch on each variant (variants not
   kept), and a held line at tt probing the tap, tb and ck nodes (not
   kept).

Simulator settings and phase accuracy
   The benches run with bypass=1 and a 50 ps step. Held at one control
   at tt, tap 16 came 14.8 ps late with those settings, and 25.4, 15.0,
   13.8 and 13.55 ps late with bypass off and steps of 50, 20, 10 and 5 ps,
   so the line converges near a 10 ps step. Every tap with the bench's
   settings lay within 3.4 ps of the 5 ps run. Bypass with a small step is
   badly wrong (tap 16 at -13.4, -28.3, -40.5 and -31.4 ps for 20, 10, 5 and
   2 ps), so the step must never be cut without turning bypass off. A
   converged run costs five to ten times the bench's, so the benches keep
   their settings and the phase errors carry about 3 ps of simulator error.
   Run: the held line at tt without mismatch at each setting (not kept),
   cpu_s 5.5 (bench settings) to 104 (2 ps step).

Drawn core
----------

Stale cell drawn over
   On the first runs LVS reported enable, vctrl, vref, early, mon, ck0 and
   ck14 shorted to the substrate. The draw script loaded the dll_core.mag
   left by the previous run and placed the new devices on top of the old
   ones (274 instances instead of 220). The script now empties build/layout
   before drawing.
   Run: signoff extract signoff/dll_core.toml dll_core.

PMOS group with no n-tap
   The last unit's tap-buffer well had no neighbour holding a tie (Magic
   nwell.4), and the block's devices broke the latch-up distance rules. A
   closing n-tap sits at the row end, and the block has a tie every six
   devices.
   Run: Magic drc check under drc(full), in batch (not kept).

Line did not lock on the extracted core
   The first floorplan put the detector at the row end, so ck0 and ck16 each
   ran about 410 um of metal2 and carried 88.6 and 95.9 fF, against about
   5 fF planned. The tap buffers' second inverter can't drive such loads
   into the race, and the control search ran to 1.677 V without finding a
   lock. The taps also carried 6.1 fF against a 3 fF estimate, because of a
   17 um pitch and gate stubs climbing to a channel sized for the tallest
   block device. The unit pitch is now about 6.5 um with PMOS over NMOS and
   a gate channel of the line's own, and the detector's input pair sits
   under ck8 in a row below the line, so that ck0 and ck16 reach it over
   mirror-image routes of 50.2 um of metal2. On the first-cut sizes ck0 and
   ck16 then carried 9.50 and 9.66 fF and the taps 4.10 fF, and the line
   locked with worst edge errors of 17.9, 31.1 and 33.2 ps at tt, ss and ff.
   Run: signoff sim signoff/dll_core.toml line at tt, ss and ff, extracted.

Layout fault that voided its run
   A planted fault that ran ck16 three times along the block (22.1 fF
   against 9.5 fF on ck0) missed the line row at tt and ff (107.6 and
   97.7 ps), but at ss the line no longer locked and the bench stopped,
   which is no catch. It also cost about 10 processor-minutes a CI, so it
   was dropped, and the layout fault is the missing via on tb4, which LVS
   catches.
   Run: signoff run signoff/dll_core.toml in CI (faults check), extracted.

Odd phases moved by the extraction
   The tap buffer's PMOS was set at 2.85/0.15 um on the schematic, whose
   estimated tb load was 10 fF. Extracted, tb carries 4.4 fF, and the odd
   phases (a falling tap read through the buffer's rising output) came
   early by up to 32 ps at tt and 36 ps at ss without mismatch. The PMOS
   was also lengthened to 0.18 um against leakage. Without mismatch the
   largest edge error at tt, ss and ff was 16.4, 8.6 and 26.1 ps with a
   2.6 um PMOS, 9.7, 18.2 and 16.2 ps with 2.9 um, and 16.2, 28.7 and
   8.6 ps with 3.3 um. 2.9/0.18 um was kept.
   Run: dll_mismatch at tt, ss and ff without mismatch (--samples 0),
   extracted, one run per size (sizes other than 2.9 um not kept).

Monitor stuck on the extracted core
   At ss the acquisition never locked: every time the line entered fine the
   control logic restarted, because the monitor's output stayed low. Its
   sense amplifier decided correctly, but its set-reset output rose to only
   1 V in the 2 ns of evaluation and fell back once x and y precharged. The
   block's router had run the monitor's x, y, q and qb tracks side by side
   over its whole width at a 0.52 um pitch: q coupled 13.1 fF to qb, x 14.8
   fF to y, and q 5.1 fF to vctrl, and the minimum-size output stage could
   not flip against that. Each detector's PMOS and NMOS halves now sit side
   by side, the block's tracks are 1.04 um apart (q to qb 6.8 fF, x to y 8.4
   fF), and the set-reset stage is twice as wide. The acquisition then
   locked at ss in 692.5 ns.
   Run: acquisition at ss, extracted, with the monitor's nodes saved (not
   kept), and the extracted netlist's capacitors; acquisition at ss and ff
   after the fix.

Harmonic start not restarted on the extracted core
   With the wider line the harmonic case, 100 mV below lock, started at
   about one and a half periods, and 130 mV below it started near two
   periods, where the detector held the line at two periods. No restart came
   in either case. Two causes were found. On a line of two periods tap 12
   lies at 1.5 periods, so its edge falls on ck0's and the plan's monitor
   (tap 12 against vref) has no margin at the harmonic that it must catch.
   And with tap 12 low only the vref side of the sense amplifier conducts,
   at 0.9 V of gate drive, so x and y on the extracted core (29 and 31 fF)
   took more than 2 ns to part. The line started at 7.54 ns with tap 12
   low at ck0, yet no decision came before the next precharge. Sampling tap
   10 against vref failed for the second reason, and racing tap 10 against
   tap 6 (both rail to rail) left only 500 ps before tap 10 fell, in which
   the amplifier reached 0.96 V on x at ss and froze, so the ss acquisition
   did not lock.
   The monitor now races tap 11 (inverted) against tap 12 on ck0. At lock
   tap 11 is low and tap 12 high from 1 ns before ck0 to about 750 ps after
   it, and on a line of two periods tap 11 is high from 500 ps before to
   1.5 ns after, whatever tap 12 does. mon is high for a line from 0.73 to
   1.45 periods, low from 1.45 to 2.18, and still low on a short line. At
   ss x fell to 0.45 V before tap 11 rose and the amplifier regenerated.
   vref is no longer a port of dll_core.
   Run: harmonic at tt, extracted, tap 12 against vref with the monitor's
   nodes saved over 100 ns (not kept); tap 10 against vref (harmonic at tt,
   acquisition at ss); tap 10 against tap 6 (acquisition at ss, locked start
   at ss over 60 ns with the nodes saved). After the fix: acquisition at tt,
   ss and ff (796.5, 692.5 and 768.4 ns) and harmonic at tt (one restart,
   lock in 672.5 ns), extracted.

Sampler banks
-------------

p and n unequal in the first latch
   In the first drawn latch the inner node n landed one track row higher
   than p, and their capacitances differed by 12%. p's track and link are
   now drawn as long as n's, which brings the two within 2%.
   Run: signoff extract signoff/sampler_bank.toml sa_latch, summed with
   benches/lib/capacitance.tcl (not kept).

Vias too close at the bank's edges
   The vias that tie the metal-only shells to vss came 0.12 um apart, and
   vias on neighbouring tracks at the same x collided where the tb field
   ends. The shell ties moved to other tracks, and the fill and shield
   tracks now end on metal2 bars. Via2 pads also left notches on 0.3 um
   metal3 links, which are now as wide as the pads.
   Run: signoff run signoff/sampler_bank.toml --only drc.

Wells of stacked banks too close
   Two banks stacked one on the other left their nwells 0.9 um apart at the
   seam. The latch's well now ends 0.45 um past its ties.
   Run: DRC of a core with two banks stacked, in a scratch configuration
   (not kept).

A wider tb16 dummy shorted vdd to vss
   With the dummies five times wider, as the planted fault makes them, the
   dummy's diffusion met shell metal that was tied to vdd. Every shell
   piece, x and y included, is now tied to vss, so a resized dummy meets
   only vss metal and the fault still passes DRC and LVS.
   Run: signoff run signoff/sampler_bank.toml --only drc,lvs with the patch
   applied to a copy.

Planted clock fault that LVS did not see
   The first missing clock via was in a gap where both rows hold a latch,
   and their clock stubs meet on the spine from either side, so the latch
   kept its clock. The fault now removes the spine via of latch 15's stub
   in gap 11, where only one row holds a latch, and LVS reports the clock
   one nfet gate and four pfet gates short.
   Run: signoff run signoff/sampler_bank.toml --only lvs with the patch
   applied to a copy.

Bank wiring put the active power over its row
   The first drawn bank put 15.2 fF of wiring on every tb net, after its
   runs and stubs went to minimum metal width (0.75 fF less a net) and its
   q outputs moved to metal4 over their rows (1.45 fF less a net). With two
   banks the channel drew 1.649 mW at tt over a full-scale conversion,
   against 1.6 mW allowed (1.152 mW before the banks). The tb nets are
   charged every period, so each femtofarad on every net of both banks
   costs about 27.5 uW. Most of the wiring was the vss it is shielded by:
   of tb4's 15.21 fF, 9.76 fF went to vss, 2.33 fF to other tb nets, 1.14
   fF to latch inner nodes and the rest to vdd, clk and q. Four changes
   brought it to 11.9 fF a net:

   - feed-through columns at metal1's minimum width in the bank (14.32 fF);
   - runs that do not overlap share a track, so each half of the bank has
     five run tracks in place of nine (12.43 fF);
   - runs end flush with their last via, and input stubs stop at the
     farthest run track (12.24 fF);
   - run tracks 0.6 um apart in place of 0.4 um, which leaves a shield on
     each side (11.90 fF; 0.5 um gave 11.98 and 0.7 um 11.92, as the longer
     columns began to cost more than the runs saved).

   One bank's tb nets now lie within 0.037 fF of each other, and the core
   with two banks within 0.074 fF. The bank is 118.5 x 41.6 um.
   Run: signoff extract of sampler_bank and dll_core, summed with
   benches/lib/capacitance.tcl (not kept); power at tt on the first bank,
   signoff sim signoff/alkeda.toml power (1.649 mW, cpu_s 762).

Input-stage load off the banks at ss
   Where no latch fires, the benches load the taps with the latches' input
   stage and each tb net's extracted bank wiring. With all of a net's bank
   wiring put to ground, the tap delays sat 0.94 ps (tt) and 1.63 ps (ss)
   off those with the two whole banks, over the 1 ps of the
   input_stage_load row at ss. Between 2 and 6 fF of that wiring couples
   one tb net to another, and a coupling capacitor between two nets that
   switch at different times is not the same load as one to ground. The
   input-stage load now keeps the tb-to-tb part between the same nets and
   puts only the rest to ground, which brought the difference to 0.080 and
   0.161 ps on the first bank.
   Run: signoff sim signoff/alkeda.toml load_check at tt and ss, extracted
   core and first bank.

Clock wiring of the bank slowed the latch clock
   Each bank's latch clock carries about 136 fF of wiring, about 6 fF inside
   each latch and the rest on the spine. At ss the START latch clock's 10 to
   90% rise grew from 203 to 557 ps, and the start delay (avalanche to the
   latches' clock) from 0.735 to 0.887 ns, against 1 ns allowed. The drawn
   latch's own wiring (x and y about 4.5 fF, p and n about 3.7 fF) and the
   slower clock moved its aperture from about 115 ps to 280 to 298 ps at
   ss. The aperture is the same on the START and STOP banks, so it shifts
   both events alike, and the model takes it from the drawn latch.
   Run: signoff sim signoff/alkeda.toml front_end at tt, ss and ff, and
   dll_mismatch at ss on two draws, extracted core and first bank. The
   next entry gives the fix.

Conversion at ss over 1 LSB with the drawn banks
   The first whole CI run with the drawn banks (commit f6b71d5) gave 1.2 LSB
   at ss against 1 LSB. Conversion 4 came out one code above the model's
   276, while the other eleven agreed with the model, and its START and
   STOP latch clocks sampled 83 and 63 ps from the nearest boundaries,
   well outside the 31 ps metastable window, so the miss was not a
   boundary read. The latch clocks were slow: start_gate and stop_buffer
   drove the drawn clock wire (about 136 fF a bank) with the PMOS sized for
   the schematic's 110 fF, and their 30 fF estimate of that wire was still
   in place beside the extraction. The estimate is gone and both pull-ups
   are twice as wide (16 and 16.8 um). At ss the channel then gave 0.78
   LSB, the drawn latch's aperture fell from 266 to 214 ps and its
   metastable window from 30.9 to 23.7 ps, and the start delay from 0.887
   to 0.771 ns. Which latch misread in conversion 4 was not found, since
   the bench keeps no latch outputs.
   Run: CI run of f6b71d5 (channel at ss); signoff sim signoff/alkeda.toml
   channel and front_end at ss after the change, extracted core and banks.

Metastable window wider than its search
   The model's window search looked 20 ps either side of the aperture, and
   the drawn latch was still undecided 20 ps after it, so the search stopped
   with an error. It now looks 60 ps either side. The drawn latch's window is
   34 to 36 ps at ss.
   Run: signoff sim signoff/alkeda.toml dll_mismatch at ss on two draws,
   extracted core and first bank.

Control logic
-------------

Control logic set the cost of every loop bench
   The kit-cell control block (482 transistors, a third of the channel's)
   took about 40% of the channel's simulation time even with its clock
   stopped. Sixty nanoseconds of the locked channel at tt took 46 s of
   processor time with it, 27 s with it replaced by ideal levels, and 43 s
   with it replaced by 482 idle transistors of our own, so the cost follows
   the device count, not the kit's models. dll_control is now hand-written
   static CMOS with the same next-state functions: 346 transistors, six
   20-transistor flip-flops cleared by enable, and a latch clock gate. Every
   PMOS is 0.25 um long against leakage in power-down, except on the pump
   window path. A first cut built that path from the same slow gates, and
   its 250 ps window never opened, so the fine pump never ran. The window
   NOR and the pump NAND gates now have 0.18 um PMOS devices and wider NMOS
   stacks, and the pump pulses are 205 ps (up) and 195 to 225 ps (down)
   wide against the kit cells' 175 ps and 200 to 330 ps. The acquisition
   bench locks with it at every corner (848.5, 716.6 and 784.5 ns at tt, ss
   and ff).
   Run: 200 and 420 clock periods of both blocks side by side at tt on random
   early and monitor sequences, compared every period (not kept: the kit-cell
   block is gone); acquisition bench at tt, ss and ff, schematic.

Conversion logic
----------------

Too many cells
   The first mapping was 203 cells, because ABC broke each majority and 4:1
   select into small gates. The decoder's majority and select leaves are now
   kept as separate modules until they are mapped, and flattened afterwards,
   which gives 157 cells in all.
   Run: scripts/synth_conversion.tcl (Yosys to sky130_fd_sc_hd).

Subtractor on the count path
   Forming N minus the borrow took about 12 cells and missed setup. The count
   now starts at -1 and drops its last step when F_stop is below F_start, so
   no subtractor is needed.
   Run: a pre-layout timing run of the synthesised netlist at the slow
   Liberty corner (not kept; the flow is not built yet).

clk8 gate timing
   The half-period path into the clk8 clock gate's latch missed by 0.88 ns, and
   the recovery of the clk8 capture reset had 0.04 ns to spare. The clk8 gate
   is now enabled by its own register on clk8, and the clk8 captures have no
   reset, because they are refreshed before any clk0 register reads them.
   Run: a pre-layout timing run of the synthesised netlist at the slow
   Liberty corner (not kept; the flow is not built yet).

Half-period marker path
   Fine codes 12 to 15 read a clk8 register half a period before the marker.
   The clk8 capture is now copied into clk0 registers, so every marker path is
   a full period.

START before the gated clocks run
   A START that arrives before the frame synchroniser has started the gated
   clocks would be counted from the wrong period. The logic now rejects it,
   through a lock synchroniser that is cleared with each frame, so a START
   needs about 21 ns after frame rises (the channel bench gives 30 ns).

Unknown outputs when enable starts low in simulation
   The output registers clear on the falling edge of enable. In the RTL a
   run that holds enable low from time zero has no such edge, so code,
   valid and overflow stayed unknown until the first frame (5280 unknown
   bits over 250 periods). The kit's flip-flops clear on the level, and the
   synthesised netlist gave no unknown output in the same run, so the RTL
   was left as it is. The reset test starts enable unknown and then drives
   it low, as power-up does.
   Run: the logic bench's reset test with enable low from time zero, on the
   RTL and on the synthesised netlist (the kit's functional cell models).

Code doubled in co-simulation
   The first co-simulation gave 638 for an expected 318. Each adc_bridge
   reports an unknown level while its input lies between in_low and in_high,
   and Icarus took 0 to x and x to 1 as two rising clock edges. The wrapper
   now holds each input's last known level.
   Run: channel bench at tt, RTL in Icarus through d_cosim.

Setup at the slow corner
   The routed block missed setup by 2.66 ns at the slow Liberty corner (ss,
   1.60 V, -40 C). The borrow register took the phase samples through the
   fine decoder and the 4-bit subtraction in one period. The start fine
   code, the code register and the count paths missed by 0.5 to 1.3 ns,
   through the start code's hold select, the subtractor and the count
   incrementer. Only the start quadrant is now registered one edge after
   the samples settle. The whole start code is held from the start marker,
   and the last count step and a fine difference register take their
   borrow and difference straight from the samples, all in two periods.
   Each is formed against both the held and the live start code, and the
   marker selects after the subtraction. A second count register, one
   above the count, turns the result's incrementer into a select. The
   result is still loaded at the fourth clk0 edge after the period of STOP.
   Setup slack is now 0.14 ns and hold slack 0.11 ns, and the synthesised
   netlist has 190 cells (157 before).
   Run: flow bench at tt (the stock OpenROAD flow, routed, judged at the
   slow and fast corners); scripts/synth_conversion.tcl for the cells.

Adders mapped as ripple chains
   After the change above, the step register missed by 0.21 ns at the slow
   corner, and the count's one-above register met by 0.03 ns. The platform
   maps every adder, subtractor and comparator to a ripple of its half and
   full adder cells, and both paths ran through such a ripple. The flow now
   leaves them to ABC, which builds them from gates.
   Run: flow bench at tt.

Active power over the limit with the kit cells extracted
   With the conversion block's kit cells simulated as the kit's extracted
   layouts, active power at tt was 1.914 mW against 1.6 mW, 0.766 mW of it
   in the logic. The kit's plain cell netlists, which the power bench took
   until then, have no junction areas and no wiring, and the logic drew
   about half as much on them. The block's one clk0 gate was open from
   frame_sync until the code was formed, so about fifty registers were
   clocked at every period of the frame, and a clocked register draws power
   whether or not its data moves. Each group of registers now has a gate
   of its own that opens only at the edges where the group can change. Over
   a conversion only the STOP synchronisers and marker, the step,
   start_held and ahead's three low bits are clocked every period. The
   count's low bits are ahead's less one, and the high halves of both are
   clocked only at the two steps around a carry.
   Run: power bench at tt on e20d768 (extracted core, banks and kit cells);
   a deck of the block alone with ideal clocks (not kept), which gave
   0.78 mW while counting before and 0.30 mW with the first cut of the
   gating, and 0.35 mW over a frame on the plain cell netlists.

Setup across two gated clocks
   The first cut of that gating missed setup by 0.39 ns at the slow
   Liberty corner. start_fine sat on another gated clock than step and
   the fine difference, the two trees arrived 0.23 ns apart, and the
   borrow path from start_fine had one period. The borrow and the
   difference now take the live start code up to the edge after the start
   marker (start_held low), so every path from start_fine has two periods.
   Run: flow bench at tt.

clk0 pin loaded three times over
   With the five gates straight on clk0, the pin came to 24 fF, where the
   stand-in on ck16 in dll_core matches about 7.7 fF, and at the
   slow_low_rc crossing the power bench's locked fell 8 ns into the run,
   before frame rose. A second level of gates, clocked by the first, kept
   the pin load, but the flow's clock tree then reached the STOP capture
   register 2.7 ns after clk0 at the slow corner, and the routed block
   missed setup by 1.30 ns and hold by 2.27 ns. One clkbuf_8 now feeds the
   five gates, so clk0 loads it and the two frame registers, 7.5 fF by the
   typical Liberty, and the benches' clk0 pin loads follow. The buffer
   adds about 0.04 mW, and active power at tt is now 1.542 mW, 0.393 mW of
   it in the logic.
   Run: power at slow_low_rc through benches/crossings.toml on ff0709e; flow
   bench at tt; power bench at tt on ff0709e (1.514 mW) and in the CI run
   of 028c342.

Sampling latches
----------------

Sampling latches read a rising tb late at ss
   sa_latch compared tb with vref at vdd/2. With tb low only the vref side
   conducts, at about 0.85 V of gate drive at ss, and the latch takes about
   1 ns to decide, so a rising tb (odd phases) that crosses vref 520 to 600
   ps after the latch clock is still read as passed, and latch mismatch moves
   this between about 300 and 830 ps. A falling tb (even phases) is read up
   to about 100 ps after the clock. The channel's own latch outputs show it:
   odd edges 540 ps after the START clock were read as passed. In a whole CI
   run (commit d164f6f) the code density of the 20 mismatch draws at ss gave
   up to 93.6% LSB rms of DNL and 71.3% of INL. It is the same effect as the
   first detector's, in "Detector locked the line 180 ps long".
   Run: channel at ss with the latch outputs saved (not kept); dll_mismatch
   at ss, 20 samples, extracted core, in the CI run of d164f6f; a one-off
   deck of one latch at ss with a 0.5 ns input ramp (not kept).

   Attempt 1, not taken: two equal NMOS devices (0.42/0.3 um) gated by the
   latch clock pulled p and n down from the clock edge, so the latch no
   longer waited on the vref device, with a 2 um tail and the output stacks
   reordered (see below). On one schematic latch the rising and falling
   apertures came to 79 and 58 ps at tt, 124 and 69 ps at ss and 50 and
   44 ps at ff. With mismatch it failed: in dll_mismatch at ss, 10 of the
   20 draws stopped because a latch read a rising tb 1 ns after its clock as
   passed, and the other 10 gave 3.2% to 83.2% DNL and 10.4% to 64.4% INL,
   with falling apertures from -82 to +88 ps. Against vref the falling side
   carries a large surplus before the crossing and at most the vref current
   after it, so a small offset moves the balance far.
   Run: a one-off aperture deck of the schematic latch at tt, ss and ff,
   plain ngspice (not kept); signoff sim signoff/alkeda.toml dll_mismatch
   --corner ss, 20 samples, extracted core, with that latch.

   Attempt 2, the fix: each latch compares tb of its phase with tb of the
   phase eight away, eight inverting stages and half a period later, which
   is its complement and switches the other way at the same instant. Every
   tb net now drives four latch inputs (its own START and STOP latches and
   those of the phase eight away), tb16 carries two 1.68 um dummies in place
   of two 0.84 um ones, tb17 two in place of one, and vref, its divider and
   its 1 pF capacitor are gone from bias_gen. The latch keeps its first
   sizes; only its output stacks are reordered so that x and y drive the
   grounded device of each, whose gate load does not change with the
   decision held. At every boundary the positive input rises as the
   negative one falls, so odd and even phases see the same latch. In
   dll_mismatch at ss the 20 draws gave DNL of 0.69% to 0.72% LSB rms and
   INL of 8.96% to 9.29%, at the counting floor of 20,000 hits a code, with
   START and STOP apertures of 91 to 144 ps (within a draw the two differ by
   at most 11 ps) and metastable windows of 4.1 to 7.2 ps.
   Run: signoff sim signoff/alkeda.toml dll_mismatch --corner ss, 20
   samples, extracted core.

START latches leave even phases undecided
   The START evaluate pulse is about 1.56 ns at ss, against about 1 ns for a
   latch to resolve on vref alone, and some even-phase START latches whose tb
   was low had not decided when the pulse ended. The 3-input majority then
   dropped the odd bit stranded beside them. All three codes where the model
   and the channel disagreed at ss traced to this. Mended with the latch
   inputs above: a latch on a tap pair decides within about 0.2 ns of the
   clock once the pair is 10 ps past its aperture.
   Run: channel at ss with start_q saved (not kept); a one-off deck of one
   latch of dll_mismatch sample 1 at ss, pair delays 85 to 103 ps (not
   kept).

Four dummies on tb16 put 1.3 fF more wire on it
   The first drawing of the larger tb16 load used four 0.84 um devices in a
   row off the tb16 column, and the m1 strap to the last of them gave tb16
   5.67 fF of extracted capacitance against 4.36 fF on every other tb net:
   the tb spread rose to 1.31 fF against the 1 fF that the plan allows. Two
   1.68 um devices, as on tb17, brought it to 0.74 fF.
   Run: signoff sim signoff/dll_core.toml line --corner tt, extracted core,
   before and after.

Aperture search lost its vectors between runs
   The metastable-window searches after the aperture search found none of
   their bounds once the first of their transients had run: a vector made
   after an analysis lives in that analysis's plot and drops out of view
   when the next one runs, while the aperture search's bounds had been made
   before any analysis, in the const plot, which every plot sees. Every
   vector that the searches carry is now made before the first analysis. A
   first try that timed the decision with a measure on a differential node,
   v(x,y) of a latch inside a subcircuit, failed as well: ngspice's measure
   does not take that form.
   Run: signoff sim signoff/alkeda.toml dll_mismatch --corner ss, two
   samples.

All 32 latches in every mismatch draw cost too much
   Timing each of the 32 latches of a draw in the aperture deck ran for over
   10 minutes a draw and hit the bench's time-out; a latch's transient costs
   about 0.3 s and each search takes 26. Each draw now times two latches,
   one standing for the START latches and one for the STOP latches. From
   the one draw that finished with 32, their apertures spread over 121 to
   138 ps. By the sliding scale a code's count is the sum over phases of
   a START code width times a STOP code width, so the latches' errors reach
   DNL only as products of their relative width errors; with this spread
   (about 2.5% of an LSB each) that is well under 0.1% LSB rms, an estimate
   that was not run.
   Run: signoff sim signoff/alkeda.toml dll_mismatch --corner ss, two
   samples, with 32 latches (the one draw whose aperture search finished
   before the time-out).

Slew measure needed the vdd node
   The tap jitter's slew lines measure at {vdd / 2}, which ngspice reads as
   the node vdd over two; the mismatch deck saves only the taps, so the
   measure failed. The mismatch deck now gives the level as a number.
   Run: signoff sim signoff/alkeda.toml dll_mismatch --corner ss, two
   samples.

Aperture timing depended on the output stage
   The bench deck that times a latch's aperture left the set-reset output at
   its balance point, and the same latch gave 570 or 305 ps depending on
   when the clock came. The output stage now starts from a held decision
   (.ic), a low one in every deck; since the output stacks were reordered
   (see "Sampling latches read a rising tb late at ss") the decision held
   no longer loads x and y unequally.
   Run: one-off aperture decks on ss sample 2 (not kept).

Model
-----

Aperture search stopped on one mismatch draw
   In a whole CI run the aperture deck of mismatch draw 5 at ss stopped
   with "timestep too small" where a breakpoint of the moved falling input
   fell in the clock's rise, which voided the draw and with it the
   phase-error row. The search's transients now take at most 5 ps a step,
   and the decks of all 20 draws of that run then completed.
   Run: the aperture decks of that CI run's 20 draws, plain ngspice, with
   and without the step limit.

Verilator spent the density run counting class handles
   About 70% of the code-density run went on reference counting of class
   handles, 4.7 us a hit. The latch sampling and the code became methods of
   the parameter class, which brought it to 0.33 us a hit (7.4 s for the
   20.48 million hits).
   Run: build/model/code_density at 2,000 hits per code.

Icarus could not build the first model package
   Icarus 13 has no unpacked structs or array properties in classes, and it
   crashed when a method called another without this. The parameters are a
   class that holds the per-phase values as packed real bits under Icarus,
   and every method call names this.
   Run: tests/test_model.tcl.

Flow
----

Event paths longer than the clock tree
   Hold repair left each event path about 15% longer than its clock tree,
   and the offset was first taken on the falling edge, which is about 40%
   slower through the buffers at the slow corner. That gave -0.72 to -1.02 ns
   of clock insertion less event delay at slow. The flow now repairs hold
   with plain buffers (delay cells excluded), the events carry a 0.3 ns input
   delay, and the offset is taken on the rising edge, which is the one the
   logic resolves. It is now 0.00 to -0.29 ns.
   Run: flow runs by hand (not kept), then the flow bench at tt.

Flow settings that did not take
   The sky130hd platform sets MATCH_CELL_FOOTPRINT after the design's
   configuration, so only an override in flow/config.mk changes it, and
   ABC_CLOCK_PERIOD_IN_PS is read in the Liberty's time unit (ns). Neither
   the free resizing nor an ABC delay target of 1.5 ns moved the setup slack
   at the slow corner (-2.64 and -2.65 ns against -2.65 ns), so neither is
   kept.
   Run: flow runs by hand (not kept).

Front end
---------

Slow level shift
   The thick PMOS of the down-shift has only 1.8 V of gate drive and its input
   must fall from 3.3 V to about 0.9 V before it switches. A wider sensing NMOS
   and thick PMOS, and a NAND2 in place of the NAND3 (enable was redundant in
   the gate), cut the avalanche-to-start delay from 0.49 to 0.42 ns.
   Run: front_end deck at tt (front_end_delay_ns, at the front end's
   output; start_delay_ns at the latches is 0.585 ns in today's run).

Power-down leakage at ff and 85 C
   The front end drew 158 nA, because a 0.15 um PMOS leaks about 40 nA per um
   when off at ff and 85 C. The wide PMOS devices that are off in power-down
   are now 0.18 um long, which brought the front end to 11 nA and saved about
   380 nA in the start gate's clock driver.
   Run: power-down current at ff (the power_down deck, and one-off runs of
   the blocks alone, not kept).

Hold-off spread from the mirror
   A W = 0.5 um sink copied from the W = 1 um bias diode gave half the current
   expected at ss and ff because of narrow-width effects. The sinks are now
   identical W = 1, L = 2 copies, and the MIM capacitor's tolerance sets the
   remaining spread.
   Run: front_end deck at ss and ff.

Crowbar current on the timing ramps
   Minimum-length inverters on the slow hold-off and reset ramps conducted
   through both devices for about 10 ns. They are now 1 um long.
   Run: front_end deck at tt.

Power-down
----------

Power-down leak from 0.15 um PMOS devices
   At ff and 85 C a 0.15 um PMOS that is off leaks 45 to 52 nA per um,
   against about 2 nA at 0.18 um and 4 pA at 0.25 um. The first cut drew
   2.05 uA: the stop buffer 0.31 uA (0.20 of it in its clock driver), the
   32 latch outputs 0.22 uA, the clock buffer 0.06 uA, and dll_core 1.38 uA
   from the off PMOS devices of its 18 tap buffers (0.94 uA) and 9 stage
   switches (0.40 uA). Those devices are now 0.18 um long, the stop buffer's
   clock driver wider to keep its delay (398 against 399 ps at ss, 248
   against 256 ps at ff). The power_down bench now gives every block its
   own supply and prints its share; the channel draws 0.167 uA at ff, 0.049
   uA of it in the extracted dll_core.
   Run: power_down at ff, 2.053 uA before, 1.496 uA with every block but
   dll_core mended (schematic), 0.167 uA with dll_core mended (extracted);
   an operating point listing every device's current (not kept).

Stop buffer NOR pull-ups miswired
   In the stop buffer's stacked NOR pull-ups xs1 and xs5 the source and body
   were swapped, so seen sat at about 0.6 V through every frame with two
   devices fighting, one of them leaking 32 nA. Both are wired as drawn
   now, and seen sits at 0 V.
   Run: power_down at ff (a per-device listing, not kept) and a stop_buffer
   transient at ff (not kept).

Clock buffer share read high
   With the power_down deck's 1 ns step the edge currents of the running
   reference read as about 20 nA in the clock buffer's share at every
   corner. The buffer alone with a 10 ps step draws 1 nA at ss and 4 nA at
   ff. A 0.1 ns step in the whole deck still read 19 nA and took 1.7 times
   as long, so the 1 ns step was kept and the deck says so.
   Run: power_down at tt, ss and ff; clock_buffer alone with a 10 ps step
   (not kept).

Bias generator
--------------

PMOS headroom
   The PMOS mirror at W = 4, L = 2 needed 1.4 V of gate drive at 10 uA, which
   left too little for the pair and the resistor at 1.7 V. It is now W = 16,
   L = 1.
   Run: bias deck at ss.

Start-up stalled during a supply ramp
   The start-up pull-up gate followed the inverted enable, which tracks vdd
   early in a ramp and then drops. Through the long device's gate capacitance
   that edge pulled the kick node below ground and held the core off until the
   ramp ended. The enable switch now sits at the supply end of the stack, and
   the pull-up gate is the core's NMOS gate.
   Run: bias deck at tt, start-up from a supply ramp.

Corner spread of the bias current
   With K = 4 and W/L = 1 the pair ran in strong inversion and gave 7.2 to
   16.9 uA over the corners. Weak inversion (W/L = 10, K = 8) and a narrow
   resistor, whose line-width corner partly offsets its sheet corner, give 7.6
   to 12.6 uA.
   Run: bias deck at tt, ss and ff (ib_final; 9.6, 7.6 and 12.6 uA in
   today's runs).

Start-up fighting the core
   The NMOS that turns the start-up off was too weak against the wider pair,
   so at 1.9 V the pull-up won and the current rose to 19 uA. It is now a copy
   of the core's NMOS unit.
   Run: bias deck at ff.

Benches
-------

Half the time points lost to the logic bridges
   ngspice lowers trtol from 7 to 1 as soon as the deck holds any XSPICE
   device, and the channel bench then took 51 time points per ns instead of
   25. The bench sets xtrtol back to 7, since the logic needs no such accuracy
   in the analog part.
   Run: channel bench at tt.

Time step capped by the transient step
   ngspice never steps further than the .tran step, and a 5 ps step made the
   front-end deck take 566 s. The benches give a 50 ps step (20 ps for the
   front end), which moved the start delay by 4 ps.
   Run: front_end deck at tt.

Start-up passed on leakage
   A core that never starts sits at picoamps, and a test for "within 5% of its
   final value" passes on that. The bias deck prints its start-up time only
   when the final current is above 1 uA.
   Run: bias deck at tt.

Integration ringing
   Trapezoidal integration rang on the bias load's gate capacitance and read as
   a 2% error in the current for microseconds. The bias deck uses Gear.
   Run: bias deck at tt.

Channel bench stopped at ff
   At ff the line starts 1.63 ns long, under half a period, so the tap-16
   edge nearest to a period after tap 0 is the next period's edge, and the
   coarse-step ramp read +1.7 ns from the first period: it kept no values and
   the bench stopped before printing any figure. The ramp now takes each
   tap-0 edge's own tap-16 edge (measure::delays, with its tests); at tt the
   line starts at 2.02 ns, which is why tt ran. Run: channel at ff, schematic,
   coarse step 3.2 to 31.1 ps.

Channel bench over half an hour a corner
   Started from enable, the channel spent 1.6 us acquiring before its first
   conversion and cost 64 to 67 minutes of processor time a corner. It now
   starts at its searched lock control with the control logic, the monitor
   and the taps in their locked state, packs the frames as tightly as the
   frame protocol allows (STOP, 23 ns to read the code, frame low for 10 ns,
   START 25 ns after frame rises), and runs the twelve conversions as two
   interleaved halves in parallel ngspice sessions of about 1 us each.
   Acquisition has a bench of its own.
   Run: channel bench at tt, schematic (0.48 LSB, 12 valid codes, 1582 s of
   processor time with the kit-cell control block and the 14-step search,
   under a load of about 8 runs on 8 cores).
