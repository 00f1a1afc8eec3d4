// Real-number model of the channel's conversion, from event times to the code.
`timescale 1ns / 1ps

package alkeda_model_pkg;

  localparam int PHASES = 16;
  localparam int CODE_NONE = -1;  // no result: STOP before START
  localparam int CODE_OVERFLOW = 1024;  // START seen, code above 1023

  // RANDOM DRAWS
  // Splitmix64, so that Icarus and Verilator give the same sequence from the
  // same seed.
  class alkeda_random;
    longint unsigned state;

    function new(longint unsigned seed = 64'd20261221);
      state = seed;
    endfunction

    function longint unsigned next();
      longint unsigned z;
      state = state + 64'h9E3779B97F4A7C15;
      z = state;
      z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
      z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
      return z ^ (z >> 31);
    endfunction

    // Uniform on [0, 1)
    function real uniform();
      return real'(next() >> 11) / 9007199254740992.0;
    endfunction

    function bit coin();
      return next() >= 64'h8000000000000000;
    endfunction

    // Gaussian, zero mean and unit sigma (Box-Muller)
    function real normal();
      real u1, u2;
      u1 = 1.0 - uniform();
      u2 = uniform();
      return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction
  endclass

  // Distance from a phase's age (time since its rising edge, within a
  // period) to the nearer of its two edges
  function automatic real distance_to_edge(input real age, input real period);
    real distance;
    distance = age;
    if (period - age < distance) distance = period - age;
    if (age > period / 2.0 && age - period / 2.0 < distance) distance = age - period / 2.0;
    if (age <= period / 2.0 && period / 2.0 - age < distance) distance = period / 2.0 - age;
    return distance;
  endfunction

  // FINE CODE
  // The decoder of the conversion block: the quadrant from phases 0, 4, 8
  // and 12, then the position in it, each after a 3-input majority. For a
  // clean run or a single bubble this is the 1-to-0 boundary of the
  // majority-filtered circular code.
  function automatic logic majority(input logic a, input logic b, input logic c);
    return (a & b) | (b & c) | (a & c);
  endfunction

  function automatic int fine_code(input logic [PHASES-1:0] sample);
    logic [3:0] quadrant_phase, head;
    logic [1:0] quadrant;
    logic [16:0] ring;  // sample 0 repeated above sample 15
    logic [4:0] window;  // samples 4Q to 4Q+4
    logic [3:1] inner;  // filtered samples 4Q+1 to 4Q+3
    for (int q = 0; q < 4; q++)
      quadrant_phase[q] = majority(sample[(4*q+15)%16], sample[4*q], sample[4*q+1]);
    for (int q = 0; q < 4; q++) head[q] = quadrant_phase[q] & ~quadrant_phase[(q+1)%4];
    quadrant = {head[2] | head[3], head[1] | head[3]};
    ring = {sample[0], sample};
    for (int i = 0; i < 5; i++) window[i] = ring[4*int'(quadrant)+i];
    for (int i = 1; i < 4; i++) inner[i] = majority(window[i-1], window[i], window[i+1]);
    return int'({quadrant, inner[2], (inner[1] & ~inner[2]) | inner[3]});
  endfunction

  // PARAMETERS
  // Times in ns. A class stands in for a struct because Icarus has no
  // unpacked structs, and Icarus has no array properties either, so there the
  // per-phase values are kept as the bits of their reals in one vector.
  // Under Verilator they are a real array, which the code-density run needs
  // for speed.
  localparam int EDGE_TIME = 0;
  localparam int START_OFFSET = PHASES;
  localparam int STOP_OFFSET = 2 * PHASES;
  localparam int JITTER = 3 * PHASES;
  localparam int SLOTS = 4 * PHASES;

  class alkeda_params;
    real period;
    real start_delay;  // trigger to the START latch clocks
    real stop_delay;  // STOP input to the STOP latch clocks
    real clock_offset;  // clock insertion delay less event path delay at the logic
    real metastable_window;  // full width around an edge where a latch decides at random
    alkeda_random random;
`ifdef VERILATOR
    local real slots[SLOTS];

    local function real get(input int slot);
      return slots[slot];
    endfunction

    local function void put(input int slot, input real value);
      slots[slot] = value;
    endfunction
`else
    local logic [64*SLOTS-1:0] slot_bits;

    local function real get(input int slot);
      logic [64*SLOTS-1:0] bits;
      bits = slot_bits;
      return $bitstoreal(bits[64*slot+:64]);
    endfunction

    local function void put(input int slot, input real value);
      logic [64*SLOTS-1:0] bits;
      bits = slot_bits;
      bits[64*slot+:64] = $realtobits(value);
      slot_bits = bits;
    endfunction
`endif

    function new();
      period = 4.0;
      start_delay = 0.0;
      stop_delay = 0.0;
      clock_offset = 0.0;
      metastable_window = 0.0;
      for (int k = 0; k < PHASES; k++) begin
        put(EDGE_TIME + k, k * period / PHASES);
        put(START_OFFSET + k, 0.0);
        put(STOP_OFFSET + k, 0.0);
        put(JITTER + k, 0.0);
      end
      random = new();
    endfunction

    // Rising edge of phase k at the latch inputs, tap 0 at zero
    function real edge_time(input int k);
      return get(EDGE_TIME + k);
    endfunction

    function void set_edge_time(input int k, input real value);
      put(EDGE_TIME + k, value);
    endfunction

    // Latch k decides as if its phase edge came this much later
    function real latch_offset(input bit is_stop, input int k);
      return get((is_stop ? STOP_OFFSET : START_OFFSET) + k);
    endfunction

    function void set_latch_offset(input bit is_stop, input int k, input real value);
      put((is_stop ? STOP_OFFSET : START_OFFSET) + k, value);
    endfunction

    // Rms edge jitter of phase k
    function real jitter(input int k);
      return get(JITTER + k);
    endfunction

    function void set_jitter(input int k, input real value);
      put(JITTER + k, value);
    endfunction

    // LATCH SAMPLES
    // Phase k is high for half a period from its rising edge. A latch
    // clocked within half the metastable window of either edge of its phase
    // decides at random. Jitter is drawn only for an edge within eight sigma
    // of the latch clock, since a farther one cannot change the sample.
    // These are methods because each class handle passed to a function
    // costs a reference count in the Verilator build. Icarus crashes on a
    // call of another method here unless it is written with this.
    function logic [PHASES-1:0] phase_samples(input real clock_time, input bit is_stop);
      logic [PHASES-1:0] sample;
      real position, age, sigma, half_window;
      int offsets;
      alkeda_random draws;
      half_window = metastable_window / 2.0;
      offsets = is_stop ? STOP_OFFSET : START_OFFSET;
      position = clock_time - period * $floor(clock_time / period);
      for (int k = 0; k < PHASES; k++) begin
        age = position - this.get(EDGE_TIME + k) - this.get(offsets + k);
        if (age < 0.0) age = age + period;
        if (age < 0.0 || age >= period) age = age - period * $floor(age / period);
        sigma = this.get(JITTER + k);
        if (sigma > 0.0) begin
          if (distance_to_edge(age, period) < 8.0 * sigma) begin
            draws = random;
            age = age - sigma * draws.normal();
            age = age - period * $floor(age / period);
          end
        end
        sample[k] = age < period / 2.0;
        if (half_window > 0.0) begin
          if (distance_to_edge(age, period) < half_window) begin
            draws = random;
            sample[k] = draws.coin();
          end
        end
      end
      return sample;
    endfunction

    // EVENT MARKER
    // The clk0 edge, counted from the tap-0 edge at time zero, at which the
    // block raises an event's marker. Fine codes 4 to 11 are resolved in the
    // clk0 domain two edges after the event is first seen. Codes 0 to 3 take
    // the clk8 capture three clk0 edges on, and codes 12 to 15 two, because
    // their clk8 edge falls after the next tap-0 edge.
    function int marker_edge(input real event_time, input int fine);
      int clk0_first, clk8_first;
      clk0_first = int'($floor((event_time - this.get(EDGE_TIME) - clock_offset) / period)) + 1;
      clk8_first = int'($floor((event_time - this.get(EDGE_TIME + 8) - clock_offset) / period)) + 1;
      case (fine / 4)
        0: return clk8_first + 3;
        3: return clk8_first + 2;
        default: return clk0_first + 2;
      endcase
    endfunction

    // CODE
    // code = 16 x (stop marker edge - start marker edge) + F_stop - F_start.
    // A negative value leaves valid and overflow low, as a STOP before START
    // does, and anything above 1023 is an overflow.
    function int code(input real start_time, input real stop_time);
      real start_clock, stop_clock;
      int start_fine, stop_fine, value;
      start_clock = start_time + start_delay;
      stop_clock = stop_time + stop_delay;
      start_fine = fine_code(this.phase_samples(start_clock, 1'b0));
      stop_fine = fine_code(this.phase_samples(stop_clock, 1'b1));
      value = PHASES * (this.marker_edge(stop_clock, stop_fine)
          - this.marker_edge(start_clock, start_fine)) + stop_fine - start_fine;
      if (value < 0) return CODE_NONE;
      if (value > 1023) return CODE_OVERFLOW;
      return value;
    endfunction
  endclass

  // EXPECTED CODE
  // The code that the conversion block gives for a START trigger and a STOP
  // input at these times, with the line locked: 0 to 1023 when valid,
  // CODE_OVERFLOW, or CODE_NONE when neither valid nor overflow would rise.
  function automatic int expected_code(input real start_time, input real stop_time,
                                       input alkeda_params p);
    return p.code(start_time, stop_time);
  endfunction

endpackage
