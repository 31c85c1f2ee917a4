// -----------------------------------------------------------------------------
// ph_channel.sv  real-number model of the pH readout channel
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ph_channel (
  input  real        ph,         // solution pH at the selected site
  input  real        voff,       // sensor threshold offset, V (positive raises the threshold)
  input  logic       site_open,  // selected site open: no site current
  input  logic [5:0] d,          // DAC code
  input  real        tgt,        // tester target, V
  input  logic       cmp_ck,     // comparator decides on the rising edge
  output real        out,        // OUT, V (DC; the pad carries no DC current)
  output logic       cmp_q);     // high when OUTI is above TGT plus the comparator offset

  // ---------------------------------------------------------------------------
  // constants
  // ---------------------------------------------------------------------------
  localparam real BOLTZMANN      = 1.380649e-23;
  localparam real CHARGE         = 1.602176634e-19;
  localparam real KELVIN         = 273.15;
  localparam real SITE_SLOPE     = 0.053;     // V/pH at 300.15 K
  localparam real SLOPE_KELVIN   = 300.15;
  localparam real ZERO_CHARGE_PH = 7.5;
  localparam int  SOLVER_STEPS   = 60;
  localparam int  PARAMETERS     = 25;

  // ---------------------------------------------------------------------------
  // parameters, read from +params=PATH at time 0
  // ---------------------------------------------------------------------------
  real temp_c;                // temperature, C
  real vref;                  // reference electrode, V
  real site_beta;             // site transconductance factor, A/V^2
  real site_vth;              // site threshold, V
  real site_alpha;            // site overdrive exponent
  real site_theta;            // site mobility reduction, 1/V
  real site_n;                // site weak-inversion slope factor
  real m1_current;            // M1 with NODE at VDSREF, A
  real vgp;                   // M2 gate, V
  real m2_beta;               // M2 transconductance factor, A/V^2
  real m2_vth;                // M2 threshold as a source-gate voltage, V
  real m2_alpha;              // M2 overdrive exponent
  real m2_theta;              // M2 mobility reduction, 1/V
  real m2_n;                  // M2 weak-inversion slope factor
  real dac_pedestal;          // net DAC current into NODE at code 0, A
  real dac_w [0:5];           // current each set bit takes from NODE, A
  real cmp_offset;            // static comparator offset at OUTI, V
  real cmp_dynamic;           // dynamic offset at the clock edge, V
  real keeper_level;          // OUT while the keeper holds NODE, V
  real outi_high;             // highest OUTI the OTA drives, V

  bit  loaded = 1'b0;

  // ---------------------------------------------------------------------------
  // parameter file
  // ---------------------------------------------------------------------------
  function automatic string parameter_name(int index);
    case (index)
      0:       return "temp_c";
      1:       return "vref";
      2:       return "site_beta";
      3:       return "site_vth";
      4:       return "site_alpha";
      5:       return "site_theta";
      6:       return "site_n";
      7:       return "m1_current";
      8:       return "vgp";
      9:       return "m2_beta";
      10:      return "m2_vth";
      11:      return "m2_alpha";
      12:      return "m2_theta";
      13:      return "m2_n";
      14:      return "dac_pedestal";
      15:      return "dac_w0";
      16:      return "dac_w1";
      17:      return "dac_w2";
      18:      return "dac_w3";
      19:      return "dac_w4";
      20:      return "dac_w5";
      21:      return "cmp_offset";
      22:      return "cmp_dynamic";
      23:      return "keeper_level";
      24:      return "outi_high";
      default: return "";
    endcase
  endfunction

  function automatic int parameter_index(string name);
    for (int index = 0; index < PARAMETERS; index++)
      if (parameter_name(index) == name)
        return index;
    return -1;
  endfunction

  task automatic read_parameters();
    string path, line, name, rest;
    real   value [0:PARAMETERS-1];
    bit    seen [0:PARAMETERS-1];
    real   number;
    int    file, count, index, cut, number_line;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ph_channel: no +params=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ph_channel: cannot open %s", path);

    for (index = 0; index < PARAMETERS; index++)
      seen[index] = 1'b0;
    number_line = 0;
    while ($fgets(line, file) > 0) begin
      number_line++;

      // A comment runs from '#' to the end of the line.
      cut = line.len();
      for (index = line.len() - 1; index >= 0; index--)
        if (line[index] == "#")
          cut = index;
      if (cut == 0)
        line = "";
      else
        line = line.substr(0, cut - 1);

      count = $sscanf(line, "%s %f %s", name, number, rest);
      if (count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "ph_channel: %s:%0d: expected 'name value'", path, number_line);
      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "ph_channel: %s:%0d: unknown parameter %s", path, number_line, name);
      if (seen[index])
        $fatal(1, "ph_channel: %s:%0d: %s given twice", path, number_line, name);
      value[index] = number;
      seen[index]  = 1'b1;
    end
    $fclose(file);

    for (index = 0; index < PARAMETERS; index++)
      if (!seen[index])
        $fatal(1, "ph_channel: %s: no value for %s", path, parameter_name(index));

    temp_c       = value[0];
    vref         = value[1];
    site_beta    = value[2];
    site_vth     = value[3];
    site_alpha   = value[4];
    site_theta   = value[5];
    site_n       = value[6];
    m1_current   = value[7];
    vgp          = value[8];
    m2_beta      = value[9];
    m2_vth       = value[10];
    m2_alpha     = value[11];
    m2_theta     = value[12];
    m2_n         = value[13];
    dac_pedestal = value[14];
    for (index = 0; index < 6; index++)
      dac_w[index] = value[15 + index];
    cmp_offset   = value[21];
    cmp_dynamic  = value[22];
    keeper_level = value[23];
    outi_high    = value[24];
  endtask

  // ---------------------------------------------------------------------------
  // device equations
  // ---------------------------------------------------------------------------
  function automatic real thermal_voltage();
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE;
  endfunction

  // Alpha-power law with mobility reduction, the square law at alpha = 2.
  // The overdrive goes through a smooth weak-inversion edge,
  // 2 n Ut ln(1 + exp(Vov / (2 n Ut))).
  function automatic real drain_current(real beta, real vth, real alpha, real theta, real n, real drive);
    real width, overdrive;
    width = 2.0 * n * thermal_voltage();
    if (drive - vth > 40.0 * width)
      overdrive = drive - vth;
    else
      overdrive = width * $ln(1.0 + $exp((drive - vth) / width));
    return 0.5 * beta * overdrive ** alpha / (1.0 + theta * overdrive);
  endfunction

  function automatic real surface_potential(real acidity);
    return SITE_SLOPE * (temp_c + KELVIN) / SLOPE_KELVIN * (acidity - ZERO_CHARGE_PH);
  endfunction

  function automatic real site_current(real gate);
    return drain_current(site_beta, site_vth, site_alpha, site_theta, site_n, gate);
  endfunction

  function automatic real m2_current(real vsg);
    return drain_current(m2_beta, m2_vth, m2_alpha, m2_theta, m2_n, vsg);
  endfunction

  function automatic real dac_current(logic [5:0] code);
    real current;
    current = dac_pedestal;
    for (int k = 0; k < 6; k++)
      if (code[k])
        current -= dac_w[k];
    return current;
  endfunction

  // ---------------------------------------------------------------------------
  // node balance at NODE
  // ---------------------------------------------------------------------------
  // I_site(VREF - psi - Voff) = I_M1 + I_M2(Vsg) + I_DAC(code), OUT = VGP + Vsg
  real gate, i_site, i_m2, vsg;

  function automatic real solve_vsg(real current);
    real low, high, middle;
    low  = keeper_level - vgp;
    high = outi_high - vgp;
    for (int step = 0; step < SOLVER_STEPS; step++) begin
      middle = 0.5 * (low + high);
      if (m2_current(middle) < current)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  always @(ph, voff, site_open, d, loaded) begin
    if (loaded) begin
      gate   = vref - surface_potential(ph) - voff;
      i_site = site_open ? 0.0 : site_current(gate);
      i_m2   = i_site - m1_current - dac_current(d);

      // M2 cannot carry a negative current, so the keeper holds NODE there.
      if (i_m2 <= 0.0)
        vsg = keeper_level - vgp;
      else if (i_m2 >= m2_current(outi_high - vgp))
        vsg = outi_high - vgp;
      else
        vsg = solve_vsg(i_m2);
      out = vgp + vsg;
    end
  end

  // ---------------------------------------------------------------------------
  // comparator
  // ---------------------------------------------------------------------------
  initial cmp_q = 1'b0;

  always @(posedge cmp_ck)
    cmp_q <= (out > tgt + cmp_offset + cmp_dynamic);

  // ---------------------------------------------------------------------------
  // start
  // ---------------------------------------------------------------------------
  initial begin
    out = 0.0;
    read_parameters();
    loaded = 1'b1;
  end

endmodule
