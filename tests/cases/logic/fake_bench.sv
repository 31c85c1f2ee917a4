// -----------------------------------------------------------------------------
// fake_bench.sv  stand-in logic bench with known figures
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fake_bench;

  string path;
  string line;
  string name;
  int    handle;
  int    draw;
  int    mode;
  int    value;

  initial begin
    draw = 0;
    mode = 0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "fake_bench: no +params");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "fake_bench: cannot open %s", path);
    while ($fgets(line, handle) != 0) begin
      if ($sscanf(line, "# draw %d", value) == 1)
        draw = value;
      if ($sscanf(line, "%s %d", name, value) == 2 && name == "mode")
        mode = value;
    end
    $fclose(handle);

    case (mode)
      0: $display("rise_min_mv = %0d", 400 - 10 * draw);
      1: $display("rise_min_mv = %0d", 300 + 10 * draw);
      2: $fatal(1, "fake_bench: stopped");
      4: $display("rise_min_mv = nan");
      default: $display("rise_min_mv = 350");
    endcase
    $display("open_site_code %0d", 60 + draw);
    if (mode == 5)
      $display("failures = many");
    else
      $display("failures = %0d", draw);
    if (mode == 6)
      $display("failures = %0d", draw);
    if (mode != 3)
      $display("checks = 10");
    $finish;
  end

endmodule
