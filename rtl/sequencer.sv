module sequencer (
  input  logic       clk,
  input  logic       rst_n,

  // registers
  input  logic [1:0] mode,
  input  logic       restart,
  input  logic       band_override,
  input  logic [4:0] band_override_code,
  input  logic       trim_override,
  input  logic [5:0] trim_override_code,

  // analog macro, retimed or synchronised to CKREF
  input  logic       outwin,
  input  logic       vclo,
  input  logic       vchi,

  // searches
  output logic       band_start,
  output logic [4:0] band_center,
  input  logic       band_done,
  input  logic [4:0] band_result,
  output logic       trim_start,
  output logic       trim_abort,
  input  logic       trim_done,
  input  logic [5:0] trim_result,
  input  logic       trim_saturated,

  output logic [2:0] state,
  output logic [4:0] band_code,
  output logic [4:0] good_band,
  output logic [5:0] trim_code,
  output logic       cal_fail,
  output logic [1:0] rounds,
  output logic [7:0] losses,

  // to the analog macro
  output logic       wide,
  output logic       pump_en,
  output logic       preset,
  output logic       inj_en,
  output logic       align,
  output logic       bias_en
);

  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] SEARCH   = 3'd1;
  localparam logic [2:0] ALIGN    = 3'd2;
  localparam logic [2:0] ACQUIRE  = 3'd3;
  localparam logic [2:0] LOCKED   = 3'd4;
  localparam logic [2:0] TRIM     = 3'd5;
  localparam logic [2:0] TRACK    = 3'd6;
  localparam logic [2:0] FAIL     = 3'd7;

  localparam logic [1:0] ADAPTIVE = 2'd0;
  localparam logic [1:0] NARROW   = 2'd1;
  localparam logic [1:0] WIDE     = 2'd2;

  logic [2:0]  state_n;
  logic [6:0]  timer, timer_n;
  logic [5:0]  clean, clean_n;
  logic [15:0] history, history_n;
  logic [3:0]  rail, rail_n;
  logic        boost, boost_n;
  logic [1:0]  rounds_n;
  logic        cal_fail_n;
  logic        trimmed, trimmed_n;
  logic        searched, searched_n;
  logic        count_loss;

  // loss of lock, common to Locked, Trim and Track
  logic [4:0] flags;
  logic       rail_now;
  logic       lost_phase;
  logic       lost_rail;
  logic [15:0] shifted;
  assign shifted    = {history[14:0], outwin};
  assign flags      = 5'($countones(shifted));
  assign rail_now   = vclo || vchi;
  assign lost_phase = flags >= 5'd4;
  assign lost_rail  = rail_now && rail == 4'd7;

  always_comb begin
    state_n    = state;
    timer_n    = timer + 7'd1;
    clean_n    = outwin ? 6'd0 : clean + 6'd1;
    history_n  = shifted;
    rail_n     = rail_now ? rail + 4'd1 : 4'd0;
    boost_n    = boost;
    rounds_n   = rounds;
    cal_fail_n = cal_fail;
    trimmed_n  = trimmed;
    searched_n = searched;
    trim_start = 1'b0;
    trim_abort = 1'b0;
    count_loss = 1'b0;

    case (state)
      RESET: begin
        if (timer == 7'd47) state_n = SEARCH;
      end

      // an override ends the search at once and keeps its band
      SEARCH: begin
        if (band_override || band_done) state_n = ALIGN;
        if (band_done && !band_override) searched_n = 1'b1;
      end

      // ALIGN is driven for two cycles. The REFT edge after it falls releases div8, whose first window
      // comes a cycle later, so the pump waits two more cycles: with FBEN low the PFD's reference flop
      // holds UP for REFI's whole high time.
      ALIGN: begin
        if (timer == 7'd3) state_n = ACQUIRE;
      end

      ACQUIRE: begin
        // a band override released on a loop that was never searched hands the band back to the search
        if (!band_override && !searched) begin
          state_n = SEARCH;
        end else if (rail_now || (timer == 7'd63 && !(clean == 6'd31 && !outwin))) begin
          rounds_n = rounds + 2'd1;
          if (rounds == 2'd2) begin
            state_n    = FAIL;
            cal_fail_n = 1'b1;
          end else begin
            state_n = SEARCH;
          end
        end else if (clean == 6'd31 && !outwin) begin
          state_n  = LOCKED;
          rounds_n = 2'd0;
        end
      end

      LOCKED, TRIM, TRACK: begin
        if (!band_override && !searched) begin
          state_n    = SEARCH;
          trim_abort = 1'b1;
        end else if (lost_rail) begin
          state_n    = SEARCH;
          trim_abort = 1'b1;
          count_loss = 1'b1;
        end else if (lost_phase) begin
          state_n    = ACQUIRE;
          trim_abort = 1'b1;
          count_loss = 1'b1;
        end else if (state == LOCKED && timer == 7'd15) begin
          // a relock keeps the code that calibration found
          state_n    = trim_override || trimmed ? TRACK : TRIM;
          trim_start = !(trim_override || trimmed);
        end else if (state == TRIM && trim_override) begin
          // the loop stays untrimmed, so releasing the override in Track starts Trim
          state_n    = TRACK;
          trim_abort = 1'b1;
        end else if (state == TRIM && trim_done) begin
          state_n   = TRACK;
          trimmed_n = 1'b1;
          if (trim_saturated) cal_fail_n = 1'b1;
        end else if (state == TRACK && !trim_override && !trimmed) begin
          state_n    = TRIM;
          trim_start = 1'b1;
        end

        // 2x from the first flag until 16 clean cycles
        if (state == TRACK) begin
          if (outwin) boost_n = 1'b1;
          else if (clean == 6'd15) boost_n = 1'b0;
        end
      end

      default: ;
    endcase

    if (restart) begin
      state_n    = RESET;
      rounds_n   = 2'd0;
      cal_fail_n = 1'b0;
      trimmed_n  = 1'b0;
      searched_n = 1'b0;
      trim_abort = 1'b1;
    end

    // every state starts with fresh counters
    if (state_n != state) begin
      timer_n   = '0;
      clean_n   = '0;
      history_n = '0;
      rail_n    = '0;
      boost_n   = 1'b0;
    end
  end

  // The start is held through Band search and taken whenever the search is idle and not just done,
  // so a start that was missed cannot leave the state waiting for band_done.
  assign band_start = state_n == SEARCH && !band_override;

  // a failed round searches again from another band, because DIVPH sampled
  // once a cycle aliases for a trial band more than 3 states a cycle fast
  assign band_center = rounds_n == 2'd1 ? 5'd24 : rounds_n == 2'd2 ? 5'd8 : 5'd16;

  // outputs are registered from the next state, so no decode glitch reaches the macro
  logic pumping;
  assign pumping = state_n == ACQUIRE || state_n == LOCKED || state_n == TRIM || state_n == TRACK;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= RESET;
      timer     <= '0;
      clean     <= '0;
      history   <= '0;
      rail      <= '0;
      boost     <= 1'b0;
      rounds    <= '0;
      cal_fail  <= 1'b0;
      trimmed   <= 1'b0;
      searched  <= 1'b0;
      losses    <= '0;
      band_code <= 5'd16;
      good_band <= 5'd16;
      trim_code <= 6'd32;
      wide      <= 1'b0;
      pump_en   <= 1'b0;
      preset    <= 1'b1;
      inj_en    <= 1'b0;
      align     <= 1'b0;
      bias_en   <= 1'b0;
    end else begin
      state    <= state_n;
      timer    <= timer_n;
      clean    <= clean_n;
      history  <= history_n;
      rail     <= rail_n;
      boost    <= boost_n;
      rounds   <= rounds_n;
      cal_fail <= cal_fail_n;
      trimmed  <= trimmed_n;
      searched <= searched_n;
      if (count_loss && losses != 8'hff) losses <= losses + 8'd1;
      if (band_override)                band_code <= band_override_code;
      else if (state == SEARCH && band_done) band_code <= band_result;
      if (state_n == LOCKED && state != LOCKED) good_band <= band_code;
      if (trim_override)                trim_code <= trim_override_code;
      else if (state == TRIM && trim_done && !trim_saturated) trim_code <= trim_result;

      wide    <= mode == WIDE || (mode != NARROW && (state_n == ACQUIRE || (state_n == TRACK && boost_n)));
      pump_en <= pumping;
      preset  <= !pumping;
      inj_en  <= pumping || state_n == ALIGN;
      align   <= state_n == ALIGN && timer_n < 7'd2;
      bias_en <= 1'b1;
    end
  end

endmodule
