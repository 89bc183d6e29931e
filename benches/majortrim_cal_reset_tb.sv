`timescale 1ns / 1ps

module majortrim_cal_reset_tb;

  localparam real PERIOD_NS = 2000.0;
  localparam real SAMPLE_NS = 250.0;
  localparam real END_NS    = 100000.0;

  // en, pd and det stay unknown until the reset has been applied
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en;
  logic       pd;
  logic       det;
  logic [5:0] trim;
  logic       cal, preset, done;
  logic [7:0] pattern = 8'b1010_0111;

  int         unknown_outputs = 0;
  int         output_samples = 0;

  majortrim_cal dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .pd    (pd),
    .det   (det),
    .trim  (trim),
    .cal   (cal),
    .preset(preset),
    .done  (done)
  );

  // first rising edge at 1 us
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // det from a fixed lfsr, changed mid-period
  always @(negedge clk)
    if (rst_n === 1'b1 && en !== 1'bx) begin
      pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
      det     <= pattern[0];
    end

  // every output bit, from 1 ns after the reset is applied
  initial begin
    #11.0;
    while ($realtime < END_NS) begin
      unknown_outputs += $countbits({trim, cal, preset, done}, 1'bx, 1'bz);
      output_samples  += $bits({trim, cal, preset, done});
      #(SAMPLE_NS);
    end
  end

  initial begin
    // reset with the clock running, as in the analog benches
    #10.0 rst_n = 1'b0;
    #290.0 rst_n = 1'b1;
    en  = 1'b0;
    pd  = 1'b0;
    det = 1'b0;
    $display("after reset: trim %b cal %b preset %b done %b", trim, cal, preset, done);

    // a full search, one aborted by en
    #3200.0 en = 1'b1;
    #24000.0 en = 1'b0;
    #8000.0 en = 1'b1;
    #9000.0 en = 1'b0;

    // reset again in a search, across a clock edge
    #8000.0 en = 1'b1;
    #10000.0 rst_n = 1'b0;
    #3000.0 rst_n = 1'b1;

    // a full search after it
    #4000.0 en = 1'b0;
    #6000.0 en = 1'b1;
  end

  // power-down in the first search, a short pulse between two edges, across en falling in the
  // aborted search, across the reset, then 10 us pulses through the last search
  initial begin
    #9000.0 pd = 1'b1;
    #4000.0 pd = 1'b0;
    #2300.0 pd = 1'b1;
    #300.0 pd = 1'b0;
    #26400.0 pd = 1'b1;
    #5000.0 pd = 1'b0;
    #13000.0 pd = 1'b1;
    #4000.0 pd = 1'b0;
    #11500.0;
    repeat (3) begin
      pd = 1'b1;
      #10000.0 pd = 1'b0;
      #10000.0;
    end
  end

  initial begin
    #(END_NS + 1.0);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("output_samples = %0d", output_samples);
    if (output_samples == 0)
      $fatal(1, "no output was sampled");
    $finish;
  end

endmodule
