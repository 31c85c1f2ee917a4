// -----------------------------------------------------------------------------
// trim_logic_tb.sv  trim_ctrl on the channel model, self-checking
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_logic_tb;

  localparam int  N_SETTLE    = 30;
  localparam real PERIOD      = 1000.0;
  localparam real SCK_HIGH    = 4 * PERIOD;
  localparam real SCK_LOW     = 2 * PERIOD;
  localparam int  TIMEOUT     = 6 * (N_SETTLE + 3) + 40;
  localparam real V7          = 2.00;
  localparam real TGT_TRIM    = V7 + 9e-3;
  localparam real OFFSET_LOW  = -0.180;
  localparam real OFFSET_STEP = 0.005;
  localparam int  OFFSETS     = 73;
  localparam real PH_TEST     = 4.0;
  localparam real RISE_MIN    = 0.15;
  localparam real CLIP_MARGIN = 0.05;

  logic       clk       = 1'b0;
  logic       rst_n;
  logic       trim_go   = 1'b0;
  logic       sck       = 1'b0;
  logic       sdi       = 1'b0;
  logic       load_n    = 1'b1;
  logic       site_open = 1'b0;
  logic [5:0] d;
  logic       cmp_ck;
  logic       cmp_q;
  logic       done;
  logic       clip;
  logic       sdo;
  real        ph        = 7.0;
  real        voff      = 0.0;
  real        tgt       = TGT_TRIM;
  real        out;

  // second model instance, read at any code without touching the search
  logic [5:0] probe_code = '0;
  logic       probe_ck   = 1'b0;
  logic       probe_q;
  real        probe_out;

  int  failures  = 0;
  int  checks    = 0;
  int  strobes   = 0;
  int  d_moves   = 0;
  int  out_moves = 0;
  int  unknowns  = 0;
  real rise_min  = 1e9;
  bit  watching  = 1'b0;

  trim_ctrl #(.N_SETTLE(N_SETTLE)) dut (
    .clk, .rst_n, .trim_go, .cmp_q, .sck, .sdi, .load_n,
    .d, .cmp_ck, .done, .clip, .sdo);

  ph_channel channel (
    .ph, .voff, .site_open, .d, .tgt, .cmp_ck, .out, .cmp_q);

  ph_channel probe (
    .ph, .voff, .site_open, .d(probe_code), .tgt, .cmp_ck(probe_ck),
    .out(probe_out), .cmp_q(probe_q));

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // monitors
  // ---------------------------------------------------------------------------
  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %0t voff %0.0f mV: %s", $realtime, voff * 1e3, what);
    end
  endtask

  always @(posedge cmp_ck) strobes++;

  always @(d)
    if (!load_n)
      d_moves++;

  always @(out)
    if (!load_n)
      out_moves++;

  // Reduction XOR is used because $isunknown of a concatenation is always
  // true in Icarus.
  always @(clk)
    if (watching && (^{d, cmp_ck, done, clip, sdo}) === 1'bx)
      unknowns++;

  // ---------------------------------------------------------------------------
  // model probes
  // ---------------------------------------------------------------------------
  task automatic level(input int code, output real value);
    probe_code = 6'(code);
    #10 value = probe_out;
  endtask

  // comparator decision at a code, strobed as the search strobes it
  task automatic decide(input int code, output logic high);
    probe_code = 6'(code);
    #(PERIOD) probe_ck = 1'b1;
    #(PERIOD) probe_ck = 1'b0;
    #(PERIOD) high = probe_q;
  endtask

  // ---------------------------------------------------------------------------
  // tester sequences
  // ---------------------------------------------------------------------------
  // trim_go is moved off the clock grid because the tester drives it
  // asynchronously.
  task automatic request();
    #317 trim_go = 1'b1;
    #3100 trim_go = 1'b0;
  endtask

  task automatic wait_done();
    int clocks = 0;
    while (!done && clocks < TIMEOUT) begin
      @(posedge clk);
      clocks++;
    end
    #1;
  endtask

  task automatic search();
    strobes = 0;
    request();
    wait_done();
  endtask

  // SCK at CLK/4, SDI changed while SCK is low, SDO read before each rising edge
  // port timing of the datasheet's tester sequence
  task automatic select();
    #(PERIOD + 163) load_n = 1'b0;
    #(5 * PERIOD);
  endtask

  // SDO is read and SDI set while SCK is low. A read-back echoes each bit
  // read on SDO into SDI, so D is rewritten with its own code.
  task automatic shift_bits(input logic [5:0] written, input bit echo, output logic [5:0] read);
    for (int k = 5; k >= 0; k--) begin
      read[k] = sdo;
      sdi     = echo ? sdo : written[k];
      #(SCK_LOW) sck = 1'b1;
      #(SCK_HIGH) sck = 1'b0;
    end
  endtask

  task automatic deselect();
    #(SCK_LOW) load_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
  endtask

  task automatic transfer(input logic [5:0] written, output logic [5:0] read);
    select();
    shift_bits(written, 1'b0, read);
    deselect();
  endtask

  task automatic read_back(output logic [5:0] read);
    select();
    shift_bits('0, 1'b1, read);
    deselect();
  endtask

  // ---------------------------------------------------------------------------
  // checks
  // ---------------------------------------------------------------------------
  // The result is the largest code with OUT below TGT as the comparator sees
  // it, so the model is strobed at the result and one code above.
  task automatic check_search(input string label);
    int   code;
    logic high;

    check(done === 1'b1, $sformatf("%s: done not asserted", label));
    check(strobes == 6, $sformatf("%s: %0d strobes", label, strobes));
    check(!$isunknown(d), $sformatf("%s: code %b", label, d));
    code = int'(d);
    check(clip === (code == 0 || code == 63), $sformatf("%s: clip %b at code %0d", label, clip, code));
    if (code > 0) begin
      decide(code, high);
      check(high === 1'b0, $sformatf("%s: OUT above TGT at the result, code %0d", label, code));
    end
    if (code < 63) begin
      decide(code + 1, high);
      check(high === 1'b1, $sformatf("%s: OUT below TGT one code above the result, code %0d", label, code));
    end
  endtask

  task automatic check_reset_state(input string label);
    check(d === 6'b100000 && cmp_ck === 1'b0 && done === 1'b0 && clip === 1'b0 && sdo === 1'b0,
          $sformatf("%s: d=%b cmp_ck=%b done=%b clip=%b sdo=%b", label, d, cmp_ck, done, clip, sdo));
  endtask

  // pH-4 equivalent after DONE, as the tester applies it
  task automatic test_rise(output real rise);
    real trimmed;
    trimmed = out;
    ph = PH_TEST;
    #10 rise = out - trimmed;
    ph = 7.0;
    #10;
  endtask

  // read back, load another code, then restore the trimmed one
  task automatic check_port(input string label);
    logic [5:0] code;
    logic [5:0] other;
    logic [5:0] read;
    real        trimmed;
    real        expected;

    code    = d;
    other   = code ^ 6'b010101;
    trimmed = out;

    d_moves   = 0;
    out_moves = 0;
    read_back(read);
    check(read === code, $sformatf("%s: read %0d, code %0d", label, read, code));
    check(d_moves == 0 && out_moves == 0,
          $sformatf("%s: d moved %0d and OUT %0d times during read-back", label, d_moves, out_moves));
    check(d === code, $sformatf("%s: code %0d after read-back, was %0d", label, d, code));

    level(int'(other), expected);
    d_moves = 0;
    select();
    shift_bits(other, 1'b0, read);
    check(d_moves == 0 && d === code, $sformatf("%s: d=%0d while loading %0d", label, d, other));
    deselect();
    check(d === other && out == expected,
          $sformatf("%s: d=%0d OUT=%.4f after loading %0d (OUT %.4f)", label, d, out, other, expected));

    transfer(code, read);
    check(read === other, $sformatf("%s: read %0d after loading %0d", label, read, other));
    check(d === code && out == trimmed,
          $sformatf("%s: d=%0d OUT=%.4f after restoring %0d (OUT %.4f)", label, d, out, code, trimmed));
  endtask

  // ---------------------------------------------------------------------------
  // sequences
  // ---------------------------------------------------------------------------
  task automatic sweep();
    real rise;

    for (int k = 0; k < OFFSETS; k++) begin
      voff = OFFSET_LOW + k * OFFSET_STEP;
      tgt  = TGT_TRIM;
      search();
      check_search("trim");
      test_rise(rise);
      if (rise < rise_min)
        rise_min = rise;
      check(rise >= RISE_MIN, $sformatf("offset %.3f V: OUT rises only %.3f V at pH %0.0f", voff, rise, PH_TEST));
      check_port("port");
    end
    voff = 0.0;
  endtask

  task automatic clip_ends();
    real value;

    level(63, value);
    tgt = value + CLIP_MARGIN;
    search();
    check_search("clip high");
    check(d === 6'd63 && clip === 1'b1, $sformatf("clip high: d=%0d clip=%b", d, clip));

    level(1, value);
    tgt = value - CLIP_MARGIN;
    search();
    check_search("clip low");
    check(d === 6'd0 && clip === 1'b1, $sformatf("clip low: d=%0d clip=%b", d, clip));

    // one code inside each end
    for (int code = 1; code <= 62; code += 61) begin
      real below;
      real above;
      level(code, below);
      level(code + 1, above);
      tgt = 0.5 * (below + above);
      search();
      check_search($sformatf("near code %0d", code));
    end
    tgt = TGT_TRIM;
  endtask

  task automatic mode_changes();
    logic [5:0] held;
    logic [5:0] read;
    logic       was_done;

    tgt  = TGT_TRIM;
    voff = 0.0;
    search();
    check_search("before mode changes");

    // trim_go while the port is selected
    held     = d;
    was_done = done;
    strobes  = 0;
    select();
    request();
    repeat (2 * (N_SETTLE + 3)) @(posedge clk);
    check(strobes == 0 && d === held && done === was_done,
          $sformatf("trim_go during a load: %0d strobes, d=%0d done=%b", strobes, d, done));
    shift_bits(6'd11, 1'b0, read);
    deselect();
    repeat (2 * (N_SETTLE + 3)) @(posedge clk);
    check(strobes == 0 && d === 6'd11,
          $sformatf("trim_go during a load: %0d strobes, d=%0d after loading 11", strobes, d));

    // a whole load during a search
    strobes = 0;
    request();
    repeat (20) @(posedge clk);
    transfer(6'd7, read);
    wait_done();
    check_search("load during a search");
    held = d;
    read_back(read);
    check(read === held && d === held, $sformatf("load during a search: read %0d, code %0d", read, held));

    // load_n falling in a search and rising after it
    strobes = 0;
    request();
    repeat (20) @(posedge clk);
    select();
    wait_done();
    check_search("load_n low at the end of a search");
    held = d;
    deselect();
    check(d === held, $sformatf("load_n rising after a search: d=%0d, was %0d", d, held));

    // reset in the middle of a search
    strobes = 0;
    request();
    repeat (100) @(posedge clk);
    #263 rst_n = 1'b0;
    #1 check_reset_state("reset during a search");
    repeat (3) @(posedge clk);
    #411 rst_n = 1'b1;
    strobes = 0;
    repeat (2 * (N_SETTLE + 3)) @(posedge clk);
    #1 check_reset_state("idle after reset during a search");
    check(strobes == 0, $sformatf("%0d strobes after reset without trim_go", strobes));
    search();
    check_search("search after reset");
  endtask

  // An open site is not found by its code, because the search ends near 63
  // as a valid high-offset site does. It is found by its missing response at
  // pH 4. The tester's 0.15 V threshold leaves a factor of two to the
  // smallest rise of a valid site, about 0.31 V at +180 mV.
  task automatic open_site();
    real rise;

    site_open = 1'b1;
    voff      = 0.0;
    tgt       = TGT_TRIM;
    search();
    check_search("open site");
    test_rise(rise);
    check(rise < RISE_MIN, $sformatf("open site: OUT rises %.3f V at pH %0.0f", rise, PH_TEST));
    $display("open_site_code %0d", d);
    site_open = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 12);

    // rst_n starts unknown, so asserting it is a real edge for the design
    #10 rst_n = 1'b0;
    #2300 rst_n = 1'b1;
    watching = 1'b1;
    repeat (5) @(posedge clk);
    #1 check_reset_state("idle after reset");

    sweep();
    clip_ends();
    mode_changes();
    open_site();

    check(unknowns == 0, $sformatf("%0d clock edges with an unknown output", unknowns));
    $display("rise_min_mv = %.1f", rise_min * 1e3);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
