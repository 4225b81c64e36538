// Wrapper that runs the oshen-tick logic inside ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim maps a vector MSB first, so the nodes of the instance follow the
// concatenations below from left to right. ivlng hangs on a vector wider than
// 32 bits, so neither vector may grow past 32. rdata stays inside, because no
// deck reads the bus.
//   logic_in  [17:0] = {clk, rst_n, we, addr[3:0], wdata[7:0], early, valid, div4}
//   logic_out [24:0] = {band[4:0], dac[9:0], inj_en, div_n[4:0], align_req,
//                       ldo_en, lock, cal_fail}
module oshen_tick_cosim (
  input  logic [17:0] logic_in,
  output logic [24:0] logic_out
);

  logic       clk;
  logic       rst_n;
  logic       we;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       early;
  logic       valid;
  logic       div4;
  logic [7:0] rdata;
  logic       lock;
  logic       cal_fail;
  logic [4:0] band;
  logic [9:0] dac;
  logic       inj_en;
  logic [4:0] div_n;
  logic       align_req;
  logic       ldo_en;

  assign {clk, rst_n, we, addr, wdata, early, valid, div4} = logic_in;

  oshen_tick_logic core (
    .clk       (clk),
    .rst_n     (rst_n),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (rdata),
    .lock      (lock),
    .cal_fail  (cal_fail),
    .early     (early),
    .valid     (valid),
    .div4      (div4),
    .band      (band),
    .dac       (dac),
    .inj_en    (inj_en),
    .div_n     (div_n),
    .align_req (align_req),
    .ldo_en    (ldo_en)
  );

  assign logic_out = {band, dac, inj_en, div_n, align_req, ldo_en, lock, cal_fail};

endmodule
