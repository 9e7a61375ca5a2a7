// Seven-comparator quantizer

`timescale 1ns / 1ps

// Latches on the fall of p1 and holds the decision until the next one, as the SR latches do.
// Measured thresholds may cross, so the thermometer can hold bubbles.
module quantizer (
  input  logic       p1,
  input  logic       pd,
  input  real        w,
  input  real        thresholds [0:6],
  output logic [6:0] therm
);

  initial therm = 7'd0;

  // Clear the latches in power-down
  always @(posedge pd) therm = 7'd0;

  // Compare the sum with each threshold
  // Change the thermometer once a decision, so that the logic reads one event and not seven.
  always @(negedge p1) begin
    logic [6:0] decision;
    for (int j = 0; j < 7; j++)
      decision[j] = w > thresholds[j];
    therm = pd ? 7'd0 : decision;
  end

endmodule
