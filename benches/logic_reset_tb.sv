`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int WATCHED_PERIODS = 250;  // from enable falling

  `define CONVERSION_BENCH_TIMING_ONLY
  `include "conversion_bench.svh"
  `undef CONVERSION_BENCH_TIMING_ONLY

  // DEVICE UNDER TEST
  // enable and the latch samples start unknown, as at power-up. The clocks
  // stay low while enable is low because the clock buffer is gated then.
  logic clk0 = 1'b0, clk8 = 1'b0;
  logic enable;
  logic frame = 1'b0, locked = 1'b0;
  logic start_evt = 1'b0, stop_evt = 1'b0;
  logic [15:0] start_q, stop_q;
  logic [9:0] code;
  logic valid, overflow;

  conversion dut (.*);

  // UNKNOWN OUTPUT COUNT
  bit watching = 1'b0;
  int unknown_count = 0;
  int sample_count = 0;
  int reported = 0;

  function automatic int unknown_bits();
    logic [11:0] outputs;
    int count;
    outputs = {code, valid, overflow};
    count = 0;
    for (int k = 0; k < 12; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    int count;
    wait (watching);
    forever begin
      #(STEP / 2);
      count = unknown_bits();
      sample_count++;
      unknown_count += count;
      if (count != 0 && reported < 10) begin
        reported++;
        $display("# %0.3f ns: code %b valid %b overflow %b", $realtime, code, valid, overflow);
      end
    end
  end

  // CLOCKS
  bit clocks_on = 1'b0;

  // The clocks start on the next clk0 edge of the phase grid, EVENT_DELAY
  // after phase 0, and stop at the end of a period.
  always begin
    wait (clocks_on);
    #(EVENT_DELAY + PERIOD * $ceil(($realtime - EVENT_DELAY) / PERIOD) - $realtime);
    while (clocks_on) begin
      clk0 = 1'b1;
      #(PERIOD / 2) clk0 = 1'b0;
      clk8 = 1'b1;
      #(PERIOD / 2) clk8 = 1'b0;
    end
  end

  // EVENTS
  task automatic fire(input bit is_stop, input real delay);
    #(delay);
    if (is_stop) stop_q = phases_at($realtime);
    else start_q = phases_at($realtime);
    #(EVENT_DELAY);
    if (is_stop) stop_evt = 1'b1;
    else start_evt = 1'b1;
  endtask

  task automatic run_frame(input real start_delay, input real stop_delay, input real length);
    frame = 1'b1;
    fork
      if (start_delay >= 0) fire(1'b0, start_delay);
      if (stop_delay >= 0) fire(1'b1, stop_delay);
      #(length);
    join
    $display("# frame result: code %0d valid %b overflow %b", code, valid, overflow);
    frame = 1'b0;
    start_evt = 1'b0;
    stop_evt = 1'b0;
    #(5 * PERIOD);
  endtask

  // SEQUENCE
  // Power-up, then frames before and after lock, a conversion cut short by
  // enable and the frames after it, all inside the watched periods.
  initial begin
    #(1.3);
    enable = 1'b0;
    watching = 1'b1;
    #(5 * PERIOD);
    enable = 1'b1;
    #(0.7) clocks_on = 1'b1;
    #(6 * PERIOD);

    run_frame(30.1, 71.6, 120.0);  // unlocked
    locked = 1'b1;
    run_frame(25.3, 90.9, 140.0);
    run_frame(24.6, -1.0, 320.0);  // no STOP, overflow

    frame = 1'b1;
    fork
      fire(1'b0, 26.2);
      #(60.0);
    join
    enable = 1'b0;
    clocks_on = 1'b0;
    frame = 1'b0;
    start_evt = 1'b0;
    #(3 * PERIOD);
    enable = 1'b1;
    #(1.1) clocks_on = 1'b1;
    #(4 * PERIOD);
    run_frame(27.7, 48.2, 80.0);

    if ($realtime > 1.3 + WATCHED_PERIODS * PERIOD) $display("# sequence longer than the watched periods");
    else #(1.3 + WATCHED_PERIODS * PERIOD - $realtime);
    $display("# %0d output samples, %0d unknown output bits", sample_count, unknown_count);
    $finish;
  end

endmodule
