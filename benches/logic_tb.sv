`timescale 1ns / 1ps

module logic_tb;
  import alkeda_model_pkg::*;

  localparam int DETAIL_LIMIT = 10;  // failing frames printed per case

  `include "conversion_bench.svh"

  // SETTINGS
  int random_frames = 3000;
  int unsigned seed = 1;
  alkeda_params model;
  alkeda_random draws;

  // REPORTING
  // The first failed check of a frame is printed, for the first failing
  // frames of each case.
  function automatic bit show_detail();
    return frame_failures == 1 && case_failed_frames < DETAIL_LIMIT;
  endfunction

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

  // REFERENCE
  // The model takes the same clock offset and the ideal phases, path delays
  // and latches.
  function automatic int reference_code(input real start_time, input real stop_time);
    return expected_code(start_time, stop_time, model);
  endfunction

  // EVENT POSITIONS
  // Centre of every fine code, 10 ps either side of the 1 ns and 3 ns points
  // where the domain changes, and on and 10 ps either side of the clk0 and
  // clk8 edges as the logic sees them.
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

  // CASES
  task automatic case_reset();
    begin_case();
    enable = 1'b0;
    #(5 * PERIOD);
    begin_frame();
    compare_cleared("enable low", "after five periods");
    enable = 1'b1;
    #(5 * PERIOD);
    compare_cleared("enable high, frame low", "after five periods");
    end_frame();
    end_case("outputs zero after reset");
  endtask

  // START and STOP each at every position, with intervals in both orders.
  task automatic case_grid();
    real start_time, stop_time;
    begin_case();
    foreach (positions[i]) begin
      foreach (positions[j]) begin
        plan_frame();
        grid_pair(i, j, first_period(), start_time, stop_time);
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
    begin_case();
    range_top_frames();
    range_bottom_frames();
    end_case("both ends of the range");
  endtask

  task automatic case_overflow();
    begin_case();
    overflow_frames();
    for (int k = 0; k < 3; k++) begin
      plan_frame();
      plan_start = 1'b1;
      plan_start_time = first_period() * PERIOD + positions[16+k];
      run_frame($sformatf("START at %0.3f, no STOP", plan_start_time));
    end
    end_case("overflow above code 1023 and without a STOP");
  endtask

  // SEQUENCE
  initial begin
    read_offset();
    void'($value$plusargs("frames=%d", random_frames));
    void'($value$plusargs("seed=%d", seed));
    draws = new(seed);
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
