// Reset test of the oshen-tick logic: every output bit known after reset, under each input pattern.
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       we;
  logic [7:0] rdata;
  logic       lock;
  logic       cal_fail;
  logic       early;
  logic       valid;
  logic       div4 = 1'b0;
  logic [4:0] band;
  logic [9:0] dac;
  logic       inj_en;
  logic [4:0] div_n;
  logic       align_req;
  logic       ldo_en;

  oshen_tick_logic dut (.*);

  always #10 clk = ~clk;

  // div4 runs at 200 MHz or stays at its pattern level
  bit div4_running = 1'b0;

  initial forever begin
    #2.5;
    if (div4_running) div4 = ~div4;
  end

  // BIT CHECKS
  // Every output bit is compared with X and Z on its own, because $isunknown of a
  // concatenation gives wrong answers in Icarus 13.
  int checked = 0;
  int unknown = 0;

  task automatic check_bits(input logic [9:0] value, input int width);
    for (int k = 0; k < width; k++) begin
      checked++;
      if (value[k] === 1'bx || value[k] === 1'bz) unknown++;
    end
  endtask

  task automatic check_outputs();
    check_bits(10'(rdata), 8);
    check_bits(10'(lock), 1);
    check_bits(10'(cal_fail), 1);
    check_bits(10'(band), 5);
    check_bits(dac, 10);
    check_bits(10'(inj_en), 1);
    check_bits(10'(div_n), 5);
    check_bits(10'(align_req), 1);
    check_bits(10'(ldo_en), 1);
  endtask

  // Every register read back, with writes off
  task automatic check_reads();
    logic [3:0] held_addr;
    logic       held_we;
    held_addr = addr;
    held_we   = we;
    we = 1'b0;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1;
      check_bits(10'(rdata), 8);
    end
    addr = held_addr;
    we   = held_we;
  endtask

  // PATTERNS
  // Inputs are held through reset and after it, except during the register reads.
  localparam int PATTERNS = 12;

  task automatic set_inputs(input logic [3:0] a, input logic [7:0] w, input logic write, input logic e,
                            input logic v, input logic d, input bit running);
    addr         = a;
    wdata        = w;
    we           = write;
    early        = e;
    valid        = v;
    div4         = d;
    div4_running = running;
  endtask

  task automatic apply(input int index);
    case (index)
      0:  set_inputs(4'h0, 8'h00, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);   // every input at 0, div4 stopped
      1:  set_inputs(4'hF, 8'hFF, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0);   // every input at 1, div4 stopped
      2:  set_inputs(4'h0, 8'h00, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1);   // every input at 0, div4 running
      3:  set_inputs(4'hF, 8'hFF, 1'b1, 1'b1, 1'b1, 1'b1, 1'b1);   // every input at 1, div4 running
      4:  set_inputs(4'h5, 8'h55, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
      5:  set_inputs(4'hA, 8'hAA, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0);
      6:  set_inputs(4'h5, 8'h55, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1);
      7:  set_inputs(4'hA, 8'hAA, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1);
      8:  set_inputs(4'h0, 8'h00, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1);   // CTRL = 0 written every cycle
      9:  set_inputs(4'h0, 8'h03, 1'b1, 1'b1, 1'b1, 1'b1, 1'b0);   // CTRL = 3 written every cycle
      10: set_inputs(4'h1, 8'h0C, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1);   // N = 12 written every cycle
      default: set_inputs(4'h4, 8'h03, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1);  // DAC_HI written every cycle
    endcase
  endtask

  function automatic string pattern_name();
    return $sformatf("addr %h wdata %h we %b early %b valid %b div4 %b running %b",
                     addr, wdata, we, early, valid, div4, div4_running);
  endfunction

  // STIMULUS
  initial begin
    int before_checked;
    int before_unknown;
    rst_n = 1'bx;
    for (int p = 0; p < PATTERNS; p++) begin
      @(negedge clk);
      apply(p);
      before_checked = checked;
      before_unknown = unknown;

      // Reset asserted between clock edges, and held for three cycles
      #3;
      rst_n = 1'b0;
      #1;
      check_outputs();
      repeat (3) @(negedge clk);
      check_outputs();

      // Release, then the two edges of the synchroniser and two more
      rst_n = 1'b1;
      repeat (4) @(negedge clk);
      #1;
      check_outputs();
      check_reads();
      repeat (40) @(negedge clk);
      #1;
      check_outputs();
      check_reads();

      $display("pattern %0d checked %0d unknown %0d (%s)", p, checked - before_checked,
               unknown - before_unknown, pattern_name());
    end
    $display("patterns %0d", PATTERNS);
    $display("outputs_checked %0d", checked);
    $display("unknown_outputs %0d", unknown);
    $finish;
  end

endmodule
