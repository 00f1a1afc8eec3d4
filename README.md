# Alkeda

Alkeda is a per-pixel photon-timing channel for linear SPAD arrays in SKY130. It measures the time from a SPAD avalanche (START) to the laser STOP and gives a 10-bit code with a 250 ps LSB over 256 ns, from a 250 MHz reference. A 7-bit count of reference periods gives the coarse time, and 16 phases of a delay-locked line give the fine time of START and of STOP. START and STOP are asynchronous to the clock, so each interval lands on a different part of the interpolator (the sliding scale) and its nonlinearity averages out.

The analog blocks and the loop's control logic are hand-written SPICE on the kit's devices. The delay-line core (dll_core) is drawn in Magic by a Tcl script from the kit's device generators and is simulated as its extraction in every bench. The conversion block is synthesisable SystemVerilog, mapped to sky130_fd_sc_hd.

```
 vddio 3.3 V                                        vdd 1.8 V
 SPAD ─anode─► front_end ─start─► start_gate ──start_clk──► 16 sa_latch ──┐
 (bench)       quench, reset,      (first START              ▲            │ start_q
               sense, shift         of a frame)              │ tb0..tb15  ▼
 stop ───────► stop_buffer ───────────stop_clk──► 16 sa_latch ─── stop_q ─► conversion ─► code, valid,
 clk_ref ────► clock_buffer ─► dll_core ─────────────────────┘  clk0,clk8 ─► (RTL)         overflow
                               line, tap buffers, replica,        ▲
                               detector, pump ◄─ dll_control ─ locked
                               loop_filter (MIM)
 enable ─────► bias_gen (beta multiplier, start-up) ─► front-end current
```

## Results

Each figure names its run, `signoff sim signoff/alkeda.toml BENCH --corner CORNER` (or `signoff/dll_core.toml` for the line). dll_core is simulated as its Magic extraction, capacitance only, in every bench that lists it; every other block is its hand-written schematic with junction areas and estimated wire loads. The channel bench holds dll_control in its locked state: it starts locked, the state's clock is stopped once locked, so only the pump gates (the same subcircuit) and the early inverter are simulated, with the input charge of the rest of the block as pin capacitors (benches/dll_control_locked.spice). The logic is RTL behind bridges that carry the routed block's delays, or its synthesised netlist on the kit's cell transistors in the power benches. tt is typical devices at 1.8 V, 3.3 V and 27 C; ss is slow devices at 1.7 V, 3.0 V and -20 C with high R and C; ff is fast devices at 1.9 V, 3.6 V and 85 C with low R and C. The logic's slow and fast Liberty corners are ss at 1.60 V and -40 C and ff at 1.95 V and -40 C. The figures come from one whole CI run on a clean clone of commit 155d55a (1723 s of wall time; SIGNOFF PASS for alkeda and for dll_core; 296 tests passed, 0 failed). Two earlier whole CI runs, on a1f94d7 and 66a2344, whose benches and blocks are the same, gave every figure the same. signoff/pending holds no specification row and no part; it lists the processor-time budget, which one of the three CI runs exceeded (see CPU time). doc/datasheet.rst gives the same figures with their margins.

The edge of phase k is its edge as the latches see it. Each latch compares tb k with its complement tb k+8, so that edge is where the pair crosses, and the phase-error rows of the channel and dll_mismatch benches are taken there; the benches print the taps' own crossings of vdd/2 beside them (tap_edge_error_ps). The line bench of the drawn core takes the taps' own crossings.

| Figure | Limit | tt | ss | ff | From | Run |
|---|---|---|---|---|---|---|
| Twelve conversions, worst error after offset removal | 1 LSB | 0.66 LSB | 0.70 LSB | 0.74 LSB | extracted core | channel |
| Phase-edge error over the run, conversions included (taps' own crossings) | 60 ps | 21.7 ps (35.6) | 17.0 ps (43.6) | 21.7 ps (35.2) | extracted core | channel |
| Model against transistors, the twelve codes | 0.5 LSB rms | | 0 LSB rms | | model, extracted core | channel |
| Phase error with mismatch, 20 draws, each at its own locked control (taps' own crossings) | 60 ps | | 9.8 to 45.0 ps (23.3 to 53.8) | | extracted core | dll_mismatch |
| DNL, worst of the 20 draws | 10% LSB rms (stretch 6%) | | 0.72% (best draw 0.69%) | | model on extracted phases | dll_mismatch |
| INL, worst of the 20 draws | 40% LSB rms | | 9.33% (best draw 8.95%) | | model on extracted phases | dll_mismatch |
| Lock time from enable out of power-down (tap 16 within 25 ps) | 1.5 us (stretch 640 ns) | 612.5 ns | 532.5 ns | 596.4 ns | extracted core | acquisition |
| Tap-16 error over the 32 periods after locked rises | 25 ps | 14.7 ps | 13.8 ps | 19.5 ps | extracted core | acquisition |
| Lock from enable after a supply ramp | 1.5 us | 612.5 ns | | | extracted core | acquisition_ramp |
| Harmonic start: restarts / lock time | 1 or more / 1.5 us | 1 / 568.5 ns | | | extracted core | harmonic |
| Tap delays, latch input stage against whole latches | 1 ps | 0.015 ps | 0.011 ps | | extracted core | load_check |
| Avalanche to START at the latches | 1 ns | 0.585 ns | 0.735 ns | 0.496 ns | schematic | front_end |
| SPAD re-armed to 90% | 50 ns | 24.2 ns | 28.7 ns | 21.2 ns | schematic | front_end |
| Avalanche 20 ns before frame passed | 0 | 0 | 0 | 0 | schematic | front_end |
| Bias start-up from enable / from a supply ramp | 250 ns | 37.3 / 28.5 ns | 45.3 / 41.0 ns | 31.2 / 18.6 ns | schematic | bias |
| Active power over a full-scale conversion, both rails | 1.6 mW | 1.152 mW | | | extracted core, cell transistors | power |
| Power-down current, both rails | 2 uA | 0.031 uA | 0.028 uA | 0.291 uA | extracted core, cell transistors | power_down |
| Line alone on the drawn core, phase-edge error | 60 ps | 11.6 ps | 20.6 ps | 13.1 ps | extracted core | line (dll_core) |
| Spread of the tap / tb nets' extracted capacitance | 0.3 / 1 fF | 0.001 / 0.74 fF | 0.001 / 0.74 fF | 0.001 / 0.74 fF | extracted core | line (dll_core) |
| Tap jitter, one stage / tap 16 (estimate from .noise) | none | 1.14 / 4.6 ps | 0.97 / 3.9 ps | 0.96 / 3.8 ps | estimate, extracted core | line (dll_core) |
| Conversion block against the model, failed frames (11,112 frames) | 0 | 0 | | | RTL | logic |
| Unknown outputs after reset | 0 | 0 | | | RTL | logic |
| Setup / hold slack, worst of the slow and fast Liberty corners, 5% derate | 0 ns | 0.137 / 0.110 ns | | | routed block | flow |
| Violations after detailed routing | 0 | 0 | | | routed block | flow |
| Clock insertion less event path delay, worst at any timing corner | 0.5 ns either way | -0.30 ns | | | routed block | flow |

The channel bench starts locked and prints the tap-16 error at each of its twelve STARTs (14.6, 15.5, 12.8 ps at tt, ss and ff at worst, checked under 25 ps) with the monitor high. Over all its settled periods, conversions included, the tap-16 error reaches 23.3, 17.2 and 26.8 ps (printed, not a row). The acquisition bench prints the coarse pump step per period during acquisition (4.4 to 26.3 ps at tt, 4.0 to 12.3 ps at ss, 3.9 to 35.0 ps at ff) and the fine step once locked (5.0, 2.1 and 6.9 ps). The specification's stretch goals were tried once every row held: DNL is 0.72% at worst, within 6%, and a 5.8 pF loop filter, in place of 8 pF, brings the lock from power-down within 640 ns at tt, ss and ff (the design notes give both tries); at the fast_high_rc crossing, outside sign-off, it takes 720.4 ns (doc/crossings.rst). The mismatch draws are not those of earlier runs: the extraction numbers its devices afresh whenever the drawing changes, so each device draws a different deviation. The four planted faults were all caught: in the channel configuration the bias start-up clamp on the wrong enable polarity (bias_startup) and a late marker for fine codes 12 to 15 in the logic (logic_bench), and in dll_core a missing via (LVS) and tb16's dummy latch inputs five times too wide (line_phase_error, 84.4, 104.4 and 80.9 ps at tt, ss and ff).

### Linearity

The real-number model (model/alkeda_model_pkg.sv) forms the code as the conversion block does, from phase edges, START and STOP path delays, latch offsets, a metastable window and tap jitter that each bench measures in its own run at its own corner. The phase edges are the boundaries that the latches see: the latch of phase k compares tb k with tb k+8, so its boundary is where that pair crosses. A latch's offset is minus its aperture, the time from its clock's crossing of half to the latest pair crossing that it still reads as passed, found by bisection on a copy of the latch driven with the run's own clock edge and pair shapes; its metastable window is the span of pair delays around the aperture for which x and y are not yet half a supply apart 0.95 ns after the clock. The channel bench at ss times one latch on each latch clock (the run has no mismatch, so all 16 on a clock are alike). dll_mismatch times two latches on each draw, each its own mismatch draw, one for the 16 START latches and one for the 16 STOP latches; the spread between the 16 latches of one group is left out (see the design notes for why and for its estimated effect). The model takes phase k as passed for half a period from its boundary. The tap jitter is the estimate from .noise, k stages' worth for phase k, in both benches. dll_mismatch runs its code density on every draw (Verilator, build/model/code_density). Every hit comes from a fixed-seed generator: START uniformly over one clock period, and the interval between the START and STOP latch clocks uniformly from zero to 1024 LSB, 20,480,000 hits in all, or 20,000 per code on average. DNL and INL are taken over codes 1 to 1022. Code 0 gets about half the hits of a full code, because an interval under one LSB reaches it from one side only, and code 1023 can lose hits to overflow where a phase or latch error moves its upper edge past the end of the spread. DNL is each kept code's count over their mean, less one, and INL is its running sum from code 1, so it ends at zero. With 20,000 hits a code the counting floor is about 0.7% DNL rms and 9% INL rms.

### CPU time

Processor time of the CI run of 155d55a on this machine (8 cores, at most four sign-off jobs at a time), as each command bench printed it (cpu_s), or for a deck the elapsed time that ngspice reported, which bounds its processor time. The channel bench runs its twelve conversions as two ngspice sessions in parallel, so its largest single ngspice run is about half of its figure.

| Bench | Runs (processor-minutes) | Processor time | Largest run |
|---|---|---|---|
| dll_mismatch | 20 draws at ss, 1.2 to 1.7 each | 28.6 min | 1.7 min |
| channel | tt 8.9, ss 9.4, ff 9.5 | 27.9 min | 9.5 min (two sessions of about 5) |
| acquisition | tt 3.7, ss 3.4, ff 3.4 | 10.6 min | 3.7 min |
| power | tt 10.5 | 10.5 min | 10.5 min |
| power_down | tt 1.6, ss 1.9, ff 1.5 | 5.0 min | 1.9 min |
| acquisition_ramp | tt 4.2 | 4.2 min | 4.2 min |
| fault tap16_dummy_width (line) | tt 1.2, ss 1.5, ff 1.3 | 4.0 min | 1.5 min |
| line (dll_core), with the jitter estimate | tt 1.2, ss 1.2, ff 1.2 | 3.6 min | 1.2 min |
| harmonic | tt 3.6 | 3.6 min | 3.6 min |
| flow | tt 3.1 | 3.1 min | 3.1 min |
| front_end | tt 0.6, ss 0.7, ff 0.5 | 1.8 min | 0.7 min |
| load_check | tt 0.9, ss 0.9 | 1.8 min | 0.9 min |
| logic | tt 0.3 | 0.3 min | 0.3 min |
| fault marker_late_quadrant (logic) | tt 0.3 | 0.3 min | 0.3 min |
| bias | tt, ss and ff, under 0.02 each | under 0.1 min | under 0.02 min |
| fault startup_clamp_polarity (bias) | tt, ss and ff, under 0.02 each | under 0.1 min | under 0.02 min |
| fault tb4_via_missing (LVS), DRC, LVS, extraction, build (logic, model, layout) and tests | | not timed, taken as 5 min | |
| Sum | | about 110 min, 105.3 of it timed | |

`.ci/run` took 1723 s (29 minutes) of wall time on this machine. The sum is within the 200 processor-minutes of the plan's CPU budget in this run, and the largest run, the channel bench at ff with its control search and its two sessions, is 9.5 processor-minutes. **The budget is not reliably met on this machine.** Three whole CI runs of the same benches and blocks, on the same afternoon and with nothing else of the project running, took about 160 (a1f94d7, 2372 s), about 207 (66a2344, 3058 s) and about 110 (155d55a, 1723 s) processor-minutes, every bench slower or faster together; a fixed .noise deck timed alone took 6.4 s at one time and 6.9 to 7.5 s at another. In the slowest run the largest run was the channel bench at ff at 23.5 processor-minutes, within the 30 allowed, and the sum was over 200. The item stays on signoff/pending. In two single runs at ss, holding dll_control in its locked state took the channel bench from 28.6 to 21.7 processor-minutes. A mismatch draw costs 1.2 to 3.1 processor-minutes over the three runs, against the 1.5 aimed at: each draw runs the control search and the line (about half of it), then times two latches with their metastable windows (an aperture deck of 26 short transients), runs the jitter estimate's .noise and draws jitter in its code density.

## Commands

The sign-off command `signoff` is a tool that the project needs: it comes with the machine, and it judges the benches against the specification's limits (signoff/alkeda.limits.toml and signoff/dll_core.limits.toml, equal copies of the locked limits, included from signoff/alkeda.toml and signoff/dll_core.toml). Its last line is the verdict, and only SIGNOFF PASS is signed off. In the CI run of 155d55a both configurations ended in SIGNOFF PASS, and signoff/pending holds no specification row.

The main job, which builds the logic and draws dll_core from source and runs the whole sign-off of both configurations:

    make signoff

The tests (the measurements, and the RTL and netlist of the conversion block), ending with a line 'N passed, N failed':

    make test

`.ci/run` does both on a clean clone. The other tools are the machine's: ngspice 45, Icarus Verilog 13, Verilator 5 (the model's code-density run), Yosys, OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME (the conversion block's flow), Magic, Tcl 8.6 and the sky130A kit in $PDK_ROOT.

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (doc/crossings.rst), `make layout_png` draws doc/dll_core_layout.png again (KLayout's Python module in $PYTHON_EXE), `make plots` draws the datasheet's other curves with gnuplot from the run folders that a whole sign-off run leaves in build/signoff/alkeda/spec, and `make flow` runs the conversion block's flow and rewrites benches/lib/routed_delays.tcl.

## Blocks

| Block | File | Function |
|---|---|---|
| bias_gen | spice/bias_gen.spice | Beta multiplier (res_high_po) with start-up and power-down, 10 uA to the front end |
| front_end | spice/front_end.spice | Passive quench, active reset after a 23 ns hold-off, SPAD-off switch, 3.3 V sensing inverter and thick-oxide level shift to a 1.8 V start |
| start_gate | spice/start_gate.spice | First START of a frame only, armed once START is low while frame is high; drives the 16 start latch clocks with a 1 ns evaluate pulse |
| stop_buffer | spice/stop_buffer.spice | First STOP of a frame; drives the 16 stop latch clocks with a 1 ns evaluate pulse |
| clock_buffer | spice/clock_buffer.spice | Reference input, gated at its first stage in power-down |
| dll_core | spice/dll_core.spice, scripts/draw_dll_core.tcl | 18 current-starved stages with a dummy stage at each end of the row, two buffers on every tap, 1:4 replica bias, bang-bang detector cleared while disabled, tap-11 monitor raced against tap 12, and a pump whose currents are copies of the replica current. The pump runs for the whole period during acquisition and for one phase step (a sixteenth) once fine. Drawn by the script (doc/dll_core_layout.png), 135 x 58 um |
| loop_filter | spice/loop_filter.spice | 5.8 pF cap_mim_m3_1 and its clamp to vdd |
| dll_control | spice/dll_control.spice | Force, coarse and fine acquisition with four agreeing decisions, locked after eight fine periods that follow a sign change each way, restart when the monitor disagrees; 346 hand-written transistors (static flip-flops cleared by enable, a latch clock gate), clock stopped once locked |
| sa_latch | spice/sa_latch.spice | StrongARM latch with a set-reset output, clocked by the 1 ns evaluate pulse that start_gate or stop_buffer forms once for its 16 latches; the latch of phase k compares tb k with its complement, tb k+8 |
| alkeda_channel | spice/alkeda_channel.spice | Top level, wiring only |
| conversion | rtl/*.sv, spice/conversion.spice, flow/ | Synchronisers, 7-bit count, bubble correction and code; spice/conversion.spice is its netlist on kit cells (190 cells), generated by scripts/synth_conversion.tcl. scripts/flow_conversion.tcl runs the kit's stock OpenROAD flow on it (flow/config.mk, flow/constraint.sdc) and writes the routed delays that the channel bench's bridges take (benches/lib/routed_delays.tcl, generated) |
| model | model/*.sv | Real-number model of the channel: phase edges, path delays, latch offsets and jitter in, the conversion block's code out; the code-density run (Verilator) and the event-code run that the benches call |

## Ports

| Port | Dir | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V core (1.7 to 1.9 V) |
| vddio | supply | 3.3 V front end (3.0 to 3.6 V), also the SPAD excess bias |
| anode | inout | SPAD anode; the cathode sits at 22 V + vddio off chip |
| clk_ref | in | 250 MHz reference |
| stop | in | Laser STOP, one per frame |
| enable | in | Low powers the channel down |
| frame | in | High accepts one conversion; its rising edge clears the last result. A START is accepted from about 21 ns after frame rises |
| code[9:0], valid, overflow | out | Result, ready within 20 ns of STOP (about 14 ns) and held until frame rises again |
| locked | out | The delay-locked line has finished acquisition and the monitor agrees |

