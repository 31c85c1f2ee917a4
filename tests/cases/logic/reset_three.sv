// -----------------------------------------------------------------------------
// reset_three.sv  stand-in reset bench with three unknowns
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_three;
  initial begin
    $display("unknowns = 3");
    $display("checks = 50");
    $finish;
  end
endmodule
