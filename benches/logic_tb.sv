`timescale 1ns / 1ps

module logic_tb;
  import alkeda_model_pkg::*;

  localparam real PERIOD = 4.0;
  localparam real STEP = PERIOD / 16;
  localparam real EVENT_DELAY = 0.3;  // event to start_evt or stop_evt
  localparam real SETTLE = 1.0;  // event to settled phase samples
  localparam real RESULT_DELAY = 20.0;  // STOP to result
  localparam real TIMEOUT_CHECK = 280.0;  // START to overflow without a STOP
  localparam int DETAIL_LIMIT = 10;  // failing frames printed per case

  // DEVICE UNDER TEST
  logic clk0 = 1'b0, clk8 = 1'b0;
  logic enable;  // starts unknown so that its fall to 0 is an edge
  logic frame = 1'b0, locked = 1'b0;
  logic start_evt = 1'b0, stop_evt = 1'b0;
  logic [15:0] start_q = '0, stop_q = '0;
  logic [9:0] code;
  logic valid, overflow;

  conversion dut (.*);

  // SETTINGS
  // The model takes the same clock offset and the ideal phases, path delays
  // and latches.
  real offset;  // clock insertion delay minus event path delay
  int random_frames = 3000;
  int unsigned seed = 1;
  string offset_label;
  alkeda_params model;
  alkeda_random draws;

  // CASE BOOKKEEPING
  int case_count = 0;
  int failed_cases = 0;
  int frame_count = 0;
  int failed_frames = 0;
  int case_frames;
  int case_failed_frames;
  int frame_failures;

  task automatic begin_case();
    case_frames = 0;
    case_failed_frames = 0;
  endtask

  task automatic end_case(input string name);
    case_count++;
    if (case_frames == 0) begin
      case_failed_frames++;
      failed_frames++;
      $display("#   %s: nothing was checked", name);
    end
    if (case_failed_frames == 0)
      $display("ok - %s (%0d frames, offset %s ns)", name, case_frames, offset_label);
    else begin
      failed_cases++;
      $display("not ok - %s (%0d of %0d frames failed, offset %s ns)", name, case_failed_frames,
               case_frames, offset_label);
    end
  endtask

  task automatic fail(input string detail);
    frame_failures++;
    if (frame_failures == 1 && case_failed_frames < DETAIL_LIMIT) $display("#   %s", detail);
  endtask

  // Icarus gives a wrong $isunknown for a concatenation, so the reduction is used.
  function automatic bit outputs_unknown();
    return (^{code, valid, overflow}) === 1'bx;
  endfunction

  // PHASES AND EVENTS
  function automatic logic [15:0] phases_at(input real t);
    logic [15:0] sample;
    real age;
    for (int k = 0; k < 16; k++) begin
      age = t - k * STEP;
      age = age - PERIOD * $floor(age / PERIOD);
      sample[k] = age < PERIOD / 2;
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
  task automatic fire(input bit is_stop, input real when);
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
      #((SETTLE - EVENT_DELAY) / 2) put_sample(is_stop, phases_at(when));
    end
  endtask

  // FRAME PLAN
  bit plan_start, plan_stop, plan_second, plan_locked;
  real plan_rise, plan_start_time, plan_stop_time, plan_second_time;
  real plan_check_time, plan_fall;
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
  endtask

  // First period at which events may be placed, six full periods after the rise
  function automatic int first_period();
    return period_of(plan_rise) + 7;
  endfunction

  // REFERENCE
  // The model gives the code of a START and STOP pair, or says that there is
  // none or that it overflows. A START without STOP times out, and a START
  // before lock gives no valid code.
  task automatic predict(output logic expect_valid, output logic expect_overflow,
                         output int expect_code);
    int value;
    expect_valid = 1'b0;
    expect_overflow = 1'b0;
    expect_code = 0;
    if (plan_start && !plan_stop) begin
      expect_overflow = 1'b1;
    end else if (plan_start) begin
      value = expected_code(plan_start_time, plan_stop_time, model);
      if (value == CODE_OVERFLOW) expect_overflow = 1'b1;
      else if (value != CODE_NONE && plan_locked) begin
        expect_valid = 1'b1;
        expect_code  = value;
      end
    end
  endtask

  task automatic compare(input string label, input string moment, input logic expect_valid,
                         input logic expect_overflow, input int expect_code);
    if (outputs_unknown())
      fail($sformatf("%s, %s: unknown output, code %b valid %b overflow %b", label, moment,
                     code, valid, overflow));
    else if (valid !== expect_valid || overflow !== expect_overflow
             || (expect_valid && code != expect_code))
      fail($sformatf(
           "%s, %s: valid %0b overflow %0b code %0d, expected valid %0b overflow %0b code %0d",
           label, moment, valid, overflow, code, expect_valid, expect_overflow, expect_code));
  endtask

  task automatic compare_cleared(input string label, input string moment);
    if ({code, valid, overflow} !== '0)
      fail($sformatf("%s, %s: not cleared, code %b valid %b overflow %b", label, moment, code,
                     valid, overflow));
  endtask

  // Runs the planned frame and checks it at the result deadline, before
  // frame falls and after.
  task automatic run_frame(input string label);
    logic expect_valid, expect_overflow;
    int expect_code;
    real first_event;
    frame_failures = 0;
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
      if (plan_start) fire(1'b0, plan_start_time);
      if (plan_second) fire(1'b0, plan_second_time);
      if (plan_stop) fire(1'b1, plan_stop_time);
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

    case_frames++;
    frame_count++;
    if (frame_failures != 0) begin
      case_failed_frames++;
      failed_frames++;
    end
  endtask

  function automatic string pair_label(input real start_time, input real stop_time);
    return $sformatf("START %0.4f STOP %0.4f (fine %0d, %0d)", start_time, stop_time,
                     fine_of(start_time), fine_of(stop_time));
  endfunction

  task automatic pair(input real start_time, input real stop_time);
    plan_start = 1'b1;
    plan_stop = 1'b1;
    plan_start_time = start_time;
    plan_stop_time = stop_time;
    run_frame(pair_label(plan_start_time, plan_stop_time));
  endtask

  task automatic single(input real start_offset, input int periods, input real stop_offset);
    plan_frame();
    pair(first_period() * PERIOD + start_offset, (first_period() + periods) * PERIOD + stop_offset);
  endtask

  // EVENT POSITIONS
  // Centre of every fine code, 10 ps either side of the 1 ns and 3 ns points
  // where the domain changes, and on and 10 ps either side of the clk0 and
  // clk8 edges as the logic sees them.
  real positions[$];

  function automatic real in_period(input real t);
    return t - PERIOD * $floor(t / PERIOD);
  endfunction

  task automatic place_positions();
    for (int k = 0; k < 16; k++) positions.push_back((k + 0.5) * STEP);
    positions.push_back(0.99);
    positions.push_back(1.01);
    positions.push_back(2.99);
    positions.push_back(3.01);
    for (int k = -1; k <= 1; k++) begin
      positions.push_back(in_period(offset + 0.01 * k));
      positions.push_back(in_period(offset + PERIOD / 2 + 0.01 * k));
    end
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

  // CASES
  task automatic case_reset();
    begin_case();
    enable = 1'b0;
    #(5 * PERIOD);
    frame_failures = 0;
    compare_cleared("enable low", "after five periods");
    enable = 1'b1;
    #(5 * PERIOD);
    compare_cleared("enable high, frame low", "after five periods");
    case_frames++;
    frame_count++;
    if (frame_failures != 0) begin
      case_failed_frames++;
      failed_frames++;
    end
    end_case("outputs zero after reset");
  endtask

  // START and STOP each at every position, with intervals in both orders.
  task automatic case_grid();
    int periods;
    real start_time, stop_time;
    begin_case();
    foreach (positions[i]) begin
      foreach (positions[j]) begin
        periods = span((3 * i + 7 * j) % 9);
        plan_frame();
        if (periods >= 0) begin
          start_time = first_period() * PERIOD + positions[i];
          stop_time = (first_period() + periods) * PERIOD + positions[j];
        end else begin
          stop_time = first_period() * PERIOD + positions[j];
          start_time = (first_period() - periods) * PERIOD + positions[i];
        end
        // The order of two events in one fine bin cannot be resolved.
        if (periods == 0 && fine_of(stop_time) == fine_of(start_time) && stop_time < start_time)
          stop_time = start_time + 0.001;
        pair(start_time, stop_time);
      end
    end
    end_case("START and STOP at every fine code and next to both domain edges");
  endtask

  // Event times are drawn on a 1 ps grid offset by half a picosecond, so
  // that no event lies on a phase or clock edge.
  function automatic real draw_time(input real low, input real high);
    real steps;
    steps = $floor((high - low) * 1000.0);
    return low + ($floor(draws.uniform() * steps) + 0.5) * 0.001;
  endfunction

  // Intervals from 10 ns of STOP before START up to 270 ns, which takes in
  // the overflow above code 1023.
  task automatic case_random();
    real start_time, stop_time;
    int value, overflows, reversed;
    begin_case();
    overflows = 0;
    reversed = 0;
    for (int k = 0; k < random_frames; k++) begin
      plan_frame();
      start_time = (first_period() + 3) * PERIOD + draw_time(0.0, PERIOD);
      stop_time = start_time + draw_time(-10.0, 270.0);
      value = expected_code(start_time, stop_time, model);
      if (value == CODE_OVERFLOW) overflows++;
      if (value == CODE_NONE) reversed++;
      pair(start_time, stop_time);
    end
    $display("# random frames: %0d codes, %0d overflows, %0d STOP before START",
             random_frames - overflows - reversed, overflows, reversed);
    end_case($sformatf("random START times and intervals, seed %0d", seed));
  endtask

  task automatic case_range();
    real start_time;
    begin_case();
    plan_frame();
    start_time = first_period() * PERIOD + 3.9;
    pair(start_time, start_time + 253.0);  // code 1012
    single(0.1, 63, 3.85);  // code 1023
    single(3.99, 64, 3.49);  // code 1022
    single(1.3, 0, 1.4);  // code 0
    single(1.3, 0, 1.51);  // code 1
    single(3.9, 1, 0.1);  // code 1
    single(2.9, 1, 2.8);  // code 15
    end_case("both ends of the range");
  endtask

  task automatic case_overflow();
    real start_time;
    begin_case();
    plan_frame();
    start_time = first_period() * PERIOD + 3.9;
    pair(start_time, start_time + 256.5);
    plan_frame();
    start_time = first_period() * PERIOD + 0.1;
    pair(start_time, start_time + 256.5);
    single(0.1, 64, 0.1);  // code 1024
    single(3.99, 65, 3.76);  // code 1040
    for (int k = 0; k < 3; k++) begin
      plan_frame();
      plan_start = 1'b1;
      plan_start_time = first_period() * PERIOD + positions[16+k];
      run_frame($sformatf("START at %0.3f, no STOP", plan_start_time));
    end
    end_case("overflow above code 1023 and without a STOP");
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

  task automatic case_stop_before_start();
    real stop_time;
    begin_case();
    plan_frame();
    stop_time = first_period() * PERIOD + 1.2;
    pair(stop_time + 30.0, stop_time);
    single(2.6, 0, 2.4);  // one bin apart in one period
    single(0.1, -1, 3.9);  // across the period edge
    end_case("STOP before START");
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
    void'($value$plusargs("frames=%d", random_frames));
    void'($value$plusargs("seed=%d", seed));
    draws = new(seed);
    offset_label = $sformatf("%+0.2f", offset);
    model = new();
    model.clock_offset = offset;
    place_positions();
    fork
      run_clock(1'b0);
      run_clock(1'b1);
    join_none

    case_reset();
    locked = 1'b1;
    case_grid();
    case_range();
    case_overflow();
    case_not_locked();
    case_second_start();
    case_stop_only();
    case_stop_before_start();
    case_random();

    $display("# finished %0d cases, %0d failed, %0d of %0d frames failed", case_count,
             failed_cases, failed_frames, frame_count);
    $finish;
  end

endmodule
