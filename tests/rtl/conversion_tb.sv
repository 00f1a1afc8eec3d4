`timescale 1ns / 1ps

module conversion_tb;

  localparam real PERIOD = 4.0;
  localparam real STEP = PERIOD / 16;
  localparam real EVENT_DELAY = 0.3;  // event to start_evt or stop_evt
  localparam real SETTLE = 1.0;  // event to settled phase samples
  localparam real RESULT_DELAY = 20.0;  // STOP to result
  localparam real TIMEOUT_CHECK = 280.0;  // START to overflow without a STOP
  localparam int DETAIL_LIMIT = 5;

  // DEVICE UNDER TEST
  logic clk0 = 1'b0, clk8 = 1'b0;
  logic enable;  // starts unknown so that its fall to 0 is an edge
  logic frame = 1'b0, locked = 1'b0;
  logic start_evt = 1'b0, stop_evt = 1'b0;
  logic [15:0] start_q = '0, stop_q = '0;
  logic [9:0] code;
  logic valid, overflow;

  conversion dut (.*);

  logic [15:0] probe_sample = '0;
  logic [3:0] probe_fine;

  fine_decoder probe (
      .sample(probe_sample),
      .fine  (probe_fine)
  );

  // SETTINGS
  real offset;  // clock insertion delay minus event path delay
  real duty = 0.5;  // phase high time over the period
  string offset_label;

  // CASE BOOKKEEPING
  int case_count = 0;
  int failed_cases = 0;
  int case_failures;
  int case_checks;
  bit reset_seen = 1'b0;
  int unknown_count = 0;

  task automatic begin_case();
    case_failures = 0;
    case_checks = 0;
  endtask

  task automatic end_case(input string name);
    case_count++;
    if (case_checks == 0) begin
      case_failures++;
      $display("# %s: nothing was checked", name);
    end
    if (case_failures == 0) $display("ok - %s (offset %s ns)", name, offset_label);
    else begin
      failed_cases++;
      $display("not ok - %s (offset %s ns)", name, offset_label);
    end
  endtask

  task automatic fail(input string detail);
    case_failures++;
    if (case_failures <= DETAIL_LIMIT) $display("#   %s", detail);
  endtask

  // Icarus gives a wrong $isunknown for a concatenation, so the reduction is used.
  function automatic bit outputs_unknown();
    return (^{code, valid, overflow}) === 1'bx;
  endfunction

  always @(code or valid or overflow) begin
    if (reset_seen && outputs_unknown()) unknown_count++;
  end

  // PHASES AND EVENTS
  function automatic logic [15:0] phases_at(input real t);
    logic [15:0] sample;
    real age;
    for (int k = 0; k < 16; k++) begin
      age = t - k * STEP;
      age = age - PERIOD * $floor(age / PERIOD);
      sample[k] = age < duty * PERIOD;
    end
    return sample;
  endfunction

  function automatic int period_of(input real t);
    return int'($floor(t / PERIOD));
  endfunction

  function automatic int fine_of(input real t);
    return int'($floor((t - PERIOD * $floor(t / PERIOD)) / STEP));
  endfunction

  task automatic put_sample(input bit is_stop, input logic [15:0] sample);
    if (is_stop) stop_q = sample;
    else start_q = sample;
  endtask

  // The samples toggle at random until they settle, as metastable latches may.
  task automatic fire(input bit is_stop, input real when, input logic [15:0] bubble);
    if (when < $realtime) begin
      fail($sformatf("event at %0.3f ns scheduled in the past", when));
    end else begin
      #(when - $realtime);
      put_sample(is_stop, 16'($urandom));
      #(EVENT_DELAY / 2) put_sample(is_stop, 16'($urandom));
      #(EVENT_DELAY / 2);
      if (is_stop) stop_evt = 1'b1;
      else start_evt = 1'b1;
      #((SETTLE - EVENT_DELAY) / 2) put_sample(is_stop, 16'($urandom));
      #((SETTLE - EVENT_DELAY) / 2) put_sample(is_stop, phases_at(when) ^ bubble);
    end
  endtask

  // FRAME PLAN
  bit plan_start, plan_stop, plan_second, plan_locked, plan_rejected;
  real plan_rise, plan_start_time, plan_stop_time, plan_second_time;
  real plan_check_time, plan_fall;
  logic [15:0] plan_start_bubble, plan_stop_bubble;
  int frame_index = 0;

  // A new frame rises one to three periods from now, at a varying phase.
  task automatic plan_frame();
    real phase;
    int base;
    case (frame_index % 4)
      0: phase = 0.37;
      1: phase = 1.91;
      2: phase = 2.61;
      default: phase = 3.33;
    endcase
    frame_index++;
    base = period_of($realtime) + 2;
    plan_rise = base * PERIOD + phase;
    plan_start = 1'b0;
    plan_stop = 1'b0;
    plan_second = 1'b0;
    plan_locked = 1'b1;
    plan_rejected = 1'b0;
    plan_start_bubble = '0;
    plan_stop_bubble = '0;
  endtask

  // First period at which events may be placed, six full periods after the rise
  function automatic int first_period();
    return period_of(plan_rise) + 7;
  endfunction

  task automatic predict(output logic expect_valid, output logic expect_overflow,
                         output int expect_code);
    int value;
    expect_valid = 1'b0;
    expect_overflow = 1'b0;
    expect_code = 0;
    if (plan_start && !plan_stop) begin
      expect_overflow = 1'b1;
    end else if (plan_start && plan_stop_time >= plan_start_time) begin
      value = 16 * (period_of(plan_stop_time) - period_of(plan_start_time))
          + fine_of(plan_stop_time) - fine_of(plan_start_time);
      if (value > 1023) expect_overflow = 1'b1;
      else if (plan_locked && !plan_rejected) begin
        expect_valid = 1'b1;
        expect_code  = value;
      end
    end
  endtask

  task automatic compare(input string label, input string moment, input logic expect_valid,
                         input logic expect_overflow, input int expect_code);
    case_checks++;
    if (outputs_unknown())
      fail($sformatf("%s, %s: unknown output code=%b valid=%b overflow=%b", label, moment, code,
                     valid, overflow));
    else if (valid !== expect_valid || overflow !== expect_overflow
             || (expect_valid && code != expect_code))
      fail($sformatf(
           "%s, %s: valid=%0b overflow=%0b code=%0d, expected valid=%0b overflow=%0b code=%0d",
           label, moment, valid, overflow, code, expect_valid, expect_overflow, expect_code));
  endtask

  task automatic compare_cleared(input string label, input string moment);
    case_checks++;
    if ({code, valid, overflow} !== '0)
      fail($sformatf("%s, %s: not cleared, code=%b valid=%b overflow=%b", label, moment, code,
                     valid, overflow));
  endtask

  // Runs the planned frame. The check time defaults to the result deadline.
  task automatic run_frame(input string label);
    logic expect_valid, expect_overflow;
    int expect_code;
    real first_event;
    predict(expect_valid, expect_overflow, expect_code);
    if (plan_stop) plan_check_time = plan_stop_time + RESULT_DELAY;
    else plan_check_time = plan_start_time + TIMEOUT_CHECK;
    if (!plan_start && !plan_stop) plan_check_time = plan_rise + 100.0;
    if (plan_start && plan_stop && plan_start_time > plan_stop_time)
      plan_check_time = plan_start_time + RESULT_DELAY;
    plan_fall = plan_check_time + 10.0;
    first_event = plan_check_time;
    if (plan_start && plan_start_time < first_event) first_event = plan_start_time;
    if (plan_stop && plan_stop_time < first_event) first_event = plan_stop_time;

    fork
      begin
        #(plan_rise - $realtime) frame = 1'b1;
      end
      begin
        if (first_event > plan_rise + RESULT_DELAY) begin
          #(plan_rise + RESULT_DELAY - $realtime);
          compare_cleared(label, "after frame rises");
        end
      end
      if (plan_start) fire(1'b0, plan_start_time, plan_start_bubble);
      if (plan_second) fire(1'b0, plan_second_time, '0);
      if (plan_stop) fire(1'b1, plan_stop_time, plan_stop_bubble);
      begin
        #(plan_check_time - $realtime);
        compare(label, "at the deadline", expect_valid, expect_overflow, expect_code);
        #(plan_fall - $realtime);
        compare(label, "before frame falls", expect_valid, expect_overflow, expect_code);
        frame = 1'b0;
        start_evt = 1'b0;
        stop_evt = 1'b0;
        #(3 * PERIOD);
        compare(label, "after frame falls", expect_valid, expect_overflow, expect_code);
      end
    join
  endtask

  function automatic string pair_label(input real start_time, input real stop_time);
    return $sformatf("START %0.3f STOP %0.3f (fine %0d, %0d)", start_time, stop_time,
                     fine_of(start_time), fine_of(stop_time));
  endfunction

  // EVENT POSITIONS
  // Centre of every fine code, then 10 ps either side of the 1 ns and 3 ns
  // points and of the period edge.
  real positions[22];

  initial begin
    for (int k = 0; k < 16; k++) positions[k] = (k + 0.5) * STEP;
    positions[16] = 0.01;
    positions[17] = 0.99;
    positions[18] = 1.01;
    positions[19] = 2.99;
    positions[20] = 3.01;
    positions[21] = 3.99;
  end

  // CASES
  task automatic case_reset();
    begin_case();
    enable = 1'b0;
    #(5 * PERIOD);
    compare_cleared("enable low", "after five periods");
    reset_seen = 1'b1;
    enable = 1'b1;
    #(5 * PERIOD);
    compare_cleared("enable high, frame low", "after five periods");
    end_case("outputs known and zero after reset");
  endtask

  task automatic reference_fine(input logic [15:0] sample, output int fine, output int boundaries);
    logic [15:0] filtered;
    int found;
    for (int k = 0; k < 16; k++) begin
      logic a, b, c;
      a = sample[(k+15)%16];
      b = sample[k];
      c = sample[(k+1)%16];
      filtered[k] = (a & b) | (b & c) | (a & c);
    end
    boundaries = 0;
    found = 0;
    for (int k = 0; k < 16; k++) begin
      if (filtered[k] && !filtered[(k+1)%16]) begin
        boundaries++;
        found = k;
      end
    end
    fine = found;
  endtask

  // Every single-bit flip of runs of 6 to 10 ones, and clean runs of 4 to 12.
  task automatic case_decoder();
    int boundaries, expected;
    logic [15:0] run_bits, sample;
    begin_case();
    for (int width = 4; width <= 12; width++) begin
      for (int top = 0; top < 16; top++) begin
        run_bits = '0;
        for (int k = 0; k < width; k++) run_bits[(top-k+16)%16] = 1'b1;
        for (int flip = -1; flip < 16; flip++) begin
          if (flip < 0 || (width >= 6 && width <= 10)) begin
            sample = run_bits;
            if (flip >= 0) sample[flip] = ~sample[flip];
            reference_fine(sample, expected, boundaries);
            probe_sample = sample;
            #0.01;
            case_checks++;
            if (boundaries != 1)
              fail($sformatf("pattern %b has %0d boundaries after the filter", sample, boundaries));
            else if (probe_fine != expected)
              fail($sformatf("pattern %b: fine %0d, expected %0d", sample, probe_fine, expected));
          end
        end
      end
    end
    end_case("fine decoder against the majority-and-boundary rule");
  endtask

  function automatic int span(input int pick);
    case (pick)
      0: return 0;
      1: return 1;
      2: return 2;
      3: return 5;
      4: return 16;
      5: return 33;
      6: return 63;
      7: return -1;
      default: return 64;
    endcase
  endfunction

  // START and STOP each at every position, with intervals in both orders.
  task automatic case_grid(input string name, input int position_count);
    int periods;
    begin_case();
    for (int i = 0; i < position_count; i++) begin
      for (int j = 0; j < position_count; j++) begin
        periods = span((3 * i + 7 * j) % 9);
        plan_frame();
        plan_start = 1'b1;
        plan_stop = 1'b1;
        if (periods >= 0) begin
          plan_start_time = first_period() * PERIOD + positions[i];
          plan_stop_time = (first_period() + periods) * PERIOD + positions[j];
        end else begin
          plan_stop_time = first_period() * PERIOD + positions[j];
          plan_start_time = (first_period() - periods) * PERIOD + positions[i];
        end
        // The order of two events in one fine bin cannot be resolved.
        if (periods == 0 && fine_of(plan_stop_time) == fine_of(plan_start_time)
            && plan_stop_time < plan_start_time)
          plan_stop_time = plan_start_time + 0.001;
        run_frame(pair_label(plan_start_time, plan_stop_time));
      end
    end
    end_case(name);
  endtask

  task automatic single(input real start_offset, input int periods, input real stop_offset);
    plan_frame();
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_start_time = first_period() * PERIOD + start_offset;
    plan_stop_time = (first_period() + periods) * PERIOD + stop_offset;
    run_frame(pair_label(plan_start_time, plan_stop_time));
  endtask

  task automatic case_range_top();
    begin_case();
    plan_frame();
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_start_time = first_period() * PERIOD + 3.9;
    plan_stop_time = plan_start_time + 253.0;
    run_frame("253 ns from a START 3.9 ns into its period, code 1012");
    single(0.1, 63, 3.85);  // code 1023
    single(3.99, 64, 3.49);  // code 1022
    end_case("top of range, valid up to code 1023");
  endtask

  task automatic case_range_overflow();
    begin_case();
    plan_frame();
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_start_time = first_period() * PERIOD + 3.9;
    plan_stop_time = plan_start_time + 256.5;
    run_frame("256.5 ns from a START 3.9 ns into its period");
    plan_frame();
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_start_time = first_period() * PERIOD + 0.1;
    plan_stop_time = plan_start_time + 256.5;
    run_frame("256.5 ns from a START 0.1 ns into its period");
    single(0.1, 64, 0.1);  // code 1024
    single(3.99, 65, 3.76);  // code 1040
    end_case("overflow above code 1023");
  endtask

  task automatic case_range_bottom();
    begin_case();
    single(1.3, 0, 1.4);  // code 0
    single(1.3, 0, 1.51);  // code 1
    single(3.9, 1, 0.1);  // code 1
    single(2.9, 1, 2.8);  // code 15
    end_case("bottom of range");
  endtask

  // A bubble two or more samples below the boundary or three or more above it
  // is removed. Closer ones move the boundary, which the decoder case covers.
  task automatic case_bubble();
    int fine_start, fine_stop;
    begin_case();
    for (int k = 0; k < 16; k++) begin
      for (int distance = 3; distance <= 14; distance++) begin
        plan_frame();
        plan_start = 1'b1;
        plan_stop = 1'b1;
        plan_start_time = first_period() * PERIOD + positions[k];
        plan_stop_time = (first_period() + 9) * PERIOD + positions[(k * 5 + distance) % 16];
        fine_start = fine_of(plan_start_time);
        fine_stop = fine_of(plan_stop_time);
        plan_start_bubble = 16'b1 << ((fine_start + distance) % 16);
        plan_stop_bubble = 16'b1 << ((fine_stop + 17 - distance) % 16);
        run_frame($sformatf("bubbles at samples %0d and %0d, %s", (fine_start + distance) % 16,
                            (fine_stop + 17 - distance) % 16,
                            pair_label(plan_start_time, plan_stop_time)));
      end
    end
    end_case("single bubbles");
  endtask

  task automatic case_stop_before_start();
    begin_case();
    plan_frame();
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_stop_time = first_period() * PERIOD + 1.2;
    plan_start_time = plan_stop_time + 30.0;
    run_frame("STOP 30 ns before START");
    single(2.6, 0, 2.4);  // one bin apart in one period
    single(0.1, -1, 3.9);  // across the period edge
    end_case("STOP before START");
  endtask

  task automatic case_stop_only();
    begin_case();
    plan_frame();
    plan_stop = 1'b1;
    plan_stop_time = first_period() * PERIOD + 2.2;
    run_frame("STOP without START");
    plan_frame();
    run_frame("no event");
    end_case("STOP without START");
  endtask

  task automatic case_second_start();
    begin_case();
    for (int k = 0; k < 4; k++) begin
      plan_frame();
      plan_start = 1'b1;
      plan_stop = 1'b1;
      plan_second = 1'b1;
      plan_start_time = first_period() * PERIOD + positions[4*k+1];
      plan_second_time = plan_start_time + 40.0 + positions[(4*k+9)%16];
      plan_stop_time = plan_start_time + 100.0 + 1.1 * k;
      run_frame({"second START before STOP, ", pair_label(plan_start_time, plan_stop_time)});
    end
    plan_frame();
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_second = 1'b1;
    plan_start_time = first_period() * PERIOD + 0.6;
    plan_stop_time = plan_start_time + 50.3;
    plan_second_time = plan_stop_time + 30.0;
    run_frame("second START after STOP");
    end_case("second START ignored");
  endtask

  task automatic case_not_locked();
    begin_case();
    locked = 1'b0;
    plan_frame();
    plan_locked = 1'b0;
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_start_time = first_period() * PERIOD + 1.7;
    plan_stop_time = plan_start_time + 77.7;
    run_frame("START and STOP while unlocked");

    plan_frame();
    plan_locked = 1'b0;
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_start_time = first_period() * PERIOD + 3.4;
    plan_stop_time = plan_start_time + 77.7;
    fork
      run_frame("lock rises between START and STOP");
      begin
        #(plan_start_time + 20.0 - $realtime) locked = 1'b1;
      end
    join
    locked = 1'b0;

    plan_frame();
    plan_locked = 1'b0;
    plan_start = 1'b1;
    plan_start_time = first_period() * PERIOD + 0.2;
    run_frame("START while unlocked, no STOP");
    locked = 1'b1;
    end_case("START before lock");
  endtask

  task automatic case_timeout();
    begin_case();
    for (int k = 0; k < 3; k++) begin
      plan_frame();
      plan_start = 1'b1;
      plan_start_time = first_period() * PERIOD + positions[16+2*k];
      fork
        run_frame($sformatf("START at %0.3f, no STOP", plan_start_time));
        begin
          #(plan_start_time + 255.0 - $realtime);
          case_checks++;
          if (overflow !== 1'b0 || valid !== 1'b0)
            fail("overflow or valid set 255 ns after START");
        end
      join
    end
    end_case("no STOP within 65 periods");
  endtask

  task automatic case_frame_clear();
    begin_case();
    single(2.2, 30, 0.7);
    #(60.0);
    compare("result of the last frame", "60 ns after frame falls", 1'b1, 1'b0,
            16 * 30 + fine_of(0.7) - fine_of(2.2));
    plan_frame();
    plan_stop = 1'b1;
    plan_stop_time = first_period() * PERIOD + 0.3;
    run_frame("STOP without START after a valid frame");
    single(0.2, 70, 1.0);
    plan_frame();
    run_frame("empty frame after an overflow");
    end_case("frame rise clears the result");
  endtask

  task automatic case_start_after_rise();
    begin_case();
    plan_frame();
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_rejected = 1'b1;
    plan_start_time = plan_rise + 1.0;
    plan_stop_time = plan_start_time + 40.4;
    run_frame("START 1 ns after frame rises");
    for (int k = 0; k < 4; k++) begin
      plan_frame();
      plan_start = 1'b1;
      plan_stop = 1'b1;
      plan_start_time = plan_rise + 24.0 + 0.8 * k;
      plan_stop_time = plan_start_time + 40.4 + 0.9 * k;
      run_frame({"START 24 ns or more after frame rises, ",
                 pair_label(plan_start_time, plan_stop_time)});
    end
    end_case("START close to frame rise");
  endtask

  task automatic case_enable_reset();
    begin_case();
    plan_frame();
    plan_start = 1'b1;
    plan_start_time = first_period() * PERIOD + 1.5;
    fork
      begin
        #(plan_rise - $realtime) frame = 1'b1;
      end
      fire(1'b0, plan_start_time, '0);
    join
    #(20.0);
    enable = 1'b0;
    #(1.0);
    compare_cleared("enable falls during a conversion", "1 ns later");
    frame = 1'b0;
    start_evt = 1'b0;
    #(3 * PERIOD);
    enable = 1'b1;
    #(2 * PERIOD);
    compare_cleared("enable rises again", "two periods later");
    single(1.1, 12, 3.3);
    end_case("enable low resets a running conversion");
  endtask

  task automatic case_duty();
    real saved;
    saved = duty;
    begin_case();
    for (int d = 0; d < 2; d++) begin
      duty = d == 0 ? 0.4 : 0.6;
      for (int k = 0; k < 16; k++) single(positions[k], 3 + k, positions[(k * 7 + 2) % 16]);
    end
    duty = saved;
    end_case("phase duty cycle of 40% and 60%");
  endtask

  // The first capture register of the domain that is not used is forced
  // unknown for one period, as if it had gone metastable. This names
  // registers of the RTL, so a run on the synthesised netlist leaves it out.
`ifndef GATE_LEVEL
  task automatic unsettle(input bit is_stop, input bit in_clk8, input real when);
    #(when + EVENT_DELAY + 0.001 - $realtime);
    case ({is_stop, in_clk8})
      2'b00: force dut.start_seen0[0] = 1'bx;
      2'b01: force dut.start_capture8 = 1'bx;
      2'b10: force dut.stop_seen0[0] = 1'bx;
      default: force dut.stop_capture8 = 1'bx;
    endcase
    #(PERIOD / 2);
    case ({is_stop, in_clk8})
      2'b00: release dut.start_seen0[0];
      2'b01: release dut.start_capture8;
      2'b10: release dut.stop_seen0[0];
      default: release dut.stop_capture8;
    endcase
  endtask

  task automatic case_metastable();
    real clk0_edge, clk8_edge;
    clk0_edge = offset - PERIOD * $floor(offset / PERIOD);
    clk8_edge = PERIOD / 2 + offset;
    begin_case();
    for (int order = 0; order < 2; order++) begin
      plan_frame();
      plan_start = 1'b1;
      plan_stop = 1'b1;
      plan_start_time = first_period() * PERIOD + (order == 0 ? clk0_edge : clk8_edge);
      plan_stop_time = (first_period() + 11) * PERIOD + (order == 0 ? clk8_edge : clk0_edge);
      fork
        run_frame({"events on the edges of the unused domain, ",
                   pair_label(plan_start_time, plan_stop_time)});
        unsettle(1'b0, order == 1, plan_start_time);
        unsettle(1'b1, order == 0, plan_stop_time);
      join
    end
    end_case("metastable capture in the unused domain");
  endtask
`endif

  task automatic case_unknown();
    begin_case();
    case_checks++;
    if (unknown_count != 0) fail($sformatf("%0d unknown output values after reset", unknown_count));
    end_case("no unknown output at any time after reset");
  endtask

  // CLOCKS
  task automatic run_clock(input bit which);
    real first;
    first = PERIOD + EVENT_DELAY + offset + (which ? PERIOD / 2 : 0.0);
    #(first);
    forever begin
      if (which) clk8 = 1'b1;
      else clk0 = 1'b1;
      #(PERIOD / 2);
      if (which) clk8 = 1'b0;
      else clk0 = 1'b0;
      #(PERIOD / 2);
    end
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("offset=%f", offset)) begin
      $display("not ok - testbench setup: no +offset= argument");
      $finish;
    end
    offset_label = $sformatf("%+0.2f", offset);
    fork
      run_clock(1'b0);
      run_clock(1'b1);
    join_none

    case_reset();
    locked = 1'b1;
    if ($test$plusargs("decoder")) case_decoder();
    case_grid("START and STOP at every fine code and next to both domain edges", 22);
    case_range_top();
    case_range_overflow();
    case_range_bottom();
    case_bubble();
    case_stop_before_start();
    case_stop_only();
    case_second_start();
    case_not_locked();
    case_timeout();
    case_frame_clear();
    case_start_after_rise();
    case_enable_reset();
    case_duty();
`ifndef GATE_LEVEL
    case_metastable();
`endif
    case_unknown();

    $display("# finished %0d cases, %0d failed", case_count, failed_cases);
    $finish;
  end

endmodule
