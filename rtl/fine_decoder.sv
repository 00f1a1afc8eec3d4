// Fine code of one event from its sixteen bubble-filtered phase samples.
`timescale 1ns / 1ps

module fine_decoder (
    input  logic [15:0] sample,
    output logic [3:0]  fine
);

  // QUADRANT FROM PHASES 0, 4, 8 AND 12
  // The run of ones after the filter is 4 to 12 samples long for any duty
  // cycle between 25% and 75%, so its leading edge lies in the quadrant whose
  // own phase is high while the next quadrant's phase is low.
  logic [3:0] quadrant_phase;
  logic [3:0] head;

  for (genvar q = 0; q < 4; q++) begin : g_quadrant
    majority filter (
        .a(sample[(4*q+15)%16]),
        .b(sample[4*q]),
        .c(sample[4*q+1]),
        .y(quadrant_phase[q])
    );
    assign head[q] = quadrant_phase[q] & ~quadrant_phase[(q+1)%4];
  end

  assign fine[3] = head[2] | head[3];
  assign fine[2] = head[1] | head[3];

  // POSITION INSIDE THE QUADRANT
  logic [16:0] ring;  // sample 0 repeated above sample 15
  logic [4:0] window;  // samples 4Q to 4Q+4
  logic [3:1] inner;  // filtered samples 4Q+1 to 4Q+3, a thermometer

  assign ring = {sample[0], sample};

  for (genvar i = 0; i < 5; i++) begin : g_window
    select4 pick (
        .data  ({ring[12+i], ring[8+i], ring[4+i], ring[i]}),
        .select(fine[3:2]),
        .y     (window[i])
    );
  end

  for (genvar i = 1; i < 4; i++) begin : g_inner
    majority filter (
        .a(window[i-1]),
        .b(window[i]),
        .c(window[i+1]),
        .y(inner[i])
    );
  end

  assign fine[1] = inner[2];
  assign fine[0] = (inner[1] & ~inner[2]) | inner[3];

endmodule

// Synthesis keeps these leaves apart so that each maps to one kit cell.
module majority (
    input  logic a,
    input  logic b,
    input  logic c,
    output logic y
);
  assign y = (a & b) | (b & c) | (a & c);
endmodule

module select4 (
    input  logic [3:0] data,
    input  logic [1:0] select,
    output logic       y
);
  assign y = data[select];
endmodule
