`timescale 1ns / 1ps

// real-number model of majortrim_top: the op amp as a dominant pole at gb/a0 with a slew limit,
// a second pole, the inverting gain of -rf/rin, and the trim as an offset step per code.
// offsets are referred to vin with the sign of (vout - vcm)/2 at vin = vcm.
module majortrim_amp #(
  parameter real DT_NS = 0.1
) (
  // parameters, driven by the bench from the block runs at its corner
  input  real        a0_db,
  input  real        gb_hz,
  input  real        p2_hz,
  input  real        slew_v_per_us,
  input  real        dac_step_mv,
  input  real        half_step_mv,
  input  real        decision_bias_mv,
  input  real        offset_mv,
  input  real        vcm,
  input  real        vdd,

  input  real        vin,
  input  logic       cal,
  input  logic       preset,
  input  logic [5:0] trim,
  output real        vout,
  output logic       det
);

  localparam real PI   = 3.14159265358979;
  localparam real BETA = 1.0 / 3.0;
  localparam real DT   = DT_NS * 1e-9;

  real a0, w_gb, w_p1, w_p2, slew;
  real offset_vin;
  real v_plus, v_minus, target, rate, stage1;

  initial begin
    stage1 = 0.0;
    vout   = 0.65;
    det    = 1'b0;
  end

  // offset at vin for the present code, and 2 * beta of it at the op amp's input
  always_comb
    offset_vin = 1e-3 * (offset_mv + dac_step_mv * (real'(trim) - 32.0));

  always #(DT_NS) begin
    a0   = 10.0 ** (a0_db / 20.0);
    w_gb = 2.0 * PI * gb_hz;
    w_p1 = w_gb / a0;
    w_p2 = 2.0 * PI * p2_hz;
    slew = slew_v_per_us * 1e6;

    // while cal is high the series switch opens and gn is tied to vcm, so the op amp compares
    // its own offset, shifted by the half-step unit and the detector's decision bias
    if (cal) begin
      v_plus  = vcm + 2.0 * BETA * (offset_vin + 1e-3 * (half_step_mv + decision_bias_mv));
      v_minus = vcm;
    end else begin
      v_plus  = vcm + 2.0 * BETA * offset_vin;
      v_minus = vcm + BETA * (vout - vcm) + (1.0 - BETA) * (vin - vcm);
    end

    // first stage: dominant pole with the slew limit on its rate
    rate = w_gb * (v_plus - v_minus) - w_p1 * stage1;
    if (rate > slew) rate = slew;
    if (rate < -slew) rate = -slew;
    stage1 = stage1 + rate * DT;

    // preset shorts the first-stage output to vout, which clears the integrator
    if (cal && preset)
      stage1 = 0.0;

    // second pole, output clipped at the rails
    target = vcm + stage1;
    vout   = target + (vout - target) * $exp(-w_p2 * DT);
    if (vout > vdd) vout = vdd;
    if (vout < 0.0) vout = 0.0;

    det = cal && (vout > vcm);
  end

endmodule
