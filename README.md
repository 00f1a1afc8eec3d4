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
 enable ─────► bias_gen (beta multiplier, start-up) ─► front-end current, vref
```

## Results

Each figure names its run, `signoff sim signoff/alkeda.toml BENCH --corner CORNER` (or `signoff/dll_core.toml` for the line). dll_core is simulated as its Magic extraction, capacitance only, in every bench that lists it; every other block is its hand-written schematic with junction areas and estimated wire loads, and the logic is RTL behind bridges or its synthesised netlist on the kit's cell transistors. tt is typical devices at 1.8 V, 3.3 V and 27 C; ss is slow devices at 1.7 V, 3.0 V and -20 C with high R and C; ff is fast devices at 1.9 V, 3.6 V and 85 C with low R and C. The figures come from one whole CI run on a clean clone (@CIRUN@). Rows not met, and parts not built yet, are in signoff/pending.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
@RESULTS@

The channel bench starts locked and prints the tap-16 error at each of its twelve STARTs (@TAP16START@ at worst, checked under 25 ps) with the monitor high. The acquisition bench prints the coarse pump step per period during acquisition (@COARSE@) and the fine step once locked (@FINE@). The specification's stretch goal for the lock time, 640 ns, is not reached at any corner.

### CPU time

Processor time of one CI run on this machine (@CORES@ cores, at most four sign-off jobs at a time), as each command bench printed it (cpu_s) or as ngspice reported it for a deck, summed over corners and samples. The channel bench runs its twelve conversions as two ngspice sessions in parallel, so its largest single run is about half its figure.

| Bench | Runs | Processor time | Largest run |
|---|---|---|---|
@CPU@

`.ci/run` took @WALL@ of wall time on this machine.

## Commands

The sign-off command `signoff` is a tool that the project needs: it comes with the machine, and it judges the benches against the specification's limits (signoff/alkeda.limits.toml, an equal copy of the locked limits, included from signoff/alkeda.toml). Its last line is the verdict, and only SIGNOFF PASS is signed off. Today a whole run ends in SIGNOFF OPEN: what fails is all on signoff/pending.

The main job, which builds the logic and draws dll_core from source and runs the whole sign-off (signoff/alkeda.toml, then signoff/dll_core.toml for the drawn core):

    make signoff

The tests (the measurements, and the RTL and netlist of the conversion block), ending with a line 'N passed, N failed':

    make test

`.ci/run` does both on a clean clone. The other tools are the machine's: ngspice 45, Icarus Verilog 13, Yosys, Magic, Tcl 8.6 and the sky130A kit in $PDK_ROOT.

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (doc/crossings.rst), and `make layout_png` redraws doc/dll_core_layout.png.

## Blocks

| Block | File | Function |
|---|---|---|
| bias_gen | spice/bias_gen.spice | Beta multiplier (res_high_po) with start-up and power-down, 10 uA to the front end, vdd/2 reference for the latches |
| front_end | spice/front_end.spice | Passive quench, active reset after a 23 ns hold-off, SPAD-off switch, 3.3 V sensing inverter and thick-oxide level shift to a 1.8 V start |
| start_gate | spice/start_gate.spice | First START of a frame only, armed once START is low while frame is high; drives the 16 start latch clocks with a 1 ns evaluate pulse |
| stop_buffer | spice/stop_buffer.spice | First STOP of a frame; drives the 16 stop latch clocks with a 1 ns evaluate pulse |
| clock_buffer | spice/clock_buffer.spice | Reference input, gated at its first stage in power-down |
| dll_core | spice/dll_core.spice, scripts/draw_dll_core.tcl | 18 current-starved stages with a dummy stage at each end of the row, two buffers on every tap, 1:4 replica bias, bang-bang detector cleared while disabled, tap-10 monitor, and a pump whose currents are copies of the replica current. The pump runs for the whole period during acquisition and for one phase step (a sixteenth) once fine. Drawn by the script (doc/dll_core_layout.png), 135 x 58 um |
| loop_filter | spice/loop_filter.spice | 8 pF cap_mim_m3_1 and its clamp to vdd |
| dll_control | spice/dll_control.spice | Force, coarse and fine acquisition with four agreeing decisions, locked after eight fine periods that follow a sign change each way, restart when the monitor disagrees; 346 hand-written transistors (static flip-flops cleared by enable, a latch clock gate), clock stopped once locked |
| sa_latch | spice/sa_latch.spice | StrongARM latch with a set-reset output, clocked by the 1 ns evaluate pulse that start_gate or stop_buffer forms once for its 16 latches |
| alkeda_channel | spice/alkeda_channel.spice | Top level, wiring only |
| conversion | rtl/*.sv, spice/conversion.spice | Synchronisers, 7-bit count, bubble correction and code; spice/conversion.spice is its netlist on kit cells, generated by scripts/synth_conversion.tcl |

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

