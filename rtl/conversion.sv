// Converts one START-to-STOP interval per frame into a 10-bit code.
`timescale 1ns / 1ps

module conversion (
    input  logic        clk0,
    input  logic        clk8,
    input  logic        enable,
    input  logic        frame,
    input  logic        locked,
    input  logic        start_evt,
    input  logic        stop_evt,
    input  logic [15:0] start_q,
    input  logic [15:0] stop_q,
    output logic [9:0]  code,
    output logic        valid,
    output logic        overflow
);

  // FRAME SYNCHRONISER AND CLOCK GATES
  // frame_sync, frame_meta and run8 are the only registers on free-running
  // clocks. frame_sync is also the asynchronous clear of the conversion
  // state, which is therefore reset whenever frame is low. The clk8 gate
  // latch closes half a period after clk0 rises, so its enable comes from
  // run8, a second synchroniser stage on clk8. That gate opens half a period
  // before the clk0 gates.
  //
  // Each clk0 group has a gate of its own, open only at the edges where the
  // group can change, because a clocked register draws power whether or not
  // its data moves. Over a conversion only the STOP synchronisers and marker,
  // the step, start_held and the count's three low bits are clocked every
  // period. The five gates take clk0 through one clock buffer, which keeps
  // the clk0 pin at 7.5 fF, close to the stand-in load of about 7.7 fF that
  // matches it on ck16 in dll_core.
  logic frame_meta, frame_sync;
  logic done;
  logic run, run8;
  logic start_open, count_open, carry_open, difference_open;
  logic gclk_stop, gclk_start, gclk_count, gclk_carry, gclk_difference, gclk8;
  logic clk0_gates;

  always_ff @(posedge clk0 or negedge enable) begin
    if (!enable) {frame_sync, frame_meta} <= 2'b00;
    else {frame_sync, frame_meta} <= {frame_meta, frame};
  end

  always_ff @(posedge clk8 or negedge enable) begin
    if (!enable) run8 <= 1'b0;
    else run8 <= frame_meta & ~done;
  end

  assign run = frame_sync & ~done;

  clock_root root0 (
      .clock   (clk0),
      .buffered(clk0_gates)
  );

  clock_gate gate_stop (
      .clock (clk0_gates),
      .enable(run),
      .gated (gclk_stop)
  );

  clock_gate gate_start (
      .clock (clk0_gates),
      .enable(start_open),
      .gated (gclk_start)
  );

  clock_gate gate_count (
      .clock (clk0_gates),
      .enable(count_open),
      .gated (gclk_count)
  );

  clock_gate gate_carry (
      .clock (clk0_gates),
      .enable(carry_open),
      .gated (gclk_carry)
  );

  clock_gate gate_difference (
      .clock (clk0_gates),
      .enable(difference_open),
      .gated (gclk_difference)
  );

  clock_gate gate8 (
      .clock (clk8),
      .enable(run8),
      .gated (gclk8)
  );

  // EVENT CAPTURE
  // Only the first register of each clk0 chain and the clk8 capture register
  // may go metastable, and nothing reads them but the next register. The clk8
  // capture is copied into the clk0 domain half a period after it is taken,
  // so every marker path below is a full period long.
  logic [1:0] start_seen0, stop_seen0;  // clk0 samples
  logic start_capture8, stop_capture8;  // clk8 sample
  logic [1:0] start_seen8, stop_seen8;  // clk8 sample, copied at clk0

  // The clk8 captures need no clear: the clk8 gate opens first, so they are
  // sampled afresh before any clk0 register reads them.
  always_ff @(posedge gclk8) begin
    start_capture8 <= start_evt;
    stop_capture8  <= stop_evt;
  end

  always_ff @(posedge gclk_start or negedge frame_sync) begin
    if (!frame_sync) begin
      start_seen0 <= '0;
      start_seen8 <= '0;
    end else begin
      start_seen0 <= {start_seen0[0], start_evt};
      start_seen8 <= {start_seen8[0], start_capture8};
    end
  end

  always_ff @(posedge gclk_stop or negedge frame_sync) begin
    if (!frame_sync) begin
      stop_seen0 <= '0;
      stop_seen8 <= '0;
    end else begin
      stop_seen0 <= {stop_seen0[0], stop_evt};
      stop_seen8 <= {stop_seen8[0], stop_capture8};
    end
  end

  // FINE CODES
  logic [3:0] start_fine_now, start_fine, stop_fine;
  logic [1:0] start_quadrant;  // quadrant of start_fine_now, one edge later

  fine_decoder start_decoder (
      .sample(start_q),
      .fine  (start_fine_now)
  );

  fine_decoder stop_decoder (
      .sample(stop_q),
      .fine  (stop_fine)
  );

  // EVENT MARKERS
  // Each tap is chosen so that the marker rises at clk0 edge n+3 for an event
  // in period n, whichever domain resolved it.
  function automatic logic marker(input logic [1:0] quadrant, input logic [1:0] seen0,
                                  input logic [1:0] seen8);
    case (quadrant)
      2'd0:    return seen8[1];  // fine 0 to 3, first clk8 edge in period n
      2'd3:    return seen8[0];  // fine 12 to 15, first clk8 edge in period n+1
      default: return seen0[1];  // fine 4 to 11
    endcase
  endfunction

  logic start_mark, stop_mark;
  logic start_next, stop_next;  // the markers after the coming edge

  assign start_next = start_mark | marker(start_quadrant, start_seen0, start_seen8);
  assign stop_next  = stop_mark | marker(stop_fine[3:2], stop_seen0, stop_seen8);

  always_ff @(posedge gclk_start or negedge frame_sync) begin
    if (!frame_sync) start_mark <= 1'b0;
    else start_mark <= start_next;
  end

  always_ff @(posedge gclk_stop or negedge frame_sync) begin
    if (!frame_sync) stop_mark <= 1'b0;
    else stop_mark <= stop_next;
  end

  // START FINE CODE AND LOCK
  // The start quadrant is registered at every edge and is read only until
  // the start marker rises. The whole fine code and the lock are held from
  // that edge. The lock synchroniser is three deep and cleared with the
  // frame, so a START that was already high when the clocks began (its
  // period unknown) is taken as unlocked.
  logic start_locked;
  logic [2:0] locked_sync;

  always_ff @(posedge gclk_start or negedge frame_sync) begin
    if (!frame_sync) begin
      locked_sync    <= '0;
      start_quadrant <= '0;
      start_fine     <= '0;
      start_locked   <= 1'b0;
    end else begin
      locked_sync    <= {locked_sync[1:0], locked};
      start_quadrant <= start_fine_now[3:2];
      if (!start_mark) begin
        start_fine   <= start_fine_now;
        start_locked <= locked_sync[2];
      end
    end
  end

  // FINE DIFFERENCE
  // The borrow and the difference are taken at the edge that raises the
  // stop marker. start_fine takes its last value at the edge that raises
  // the start marker, and both read the live code until the edge after that
  // (start_held low), so every path from start_fine has two periods, which
  // covers the skew between its gated clock and theirs. Each pair is
  // selected after the subtractions, which keeps start_held off them. The
  // difference is clocked only once a STOP is in the synchronisers.
  logic [3:0] fine_difference;  // F_stop - F_start, modulo 16
  logic borrow;
  logic start_held;

  assign borrow = start_held ? stop_fine < start_fine : stop_fine < start_fine_now;

  always_ff @(posedge gclk_difference or negedge frame_sync) begin
    if (!frame_sync) fine_difference <= '0;
    else if (start_held) fine_difference <= stop_fine - start_fine;
    else fine_difference <= stop_fine - start_fine_now;
  end

  // COARSE COUNT
  // The count starts at -1 and steps at every edge from the one that raises
  // the start marker to the one that raises the stop marker, dropping that
  // last step on a fine borrow, so it ends at the code above its four fine
  // bits. Steps are registered and total adds the pending one, which keeps
  // the marker logic and the incrementer on separate paths. ahead is kept
  // one above count, so total is a select rather than an increment.
  //
  // Only ahead's three low bits are clocked at every step. The count's low
  // bits are ahead's less one, and the high halves of both are clocked only
  // at the two steps around a carry out of the low bits.
  logic [6:0] count, ahead, total;
  logic [2:0] ahead_low;
  logic [3:0] ahead_high, count_high;
  logic step;
  logic in_range, beyond_range, timeout;
  logic finish;

  assign ahead = {ahead_high, ahead_low};
  assign count = {count_high, ahead_low - 3'd1};
  assign total = step ? ahead : count;
  assign in_range = ~total[6];
  assign beyond_range = total[6] & ~total[5];  // 64 to 66
  assign timeout = count[6] & ~count[5];  // 64 steps taken, 65 with the pending one
  assign finish = stop_mark | (start_mark & timeout);

  always_ff @(posedge gclk_count or negedge frame_sync) begin
    if (!frame_sync) begin
      ahead_low  <= '0;
      step       <= 1'b0;
      start_held <= 1'b0;
    end else begin
      if (step) ahead_low <= ahead_low + 3'd1;
      step       <= start_next & ~stop_mark & ~(stop_next & borrow);
      start_held <= start_mark;
    end
  end

  always_ff @(posedge gclk_carry or negedge frame_sync) begin
    if (!frame_sync) begin
      count_high <= '1;
      ahead_high <= '0;
    end else begin
      count_high <= total[6:3];
      if (step) ahead_high <= ahead_high + {3'd0, &ahead_low};
    end
  end

  // GATE ENABLES
  // A closed gate only ever skips an edge at which its registers would keep
  // their value or are no longer read. The start group is open at the
  // finish as well, for the result and done.
  assign start_open = run & (~start_mark | finish);
  assign count_open = run & start_next;
  assign carry_open = run & step & (ahead_low == 3'd7 || ahead_low == 3'd0);
  assign difference_open = run & ~stop_mark & (|stop_seen0 | |stop_seen8);

  always_ff @(posedge gclk_start or negedge frame_sync) begin
    if (!frame_sync) done <= 1'b0;
    else done <= done | finish;
  end

  // RESULT
  // The result registers load zero at every edge of the start group before
  // the finish and the result at it. start_mark is clear at the first edge
  // of a frame, so the last result is cleared there. The clocks stop right
  // after the finish, so the result is held until the next frame starts
  // them again.
  logic result_valid;

  assign result_valid = start_mark & stop_mark & start_locked & in_range;

  always_ff @(posedge gclk_start or negedge enable) begin
    if (!enable) begin
      code     <= '0;
      valid    <= 1'b0;
      overflow <= 1'b0;
    end else begin
      valid    <= result_valid;
      overflow <= finish & start_mark & beyond_range;
      code     <= result_valid ? {total[5:0], fine_difference} : '0;
    end
  end

endmodule
