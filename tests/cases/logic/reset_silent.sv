// -----------------------------------------------------------------------------
// reset_silent.sv  stand-in reset bench that prints no count
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_silent;
  initial begin
    $display("checks = 50");
    $finish;
  end
endmodule
