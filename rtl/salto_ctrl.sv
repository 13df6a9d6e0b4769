`timescale 1ns / 1ps

module salto_ctrl (
    input  logic clk,
    input  logic en,
    output logic clkp,
    output logic loop_on
);

  logic por_n, reset_n;
  logic en_meta, en_sync;
  logic count_clk, loop_off;
  logic [3:0] count, count_n;

  // the flops power up in any state, so the reset also waits for vdd to settle
  salto_por por (
      .POR_N(por_n)
  );

  assign reset_n = en & por_n;

  // the reset clears at once and is released through two stages, so the pump
  // stops the moment en falls and starts only on a clean clock. en_meta takes
  // en itself, which is high whenever the reset is released, to save a tie cell.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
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
      .GATE(loop_off),
      .GCLK(count_clk)
  );

  // ripple counter: each stage toggles through its own Q_N and clocks the
  // next on its falling Q, so every state leads to the wrap even without the
  // power-on clear
  sky130_fd_sc_hd__dfrbp_1 count_0 (
      .CLK(count_clk), .D(count_n[0]), .RESET_B(reset_n), .Q(count[0]), .Q_N(count_n[0])
  );
  sky130_fd_sc_hd__dfrbp_1 count_1 (
      .CLK(count_n[0]), .D(count_n[1]), .RESET_B(reset_n), .Q(count[1]), .Q_N(count_n[1])
  );
  sky130_fd_sc_hd__dfrbp_1 count_2 (
      .CLK(count_n[1]), .D(count_n[2]), .RESET_B(reset_n), .Q(count[2]), .Q_N(count_n[2])
  );
  sky130_fd_sc_hd__dfrbp_1 count_3 (
      .CLK(count_n[2]), .D(count_n[3]), .RESET_B(reset_n), .Q(count[3]), .Q_N(count_n[3])
  );

  // the wrap from 15 to 0 is the 16th clkp edge after reset
  sky130_fd_sc_hd__dfrbp_1 loop_flop (
      .CLK(count_n[3]), .D(en), .RESET_B(reset_n), .Q(loop_on), .Q_N(loop_off)
  );

endmodule
