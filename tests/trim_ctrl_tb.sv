// -----------------------------------------------------------------------------
// trim_ctrl_tb.sv  self-checking testbench for trim_ctrl
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_ctrl_tb;

  localparam int  N_SETTLE      = 30;
  localparam real PERIOD        = 1000.0;
  localparam int  SEARCH_CLOCKS = 6 * (N_SETTLE + 3) + 3;
  localparam int  TIMEOUT       = SEARCH_CLOCKS + 20;

  logic       clk     = 1'b0;
  logic       rst_n;
  logic       trim_go = 1'b0;
  logic       cmp_q   = 1'b0;
  logic [5:0] d;
  logic       cmp_ck;
  logic       done;
  logic       clip;

  int  failures  = 0;
  int  threshold = 0;
  int  pulses    = 0;
  bit  checking  = 1'b0;
  real d_changed = 0.0;
  real ck_rose   = 0.0;
  real go_rose   = 0.0;
  real done_rose = 0.0;

  trim_ctrl #(.N_SETTLE(N_SETTLE)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // comparator model
  // ---------------------------------------------------------------------------
  // The output is unknown for the 200 ns decision time, so an early sample
  // of cmp_q turns d into x and is caught by the unknown check.
  logic decision;

  always @(posedge cmp_ck) begin
    decision = (int'(d) > threshold);
    cmp_q    = 1'bx;
    #200 cmp_q = decision;
  end

  // ---------------------------------------------------------------------------
  // monitors
  // ---------------------------------------------------------------------------
  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s", $realtime, what);
  endtask

  always @(d) d_changed = $realtime;

  always @(posedge cmp_ck) begin
    pulses++;
    ck_rose = $realtime;
    if ($realtime - d_changed < N_SETTLE * PERIOD)
      fail($sformatf("strobe %0.0f ns after d changed", $realtime - d_changed));
    if (done || clip)
      fail("done or clip asserted during the search");
  end

  always @(posedge trim_go) go_rose = $realtime;
  always @(posedge done) done_rose = $realtime;

  always @(negedge cmp_ck)
    if (checking && $realtime - ck_rose != PERIOD)
      fail($sformatf("cmp_ck high for %0.0f ns", $realtime - ck_rose));

  // Reduction XOR is used because $isunknown of a concatenation is always
  // true in Icarus.
  always @(clk)
    if (checking && (^{d, cmp_ck, done, clip}) === 1'bx)
      fail($sformatf("unknown output d=%b cmp_ck=%b done=%b clip=%b", d, cmp_ck, done, clip));

  // ---------------------------------------------------------------------------
  // sequences
  // ---------------------------------------------------------------------------
  // trim_go is moved off the clock grid because the tester drives it
  // asynchronously.
  task automatic request(input int level_ns = 3100);
    #317 trim_go = 1'b1;
    #(level_ns) trim_go = 1'b0;
  endtask

  task automatic wait_done();
    int clocks = 0;
    while (!done && clocks < TIMEOUT) begin
      @(posedge clk);
      clocks++;
    end
    #1;
  endtask

  task automatic check_result(input int expected, input string label);
    if (!done)
      fail($sformatf("%s: done not asserted", label));
    if (d !== 6'(expected))
      fail($sformatf("%s: code %0d, expected %0d", label, d, expected));
    if (clip !== (expected == 0 || expected == 63))
      fail($sformatf("%s: clip %b at code %0d", label, clip, d));
    if (pulses != 6)
      fail($sformatf("%s: %0d strobes", label, pulses));
    if (done_rose - go_rose > SEARCH_CLOCKS * PERIOD)
      fail($sformatf("%s: search took %0.0f ns", label, done_rose - go_rose));
  endtask

  task automatic check_reset_state(input string label);
    if (d !== 6'b100000 || cmp_ck !== 1'b0 || done !== 1'b0 || clip !== 1'b0)
      fail($sformatf("%s: d=%b cmp_ck=%b done=%b clip=%b", label, d, cmp_ck, done, clip));
  endtask

  task automatic search(input int level);
    threshold = level;
    pulses    = 0;
    request();
    if (done)
      fail($sformatf("threshold %0d: done still asserted after trim_go", level));
    wait_done();
    check_result(level < 0 ? 0 : (level > 63 ? 63 : level),
                 $sformatf("threshold %0d", level));
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 12);

    // reset
    // rst_n starts unknown, so asserting it is a real edge for the design.
    #10 rst_n = 1'b0;
    #1 checking = 1'b1;
    check_reset_state("in reset");
    #2300 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1 check_reset_state("idle after reset");
    if (pulses != 0)
      fail("strobe without trim_go");

    // every threshold, each search started by a later trim_go
    for (int level = -1; level <= 63; level++) begin
      search(level);
      if (level == -1)
        $display("search_us = %0.1f", (done_rose - go_rose) / 1000.0);
    end

    // restart in the middle of a search
    threshold = 41;
    pulses    = 0;
    request();
    repeat (50) @(posedge clk);
    threshold = 12;
    pulses    = 0;
    request();
    wait_done();
    check_result(12, "restart");

    // reset in the middle of a search
    threshold = 25;
    pulses    = 0;
    request();
    repeat (100) @(posedge clk);
    #263 rst_n = 1'b0;
    #1 check_reset_state("reset during search");
    repeat (3) @(posedge clk);
    #411 rst_n = 1'b1;
    pulses = 0;
    repeat (2 * (N_SETTLE + 3)) @(posedge clk);
    #1 check_reset_state("idle after reset during search");
    if (pulses != 0)
      fail("strobe after reset without trim_go");
    search(25);

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "trim_ctrl testbench failed");
    $finish;
  end

endmodule
