`timescale 1ns / 1ps

module majortrim_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       pd,
  input  logic       det,
  output logic [5:0] trim,
  output logic       cal,
  output logic       preset,
  output logic       done
);

  typedef enum logic [1:0] {
    IDLE     = 2'b00,
    SEARCH   = 2'b01,
    FINISHED = 2'b10
  } state_t;

  localparam logic [5:0] MIDSCALE = 6'b100000;

  // yosys would recode the state one-hot, so the encoding is pinned to keep IDLE at zero
  (* fsm_encoding = "none" *) state_t state;
  state_t     state_next;
  logic       en_meta, en_sync;
  logic       pd_set, pd_last, pd_seen, hold;
  logic [5:0] held, held_next;
  logic [5:0] trim_next;
  logic [5:0] trial_bit, trial_bit_next;
  logic       preset_rise, preset_fall;

  // enable synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // power-down
  // pd is used unsynchronised as it rises, since the core's detector is gated off at once. it sets
  // pd_last at once and the first edge that samples it low clears it, so a pulse that no edge
  // samples high (short, or with the clock stopped) still costs a decision and a hold. that edge
  // starts the hold, which gives pd_last a whole period to resolve. reset sets pd_last too, which
  // no edge can see, because en_sync stays low for two edges after reset.
  assign pd_set = pd || !rst_n;

  always_ff @(posedge clk or posedge pd_set)
    if (pd_set)
      pd_last <= 1'b1;
    else
      pd_last <= pd;

  assign pd_seen = pd | pd_last;

  // search control
  always_comb begin
    state_next     = state;
    held_next      = held;
    trim_next      = trim;
    trial_bit_next = trial_bit;

    case (state)
      IDLE:
        if (en_sync && !pd_seen) begin
          state_next     = SEARCH;
          trim_next      = MIDSCALE;
          trial_bit_next = MIDSCALE;
        end

      SEARCH:
        if (!en_sync) begin
          state_next = IDLE;
          trim_next  = held;
        end else if (!pd_seen && !hold) begin
          // det is used unsynchronised because it moves slowly against the clock
          trim_next      = (trim & ~trial_bit) | (det ? trial_bit : 6'b0) | (trial_bit >> 1);
          trial_bit_next = trial_bit >> 1;
          if (trial_bit == 6'b000001) begin
            state_next = FINISHED;
            held_next  = trim_next;
          end
        end

      FINISHED:
        if (!en_sync)
          state_next = IDLE;

      default:
        state_next = IDLE;
    endcase
  end

  // code registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      held      <= MIDSCALE;
      trim      <= MIDSCALE;
      trial_bit <= MIDSCALE;
      hold      <= 1'b0;
    end else begin
      state     <= state_next;
      held      <= held_next;
      trim      <= trim_next;
      trial_bit <= trial_bit_next;
      hold      <= state_next == SEARCH && pd_seen;
    end

  assign cal  = (state == SEARCH);
  assign done = (state == FINISHED);

  // preset rises on every rising edge of a search and falls on the next falling edge, except
  // through a hold period after power-down, when it stays high. each flop moves only on its own
  // clock edge and preset is their xor, so it cannot glitch.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      preset_rise <= 1'b0;
    else if ((state_next == SEARCH) != preset)
      preset_rise <= ~preset_rise;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      preset_fall <= 1'b0;
    else if (!hold)
      preset_fall <= preset_rise;

  assign preset = preset_rise ^ preset_fall;

endmodule
