// Reads the model's parameters from a text file, for the Verilator tops.
`timescale 1ns / 1ps

package alkeda_params_file_pkg;
  import alkeda_model_pkg::*;

  // PARAMETER FILE
  // One key per line with its value, or sixteen values for the per-phase
  // keys, all times in ns. Every key must be given exactly once.
  string scalar_keys[5] = '{"period", "start_delay", "stop_delay", "clock_offset", "metastable_window"};
  string phase_keys[4] = '{"edge_time", "start_offset", "stop_offset", "jitter"};

  function automatic bit is_number(input string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  task automatic split(input string line, output string words[$]);
    int first;
    words.delete();
    first = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
        if (first >= 0) words.push_back(line.substr(first, i - 1));
        first = -1;
        if (i < line.len() && line[i] == "#") break;
      end else if (first < 0) first = i;
    end
  endtask

  function automatic int key_index(input string key, input string keys[]);
    foreach (keys[i]) if (keys[i] == key) return i;
    return -1;
  endfunction

  task automatic read_params(input string path, input alkeda_params p);
    int handle, line_number, scalar, phase;
    string line, words[$];
    int seen[string];
    real values[PHASES];
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      split(line, words);
      if (words.size() == 0) continue;
      if (seen.exists(words[0])) $fatal(1, "%s, line %0d: %s is given twice", path, line_number, words[0]);
      seen[words[0]] = 1;
      for (int i = 1; i < words.size(); i++)
        if (!is_number(words[i]))
          $fatal(1, "%s, line %0d: '%s' is not a number", path, line_number, words[i]);
      scalar = key_index(words[0], scalar_keys);
      phase = key_index(words[0], phase_keys);
      if (scalar >= 0) begin
        if (words.size() != 2)
          $fatal(1, "%s, line %0d: %s takes one value", path, line_number, words[0]);
        case (scalar)
          0: p.period = words[1].atoreal();
          1: p.start_delay = words[1].atoreal();
          2: p.stop_delay = words[1].atoreal();
          3: p.clock_offset = words[1].atoreal();
          default: p.metastable_window = words[1].atoreal();
        endcase
      end else if (phase >= 0) begin
        if (words.size() != PHASES + 1)
          $fatal(1, "%s, line %0d: %s takes %0d values", path, line_number, words[0], PHASES);
        for (int k = 0; k < PHASES; k++) values[k] = words[k+1].atoreal();
        for (int k = 0; k < PHASES; k++)
          case (phase)
            0: p.set_edge_time(k, values[k]);
            1: p.set_latch_offset(1'b0, k, values[k]);
            2: p.set_latch_offset(1'b1, k, values[k]);
            default: p.set_jitter(k, values[k]);
          endcase
      end else $fatal(1, "%s, line %0d: unknown key '%s'", path, line_number, words[0]);
    end
    $fclose(handle);
    foreach (scalar_keys[i])
      if (!seen.exists(scalar_keys[i])) $fatal(1, "%s: no %s", path, scalar_keys[i]);
    foreach (phase_keys[i])
      if (!seen.exists(phase_keys[i])) $fatal(1, "%s: no %s", path, phase_keys[i]);
    if (!(p.period > 0.0)) $fatal(1, "%s: the period must be positive", path);
    if (p.metastable_window < 0.0) $fatal(1, "%s: the metastable window is negative", path);
    for (int k = 0; k < PHASES; k++) begin
      if (p.jitter(k) < 0.0) $fatal(1, "%s: jitter of phase %0d is negative", path, k);
      if (k > 0 && !(p.edge_time(k) > p.edge_time(k - 1)))
        $fatal(1, "%s: phase edges are not in order at phase %0d", path, k);
    end
    if (!(p.edge_time(PHASES - 1) < p.edge_time(0) + p.period))
      $fatal(1, "%s: phase 15 lies a period or more after phase 0", path);
  endtask

endpackage
