// -----------------------------------------------------------------------------
// trim_search_tb.sv  trim_ctrl searching on the channel model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_search_tb;

  localparam real PERIOD   = 1000.0;
  localparam int  TIMEOUT  = 400;
  localparam int  MID_CODE = 32;

  // trim logic ports
  logic       clk     = 1'b0;
  logic       rst_n   = 1'b0;
  logic       trim_go = 1'b0;
  logic       cmp_q;
  logic [5:0] d;
  logic       cmp_ck;
  logic       done;
  logic       clip;

  // The serial code port is held idle (LOAD_N high). Through .* these reach
  // trim_ctrl once it has the port, and stay unconnected before that.
  logic       sck     = 1'b0;
  logic       sdi     = 1'b0;
  logic       load_n  = 1'b1;
  logic       sdo;

  // channel inputs
  real        ph        = 7.0;
  real        voff      = 0.0;
  real        tgt       = 0.0;
  logic       site_open = 1'b0;
  logic       hold_mid  = 1'b0;
  logic [5:0] code;
  real        out;

  assign code = hold_mid ? 6'(MID_CODE) : d;

  trim_ctrl logic_dut (.*);

  ph_channel channel_dut (
    .ph       (ph),
    .voff     (voff),
    .site_open(site_open),
    .d        (code),
    .tgt      (tgt),
    .cmp_ck   (cmp_ck),
    .out      (out),
    .cmp_q    (cmp_q));

  always #(PERIOD / 2) clk = ~clk;

  task automatic show(input string name, input real value);
    $display("%s = %.9e", name, value);
  endtask

  task automatic read_out(input real acidity, input string name);
    ph = acidity;
    #1 show(name, out);
  endtask

  initial begin
    int clocks;

    if (!$value$plusargs("voff=%f", voff))
      $fatal(1, "trim_search_tb: no +voff=V");
    if (!$value$plusargs("tgt=%f", tgt))
      $fatal(1, "trim_search_tb: no +tgt=V");

    // reset, then one trim_go off the clock grid
    #2300 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #317 trim_go = 1'b1;
    #3100 trim_go = 1'b0;

    clocks = 0;
    while (!done && clocks < TIMEOUT) begin
      @(posedge clk);
      clocks++;
    end
    if (!done)
      $fatal(1, "trim_search_tb: no DONE within %0d clocks", TIMEOUT);
    #1;
    $display("code = %0d", d);
    $display("clip = %0d", clip);

    // OUT at the trimmed code, and at mid code before trim
    read_out(6.5, "out_6p5");
    read_out(7.5, "out_7p5");
    read_out(7.0, "out_7");
    hold_mid = 1'b1;
    #1 show("out_mid", out);
    $finish;
  end

endmodule
