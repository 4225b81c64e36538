// Control logic of the oshen-tick sampling clock, on the buffered reference.
`timescale 1ns / 1ps

module oshen_tick_logic #(
  parameter int PULL_IN_WAIT  = 12,    // pulses after injection on whose decisions are not used
  parameter int REG_WAIT      = 50,    // cycles of the ring regulator's wait
  parameter int BAND_SETTLE   = 4,     // cycles from a band change to its count
  parameter int FINE_SETTLE   = 5,     // cycles from a DAC change to its count
  parameter int COUNT_TIMEOUT = 6,     // cycles after the gate falls that wait for a count
  parameter int LOCK_WINDOW   = 128,   // final-gear cycles of a lock window
  parameter int END_LIMIT     = 64,    // final-gear cycles at a DAC end that lose lock
  parameter int FINE_OFFSET   = 0,     // sixteenths of a count that the fine search aims above 28N
  parameter int ACQ_REVERSALS = 2      // held reversals that end the acquisition gear (1 to 3)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       lock,
  output logic       cal_fail,
  input  logic       early,
  input  logic       valid,     // a decision in this reference cycle
  input  logic       div4,      // ring/4, for the frequency counter and the reference watchdog
  output logic [4:0] band,
  output logic [9:0] dac,
  output logic       inj_en,
  output logic [4:0] div_n,
  output logic       align_req,
  output logic       ldo_en     // ring regulator only
);

  localparam logic [9:0] DAC_RESET = 10'd512;
  localparam logic [2:0] S_TRACK   = 3'd4;

  logic [1:0] reset_pipe;
  logic       rst_sync_n;
  logic       track_mode;
  logic       ldo_on;
  logic [4:0] band_preset;
  logic [9:0] dac_preset;
  logic [2:0] gain;
  logic [3:0] acq_gain;
  logic       restart;
  logic [2:0] state;
  logic       gate;
  logic       lock_flag;
  logic       acq_failed;
  logic [9:0] count_last;
  logic [3:0] event_set;
  logic       track_load;
  logic [9:0] dac_load;
  logic       gear;
  logic       reversal_seen;
  logic       realigned;
  logic       acq_fail;
  logic [7:0] slips;
  logic       expect_decision;
  logic       decide;
  logic       slip;
  logic       acq_fail_now;

  // Crossings from the div4 domain, as the reference domain sees them
  logic       count_ready;
  logic [9:0] count_value;
  logic       ref_missing;
  logic       lock_block;
  logic       ref_missing_sync;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign rst_sync_n = reset_pipe[1];

  // REGISTERS
  oshen_tick_regs #(.DAC_RESET(DAC_RESET)) regs (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .track_mode    (track_mode),
    .ldo_on        (ldo_on),
    .div_n         (div_n),
    .band_preset   (band_preset),
    .dac_preset    (dac_preset),
    .gain          (gain),
    .acq_gain      (acq_gain),
    .restart       (restart),
    .running       (state == S_TRACK),
    .gear          (gear),
    .reversal_seen (reversal_seen),
    .realigned     (realigned),
    .acq_failed    (acq_failed),
    .cal_fail      (cal_fail),
    .lock          (lock_flag),
    .dac           (dac),
    .slips         (slips),
    .state         (state),
    .band          (band),
    .count         (count_last),
    .event_set     (event_set)
  );

  // SEQUENCER
  oshen_tick_seq #(
    .DAC_RESET     (DAC_RESET),
    .REG_WAIT      (REG_WAIT),
    .BAND_SETTLE   (BAND_SETTLE),
    .FINE_SETTLE   (FINE_SETTLE),
    .COUNT_TIMEOUT (COUNT_TIMEOUT),
    .LOCK_WINDOW   (LOCK_WINDOW),
    .END_LIMIT     (END_LIMIT),
    .FINE_OFFSET   (FINE_OFFSET)
  ) seq (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .restart          (restart),
    .track_mode       (track_mode),
    .ldo_on           (ldo_on),
    .div_n            (div_n),
    .band_preset      (band_preset),
    .dac_preset       (dac_preset),
    .count_ready      (count_ready),
    .count            (count_value),
    .ref_missing_sync (ref_missing_sync),
    .early            (early),
    .dac              (dac),
    .gear             (gear),
    .expect_decision  (expect_decision),
    .decide           (decide),
    .slip             (slip),
    .acq_fail_now     (acq_fail_now),
    .state            (state),
    .band             (band),
    .gate             (gate),
    .cal_fail         (cal_fail),
    .lock_flag        (lock_flag),
    .acq_failed       (acq_failed),
    .count_last       (count_last),
    .event_set        (event_set),
    .track_load       (track_load),
    .dac_load         (dac_load)
  );

  // CTRL[1] switches only the ring's regulator. The clock path's regulator has its
  // enable tied to VDD, because this logic runs on the reference buffered from its rail.
  assign ldo_en = ldo_on;

  // Injection enable moves on the falling edge, away from the pulse at the rising edge
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) inj_en <= 1'b0;
    else             inj_en <= state == S_TRACK;
  end

  // TRACKING
  oshen_tick_track #(.DAC_RESET(DAC_RESET), .PULL_IN_WAIT(PULL_IN_WAIT), .ACQ_REVERSALS(ACQ_REVERSALS)) track (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .run             (state == S_TRACK),
    .enter           (track_load),
    .inj_en          (inj_en),
    .early           (early),
    .valid           (valid),
    .dac_preset      (dac_load),
    .band            (band),
    .gain            (gain),
    .acq_gain        (acq_gain),
    .dac             (dac),
    .align_req       (align_req),
    .gear            (gear),
    .reversal_seen   (reversal_seen),
    .realigned       (realigned),
    .acq_fail        (acq_fail),
    .slips           (slips),
    .expect_decision (expect_decision),
    .decide          (decide),
    .slip            (slip),
    .acq_fail_now    (acq_fail_now)
  );

  // COUNTER AND REFERENCE WATCHDOG
  oshen_tick_count counter (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .rst_async_n      (rst_n),
    .div4             (div4),
    .gate             (gate),
    .div_n            (div_n),
    .lock_flag        (lock_flag),
    .count_ready      (count_ready),
    .count            (count_value),
    .ref_missing      (ref_missing),
    .lock_block       (lock_block),
    .ref_missing_sync (ref_missing_sync)
  );

  // LOCK
  // lock falls at once when the div4 domain finds the reference missing, and stays low after the
  // reference returns until the reference domain has cleared its flag.
  assign lock = lock_flag & ~lock_block;

endmodule
