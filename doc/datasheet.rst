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
on the kit's devices. The delay-line core (dll_core) is drawn in Magic by a
Tcl script from the kit's device generators. The conversion block is
synthesisable SystemVerilog on sky130_fd_sc_hd.

Block diagram
-------------

::

    vddio 3.3 V                                        vdd 1.8 V
    SPAD ─anode─► front_end ─start─► start_gate ──start_clk──► 16 sa_latch ──┐
    (off chip)    quench, reset,      (first START              ▲            │ start_q
                  sense, shift         of a frame)              │ tb0..tb15  ▼
    stop ───────► stop_buffer ───────────stop_clk──► 16 sa_latch ─── stop_q ─► conversion ─► code, valid,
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
     - Low powers the channel down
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
   results).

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
   dll_core is the only drawn block. Its extraction covers the wiring inside
   the core, and the benches add the latches' input devices on every tb
   net. Each tb net drives four latch inputs: the START and STOP latches of
   its own phase and, as their second input, those of the phase eight away,
   since the latch of phase k compares tb k with its complement tb k+8.
   The wiring from the tb pins to the 32 latches should be short and equal
   for every tap; no estimate of it is simulated. tb16 carries dummy inputs
   for the same four latch inputs inside the core.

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
   * - bias_gen, front_end, start_gate, stop_buffer, clock_buffer,
       loop_filter, dll_control, sa_latch
     - yes
     - no
     -
     -
     -
     - path delays and latches
   * - conversion
     - RTL and kit-cell netlist
     - placed and routed by the kit's flow
     - routed with no violation
     - not run (the flow's LVS fails as installed)
     - timing from the routed netlist
     - code formation

Results
-------

Every figure comes from one whole CI run on a clean clone of commit 155d55a (.ci/run, 1723 s of wall time on 8 cores), which ended in SIGNOFF PASS for both configurations; earlier CI runs of a1f94d7 and 66a2344, with the same benches and blocks, gave the same figures. dll_core is simulated as its Magic
extraction (capacitance only) wherever a bench lists it, every other block
as its hand-written schematic with junction areas and estimated wire
loads, and the conversion block as RTL behind bridges that carry the
routed block's delays, or as its synthesised netlist on the kit's cell
transistors in the power benches. tt is typical devices at 1.8 V, 3.3 V
and 27 C, ss slow devices at 1.7 V, 3.0 V and -20 C with high R and C, and
ff fast devices at 1.9 V, 3.6 V and 85 C with low R and C. The logic's
slow and fast Liberty corners are ss at 1.60 V and -40 C and ff at 1.95 V
and -40 C. The channel bench holds dll_control in its locked state (its
pump gates and early inverter, and the rest of its pins as capacitors).
The phase-edge errors of the channel and dll_mismatch benches are taken
where each latch's input pair crosses, which is the edge of the phase as
the latches see it; the taps' own crossings of vdd/2 are given in
brackets.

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
     - 0.70 LSB
     - 0.74 LSB
     - extracted core, schematic blocks, RTL
     - channel
   * - Phase-edge error over the channel run
     - 60 ps
     - 21.7 ps (35.6)
     - 17.0 ps (43.6)
     - 21.7 ps (35.2)
     - extracted core
     - channel
   * - Tap-16 error at the twelve STARTs
     - 25 ps (bench check)
     - 14.6 ps
     - 15.5 ps
     - 12.8 ps
     - extracted core
     - channel
   * - Model against transistors, twelve codes
     - 0.5 LSB rms
     -
     - 0 LSB rms
     -
     - model and extracted core
     - channel
   * - Phase error with mismatch, 20 draws, each at its own locked control
     - 60 ps
     -
     - 9.8 to 45.0 ps (23.3 to 53.8)
     -
     - extracted core
     - dll_mismatch
   * - DNL, worst of the 20 draws, 20,000 hits a code
     - 10% LSB rms (stretch 6%)
     -
     - 0.72% (best draw 0.69%)
     -
     - model on the draws' extracted phases
     - dll_mismatch
   * - INL, worst of the 20 draws
     - 40% LSB rms
     -
     - 9.33% (best draw 8.95%)
     -
     - model on the draws' extracted phases
     - dll_mismatch
   * - Lock time from enable out of power-down
     - 1.5 us (stretch 640 ns)
     - 612.5 ns
     - 532.5 ns
     - 596.4 ns
     - extracted core
     - acquisition
   * - Tap-16 error over the 32 periods after locked
     - 25 ps
     - 14.7 ps
     - 13.8 ps
     - 19.5 ps
     - extracted core
     - acquisition
   * - Lock from enable after a supply ramp
     - 1.5 us
     - 612.5 ns
     -
     -
     - extracted core
     - acquisition_ramp
   * - Harmonic start: restarts and lock time
     - 1 or more, 1.5 us
     - 1 / 568.5 ns
     -
     -
     - extracted core
     - harmonic
   * - Tap delays, latch input stage against whole latches
     - 1 ps
     - 0.015 ps
     - 0.011 ps
     -
     - extracted core
     - load_check
   * - Avalanche to START at the latches
     - 1 ns
     - 0.585 ns
     - 0.735 ns
     - 0.496 ns
     - schematic
     - front_end
   * - SPAD re-armed to 90% of its excess bias
     - 50 ns
     - 24.2 ns
     - 28.7 ns
     - 21.2 ns
     - schematic
     - front_end
   * - Avalanche 20 ns before frame passed as START
     - 0
     - 0
     - 0
     - 0
     - schematic
     - front_end
   * - Bias start-up from enable and from a supply ramp
     - 250 ns
     - 37.3 / 28.5 ns
     - 45.3 / 41.0 ns
     - 31.2 / 18.6 ns
     - schematic
     - bias
   * - Active power over a full-scale conversion, both rails
     - 1.6 mW
     - 1.152 mW
     -
     -
     - extracted core, schematic blocks, netlist on cell transistors
     - power
   * - Power-down current, both rails
     - 2 uA
     - 0.031 uA
     - 0.028 uA
     - 0.291 uA
     - extracted core, schematic blocks, netlist on cell transistors
     - power_down
   * - Line alone on the drawn core, phase-edge error
     - 60 ps
     - 11.6 ps
     - 20.6 ps
     - 13.1 ps
     - extracted core
     - line (dll_core)
   * - Spread of the tap nets' and tb nets' extracted capacitance
     - 0.3 fF and 1 fF
     - 0.001 / 0.74 fF
     - 0.001 / 0.74 fF
     - 0.001 / 0.74 fF
     - extracted core
     - line (dll_core)
   * - Tap jitter, one stage and tap 16 (estimate from .noise)
     - none
     - 1.14 / 4.6 ps
     - 0.97 / 3.9 ps
     - 0.96 / 3.8 ps
     - estimate, extracted core
     - line (dll_core)
   * - Conversion block against the model, failed frames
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
   * - Setup and hold slack, 5% derate, worst of the slow and fast Liberty corners
     - 0 ns
     - 0.137 / 0.110 ns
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
   * - Clock insertion less event path delay, every timing corner
     - 0.5 ns either way
     - -0.30 ns
     -
     -
     - routed block
     - flow

Margins
-------

The tightest rows, as the worst corner over the limit:

- Phase error with mismatch: 45.0 of 60 ps at ss, over 20 draws (53.8 ps
  at the taps' own crossings).
- Conversion error: 0.74 LSB of 1 LSB, which is the quantisation of a
  single code plus the line's error.
- Tap-16 error after locked: 19.5 of 25 ps at ff.
- Lock within the 640 ns stretch goal: 612.5 ns at tt.
- Setup slack of the routed block: 0.14 ns at the slow Liberty corner.
- Clock insertion less event path delay: 0.30 ns of 0.5 ns.
- Spread of the tb nets' capacitance: 0.74 of 1 fF.

DNL (0.72% of 10%) and INL (9.3% of 40%) sit at the counting floor of
20,000 hits a code. The model gives the same twelve codes as the
transistors at ss. Lock (under 0.62 us of 1.5 us), start delay (0.74 of
1 ns at ss), re-arm, bias start-up, active power (1.15 of 1.6 mW) and
power-down current (0.29 of 2 uA at ff) have wide margins.

Sign-off cost
-------------

One CI run (`.ci/run` on a clean clone) cost about 110 processor-minutes
in the run of 155d55a, 1723 s (29 minutes) of wall time with at most four
sign-off jobs at a time, within the 200 processor-minutes that CI allows.
Two earlier runs of the same benches and blocks on the same afternoon
cost about 160 (a1f94d7) and about 207 (66a2344): the machine's speed
varied by nearly a factor of two, so the budget is not reliably met. The
largest bench is the mismatch run, 20 draws at 1.2 to 1.7 minutes each,
then the channel bench at 8.9 to 9.5 processor-minutes a corner (23.5 at
most in the slowest run). The README's table lists every bench.

What is not met
---------------

Every row of the specification is met in the CI run of 155d55a, the two
stretch goals included, and signoff/pending holds no specification row.
It holds the processor-time budget of a CI run: of three runs of the same
benches, 155d55a took about 110 minutes, a1f94d7 about 160 and 66a2344
about 207, over the 200 allowed. What the figures leave out:

- The model times two latches in each mismatch draw, one standing for the
  16 START latches and one for the 16 STOP latches, so the spread between
  the latches of one group is left out. Timing all 32 would cost about 16
  times as much; by the sliding scale their spread reaches DNL only as a
  product of small width errors, estimated well under 0.1% LSB rms (an
  estimate, not run). The model takes each phase as passed for half a
  period from its boundary, and centres each latch's metastable window on
  its aperture.
- The jitter figures are estimates from .noise on one stage at its
  switching point; ngspice has no periodic noise analysis.
- The stretch lock goal is met at tt, ss and ff but not at the fast_high_rc
  crossing outside sign-off (720.4 ns, doc/crossings.rst).
- No wire estimate is simulated between the tb pins of dll_core and the 32
  latches; the placement notes above ask for short, equal routes.

Curves
------

.. figure:: lock_transient.png

   Lock from enable at tt: the control voltage and the tap-16 error
   (acquisition bench, extracted core, CI run of 155d55a).

.. figure:: conversion_errors.png

   The twelve conversions of the channel bench at tt, ss and ff, error
   after offset removal (extracted core, CI run of 155d55a).

.. figure:: linearity.png

   DNL and INL of the worst mismatch draw at ss (model on the draw's
   extracted phases, CI run of 155d55a).

.. figure:: dll_core_layout.png

   The drawn dll_core, 135 x 59 um.
