// Seven-element feedback DAC

`timescale 1ns / 1ps

// A selected element drives +1 and the others -1, each weighted by its capacitance.
module dac (
  input  logic [6:0] sel,
  input  real        units [0:6],
  output real        v
);

  real total;
  real driven;

  always @* begin
    total = 0.0;
    driven = 0.0;
    for (int i = 0; i < 7; i++) begin
      total = total + units[i];
      driven = driven + (sel[i] ? units[i] : -units[i]);
    end
    v = driven / total;
  end

endmodule
