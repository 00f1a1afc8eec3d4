`timescale 1ns / 1ps

// Scalar ports only, inputs before outputs: d_cosim connects the instance's
// nodes to the ports of the top module in this declaration order.
module conversion_cosim (
    input  wire clk0,
    input  wire clk8,
    input  wire enable,
    input  wire frame,
    input  wire locked,
    input  wire start_evt,
    input  wire stop_evt,
    input  wire start_q0,
    input  wire start_q1,
    input  wire start_q2,
    input  wire start_q3,
    input  wire start_q4,
    input  wire start_q5,
    input  wire start_q6,
    input  wire start_q7,
    input  wire start_q8,
    input  wire start_q9,
    input  wire start_q10,
    input  wire start_q11,
    input  wire start_q12,
    input  wire start_q13,
    input  wire start_q14,
    input  wire start_q15,
    input  wire stop_q0,
    input  wire stop_q1,
    input  wire stop_q2,
    input  wire stop_q3,
    input  wire stop_q4,
    input  wire stop_q5,
    input  wire stop_q6,
    input  wire stop_q7,
    input  wire stop_q8,
    input  wire stop_q9,
    input  wire stop_q10,
    input  wire stop_q11,
    input  wire stop_q12,
    input  wire stop_q13,
    input  wire stop_q14,
    input  wire stop_q15,
    output wire code0,
    output wire code1,
    output wire code2,
    output wire code3,
    output wire code4,
    output wire code5,
    output wire code6,
    output wire code7,
    output wire code8,
    output wire code9,
    output wire valid,
    output wire overflow
);

  // INPUT LEVELS
  // A bridge reports a level between its in_low and in_high as unknown. Each
  // input keeps its last known value through that band, because 0-to-x and
  // x-to-1 would otherwise count as two rising clock edges.
  logic [38:0] raw, held;

  assign raw = {stop_q15, stop_q14, stop_q13, stop_q12, stop_q11, stop_q10, stop_q9, stop_q8,
                stop_q7, stop_q6, stop_q5, stop_q4, stop_q3, stop_q2, stop_q1, stop_q0,
                start_q15, start_q14, start_q13, start_q12, start_q11, start_q10, start_q9, start_q8,
                start_q7, start_q6, start_q5, start_q4, start_q3, start_q2, start_q1, start_q0,
                stop_evt, start_evt, locked, frame, enable, clk8, clk0};

  always @(raw) begin
    for (int k = 0; k < 39; k++) begin
      if (raw[k] === 1'b0 || raw[k] === 1'b1) held[k] = raw[k];
    end
  end

  conversion logic_block (
      .clk0     (held[0]),
      .clk8     (held[1]),
      .enable   (held[2]),
      .frame    (held[3]),
      .locked   (held[4]),
      .start_evt(held[5]),
      .stop_evt (held[6]),
      .start_q  (held[22:7]),
      .stop_q   (held[38:23]),
      .code     ({code9, code8, code7, code6, code5, code4, code3, code2,
                  code1, code0}),
      .valid    (valid),
      .overflow (overflow)
  );

endmodule
