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

Every figure below comes from the **schematic** (hand-written netlists with junction areas and estimated wire loads, the logic as RTL behind bridges or as its synthesised netlist on the kit's cell transistors), never from a drawn or extracted layout: nothing is drawn yet. Each names its run, `signoff sim signoff/alkeda.toml BENCH --corner CORNER`; tt is typical devices at 1.8 V, 3.3 V and 27 C; ss is slow devices at 1.7 V, 3.0 V and -20 C; ff is fast devices at 1.9 V, 3.6 V and 85 C. Rows not met, and parts not built yet, are in signoff/pending.

| Figure | Limit | tt | ss | ff | Run (schematic) |
|---|---|---|---|---|---|
| Twelve conversions, worst error after offset removal | 1 LSB | 0.68 LSB | 0.54 LSB | 0.78 LSB | channel |
| Phase-edge error from locked rising, conversions included | 60 ps | 18.9 ps | 22.8 ps | 20.4 ps | channel |
| Lock time from enable (tap 16 within 25 ps) | 1.5 us | 859.5 ns | 735.6 ns | 819.5 ns | channel |
| Tap-16 error over the 8 periods after locked rises | 25 ps | 7.8 ps | 3.8 ps | 6.3 ps | channel |
| Relock after power-down with the detector holding early | 1.5 us | 859.5 ns | | | relock |
| Harmonic start: restarts / lock time | 1 or more / 1.5 us | 1 / 769.5 ns | | | harmonic |
| Avalanche to START at the latches | 1 ns | 0.585 ns | 0.735 ns | 0.496 ns | front_end |
| SPAD re-armed to 90% | 50 ns | 24.2 ns | 28.7 ns | 21.2 ns | front_end |
| Avalanche 20 ns before frame passed | 0 | 0 | 0 | 0 | front_end |
| Bias start-up from enable / from a supply ramp | 250 ns | 37.5 / 28.5 ns | 45.1 / 41.0 ns | 31.2 / 18.6 ns | bias |
| Active power, both rails | 1.6 mW | 0.846 mW | | | power |
| Power-down current, both rails | 2 uA | 0.041 uA | 0.027 uA | **2.05 uA, not met** | power_down |
| Phase error with mismatch, 20 draws | 60 ps | 8.1 ps (nominal, no draw) | **34 to 75 ps, 5 draws over, not met** | | dll_mismatch |

The channel bench also prints when locked rises (966.3, 934.7 and 910.1 ns after enable at tt, ss and ff), the settled tap-16 error over the conversions (12.3, 11.2 and 14.7 ps), the coarse pump step per period during acquisition (3.2 to 23.5 ps at tt, 3.4 to 12.2 ps at ss, 3.2 to 31.1 ps at ff) and the fine step once locked (2.0, 0.9 and 2.5 ps). The specification's stretch goal for the lock time, 640 ns, is not reached at any corner.

### CPU time

One core of this machine, one ngspice thread, as each bench printed (cpu_s) or as ngspice reported. Runs over 20 minutes are findings of their own: the channel, power, relock and harmonic benches are all over, and the slow and fast channel runs take as long again each.

| Bench | CPU at tt |
|---|---|
| channel | 67 min (3995 s) (ss 64 min, ff 67 min) |
| power (search and frames) | 59 min (3567 s) |
| harmonic | 26 min (1553 s) |
| relock | 22 min (1318 s) |
| dll_mismatch | 5.8 min nominal (350 s); 6.3 to 7.2 min a draw at ss (378 to 430 s) |
| power_down | 2.3 min |
| front_end | 1.2 min (68 s of analysis) |
| bias | 0.7 min (41 s) |

## Commands

The sign-off command `signoff` is a tool that the project needs: it comes with the machine, and it judges the benches against the specification's limits (signoff/alkeda.limits.toml, an equal copy of the locked limits, included from signoff/alkeda.toml). Its last line is the verdict, and only SIGNOFF PASS is signed off. Today a whole run ends in SIGNOFF OPEN: what fails is all on signoff/pending.

The main job, which builds the logic from source and runs the whole sign-off (about an hour and a half on 8 cores):

    make signoff

The tests (the measurements, and the RTL and netlist of the conversion block), ending with a line 'N passed, N failed':

    make test

`.ci/run` does both on a clean clone. The other tools are the machine's: ngspice 45, Icarus Verilog 13, Yosys, Tcl 8.6 and the sky130A kit in $PDK_ROOT.

## Blocks

| Block | File | Function |
|---|---|---|
| bias_gen | spice/bias_gen.spice | Beta multiplier (res_high_po) with start-up and power-down, 10 uA to the front end, vdd/2 reference for the latches |
| front_end | spice/front_end.spice | Passive quench, active reset after a 23 ns hold-off, SPAD-off switch, 3.3 V sensing inverter and thick-oxide level shift to a 1.8 V start |
| start_gate | spice/start_gate.spice | First START of a frame only, armed once START is low while frame is high; drives the 16 start latch clocks with a 1 ns evaluate pulse |
| stop_buffer | spice/stop_buffer.spice | First STOP of a frame; drives the 16 stop latch clocks with a 1 ns evaluate pulse |
| clock_buffer | spice/clock_buffer.spice | Reference input, gated at its first stage in power-down |
| dll_core | spice/dll_core.spice, scripts/draw_dll_core.tcl | 18 current-starved stages with a dummy stage at each end of the row, two buffers on every tap, 1:4 replica bias, bang-bang detector cleared while disabled, tap-12 monitor, and a pump whose currents are copies of the replica current. The pump runs for the whole period during acquisition and for one phase step (a sixteenth) once fine. Drawn by the script (doc/dll_core_layout.png), 135 x 58 um |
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

