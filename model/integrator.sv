// Switched-capacitor integrator

`timescale 1ns / 1ps

// Each fall of p2 ends one integration. Charge balance of Cs = ratio Ci into Ci around an OTA
// of DC gain A gives the settled output
//   target = pole y + gain x,  pole = (1 + 1/A) / (1 + (1 + ratio)/A),  gain = ratio / (1 + (1 + ratio)/A)
// so the leakage 1 - pole is close to ratio/A. The output slews toward the target until the error
// is within the linear range slew x tau, then settles exponentially with tau for the rest of the
// p2 time. The error left at the end of p2 stays in the output.
module integrator (
  input  logic p2,
  input  logic hold,
  input  real  x,
  input  real  ratio,
  input  real  gain_db,
  input  real  tau_ns,
  input  real  slew_v_per_us,
  input  real  time_ns,
  input  real  full_scale_v,
  output real  y
);

  real a;
  real pole;
  real gain;
  real target;

  // Error left at the end of p2 for a step, in units of full scale
  function automatic real residual(input real step);
    real size;
    real rate;
    real linear;
    real slewing;
    real left;
    size = ((step < 0.0) ? -step : step) * full_scale_v;
    rate = slew_v_per_us * 1.0e-3;
    linear = rate * tau_ns;
    if (size <= linear) begin
      left = (tau_ns > 0.0) ? size * $exp(-time_ns / tau_ns) : 0.0;
    end else begin
      slewing = (size - linear) / rate;
      if (slewing >= time_ns)
        left = size - rate * time_ns;
      else if (tau_ns > 0.0)
        left = linear * $exp(-(time_ns - slewing) / tau_ns);
      else
        left = 0.0;
    end
    return ((step < 0.0) ? -left : left) / full_scale_v;
  endfunction

  initial y = 0.0;

  // Short Ci while the preset holds
  always @(posedge hold) y = 0.0;

  // Integrate at the end of p2
  always @(negedge p2) begin
    if (hold) begin
      y = 0.0;
    end else begin
      a = 10.0 ** (gain_db / 20.0);
      pole = (1.0 + 1.0 / a) / (1.0 + (1.0 + ratio) / a);
      gain = ratio / (1.0 + (1.0 + ratio) / a);
      target = pole * y + gain * x;
      y = target - residual(target - y);
    end
  end

endmodule
