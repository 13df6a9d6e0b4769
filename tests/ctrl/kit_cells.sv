`timescale 1ns / 1ps

// behavioural stand-ins for the kit cells that salto_ctrl instantiates; the
// stored bit is a parameter so that a test can start from any power-up state

module sky130_fd_sc_hd__dfrbp_1 #(
    parameter bit INIT = 1'b0
) (
    input  logic CLK,
    input  logic D,
    input  logic RESET_B,
    output logic Q,
    output logic Q_N
);

  logic state = INIT;

  // nets leaving x at time zero are power-up, not clock edges
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) state <= 1'b0;
    else if ($time > 0) state <= D;

  assign Q   = state;
  assign Q_N = ~state;

endmodule

module sky130_fd_sc_hd__dlclkp_1 #(
    parameter bit INIT = 1'b0
) (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

  logic enable = INIT;

  always_latch if (CLK === 1'b0) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
