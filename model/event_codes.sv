// Codes of the model for a list of START and STOP times, one parameter file.
`timescale 1ns / 1ps

module event_codes;
  import alkeda_model_pkg::*;
  import alkeda_params_file_pkg::*;

  // EVENTS
  // One line "start stop" per conversion, times in ns from a phase-0 edge.
  // Each code goes out on its own line, -1 where neither valid nor overflow
  // would rise and 1024 for an overflow.
  initial begin
    alkeda_params p;
    string params_path, events_path, codes_path, line, words[$];
    int events, codes, line_number, count;
    p = new();

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("events=%s", events_path)) $fatal(1, "no +events=FILE");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=FILE");
    read_params(params_path, p);

    events = $fopen(events_path, "r");
    if (events == 0) $fatal(1, "cannot open the event file %s", events_path);
    codes = $fopen(codes_path, "w");
    if (codes == 0) $fatal(1, "cannot write %s", codes_path);
    line_number = 0;
    count = 0;
    while ($fgets(line, events) > 0) begin
      line_number++;
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[0]) || !is_number(words[1]))
        $fatal(1, "%s, line %0d: not 'start stop' in ns", events_path, line_number);
      $fdisplay(codes, "%0d", expected_code(words[0].atoreal(), words[1].atoreal(), p));
      count++;
    end
    $fclose(events);
    $fclose(codes);
    if (count == 0) $fatal(1, "%s holds no events", events_path);
    $finish;
  end

endmodule
