// -----------------------------------------------------------------------------
// trim_ctrl_tb.sv  self-checking testbench for trim_ctrl
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_ctrl_tb;

  localparam int  N_SETTLE      = 30;
  localparam real PERIOD        = 1000.0;
  localparam int  SEARCH_CLOCKS = 6 * (N_SETTLE + 3) + 3;
  localparam int  TIMEOUT       = SEARCH_CLOCKS + 20;
  localparam real SCK_HALF      = 2 * PERIOD;

  logic       clk     = 1'b0;
  logic       rst_n;
  logic       trim_go = 1'b0;
  logic       cmp_q   = 1'b0;
  logic       sck     = 1'b0;
  logic       sdi     = 1'b0;
  logic       load_n  = 1'b1;
  logic [5:0] d;
  logic       cmp_ck;
  logic       done;
  logic       clip;
  logic       sdo;

  int  failures  = 0;
  int  threshold = 0;
  int  pulses    = 0;
  bit  checking  = 1'b0;
  real d_changed = 0.0;
  real ck_rose   = 0.0;
  real go_rose   = 0.0;
  real done_rose = 0.0;
  int  d_moves   = 0;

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

  always @(d) begin
    d_changed = $realtime;
    if (!load_n)
      d_moves++;
  end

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
    if (checking && (^{d, cmp_ck, done, clip, sdo}) === 1'bx)
      fail($sformatf("unknown output d=%b cmp_ck=%b done=%b clip=%b sdo=%b", d, cmp_ck, done, clip, sdo));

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
    if (d !== 6'b100000 || cmp_ck !== 1'b0 || done !== 1'b0 || clip !== 1'b0 || sdo !== 1'b0)
      fail($sformatf("%s: d=%b cmp_ck=%b done=%b clip=%b sdo=%b", label, d, cmp_ck, done, clip, sdo));
  endtask

  // ---------------------------------------------------------------------------
  // serial port
  // ---------------------------------------------------------------------------
  // SCK runs at CLK/4, SDI changes while SCK is low and SDO is read just
  // before each rising edge.
  task automatic select();
    #(PERIOD + 163) load_n = 1'b0;
    #(SCK_HALF);
  endtask

  task automatic shift_bits(input logic [5:0] written, output logic [5:0] read);
    for (int k = 5; k >= 0; k--) begin
      sdi = written[k];
      #(SCK_HALF) read[k] = sdo;
      sck = 1'b1;
      #(SCK_HALF) sck = 1'b0;
    end
  endtask

  task automatic deselect();
    #(SCK_HALF) load_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
  endtask

  task automatic transfer(input logic [5:0] written, output logic [5:0] read);
    select();
    shift_bits(written, read);
    deselect();
  endtask

  task automatic check_port(input int expected, input int read, input string label);
    if (read != expected)
      fail($sformatf("%s: read %0d, expected %0d", label, read, expected));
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

    // read back and restore the same code
    begin
      logic [5:0] read;
      d_moves = 0;
      transfer(6'd25, read);
      check_port(25, read, "read-back");
      if (d_moves != 0)
        fail($sformatf("read-back: d moved %0d times while load_n was low", d_moves));
      if (d !== 6'd25 || !done || clip)
        fail($sformatf("read-back: d=%0d done=%b clip=%b", d, done, clip));

      // load a new code, which reaches d only when load_n rises
      select();
      shift_bits(6'd42, read);
      if (d !== 6'd25)
        fail($sformatf("load: d=%0d before load_n rose", d));
      deselect();
      if (d !== 6'd42)
        fail($sformatf("load: d=%0d, expected 42", d));
      transfer(6'd42, read);
      check_port(42, read, "read-back of a loaded code");

      // every bit pattern through the port
      for (int code = 0; code < 64; code++) begin
        transfer(6'(code), read);
        if (d !== 6'(code))
          fail($sformatf("load of %0d: d=%0d", code, d));
        transfer(6'(code), read);
        check_port(code, read, $sformatf("read-back of %0d", code));
      end

      // no clock at all leaves d unchanged
      select();
      deselect();
      if (d !== 6'd63)
        fail($sformatf("empty load: d=%0d", d));

      // trim_go while the port is selected
      pulses = 0;
      select();
      request();
      repeat (2 * (N_SETTLE + 3)) @(posedge clk);
      shift_bits(6'd9, read);
      deselect();
      repeat (2 * (N_SETTLE + 3)) @(posedge clk);
      if (pulses != 0)
        fail("trim_go during a load started a search");
      if (d !== 6'd9)
        fail($sformatf("load with trim_go: d=%0d, expected 9", d));

      // a load during a search, and load_n low across the end of a search
      threshold = 50;
      pulses    = 0;
      request();
      repeat (20) @(posedge clk);
      transfer(6'd3, read);
      wait_done();
      check_result(50, "load during a search");
      pulses = 0;
      request();
      repeat (20) @(posedge clk);
      select();
      wait_done();
      check_result(50, "load_n low at the end of a search");
      deselect();
      if (d !== 6'd50)
        fail($sformatf("load_n rising after a search: d=%0d", d));

      // Reset while the port is selected. load_n is still low when reset
      // ends, so the port captures the reset code again and restores it.
      select();
      shift_bits(6'd21, read);
      #229 rst_n = 1'b0;
      #1 check_reset_state("reset during a load");
      #(3 * PERIOD) rst_n = 1'b1;
      repeat (3) @(posedge clk);
      #(SCK_HALF) load_n = 1'b1;
      repeat (4) @(posedge clk);
      #1;
      if (d !== 6'd32 || done !== 1'b0 || clip !== 1'b0 || sdo !== 1'b1)
        fail($sformatf("load_n rising after reset: d=%0d done=%b clip=%b sdo=%b", d, done, clip, sdo));
    end

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "trim_ctrl testbench failed");
    $finish;
  end

endmodule
