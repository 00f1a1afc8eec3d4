// Code-density run of the model over the full range, one histogram per parameter file.
`timescale 1ns / 1ps

module code_density;
  import alkeda_model_pkg::*;
  import alkeda_params_file_pkg::*;

  localparam int CODES = 1024;
  localparam int DEFAULT_HITS = 20000;  // per code

  // HITS
  // START is spread uniformly over one period and the interval between the
  // latch clocks uniformly from zero to 1024 LSB. Code 0 therefore gets
  // about half the hits of a full code.
  int histogram[CODES];
  longint none_count, overflow_count;

  initial begin
    alkeda_params p;
    alkeda_random spread;
    string params_path, histogram_path;
    int hits, handle, code;
    longint total;
    real lsb, start_time, interval;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("histogram=%s", histogram_path)) $fatal(1, "no +histogram=FILE");
    if (!$value$plusargs("hits=%d", hits)) hits = DEFAULT_HITS;
    if (hits < 1) $fatal(1, "+hits must be at least 1");

    p = new();
    read_params(params_path, p);
    spread = new(64'd1);
    lsb = p.period / PHASES;
    total = longint'(hits) * CODES;
    none_count = 0;
    overflow_count = 0;
    foreach (histogram[c]) histogram[c] = 0;

    for (longint i = 0; i < total; i++) begin
      start_time = 10.0 * p.period + p.period * spread.uniform();
      interval = CODES * lsb * spread.uniform();
      code = expected_code(start_time, start_time + p.start_delay - p.stop_delay + interval, p);
      if (code == CODE_NONE) none_count++;
      else if (code == CODE_OVERFLOW) overflow_count++;
      else histogram[code]++;
    end

    handle = $fopen(histogram_path, "w");
    if (handle == 0) $fatal(1, "cannot write %s", histogram_path);
    $fdisplay(handle, "# code count, %0d hits per code, %0d without a result, %0d overflows", hits,
              none_count, overflow_count);
    foreach (histogram[c]) $fdisplay(handle, "%0d %0d", c, histogram[c]);
    $fclose(handle);
    $finish;
  end

endmodule
