`timescale 1ns / 1ps

// runs of the model for the model bench, chosen by +mode=step, random or sweep
module majortrim_model_bench;

  localparam real DT_NS  = 0.1;
  localparam real BETA   = 1.0 / 3.0;
  localparam real LOW    = 0.45;
  localparam real HIGH   = 0.85;
  localparam real TOL    = 1e-3;
  localparam real EDGE   = 1.0;
  localparam real LEAD   = 20.0;

  real a0_db, gb_hz, p2_hz, slew_v_per_us, dac_step_mv, half_step_mv, decision_bias_mv;
  real offset_mv, vcm, vdd, vin, vout;
  real slew_rise, slew_fall, residual_mv;
  logic       cal, preset, det, done;
  logic [5:0] trim;
  logic       clk, rst_n, en;
  logic       pd = 1'b0;
  string      mode, record;

  majortrim_amp #(.DT_NS(DT_NS)) amp (.*);

  majortrim_cal fsm (.*);

  // command line
  function automatic real argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: +%s= is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  function automatic int count(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) begin
      $display("error: +%s= is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function automatic real smaller(input real a, input real b);
    return a < b ? a : b;
  endfunction

  // dc output of the model for a given vin, from its own equations
  function automatic real level_for(input real input_v);
    real a0;
    a0 = 10.0 ** (a0_db / 20.0);
    return vcm + a0 * (2.0 * BETA * 1e-3 * offset_mv - (1.0 - BETA) * (input_v - vcm)) / (1.0 + BETA * a0);
  endfunction

  // vin that gives a dc output level, the inverse of level_for
  function automatic real input_for(input real level);
    real a0;
    a0 = 10.0 ** (a0_db / 20.0);
    return vcm + (2.0 * BETA * 1e-3 * offset_mv - (level - vcm) * (1.0 + BETA * a0) / a0) / (1.0 - BETA);
  endfunction

  // xorshift32, so the steps are the same in every simulator
  int unsigned state;
  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return real'(state) / 4294967296.0;
  endfunction

  // vin moves linearly over EDGE ns, as the transistor bench's source does
  task automatic ramp(input real target, input real from);
    int steps;
    steps = int'(EDGE / DT_NS);
    for (int i = 1; i <= steps; i++) begin
      vin = from + (target - from) * real'(i) / real'(steps);
      #(DT_NS);
    end
  endtask

  // records of one step: the 20 ns before it and the window after it
  real history[], trace[];

  // settling by the rule of meas/settle.tcl: the levels are the mean of the 20 ns before the step
  // and of the window's last 20%, the band is 0.1% of the step, and the settling time is the
  // last exit from the band
  function automatic real settling(input int window, output real last_level, output bit flat);
    int  tail, last;
    real first_level, band, low, high, y0, y1, boundary;
    tail = window / 5;
    first_level = 0.0;
    foreach (history[i])
      first_level += history[i];
    first_level /= history.size();
    last_level = 0.0;
    low = trace[window - tail];
    high = low;
    for (int i = window - tail; i < window; i++) begin
      last_level += trace[i];
      low = smaller(low, trace[i]);
      high = larger(high, trace[i]);
    end
    last_level /= tail;
    band = TOL * magnitude(last_level - first_level);

    last = -1;
    for (int i = window - 1; i >= 0; i--)
      if (magnitude(trace[i] - last_level) > band) begin
        last = i;
        break;
      end
    flat = high - low <= band / 2.0 && last < window - 1;
    if (last < 0)
      return 0.0;
    y0 = trace[last];
    y1 = trace[last + 1];
    boundary = y0 > last_level ? last_level + band : last_level - band;
    return DT_NS * (real'(last) + (boundary - y0) / (y1 - y0));
  endfunction

  // the settle bench's step: vout 0.45 V to 0.85 V at start, recorded until stop
  task automatic run_step();
    real start, stop, time_ns, last_level, settle;
    int  file, first, lead, window;
    bit  flat;
    start = argument("start_ns");
    stop  = argument("stop_ns");
    file  = $fopen(record, "w");
    if (file == 0) begin
      $display("error: cannot write %s", record);
      $fatal(1);
    end
    $fwrite(file, "time v(vout)\n");
    first = int'(start / DT_NS);
    lead = int'(LEAD / DT_NS);
    window = int'(stop / DT_NS) - first;
    history = new[lead];
    trace = new[window];

    // settle at the first level for 2 us before the record starts
    slew_v_per_us = slew_rise;
    vin = 0.75;
    #(2000.0 + DT_NS / 2.0);
    for (int i = 0; i <= first + window; i++) begin
      time_ns = DT_NS * real'(i);
      if (i >= first)
        vin = 0.75 + (0.55 - 0.75) * smaller(1.0, (time_ns - start) / EDGE);
      if (i >= first - lead && i < first)
        history[i - first + lead] = vout;
      if (i >= first && i < first + window)
        trace[i - first] = vout;
      $fwrite(file, "%.15e %.15e\n", 1e-9 * time_ns, vout);
      #(DT_NS);
    end
    $fclose(file);
    settle = settling(window, last_level, flat);
    if (!flat || magnitude(last_level - level_for(0.55)) > TOL * (level_for(0.55) - level_for(0.75))) begin
      $display("error: the step has not settled at the model's dc level by %.1f ns", stop);
      $fatal(1);
    end
    $display("step_settle_ns = %.4f", settle);
  endtask

  // seeded random output levels, each step settled by the rule above
  task automatic run_random();
    int  steps, window, lead, completed, unsettled;
    real level, previous, last_level, settle, worst, target, from;
    bit  flat;
    steps  = count("steps");
    state  = count("seed");
    window = int'(argument("window_ns") / DT_NS);
    lead   = int'(LEAD / DT_NS);
    trace  = new[window];
    history = new[lead];

    completed = 0;
    unsettled = 0;
    worst = 0.0;
    previous = LOW + (HIGH - LOW) * uniform();
    vin = input_for(previous);
    #(2000.0 + DT_NS / 2.0);
    for (int i = 0; i < lead; i++) begin
      history[i] = vout;
      #(DT_NS);
    end

    for (int n = 0; n < steps; n++) begin
      // steps below 10 mV are drawn again, since their 0.1% band is at the model's rounding
      do
        level = LOW + (HIGH - LOW) * uniform();
      while (magnitude(level - previous) < 10e-3);
      slew_v_per_us = level > previous ? slew_rise : slew_fall;
      from = input_for(previous);
      target = input_for(level);

      for (int i = 0; i < window; i++) begin
        vin = from + (target - from) * smaller(1.0, real'(i) * DT_NS / EDGE);
        trace[i] = vout;
        #(DT_NS);
      end

      // a step counts once it is flat at the level that the model's own dc equations give
      settle = settling(window, last_level, flat);
      if (flat && magnitude(last_level - level) <= TOL * magnitude(level - previous)) begin
        completed++;
        worst = larger(worst, settle);
      end else begin
        unsettled++;
      end

      for (int i = 0; i < lead; i++)
        history[i] = trace[window - lead + i];
      previous = level;
    end

    $display("random_steps = %0d", completed);
    $display("random_unsettled = %0d", unsettled);
    $display("random_worst_settle_ns = %.4f", worst);
  endtask

  // clock of 2 us, edges kept off the model's time steps
  initial begin
    clk = 1'b0;
    #(DT_NS / 4.0);
    forever #1000 clk = ~clk;
  end

  // the fsm's search over a swept offset, around the measured offset at code 32
  task automatic run_sweep();
    real sweep, spacing, mean, worst, worst_at;
    int  points, failures, samples, worst_code;
    spacing = magnitude(dac_step_mv) / 8.0;
    points = int'($floor(20.0 / spacing)) + 1;
    worst = 0.0;
    worst_at = 0.0;
    worst_code = 0;
    failures = 0;
    vin = vcm;
    slew_v_per_us = smaller(slew_rise, slew_fall);

    for (int k = 0; k < points; k++) begin
      sweep = -10.0 + spacing * real'(k);
      offset_mv = residual_mv + sweep;

      // reset, then en 30 ns after a rising edge, the worst phase
      en = 1'b0;
      rst_n = 1'b0;
      #300;
      rst_n = 1'b1;
      @(posedge clk);
      #30;
      en = 1'b1;
      for (int edge_count = 0; edge_count < 12 && !done; edge_count++) begin
        @(posedge clk);
        #1;
      end
      if (!done) begin
        failures++;
        continue;
      end

      // offset at vin from done + 0.5 us to done + 1 us
      #500;
      mean = 0.0;
      samples = 0;
      while (samples < int'(500.0 / DT_NS)) begin
        mean += (vout - vcm) / 2.0;
        samples++;
        #(DT_NS);
      end
      mean = 1e3 * mean / samples;
      if (magnitude(mean) > magnitude(worst)) begin
        worst = mean;
        worst_at = offset_mv;
        worst_code = int'(trim);
      end
    end
    en = 1'b0;

    $display("sweep_points = %0d", points);
    $display("sweep_failures = %0d", failures);
    $display("sweep_worst_offset_mv = %.4f", worst_at);
    $display("sweep_worst_code = %0d", worst_code);
    $display("cal_residual_mv = %.4f", magnitude(worst));
  endtask

  initial begin
    a0_db            = argument("a0_db");
    gb_hz            = argument("gb_hz");
    p2_hz            = argument("p2_hz");
    slew_rise        = argument("slew_rise_v_per_us");
    slew_fall        = argument("slew_fall_v_per_us");
    dac_step_mv      = argument("dac_step_mv");
    half_step_mv     = argument("half_step_mv");
    decision_bias_mv = argument("decision_bias_mv");
    residual_mv      = argument("offset_mv");
    vcm              = argument("vcm");
    vdd              = argument("vdd");
    offset_mv        = residual_mv;
    slew_v_per_us    = slew_rise;
    vin              = vcm;
    rst_n            = 1'b0;
    en               = 1'b0;
    if (!$value$plusargs("mode=%s", mode)) begin
      $display("error: +mode= is missing");
      $fatal(1);
    end
    if (!$value$plusargs("record=%s", record))
      record = "";

    case (mode)
      "step":   run_step();
      "random": run_random();
      "sweep":  run_sweep();
      default: begin
        $display("error: unknown mode %s", mode);
        $fatal(1);
      end
    endcase
    $finish;
  end

endmodule
