// -----------------------------------------------------------------------------
// trim_reset_tb.sv  unknown outputs of trim_ctrl after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam int  HELD   = 400;
  localparam int  TOGGLE = 4000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_go;
  logic       cmp_q;
  logic       sck;
  logic       sdi;
  logic       load_n;
  logic [5:0] d;
  logic       cmp_ck;
  logic       done;
  logic       clip;
  logic       sdo;

  integer seed     = 7081;
  int     unknowns = 0;
  int     checks   = 0;
  bit     watching = 1'b0;
  bit     toggling = 1'b0;

  trim_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // output check
  // ---------------------------------------------------------------------------
  // Outputs are sampled in the middle of each clock period. The reduction XOR
  // is unknown when any bit is x or z.
  always @(negedge clk)
    if (watching) begin
      checks++;
      if ((^{d, cmp_ck, done, clip, sdo}) === 1'bx) begin
        unknowns++;
        if (unknowns <= 10)
          $display("UNKNOWN %0t: d=%b cmp_ck=%b done=%b clip=%b sdo=%b", $realtime, d, cmp_ck, done, clip, sdo);
      end
    end

  // ---------------------------------------------------------------------------
  // input stimulus
  // ---------------------------------------------------------------------------
  // Toggled inputs change a quarter period after the rising clock edge, each
  // with its own rate, so the port, the search and their mixes are all hit.
  always @(posedge clk)
    if (toggling) begin
      #(PERIOD / 4);
      if ($random(seed) % 250 == 0) trim_go = ~trim_go;
      if ($random(seed) % 2 == 0)   cmp_q   = ~cmp_q;
      if ($random(seed) % 3 == 0)   sck     = ~sck;
      if ($random(seed) % 3 == 0)   sdi     = ~sdi;
      if ($random(seed) % 60 == 0)  load_n  = ~load_n;
    end

  task automatic hold_inputs();
    trim_go = 1'b0;
    cmp_q   = 1'b0;
    sck     = 1'b0;
    sdi     = 1'b0;
    load_n  = 1'b1;
  endtask

  task automatic reset_pulse(input int clocks);
    #(PERIOD / 3) rst_n = 1'b0;
    repeat (clocks) @(posedge clk);
    #(PERIOD / 5) rst_n = 1'b1;
  endtask

  initial begin
    // power-up: every input unknown until reset is asserted
    #10 rst_n = 1'b0;
    watching = 1'b1;
    repeat (3) @(posedge clk);
    hold_inputs();
    #(PERIOD / 5) rst_n = 1'b1;

    // inputs held at their idle levels
    repeat (HELD) @(posedge clk);

    // inputs held at their active levels through reset
    trim_go = 1'b1;
    cmp_q   = 1'b1;
    sck     = 1'b1;
    sdi     = 1'b1;
    load_n  = 1'b0;
    reset_pulse(3);
    repeat (HELD) @(posedge clk);

    // inputs toggling through reset and after it
    hold_inputs();
    reset_pulse(3);
    toggling = 1'b1;
    repeat (TOGGLE) @(posedge clk);
    reset_pulse(5);
    repeat (TOGGLE) @(posedge clk);
    reset_pulse(1);
    repeat (TOGGLE) @(posedge clk);
    toggling = 1'b0;

    $display("unknowns = %0d", unknowns);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
