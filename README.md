# Alkeda

Alkeda is a per-pixel photon-timing channel for linear SPAD arrays in SKY130. It measures the time from a SPAD avalanche (START) to the laser STOP and gives a 10-bit code with a 250 ps LSB over 256 ns, from a 250 MHz reference. A 7-bit count of reference periods gives the coarse time, and 16 phases of a delay-locked line give the fine time of START and of STOP. START and STOP are asynchronous to the clock, so each interval lands on a different part of the interpolator (the sliding scale) and its nonlinearity averages out.

The analog blocks and the loop's control logic are hand-written SPICE on the kit's devices. The delay-line core (dll_core) and the two sampler banks stacked on its tb edge (sampler_bank, 16 sampling latches each) are drawn in Magic by Tcl scripts from the kit's device generators, and the benches simulate their extractions. The conversion block is synthesisable SystemVerilog, mapped to sky130_fd_sc_hd.

```
 vddio 3.3 V                                        vdd 1.8 V
 SPAD ─anode─► front_end ─start─► start_gate ──start_clk──► sampler_bank ─┐
 (bench)       quench, reset,      (first START              ▲            │ start_q
               sense, shift         of a frame)              │ tb0..tb16  ▼
 stop ───────► stop_buffer ───────────stop_clk──► sampler_bank ── stop_q ─► conversion ─► code, valid,
 clk_ref ────► clock_buffer ─► dll_core ─────────────────────┘  clk0,clk8 ─► (RTL)         overflow
                               line, tap buffers, replica,        ▲
                               detector, pump ◄─ dll_control ─ locked
                               loop_filter (MIM)
 enable ─────► bias_gen (beta multiplier, start-up) ─► front-end current
```

## Results

Every figure comes from one whole CI run on a clean clone of commit 028c342 (`.ci/run` with an empty HOME, about 1880 s of wall time on 8 cores), which ended in SIGNOFF PASS for alkeda, dll_core and sampler_bank, with 397 tests passed and 0 failed. The From column says what each bench simulates. "Extracted core and banks" is the Magic extraction, capacitance only, of dll_core and of the two sampler banks stacked on it. "Bank wiring" is the latches' input stage on every tb net with that net's extracted bank wiring beside it, where no latch fires. Every other block is its hand-written schematic with junction areas and estimated wire loads, and the logic is RTL behind bridges that carry the routed block's delays, or its netlist on the kit's cells in the power benches: the cells' extracted layouts in power, and the kit's plain cell netlists in power_down. tt is typical devices at 1.8 V, 3.3 V and 27 C, ss slow devices at 1.7 V, 3.0 V and -20 C with high R and C, and ff fast devices at 1.9 V, 3.6 V and 85 C with low R and C. Each figure's bench is `signoff sim signoff/CONFIG.toml BENCH --corner CORNER`, with CONFIG alkeda unless the Run column names dll_core or sampler_bank. doc/datasheet.rst gives the conditions, margins, linearity and processor time of every bench.

| Figure | Limit | tt | ss | ff | From | Run |
|---|---|---|---|---|---|---|
| Twelve conversions, worst error after offset removal | 1 LSB | 0.66 LSB | 0.78 LSB | 0.72 LSB | extracted core and banks | channel |
| Phase-edge error over the run, conversions included (taps' own crossings) | 60 ps | 16.4 ps (25.5) | 16.7 ps (25.8) | 19.8 ps (29.3) | extracted core and banks | channel |
| Model against transistors, the twelve codes | 0.5 LSB rms | | 0.29 LSB rms | | model, extracted core and banks | channel |
| Phase error with mismatch, 20 draws, each at its own locked control (taps' own crossings) | 60 ps | | 9.6 to 39.0 ps (21.0 to 53.3) | | extracted core, bank wiring | dll_mismatch |
| DNL, worst of the 20 draws | 10% LSB rms (stretch 6%) | | 0.72% (best draw 0.67%) | | model on extracted phases | dll_mismatch |
| INL, worst of the 20 draws | 40% LSB rms | | 9.57% (best draw 9.02%) | | model on extracted phases | dll_mismatch |
| Lock time from enable out of power-down (tap 16 within 25 ps) | 1.5 us (stretch 640 ns) | 628.6 ns | 572.6 ns | 604.5 ns | extracted core, bank wiring | acquisition |
| Tap-16 error over the 32 periods after locked rises | 25 ps | 18.7 ps | 17.5 ps | 24.1 ps | extracted core, bank wiring | acquisition |
| Lock from enable after a supply ramp | 1.5 us | 628.6 ns | | | extracted core, bank wiring | acquisition_ramp |
| Harmonic start: restarts / lock time | 1 or more / 1.5 us | 1 / 560.6 ns | | | extracted core, bank wiring | harmonic |
| Tap delays, input stage with bank wiring against the whole banks | 1 ps | 0.092 ps | 0.124 ps | | extracted core and banks | load_check |
| Spread of the tb nets' whole capacitance, core and two banks | 1 fF | 0.074 fF | 0.074 fF | | extracted core and banks | load_check |
| Avalanche to START at the latches | 1 ns | 0.615 ns | 0.771 ns | 0.521 ns | schematic, extracted bank | front_end |
| SPAD re-armed to 90% | 50 ns | 24.2 ns | 28.7 ns | 21.2 ns | schematic, ideal 10 uA bias in place of bias_gen | front_end |
| Avalanche 20 ns before frame passed | 0 | 0 | 0 | 0 | schematic, extracted bank | front_end |
| Bias start-up from enable / from a supply ramp | 250 ns | 37.3 / 28.5 ns | 45.3 / 41.0 ns | 31.2 / 18.6 ns | schematic | bias |
| Active power over a full-scale conversion, both rails | 1.6 mW | 1.542 mW | | | extracted core, banks and kit cells | power |
| Power-down current, both rails | 2 uA | 0.032 uA | 0.028 uA | 0.293 uA | extracted core and banks, plain kit cells | power_down |
| Line alone on the drawn core, phase-edge error | 60 ps | 9.8 ps | 18.6 ps | 13.4 ps | extracted core | line (dll_core) |
| Spread of the tap / tb nets' extracted capacitance, core alone | 0.3 / 1 fF | 0.001 / 0.001 fF | 0.001 / 0.001 fF | 0.001 / 0.001 fF | extracted core | line (dll_core) |
| Tap jitter, one stage / tap 16 (estimate from .noise) | none | 1.14 / 4.6 ps | 0.97 / 3.9 ps | 0.96 / 3.8 ps | estimate, extracted core | line (dll_core) |
| Spread of the 16 latches' apertures, one input pair and clock edge | 10 ps | 5 ps | 6 ps | 4 ps | extracted bank | apertures (sampler_bank) |
| Conversion block against the model, failed frames (11,112 frames) | 0 | 0 | | | RTL | logic |
| Unknown outputs after reset | 0 | 0 | | | RTL | logic |
| Setup / hold slack, worst of the slow and fast Liberty corners, 5% derate | 0 ns | 0.137 / 0.114 ns | | | routed block | flow |
| Violations after detailed routing | 0 | 0 | | | routed block | flow |
| Clock insertion less event path delay, worst at any timing corner | 0.5 ns either way | -0.36 ns | | | routed block | flow |

The aperture spread is a sweep of 1 ps steps, so it is known to about 1 ps. dll_core, sa_latch and sampler_bank pass DRC and LVS. The five planted faults were all caught: the bias start-up clamp on the wrong enable polarity (bias_startup), a late marker for fine codes 12 to 15 in the logic (logic_bench), the banks' tb16 dummy inputs five times too wide (input_stage_load, 51.9 and 53.5 ps at tt and ss), a missing via on tb4 in the core (LVS), and a missing clock via to one latch of the bank (LVS). One CI run cost about 113 processor-minutes in all, within the 200 allowed, and no run took more than 14.2.

## Commands

The sign-off command `signoff` is a tool that the project needs. It comes with the machine and judges the benches against the limits in signoff/alkeda.limits.toml and signoff/dll_core.limits.toml (equal copies of the locked limits, included from signoff/alkeda.toml and signoff/dll_core.toml) and against the bank's own row in signoff/sampler_bank.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/pending lists what is not met yet.

The main job builds the logic, the model and the three layouts from source and runs the whole sign-off of every configuration:

    make signoff

The tests (the measurements, the model, and the RTL and netlist of the conversion block) end with a line 'N passed, N failed':

    make test

`.ci/run` does both on a clean clone. The other tools are the machine's: ngspice 45, Icarus Verilog 13, Verilator 5 (the model's code-density run), Yosys, OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME (the conversion block's flow), Magic, KLayout's Python module in $PYTHON_EXE, Tcl 8.6 and the sky130A kit in $PDK_ROOT.

Outside CI:

| Command | What it does |
|---|---|
| `make crossings` | The shortest bench of each block at the crossings of the specification's ranges (doc/crossings.rst) |
| `make layout_png`, `make bank_png` | doc/dll_core_layout.png, and doc/bank_stack_layout.png of the core with its two banks |
| `make plots` | The datasheet's curves from the run folders that a whole sign-off leaves in build/signoff/alkeda/spec |
| `make linearity_long` | The model's code density of the worst mismatch draw of a sign-off run at 1,000,000 hits a code and as the reference paper measured it (doc/linearity_long.png) |
| `make flow` | The conversion block's flow, which rewrites benches/lib/routed_delays.tcl |

`make plots` and `make linearity_long` draw with gnuplot, which a fresh machine lacks, so install Debian's package first with `apt-get install gnuplot-nox`; without it both targets stop and say so.

## Blocks

| Block | File | Function |
|---|---|---|
| bias_gen | spice/bias_gen.spice | Beta multiplier (res_high_po) with start-up and power-down, 10 uA to the front end |
| front_end | spice/front_end.spice | Passive quench, active reset after a hold-off set by the bias current (23 ns at 10 uA), SPAD-off switch, 3.3 V sensing inverter and thick-oxide level shift to a 1.8 V start |
| start_gate | spice/start_gate.spice | First START of a frame only, armed once START is low while frame is high; drives the START bank's latch clock with a 1 ns evaluate pulse |
| stop_buffer | spice/stop_buffer.spice | First STOP of a frame; drives the STOP bank's latch clock with a 1 ns evaluate pulse |
| clock_buffer | spice/clock_buffer.spice | Reference input, gated at its first stage in power-down |
| dll_core | spice/dll_core.spice, scripts/draw_dll_core.tcl | 18 current-starved stages with a dummy stage at each end of the row, two buffers on every tap, 1:4 replica bias, bang-bang detector cleared while disabled, tap-11 monitor raced against tap 12, and a pump whose currents are copies of the replica current. The pump runs for the whole period during acquisition and for one phase step (a sixteenth) once fine. tb0 to tb16 leave its top edge at a 6.45 um pitch. Drawn by the script (doc/dll_core_layout.png), 135 x 58 um |
| loop_filter | spice/loop_filter.spice | 5.8 pF cap_mim_m3_1 and its clamp to vdd (0.18 um, off while enabled) |
| dll_control | spice/dll_control.spice | Force, coarse and fine acquisition with four agreeing decisions, locked after eight fine periods that follow a sign change each way, restart when the monitor disagrees; 346 hand-written transistors (static flip-flops cleared by enable, a latch clock gate), clock stopped once locked |
| sa_latch | spice/sa_latch.spice | StrongARM latch with a set-reset output, clocked by the 1 ns evaluate pulse that start_gate or stop_buffer forms once for its bank; the latch of phase k compares tb k with its complement, tb k+8. Drawn as a cell of its own, 92 um2 |
| sampler_bank | spice/sampler_bank.spice, scripts/draw_sampler_bank.tcl | 16 sa_latch on one latch clock, with the 17 tb nets crossing it as shielded feed-through columns and two dummy latch inputs on tb16. Two are stacked on the core's tb edge, START first (doc/bank_stack_layout.png), 118.5 x 41.6 um each. scripts/draw_lib.tcl holds the drawing primitives that both layout scripts share |
| alkeda_channel | spice/alkeda_channel.spice | Top level, wiring only |
| conversion | rtl/*.sv, spice/conversion.spice, flow/ | Synchronisers, 7-bit count, bubble correction and code, with each group of registers on a clock gate of its own that opens only at the edges where the group can change; spice/conversion.spice is the synthesised netlist before clock-tree synthesis and hold buffering (206 kit cells), generated by scripts/synth_conversion.tcl. It serves the power benches. Its clock timing is not the routed block's, so the channel bench converts with the routed block's delays and not with this netlist. scripts/flow_conversion.tcl runs the kit's stock OpenROAD flow on it (flow/config.mk, flow/constraint.sdc) and writes the routed delays that the channel bench's bridges take (benches/lib/routed_delays.tcl, generated) |
| model | model/*.sv | Real-number model of the channel: phase edges, path delays, latch offsets and jitter in, the conversion block's code out; the code-density run (Verilator) and the event-code run that the benches call |
