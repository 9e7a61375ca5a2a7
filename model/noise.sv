// Input-referred noise source

`timescale 1ns / 1ps

// Gives one normal sample of standard deviation sigma (units of full scale) at every rise of
// p1, from a splitmix64 sequence through Box-Muller, so that a seed fixes the whole record.
module noise (
  input  logic              p1,
  input  logic              load,
  input  longint unsigned   seed,
  input  real               sigma,
  output real               n
);

  localparam real TWO_PI = 6.283185307179586;

  longint unsigned state;

  function automatic longint unsigned next_word();
    longint unsigned z;
    state = state + 64'h9E37_79B9_7F4A_7C15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  // Map 53 bits into the open interval (0, 1)
  function automatic real uniform();
    return (real'(next_word() >> 11) + 0.5) / (2.0 ** 53);
  endfunction

  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(TWO_PI * uniform());
  endfunction

  // Restart the sequence
  always @(posedge load) begin
    state = seed;
    n = 0.0;
  end

  // Draw one sample a cycle
  always @(posedge p1) begin
    if (sigma > 0.0)
      n = sigma * normal();
    else
      n = 0.0;
  end

endmodule
