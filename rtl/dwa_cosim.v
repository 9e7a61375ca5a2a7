// DWA wrapper for d_cosim

// Keep one input vector and one output vector, since vlnggen reorders ports.
// inputs = {p1, strobe, pd, dwa_en, therm[6:0]}
// outputs = {sel[6:0], d[2:0], preset, preset_n, held[6:0]}
module dwa_cosim (
  input  wire [10:0] inputs,
  output wire [18:0] outputs
);

  wire [6:0] sel;
  wire [2:0] d;
  wire [6:0] held;
  wire       preset;
  wire       preset_n;

  dwa core (
    .p1       (inputs[10]),
    .strobe   (inputs[9]),
    .pd       (inputs[8]),
    .dwa_en   (inputs[7]),
    .therm    (inputs[6:0]),
    .sel      (sel),
    .d        (d),
    .held     (held),
    .preset   (preset),
    .preset_n (preset_n)
  );

  assign outputs = {sel, d, preset, preset_n, held};

endmodule
