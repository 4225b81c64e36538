// Random and scripted stimulus of the oshen-tick logic, dumped per reference edge for the Python twin.
`timescale 1ns / 1ps

module twin_agreement_tb;

  parameter int PULL_IN_WAIT  = 12;
  parameter int REG_WAIT      = 50;
  parameter int BAND_SETTLE   = 4;
  parameter int FINE_SETTLE   = 5;
  parameter int COUNT_TIMEOUT = 6;
  parameter int LOCK_WINDOW   = 128;
  parameter int END_LIMIT     = 64;
  parameter int FINE_OFFSET   = 0;
  parameter int ACQ_REVERSALS = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  oshen_tick_logic #(
    .PULL_IN_WAIT  (PULL_IN_WAIT),
    .REG_WAIT      (REG_WAIT),
    .BAND_SETTLE   (BAND_SETTLE),
    .FINE_SETTLE   (FINE_SETTLE),
    .COUNT_TIMEOUT (COUNT_TIMEOUT),
    .LOCK_WINDOW   (LOCK_WINDOW),
    .END_LIMIT     (END_LIMIT),
    .FINE_OFFSET   (FINE_OFFSET),
    .ACQ_REVERSALS (ACQ_REVERSALS)
  ) dut (.*);

  int    seed = 1;
  int    cycles = 20000;
  string dump = "twin_agreement.txt";
  int    file;

  // REFERENCE
  // The clock stops only while it is low, so a stop never shortens a high phase.
  bit ref_stopped = 1'b0;

  initial forever begin
    #10;
    if (!ref_stopped || clk) clk = ~clk;
  end

  // RING
  // div4 follows the band and the code with the scale of a process corner. Its null for the
  // detector model is where the ring runs at N times 50 MHz.
  real scale = 1.0;
  bit  div4_stopped = 1'b0;
  real ring_hz;
  real half_ns;

  function automatic real ring_frequency(input int band_now, input int code);
    return scale * (400.0e6 + 25.0e6 * band_now + 0.05e6 * code);
  endfunction

  function automatic real null_code(input int band_now);
    return (50.0e6 * int'(div_n) / scale - 400.0e6 - 25.0e6 * band_now) / 0.05e6;
  endfunction

  initial forever begin
    if (div4_stopped) begin
      #1;
    end else begin
      ring_hz = ring_frequency(int'(band), int'(dac));
      half_ns = 2.0e9 / ring_hz;
      #(half_ns);
      div4 = ~div4;
    end
  end

  // DETECTOR MODEL
  real phase = 0.0;
  real pull = 0.3;
  int  slip_cycles = 0;
  int  forced_early = -1;          // 0 or 1 forces the sign, -1 follows the phase
  int  flip_permille = 0;

  always @(posedge clk) begin
    #3;
    if (inj_en) phase = (1.0 - pull) * phase + (real'(int'(dac)) - null_code(int'(band)));
    else        phase = 0.0;
    early = phase > 0.0;
    if (forced_early >= 0) early = forced_early[0];
    if ($urandom % 1000 < flip_permille) early = ~early;
    valid = inj_en;
    if (slip_cycles > 0) begin
      valid = 1'b0;
      slip_cycles--;
    end
  end

  // DUMP
  // Inputs and crossings are read in the active region of the rising edge, before the flops
  // update, and the outputs after the following falling edge.
  int edges = 0;

  initial begin
    int sampled [0:8];
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 20000;
    if (!$value$plusargs("dump=%s", dump)) dump = "twin_agreement.txt";
    void'($urandom(seed));
    file = $fopen(dump, "w");
    if (file == 0) $fatal(1, "cannot open %s", dump);
    $fdisplay(file, "rst_n we addr wdata early valid count_ready count ref_missing_sync band dac inj_en align_req gate lock_flag cal_fail ldo_en div_n state gear acc slips rdata trial lock ref_missing");
    forever begin
      @(posedge clk);
      sampled[0] = rst_n;
      sampled[1] = we;
      sampled[2] = addr;
      sampled[3] = wdata;
      sampled[4] = early;
      sampled[5] = valid;
      sampled[6] = dut.count_ready;
      sampled[7] = dut.count_value;
      sampled[8] = dut.ref_missing_sync;
      @(negedge clk);
      #0.1;
      $fdisplay(file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                sampled[0], sampled[1], sampled[2], sampled[3], sampled[4], sampled[5], sampled[6], sampled[7],
                sampled[8], band, dac, inj_en, align_req, dut.gate, dut.lock_flag, cal_fail, ldo_en, div_n,
                dut.state, dut.gear, dut.track.acc, dut.slips, rdata, dut.seq.trial, lock, dut.ref_missing);
      edges++;
    end
  end

  // BUS
  task automatic bus_write(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    #2;
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge clk);
    #2;
    we    = 1'b0;
  endtask

  task automatic write_preset(input int code);
    bus_write(4'h3, 8'(code));
    bus_write(4'h4, 8'(code >> 8));
  endtask

  // Reads of a random address every cycle, and now and then a random write
  int write_permille = 0;

  initial forever begin
    @(negedge clk);
    #1;
    if (!we) addr = 4'($urandom);
    if ($urandom % 1000 < write_permille) begin
      case ($urandom % 8)
        0: bus_write(4'h0, 8'($urandom % 4));
        1: bus_write(4'h1, 8'(11 + $urandom % 7));
        2: bus_write(4'h2, 8'($urandom));
        3: bus_write(4'h3, 8'($urandom));
        4: bus_write(4'h4, 8'($urandom));
        5: bus_write(4'h5, 8'($urandom));
        6: bus_write(4'h6, 8'($urandom));
        default: bus_write(4'hB, 8'($urandom));
      endcase
    end
  end

  // EPISODES
  task automatic reset_pulse();
    @(negedge clk);
    #4;
    rst_n = 1'b0;
    repeat (1 + $urandom % 3) @(negedge clk);
    #4;
    rst_n = 1'b1;
  endtask

  task automatic run_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic calm();
    slip_cycles    = 0;
    forced_early   = -1;
    flip_permille  = 0;
    write_permille = 0;
    div4_stopped   = 1'b0;
    scale          = 1.0;
  endtask

  task automatic episode(input int kind);
    int band_null;
    calm();
    case (kind)
      // power-up to lock on the sequencer path, then a slip burst
      0: begin
        reset_pulse();
        run_cycles(800 + 12 * LOCK_WINDOW);
        slip_cycles = 1 + $urandom % 3;
        run_cycles(600 + 4 * LOCK_WINDOW);
      end
      // the preset path near the null, then a drive to a DAC end
      1: begin
        band_null = int'((50.0 * int'(div_n) - 425.6) / 25.0);
        bus_write(4'h2, 8'(band_null));
        write_preset(int'(null_code(band_null)) + int'($urandom % 9) - 4);
        bus_write(4'h0, 8'd3);
        run_cycles(300 + 4 * LOCK_WINDOW);
        bus_write(4'h5, 8'h67);
        forced_early = $urandom % 2;
        run_cycles(1500 + 2 * END_LIMIT);
      end
      // a ring that misses the target at both DAC ends
      2: begin
        scale = ($urandom % 2) ? 0.45 : 3.0;
        reset_pulse();
        run_cycles(900);
      end
      // div4 stopped through the search
      3: begin
        div4_stopped = 1'b1;
        bus_write(4'h0, 8'd2);
        run_cycles(700);
      end
      // the reference stops after lock
      4: begin
        bus_write(4'h0, 8'd2);
        run_cycles(800 + 12 * LOCK_WINDOW);
        @(negedge clk);
        ref_stopped = 1'b1;
        #(200 + $urandom % 2000);
        ref_stopped = 1'b0;
        run_cycles(300);
      end
      // random writes and detector noise on whatever is running
      5: begin
        write_permille = 20;
        flip_permille  = 100;
        run_cycles(1500);
      end
      // acquisition that never reverses, on the preset path
      6: begin
        bus_write(4'h5, 8'h64);
        write_preset(100 + $urandom % 800);
        bus_write(4'h0, 8'd3);
        forced_early = $urandom % 2;
        run_cycles(2 * (PULL_IN_WAIT + 2 * 200 + 10) + 50);
      end
      // ring regulator off and on, and an N write while running
      default: begin
        bus_write(4'h0, 8'd0);
        run_cycles(20 + $urandom % 40);
        bus_write(4'h1, 8'(12 + $urandom % 5));
        bus_write(4'h0, 8'd2);
        run_cycles(1200);
      end
    endcase
  endtask

  initial begin
    #1;
    run_cycles(3);
    rst_n = 1'b1;
    episode(0);
    while (edges < cycles) episode($urandom % 8);
    $fclose(file);
    $display("twin agreement: %0d edges", edges);
    $finish;
  end

endmodule
