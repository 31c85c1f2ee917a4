// -----------------------------------------------------------------------------
// transfer_tb.sv  trimmed transfer of the channel model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module transfer_tb;

  localparam real V7       = 2.00;
  localparam real HALF_LSB = 0.009;
  localparam int  SETTLE   = 1000;
  localparam int  POINTS   = 25;

  real        ph        = 7.0;
  real        voff      = 0.0;
  logic       site_open = 1'b0;
  logic [5:0] d         = '0;
  real        tgt       = V7 + HALF_LSB;
  logic       cmp_ck    = 1'b0;
  real        out;
  logic       cmp_q;

  string path;
  int    file;

  ph_channel dut (.*);

  initial begin
    if (!$value$plusargs("table=%s", path))
      $fatal(1, "transfer_tb: no +table=PATH");
    void'($value$plusargs("voff=%f", voff));
    if ($test$plusargs("site_open"))
      site_open = 1'b1;

    // trim at pH 7, MSB first, as trim_ctrl
    #SETTLE;
    for (int k = 5; k >= 0; k--) begin
      d[k] = 1'b1;
      #SETTLE cmp_ck = 1'b1;
      #SETTLE if (cmp_q) d[k] = 1'b0;
      cmp_ck = 1'b0;
    end
    $display("code = %0d", d);

    // pH 4 to 10
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "transfer_tb: cannot write %s", path);
    $fdisplay(file, "ph gate out");
    for (int step = 0; step < POINTS; step++) begin
      ph = 4.0 + 6.0 * step / (POINTS - 1);
      #SETTLE $fdisplay(file, "%.9e %.9e %.9e", ph, dut.gate, out);
    end
    $fclose(file);
    $finish;
  end

endmodule
