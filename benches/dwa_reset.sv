// DWA logic reset from unknown state

`timescale 1ns / 1ps

module dwa_reset;

  localparam real PERIOD = 976.5625;
  localparam int CYCLES = 12;

  // Start every input and register unknown, as at power-up
  logic       p1;
  logic       strobe;
  logic       pd;
  logic       dwa_en;
  logic [6:0] therm;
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

  // Mark each output bit found unknown after the reset
  logic [18:0] unknown = 19'd0;
  int samples = 0;

  task automatic sample();
    logic [18:0] word;
    word = {sel, d, held, preset, preset_n};
    samples++;
    for (int i = 0; i < 19; i++)
      if (word[i] === 1'bx || word[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  int count;

  initial begin
    $display("reset: inputs and state unknown, PD raised at 10 ns");
    #10 pd = 1'b1;
    #1 sample();

    // Run the clocks in power-down with the data still unknown
    for (int n = 0; n < 2; n++) begin
      #1 p1 = 1'b1;
      #5 strobe = 1'b1;
      #1 sample();
      #443 p1 = 1'b0;
      #5 strobe = 1'b0;
      #1 sample();
      #(PERIOD - 456);
    end
    dwa_en = 1'b1;
    therm = 7'd0;

    // Release PD and convert
    $display("reset: PD released, %0d cycles", CYCLES);
    pd = 1'b0;
    #1 sample();
    for (int n = 0; n < CYCLES; n++) begin
      p1 = 1'b1;
      #1 sample();
      #4 strobe = 1'b1;
      #1 sample();
      #444 p1 = 1'b0;
      #1 therm = 7'((1 << (n % 8)) - 1);
      #4 strobe = 1'b0;
      #1 sample();
      #(PERIOD - 456);
    end

    count = 0;
    for (int i = 0; i < 19; i++) count += unknown[i];
    $display("reset: %0d samples, unknown bits %b (sel, d, held, preset, preset_n)", samples, unknown);
    $display("reset unknown_outputs: %0d", count);
    $display("reset done");
    $finish;
  end

endmodule
