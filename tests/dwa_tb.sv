// DWA vector bench

`timescale 1ns / 1ps

module dwa_tb;

  logic       p1 = 1'b0;
  logic       strobe = 1'b1;
  // Start with PD low, so that the first vector gives the asynchronous reset an edge
  logic       pd = 1'b0;
  logic       dwa_en = 1'b1;
  logic [6:0] therm = 7'd0;
  logic [6:0] sel;
  logic [2:0] d;
  logic [6:0] held;
  logic       preset;
  logic       preset_n;

  dwa dut (
    .p1       (p1),
    .strobe   (strobe),
    .pd       (pd),
    .dwa_en   (dwa_en),
    .therm    (therm),
    .sel      (sel),
    .d        (d),
    .held     (held),
    .preset   (preset),
    .preset_n (preset_n)
  );

  // One line a cycle: pd dwa_en therm, the outputs before and after the strobe falls, and preset after p1 rises
  string path;
  integer file;
  integer cycles;
  integer errors;
  integer checks;
  integer fields;
  integer v_pd, v_en, v_therm;
  integer a_sel, a_d, a_held, a_preset, b_sel, b_d, b_held, b_preset, c_preset;

  task automatic compare(input string when, input integer cycle, input integer e_sel,
                         input integer e_d, input integer e_held, input integer e_preset);
    checks = checks + 1;
    if (sel !== e_sel[6:0] || d !== e_d[2:0] || held !== e_held[6:0] || preset !== e_preset[0]
        || preset_n !== !e_preset[0]) begin
      errors = errors + 1;
      if (errors <= 10)
        $display("mismatch cycle %0d %s: sel %b d %0d held %b preset %b preset_n %b, expected sel %b d %0d held %b preset %0d",
                 cycle, when, sel, d, held, preset, preset_n, e_sel[6:0], e_d, e_held[6:0], e_preset);
    end
  endtask

  initial begin
    errors = 0;
    checks = 0;
    cycles = 0;
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("dwa_tb error: no +vectors file");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("dwa_tb error: cannot open %s", path);
      $fatal(1);
    end
    #10;

    // Apply each cycle
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d\n", v_pd, v_en, v_therm,
                       a_sel, a_d, a_held, a_preset, b_sel, b_d, b_held, b_preset, c_preset);
      if (fields == 12) begin
        pd = v_pd[0];
        dwa_en = v_en[0];
        therm = v_therm[6:0];
        #10;
        compare("before strobe", cycles, a_sel, a_d, a_held, a_preset);
        strobe = 1'b0;
        #10;
        compare("after strobe", cycles, b_sel, b_d, b_held, b_preset);
        p1 = 1'b1;
        #10;
        compare("after p1", cycles, b_sel, b_d, b_held, c_preset);
        p1 = 1'b0;
        strobe = 1'b1;
        #10;
        cycles = cycles + 1;
      end else if (fields > 0) begin
        $display("dwa_tb error: unreadable line after cycle %0d", cycles);
        errors = errors + 1;
      end
    end
    $fclose(file);

    $display("dwa_tb cycles = %0d", cycles);
    $display("dwa_tb checks = %0d", checks);
    $display("dwa_tb errors = %0d", errors);
    $finish;
  end

endmodule
