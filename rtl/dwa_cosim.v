// DWA wrapper for d_cosim

// Keep one input vector and one output vector, since vlnggen reorders ports.
// inputs = {p1, pd, dwa_en, therm[6:0]}
// outputs = {sel[6:0], d[2:0], preset, preset_n}
module dwa_cosim (
  input  wire [9:0]  inputs,
  output wire [11:0] outputs
);

  wire [6:0] sel;
  wire [2:0] d;
  wire       preset;
  wire       preset_n;

  dwa core (
    .p1       (inputs[9]),
    .pd       (inputs[8]),
    .dwa_en   (inputs[7]),
    .therm    (inputs[6:0]),
    .sel      (sel),
    .d        (d),
    .preset   (preset),
    .preset_n (preset_n)
  );

  assign outputs = {sel, d, preset, preset_n};

endmodule
