// Second-order CIFF modulator

`timescale 1ns / 1ps

// Loop, in units of full scale:
//   y1[n+1] = y1[n] + a1 (u[n] - v[n])    int1, with leakage, settling and slewing
//   y2[n+1] = y2[n] + a2 y1[n]            int2, with leakage, settling and slewing
//   w[n]    = u[n] + 2 y1[n] + y2[n]      ffsum, capacitors 1 : 2 : 1
//   v[n]    = DAC of the selects that rtl/dwa.sv makes from the thermometer of w[n]
// The wake preset holds both integrators at zero, as the circuit ties the OTA outputs to VCM.
module modulator (
  input  logic            p1,
  input  logic            p1d,
  input  logic            p2,
  input  logic            pd,
  input  logic            dwa_en,
  input  real             u,
  input  real             full_scale_v,
  input  real             a1,
  input  real             a2,
  input  real             ota1_gain_db,
  input  real             ota2_gain_db,
  input  real             int1_tau_ns,
  input  real             int1_slew_v_per_us,
  input  real             int1_time_ns,
  input  real             int2_tau_ns,
  input  real             int2_slew_v_per_us,
  input  real             int2_time_ns,
  input  real             thresholds_fs [0:6],
  input  real             units_ff [0:6],
  input  real             noise_sigma_fs,
  input  longint unsigned seed,
  output logic [2:0]      d,
  output real             y1,
  output real             y2,
  output real             w
);

  real        noise_fs;
  real        u_noisy;
  real        u_held;
  real        y1_held;
  real        v;
  real        x1;
  logic [6:0] therm;
  logic [6:0] sel;
  logic [6:0] held;
  logic       preset;
  logic       preset_n;

  // Add the input-referred noise
  noise source (
    .p1    (p1),
    .load  (pd),
    .seed  (seed),
    .sigma (noise_sigma_fs),
    .n     (noise_fs)
  );

  assign u_noisy = u + noise_fs;

  // Form the sum in p1
  assign w = u_noisy + 2.0 * y1 + y2;

  // Sample the input on Cs and y1 on Cs2 at the end of p1
  always @(negedge p1) begin
    u_held = u_noisy;
    y1_held = y1;
  end

  // Quantize
  quantizer comparators (
    .p1         (p1),
    .pd         (pd),
    .w          (w),
    .thresholds (thresholds_fs),
    .therm      (therm)
  );

  // Select the elements with the logic itself
  dwa logic_block (
    .p1       (p1),
    .strobe   (p1d),
    .pd       (pd),
    .dwa_en   (dwa_en),
    .therm    (therm),
    .sel      (sel),
    .d        (d),
    .held     (held),
    .preset   (preset),
    .preset_n (preset_n)
  );

  // Feed back
  dac feedback (
    .sel   (sel),
    .units (units_ff),
    .v     (v)
  );

  assign x1 = u_held - v;

  // Integrate in p2
  integrator int1 (
    .p2            (p2),
    .hold          (preset),
    .x             (x1),
    .ratio         (a1),
    .gain_db       (ota1_gain_db),
    .tau_ns        (int1_tau_ns),
    .slew_v_per_us (int1_slew_v_per_us),
    .time_ns       (int1_time_ns),
    .full_scale_v  (full_scale_v),
    .y             (y1)
  );

  integrator int2 (
    .p2            (p2),
    .hold          (preset),
    .x             (y1_held),
    .ratio         (a2),
    .gain_db       (ota2_gain_db),
    .tau_ns        (int2_tau_ns),
    .slew_v_per_us (int2_slew_v_per_us),
    .time_ns       (int2_time_ns),
    .full_scale_v  (full_scale_v),
    .y             (y2)
  );

endmodule
