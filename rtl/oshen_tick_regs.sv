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

  output logic       track_mode,
  output logic       ldo_on,
  output logic [4:0] div_n,
  output logic [4:0] band,
  output logic [9:0] dac_preset,
  output logic [2:0] gain,
  output logic       restart,    // one cycle, after the registers hold the new values

  input  logic       running,
  input  logic       gear,
  input  logic       reversal_seen,
  input  logic       realigned,
  input  logic       acq_fail,
  input  logic       lock,
  input  logic [9:0] dac,
  input  logic [7:0] slips
);

  // ADDRESS MAP
  localparam logic [3:0] ADDR_CTRL    = 4'h0;
  localparam logic [3:0] ADDR_N       = 4'h1;
  localparam logic [3:0] ADDR_BAND    = 4'h2;
  localparam logic [3:0] ADDR_DAC_LO  = 4'h3;
  localparam logic [3:0] ADDR_DAC_HI  = 4'h4;
  localparam logic [3:0] ADDR_GAIN    = 4'h5;
  localparam logic [3:0] ADDR_STATUS  = 4'h6;
  localparam logic [3:0] ADDR_DACR_LO = 4'h7;
  localparam logic [3:0] ADDR_DACR_HI = 4'h8;
  localparam logic [3:0] ADDR_SLIPS   = 4'h9;

  localparam logic [4:0] N_MIN = 5'd12;
  localparam logic [4:0] N_MAX = 5'd16;

  logic n_error;
  logic n_valid;
  logic restart_write;

  assign n_valid = wdata[7:5] == 3'b000 && wdata[4:0] >= N_MIN && wdata[4:0] <= N_MAX;

  // Writes of N, band, DAC and start state restart the loop
  always_comb begin
    case (addr)
      ADDR_CTRL, ADDR_BAND, ADDR_DAC_LO, ADDR_DAC_HI: restart_write = we;
      ADDR_N:                                        restart_write = we && n_valid;
      default:                                       restart_write = 1'b0;
    endcase
  end

  // WRITE PORT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_mode <= 1'b0;
      ldo_on     <= 1'b1;
      div_n      <= 5'd16;
      band       <= 5'd16;
      dac_preset <= DAC_RESET;
      gain       <= 3'd4;
      n_error    <= 1'b0;
      restart    <= 1'b0;
    end else begin
      restart <= restart_write;
      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            track_mode <= wdata[0];
            ldo_on     <= wdata[1];
          end
          ADDR_N:
            if (n_valid) div_n <= wdata[4:0];
            else         n_error <= 1'b1;
          ADDR_BAND:   band <= wdata[4:0];
          ADDR_DAC_LO: dac_preset[7:0] <= wdata;
          ADDR_DAC_HI: dac_preset[9:8] <= wdata[1:0];
          ADDR_GAIN:   gain <= wdata[2:0];
          ADDR_STATUS: if (wdata[2]) n_error <= 1'b0;
          default: ;
        endcase
      end
    end
  end

  // READ PORT
  logic [7:0] preset_low;
  logic [1:0] preset_high;
  logic [7:0] dac_low;
  logic [1:0] dac_high;

  assign preset_low  = dac_preset[7:0];
  assign preset_high = dac_preset[9:8];
  assign dac_low     = dac[7:0];
  assign dac_high    = dac[9:8];

  always_comb begin
    case (addr)
      ADDR_CTRL:    rdata = {6'd0, ldo_on, track_mode};
      ADDR_N:       rdata = {3'd0, div_n};
      ADDR_BAND:    rdata = {3'd0, band};
      ADDR_DAC_LO:  rdata = preset_low;
      ADDR_DAC_HI:  rdata = {6'd0, preset_high};
      ADDR_GAIN:    rdata = {5'd0, gain};
      ADDR_STATUS:  rdata = {lock, 1'b0, running, realigned, acq_fail, n_error, reversal_seen, gear};
      ADDR_DACR_LO: rdata = dac_low;
      ADDR_DACR_HI: rdata = {6'd0, dac_high};
      ADDR_SLIPS:   rdata = slips;
      default:      rdata = 8'd0;
    endcase
  end

endmodule
