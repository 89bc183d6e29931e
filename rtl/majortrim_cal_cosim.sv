`timescale 1ns / 1ps

// d_cosim connects the first net of each bracketed list to the most significant bit, so the
// instance lists clk, rst_n, en, pd, det and then trim[5] to trim[0], cal, preset, done
module majortrim_cal_cosim (
  input  logic [4:0] inputs,
  output logic [8:0] outputs
);

  majortrim_cal fsm (
    .clk   (inputs[4]),
    .rst_n (inputs[3]),
    .en    (inputs[2]),
    .pd    (inputs[1]),
    .det   (inputs[0]),
    .trim  (outputs[8:3]),
    .cal   (outputs[2]),
    .preset(outputs[1]),
    .done  (outputs[0])
  );

endmodule
