Alkeda photon-timing channel
============================

Alkeda is one channel of a linear SPAD array in SKY130. It measures the
time from a SPAD avalanche (START) to the laser pulse (STOP) and gives a
10-bit code with a 250 ps LSB, a range of 256 ns, from a 250 MHz reference.
A count of reference periods gives the coarse time, and 16 phases of a
delay-locked line give the fine time of START and of STOP:

    code = 16 x N + F_stop - F_start

START and STOP are asynchronous to the reference, so every interval falls
on a different part of the interpolator (the sliding scale), and the
line's nonlinearity turns into a small spread instead of a fixed pattern of
wide and narrow codes.

The analog blocks and the loop's control logic are transistor-level SPICE
on the kit's devices. The delay-line core (dll_core) and the two sampler
banks stacked on its tb edge (sampler_bank, 16 sampling latches each) are
drawn in Magic by Tcl scripts from the kit's device generators. The
conversion block is synthesisable SystemVerilog on sky130_fd_sc_hd.

Block diagram
-------------

::

    vddio 3.3 V                                        vdd 1.8 V
    SPAD ─anode─► front_end ─start─► start_gate ──start_clk──► sampler_bank ─┐
    (off chip)    quench, reset,      (first START              ▲            │ start_q
                  sense, shift         of a frame)              │ tb0..tb16  ▼
    stop ───────► stop_buffer ───────────stop_clk──► sampler_bank ── stop_q ─► conversion ─► code, valid,
    clk_ref ────► clock_buffer ─► dll_core ─────────────────────┘  clk0,clk8 ─►              overflow
                                  line, tap buffers, replica,        ▲
                                  detector, monitor, pump ◄─ dll_control ─ locked
                                  loop_filter (MIM)
    enable ─────► bias_gen (beta multiplier, start-up) ─► front-end current

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 1.8 V core, 1.7 to 1.9 V
   * - vddio
     - supply
     - 3.3 V front end, 3.0 to 3.6 V, also the SPAD excess bias
   * - anode
     - inout
     - SPAD anode. The cathode sits at 22 V plus vddio off chip
   * - clk_ref
     - in
     - 250 MHz reference
   * - stop
     - in
     - Laser STOP, one per frame
   * - enable
     - in
     - Low powers the channel down. Hold it low until vdd and vddio are up.
       The line locks from a rising edge of enable after that, and never
       locks if enable is high while the supplies ramp
   * - frame
     - in
     - High accepts one conversion. The rising edge clears the last result
   * - code[9:0]
     - out
     - Result, ready within 20 ns of STOP and held until frame rises again
   * - valid
     - out
     - A START and then a STOP were seen in this frame while locked, and
       the code is at most 1023
   * - overflow
     - out
     - A START was seen and the code is above 1023, or no STOP came within
       65 periods
   * - locked
     - out
     - The line has finished acquisition and the monitor agrees

Operation
---------

Frames
   frame high accepts one conversion. The first START of the frame clocks
   the 16 START latches, which sample the 16 phases, and the first STOP
   clocks the 16 STOP latches. The conversion block counts reference
   periods between them in two clock domains half a period apart (clk0 and
   clk8) and forms the code within about 14 ns of STOP. The code, valid and
   overflow are held until frame rises again. A START is accepted from
   about 21 ns after frame rises. A START before lock, a second START, a
   STOP without START and a STOP before START all leave valid low. An
   avalanche that comes before frame rises is not taken as the START,
   because start_gate arms only once it has seen START low with frame high.

Power-down
   enable low stops every bias branch, gates the reference at the clock
   buffer's first stage, pulls the control node to vdd (the line's shortest
   delay), holds the SPAD anode at vddio and clears the detector and the
   control logic. Both rails then draw well under a microampere (see the
   results). Only power-down sets the filter and the control logic, so
   hold enable low until vdd and vddio are up: if enable is high while the
   supplies ramp, the line does not lock until enable has been low again.

Lock
   After enable the control logic forces the delay up at the coarse pump
   current, then follows the detector at the coarse current once four
   decisions in a row say the line is past half a period, then at the fine
   current (one sixteenth of a period's pumping) once four decisions say
   the other way. locked rises after eight fine periods while the monitor
   agrees. The monitor races tap 11 against tap 12 on tap 0's edge and
   reads high for a line from 0.73 to 1.45 periods. If it disagrees, the
   control logic clamps the control node and starts again, so a line that
   settled on two periods is restarted. Lock takes under 1 us from enable
   at every corner, and the control logic's clock stops once locked.

Placement
   The two sampler banks stack on the tb edge of dll_core, the START bank
   first and the STOP bank on top of it (doc/bank_stack_layout.png). The 17
   tb nets cross each bank as straight metal1 columns at the core's 6.45 um
   pin pitch. Each tb net drives four latch inputs: the START and STOP
   latches of its own phase and, as their second input, those of the phase
   eight away, since the latch of phase k compares tb k with its
   complement tb k+8. Latches k and k+8 sit side by side midway between
   their two columns, so every sideways run is 4.2 pitches long, and every
   run has a vss shield on each side. Every track spans the whole bank with
   vss fill where no net uses it, and every gap between columns holds the
   same stubs or a metal-only latch shell, so every column sees the same
   crossings and neighbours. tb16, which feeds the detector against tb0,
   gets tb0's run and two dummy latch inputs in each bank. The latch clock
   enters at the middle of the bank on one metal2 spine, and the q outputs
   leave at the bank's right edge on metal4.

Status of the blocks
--------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Schematic
     - Drawn
     - DRC
     - LVS
     - Extracted
     - Modelled
   * - dll_core
     - yes
     - yes
     - clean
     - matched
     - capacitance only
     - yes (phases)
   * - sampler_bank (16 sa_latch)
     - yes
     - yes
     - clean
     - matched
     - capacitance only
     - yes (apertures of the drawn latch)
   * - bias_gen, front_end, start_gate, stop_buffer, clock_buffer,
       loop_filter, dll_control
     - yes
     - no
     -
     -
     -
     - path delays
   * - conversion
     - RTL and kit-cell netlist
     - placed and routed by the kit's flow
     - routed with no violation
     - not run (the flow's LVS fails as installed)
     - timing from the routed netlist
     - code formation

Results
-------

Every figure comes from one whole CI run on a clean clone of commit
028c342 (.ci/run with an empty HOME, about 1880 s of wall time on 8
cores), which ended in SIGNOFF PASS for alkeda, dll_core and sampler_bank.
dll_core and the two sampler banks are simulated as their Magic
extractions (capacitance only) wherever a bench lists them. Where no latch
fires (acquisition, the control searches, dll_mismatch), the taps carry
the latches' input stage and each tb net's extracted bank wiring, which
the load check holds within 1 ps of the whole banks. Every other block is
its hand-written schematic with junction areas and estimated wire loads,
and the conversion block is RTL behind bridges that carry the routed
block's delays. The power benches take spice/conversion.spice instead, the
synthesised netlist before clock-tree synthesis and hold buffering: the
power bench with each kit cell as the kit's layout, extracted (capacitance
only), and the power_down deck with the kit's plain cell netlists. Its
clock timing is not the routed block's, so the channel bench converts with
the routed block's delays and not with this netlist.

tt is typical devices at 1.8 V, 3.3 V and 27 C, ss slow devices at 1.7 V,
3.0 V and -20 C with high R and C, and ff fast devices at 1.9 V, 3.6 V and
85 C with low R and C. The logic's slow and fast Liberty corners are ss at
1.60 V and -40 C and ff at 1.95 V and -40 C. The channel bench holds
dll_control in its locked state (its pump gates and early inverter, and
the rest of its pins as capacitors). The phase-edge errors of the channel
and dll_mismatch benches are taken where each latch's input pair crosses,
which is the edge of the phase as the latches see it, and the taps' own
crossings of vdd/2 are given in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - From
     - Run
   * - Twelve conversions, worst error after offset removal
     - 1 LSB
     - 0.66 LSB
     - 0.78 LSB
     - 0.72 LSB
     - extracted core and banks
     - channel
   * - Phase-edge error over the run, conversions included (taps' own crossings)
     - 60 ps
     - 16.4 ps (25.5)
     - 16.7 ps (25.8)
     - 19.8 ps (29.3)
     - extracted core and banks
     - channel
   * - Model against transistors, the twelve codes
     - 0.5 LSB rms
     -
     - 0.29 LSB rms
     -
     - model, extracted core and banks
     - channel
   * - Phase error with mismatch, 20 draws, each at its own locked control (taps' own crossings)
     - 60 ps
     -
     - 9.6 to 39.0 ps (21.0 to 53.3)
     -
     - extracted core, bank wiring
     - dll_mismatch
   * - DNL, worst of the 20 draws
     - 10% LSB rms (stretch 6%)
     -
     - 0.72% (best draw 0.67%)
     -
     - model on extracted phases
     - dll_mismatch
   * - INL, worst of the 20 draws
     - 40% LSB rms
     -
     - 9.57% (best draw 9.02%)
     -
     - model on extracted phases
     - dll_mismatch
   * - Lock time from enable out of power-down (tap 16 within 25 ps)
     - 1.5 us (stretch 640 ns)
     - 628.6 ns
     - 572.6 ns
     - 604.5 ns
     - extracted core, bank wiring
     - acquisition
   * - Tap-16 error over the 32 periods after locked rises
     - 25 ps
     - 18.7 ps
     - 17.5 ps
     - 24.1 ps
     - extracted core, bank wiring
     - acquisition
   * - Lock from enable after a supply ramp
     - 1.5 us
     - 628.6 ns
     -
     -
     - extracted core, bank wiring
     - acquisition_ramp
   * - Harmonic start: restarts / lock time
     - 1 or more / 1.5 us
     - 1 / 560.6 ns
     -
     -
     - extracted core, bank wiring
     - harmonic
   * - Tap delays, input stage with bank wiring against the whole banks
     - 1 ps
     - 0.092 ps
     - 0.124 ps
     -
     - extracted core and banks
     - load_check
   * - Spread of the tb nets' whole capacitance, core and two banks
     - 1 fF
     - 0.074 fF
     - 0.074 fF
     -
     - extracted core and banks
     - load_check
   * - Avalanche to START at the latches
     - 1 ns
     - 0.615 ns
     - 0.771 ns
     - 0.521 ns
     - schematic, extracted bank
     - front_end
   * - SPAD re-armed to 90%
     - 50 ns
     - 24.2 ns
     - 28.7 ns
     - 21.2 ns
     - schematic, ideal 10 uA bias in place of bias_gen
     - front_end
   * - Avalanche 20 ns before frame passed
     - 0
     - 0
     - 0
     - 0
     - schematic, extracted bank
     - front_end
   * - Bias start-up from enable / from a supply ramp
     - 250 ns
     - 37.3 / 28.5 ns
     - 45.3 / 41.0 ns
     - 31.2 / 18.6 ns
     - schematic
     - bias
   * - Active power over a full-scale conversion, both rails
     - 1.6 mW
     - 1.542 mW
     -
     -
     - extracted core, banks and kit cells
     - power
   * - Power-down current, both rails
     - 2 uA
     - 0.032 uA
     - 0.028 uA
     - 0.293 uA
     - extracted core and banks, plain kit cells
     - power_down
   * - Line alone on the drawn core, phase-edge error
     - 60 ps
     - 9.8 ps
     - 18.6 ps
     - 13.4 ps
     - extracted core
     - line (dll_core)
   * - Spread of the tap / tb nets' extracted capacitance, core alone
     - 0.3 / 1 fF
     - 0.001 / 0.001 fF
     - 0.001 / 0.001 fF
     - 0.001 / 0.001 fF
     - extracted core
     - line (dll_core)
   * - Tap jitter, one stage / tap 16 (estimate from .noise)
     - none
     - 1.14 / 4.6 ps
     - 0.97 / 3.9 ps
     - 0.96 / 3.8 ps
     - estimate, extracted core
     - line (dll_core)
   * - Spread of the 16 latches' apertures, one input pair and clock edge
     - 10 ps
     - 5 ps
     - 6 ps
     - 4 ps
     - extracted bank
     - apertures (sampler_bank)
   * - Conversion block against the model, failed frames (11,112 frames)
     - 0
     - 0
     -
     -
     - RTL
     - logic
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
     - logic
   * - Setup / hold slack, worst of the slow and fast Liberty corners, 5% derate
     - 0 ns
     - 0.137 / 0.114 ns
     -
     -
     - routed block
     - flow
   * - Violations after detailed routing
     - 0
     - 0
     -
     -
     - routed block
     - flow
   * - Clock insertion less event path delay, worst at any timing corner
     - 0.5 ns either way
     - -0.36 ns
     -
     -
     - routed block
     - flow

The channel bench starts locked and checks the line at each of its twelve
STARTs: the tap-16 error was at most 16.2, 17.8 and 21.6 ps at tt, ss and
ff (under 25 ps), with the monitor high. Over all its settled periods,
conversions included, the tap-16 error reached 24.0, 18.0 and 27.0 ps
(printed, not a row). The acquisition bench prints the coarse pump step
per period during acquisition (4.2 to 27.2 ps at tt, 4.2 to 13.3 ps at ss,
4.0 to 36.7 ps at ff) and the fine step once locked (5.8, 2.5 and 7.8 ps).

Both stretch goals are met. DNL is 0.72% at worst, within 6%, and the lock
from power-down takes at most 628.6 ns, within 640 ns.

The mismatch draws are not those of earlier runs, because the extraction
numbers its devices afresh whenever the drawing changes, so each device
draws a different deviation.

The five planted faults were all caught:

- bias_startup misses with the bias start-up clamp on the wrong enable
  polarity;
- logic_bench misses with a late marker for fine codes 12 to 15;
- input_stage_load misses, at 51.9 and 53.5 ps at tt and ss, with the
  banks' tb16 dummy inputs five times too wide;
- LVS fails with a missing via on tb4 in the core;
- LVS fails with a missing clock via to one latch of the bank.

Linearity
---------

The real-number model (model/alkeda_model_pkg.sv) forms the code as the
conversion block does. Its inputs are measured by each bench in its own
run at its own corner: the phase edges, the START and STOP path delays,
the latch offsets, a metastable window and the tap jitter.

- The phase edges are the boundaries that the latches see. The latch of
  phase k compares tb k with tb k+8, so its boundary is where that pair
  crosses. The model takes phase k as passed for half a period from its
  boundary.
- A latch's offset is minus its aperture, the time from its clock's
  crossing of half the supply to the latest pair crossing that it still
  reads as passed. It is found by bisection on the drawn latch's
  extraction (sa_latch), driven with the run's own clock edge and pair
  shapes.
- The metastable window is the span of pair delays around the aperture
  for which x and y are not yet half a supply apart 0.95 ns after the
  clock.
- The tap jitter is the estimate from .noise, k stages' worth for phase k.

The channel bench at ss times one latch on each latch clock. Its run has
no mismatch, and the drawn latch is the same cell in every position of
the bank; the bank's aperture bench puts the 16 positions within
4 to 6 ps of each other, which the model leaves out. dll_mismatch times
two latches on each draw, each its own mismatch draw, one for the 16 START
latches and one for the 16 STOP latches. The spread between the latches
of one group is left out as well (the design notes give why and its
estimated effect).

dll_mismatch runs the code density on every draw (Verilator,
build/model/code_density). Every hit comes from a fixed-seed generator,
with START uniform over one clock period and the interval between the
START and STOP latch clocks uniform from zero to 1024 LSB, which is
20,000 hits a code on average. DNL and INL are taken over codes 1 to
1022. Code 0 gets about half the hits of a full code, because an interval
under one LSB reaches it from one side only, and code 1023 can lose hits
to overflow where a phase or latch error moves its upper edge past the
end of the spread. DNL is each kept code's count over their mean, less
one, and INL is its running sum from code 1. At 20,000 hits a code the
counting floor is about 0.7% DNL rms and 9% INL rms, which is most of the
figures in the results.

Long code-density run
~~~~~~~~~~~~~~~~~~~~~

The linearity rows take 20,000 hits a code, so their DNL and INL sit at the
counting floor (about 0.7% and 9% LSB rms). To look below that floor,
`make linearity_long` runs the model's code density again on the mismatch
draw with the largest DNL of a run, from that draw's own model parameters
(the phase boundaries, latch apertures, metastable window and jitter
estimate that dll_mismatch measured). It runs twice:

- 1,000,000 hits a code over the full range, with DNL and INL over codes
  1 to 1022 as in the linearity rows.
- As the reference paper measured its TDCs ("High fill-factor 60x1 SPAD
  array with 60 sub-nanosecond integrated TDCs", section III.B, TDC
  performance): about 70,000 hits a code, with the first and last 10 ns of
  the range left out, which keeps codes 40 to 983.

In both, DNL is each kept code's count over their mean, less one, and INL
is its running sum from the first kept code. Both runs start the model's
fixed-seed generator afresh, so the hits of the shorter run are the first
of the longer one's.

We ran it on the 20 dll_mismatch draws of the CI run of 028c342 (extracted
core with the bank wiring). The worst draw by DNL at 20,000 hits a code was
sample 1, with 0.72% DNL rms in that run.

.. list-table::
   :header-rows: 1

   * - Run
     - Hits a code
     - Codes kept
     - DNL rms
     - DNL worst
     - INL rms
     - INL worst
     - Processor time
   * - Long
     - 1,000,000
     - 1 to 1022
     - 0.110%
     - +0.432%
     - 0.939%
     - -2.637%
     - 526 s
   * - As the reference paper
     - 70,000
     - 40 to 983
     - 0.375%
     - -1.429%
     - 3.739%
     - -7.580%
     - 37 s

Both DNL figures lie close to the counting floor of one over the square
root of the hits (0.10% and 0.38%). Taking the floor out of the long run in
quadrature leaves about 0.05% LSB rms for the pattern that the line keeps
after the sliding scale. INL carries the counting noise of every code
before it, so it too falls with the square root of the hits. The paper
reports 5.3% DNL and 30.2% INL rms, averaged over its 60 pixels.

.. figure:: linearity_long.png

   DNL and INL of the worst mismatch draw of the CI run of 028c342 at
   1,000,000 hits a code (model on the draw's extracted phases).

Margins
-------

The tightest rows, as the worst corner against the limit:

- Tap-16 error after locked: 24.1 of 25 ps at ff.
- Lock within the 640 ns stretch goal: 628.6 ns at tt.
- Conversion error: 0.78 LSB of 1 LSB at ss, which is the quantisation of
  a single code plus the line's error.
- Start delay: 0.771 of 1 ns at ss.
- Phase error with mismatch: 39.0 of 60 ps at ss over 20 draws (53.3 ps at
  the taps' own crossings).
- Setup slack of the routed block: 0.14 ns at the slow Liberty corner.
- Clock insertion less event path delay: 0.36 ns of 0.5 ns.
- Active power: 1.542 of 1.6 mW, 0.393 mW of it in the conversion block.
  The drawn tb wire of the two banks, 11.9 fF on every net of each bank,
  is charged every period.

DNL (0.72% of 10%) and INL (9.6% of 40%) sit at the counting floor of
20,000 hits a code. The model agrees with the transistors to 0.29 LSB rms
at ss. Lock (under 0.64 us of 1.5 us), re-arm, bias start-up, the bank's
aperture spread (6 of 10 ps), the tb spread (0.074 of 1 fF) and the
power-down current (0.29 of 2 uA at ff) have wide margins.

Sign-off cost
-------------

One CI run (.ci/run on a clean clone of 028c342, with nothing else
running on the machine) cost 113.2 processor-minutes, as `times` in the
shell that ran it gave for its children (111.6 user and 1.6 system), and
about 1880 s of wall time on 8 cores with at most four sign-off jobs at a
time. That is within the 200 processor-minutes that CI allows. The table
gives each bench's cpu_s from the same run, or for a deck the elapsed
time that ngspice reported, which bounds its processor time. The channel
bench runs its twelve conversions as two ngspice sessions in parallel, so
its largest single ngspice run is about half of its figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs (processor-minutes)
     - Processor time
     - Largest run
   * - channel
     - tt 13.5, ss 13.7, ff 14.2
     - 41.4 min
     - 14.2 min (two sessions)
   * - dll_mismatch
     - 20 draws at ss, 1.1 to 1.5 each
     - 25.6 min
     - 1.5 min
   * - power
     - tt 11.9
     - 11.9 min
     - 11.9 min
   * - acquisition
     - tt 2.5, ss 2.2, ff 2.5
     - 7.2 min
     - 2.5 min
   * - power_down
     - tt 1.6, ss 1.7, ff 1.5
     - 4.8 min
     - 1.7 min
   * - line (dll_core), with the jitter estimate
     - tt 1.0, ss 1.1, ff 0.9
     - 3.0 min
     - 1.1 min
   * - apertures (sampler_bank)
     - tt 1.0, ss 1.0, ff 1.0
     - 2.9 min
     - 1.0 min
   * - flow
     - tt 2.8
     - 2.8 min
     - 2.8 min
   * - acquisition_ramp
     - tt 2.7
     - 2.7 min
     - 2.7 min
   * - harmonic
     - tt 2.5
     - 2.5 min
     - 2.5 min
   * - front_end
     - tt 0.7, ss 0.8, ff 0.6
     - 2.1 min
     - 0.8 min
   * - load_check
     - tt 0.9, ss 0.9
     - 1.8 min
     - 0.9 min
   * - fault tap16_dummy_width (load_check)
     - tt 0.9, ss 0.9
     - 1.8 min
     - 0.9 min
   * - logic, and fault marker_late_quadrant (logic)
     - 0.3 and 0.2
     - 0.5 min
     - 0.3 min
   * - bias, and fault startup_clamp_polarity (bias)
     - six runs under 0.02 each
     - under 0.1 min
     - under 0.02 min
   * - build, DRC, LVS, extraction, the layout faults and the tests
     - not timed one by one
     - about 2.1 min (the rest of the whole)
     -
   * - Whole run
     -
     - 113.2 min
     -

The channel bench costs about 14 processor-minutes a corner: the banks'
extraction adds about 3,600 capacitors, and the deck with the whole banks
costs about 1.5 times the schematic one. The power bench costs about 12
with the conversion block's kit cells as their extractions, against 9.1
on the kit's plain cell netlists in the CI run of fd8fc44.
Earlier runs of the design before the banks took about 110, 160 and 207
processor-minutes on a shared machine; this one had the machine to
itself.

What is not met
---------------

Every row of the specification is met in the CI run of 028c342, the two
stretch goals included, and so are the project's own rows. signoff/pending
lists only the parts not built yet, the paired channels and the 800 ps
mode. What the figures leave out:

- The model times one drawn latch on each latch clock in the channel
  bench, and two in each mismatch draw, so the spread between the
  latches of one bank is left out. On the bank alone, without mismatch,
  the 16 positions lie within 4 to 6 ps of each other, and in each
  mismatch draw the spread between the latches of one group is left out
  too (estimated well under 0.1% LSB rms of DNL, an estimate, not run).
- The extraction is capacitance only, so the RC of the banks' clock
  spines and tb columns is not simulated. A hand estimate puts the spine's
  skew near 0.4 ps to the outermost latch.
- The jitter figures are estimates from .noise on one stage at its
  switching point; ngspice has no periodic noise analysis.
- The stretch lock goal is met at tt, ss and ff but not at the
  fast_high_rc crossing outside sign-off (736.5 ns), where the active
  power, a typical-corner row, also reaches 1.832 mW (doc/crossings.rst).
- The power_down deck simulates the conversion block's kit cells from the
  kit's plain netlists, without junction areas or inner wiring. Sign-off
  lets a deck list only the cells that the deck itself instantiates, and
  the kit cells sit inside the conversion block. The power bench, a
  command bench, lists them and takes their extracted layouts.
- Magic prints "writing out-of-date timestamp" for generated device cells
  that are saved within a second of their creation. It is a note on the
  cells' timestamps, left as it is; the unnamed start-up cell is no longer
  written.

Curves
------

.. figure:: lock_transient.png

   Lock from enable at tt: the control voltage and the tap-16 error
   (acquisition bench, extracted core with the bank wiring, CI run of
   028c342).

.. figure:: conversion_errors.png

   The twelve conversions of the channel bench at tt, ss and ff, error
   after offset removal (extracted core and banks, CI run of 028c342).

.. figure:: linearity.png

   DNL and INL of the worst mismatch draw at ss, 20,000 hits a code (model
   on the draw's extracted phases, CI run of 028c342).

.. figure:: dll_core_layout.png

   The drawn dll_core, 135 x 59 um.

.. figure:: bank_stack_layout.png

   dll_core with the START bank and the STOP bank stacked on its tb edge,
   each bank 118.5 x 41.6 um.
