// div4 at a fixed period and phase under the oshen-tick logic, with every clock edge dumped for the counter model.
`timescale 1ns / 1ps

module counter_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       lock;
  logic       cal_fail;
  logic       early = 1'b0;
  logic       valid = 1'b0;
  logic       div4 = 1'b0;
  logic [4:0] band;
  logic [9:0] dac;
  logic       inj_en;
  logic [4:0] div_n;
  logic       align_req;
  logic       ldo_en;

  oshen_tick_logic dut (.*);

  int    half_ps = 2500;
  int    phase_ps = 0;
  int    cycles = 700;
  string dump = "counter.txt";
  int    file;

  always #10 clk = ~clk;

  initial begin
    if (!$value$plusargs("half_ps=%d", half_ps)) half_ps = 2500;
    if (!$value$plusargs("phase_ps=%d", phase_ps)) phase_ps = 0;
    #(real'(phase_ps) / 1000.0);
    forever begin
      #(real'(half_ps) / 1000.0);
      div4 = ~div4;
    end
  end

  // Times in ps. Crossing signals are read in the active region of the edge, before the flops update.
  always @(posedge div4) $fdisplay(file, "D %0d", longint'($realtime * 1000.0 + 0.5));
  always @(posedge clk) $fdisplay(file, "R %0d %0d %0d %0d", longint'($realtime * 1000.0 + 0.5), dut.gate,
                                  dut.count_ready, dut.count_value);

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 700;
    if (!$value$plusargs("dump=%s", dump)) dump = "counter.txt";
    file = $fopen(dump, "w");
    if (file == 0) $fatal(1, "cannot open %s", dump);
    rst_n = 1'b0;
    #1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (cycles) @(negedge clk);
    $fclose(file);
    $display("counter dump done");
    $finish;
  end

endmodule
