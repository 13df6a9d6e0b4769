`timescale 1ns / 1ps

// stand-in for the power-on clear: high from the start, or low from 1 ns for HOLD ns
module salto_por #(
    parameter int HOLD = 0
) (
    output logic POR_N
);

  initial begin
    POR_N = 1'b1;
    if (HOLD > 0) begin
      #1 POR_N = 1'b0;
      #(HOLD) POR_N = 1'b1;
    end
  end

endmodule
