`timescale 1ns / 1ps

module salto_ctrl (
    input  logic clk,
    input  logic en,
    output logic clkp,
    output logic loop_on
);

  logic en_meta, en_sync;
  logic count_clk;
  logic [3:0] lfsr;

  // en clears at once and is released through two stages, so the pump stops
  // the moment en falls and starts only on a clean clock. en_meta takes en
  // itself, which is high whenever the reset is released, to save a tie cell.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // glitch-free pump clock gate, the kit's latch-and-gate cell
  sky130_fd_sc_hd__dlclkp_1 pump_gate (
      .CLK (clk),
      .GATE(en_sync),
      .GCLK(clkp)
  );

  // the counter's clock stops once the loop is on, which also holds loop_on
  sky130_fd_sc_hd__dlclkp_1 count_gate (
      .CLK (clkp),
      .GATE(~loop_on),
      .GCLK(count_clk)
  );

  // release the loop on the 15th clkp edge; a 4-bit maximal lfsr needs one
  // gate, and 4'b1111 is its 15th state counted from 4'b1110
  always_ff @(posedge count_clk or negedge en) begin
    if (!en) begin
      lfsr    <= 4'b1110;
      loop_on <= 1'b0;
    end else begin
      lfsr    <= {lfsr[2:0], lfsr[3] ^ lfsr[2]};
      loop_on <= &lfsr;
    end
  end

endmodule
