// Column real-number model
`timescale 1ns/1ps

module column_model #(
  // capacitance of the summing node to the input plates, to the output and to fixed nets, at
  // each gain, from an AC run of the array
  parameter real CIN8 = 8.0,
  parameter real CF8 = 1.0,
  parameter real CP8 = 0.0,
  parameter real CIN1 = 8.0,
  parameter real CF1 = 8.0,
  parameter real CP1 = 0.0,

  // OTA open-loop gain, and the coupling of its output onto its inverting input
  parameter real A0 = 1.0e4,
  parameter real COTA = 0.0,

  // out_cds - vref at zero input, and its swing limits
  parameter real VOS8 = 0.0,
  parameter real VOS1 = 0.0,
  parameter real CDS_LOW = -0.05,
  parameter real CDS_HIGH = 0.65,

  // S/H: out_ref - out = pedestal + a x + c2 (a x)^2 + c3 (a x)^3
  parameter real PEDESTAL = 0.028,
  parameter real SH_GAIN = 0.80,
  parameter real SH_C2 = 0.0,
  parameter real SH_C3 = 0.0,

  // column step at which the comparator gives gain 1
  parameter real THRESHOLD = 0.063
) (
  input  real        v_reset,
  input  real        v_signal,
  input  logic       phi_sh,
  input  logic       force_g1,
  input  logic       force_g8,
  input  logic [3:0] row_config,
  output real        v_out,
  output logic       gain8,
  output logic [3:0] held_config
);

  // closed-loop gain of each feedback setting
  function automatic real cds_gain(input real cin, input real cf_array, input real cp);
    real cf, beta;
    cf = cf_array + COTA;
    beta = cf / (cin + cf + cp);
    return (cin / cf) / (1.0 + 1.0 / (A0 * beta));
  endfunction

  function automatic real clip(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  // S/H and follower pair
  function automatic real held(input real x);
    real u;
    u = SH_GAIN * x;
    return PEDESTAL + u + SH_C2 * u * u + SH_C3 * u * u * u;
  endfunction

  real step;
  real x;
  logic decision;

  initial begin
    v_out = held(VOS8);
    gain8 = 1'b1;
    held_config = '0;
  end

  // sample and gain bit taken together when phi_sh falls
  always @(negedge phi_sh) begin
    step = v_reset - v_signal;
    decision = force_g8 ? 1'b1 : (force_g1 ? 1'b0 : (step < THRESHOLD));
    if (decision)
      x = VOS8 + cds_gain(CIN8, CF8, CP8) * step;
    else
      x = VOS1 + cds_gain(CIN1, CF1, CP1) * step;
    v_out = held(clip(x, CDS_LOW, CDS_HIGH));
    gain8 = decision;
    held_config = row_config;
  end

endmodule
