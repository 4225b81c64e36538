// Control logic of the oshen-tick sampling clock, on the buffered reference.
`timescale 1ns / 1ps

module oshen_tick_logic #(
  parameter int PULL_IN_WAIT = 30   // pulses after injection on whose decisions are not used
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       lock,
  input  logic       early,
  input  logic       valid,     // a decision in this reference cycle
  input  logic       div4,       // ring/4, for the frequency counter
  output logic [4:0] band,
  output logic [9:0] dac,
  output logic       inj_en,
  output logic [4:0] div_n,
  output logic       align_req,
  output logic       ldo_en     // ring regulator only
);

  localparam logic [9:0] DAC_RESET = 10'd512;

  typedef enum logic {IDLE, TRACK} state_t;

  logic [1:0] reset_pipe;
  logic       rst_sync_n;
  state_t     state;
  logic       track_mode;
  logic       ldo_on;
  logic [9:0] dac_preset;
  logic [2:0] gain;
  logic       restart;
  logic       gear;
  logic       reversal_seen;
  logic       realigned;
  logic       acq_fail;
  logic       lock_flag;
  logic [7:0] slips;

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
    .band          (band),
    .dac_preset    (dac_preset),
    .gain          (gain),
    .restart       (restart),
    .running       (state == TRACK),
    .gear          (gear),
    .reversal_seen (reversal_seen),
    .realigned     (realigned),
    .acq_fail      (acq_fail),
    .lock          (lock_flag),
    .dac           (dac),
    .slips         (slips)
  );

  // STATE
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)               state <= IDLE;
    else if (restart && track_mode) state <= TRACK;
    else if (restart)               state <= IDLE;
  end

  // CTRL[1] switches only the ring's regulator. The clock path's regulator has its
  // enable tied to VDD, because this logic runs on the reference buffered from its rail.
  assign ldo_en = ldo_on;

  // Injection enable moves on the falling edge, away from the pulse at the rising edge
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) inj_en <= 1'b0;
    else             inj_en <= state == TRACK;
  end

  // TRACKING
  oshen_tick_track #(.DAC_RESET(DAC_RESET), .PULL_IN_WAIT(PULL_IN_WAIT)) track (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .run           (state == TRACK),
    .enter         (restart),
    .inj_en        (inj_en),
    .early         (early),
    .valid         (valid),
    .dac_preset    (dac_preset),
    .gain          (gain),
    .dac           (dac),
    .align_req     (align_req),
    .gear          (gear),
    .reversal_seen (reversal_seen),
    .realigned     (realigned),
    .acq_fail      (acq_fail),
    .slips         (slips)
  );

  // LOCK
  // The lock detector is not built yet, so the flag is a flop held at 0.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) lock_flag <= 1'b0;
    else             lock_flag <= 1'b0;
  end

  assign lock = lock_flag;

endmodule
