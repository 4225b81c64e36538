// Two-gear tracking integrator, slip count and divider re-alignment of the oshen-tick logic.
`timescale 1ns / 1ps

module oshen_tick_track #(
  parameter logic [9:0] DAC_RESET    = 10'd512,
  parameter int         PULL_IN_WAIT  = 12,     // pulses after injection on whose decisions are not used
  parameter int         ACQ_REVERSALS = 2       // held reversals that end the acquisition gear (1 to 3)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,           // TRACK state
  input  logic       enter,         // reload from the presets
  input  logic       inj_en,
  input  logic       early,
  input  logic       valid,
  input  logic [9:0] dac_preset,
  input  logic [4:0] band,
  input  logic [2:0] gain,
  input  logic [3:0] acq_gain,
  output logic [9:0] dac,
  output logic       align_req,
  output logic       gear,          // 0 acquisition, 1 final
  output logic       reversal_seen,
  output logic       realigned,
  output logic       acq_fail,
  output logic [7:0] slips,
  output logic       expect_decision,
  output logic       decide,
  output logic       slip,
  output logic       acq_fail_now   // ACQ_FAIL is set at this edge
);

  localparam int          ALIGN_PULSE   = 8;
  localparam int          ALIGN_HOLDOFF = 2;
  localparam int          ACQUIRE_LIMIT = 200;
  localparam int          REVERSAL_HOLD = 4;
  localparam logic [6:0]  LSB_MID       = 7'b1000000;
  localparam int          PULSE_LIMIT   = PULL_IN_WAIT + 1 > ALIGN_PULSE ? PULL_IN_WAIT + 1 : ALIGN_PULSE;
  localparam int          PULSE_WIDTH   = $clog2(PULSE_LIMIT + 1);

  logic [16:0]            acc;
  logic [PULSE_WIDTH-1:0] pulse_count;
  logic [1:0]             holdoff;
  logic [7:0]             watchdog;
  logic                   have_previous;
  logic                   run_early;      // sign of the run before a candidate
  logic                   candidate;
  logic [16:0]            mark;           // accumulator before the reversing step
  logic [1:0]             held;           // decisions of the open candidate
  logic [1:0]             reversals_held; // held reversals so far in this acquisition

  logic [16:0] step;
  logic [16:0] scaled;
  logic [16:0] final_step;
  logic [17:0] raised;
  logic [16:0] stepped;
  logic        opposite;
  logic        reversal;
  logic        went_back;
  logic        hold_done;
  logic        acquire_timeout;
  logic        align_now;

  assign dac = acc[16:7];

  // DECISION
  // early and valid settle about 2 ns after the reference edge and hold until the
  // next strobe, so they are sampled at the next rising edge without a synchroniser.
  // A decision therefore steps the accumulator one reference cycle after its pulse.
  assign expect_decision = inj_en && holdoff == 2'd0
                           && pulse_count > PULSE_WIDTH'(PULL_IN_WAIT)
                           && pulse_count >= PULSE_WIDTH'(ALIGN_PULSE);
  assign decide = expect_decision && valid;
  assign slip   = expect_decision && !valid;

  // FINAL GEAR BY BAND
  // An entry is the step at GAIN = 4 that gives 300 kHz of tracking bandwidth at 6 ps of timing noise
  // at the detector. The DAC's step is a smaller share of a higher band's frequency, and the band in use
  // also tells which corner's pull slope the loop sees. GAIN scales an entry by 2^(GAIN - 4), and the
  // step never falls below one unit.
  function automatic logic [5:0] band_step(input logic [4:0] index);
    case (index)
      5'd0:  band_step = 6'd17;
      5'd1:  band_step = 6'd18;
      5'd2:  band_step = 6'd20;
      5'd3:  band_step = 6'd20;
      5'd4:  band_step = 6'd22;
      5'd5:  band_step = 6'd19;
      5'd6:  band_step = 6'd20;
      5'd7:  band_step = 6'd19;
      5'd8:  band_step = 6'd18;
      5'd9:  band_step = 6'd19;
      5'd10: band_step = 6'd19;
      5'd11: band_step = 6'd20;
      5'd12: band_step = 6'd21;
      5'd13: band_step = 6'd21;
      5'd14: band_step = 6'd23;
      5'd15: band_step = 6'd23;
      5'd16: band_step = 6'd17;
      5'd17: band_step = 6'd17;
      5'd18: band_step = 6'd18;
      5'd19: band_step = 6'd19;
      5'd20: band_step = 6'd19;
      5'd21: band_step = 6'd20;
      5'd22: band_step = 6'd21;
      5'd23: band_step = 6'd21;
      5'd24: band_step = 6'd21;
      5'd25: band_step = 6'd22;
      5'd26: band_step = 6'd23;
      5'd27: band_step = 6'd23;
      5'd28: band_step = 6'd24;
      5'd29: band_step = 6'd24;
      5'd30: band_step = 6'd25;
      default: band_step = 6'd25;   // band 31
    endcase
  endfunction

  assign scaled     = {11'd0, band_step(band)} << gain;
  assign final_step = scaled[16:4] == 13'd0 ? 17'd1 : {4'd0, scaled[16:4]};

  assign step   = gear ? final_step : (17'd1 << acq_gain);
  assign raised = {1'b0, acc} + {1'b0, step};

  // Saturate at the DAC ends
  assign stepped = early ? ((acc < step) ? 17'd0 : acc - step)
                         : (raised[17] ? '1 : raised[16:0]);

  // Held reversal
  // The candidate is judged on the accumulator, not on the signs, because near the
  // null the ring's lag gives reversed runs of one to three decisions. Returning
  // exactly to the mark keeps the candidate open, and a step that cannot move at a
  // DAC end counts as staying there.
  assign opposite  = decide && have_previous && early != run_early;
  assign reversal  = opposite && !candidate;
  assign went_back = run_early ? stepped < mark : stepped > mark;
  assign hold_done = decide && candidate && !went_back
                     && held == 2'(REVERSAL_HOLD - 1);

  // Acquisition watchdog counts decisions and slips since the last alignment
  assign acquire_timeout = expect_decision && !gear && !hold_done && !acq_fail
                           && watchdog == 8'(ACQUIRE_LIMIT - 1);

  // A slip in the acquisition gear means that the ring's counted edge has left the detector's
  // window, as when a ring still pulling in crosses a period after the alignment, so the divider
  // is aligned again at once rather than after the watchdog's 200 cycles.
  assign align_now = (inj_en && pulse_count == PULSE_WIDTH'(ALIGN_PULSE - 1))
                     || (acquire_timeout && !realigned)
                     || (slip && !gear);

  assign acq_fail_now = acquire_timeout && realigned;

  // INTEGRATOR AND ALIGNMENT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc           <= {DAC_RESET, LSB_MID};
      pulse_count   <= '0;
      holdoff       <= '0;
      watchdog      <= '0;
      have_previous <= 1'b0;
      run_early     <= 1'b0;
      candidate     <= 1'b0;
      mark          <= '0;
      held          <= '0;
      reversals_held <= '0;
      align_req     <= 1'b0;
      gear          <= 1'b0;
      reversal_seen <= 1'b0;
      realigned     <= 1'b0;
      acq_fail      <= 1'b0;
      slips         <= '0;
    end else if (!run || enter) begin
      acc           <= {dac_preset, LSB_MID};
      pulse_count   <= '0;
      holdoff       <= '0;
      watchdog      <= '0;
      have_previous <= 1'b0;
      run_early     <= 1'b0;
      candidate     <= 1'b0;
      mark          <= '0;
      held          <= '0;
      reversals_held <= '0;
      align_req     <= 1'b0;
      gear          <= 1'b0;
      reversal_seen <= 1'b0;
      realigned     <= 1'b0;
      acq_fail      <= 1'b0;
      slips         <= '0;
    end else begin
      if (inj_en && pulse_count < PULSE_WIDTH'(PULSE_LIMIT))
        pulse_count <= pulse_count + 1'b1;

      if (decide) acc <= stepped;

      // Run and reversal candidate
      if (decide && !gear) begin
        have_previous <= 1'b1;
        if (!have_previous) begin
          run_early <= early;
        end else if (candidate) begin
          if (went_back) begin
            candidate <= 1'b0;
          end else if (hold_done) begin
            // A ring still pulling in can give a short run of the wrong sign and one held
            // reversal, so the gear changes on the last of ACQ_REVERSALS; until then the held
            // run becomes the run that the next reversal is judged against.
            if (reversals_held == 2'(ACQ_REVERSALS - 1)) begin
              gear <= 1'b1;
            end else begin
              reversals_held <= reversals_held + 2'd1;
              candidate      <= 1'b0;
              run_early      <= early;
            end
          end else begin
            held <= held + 2'd1;
          end
        end else if (reversal) begin
          candidate     <= 1'b1;
          mark          <= acc;
          held          <= 2'd1;
          reversal_seen <= 1'b1;
        end
      end

      // A slip moves the counted edge by a ring period, so the run before it is not
      // compared with the decisions after it.
      if (slip) begin
        have_previous <= 1'b0;
        candidate     <= 1'b0;
        if (slips != 8'hFF) slips <= slips + 8'd1;
      end

      if (expect_decision && !gear && !hold_done && !acq_fail)
        watchdog <= watchdog + 8'd1;

      if (acquire_timeout) begin
        watchdog <= '0;
        if (realigned) acq_fail <= 1'b1;
        else           realigned <= 1'b1;
      end

      // Decisions against the old divider phase are not compared with later ones
      align_req <= align_now;
      if (align_now) begin
        holdoff       <= 2'(ALIGN_HOLDOFF);
        have_previous <= 1'b0;
        candidate     <= 1'b0;
      end else if (holdoff != 2'd0) begin
        holdoff <= holdoff - 2'd1;
      end
    end
  end

endmodule
