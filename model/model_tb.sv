// Checks the model's code function against event times and known errors.
`timescale 1ns / 1ps

module model_tb;
  import alkeda_model_pkg::*;

  `define CONVERSION_BENCH_TIMING_ONLY
  `include "conversion_bench.svh"
  `undef CONVERSION_BENCH_TIMING_ONLY

  alkeda_params ideal;
  int case_failures;
  int case_checks;

  // BOOKKEEPING
  task automatic begin_case();
    case_failures = 0;
    case_checks = 0;
  endtask

  task automatic end_case(input string name);
    if (case_checks == 0) $display("not ok - %s (nothing was checked)", name);
    else if (case_failures == 0) $display("ok - %s (%0d checks)", name, case_checks);
    else $display("not ok - %s (%0d of %0d checks failed)", name, case_failures, case_checks);
  endtask

  task automatic expect_code(input string label, input int got, input int want);
    case_checks++;
    if (got != want) begin
      case_failures++;
      if (case_failures <= 5) $display("#   %s: code %0d, expected %0d", label, got, want);
    end
  endtask

  // EVENT PAIRS OF THE RTL BENCH
  real pair_start[$];
  real pair_stop[$];

  task automatic add_pair(input real start_time, input real stop_time);
    pair_start.push_back(start_time);
    pair_stop.push_back(stop_time);
  endtask

  task automatic add_single(input int base, input real start_offset, input int periods,
                            input real stop_offset);
    add_pair(base * PERIOD + start_offset, (base + periods) * PERIOD + stop_offset);
  endtask

  task automatic collect_pairs(input real offset);
    int base;
    real start_time, stop_time, clk0_edge, clk8_edge;
    base = 20;
    place_grid_positions();
    foreach (positions[i]) begin
      foreach (positions[j]) begin
        grid_pair(i, j, base, start_time, stop_time);
        add_pair(start_time, stop_time);
        base += 3;
      end
    end

    add_pair(base * PERIOD + 3.9, base * PERIOD + 3.9 + 253.0);
    add_single(base, 0.1, 63, 3.85);
    add_single(base, 3.99, 64, 3.49);
    add_pair(base * PERIOD + 3.9, base * PERIOD + 3.9 + 256.5);
    add_pair(base * PERIOD + 0.1, base * PERIOD + 0.1 + 256.5);
    add_single(base, 0.1, 64, 0.1);
    add_single(base, 3.99, 65, 3.76);
    add_single(base, 1.3, 0, 1.4);
    add_single(base, 1.3, 0, 1.51);
    add_single(base, 3.9, 1, 0.1);
    add_single(base, 2.9, 1, 2.8);

    for (int k = 0; k < 16; k++)
      for (int distance = 3; distance <= 14; distance++)
        add_single(base, positions[k], 9, positions[(k * 5 + distance) % 16]);

    add_pair(base * PERIOD + 31.2, base * PERIOD + 1.2);
    add_single(base, 2.6, 0, 2.4);
    add_single(base, 0.1, -1, 3.9);
    for (int k = 0; k < 4; k++)
      add_pair(base * PERIOD + positions[4*k+1], base * PERIOD + positions[4*k+1] + 100.0 + 1.1 * k);
    add_pair(base * PERIOD + 0.6, base * PERIOD + 50.9);
    add_single(base, 2.2, 30, 0.7);
    add_single(base, 0.2, 70, 1.0);
    for (int k = 0; k < 4; k++)
      add_pair(base * PERIOD + 1.37 + 0.8 * k, base * PERIOD + 1.37 + 0.8 * k + 40.4 + 0.9 * k);
    add_single(base, 1.1, 12, 3.3);
    for (int k = 0; k < 16; k++) add_single(base, positions[k], 3 + k, positions[(k * 7 + 2) % 16]);

    clk0_edge = in_period(offset);
    clk8_edge = PERIOD / 2 + offset;
    add_single(base, clk0_edge, 11, clk8_edge);
    add_single(base, clk8_edge, 11, clk0_edge);
  endtask

  // CASES
  task automatic case_rtl_bench(input real offset);
    alkeda_params p;
    p = new();
    p.clock_offset = offset;
    pair_start.delete();
    pair_stop.delete();
    collect_pairs(offset);
    begin_case();
    foreach (pair_start[i])
      expect_code($sformatf("START %0.3f STOP %0.3f", pair_start[i], pair_stop[i]),
                  expected_code(pair_start[i], pair_stop[i], p),
                  ideal_code(pair_start[i], pair_stop[i]));
    end_case($sformatf("ideal model gives the RTL bench's codes at clock offset %0.1f ns", offset));
  endtask

  // A single-bit flip anywhere in a clean run, against the majority-and-boundary rule.
  task automatic case_decoder();
    logic [15:0] sample;
    int boundaries, found;
    begin_case();
    for (int width = 4; width <= 12; width++) begin
      for (int top = 0; top < 16; top++) begin
        for (int flip = -1; flip < 16; flip++) begin
          if (flip >= 0 && (width < 6 || width > 10)) continue;
          sample = '0;
          for (int k = 0; k < width; k++) sample[(top-k+16)%16] = 1'b1;
          if (flip >= 0) sample[flip] = ~sample[flip];
          reference_fine(sample, found, boundaries);
          if (boundaries == 1) expect_code($sformatf("pattern %b", sample), fine_code(sample), found);
        end
      end
    end
    end_case("fine code is the 1-to-0 boundary after the majority");
  endtask

  task automatic case_phase_error();
    alkeda_params p;
    p = new();
    p.set_edge_time(5, 5 * STEP + 0.1);
    begin_case();
    // START 50 ps after the ideal edge of phase 5 now lies before it, so it
    // reads fine 4 and the code grows by one.
    expect_code("START before the late phase 5", expected_code(81.30, 101.80, p), 83);
    expect_code("START after the late phase 5", expected_code(81.36, 101.80, p), 82);
    expect_code("STOP before the late phase 5", expected_code(80.60, 101.30, p), 82);
    expect_code("STOP after the late phase 5", expected_code(80.60, 101.36, p), 83);
    end_case("a late phase edge moves the codes on both sides by one");
  endtask

  task automatic case_path_delays();
    alkeda_params p;
    p = new();
    p.start_delay = 0.4;
    p.stop_delay = 0.9;
    begin_case();
    // A 12.6 ns interval reaches the latches as 52.4 LSB with the STOP path
    // 0.5 ns longer, and as 48.4 LSB the other way.
    expect_code("STOP path longer by 0.5 ns", expected_code(80.7, 93.3, p), 52);
    p.start_delay = 0.9;
    p.stop_delay = 0.4;
    expect_code("START path longer by 0.5 ns", expected_code(80.7, 93.3, p), 48);
    end_case("path delays add to the interval with the right sign");
  endtask

  task automatic case_latch_offset();
    alkeda_params p;
    p = new();
    p.set_latch_offset(1'b0, 9, -0.1);
    p.set_latch_offset(1'b1, 9, 0.1);
    begin_case();
    expect_code("START latch 9 early", expected_code(82.18, 100.70, p), 73);
    expect_code("STOP latch 9 late", expected_code(80.70, 102.30, p), 86);
    end_case("latch offsets move their own phase edge only");
  endtask

  // Beyond a quarter period of clock offset an event at fine 4 is caught by
  // the clk0 edge of its own period, so the count comes out one period high.
  task automatic case_clock_offset();
    alkeda_params p;
    p = new();
    p.clock_offset = 1.2;
    begin_case();
    expect_code("START at fine 4 beside the clk0 edge", expected_code(81.1, 101.8, p), 99);
    p.clock_offset = 0.9;
    expect_code("START at fine 4 within a quarter period", expected_code(81.1, 101.8, p), 83);
    end_case("clock offset beyond 1 ns breaks the count");
  endtask

  task automatic case_random();
    alkeda_random random;
    real sum, squares, value;
    int heads;
    random = new();
    begin_case();
    sum = 0;
    squares = 0;
    heads = 0;
    for (int i = 0; i < 50000; i++) begin
      value = random.normal();
      sum += value;
      squares += value * value;
      heads += random.coin();
    end
    case_checks++;
    if ($sqrt(squares / 50000) < 0.985 || $sqrt(squares / 50000) > 1.015 || sum / 50000 > 0.02
        || sum / 50000 < -0.02 || heads < 24400 || heads > 25600) begin
      case_failures++;
      $display("#   sigma %0.4f, mean %0.4f, heads %0d of 50000", $sqrt(squares / 50000),
               sum / 50000, heads);
    end
    end_case("generator gives unit sigma, zero mean and fair coins");
  endtask

  task automatic case_jitter();
    alkeda_params p;
    real errors;
    p = new();
    for (int k = 0; k < 16; k++) p.set_jitter(k, 0.02);
    begin_case();
    // START 10 ps after the ideal edge of phase 6 with 20 ps rms: fine 5
    // when the edge comes more than 10 ps late, 31% of the time.
    errors = 0;
    for (int i = 0; i < 5000; i++)
      if (expected_code(81.51, 101.87, p) == 82) errors += 1.0;
    case_checks++;
    if (errors / 5000 < 0.28 || errors / 5000 > 0.34) begin
      case_failures++;
      $display("#   %0.4f of codes one high, expected 0.31", errors / 5000);
    end
    end_case("edge jitter moves a code as often as the gaussian says");
  endtask

  task automatic case_metastable();
    alkeda_params p;
    int high;
    p = new();
    p.metastable_window = 0.02;
    begin_case();
    high = 0;
    for (int i = 0; i < 1000; i++) if (expected_code(81.505, 101.80, p) == 82) high++;
    case_checks++;
    if (high < 430 || high > 570) begin
      case_failures++;
      $display("#   %0d of 1000 inside the window read the earlier code", high);
    end
    for (int i = 0; i < 1000; i++) expect_code("outside the window", expected_code(81.515, 101.80, p), 81);
    end_case("latches decide at random inside the metastable window only");
  endtask

  initial begin
    case_rtl_bench(-0.5);
    case_rtl_bench(0.0);
    case_rtl_bench(0.5);
    case_decoder();
    case_phase_error();
    case_path_delays();
    case_latch_offset();
    case_clock_offset();
    case_random();
    case_jitter();
    case_metastable();
    $finish;
  end

endmodule
