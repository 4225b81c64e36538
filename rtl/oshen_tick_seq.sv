// Start-up sequencer, band and fine search, lock and loss-of-lock detector of the oshen-tick logic.
`timescale 1ns / 1ps

module oshen_tick_seq #(
  parameter logic [9:0] DAC_RESET     = 10'd512,
  parameter int         REG_WAIT      = 50,    // cycles of the ring regulator's wait
  parameter int         BAND_SETTLE   = 4,     // cycles from a band change to its count
  parameter int         FINE_SETTLE   = 5,     // cycles from a DAC change to its count
  parameter int         COUNT_TIMEOUT = 6,     // cycles after the gate falls that wait for count_ready
  parameter int         LOCK_WINDOW   = 128,   // final-gear cycles of a lock window
  parameter int         END_LIMIT     = 64,    // final-gear cycles at a DAC end that lose lock
  parameter int         FINE_OFFSET   = 0      // sixteenths of a count that the fine search aims above 28N
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       track_mode,
  input  logic       ldo_on,
  input  logic [4:0] div_n,
  input  logic [4:0] band_preset,
  input  logic [9:0] dac_preset,

  input  logic       count_ready,
  input  logic [9:0] count,
  input  logic       ref_missing_sync,

  input  logic       early,
  input  logic [9:0] dac,
  input  logic       gear,
  input  logic       expect_decision,
  input  logic       decide,
  input  logic       slip,
  input  logic       acq_fail_now,

  output logic [2:0] state,
  output logic [4:0] band,
  output logic       gate,
  output logic       cal_fail,
  output logic       lock_flag,
  output logic       acq_failed,
  output logic [9:0] count_last,
  output logic [3:0] event_set,
  output logic       track_load,   // the integrator takes dac_load at this edge
  output logic [9:0] dac_load
);

  // STATES
  localparam logic [2:0] S_OFF   = 3'd0;
  localparam logic [2:0] S_WAIT  = 3'd1;
  localparam logic [2:0] S_BAND  = 3'd2;
  localparam logic [2:0] S_FINE  = 3'd3;
  localparam logic [2:0] S_TRACK = 3'd4;
  localparam logic [2:0] S_FAIL  = 3'd5;

  localparam logic [1:0] STEP_SETTLE = 2'd0;
  localparam logic [1:0] STEP_GATE   = 2'd1;
  localparam logic [1:0] STEP_READY  = 2'd2;
  localparam logic [1:0] STEP_DIVIDE = 2'd3;

  // Trials 0 to 4 are the successive approximation, 5 band 0
  localparam logic [2:0] TRIAL_ZERO = 3'd5;

  localparam int          DIVIDE_BITS = 10;
  localparam logic [9:0]  DAC_TOP     = 10'd1023;
  localparam logic [10:0] ERROR_NONE  = 11'h7FF;

  localparam int WAIT_MAX     = REG_WAIT > FINE_SETTLE ? REG_WAIT : FINE_SETTLE;
  localparam int SETTLE_MAX   = WAIT_MAX > BAND_SETTLE ? WAIT_MAX : BAND_SETTLE;
  localparam int FINE_LENGTH  = 112;   // reference cycles of a fine count, whose target is FINE_LENGTH / 4 N = 28N
  localparam int COUNT_MAX    = SETTLE_MAX > FINE_LENGTH ? SETTLE_MAX : FINE_LENGTH;
  localparam int TIMER_MAX    = COUNT_MAX > COUNT_TIMEOUT ? COUNT_MAX : COUNT_TIMEOUT;
  localparam int TIMER_WIDTH  = $clog2(TIMER_MAX + 1);
  localparam int WINDOW_WIDTH = $clog2(LOCK_WINDOW + 1);
  localparam int END_WIDTH    = $clog2(END_LIMIT + 1);

  // REGISTERS
  logic [1:0]              step, step_d;
  logic [TIMER_WIDTH-1:0]  timer, timer_d;
  logic [2:0]              trial, trial_d;
  logic [4:0]              kept, kept_d;
  logic [4:0]              best_band, best_band_d;
  logic [10:0]             best_error, best_error_d;
  logic                    tie, tie_d;
  logic [4:0]              tie_band, tie_band_d;
  logic [9:0]              low_count, low_count_d;
  logic [24:0]             remainder, remainder_d;
  logic [13:0]             divisor, divisor_d;
  logic [9:0]              quotient, quotient_d;
  logic                    attempts, attempts_d;
  logic [WINDOW_WIDTH-1:0] window, window_d;
  logic                    window_slip, window_slip_d;
  logic                    window_early, window_early_d;
  logic                    window_late, window_late_d;
  logic                    window_end, window_end_d;
  logic [END_WIDTH-1:0]    end_count, end_count_d;

  logic [2:0]  state_d;
  logic [4:0]  band_d;
  logic        gate_d;
  logic        lock_flag_d;
  logic        acq_failed_d;
  logic [9:0]  count_last_d;

  // COMBINATIONAL
  logic                   enter_track;
  logic                   go_search;
  logic                   go_again;
  logic                   go_fine;
  logic [4:0]             fine_band;
  logic                   counting;
  logic [TIMER_WIDTH-1:0] settle_last;
  logic [TIMER_WIDTH-1:0] length_last;
  logic                   taken_valid;
  logic [9:0]             taken;
  logic                   short_count;
  logic [10:0]            normalised;
  logic [10:0]            target8;
  logic [10:0]            error;
  logic [4:0]             kept_now;
  logic [4:0]             best_now;
  logic [10:0]            best_error_now;
  logic                   tie_now;
  logic [4:0]             tie_band_now;
  logic [9:0]             target28;
  logic [9:0]             span;
  logic [9:0]             below;
  logic [13:0]            aim;
  logic [24:0]            numerator;
  logic [24:0]            shifted;
  logic [3:0]             bit_index;
  logic                   at_end;
  logic                   loss_slip;
  logic                   loss_end;
  logic                   loss_reference;
  logic                   loss;
  logic                   window_slip_now;
  logic                   window_early_now;
  logic                   window_late_now;
  logic                   window_end_now;
  logic                   stay;

  assign short_count = trial < 3'd3;
  assign normalised  = short_count ? {taken, 1'b0} : {1'b0, taken};
  assign target8     = {3'd0, div_n, 3'd0};
  assign error       = normalised >= target8 ? normalised - target8 : target8 - normalised;
  // 28N = 32N - 4N, at most 868 for a 5-bit N and 448 at N = 16, within 10 bits
  assign target28    = {div_n, 5'd0} - {3'd0, div_n, 2'd0};
  assign span        = taken - low_count;
  assign below       = target28 - low_count;
  // The code for a count FINE_OFFSET / 16 above T, rounded: floor((1023 (16 (T - c0) + offset) + 8 d) / 16 d)
  assign aim         = {below, 4'd0} + 14'(FINE_OFFSET);
  assign numerator   = {1'b0, aim, 10'd0} - {11'd0, aim} + {12'd0, span, 3'd0};
  assign bit_index   = 4'(DIVIDE_BITS - 1) - 4'(timer);
  assign shifted     = {11'd0, divisor} << bit_index;
  assign at_end      = dac == 10'd0 || dac == DAC_TOP;

  // COUNT TAKEN
  // A ring that does not run never raises count_ready and reads as 0.
  assign counting    = !restart && (state == S_BAND || (state == S_FINE && step != STEP_DIVIDE));
  assign settle_last = state == S_FINE ? TIMER_WIDTH'(FINE_SETTLE - 1) : TIMER_WIDTH'(BAND_SETTLE - 1);
  assign length_last = state == S_FINE ? TIMER_WIDTH'(FINE_LENGTH - 1) : (short_count ? TIMER_WIDTH'(15) : TIMER_WIDTH'(31));
  assign taken_valid = counting && step == STEP_READY
                       && (count_ready || timer == TIMER_WIDTH'(COUNT_TIMEOUT - 1));
  assign taken       = count_ready ? count : 10'd0;

  always_comb begin
    state_d         = state;
    step_d          = step;
    timer_d         = timer;
    trial_d         = trial;
    kept_d          = kept;
    band_d          = band;
    best_band_d     = best_band;
    best_error_d    = best_error;
    tie_d           = tie;
    tie_band_d      = tie_band;
    low_count_d     = low_count;
    remainder_d     = remainder;
    divisor_d       = divisor;
    quotient_d      = quotient;
    count_last_d    = count_last;
    gate_d          = gate;
    attempts_d      = attempts;
    acq_failed_d    = acq_failed;
    lock_flag_d     = lock_flag;
    window_d        = window;
    window_slip_d   = window_slip;
    window_early_d  = window_early;
    window_late_d   = window_late;
    window_end_d    = window_end;
    end_count_d     = end_count;
    event_set       = 4'd0;
    enter_track     = 1'b0;
    go_search       = 1'b0;
    go_again        = 1'b0;
    go_fine         = 1'b0;
    fine_band       = best_band;
    kept_now        = kept;
    best_now        = best_band;
    best_error_now  = best_error;
    tie_now         = tie;
    tie_band_now    = tie_band;
    loss_slip       = 1'b0;
    loss_end        = 1'b0;
    loss_reference  = 1'b0;
    loss            = 1'b0;
    window_slip_now  = window_slip;
    window_early_now = window_early;
    window_late_now  = window_late;
    window_end_now   = window_end;

    // Count steps shared by both searches
    if (counting) begin
      case (step)
        STEP_SETTLE:
          if (timer == settle_last) begin
            step_d  = STEP_GATE;
            timer_d = '0;
            gate_d  = 1'b1;
          end else begin
            timer_d = timer + 1'b1;
          end
        STEP_GATE:
          if (timer == length_last) begin
            step_d  = STEP_READY;
            timer_d = '0;
            gate_d  = 1'b0;
          end else begin
            timer_d = timer + 1'b1;
          end
        STEP_READY:
          if (!taken_valid) timer_d = timer + 1'b1;
        default: ;
      endcase
      if (taken_valid) count_last_d = taken;
    end

    if (restart) begin
      attempts_d   = 1'b0;
      acq_failed_d = 1'b0;
      lock_flag_d  = 1'b0;
      gate_d       = 1'b0;
      timer_d      = '0;
      if (!ldo_on) begin
        state_d = S_OFF;
      end else if (!track_mode) begin
        state_d = S_WAIT;
      end else begin
        state_d     = S_TRACK;
        enter_track = 1'b1;
      end
    end else begin
      case (state)
        // REGULATOR WAIT
        S_WAIT:
          if (timer == TIMER_WIDTH'(REG_WAIT - 1)) go_search = 1'b1;
          else                                     timer_d   = timer + 1'b1;

        // BAND SEARCH
        S_BAND:
          if (taken_valid) begin
            if (trial <= 3'd4 && normalised <= target8) kept_now = band;
            if (error < best_error) begin
              best_now       = band;
              best_error_now = error;
              tie_now        = 1'b0;
            end else if (error == best_error) begin
              tie_band_now = best_band;
              best_now     = band;
              tie_now      = 1'b1;
            end
            kept_d       = kept_now;
            best_band_d  = best_now;
            best_error_d = best_error_now;
            tie_d        = tie_now;
            tie_band_d   = tie_band_now;
            step_d       = STEP_SETTLE;
            timer_d      = '0;
            if (trial < 3'd4) begin
              trial_d = trial + 3'd1;
              band_d  = kept_now | (5'd1 << (3'd3 - trial));
            end else if (trial == 3'd4 && kept_now == 5'd0) begin
              trial_d = TRIAL_ZERO;
              band_d  = 5'd0;
            end else begin
              // a tie keeps the higher band
              go_fine   = 1'b1;
              fine_band = tie_now && tie_band_now > best_now ? tie_band_now : best_now;
            end
          end

        // FINE SEARCH AND DIVIDER
        S_FINE:
          if (step == STEP_DIVIDE) begin
            if (timer == TIMER_WIDTH'(DIVIDE_BITS)) begin
              state_d     = S_TRACK;
              enter_track = 1'b1;
            end else begin
              if (remainder >= shifted) begin
                remainder_d = remainder - shifted;
                quotient_d  = quotient | (10'd1 << bit_index);
              end
              timer_d = timer + 1'b1;
            end
          end else if (taken_valid && trial == 3'd0) begin
            low_count_d = taken;
            trial_d     = 3'd1;
            step_d      = STEP_SETTLE;
            timer_d     = '0;
          end else if (taken_valid) begin
            if (taken <= low_count || target28 < low_count || target28 > taken) begin
              state_d = S_FAIL;
            end else begin
              step_d      = STEP_DIVIDE;
              timer_d     = '0;
              quotient_d  = 10'd0;
              divisor_d   = {span, 4'd0};
              remainder_d = numerator;
            end
          end

        // LOCK AND LOSS OF LOCK
        S_TRACK: begin
          loss_slip      = gear && slip;
          loss_end       = gear && at_end && end_count == END_WIDTH'(END_LIMIT - 1);
          loss_reference = gear && ref_missing_sync;
          loss           = loss_slip || loss_end || loss_reference;
          if (acq_fail_now) acq_failed_d = 1'b1;
          if (loss && lock_flag) begin
            event_set   = {loss_reference, loss_end, loss_slip, 1'b1};
            lock_flag_d = 1'b0;
            attempts_d  = 1'b0;
            go_again    = 1'b1;
          end else if (loss || acq_fail_now) begin
            if (attempts) begin
              state_d = S_FAIL;
            end else begin
              attempts_d = 1'b1;
              go_again   = 1'b1;
            end
          end else if (gear) begin
            end_count_d = at_end ? end_count + 1'b1 : '0;
            if (expect_decision) begin
              window_slip_now  = window_slip || slip;
              window_early_now = window_early || (decide && early);
              window_late_now  = window_late || (decide && !early);
              window_end_now   = window_end || at_end;
              if (window == WINDOW_WIDTH'(LOCK_WINDOW - 1)) begin
                if (!window_slip_now && window_early_now && window_late_now && !window_end_now)
                  lock_flag_d = 1'b1;
                window_d       = '0;
                window_slip_d  = 1'b0;
                window_early_d = 1'b0;
                window_late_d  = 1'b0;
                window_end_d   = 1'b0;
              end else begin
                window_d       = window + 1'b1;
                window_slip_d  = window_slip_now;
                window_early_d = window_early_now;
                window_late_d  = window_late_now;
                window_end_d   = window_end_now;
              end
            end
          end
        end

        default: ;
      endcase
    end

    // A missing reference is recorded whatever the state, because a slip on the edges after the
    // reference returns can take the loss of lock before the synchronised flag arrives
    if (ref_missing_sync) event_set[3] = 1'b1;

    // Search again: the preset path enters tracking from the presets, the sequencer path searches the band
    if (go_again) begin
      if (track_mode) begin
        state_d     = S_TRACK;
        enter_track = 1'b1;
      end else begin
        go_search = 1'b1;
      end
    end

    if (go_search) begin
      state_d      = S_BAND;
      step_d       = STEP_SETTLE;
      timer_d      = '0;
      trial_d      = 3'd0;
      kept_d       = 5'd0;
      band_d       = 5'd16;
      best_error_d = ERROR_NONE;
      tie_d        = 1'b0;
      gate_d       = 1'b0;
    end

    if (go_fine) begin
      state_d = S_FINE;
      step_d  = STEP_SETTLE;
      timer_d = '0;
      trial_d = 3'd0;
      band_d  = fine_band;
    end

    // Lock window and end count run only while the loop stays in the final gear
    stay = state_d == S_TRACK && state == S_TRACK && !enter_track && gear;
    if (!stay) begin
      window_d       = '0;
      window_slip_d  = 1'b0;
      window_early_d = 1'b0;
      window_late_d  = 1'b0;
      window_end_d   = 1'b0;
      end_count_d    = '0;
    end
    if (state_d != S_TRACK) lock_flag_d = 1'b0;

    // OUTPUTS THAT FOLLOW THE STATE
    if (state_d == S_OFF || state_d == S_WAIT || (state_d == S_TRACK && track_mode)) band_d = band_preset;
    case (state_d)
      S_OFF, S_WAIT: dac_load = dac_preset;
      S_FINE:        dac_load = trial_d == 3'd0 ? 10'd0 : DAC_TOP;
      S_TRACK:       dac_load = track_mode ? dac_preset : quotient;
      default:       dac_load = DAC_RESET;
    endcase
    if (state_d != S_BAND && state_d != S_FINE) gate_d = 1'b0;
    track_load = state_d != S_TRACK || enter_track;
  end

  // FLOPS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_WAIT;
      step          <= STEP_SETTLE;
      timer         <= '0;
      trial         <= 3'd0;
      kept          <= 5'd0;
      band          <= 5'd16;
      best_band     <= 5'd0;
      best_error    <= ERROR_NONE;
      tie           <= 1'b0;
      tie_band      <= 5'd0;
      low_count     <= 10'd0;
      remainder     <= 25'd0;
      divisor       <= 14'd0;
      quotient      <= 10'd0;
      count_last    <= 10'd0;
      gate          <= 1'b0;
      cal_fail      <= 1'b0;
      attempts      <= 1'b0;
      acq_failed    <= 1'b0;
      lock_flag     <= 1'b0;
      window        <= '0;
      window_slip   <= 1'b0;
      window_early  <= 1'b0;
      window_late   <= 1'b0;
      window_end    <= 1'b0;
      end_count     <= '0;
    end else begin
      state         <= state_d;
      step          <= step_d;
      timer         <= timer_d;
      trial         <= trial_d;
      kept          <= kept_d;
      band          <= band_d;
      best_band     <= best_band_d;
      best_error    <= best_error_d;
      tie           <= tie_d;
      tie_band      <= tie_band_d;
      low_count     <= low_count_d;
      remainder     <= remainder_d;
      divisor       <= divisor_d;
      quotient      <= quotient_d;
      count_last    <= count_last_d;
      gate          <= gate_d;
      cal_fail      <= state_d == S_FAIL;
      attempts      <= attempts_d;
      acq_failed    <= acq_failed_d;
      lock_flag     <= lock_flag_d;
      window        <= window_d;
      window_slip   <= window_slip_d;
      window_early  <= window_early_d;
      window_late   <= window_late_d;
      window_end    <= window_end_d;
      end_count     <= end_count_d;
    end
  end

endmodule
