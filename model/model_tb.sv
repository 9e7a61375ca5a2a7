// Real-number model bench

// Reads +parameters (name = value lines) and +inputs (one u a line, units of full scale),
// runs one clock cycle an input from PD release, and writes +codes (one code k a line).
// +dwa=1 runs the DWA, +dwa=0 holds the pointer at element 0.

`timescale 1ns / 1ps

module model_tb;

  // Clock phases of one 976.5625 ns cycle
  localparam real P1D_DELAY_NS = 3.0;
  localparam real P1_NS = 460.0;
  localparam real GAP_NS = 20.0;
  localparam real P2_NS = 460.0;
  localparam real PERIOD_NS = 976.5625;
  localparam real PD_NS = 100.0;

  // Take the noise's in-band share as 2 fB / fs = 1/64
  localparam real OVERSAMPLING = 64.0;

  localparam int NAMES = 15;

  logic p1 = 1'b0;
  logic p1d = 1'b0;
  logic p2 = 1'b0;
  logic pd = 1'b0;
  logic dwa_en = 1'b1;
  real  u = 0.0;

  real             full_scale_v;
  real             a1;
  real             a2;
  real             ota1_gain_db;
  real             ota2_gain_db;
  real             int1_tau_ns;
  real             int1_slew_v_per_us;
  real             int1_time_ns;
  real             int2_tau_ns;
  real             int2_slew_v_per_us;
  real             int2_time_ns;
  real             thresholds_fs [0:6];
  real             units_ff [0:6];
  real             noise_uvrms;
  real             noise_sigma_fs = 0.0;
  longint unsigned seed = 0;

  logic [2:0] d;
  real        y1;
  real        y2;
  real        w;

  modulator dut (
    .p1                 (p1),
    .p1d                (p1d),
    .p2                 (p2),
    .pd                 (pd),
    .dwa_en             (dwa_en),
    .u                  (u),
    .full_scale_v       (full_scale_v),
    .a1                 (a1),
    .a2                 (a2),
    .ota1_gain_db       (ota1_gain_db),
    .ota2_gain_db       (ota2_gain_db),
    .int1_tau_ns        (int1_tau_ns),
    .int1_slew_v_per_us (int1_slew_v_per_us),
    .int1_time_ns       (int1_time_ns),
    .int2_tau_ns        (int2_tau_ns),
    .int2_slew_v_per_us (int2_slew_v_per_us),
    .int2_time_ns       (int2_time_ns),
    .thresholds_fs      (thresholds_fs),
    .units_ff           (units_ff),
    .noise_sigma_fs     (noise_sigma_fs),
    .seed               (seed),
    .d                  (d),
    .y1                 (y1),
    .y2                 (y2),
    .w                  (w)
  );

  task automatic fail(input string message);
    $display("model_tb error: %s", message);
    $fatal(1);
  endtask

  // Read one number, the whole token or nothing
  task automatic parse_number(input string token, output real value, output bit valid);
    string rest;
    valid = $sscanf(token, "%f%s", value, rest) == 1;
  endtask

  // Name a parameter by its index
  function automatic string name_of(input int index);
    case (index)
      0: return "full_scale_v";
      1: return "a1";
      2: return "a2";
      3: return "ota1_gain_db";
      4: return "ota2_gain_db";
      5: return "int1_tau_ns";
      6: return "int1_slew_v_per_us";
      7: return "int1_time_ns";
      8: return "int2_tau_ns";
      9: return "int2_slew_v_per_us";
      10: return "int2_time_ns";
      11: return "thresholds_fs";
      12: return "units_ff";
      13: return "noise_uvrms";
      14: return "seed";
      default: return "unknown";
    endcase
  endfunction

  // Read the parameter file
  task automatic read_parameters(input string path);
    int          file;
    int          line_number;
    int          equals;
    int          count;
    int          expected;
    int          index;
    bit [NAMES-1:0] seen;
    bit          valid;
    string       line;
    string       name;
    string       extra;
    string       token0, token1, token2, token3, token4, token5, token6, token7;
    string       token;
    real         values [0:7];
    real         number;
    string       missing;

    file = $fopen(path, "r");
    if (file == 0)
      fail($sformatf("cannot open the parameter file %s", path));
    seen = '0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;

      // Drop the comment and skip a blank line
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      end
      if ($sscanf(line, "%s", name) != 1)
        continue;

      // Split name and values
      equals = -1;
      for (int i = 0; i < line.len(); i++) begin
        if (equals < 0 && line[i] == "=")
          equals = i;
      end
      if (equals <= 0)
        fail($sformatf("%s line %0d has no 'name = value'", path, line_number));
      if ($sscanf(line.substr(0, equals - 1), "%s %s", name, extra) != 1)
        fail($sformatf("%s line %0d has no single name before '='", path, line_number));
      count = (equals + 1 < line.len())
        ? $sscanf(line.substr(equals + 1, line.len() - 1), "%s %s %s %s %s %s %s %s",
                  token0, token1, token2, token3, token4, token5, token6, token7)
        : 0;
      if (count < 1)
        fail($sformatf("%s line %0d: %s has no value", path, line_number, name));
      for (int i = 0; i < count; i++) begin
        case (i)
          0: token = token0;
          1: token = token1;
          2: token = token2;
          3: token = token3;
          4: token = token4;
          5: token = token5;
          6: token = token6;
          default: token = token7;
        endcase
        // Parse into a scalar first, since Icarus 13 crashes on an automatic array element as a task output
        parse_number(token, number, valid);
        if (!valid)
          fail($sformatf("%s line %0d: %s value '%s' is not a number", path, line_number, name, token));
        values[i] = number;
      end

      // Store the value under its name
      // Icarus 13 does not match a string in a case statement, so the names go through an if chain.
      expected = 1;
      if (name == "full_scale_v") begin
        index = 0;
        full_scale_v = values[0];
      end else if (name == "a1") begin
        index = 1;
        a1 = values[0];
      end else if (name == "a2") begin
        index = 2;
        a2 = values[0];
      end else if (name == "ota1_gain_db") begin
        index = 3;
        ota1_gain_db = values[0];
      end else if (name == "ota2_gain_db") begin
        index = 4;
        ota2_gain_db = values[0];
      end else if (name == "int1_tau_ns") begin
        index = 5;
        int1_tau_ns = values[0];
      end else if (name == "int1_slew_v_per_us") begin
        index = 6;
        int1_slew_v_per_us = values[0];
      end else if (name == "int1_time_ns") begin
        index = 7;
        int1_time_ns = values[0];
      end else if (name == "int2_tau_ns") begin
        index = 8;
        int2_tau_ns = values[0];
      end else if (name == "int2_slew_v_per_us") begin
        index = 9;
        int2_slew_v_per_us = values[0];
      end else if (name == "int2_time_ns") begin
        index = 10;
        int2_time_ns = values[0];
      end else if (name == "thresholds_fs") begin
        index = 11;
        expected = 7;
        for (int j = 0; j < 7; j++)
          thresholds_fs[j] = values[j];
      end else if (name == "units_ff") begin
        index = 12;
        expected = 7;
        for (int j = 0; j < 7; j++)
          units_ff[j] = values[j];
      end else if (name == "noise_uvrms") begin
        index = 13;
        noise_uvrms = values[0];
      end else if (name == "seed") begin
        index = 14;
        if (values[0] < 0.0 || values[0] != $floor(values[0]) || values[0] >= 2.0 ** 31)
          fail($sformatf("%s line %0d: seed %s is not an integer from 0 to 2^31 - 1",
                         path, line_number, token0));
        seed = longint'(values[0]);
      end else begin
        fail($sformatf("%s line %0d: unknown name %s", path, line_number, name));
      end
      if (count != expected)
        fail($sformatf("%s line %0d: %s takes %0d values, got %0d", path, line_number, name, expected, count));
      if (seen[index])
        fail($sformatf("%s line %0d: %s is given twice", path, line_number, name));
      seen[index] = 1'b1;
    end
    $fclose(file);

    // Check that every name came
    missing = "";
    for (int i = 0; i < NAMES; i++) begin
      if (!seen[i])
        missing = {missing, " ", name_of(i)};
    end
    if (missing.len() > 0)
      fail($sformatf("%s misses%s", path, missing));

    // Check the values that divide
    if (full_scale_v <= 0.0)
      fail("full_scale_v must be positive");
    if (a1 <= 0.0 || a2 <= 0.0)
      fail("a1 and a2 must be positive");
    if (int1_slew_v_per_us <= 0.0 || int2_slew_v_per_us <= 0.0)
      fail("the slew rates must be positive");
    if (int1_tau_ns < 0.0 || int2_tau_ns < 0.0 || int1_time_ns <= 0.0 || int2_time_ns <= 0.0)
      fail("tau must not be negative and the p2 times must be positive");
    if (noise_uvrms < 0.0)
      fail("noise_uvrms must not be negative");
    for (int j = 0; j < 7; j++) begin
      if (units_ff[j] <= 0.0)
        fail("every unit in units_ff must be positive");
    end
    noise_sigma_fs = noise_uvrms * 1.0e-6 * $sqrt(OVERSAMPLING) / full_scale_v;
  endtask

  // Run one clock cycle and write its code once the strobe has registered it
  task automatic cycle(input int codes_file);
    p1 = 1'b1;
    #(P1D_DELAY_NS) p1d = 1'b1;
    #(P1_NS - P1D_DELAY_NS) p1 = 1'b0;
    #(P1D_DELAY_NS) p1d = 1'b0;
    #(GAP_NS - P1D_DELAY_NS) p2 = 1'b1;
    $fdisplay(codes_file, "%0d", d);
    #(P2_NS) p2 = 1'b0;
    #(PERIOD_NS - P1_NS - GAP_NS - P2_NS);
  endtask

  initial begin
    string parameters_path;
    string inputs_path;
    string codes_path;
    int    inputs_file;
    int    codes_file;
    int    dwa_flag;
    int    status;
    int    samples;
    real   value;
    real   y1_peak;
    real   y2_peak;
    real   w_low;
    real   w_high;

    if (!$value$plusargs("parameters=%s", parameters_path))
      fail("no +parameters file");
    if (!$value$plusargs("inputs=%s", inputs_path))
      fail("no +inputs file");
    if (!$value$plusargs("codes=%s", codes_path))
      fail("no +codes file");
    if (!$value$plusargs("dwa=%d", dwa_flag) || (dwa_flag != 0 && dwa_flag != 1))
      fail("no +dwa=0 or +dwa=1");

    read_parameters(parameters_path);
    dwa_en = dwa_flag[0];
    inputs_file = $fopen(inputs_path, "r");
    if (inputs_file == 0)
      fail($sformatf("cannot open the input file %s", inputs_path));
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      fail($sformatf("cannot open the code file %s", codes_path));

    // Power down, then release PD before the first cycle
    #1 pd = 1'b1;
    #(PD_NS) pd = 1'b0;
    #(PD_NS);

    // Convert one input a cycle
    samples = 0;
    y1_peak = 0.0;
    y2_peak = 0.0;
    w_low = 0.0;
    w_high = 0.0;
    forever begin
      // Stop at the end of the file, which Icarus 13 reports as 0 items after a final newline
      status = $fscanf(inputs_file, "%f", value);
      if (status != 1 && $feof(inputs_file))
        break;
      if (status != 1)
        fail($sformatf("%s line %0d is not a number", inputs_path, samples + 1));
      u = value;
      cycle(codes_file);
      samples++;
      y1_peak = (y1 > y1_peak) ? y1 : ((-y1 > y1_peak) ? -y1 : y1_peak);
      y2_peak = (y2 > y2_peak) ? y2 : ((-y2 > y2_peak) ? -y2 : y2_peak);
    end
    $fclose(inputs_file);
    $fclose(codes_file);
    if (samples == 0)
      fail($sformatf("%s holds no input", inputs_path));

    // Report
    $display("model_tb samples = %0d", samples);
    $display("model_tb y1_peak_fs = %.6f", y1_peak);
    $display("model_tb y2_peak_fs = %.6f", y2_peak);
    $finish;
  end

endmodule
