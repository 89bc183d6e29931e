`timescale 1ns / 1ps

// real-number model of majortrim_top. offsets are referred to vin with the sign of (vout - vcm)/2
// at vin = vcm, so an offset e at vin is 2 * beta * e between gp and gn.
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
  input  logic       pd,
  input  logic [5:0] trim,
  output real        vout,
  output logic       det
);

  localparam real PI   = 3.14159265358979;
  localparam real BETA = 1.0 / 3.0;
  localparam real DT   = DT_NS * 1e-9;

  real  a0, w_gb, w_p1, w_p2, slew;
  real  offset, vid, rate, stage1;
  logic cal_core, preset_core, resting;

  // pd gates cal and preset ahead of the core, as majortrim_pdgate does
  assign cal_core    = cal && !pd;
  assign preset_core = preset && !pd;

  // stage1 is the miller integrator's output referred to vout, stage1 = vout - vcm at dc
  initial begin
    stage1  = 0.0;
    vout    = 0.65;
    det     = 1'b0;
    resting = 1'b0;
  end

  // offset at vin for the present code
  always_comb
    offset = 1e-3 * (offset_mv + dac_step_mv * (real'(trim) - 32.0));

  always #(DT_NS) begin
    a0   = 10.0 ** (a0_db / 20.0);
    w_gb = 2.0 * PI * gb_hz;
    w_p1 = w_gb / a0;
    w_p2 = 2.0 * PI * p2_hz;
    slew = slew_v_per_us * 1e6;

    // power-down holds vout with no integration, and the wake-up starts from rest at the held
    // level, so the integrator and the second pole keep nothing from before
    if (pd) begin
      resting = 1'b1;
      det     = 1'b0;
    end else begin
      if (resting) begin
        stage1  = vout - vcm;
        resting = 1'b0;
      end

      // differential input gp - gn
      // while cal is high the series switch is open and gn sits at vcm, so the op amp compares its
      // own offset, shifted by the half-step unit and the detector's decision bias
      if (cal_core)
        vid = 2.0 * BETA * (offset + 1e-3 * (half_step_mv + decision_bias_mv));
      else
        vid = 2.0 * BETA * offset - BETA * (vout - vcm) - (1.0 - BETA) * (vin - vcm);

      // first stage into the miller capacitor, as the pair's current over cc
      // the pair's current follows tanh of its input and saturates at the tail current, so the
      // slope is gb at small signal and the slew rate at large signal
      rate   = slew * $tanh(w_gb * vid / slew);
      stage1 = stage1 + (rate - w_p1 * stage1) * DT;
      if (stage1 > vdd - vcm) stage1 = vdd - vcm;
      if (stage1 < -vcm) stage1 = -vcm;

      // preset shorts the first-stage output to vout, which clears the integrator
      if (preset_core)
        stage1 = 0.0;

      // second pole
      vout = vcm + stage1 + (vout - vcm - stage1) * $exp(-w_p2 * DT);
      if (vout > vdd) vout = vdd;
      if (vout < 0.0) vout = 0.0;

      det = cal_core && (vout > vcm);
    end
  end

endmodule
