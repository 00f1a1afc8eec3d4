// Latch-based clock gate and clock buffer, the kit's cells when SKY130_CELLS is defined.
`timescale 1ns / 1ps

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SKY130_CELLS
  sky130_fd_sc_hd__dlclkp_1 kit_gate (
      .CLK (clock),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clock) enable_latched = enable;
  end

  assign gated = clock & enable_latched;
`endif

endmodule

module clock_root (
    input  logic clock,
    output logic buffered
);

`ifdef SKY130_CELLS
  sky130_fd_sc_hd__clkbuf_8 kit_buffer (
      .A(clock),
      .X(buffered)
  );
`else
  assign buffered = clock;
`endif

endmodule
