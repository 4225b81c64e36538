// Register block of the oshen-tick logic, on the reference clock.
`timescale 1ns / 1ps

module oshen_tick_regs #(
  parameter logic [9:0] DAC_RESET = 10'd512
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  output logic       track_mode,  // preset path
  output logic       ldo_on,
  output logic [4:0] div_n,
  output logic [4:0] band_preset,
  output logic [9:0] dac_preset,
  output logic [2:0] gain,
  output logic [3:0] acq_gain,
  output logic       restart,     // one cycle, after the registers hold the new values

  input  logic       running,
  input  logic       gear,
  input  logic       reversal_seen,
  input  logic       realigned,
  input  logic       acq_failed,
  input  logic       cal_fail,
  input  logic       lock,
  input  logic [9:0] dac,
  input  logic [7:0] slips,
  input  logic [2:0] state,
  input  logic [4:0] band,
  input  logic [9:0] count,
  input  logic [3:0] event_set
);

  // ADDRESS MAP
  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_N        = 4'h1;
  localparam logic [3:0] ADDR_BAND     = 4'h2;
  localparam logic [3:0] ADDR_DAC_LO   = 4'h3;
  localparam logic [3:0] ADDR_DAC_HI   = 4'h4;
  localparam logic [3:0] ADDR_GAIN     = 4'h5;
  localparam logic [3:0] ADDR_STATUS   = 4'h6;
  localparam logic [3:0] ADDR_DACR_LO  = 4'h7;
  localparam logic [3:0] ADDR_DACR_HI  = 4'h8;
  localparam logic [3:0] ADDR_SLIPS    = 4'h9;
  localparam logic [3:0] ADDR_SEQ      = 4'hA;
  localparam logic [3:0] ADDR_EVENTS   = 4'hB;
  localparam logic [3:0] ADDR_COUNT_LO = 4'hC;
  localparam logic [3:0] ADDR_COUNT_HI = 4'hD;

  localparam logic [4:0] N_MIN = 5'd12;
  localparam logic [4:0] N_MAX = 5'd16;

  logic       n_error;
  logic       n_valid;
  logic       restart_write;
  logic [7:0] dac_staged;     // DAC_LO, committed by the DAC_HI write
  logic [3:0] events;
  logic [3:0] events_clear;

  assign n_valid = wdata[7:5] == 3'b000 && wdata[4:0] >= N_MIN && wdata[4:0] <= N_MAX;

  // Writes of N, band, the DAC's high byte and the start state restart the loop
  always_comb begin
    case (addr)
      ADDR_CTRL, ADDR_BAND, ADDR_DAC_HI: restart_write = we;
      ADDR_N:                            restart_write = we && n_valid;
      default:                           restart_write = 1'b0;
    endcase
  end

  assign events_clear = (we && addr == ADDR_EVENTS) ? wdata[3:0] : 4'd0;

  // WRITE PORT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_mode  <= 1'b0;
      ldo_on      <= 1'b1;
      div_n       <= 5'd16;
      band_preset <= 5'd16;
      dac_staged  <= 8'd0;
      dac_preset  <= DAC_RESET;
      gain        <= 3'd4;
      acq_gain    <= 4'd8;
      n_error     <= 1'b0;
      restart     <= 1'b0;
      events      <= 4'd0;
    end else begin
      restart <= restart_write;
      events  <= (events & ~events_clear) | event_set;
      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            track_mode <= wdata[0];
            ldo_on     <= wdata[1];
          end
          ADDR_N:
            if (n_valid) div_n <= wdata[4:0];
            else         n_error <= 1'b1;
          ADDR_BAND:   band_preset <= wdata[4:0];
          ADDR_DAC_LO: dac_staged <= wdata;
          ADDR_DAC_HI: dac_preset <= {wdata[1:0], dac_staged};
          ADDR_GAIN: begin
            gain     <= wdata[2:0];
            acq_gain <= wdata[7:4];
          end
          ADDR_STATUS: if (wdata[2]) n_error <= 1'b0;
          default: ;
        endcase
      end
    end
  end

  // READ PORT
  logic [1:0] preset_high;
  logic [7:0] dac_low;
  logic [1:0] dac_high;
  logic [7:0] count_low;
  logic [1:0] count_high;

  assign preset_high = dac_preset[9:8];
  assign dac_low     = dac[7:0];
  assign dac_high    = dac[9:8];
  assign count_low   = count[7:0];
  assign count_high  = count[9:8];

  always_comb begin
    case (addr)
      ADDR_CTRL:     rdata = {6'd0, ldo_on, track_mode};
      ADDR_N:        rdata = {3'd0, div_n};
      ADDR_BAND:     rdata = {3'd0, band_preset};
      ADDR_DAC_LO:   rdata = dac_staged;
      ADDR_DAC_HI:   rdata = {6'd0, preset_high};
      ADDR_GAIN:     rdata = {acq_gain, 1'b0, gain};
      ADDR_STATUS:   rdata = {lock, cal_fail, running, realigned, acq_failed, n_error, reversal_seen, gear};
      ADDR_DACR_LO:  rdata = dac_low;
      ADDR_DACR_HI:  rdata = {6'd0, dac_high};
      ADDR_SLIPS:    rdata = slips;
      ADDR_SEQ:      rdata = {band, state};
      ADDR_EVENTS:   rdata = {4'd0, events};
      ADDR_COUNT_LO: rdata = count_low;
      ADDR_COUNT_HI: rdata = {6'd0, count_high};
      default:       rdata = 8'd0;
    endcase
  end

endmodule
