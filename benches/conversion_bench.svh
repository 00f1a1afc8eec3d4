// Event timing, frame driver and checks shared by the conversion block's testbenches.

// This file goes inside a testbench module. The module gives the reporting
// and the reference that the frame driver calls: show_detail, end_case and
// reference_code. A testbench without the conversion block (the model
// testbench, the reset test) defines CONVERSION_BENCH_TIMING_ONLY before the
// include and gets the event timing alone.

  // TIMING
  localparam real PERIOD = 4.0;
  localparam real STEP = PERIOD / 16;
  localparam real EVENT_DELAY = 0.3;  // event to start_evt or stop_evt

  real duty = 0.5;  // phase high time over the period

  function automatic real in_period(input real t);
    return t - PERIOD * $floor(t / PERIOD);
  endfunction

  function automatic int period_of(input real t);
    return int'($floor(t / PERIOD));
  endfunction

  function automatic int fine_of(input real t);
    return int'($floor(in_period(t) / STEP));
  endfunction

  // Phase k rises at k x 250 ps.
  function automatic logic [15:0] phases_at(input real t);
    logic [15:0] sample;
    real age;
    for (int k = 0; k < 16; k++) begin
      age = in_period(t - k * STEP);
      sample[k] = age < duty * PERIOD;
    end
    return sample;
  endfunction

  // Code of two event times on the ideal phases, marked as the model marks
  // them: -1 for a STOP before its START and 1024 above code 1023.
  function automatic int ideal_code(input real start_time, input real stop_time);
    int value;
    if (stop_time < start_time) return -1;
    value = 16 * (period_of(stop_time) - period_of(start_time)) + fine_of(stop_time)
        - fine_of(start_time);
    return value > 1023 ? 1024 : value;
  endfunction

  // The fine code of a sample by the majority-and-boundary rule, and the
  // number of 1-to-0 boundaries left after the majority.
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

  // EVENT POSITIONS
  // The RTL test's grid: centre of every fine code, then 10 ps either side of
  // the 1 ns and 3 ns points and of the period edge.
  real positions[$];

  task automatic place_grid_positions();
    positions.delete();
    for (int k = 0; k < 16; k++) positions.push_back((k + 0.5) * STEP);
    positions.push_back(0.01);
    positions.push_back(0.99);
    positions.push_back(1.01);
    positions.push_back(2.99);
    positions.push_back(3.01);
    positions.push_back(3.99);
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

  // START at position i and STOP at position j, from period base on. The
  // grid entry picks the number of periods between them, and a negative one
  // puts STOP first.
  task automatic grid_pair(input int i, input int j, input int base, output real start_time,
                           output real stop_time);
    int periods;
    periods = span((3 * i + 7 * j) % 9);
    if (periods >= 0) begin
      start_time = base * PERIOD + positions[i];
      stop_time = (base + periods) * PERIOD + positions[j];
    end else begin
      stop_time = base * PERIOD + positions[j];
      start_time = (base - periods) * PERIOD + positions[i];
    end
    // The order of two events in one fine bin cannot be resolved.
    if (periods == 0 && fine_of(stop_time) == fine_of(start_time) && stop_time < start_time)
      stop_time = start_time + 0.001;
  endtask

`ifndef CONVERSION_BENCH_TIMING_ONLY
  localparam real SETTLE = 1.0;  // event to settled phase samples
  localparam real RESULT_DELAY = 20.0;  // STOP to result
  localparam real TIMEOUT_CHECK = 280.0;  // START to overflow without a STOP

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
  real offset;  // clock insertion delay minus event path delay
  string offset_label;

  task automatic read_offset();
    if (!$value$plusargs("offset=%f", offset)) begin
      $display("not ok - testbench setup: no +offset= argument");
      $finish;
    end
    offset_label = $sformatf("%+0.2f", offset);
  endtask

  // CASE BOOKKEEPING
  int case_count = 0;
  int failed_cases = 0;
  int case_checks;
  int case_failures;
  int case_frames;
  int case_failed_frames;
  int frame_failures;
  int frame_count = 0;
  int failed_frames = 0;

  task automatic begin_case();
    case_checks = 0;
    case_failures = 0;
    case_frames = 0;
    case_failed_frames = 0;
  endtask

  task automatic begin_frame();
    frame_failures = 0;
  endtask

  task automatic end_frame();
    case_frames++;
    frame_count++;
    if (frame_failures != 0) begin
      case_failed_frames++;
      failed_frames++;
    end
  endtask

  task automatic fail(input string detail);
    case_failures++;
    frame_failures++;
    if (show_detail()) $display("#   %s", detail);
  endtask

  // Icarus gives a wrong $isunknown for a concatenation, so the reduction is used.
  function automatic bit outputs_unknown();
    return (^{code, valid, overflow}) === 1'bx;
  endfunction

  // EVENTS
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

  // REFERENCE
  // The testbench's reference_code gives the code of a START and STOP pair,
  // below 0 when there is none and above 1023 when it overflows. A START
  // without STOP times out, and a START before lock or a rejected one gives
  // no valid code.
  task automatic predict(output logic expect_valid, output logic expect_overflow,
                         output int expect_code);
    int value;
    expect_valid = 1'b0;
    expect_overflow = 1'b0;
    expect_code = 0;
    if (plan_start && !plan_stop) begin
      expect_overflow = 1'b1;
    end else if (plan_start) begin
      value = reference_code(plan_start_time, plan_stop_time);
      if (value > 1023) expect_overflow = 1'b1;
      else if (value >= 0 && plan_locked && !plan_rejected) begin
        expect_valid = 1'b1;
        expect_code  = value;
      end
    end
  endtask

  // CHECKS
  task automatic compare(input string label, input string moment, input logic expect_valid,
                         input logic expect_overflow, input int expect_code);
    case_checks++;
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
    case_checks++;
    if ({code, valid, overflow} !== '0)
      fail($sformatf("%s, %s: not cleared, code %b valid %b overflow %b", label, moment, code,
                     valid, overflow));
  endtask

  // FRAMES
  // Runs the planned frame and checks it at the result deadline, before
  // frame falls and after.
  task automatic run_frame(input string label);
    logic expect_valid, expect_overflow;
    int expect_code;
    real first_event;
    begin_frame();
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

    end_frame();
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

  // FRAME GROUPS
  task automatic range_top_frames();
    real start_time;
    plan_frame();
    start_time = first_period() * PERIOD + 3.9;
    pair(start_time, start_time + 253.0);  // code 1012
    single(0.1, 63, 3.85);  // code 1023
    single(3.99, 64, 3.49);  // code 1022
  endtask

  task automatic range_bottom_frames();
    single(1.3, 0, 1.4);  // code 0
    single(1.3, 0, 1.51);  // code 1
    single(3.9, 1, 0.1);  // code 1
    single(2.9, 1, 2.8);  // code 15
  endtask

  task automatic overflow_frames();
    real start_time;
    plan_frame();
    start_time = first_period() * PERIOD + 3.9;
    pair(start_time, start_time + 256.5);
    plan_frame();
    start_time = first_period() * PERIOD + 0.1;
    pair(start_time, start_time + 256.5);
    single(0.1, 64, 0.1);  // code 1024
    single(3.99, 65, 3.76);  // code 1040
  endtask

  // SHARED CASES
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
`endif
