`timescale 1ns / 1ps

module majortrim_cal_tb;

  // nominal devices at tt with the extracted core, from the sign-off run of 2026-12-25 09:04.
  // no bench prints the slew rate yet, so 60 V/us is taken for it.
  localparam real A0_DB         = 68.7;
  localparam real GB_HZ         = 97.9e6;
  localparam real P2_HZ         = 117.0e6;
  localparam real SLEW_V_PER_US = 60.0;
  localparam real DAC_STEP_MV   = -0.48;

  // a half step and no decision bias make an ideal search round to the nearest code, so the
  // logic's rounding is judged here and the analog shifts are left to the model bench
  localparam real HALF_STEP_MV     = -DAC_STEP_MV / 2.0;
  localparam real DECISION_BIAS_MV = 0.0;

  localparam real VCM       = 0.65;
  localparam real VDD       = 1.2;
  localparam real PERIOD_NS = 2000.0;

  localparam logic [5:0] MIDSCALE  = 6'b100000;
  localparam int         CAL_EDGE  = 3;
  localparam int         DONE_EDGE = 9;
  localparam int         MAX_EDGES = 16;
  localparam int         MAX_SHOWN = 20;

  // where en changes against the clock: in the same time step as a rising edge, either sampled
  // by it or not (the two ways a real flop can resolve), 1 ns after an edge, or mid-period
  typedef enum {NO_CHANGE, AT_EDGE_SAMPLED, AT_EDGE_MISSED, AFTER_EDGE, MID_PERIOD} phase_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       pd = 1'b0;
  logic       det;
  logic [5:0] trim;
  logic       cal, preset, done;
  real        offset_mv = 0.0;

  phase_t     edge_request = NO_CHANGE;
  logic       edge_value;

  int         failures = 0;
  int         checks = 0;
  logic [5:0] held = MIDSCALE;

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

  majortrim_amp amp (
    .a0_db           (A0_DB),
    .gb_hz           (GB_HZ),
    .p2_hz           (P2_HZ),
    .slew_v_per_us   (SLEW_V_PER_US),
    .dac_step_mv     (DAC_STEP_MV),
    .half_step_mv    (HALF_STEP_MV),
    .decision_bias_mv(DECISION_BIAS_MV),
    .offset_mv       (offset_mv),
    .vcm             (VCM),
    .vdd             (VDD),
    .vin             (VCM),
    .cal             (cal),
    .preset          (preset),
    .trim            (trim),
    .vout            (),
    .det             (det)
  );

  // clock, first rising edge at 1 us. an en change requested for the next edge is made in the
  // same time step as the edge: before it (sampled) or as a nonblocking update (missed).
  always begin
    #(PERIOD_NS / 2.0);
    if (edge_request == AT_EDGE_SAMPLED)
      en = edge_value;
    clk = 1'b1;
    if (edge_request == AT_EDGE_MISSED)
      en <= edge_value;
    edge_request = NO_CHANGE;
    #(PERIOD_NS / 2.0);
    clk = 1'b0;
  end

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_SHOWN)
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  function automatic logic [5:0] ideal_code(input real offset);
    real nearest;
    nearest = $floor(32.0 - offset / DAC_STEP_MV + 0.5);
    if (nearest < 0.0) nearest = 0.0;
    if (nearest > 63.0) nearest = 63.0;
    return 6'(int'(nearest));
  endfunction

  // one search. the task starts 1 ns after a rising edge with en low and the fsm idle. edges are
  // counted from en: edge 1 is the first that samples en high. when fall is not NO_CHANGE, en
  // falls at edge fall_edge (at or 1 ns after it) or mid-period before it, and sampled_low is
  // the first edge that samples it low.
  task automatic search(input real offset, input phase_t rise, input phase_t fall,
                        input int fall_edge, input string name, input logic show,
                        output logic [5:0] code);
    int         sampled_low, abort_edge, last_edge, edge_index, first;
    logic [5:0] trial, trial_bit, reference;
    logic       aborted, finished, idle, detected;
    logic [5:0] expected;
    logic [5:0] trim_seen[MAX_EDGES + 1];
    logic       cal_seen[MAX_EDGES + 1], done_seen[MAX_EDGES + 1];
    logic       preset_first[MAX_EDGES + 1], preset_second[MAX_EDGES + 1];
    real        en_time, done_time;

    check(en == 1'b0 && cal == 1'b0 && done == 1'b0, $sformatf("%s: not idle at the start", name));
    offset_mv = offset;
    done_time = -1.0;

    // edge 1 is the next edge, or the one after when en misses the next
    first = (rise == AT_EDGE_MISSED || rise == AFTER_EDGE) ? 2 : 1;
    case (fall)
      AT_EDGE_SAMPLED, MID_PERIOD: sampled_low = fall_edge;
      AT_EDGE_MISSED, AFTER_EDGE:  sampled_low = fall_edge + 1;
      default:                     sampled_low = 0;
    endcase

    // expected: the fsm acts on en two edges after the edge that first samples it
    aborted    = sampled_low != 0 && sampled_low + 2 <= DONE_EDGE;
    abort_edge = aborted ? sampled_low + 2 : 0;
    if (aborted)
      last_edge = abort_edge + 1;
    else if (sampled_low != 0)
      last_edge = sampled_low + 2;
    else
      last_edge = DONE_EDGE + 2;

    trial     = MIDSCALE;
    trial_bit = MIDSCALE;
    reference = held;
    code      = held;

    for (int step = 1; step <= last_edge + first - 1; step++) begin
      edge_index = step - first + 1;

      // mid-period
      #(PERIOD_NS / 2.0 - 1.0);
      if (step == 1 && rise == MID_PERIOD) begin
        en = 1'b1;
        en_time = $realtime;
      end
      if (fall == MID_PERIOD && edge_index == fall_edge)
        en = 1'b0;
      #1.0;
      if (edge_index >= 2)
        preset_second[edge_index - 1] = preset;

      // 1 ns before the edge
      #(PERIOD_NS / 2.0 - 2.0);
      detected = det;
      if (step == 1 && (rise == AT_EDGE_SAMPLED || rise == AT_EDGE_MISSED)) begin
        edge_value   = 1'b1;
        edge_request = rise;
        en_time      = $realtime + 1.0;
      end
      if ((fall == AT_EDGE_SAMPLED || fall == AT_EDGE_MISSED) && edge_index == fall_edge) begin
        edge_value   = 1'b0;
        edge_request = fall;
      end

      // edge, outputs 1 ns after it
      @(posedge clk);
      #1.0;
      if (step == 1 && rise == AFTER_EDGE) begin
        en = 1'b1;
        en_time = $realtime;
      end
      if (fall == AFTER_EDGE && edge_index == fall_edge)
        en = 1'b0;
      if (edge_index < 1)
        continue;

      // reference search on the decisions that the fsm sampled
      if (edge_index > CAL_EDGE && edge_index <= DONE_EDGE) begin
        if (!detected)
          trial = trial & ~trial_bit;
        trial_bit = trial_bit >> 1;
        trial     = trial | trial_bit;
      end

      trim_seen[edge_index]    = trim;
      cal_seen[edge_index]     = cal;
      done_seen[edge_index]    = done;
      preset_first[edge_index] = preset;
      if (done && done_time < 0.0)
        done_time = $realtime - 1.0;

      idle     = edge_index < CAL_EDGE || (aborted && edge_index >= abort_edge);
      finished = !idle && edge_index >= DONE_EDGE
                 && (sampled_low == 0 || edge_index < sampled_low + 2);

      if (idle)
        expected = held;
      else if (edge_index > DONE_EDGE || (sampled_low != 0 && edge_index >= sampled_low + 2))
        expected = reference;
      else
        expected = trial;
      if (edge_index == DONE_EDGE && !aborted) begin
        reference = trial;
        code      = trim;
      end

      check(cal == (!idle && edge_index < DONE_EDGE),
            $sformatf("%s: cal %b after edge %0d", name, cal, edge_index));
      check(done == finished,
            $sformatf("%s: done %b after edge %0d", name, done, edge_index));
      check(preset == (!idle && edge_index < DONE_EDGE),
            $sformatf("%s: preset %b in the first half after edge %0d", name, preset, edge_index));
      check(trim == expected,
            $sformatf("%s: trim %b after edge %0d, expected %b", name, trim, edge_index, expected));
      if (edge_index == DONE_EDGE && !aborted)
        check(trim == ideal_code(offset),
              $sformatf("%s: code %b at %0.4f mV, ideal %b", name, trim, offset, ideal_code(offset)));
    end

    for (int index = 1; index < last_edge; index++)
      check(preset_second[index] == 1'b0,
            $sformatf("%s: preset high in the second half after edge %0d", name, index));

    if (!aborted)
      held = reference;

    if (show) begin
      $display("%s, offset %0.4f mV, en rises at %0.3f us", name, offset, en_time / 1000.0);
      $display("  edge  cal  preset  trim    done");
      for (int index = 1; index <= last_edge; index++)
        $display("  %4d    %0b    %0b %s   %6b     %0b", index, cal_seen[index], preset_first[index],
                 index < last_edge ? (preset_second[index] ? "1" : "0") : "-",
                 trim_seen[index], done_seen[index]);
      if (done_time >= 0.0)
        $display("  done %0.3f us after en", (done_time - en_time) / 1000.0);
    end

    // leave en low after the search, as the next one needs it
    if (en)
      en = 1'b0;
  endtask

  // en low long enough for the synchroniser and the fsm to return to idle
  task automatic rest;
    @(posedge clk);
    #1.0;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1.0;
  endtask

  logic [5:0] code, first_code;
  int         points, low_clamps, high_clamps;
  real        offset;
  phase_t     phases[4] = '{MID_PERIOD, AFTER_EDGE, AT_EDGE_SAMPLED, AT_EDGE_MISSED};

  initial begin
    // reset with the clock running, as in the analog benches
    #10.0 rst_n = 1'b0;
    #290.0 rst_n = 1'b1;
    @(posedge clk);
    #1.0;
    check(trim == MIDSCALE && cal == 1'b0 && preset == 1'b0 && done == 1'b0,
          $sformatf("reset: trim %b cal %b preset %b done %b", trim, cal, preset, done));

    // done on the 9th edge, en at four phases
    search(1.03, AFTER_EDGE, AFTER_EDGE, DONE_EDGE + 2, "en 1 ns after an edge", 1'b1, code);
    rest();
    search(1.03, MID_PERIOD, AFTER_EDGE, DONE_EDGE + 2, "en mid-period", 1'b1, code);
    rest();
    search(1.03, AT_EDGE_SAMPLED, AFTER_EDGE, DONE_EDGE + 2, "en at an edge, sampled", 1'b1, code);
    rest();
    search(1.03, AT_EDGE_MISSED, AFTER_EDGE, DONE_EDGE + 2, "en at an edge, missed", 1'b1, code);
    rest();

    // en falling at each of the last three decision edges, after a search that holds a
    // different code
    for (int fall_edge = DONE_EDGE - 2; fall_edge <= DONE_EDGE; fall_edge++) begin
      search(-3.01, MID_PERIOD, AFTER_EDGE, DONE_EDGE, "held code", 1'b0, code);
      rest();
      search(4.03, MID_PERIOD, AT_EDGE_SAMPLED, fall_edge,
             $sformatf("en falls at edge %0d, sampled", fall_edge), 1'b1, code);
      rest();
      search(-3.01, MID_PERIOD, AFTER_EDGE, DONE_EDGE, "held code", 1'b0, code);
      rest();
      search(4.03, MID_PERIOD, AT_EDGE_MISSED, fall_edge,
             $sformatf("en falls at edge %0d, missed", fall_edge), 1'b1, code);
      rest();
    end

    // abort and a second calibration, which must give the code of an uninterrupted search
    for (int fall_edge = CAL_EDGE; fall_edge <= DONE_EDGE - 4; fall_edge += 2) begin
      search(-7.23, AFTER_EDGE, AFTER_EDGE, DONE_EDGE, "uninterrupted", 1'b0, first_code);
      rest();
      search(5.69, AFTER_EDGE, AFTER_EDGE, DONE_EDGE, "held code", 1'b0, code);
      rest();
      search(-7.23, AFTER_EDGE, MID_PERIOD, fall_edge,
             $sformatf("abort, en falls before edge %0d", fall_edge), 1'b1, code);
      check(trim == code, $sformatf("abort before edge %0d: trim %b, held %b", fall_edge, trim, code));
      rest();
      search(-7.23, AFTER_EDGE, AFTER_EDGE, DONE_EDGE, "second calibration", 1'b0, code);
      check(code == first_code, $sformatf("second calibration: code %b, uninterrupted %b",
                                          code, first_code));
      rest();
    end

    // final code over the swept offset: an eighth of a step apart within 10 mV, then a step
    // apart out to 20 mV, past both clamps. every point is at least a sixteenth of a step away
    // from a half step, where two codes would tie.
    points      = 0;
    low_clamps  = 0;
    high_clamps = 0;
    for (int index = -167; index <= 166; index++) begin
      offset = (real'(index) + 0.5) * -DAC_STEP_MV / 8.0;
      search(offset, phases[points % 4], AFTER_EDGE, DONE_EDGE,
             $sformatf("sweep %0.4f mV", offset), 1'b0, code);
      points++;
    end
    for (int index = 21; index <= 41; index++)
      for (int sign = -1; sign <= 1; sign += 2) begin
        offset = real'(sign) * (real'(index) + 0.25) * -DAC_STEP_MV;
        search(offset, phases[points % 4], AFTER_EDGE, DONE_EDGE,
               $sformatf("sweep %0.4f mV", offset), 1'b0, code);
        if (code == 6'b000000) low_clamps++;
        if (code == 6'b111111) high_clamps++;
        points++;
      end
    check(low_clamps > 0 && high_clamps > 0,
          $sformatf("sweep: %0d codes at 000000, %0d at 111111", low_clamps, high_clamps));
    $display("sweep: %0d offsets, %0d codes at 000000, %0d at 111111", points, low_clamps, high_clamps);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (checks == 0)
      $fatal(1, "no check was made");
    $finish;
  end

endmodule
