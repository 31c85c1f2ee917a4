// -----------------------------------------------------------------------------
// broken_bench.sv  stand-in logic bench that does not compile
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module broken_bench;
  initial $display("checks = 1")
endmodule
