`timescale 1ns / 1ps

module conversion_tb;

  localparam int DETAIL_LIMIT = 5;

  `include "conversion_bench.svh"

  logic [15:0] probe_sample = '0;
  logic [3:0] probe_fine;

  fine_decoder probe (
      .sample(probe_sample),
      .fine  (probe_fine)
  );

  // REPORTING
  bit reset_seen = 1'b0;
  int unknown_count = 0;

  function automatic bit show_detail();
    return case_failures <= DETAIL_LIMIT;
  endfunction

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

  always @(code or valid or overflow) begin
    if (reset_seen && outputs_unknown()) unknown_count++;
  end

  // REFERENCE
  function automatic int reference_code(input real start_time, input real stop_time);
    return ideal_code(start_time, stop_time);
  endfunction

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

  // START and STOP each at every position, with intervals in both orders.
  task automatic case_grid(input string name, input int position_count);
    real start_time, stop_time;
    begin_case();
    for (int i = 0; i < position_count; i++) begin
      for (int j = 0; j < position_count; j++) begin
        plan_frame();
        grid_pair(i, j, first_period(), start_time, stop_time);
        pair(start_time, stop_time);
      end
    end
    end_case(name);
  endtask

  task automatic case_range_top();
    begin_case();
    range_top_frames();
    end_case("top of range, valid up to code 1023");
  endtask

  task automatic case_range_overflow();
    begin_case();
    overflow_frames();
    end_case("overflow above code 1023");
  endtask

  task automatic case_range_bottom();
    begin_case();
    range_bottom_frames();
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
    clk0_edge = in_period(offset);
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

  // SEQUENCE
  initial begin
    read_offset();
    place_grid_positions();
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
