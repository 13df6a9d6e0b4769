`timescale 1ns / 1ps

// one power-up of salto_ctrl with en high from the start (or a reset pulse on
// en, or a power-on clear of POR ns), every stored bit given by STATE; prints
// one line per case
module power_up_case #(
    parameter int STATE = 0,
    parameter bit CLK_HIGH = 1'b0,
    parameter bit RESET = 1'b0,
    parameter int POR = 0
);

  localparam int LIMIT = 16;
  localparam int CYCLES = 60;

  logic clk = CLK_HIGH;
  logic en = 1'b1;
  logic clkp, loop_on;

  salto_ctrl dut (.clk, .en, .clkp, .loop_on);

  defparam dut.count_0.INIT = STATE[0];
  defparam dut.count_1.INIT = STATE[1];
  defparam dut.count_2.INIT = STATE[2];
  defparam dut.count_3.INIT = STATE[3];
  defparam dut.loop_flop.INIT = STATE[4];
  defparam dut.pump_gate.INIT = STATE[5];
  defparam dut.count_gate.INIT = STATE[6];
  defparam dut.por.HOLD = POR;

  initial begin
    dut.en_meta = STATE[7];
    dut.en_sync = STATE[8];
    if (RESET) begin
      #3 en = 1'b0;
      #20 en = 1'b1;
    end
  end

  always #5 clk = ~clk;

  // release edge: the clkp rising edge counted from the pump's start after
  // which loop_on is first seen high, 0 if it was high from power-up
  int edges = 0, release_edge = -1, late = 0, drops = 0;

  always @(posedge clkp) if ($time > 0) edges++;

  initial #1 if (loop_on === 1'b1 && !RESET && POR == 0) release_edge = 0;

  always @(negedge clkp)
    if (loop_on === 1'b1 && release_edge < 0) release_edge = edges;

  always @(posedge dut.count_clk) if ($time > 0 && release_edge >= 0) late++;

  always @(negedge loop_on) if (release_edge >= 0) drops++;

  initial begin
    #(CYCLES * 10);
    if (release_edge < 0 || release_edge > LIMIT || late != 0 || drops != 0 || loop_on !== 1'b1
        || ((RESET || POR > 0) && release_edge != LIMIT))
      $display("miss state %0d clk_high %0d reset %0d por %0d release %0d late %0d drops %0d",
               STATE, CLK_HIGH, RESET, POR, release_edge, late, drops);
    else
      $display("case state %0d clk_high %0d reset %0d por %0d release %0d", STATE, CLK_HIGH,
               RESET, POR, release_edge);
  end

endmodule

module power_up;

  for (genvar state = 0; state < 512; state++) begin : cases
    power_up_case #(.STATE(state), .CLK_HIGH(1'b0)) low ();
    power_up_case #(.STATE(state), .CLK_HIGH(1'b1)) high ();
    power_up_case #(.STATE(state), .CLK_HIGH(1'b0), .POR(37)) clear_low ();
    power_up_case #(.STATE(state), .CLK_HIGH(1'b1), .POR(37)) clear_high ();
  end

  power_up_case #(.STATE(0), .RESET(1'b1)) reset_low ();
  power_up_case #(.STATE(511), .RESET(1'b1)) reset_high ();

  initial #1000 $finish;

endmodule
