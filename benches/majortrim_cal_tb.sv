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
  localparam int         MAX_TRACE = 48;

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
  phase_t     pd_request = NO_CHANGE;
  logic       pd_edge_value;
  int         stopped_periods = 0;
  logic       stop_high = 1'b0;
  logic       det_before = 1'b0;

  int         failures = 0;
  int         checks = 0;
  logic [5:0] held = MIDSCALE;

  // reference of the power-down behaviour, checked while tracking is set
  typedef enum {REF_IDLE, REF_SEARCH, REF_FINISHED} ref_state_t;
  ref_state_t ref_state = REF_IDLE;
  logic [5:0] ref_trim = MIDSCALE, ref_bit = MIDSCALE, ref_held = MIDSCALE;
  logic       ref_hold = 1'b0, ref_preset = 1'b0;
  logic       ref_en_meta = 1'b0, ref_en_sync = 1'b0;
  logic       pd_window = 1'b0, pd_sampled = 1'b0, seen = 1'b0, decided = 1'b0;
  logic       tracking = 1'b0;
  int         edge_count = 0;
  string      case_name = "";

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
    .pd              (pd),
    .trim            (trim),
    .vout            (),
    .det             (det)
  );

  // clock, first rising edge at 1 us. an en or pd change requested for the next edge is made in
  // the same time step as the edge: before it (sampled) or as a nonblocking update (missed). a
  // stop keeps the clock low, or high when stop_high is set, for stopped_periods rising edges, so
  // the edges that remain stay on the same grid.
  always begin
    #(PERIOD_NS / 2.0 - 1.0);
    det_before = det;
    if (tracking)
      compare("1 ns before the edge that follows");
    #1.0;
    if (edge_request == AT_EDGE_SAMPLED)
      en = edge_value;
    if (pd_request == AT_EDGE_SAMPLED)
      pd = pd_edge_value;
    if (stopped_periods > 0)
      stopped_periods--;
    else
      clk = 1'b1;
    if (edge_request == AT_EDGE_MISSED)
      en <= edge_value;
    if (pd_request == AT_EDGE_MISSED)
      pd <= pd_edge_value;
    edge_request = NO_CHANGE;
    pd_request   = NO_CHANGE;
    #(PERIOD_NS / 2.0);
    if (!(stop_high && stopped_periods > 0))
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

  // power-down reference, from the rules of the calibration: seen is set when pd was high at any
  // time from the previous rising edge up to and including this one. no decision is taken at an
  // edge where seen is high, nor at the next edge of the search (hold). preset stays high through
  // a period that follows an edge with seen high.
  always @(posedge pd)
    pd_window = 1'b1;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_state   = REF_IDLE;
      ref_trim    = MIDSCALE;
      ref_bit     = MIDSCALE;
      ref_held    = MIDSCALE;
      ref_hold    = 1'b0;
      ref_preset  = 1'b0;
      ref_en_meta = 1'b0;
      ref_en_sync = 1'b0;
    end else begin
      pd_sampled = pd;
      seen       = pd_window || pd;
      pd_window  = pd;
      decided    = 1'b0;

      case (ref_state)
        REF_IDLE:
          if (ref_en_sync && !seen) begin
            ref_state = REF_SEARCH;
            ref_trim  = MIDSCALE;
            ref_bit   = MIDSCALE;
          end
        REF_SEARCH:
          if (!ref_en_sync) begin
            ref_state = REF_IDLE;
            ref_trim  = ref_held;
          end else if (!seen && !ref_hold) begin
            decided = 1'b1;
            if (!det_before)
              ref_trim = ref_trim & ~ref_bit;
            if (ref_bit == 6'b000001) begin
              ref_state = REF_FINISHED;
              ref_held  = ref_trim;
            end
            ref_bit  = ref_bit >> 1;
            ref_trim = ref_trim | ref_bit;
          end
        default:
          if (!ref_en_sync)
            ref_state = REF_IDLE;
      endcase

      ref_hold    = ref_state == REF_SEARCH && seen;
      ref_preset  = ref_state == REF_SEARCH;
      ref_en_sync = ref_en_meta;
      ref_en_meta = en;
      edge_count++;
    end

  always @(negedge clk)
    ref_preset = ref_state == REF_SEARCH && ref_hold;

  task automatic compare(input string when);
    string where;
    where = $sformatf("%s: %s edge %0d", case_name, when, edge_count);
    check(trim == ref_trim, $sformatf("%s: trim %b, expected %b", where, trim, ref_trim));
    check(cal == (ref_state == REF_SEARCH), $sformatf("%s: cal %b", where, cal));
    check(done == (ref_state == REF_FINISHED), $sformatf("%s: done %b", where, done));
    check(preset == ref_preset, $sformatf("%s: preset %b, expected %b", where, preset, ref_preset));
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

  // power-down cases. a plan lists the changes of pd, en, rst_n and the clock at times given from
  // a slot, the nominal time of a rising edge counted from the edge before the case starts
  typedef enum {SET_PD, SET_EN, SET_RESET, STOP_CLOCK} action_kind_t;

  typedef struct {
    real          at_ns;
    action_kind_t kind;
    logic         value;
    phase_t       how;
    int           periods;
  } action_t;

  action_t    plan[$];
  logic [5:0] trim_trace[MAX_TRACE + 1];
  logic       cal_trace[MAX_TRACE + 1], done_trace[MAX_TRACE + 1];
  logic       first_trace[MAX_TRACE + 1], second_trace[MAX_TRACE + 1];
  logic       pd_trace[MAX_TRACE + 1], seen_trace[MAX_TRACE + 1], decided_trace[MAX_TRACE + 1];
  int         slot_trace[MAX_TRACE + 1];
  real        plan_start;

  function automatic void act(input int slot, input real offset_ns, input action_kind_t kind,
                              input logic value, input phase_t how = NO_CHANGE,
                              input int periods = 0);
    action_t action;
    action.at_ns   = real'(slot) * PERIOD_NS + offset_ns;
    action.kind    = kind;
    action.value   = value;
    action.how     = how;
    action.periods = periods;
    plan.push_back(action);
  endfunction

  function automatic void pd_at(input int slot, input real offset_ns, input logic value);
    act(slot, offset_ns, SET_PD, value);
  endfunction

  function automatic void pd_edge(input int slot, input phase_t how, input logic value);
    act(slot, 0.0, SET_PD, value, how);
  endfunction

  function automatic void en_at(input int slot, input real offset_ns, input logic value);
    act(slot, offset_ns, SET_EN, value);
  endfunction

  function automatic void en_edge(input int slot, input phase_t how, input logic value);
    act(slot, 0.0, SET_EN, value, how);
  endfunction

  function automatic void reset_at(input int slot, input real offset_ns, input logic value);
    act(slot, offset_ns, SET_RESET, value);
  endfunction

  // the clock misses periods rising edges from the first rising edge after the stop
  function automatic void stop_at(input int slot, input real offset_ns, input int periods,
                                  input logic high);
    act(slot, offset_ns, STOP_CLOCK, high, NO_CHANGE, periods);
  endfunction

  // per-edge record of a case
  always @(posedge clk)
    if (tracking) begin
      #1.0;
      if (edge_count <= MAX_TRACE) begin
        trim_trace[edge_count]    = trim;
        cal_trace[edge_count]     = cal;
        done_trace[edge_count]    = done;
        first_trace[edge_count]   = preset;
        second_trace[edge_count]  = preset;
        pd_trace[edge_count]      = pd_sampled;
        seen_trace[edge_count]    = seen;
        decided_trace[edge_count] = decided;
        slot_trace[edge_count]    = int'(($realtime - 1.0 - plan_start) / PERIOD_NS);
      end
      compare("1 ns after");
    end

  always @(negedge clk)
    if (tracking) begin
      #1.0;
      if (edge_count <= MAX_TRACE)
        second_trace[edge_count] = preset;
      compare("in the second half after");
    end

  // runs the plan from 1 ns after a rising edge (slot 0) with en and pd low and the fsm idle, up
  // to 2 ns after the rising time of slot slots, once that edge has been recorded. expected_done
  // is the edge, counted from slot 0, on which done rises, or 0 when it must not rise.
  task automatic pd_search(input real offset, input string name, input int slots,
                           input int expected_done, input logic show, output logic [5:0] code);
    real at;
    int  done_edge;

    check(en == 1'b0 && pd == 1'b0 && cal == 1'b0 && done == 1'b0 && trim == held,
          $sformatf("%s: not idle at the start", name));
    offset_mv  = offset;
    case_name  = name;
    plan_start = $realtime - 1.0;
    edge_count = 0;
    ref_state  = REF_IDLE;
    ref_trim   = held;
    ref_held   = held;
    ref_hold   = 1'b0;
    ref_preset = 1'b0;
    pd_window  = 1'b0;
    tracking   = 1'b1;

    /* verilator lint_off ZERODLY */
    foreach (plan[index]) begin
      at = plan_start + plan[index].at_ns;
      if (plan[index].how == AT_EDGE_SAMPLED || plan[index].how == AT_EDGE_MISSED)
        at -= 0.5;
      if (at < $realtime)
        $fatal(1, "%s: the plan is out of order at action %0d", name, index);
      if (at > $realtime)
        #(at - $realtime);
      case (plan[index].kind)
        SET_PD:
          if (plan[index].how == NO_CHANGE)
            pd = plan[index].value;
          else begin
            pd_edge_value = plan[index].value;
            pd_request    = plan[index].how;
          end
        SET_EN:
          if (plan[index].how == NO_CHANGE)
            en = plan[index].value;
          else begin
            edge_value   = plan[index].value;
            edge_request = plan[index].how;
          end
        SET_RESET:
          rst_n = plan[index].value;
        default: begin
          stop_high       = plan[index].value;
          stopped_periods = plan[index].periods;
        end
      endcase
    end
    #(plan_start + real'(slots) * PERIOD_NS + 2.0 - $realtime);
    /* verilator lint_on ZERODLY */
    tracking = 1'b0;
    plan.delete();

    done_edge = 0;
    for (int index = 1; index <= edge_count && index <= MAX_TRACE; index++)
      if (done_trace[index] && done_edge == 0)
        done_edge = index;
    code = trim;
    check(pd == 1'b0 && rst_n == 1'b1 && stopped_periods == 0,
          $sformatf("%s: pd, rst_n or the clock left changed", name));
    check(done_edge == expected_done,
          $sformatf("%s: done on edge %0d, expected %0d", name, done_edge, expected_done));
    if (expected_done != 0)
      check(code == ideal_code(offset),
            $sformatf("%s: code %b at %0.4f mV, ideal %b", name, code, offset, ideal_code(offset)));
    held = ref_held;

    if (show) begin
      $display("%s, offset %0.4f mV", name, offset);
      $display("  edge  slot  pd  seen  decision  cal  preset  trim    done");
      for (int index = 1; index <= edge_count && index <= MAX_TRACE; index++)
        $display("  %4d  %4d   %0b     %0b         %0b    %0b    %0b %s   %6b     %0b", index,
                 slot_trace[index], pd_trace[index], seen_trace[index], decided_trace[index],
                 cal_trace[index], first_trace[index],
                 index < edge_count ? (second_trace[index] ? "1" : "0") : "-",
                 trim_trace[index], done_trace[index]);
    end

    if (en)
      en = 1'b0;
  endtask

  // code of a search without power-down, en rising 1 ns after slot 0
  task automatic uninterrupted(input real offset, output logic [5:0] code);
    en_at(0, 1.0, 1'b1);
    pd_search(offset, "uninterrupted", DONE_EDGE + 2, DONE_EDGE, 1'b0, code);
    rest();
  endtask

  // a search aborted by en: cal high up to the edge before abort_edge, then the held code
  task automatic check_abort(input string name, input int abort_edge,
                             input logic [5:0] held_before);
    check(cal_trace[abort_edge - 1] == 1'b1 && cal_trace[abort_edge] == 1'b0
          && trim_trace[abort_edge] == held_before && first_trace[abort_edge] == 1'b0,
          $sformatf("%s: no abort to %b on edge %0d", name, held_before, abort_edge));
  endtask

  // en low long enough for the synchroniser and the fsm to return to idle
  task automatic rest;
    @(posedge clk);
    #1.0;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1.0;
  endtask

  logic [5:0] code, first_code, held_before;
  int         points, low_clamps, high_clamps;
  int         length, expected, slots, start_slot;
  real        offset, start_offset;
  string      name;
  phase_t     phases[4] = '{MID_PERIOD, AFTER_EDGE, AT_EDGE_SAMPLED, AT_EDGE_MISSED};
  real        pd_offsets[2] = '{2.71, -4.39};
  int         pd_lengths[2] = '{1, 3};
  int         short_edges[2] = '{CAL_EDGE + 1, DONE_EDGE};
  int         decision_edge;
  real        pulse_offsets[$];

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

    // power-down rising in each decision period, mid-period or in the same time step as an edge,
    // for one and for three periods. each edge sampling pd high and the two after pd falls take no
    // decision, so done moves by the period count plus two.
    foreach (pd_offsets[offset_index]) begin
      offset = pd_offsets[offset_index];
      uninterrupted(offset, first_code);
      for (decision_edge = CAL_EDGE + 1; decision_edge <= DONE_EDGE; decision_edge++)
        foreach (pd_lengths[length_index])
          for (int phase = 0; phase < 3; phase++) begin
            length = pd_lengths[length_index];
            en_at(0, 1.0, 1'b1);
            case (phase)
              0: begin
                pd_at(decision_edge, -PERIOD_NS / 2.0 + 1.0, 1'b1);
                pd_at(decision_edge + length, -PERIOD_NS / 2.0 + 1.0, 1'b0);
                name = "mid-period";
              end
              1: begin
                pd_edge(decision_edge, AT_EDGE_SAMPLED, 1'b1);
                pd_edge(decision_edge + length, AT_EDGE_SAMPLED, 1'b0);
                name = "at the edge, sampled";
              end
              default: begin
                pd_edge(decision_edge - 1, AT_EDGE_MISSED, 1'b1);
                pd_edge(decision_edge + length - 1, AT_EDGE_MISSED, 1'b0);
                name = "at the edge before, missed";
              end
            endcase
            name = $sformatf("pd before edge %0d for %0d periods, %s", decision_edge, length, name);
            pd_search(offset, name, DONE_EDGE + length + 4, DONE_EDGE + length + 2,
                      offset_index == 0 && decision_edge == 6 && length == 1 && phase == 0, code);
            check(code == first_code,
                  $sformatf("%s: code %b, uninterrupted %b", name, code, first_code));
            rest();
          end
    end

    // pd pulses that no rising edge samples high still cost a decision and a hold period
    uninterrupted(pd_offsets[0], first_code);
    foreach (short_edges[edge_index])
      for (int shape = 0; shape < 4; shape++) begin
        decision_edge = short_edges[edge_index];
        offset        = pd_offsets[0];
        en_at(0, 1.0, 1'b1);
        case (shape)
          0: begin
            pd_at(decision_edge, -3.0 * PERIOD_NS / 4.0, 1'b1);
            pd_at(decision_edge, -3.0 * PERIOD_NS / 4.0 + 100.0, 1'b0);
            name = "100 ns in the preset half";
          end
          1: begin
            pd_at(decision_edge, -PERIOD_NS / 4.0, 1'b1);
            pd_at(decision_edge, -PERIOD_NS / 4.0 + 100.0, 1'b0);
            name = "100 ns in the second half";
          end
          2: begin
            pd_at(decision_edge, -PERIOD_NS / 4.0, 1'b1);
            pd_edge(decision_edge, AT_EDGE_SAMPLED, 1'b0);
            name = "second half, falling at the edge, sampled";
          end
          default: begin
            pd_edge(decision_edge - 1, AT_EDGE_MISSED, 1'b1);
            pd_edge(decision_edge, AT_EDGE_SAMPLED, 1'b0);
            name = "a whole period between two edges";
          end
        endcase
        name = $sformatf("short pd before edge %0d, %s", decision_edge, name);
        pd_search(offset, name, DONE_EDGE + 4, DONE_EDGE + 2,
                  decision_edge == DONE_EDGE && shape == 2, code);
        check(code == first_code,
              $sformatf("%s: code %b, uninterrupted %b", name, code, first_code));
        rest();
      end

    // clock stopped while pd is high
    offset = pd_offsets[1];
    uninterrupted(offset, first_code);
    for (int shape = 0; shape < 6; shape++) begin
      en_at(0, 1.0, 1'b1);
      case (shape)
        0: begin
          pd_at(6, -PERIOD_NS / 4.0, 1'b1);
          stop_at(7, -PERIOD_NS / 4.0, 10, 1'b0);
          pd_at(12, -PERIOD_NS / 4.0, 1'b0);
          name = "clock stopped low after edge 6 sampled pd";
          expected = 12;
          slots = 24;
        end
        1: begin
          pd_at(6, -PERIOD_NS / 4.0, 1'b1);
          stop_at(6, -PERIOD_NS / 4.0 + 10.0, 10, 1'b0);
          pd_at(11, -PERIOD_NS / 4.0, 1'b0);
          name = "clock stopped low before an edge sampled pd";
          expected = 11;
          slots = 23;
        end
        2: begin
          pd_edge(5, AT_EDGE_SAMPLED, 1'b1);
          stop_at(5, 10.0, 8, 1'b1);
          pd_at(10, -PERIOD_NS / 4.0, 1'b0);
          name = "clock stopped high after edge 5 sampled pd";
          expected = 12;
          slots = 22;
        end
        3: begin
          pd_at(7, -PERIOD_NS / 4.0, 1'b1);
          stop_at(8, -PERIOD_NS / 4.0, 6, 1'b0);
          pd_edge(14, AT_EDGE_SAMPLED, 1'b0);
          name = "pd falls at the edge that restarts the clock";
          expected = 12;
          slots = 20;
        end
        4: begin
          stop_at(6, -PERIOD_NS / 4.0, 8, 1'b0);
          pd_at(8, 100.0, 1'b1);
          pd_at(11, 100.0, 1'b0);
          name = "pd pulse while the clock is stopped low";
          expected = 11;
          slots = 21;
        end
        default: begin
          stop_at(5, 10.0, 8, 1'b1);
          pd_at(8, 100.0, 1'b1);
          pd_at(11, 100.0, 1'b0);
          name = "pd pulse while the clock is stopped high";
          expected = 11;
          slots = 20;
        end
      endcase
      pd_search(offset, name, slots, expected, shape < 2, code);
      check(code == first_code,
            $sformatf("%s: code %b, uninterrupted %b", name, code, first_code));
      rest();
    end

    // pd 10 us high and 10 us low from en rising, over offsets of the sweep. with en 1 ns after
    // an edge or mid-period the search starts on edge 7, takes three decisions, freezes from
    // edge 11 to 17 and ends on edge 20.
    points      = 0;
    low_clamps  = 0;
    high_clamps = 0;
    pulse_offsets.delete();
    for (int index = -167; index <= 166; index += 16)
      pulse_offsets.push_back((real'(index) + 0.5) * -DAC_STEP_MV / 8.0);
    for (int index = -4; index <= 3; index++)
      pulse_offsets.push_back((real'(index) + 0.5) * -DAC_STEP_MV / 8.0);
    for (int sign = -1; sign <= 1; sign += 2) begin
      pulse_offsets.push_back(real'(sign) * 25.25 * -DAC_STEP_MV);
      pulse_offsets.push_back(real'(sign) * 41.25 * -DAC_STEP_MV);
    end
    foreach (pulse_offsets[index]) begin
      offset = pulse_offsets[index];
      search(offset, AFTER_EDGE, AFTER_EDGE, DONE_EDGE, "uninterrupted", 1'b0, first_code);
      rest();
      start_offset = index % 2 == 0 ? 1.0 : -PERIOD_NS / 2.0 + 1.0;
      start_slot   = index % 2 == 0 ? 0 : 1;
      en_at(start_slot, start_offset, 1'b1);
      for (int toggle = 0; toggle < 6; toggle++)
        pd_at(start_slot, start_offset + 10000.0 * real'(toggle), toggle % 2 == 0);
      name = $sformatf("pd pulses of 10 us from en %s at %0.4f mV",
                       index % 2 == 0 ? "1 ns after an edge" : "mid-period", offset);
      pd_search(offset, name, 26, 20, index == 0, code);
      check(code == first_code,
            $sformatf("%s: code %b, uninterrupted %b", name, code, first_code));
      if (code == 6'b000000) low_clamps++;
      if (code == 6'b111111) high_clamps++;
      points++;
      rest();
    end
    check(low_clamps > 0 && high_clamps > 0,
          $sformatf("pd pulses: %0d codes at 000000, %0d at 111111", low_clamps, high_clamps));
    $display("pd pulses: %0d offsets, %0d codes at 000000, %0d at 111111", points, low_clamps,
             high_clamps);

    // pd and en changing in the same time step
    offset = pd_offsets[0];
    for (int shape = 0; shape < 3; shape++) begin
      case (shape)
        0: begin
          en_edge(1, AT_EDGE_SAMPLED, 1'b1);
          pd_edge(1, AT_EDGE_SAMPLED, 1'b1);
          name = "pd rises with en at an edge, sampled";
        end
        1: begin
          en_edge(1, AT_EDGE_MISSED, 1'b1);
          pd_edge(1, AT_EDGE_MISSED, 1'b1);
          name = "pd rises with en at an edge, missed";
        end
        default: begin
          en_at(1, -PERIOD_NS / 4.0, 1'b1);
          pd_at(1, -PERIOD_NS / 4.0, 1'b1);
          name = "pd rises with en mid-period";
        end
      endcase
      pd_at(4, -PERIOD_NS / 2.0 + 1.0, 1'b0);
      pd_search(offset, name, 13, 11, 1'b0, code);
      rest();
    end
    for (int shape = 0; shape < 3; shape++) begin
      pd_at(0, 1.0, 1'b1);
      case (shape)
        0: begin
          en_edge(3, AT_EDGE_SAMPLED, 1'b1);
          pd_edge(3, AT_EDGE_SAMPLED, 1'b0);
          name = "pd falls with en rising at an edge, sampled";
          expected = 11;
        end
        1: begin
          en_edge(3, AT_EDGE_MISSED, 1'b1);
          pd_edge(3, AT_EDGE_MISSED, 1'b0);
          name = "pd falls with en rising at an edge, missed";
          expected = 12;
        end
        default: begin
          en_at(4, -PERIOD_NS / 4.0, 1'b1);
          pd_at(4, -PERIOD_NS / 4.0, 1'b0);
          name = "pd falls with en rising mid-period";
          expected = 12;
        end
      endcase
      pd_search(offset, name, expected + 2, expected, shape == 0, code);
      rest();
    end
    for (int shape = 0; shape < 4; shape++) begin
      held_before = held;
      en_at(0, 1.0, 1'b1);
      case (shape)
        0: begin
          en_edge(6, AT_EDGE_SAMPLED, 1'b0);
          pd_edge(6, AT_EDGE_SAMPLED, 1'b1);
          name = "pd rises with en falling at an edge, sampled";
          expected = 8;
        end
        1: begin
          en_edge(6, AT_EDGE_MISSED, 1'b0);
          pd_edge(6, AT_EDGE_MISSED, 1'b1);
          name = "pd rises with en falling at an edge, missed";
          expected = 9;
        end
        2: begin
          en_at(6, -PERIOD_NS / 4.0, 1'b0);
          pd_at(6, -PERIOD_NS / 4.0, 1'b1);
          name = "pd rises with en falling mid-period";
          expected = 8;
        end
        default: begin
          pd_at(5, -PERIOD_NS / 4.0, 1'b1);
          en_edge(8, AT_EDGE_SAMPLED, 1'b0);
          pd_edge(8, AT_EDGE_SAMPLED, 1'b0);
          name = "pd falls with en falling at an edge, sampled";
          expected = 10;
        end
      endcase
      if (shape < 3)
        pd_at(10, -PERIOD_NS / 4.0, 1'b0);
      pd_search(pd_offsets[1], name, 13, 0, 1'b0, code);
      check_abort(name, expected, held_before);
      rest();
    end

    // a second pd before the wake-up has finished. the first is sampled on edges 5 and 6, so
    // edge 7 and the hold edge 8 take no decision and the interrupted one is retaken on edge 9.
    offset = pd_offsets[1];
    uninterrupted(offset, first_code);
    for (int shape = 0; shape < 6; shape++) begin
      en_at(0, 1.0, 1'b1);
      pd_at(5, -PERIOD_NS / 2.0 + 1.0, 1'b1);
      case (shape)
        0: begin
          pd_at(7, -PERIOD_NS / 2.0 + 1.0, 1'b0);
          pd_at(8, -PERIOD_NS / 4.0, 1'b1);
          pd_at(9, -PERIOD_NS / 4.0, 1'b0);
          name = "second pd in the hold period";
          expected = 15;
        end
        1: begin
          pd_at(7, -PERIOD_NS / 2.0 + 1.0, 1'b0);
          pd_at(9, -PERIOD_NS / 4.0, 1'b1);
          pd_at(9, -PERIOD_NS / 4.0 + 100.0, 1'b0);
          name = "second pd of 100 ns before the retaken decision";
          expected = 15;
        end
        2: begin
          pd_at(7, -PERIOD_NS / 2.0 + 1.0, 1'b0);
          pd_at(9, -PERIOD_NS / 4.0, 1'b1);
          pd_at(10, -PERIOD_NS / 4.0, 1'b0);
          name = "second pd before the retaken decision, sampled by it";
          expected = 16;
        end
        3: begin
          pd_at(7, -PERIOD_NS / 2.0 + 1.0, 1'b0);
          pd_edge(9, AT_EDGE_SAMPLED, 1'b1);
          pd_edge(10, AT_EDGE_SAMPLED, 1'b0);
          name = "second pd at the retaken decision's edge, sampled";
          expected = 16;
        end
        4: begin
          pd_at(7, -PERIOD_NS / 2.0 + 1.0, 1'b0);
          pd_edge(9, AT_EDGE_MISSED, 1'b1);
          pd_edge(11, AT_EDGE_MISSED, 1'b0);
          name = "second pd at the retaken decision's edge, missed";
          expected = 17;
        end
        default: begin
          pd_at(7, -3.0 * PERIOD_NS / 4.0, 1'b0);
          pd_at(7, -PERIOD_NS / 4.0, 1'b1);
          pd_at(8, -PERIOD_NS / 2.0 + 1.0, 1'b0);
          name = "second pd before the first edge that samples pd low";
          expected = 14;
        end
      endcase
      pd_search(offset, name, expected + 2, expected, shape == 0, code);
      check(code == first_code,
            $sformatf("%s: code %b, uninterrupted %b", name, code, first_code));
      rest();
    end

    // en rising while pd is high, with the clock running and stopped
    pd_at(0, 1.0, 1'b1);
    en_at(2, 1.0, 1'b1);
    pd_at(8, -PERIOD_NS / 2.0 + 1.0, 1'b0);
    pd_search(offset, "en rises while pd is high", 17, 15, 1'b1, code);
    check(code == first_code, $sformatf("en rises while pd is high: code %b, uninterrupted %b",
                                        code, first_code));
    rest();
    pd_at(0, 1.0, 1'b1);
    stop_at(2, -PERIOD_NS / 4.0, 6, 1'b0);
    en_at(4, 0.0, 1'b1);
    pd_at(6, 0.0, 1'b0);
    pd_search(offset, "en rises while pd is high and the clock is stopped", 18, 10, 1'b0, code);
    check(code == first_code,
          $sformatf("en rises while the clock is stopped: code %b, uninterrupted %b", code,
                    first_code));
    rest();

    // en falling during power-down aborts after the synchroniser
    uninterrupted(pd_offsets[0], code);
    held_before = held;
    en_at(0, 1.0, 1'b1);
    pd_at(5, -PERIOD_NS / 4.0, 1'b1);
    en_at(7, 1.0, 1'b0);
    pd_at(12, -PERIOD_NS / 4.0, 1'b0);
    pd_search(pd_offsets[1], "en falls while pd is high", 14, 0, 1'b0, code);
    check_abort("en falls while pd is high", 10, held_before);
    rest();

    // reset while pd is high, with the clock running and stopped. the search then starts again
    // from midscale once pd has fallen.
    uninterrupted(offset, first_code);
    for (int shape = 0; shape < 2; shape++) begin
      en_at(0, 1.0, 1'b1);
      pd_at(6, -PERIOD_NS / 4.0, 1'b1);
      if (shape == 0) begin
        reset_at(7, PERIOD_NS / 2.0 + 100.0, 1'b0);
        reset_at(8, -100.0, 1'b1);
        pd_at(10, -PERIOD_NS / 2.0 + 1.0, 1'b0);
        name = "reset while pd is high";
        expected = 17;
      end else begin
        stop_at(7, -PERIOD_NS / 4.0, 6, 1'b0);
        reset_at(9, 0.0, 1'b0);
        reset_at(10, 0.0, 1'b1);
        pd_at(11, 0.0, 1'b0);
        name = "reset while pd is high and the clock is stopped";
        expected = 15;
      end
      pd_search(offset, name, expected + 2 + 6 * shape, expected, shape == 0, code);
      check(code == first_code,
            $sformatf("%s: code %b, uninterrupted %b", name, code, first_code));
      rest();
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (checks == 0)
      $fatal(1, "no check was made");
    $finish;
  end

endmodule
