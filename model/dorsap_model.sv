`timescale 1ns / 1ps

module dorsap_model;

  localparam int LATENCY = 23;
  localparam int CYCLES  = 20;

  // controller
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp1;
  logic       comp2;
  logic       sh1;
  logic       trk1;
  logic [4:0] b1;
  logic       hb;
  logic       clk1;
  logic       rst;
  logic       sh2;
  logic       trk2;
  logic [5:0] b2;
  logic       clk2;
  logic [9:0] d;
  logic       valid;
  logic       ovr;

  dorsap_ctrl controller (.*);

  // model figures, SI units
  real tclk;
  real track_c0;
  real track_c1;
  real track_c2;
  real track_c3;
  real track_tau;
  real track_tau2;
  real track_tau4;
  real track_tau6;
  real track_tau8;
  real track_delay;
  real ktc_noise;
  real dac1_bit4;
  real dac1_bit3;
  real dac1_bit2;
  real dac1_bit1;
  real dac1_bit0;
  real dac1_half;
  real comp1_offset;
  real comp1_noise;
  real res_gain;
  real settle_error;
  real res_offset;
  real ota_offset;
  real beta;
  real res_noise;
  real ktc2_noise;
  real comp2_offset;
  real comp2_noise;
  real dac2_step;

  // stages
  real vin   = 0.0;
  real slope = 0.0;
  real residue;

  dorsap_stage1 stage1 (.*);
  dorsap_stage2 stage2 (.*);

  // fields of a line, without its comment
  // Icarus fails on the size of an automatic queue, so the fields are held in
  // the module.
  string fields[$];

  function automatic void split(input string line);
    string field = "";
    byte   c;
    fields.delete();
    for (int i = 0; i < line.len(); i++) begin
      c = line[i];
      if (c == "#") break;
      if (c == " " || c == "\t" || c == "\n" || c == 8'h0d) begin
        if (field.len() != 0) fields.push_back(field);
        field = "";
      end else begin
        field = {field, string'(c)};
      end
    end
    if (field.len() != 0) fields.push_back(field);
  endfunction

  function automatic string trim(input string line);
    int last = line.len() - 1;
    while (last >= 0 && (line[last] == "\n" || line[last] == 8'h0d)) last--;
    return line.substr(0, last);
  endfunction

  function automatic bit is_number(input string text);
    int i = 0;
    int mantissa = 0;
    int exponent = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; mantissa++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; mantissa++; end
    end
    if (mantissa == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent++; end
      if (exponent == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic string plusarg_file(input string name);
    string path;
    if (!$value$plusargs({name, "=%s"}, path) || path.len() == 0)
      $fatal(1, "+%s=FILE is required", name);
    return path;
  endfunction

  // +params
  string params_path;
  string names[$];
  real   values[$];
  int    lines[$];
  bit    used[$];

  function automatic int find(input string name);
    foreach (names[i]) if (names[i] == name) return i;
    return -1;
  endfunction

  task read_params();
    int    fd;
    int    number;
    string line;

    number = 0;
    params_path = plusarg_file("params");
    fd = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", params_path);
    while ($fgets(line, fd) != 0) begin
      number++;
      split(line);
      if (fields.size() == 0) continue;
      if (fields.size() != 2)
        $fatal(1, "%s:%0d: expected 'name value', got '%s'", params_path, number, trim(line));
      if (!is_number(fields[1]))
        $fatal(1, "%s:%0d: value of %s is not a number: '%s'", params_path, number, fields[0], fields[1]);
      if (find(fields[0]) >= 0)
        $fatal(1, "%s:%0d: %s already given on line %0d", params_path, number, fields[0],
               lines[find(fields[0])]);
      names.push_back(fields[0]);
      values.push_back(fields[1].atoreal());
      lines.push_back(number);
      used.push_back(1'b0);
    end
    $fclose(fd);
  endtask

  function automatic real take(input string name);
    int index = find(name);
    if (index < 0) $fatal(1, "%s: %s is missing", params_path, name);
    used[index] = 1'b1;
    return values[index];
  endfunction

  task assign_params();
    tclk         = take("tclk");
    track_c0     = take("track_c0");
    track_c1     = take("track_c1");
    track_c2     = take("track_c2");
    track_c3     = take("track_c3");
    track_tau    = take("track_tau");
    track_tau2   = take("track_tau2");
    track_tau4   = take("track_tau4");
    track_tau6   = take("track_tau6");
    track_tau8   = take("track_tau8");
    track_delay  = take("track_delay");
    ktc_noise    = take("ktc_noise");
    dac1_bit4    = take("dac1_bit4");
    dac1_bit3    = take("dac1_bit3");
    dac1_bit2    = take("dac1_bit2");
    dac1_bit1    = take("dac1_bit1");
    dac1_bit0    = take("dac1_bit0");
    dac1_half    = take("dac1_half");
    comp1_offset = take("comp1_offset");
    comp1_noise  = take("comp1_noise");
    res_gain     = take("res_gain");
    settle_error = take("settle_error");
    res_offset   = take("res_offset");
    ota_offset   = take("ota_offset");
    beta         = take("beta");
    res_noise    = take("res_noise");
    ktc2_noise   = take("ktc2_noise");
    comp2_offset = take("comp2_offset");
    comp2_noise  = take("comp2_noise");
    dac2_step    = take("dac2_step");

    foreach (names[i])
      if (!used[i]) $fatal(1, "%s:%0d: unknown name %s", params_path, lines[i], names[i]);

    if (tclk <= 0.0) $fatal(1, "%s: tclk %g must be positive", params_path, tclk);
    if (beta <= 0.0) $fatal(1, "%s: beta %g must be positive", params_path, beta);
  endtask

  // +input
  real input_vin[$];
  real input_slope[$];

  task read_inputs();
    string path;
    int    fd;
    int    number;
    string line;

    number = 0;
    path = plusarg_file("input");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open input file %s", path);
    while ($fgets(line, fd) != 0) begin
      number++;
      split(line);
      if (fields.size() != 2 || !is_number(fields[0]) || !is_number(fields[1]))
        $fatal(1, "%s:%0d: expected 'vin slope', got '%s'", path, number, trim(line));
      input_vin.push_back(fields[0].atoreal());
      input_slope.push_back(fields[1].atoreal());
    end
    $fclose(fd);
    if (input_vin.size() == 0) $fatal(1, "%s holds no conversion", path);
  endtask

  // conversions
  // The code of the conversion sampled at a c4 rise is registered at the c7
  // rise of the next conversion, and is read at the following fall.
  int cycle_count = 0;
  int sampled     = 0;
  int due[$];
  int codes[$];
  bit overrange[$];
  bit running     = 1'b0;
  bit complete    = 1'b0;
  bit sh1_before  = 1'b0;
  real residues[$];

  // stage-1 residue of each conversion, as stage 2 takes it
  always @(negedge sh2) if (running && sh2 === 1'b0 && residues.size() < sampled) residues.push_back(residue);

  always @(negedge clk) if (running) begin
    cycle_count++;

    if (sh1_before && sh1 === 1'b0) begin
      due.push_back(cycle_count + LATENCY);
      sampled++;
      if (sampled < input_vin.size()) begin
        vin   = input_vin[sampled];
        slope = input_slope[sampled];
      end
    end
    sh1_before = sh1 === 1'b1;

    if (due.size() != 0 && due[0] == cycle_count) begin
      void'(due.pop_front());
      if (valid !== 1'b1 || $isunknown(d) || $isunknown(ovr))
        $fatal(1, "conversion %0d: no valid code %0d cycles after its sampling edge (valid %b d %b ovr %b)",
               codes.size(), LATENCY, valid, d, ovr);
      codes.push_back(int'(d));
      overrange.push_back(ovr);
      complete = codes.size() == input_vin.size();
    end

    if (cycle_count > CYCLES * (input_vin.size() + 4))
      $fatal(1, "%0d of %0d codes after %0d cycles", codes.size(), input_vin.size(), cycle_count);
  end

  // run
  string codes_path;
  int    codes_fd;
  real   half_period;

  initial begin
    read_params();
    assign_params();
    read_inputs();
    codes_path = plusarg_file("codes");
    codes_fd = $fopen(codes_path, "w");
    if (codes_fd == 0) $fatal(1, "cannot write %s", codes_path);

    vin   = input_vin[0];
    slope = input_slope[0];
    half_period = tclk * 1e9 / 2.0;
    fork
      forever #(half_period) clk = ~clk;
    join_none

    // reset released between edges
    repeat (4) @(posedge clk);
    #(half_period / 2.0);
    rst_n   = 1'b1;
    running = 1'b1;

    wait (complete);
    if (residues.size() < codes.size())
      $fatal(1, "%0d residues for %0d codes", residues.size(), codes.size());
    foreach (codes[i]) $fdisplay(codes_fd, "%0d %0d %0d %.9e", i, codes[i], overrange[i], residues[i]);
    $fclose(codes_fd);
    $finish;
  end

endmodule
