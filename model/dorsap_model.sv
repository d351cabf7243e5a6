`timescale 1ns / 1ps

module dorsap_model #(
  parameter int MU_SHIFT = 24
) (
  input logic clk,
  input logic rst_n
);

  localparam int LATENCY = dorsap_pkg::LATENCY;
  localparam int CYCLES  = 20;

  // controller
  logic       comp1;
  logic       comp2;
  logic       cal_en;
  logic       sh1;
  logic       trk1;
  logic [4:0] b1;
  logic       hb;
  logic       dp;
  logic       dm;
  logic       clk1;
  logic       rst;
  logic       sh2;
  logic       trk2;
  logic [5:0] b2;
  logic [2:0] sd;
  logic       clk2;
  logic [9:0] d;
  logic [2:0] df;
  logic       valid;
  logic       ovr;

  dorsap_ctrl #(.MU_SHIFT(MU_SHIFT)) controller (.*);

  // stage-2 scale of the controller
  real scale_unit = 2.0 ** controller.GAIN_FRACTION;

  function automatic real scale();
    return real'(controller.gain) / scale_unit;
  endfunction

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
  real dac1_dither;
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
  real dac2_dither2;
  real dac2_dither1;
  real dac2_dither0;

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
    dac1_dither  = take("dac1_dither");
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
    dac2_dither2 = take("dac2_dither2");
    dac2_dither1 = take("dac2_dither1");
    dac2_dither0 = take("dac2_dither0");

    foreach (names[i])
      if (!used[i]) $fatal(1, "%s:%0d: unknown name %s", params_path, lines[i], names[i]);

    if (tclk <= 0.0) $fatal(1, "%s: tclk %g must be positive", params_path, tclk);
    if (beta <= 0.0) $fatal(1, "%s: beta %g must be positive", params_path, beta);
  endtask


  // plusargs that hold a number
  function automatic bit plusarg_real(input string name, output real value);
    string text;
    value = 0.0;
    if (!$value$plusargs({name, "=%s"}, text)) return 1'b0;
    if (!is_number(text)) $fatal(1, "+%s=%s is not a number", name, text);
    value = text.atoreal();
    return 1'b1;
  endfunction

  function automatic bit plusarg_count(input string name, output longint value);
    real number;
    value = 0;
    if (!plusarg_real(name, number)) return 1'b0;
    if (number < 0.0 || number != $floor(number) || number > 1e15)
      $fatal(1, "+%s=%g is not a count", name, number);
    value = longint'(number);
    return 1'b1;
  endfunction

  // +input, one conversion a line
  real input_vin[$];
  real input_slope[$];

  task read_inputs(input string path);
    int    fd;
    int    number;
    string line;

    number = 0;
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

  // generated stimulus: a DC level or a coherent sine, and a DC burst
  // A long record keeps only its g trace and its figures, since storing
  // every code would cost more than the conversions.
  bit     from_file;
  longint total;
  real    level;
  bit     sine;
  real    amplitude;
  longint cycles;
  longint points;
  longint burst_start;
  longint burst_length;
  real    burst_level;
  longint every;

  task read_stimulus();
    real unused;

    if (!plusarg_count("conversions", total) || total == 0)
      $fatal(1, "+conversions=N is required without +input");
    sine = plusarg_real("amplitude", amplitude);
    if (sine) begin
      if (!plusarg_count("cycles", cycles) || !plusarg_count("points", points) || points == 0)
        $fatal(1, "a sine needs +cycles and +points");
      if (plusarg_real("level", unused)) $fatal(1, "+level and +amplitude exclude each other");
    end else if (!plusarg_real("level", level)) begin
      $fatal(1, "+level or +amplitude is required without +input");
    end
    if (plusarg_count("burst_length", burst_length)) begin
      if (!plusarg_count("burst_start", burst_start) || !plusarg_real("burst_level", burst_level))
        $fatal(1, "a burst needs +burst_start, +burst_length and +burst_level");
      if (burst_start + burst_length > total)
        $fatal(1, "the burst ends after conversion %0d of %0d", burst_start + burst_length, total);
    end
    if (!plusarg_count("every", every) || every == 0) every = 4096;
  endtask

  // input of the conversion sampled at the N-th sampling edge
  task stimulus(input longint n);
    real phase;
    real frequency;

    slope = 0.0;
    if (from_file) begin
      if (n < longint'(input_vin.size())) begin
        vin   = input_vin[n];
        slope = input_slope[n];
      end
    end else if (burst_length != 0 && n >= burst_start && n < burst_start + burst_length) begin
      vin = burst_level;
    end else if (sine) begin
      phase     = 6.283185307179586 * real'((cycles * (n % points)) % points) / real'(points);
      frequency = real'(cycles) / real'(points) / (CYCLES * tclk);
      vin       = amplitude * $sin(phase);
      slope     = amplitude * 6.283185307179586 * frequency * $cos(phase);
    end else begin
      vin = level;
    end
  endtask

  // conversions
  // The code of the conversion sampled at a c4 rise is registered LATENCY
  // cycles later and read at the following fall. The controller writes the
  // conversion's update of g over the four rises after that edge, so g is
  // read four cycles after the code.
  localparam int GAIN_WRITE = 4;

  longint cycle_count = 0;
  longint sampled     = 0;
  longint taken       = 0;
  longint converted   = 0;
  longint updated     = 0;
  longint due[$];
  longint written[$];
  bit     sh1_before  = 1'b0;
  bit     complete    = 1'b0;

  int  codes[$];
  int  fine_codes[$];
  bit  overrange[$];
  real residues[$];
  int  dithers[$];
  int  steps[$];

  // figures of a generated record, over its last quarter where so named
  longint quarter;
  longint overranged    = 0;
  longint burst_changes = 0;
  real    g_previous    = 1.0;
  real    g_before      = 1.0;
  real    g_after       = 1.0;
  real    g_sum         = 0.0;
  real    g_squares     = 0.0;
  real    r_squares     = 0.0;
  longint r_count       = 0;
  int     trace_fd      = 0;

  // stage-1 residue of each conversion as stage 2 takes it, with its p and s
  // At the c0 rise dp and dm still hold the conversion's p, and sd has held
  // its s since c12 rise.
  int  p;
  real r;

  always @(negedge sh2) if (rst_n && sh2 === 1'b0 && taken < sampled) begin
    p = dp === 1'b1 ? 1 : dm === 1'b1 ? -1 : 0;
    if (from_file) begin
      residues.push_back(residue);
      dithers.push_back(p);
      steps.push_back(int'(sd));
    end else if (taken >= quarter) begin
      r = (residue - p * (1.0 - settle_error) * res_gain * dac1_dither) / dac2_step;
      r_squares += r * r;
      r_count++;
    end
    taken++;
  end

  // codes and g
  real g;

  task take_code();
    if (valid !== 1'b1 || $isunknown(d) || $isunknown(df) || $isunknown(ovr))
      $fatal(1, "conversion %0d: no valid code %0d cycles after its sampling edge (valid %b d %b df %b ovr %b)",
             converted, LATENCY, valid, d, df, ovr);
    if (from_file) begin
      codes.push_back(int'(d));
      fine_codes.push_back(int'({d, df}));
      overrange.push_back(ovr);
    end else begin
      overranged += ovr;
    end
    converted++;
  endtask

  task take_gain();
    if (!from_file) begin
      g = scale();
      if (burst_length != 0) begin
        if (updated == burst_start) g_before = g_previous;
        if (updated >= burst_start && updated < burst_start + burst_length) begin
          if (g != g_previous) burst_changes++;
          g_after = g;
        end
      end
      if (updated >= quarter) begin
        g_sum     += g;
        g_squares += g * g;
      end
      if (trace_fd != 0 && (updated % every == 0 || updated == total - 1))
        $fdisplay(trace_fd, "%0d %.12e", updated, g);
      g_previous = g;
    end
    updated++;
    complete = updated == total;
  endtask

  always @(negedge clk) if (rst_n) begin
    cycle_count++;

    if (sh1_before && sh1 === 1'b0) begin
      due.push_back(cycle_count + longint'(LATENCY));
      sampled++;
      stimulus(sampled);
    end
    sh1_before = sh1 === 1'b1;

    if (due.size() != 0 && due[0] == cycle_count) begin
      void'(due.pop_front());
      written.push_back(cycle_count + longint'(GAIN_WRITE));
      take_code();
    end

    if (written.size() != 0 && written[0] == cycle_count) begin
      void'(written.pop_front());
      take_gain();
    end

    if (cycle_count > CYCLES * (total + 4))
      $fatal(1, "%0d of %0d codes after %0d cycles", converted, total, cycle_count);

    if (complete) finish();
  end

  // results
  string codes_path;
  string trace_path;
  int    codes_fd;
  real   g_mean;
  real   g_variance;

  task finish();
    if (from_file) begin
      if (residues.size() < codes.size())
        $fatal(1, "%0d residues for %0d codes", residues.size(), codes.size());
      foreach (codes[i])
        $fdisplay(codes_fd, "%0d %0d %0d %0d %.9e %0d %0d", i, codes[i], fine_codes[i], overrange[i], residues[i],
                  dithers[i], steps[i]);
      $fclose(codes_fd);
    end else begin
      if (r_count == 0) $fatal(1, "no residue in the last quarter of %0d conversions", total);
      g_mean     = g_sum / (total - quarter);
      g_variance = g_squares / (total - quarter) - g_mean * g_mean;
      $display("mu_shift = %0d", MU_SHIFT);
      $display("conversions = %0d", total);
      $display("g_final = %.12e", g_previous);
      $display("g_mean = %.12e", g_mean);
      $display("g_sigma = %.6e", $sqrt(g_variance > 0.0 ? g_variance : 0.0));
      $display("residue_rms = %.6e", $sqrt(r_squares / r_count));
      $display("overranged = %0d", overranged);
      if (burst_length != 0) begin
        $display("burst_changes = %0d", burst_changes);
        $display("burst_g_before = %.12e", g_before);
        $display("burst_g_after = %.12e", g_after);
      end
      if (trace_fd != 0) $fclose(trace_fd);
    end
    $finish;
  endtask

  // set-up, before the first clock edge
  string input_path;
  int    enable;

  initial begin
    read_params();
    assign_params();

    from_file = $value$plusargs("input=%s", input_path);
    if (from_file) begin
      read_inputs(input_path);
      total = longint'(input_vin.size());
      codes_path = plusarg_file("codes");
      codes_fd = $fopen(codes_path, "w");
      if (codes_fd == 0) $fatal(1, "cannot write %s", codes_path);
    end else begin
      read_stimulus();
      if ($value$plusargs("trace=%s", trace_path)) begin
        trace_fd = $fopen(trace_path, "w");
        if (trace_fd == 0) $fatal(1, "cannot write %s", trace_path);
      end
    end
    quarter = total - total / 4;

    if (!$value$plusargs("cal_en=%d", enable)) enable = 1;
    if (enable != 0 && enable != 1) $fatal(1, "+cal_en=%0d is neither 0 nor 1", enable);
    cal_en = enable[0];

    stimulus(0);
  end

endmodule
