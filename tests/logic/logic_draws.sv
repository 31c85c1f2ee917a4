// -----------------------------------------------------------------------------
// logic_draws.sv  DAC and comparator mismatch draws for the logic bench
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_draws;

  localparam real UNIT_SIGMA = 0.005;
  localparam real CMP_SIGMA  = 0.9e-3;
  localparam int  PEDESTAL   = 40;
  localparam int  SCALE      = 1000000;

  string  base;
  string  folder;
  int     draws;
  integer seed = 20240611;

  real weight [6];
  real pedestal;
  real offset;
  int  found;

  // one standard normal number from the fixed-seed stream
  function automatic real normal();
    return real'($dist_normal(seed, 0, SCALE)) / SCALE;
  endfunction

  function automatic bit drawn_name(input string name);
    for (int k = 0; k < 6; k++)
      if (name == $sformatf("dac_w%0d", k))
        return 1'b1;
    return name == "dac_pedestal" || name == "cmp_offset";
  endfunction

  // ---------------------------------------------------------------------------
  // base parameters
  // ---------------------------------------------------------------------------
  task automatic read_base();
    int    handle;
    string line;
    string name;
    real   value;

    handle = $fopen(base, "r");
    if (handle == 0)
      $fatal(1, "logic_draws: cannot open %s", base);
    found = 0;
    while ($fgets(line, handle) != 0) begin
      if ($sscanf(line, "%s %f", name, value) != 2 || name.substr(0, 0) == "#")
        continue;
      // Icarus mishandles case on a string, so the names are compared in turn.
      for (int k = 0; k < 6; k++)
        if (name == $sformatf("dac_w%0d", k)) begin
          weight[k] = value;
          found++;
        end
      if (name == "dac_pedestal") begin
        pedestal = value;
        found++;
      end
      if (name == "cmp_offset") begin
        offset = value;
        found++;
      end
    end
    $fclose(handle);
    if (found != 8)
      $fatal(1, "logic_draws: %s holds %0d of the 8 DAC and comparator names", base, found);
  endtask

  // ---------------------------------------------------------------------------
  // one drawn file
  // ---------------------------------------------------------------------------
  // every line of the base file but the drawn names
  task automatic write_draw(input int number);
    int    source;
    int    target;
    string line;
    string name;
    real   value;
    real   unit;
    real   drawn [6];
    real   drawn_pedestal;
    real   drawn_offset;

    unit = 0.0;
    for (int k = 0; k < 6; k++)
      unit += weight[k];
    unit = unit / 63.0;

    // every unit sink of every bit and of the pedestal draws its own error
    for (int k = 0; k < 6; k++) begin
      drawn[k] = weight[k];
      for (int u = 0; u < (1 << k); u++)
        drawn[k] += UNIT_SIGMA * unit * normal();
    end
    drawn_pedestal = pedestal;
    for (int u = 0; u < PEDESTAL; u++)
      drawn_pedestal += UNIT_SIGMA * unit * normal();
    drawn_offset = offset + CMP_SIGMA * normal();

    source = $fopen(base, "r");
    target = $fopen($sformatf("%s/draw_%02d.params", folder, number), "w");
    if (source == 0 || target == 0)
      $fatal(1, "logic_draws: cannot write draw %0d", number);
    $fdisplay(target, "# draw %0d of the logic bench, written by logic_draws.sv from %s", number, base);
    while ($fgets(line, source) != 0) begin
      if ($sscanf(line, "%s %f", name, value) != 2 || !drawn_name(name))
        $fwrite(target, "%s", line);
    end
    $fdisplay(target, "");
    $fdisplay(target, "# drawn values");
    $fdisplay(target, "dac_pedestal  %.9e", drawn_pedestal);
    for (int k = 0; k < 6; k++)
      $fdisplay(target, "dac_w%0d        %.9e", k, drawn[k]);
    $fdisplay(target, "cmp_offset    %.9e", drawn_offset);
    $fclose(source);
    $fclose(target);
  endtask

  initial begin
    if (!$value$plusargs("base=%s", base) || !$value$plusargs("folder=%s", folder) ||
        !$value$plusargs("draws=%d", draws))
      $fatal(1, "logic_draws: +base=FILE +folder=DIR +draws=N are needed");
    read_base();
    for (int number = 1; number <= draws; number++)
      write_draw(number);
    $display("written = %0d", draws);
    $finish;
  end

endmodule
