// Self-checking Icarus testbench of the oshen-tick logic around a behavioural ring.
`timescale 1ns / 1ps

module oshen_tick_logic_tb;

  localparam real CLK_PERIOD   = 20.0;
  localparam int  PULL_IN_WAIT = 30;
  localparam int  ALIGN_PULSE  = 8;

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
  localparam logic [3:0] ADDR_SEQ     = 4'hA;
  localparam logic [3:0] ADDR_EVENTS  = 4'hB;
  localparam logic [3:0] ADDR_COUNT_LO = 4'hC;
  localparam logic [3:0] ADDR_COUNT_HI = 4'hD;

  localparam int STATE_WAIT  = 1;
  localparam int STATE_BAND  = 2;
  localparam int STATE_FINE  = 3;
  localparam int STATE_TRACK = 4;
  localparam int STATE_FAIL  = 5;

  localparam int STATUS_GEAR     = 0;
  localparam int STATUS_REVERSAL = 1;
  localparam int STATUS_N_ERROR  = 2;
  localparam int STATUS_ACQ_FAIL = 3;
  localparam int STATUS_REALIGN  = 4;
  localparam int STATUS_RUNNING  = 5;
  localparam int STATUS_CAL_FAIL = 6;
  localparam int STATUS_LOCK     = 7;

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

  int passed = 0;
  int failed = 0;

  // The directed cases judge the acquisition gear on a single held reversal. The default of two is
  // checked edge by edge against the twin (twin agreement and the logic bench) and by the twin's tests.
  oshen_tick_logic #(.PULL_IN_WAIT(PULL_IN_WAIT), .ACQ_REVERSALS(1)) dut (.*);

  // Same bus and detector, no pull-in wait, to show the alignment holdoff alone
  logic [7:0] short_rdata;
  logic       short_lock;
  logic       short_cal_fail;
  logic [4:0] short_band;
  logic [9:0] short_dac;
  logic       short_inj_en;
  logic [4:0] short_div_n;
  logic       short_align_req;
  logic       short_ldo_en;

  oshen_tick_logic #(.PULL_IN_WAIT(0), .ACQ_REVERSALS(1)) dut_short (
    .clk       (clk),
    .rst_n     (rst_n),
    .addr      (addr),
    .wdata     (wdata),
    .we        (we),
    .rdata     (short_rdata),
    .lock      (short_lock),
    .cal_fail  (short_cal_fail),
    .early     (early),
    .valid     (valid),
    .div4      (div4),
    .band      (short_band),
    .dac       (short_dac),
    .inj_en    (short_inj_en),
    .div_n     (short_div_n),
    .align_req (short_align_req),
    .ldo_en    (short_ldo_en)
  );

  // The reference stops only while it is low
  bit ref_stopped = 1'b0;

  initial forever begin
    #(CLK_PERIOD / 2);
    if (!ref_stopped || clk) clk = ~clk;
  end

  // DIV4 TABLE
  // Every period of the band search divides 320 ns and both periods of the fine counts divide
  // 2240 ns, so each count window holds an exact number of div4 periods whatever their phase,
  // and every count below is known. At N = 16 the search counts 160, 100 and 128 (normalised)
  // at bands 16, 8 and 12, then 128 and 160 at bands 14 and 15. Bands 12 and 14 tie at the
  // target, and the higher band 14 is kept without a recount. The fine counts over 112 cycles
  // are 400 at code 0 and 560 at 1023, so the code is round(48 x 1023 / 160) = 307.
  bit div4_stopped = 1'b0;

  function automatic int div4_period_ps(input int band_now, input int code);
    if (code == 0)     return 5600;
    if (code == 1023)  return 4000;
    if (band_now < 12) return 6400;
    if (band_now < 15) return 5000;
    return 4000;
  endfunction

  initial forever begin
    if (div4_stopped) begin
      #1;
    end else begin
      #(real'(div4_period_ps(int'(band), int'(dac))) / 2000.0);
      div4 = ~div4;
    end
  end

  // RING MODEL
  // Each pulse removes PULL of the phase error and the code's distance from the null
  // adds to it every cycle, so the sign of the phase lags the code by about three
  // cycles. early and valid change 3 ns after each edge and hold until the next, as
  // the detector holds its decision from one strobe to the next.
  localparam real PULL = 0.3;

  // FINAL GEAR BY BAND
  // The logic's table written out again: the step at GAIN = 4 for each band, in accumulator units
  int band_steps [32] = '{17, 18, 20, 20, 22, 19, 20, 19, 18, 19, 19, 20, 21, 21, 23, 23,
                        17, 17, 18, 19, 19, 20, 21, 21, 21, 22, 23, 23, 24, 24, 25, 25};

  function automatic int final_step_ref(input int gain_now, input int band_now);
    int scaled;
    scaled = (band_steps[band_now] << gain_now) >> 4;
    return scaled < 1 ? 1 : scaled;
  endfunction

  int    null_code = 500;
  real   phase = 0.0;
  int    slip_cycles = 0;         // next cycles with valid forced low
  int    slip_edges = 0;          // edges at which the logic took a slip
  string pattern = "";            // forced cycles: L late, E early, S slip
  int    pattern_next = 0;
  bit    forced_now = 1'b0;
  int    forced_sampled = 0;      // forced cycles the logic has sampled

  always @(posedge clk) begin
    if (forced_now) forced_sampled++;
    #3;
    if (inj_en) phase = (1.0 - PULL) * phase + real'(int'(dac) - null_code);
    else        phase = 0.0;
    early = phase > 0.0;
    valid = inj_en;
    if (slip_cycles > 0) begin
      valid = 1'b0;
      early = ~early;
      slip_cycles--;
    end
    forced_now = 1'b0;
    if (pattern_next < pattern.len()) begin
      forced_now = 1'b1;
      case (pattern[pattern_next])
        "L": early = 1'b0;
        "E": early = 1'b1;
        "S": begin
          valid = 1'b0;
          early = ~early;
        end
        default: ;
      endcase
      pattern_next++;
    end
  end

  always @(posedge clk) if (dut.track.slip === 1'b1) slip_edges++;

  // Window position of the last slip taken in the final gear
  int final_slip_window = -1;

  always @(posedge clk) if (dut.track.slip === 1'b1 && dut.track.gear === 1'b1) final_slip_window = int'(dut.seq.window);

  // MONITORS
  int   pulses = 0;               // rising edges with inj_en high since the last entry
  int   align_cycles = 0;
  int   align_pulse = -1;
  int   unknown_samples = 0;
  int   samples = 0;
  int   inj_en_moves_high_clk = 0;
  bit   reset_done = 1'b0;

  always @(posedge clk) begin
    if (dut.track_load) pulses <= 0;
    else if (inj_en)    pulses <= pulses + 1;
  end

  always @(negedge clk) begin
    if (align_req) begin
      align_cycles++;
      align_pulse = pulses;
    end
    // $isunknown of a concatenation gives wrong answers in Icarus 13, so an unknown bit is found
    // by the reduction XOR, which is X when any bit is X or Z.
    if (reset_done) begin
      samples++;
      if ((^{rdata, lock, cal_fail, band, dac, inj_en, div_n, align_req, ldo_en}) === 1'bx)
        unknown_samples++;
    end
  end

  always @(inj_en) begin
    if (reset_done && clk !== 1'b0) inj_en_moves_high_clk++;
  end

  // Band and code of each count window, restarts, DAC changes and rising edges
  int         windows = 0;
  int         window_band [0:15];
  int         window_code [0:15];
  int         restarts = 0;
  int         edge_count = 0;
  bit         watch_dac = 1'b0;
  int         dac_changes = 0;
  logic [9:0] dac_seen;

  always @(posedge dut.gate) begin
    if (windows < 16) begin
      window_band[windows] = int'(band);
      window_code[windows] = int'(dac);
    end
    windows++;
  end

  always @(posedge clk) begin
    edge_count++;
    if (dut.restart) restarts++;
  end

  always @(negedge clk) begin
    if (watch_dac && dac !== dac_seen) dac_changes++;
    dac_seen = dac;
  end

  // REFERENCE INTEGRATOR
  // Rules of the integrator written out again per edge, and compared with the
  // accumulator, gear and slip count at every falling edge in TRACK.
  int ref_acc;
  bit ref_gear;
  bit ref_have;
  bit ref_run;
  bit ref_open;                   // reversal candidate
  int ref_mark;
  int ref_held;
  int ref_slips;
  int ref_holdoff;
  int ref_acc_misses = 0;
  int ref_gear_misses = 0;
  int ref_slip_misses = 0;
  int ref_edges = 0;

  always @(posedge clk) begin
    int step;
    int from;
    if (dut.track_load) begin
      ref_acc     = int'(dut.dac_load) * 128 + 64;
      ref_gear    = 1'b0;
      ref_have    = 1'b0;
      ref_open    = 1'b0;
      ref_held    = 0;
      ref_slips   = 0;
      ref_holdoff = 0;
    end else if (inj_en) begin
      // No decision at the two edges after an align request
      if (align_req) begin
        ref_holdoff = 1;
        ref_have    = 1'b0;
        ref_open    = 1'b0;
      end else if (ref_holdoff > 0) begin
        ref_holdoff--;
      end else if (pulses > PULL_IN_WAIT && pulses >= ALIGN_PULSE) begin
        if (valid) begin
          step = ref_gear ? final_step_ref(int'(dut.gain), int'(band)) : (1 << dut.acq_gain);
          from = ref_acc;
          ref_acc = early ? ref_acc - step : ref_acc + step;
          if (ref_acc < 0) ref_acc = 0;
          if (ref_acc > 17'h1FFFF) ref_acc = 17'h1FFFF;
          if (!ref_gear) begin
            if (!ref_have) begin
              ref_have = 1'b1;
              ref_run  = early;
            end else if (ref_open) begin
              ref_held++;
              if (ref_run ? ref_acc < ref_mark : ref_acc > ref_mark) ref_open = 1'b0;
              else if (ref_held == 4) ref_gear = 1'b1;
            end else if (early != ref_run) begin
              ref_open = 1'b1;
              ref_mark = from;
              ref_held = 1;
            end
          end
        end else begin
          if (ref_slips < 255) ref_slips++;
          ref_have = 1'b0;
          ref_open = 1'b0;
        end
      end
    end
  end

  always @(negedge clk) begin
    if (inj_en && dut.regs.running && !dut.track_load) begin
      ref_edges++;
      if (int'(dut.track.acc) != ref_acc) ref_acc_misses++;
      if (dut.track.gear !== ref_gear) ref_gear_misses++;
      if (int'(dut.track.slips) != ref_slips) ref_slip_misses++;
    end
  end

  // HELPERS
  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  task automatic bus_write(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge clk);
    we    = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk);
    addr = address;
    #1;
    value = rdata;
  endtask

  // Reads without waiting for an edge
  task automatic bus_peek(input logic [3:0] address, output logic [7:0] value);
    addr = address;
    #1;
    value = rdata;
  endtask

  task automatic write_dac_preset(input int code);
    bus_write(ADDR_DAC_LO, 8'(code));
    bus_write(ADDR_DAC_HI, 8'(code >> 8));
  endtask

  task automatic clear_align_record();
    align_cycles = 0;
    align_pulse  = -1;
  endtask

  // Waits for the restart that follows a write and returns at the next falling edge
  task automatic wait_restart();
    do @(posedge clk); while (dut.restart !== 1'b1);
    @(negedge clk);
    #1;
  endtask

  // Returns at an edge that takes a decision, before the flops update
  task automatic wait_decision_edge();
    do @(posedge clk); while (dut.track.decide !== 1'b1);
  endtask

  // Waits for n decisions, a decision being an edge that moves the accumulator
  // or holds it at a DAC end.
  task automatic wait_decisions(input int count);
    repeat (count) wait_decision_edge();
    @(negedge clk);
  endtask

  // Returns at the falling edge after the last pulse of the wait, two edges before the first decision
  task automatic wait_first_decision();
    do @(negedge clk); while (pulses < PULL_IN_WAIT);
  endtask

  // Forces the detector from the next edge on, so the logic samples the pattern from the edge after
  task automatic play(input string cycles);
    pattern        = cycles;
    pattern_next   = 0;
    forced_sampled = 0;
  endtask

  // Returns at the falling edge after the logic has sampled that many forced cycles
  task automatic wait_played(input int count);
    do @(negedge clk); while (forced_sampled < count);
  endtask

  // ACQUISITION TRACE
  int acquire_down_steps;
  int acquire_other_steps;
  int reversal_decisions;
  int reversal_step;
  int final_steps_ok;
  int table_misses;
  int table_gains [4] = '{0, 3, 4, 7};
  int final_steps_bad;
  int first_decision_pulse;
  int moves_in_wait;
  int short_first_decision;
  int short_moves_in_holdoff;
  logic [16:0] acc_before;
  logic [16:0] short_acc_before;

  task automatic trace_acquisition(input int final_decisions);
    bit reversed;
    bit candidate;
    bit in_wait;
    bit at_decision;
    int delta;
    acquire_down_steps   = 0;
    acquire_other_steps  = 0;
    reversal_decisions   = 0;
    reversal_step        = 0;
    final_steps_ok       = 0;
    final_steps_bad      = 0;
    first_decision_pulse = -1;
    moves_in_wait        = 0;
    short_first_decision = -1;
    short_moves_in_holdoff = 0;
    reversed             = 1'b0;
    candidate            = 1'b0;
    at_decision          = 1'b1;

    // Pull-in wait, with the short instance beside it
    in_wait = 1'b1;
    while (in_wait) begin
      acc_before       = dut.track.acc;
      short_acc_before = dut_short.track.acc;
      @(posedge clk);
      if (dut_short.track.decide === 1'b1 && short_first_decision < 0)
        short_first_decision = pulses + 1;
      if (dut.track.decide === 1'b1) begin
        in_wait = 1'b0;
        first_decision_pulse = pulses + 1;
      end else begin
        @(negedge clk);
        if (dut.track.acc !== acc_before) moves_in_wait++;
        if ((pulses == ALIGN_PULSE + 1 || pulses == ALIGN_PULSE + 2) && dut_short.track.acc !== short_acc_before)
          short_moves_in_holdoff++;
      end
    end

    // Acquisition gear
    while (!reversed) begin
      if (!at_decision) wait_decision_edge();
      at_decision = 1'b0;
      acc_before = dut.track.acc;
      @(negedge clk);
      delta = int'(dut.track.acc) - int'(acc_before);
      if (dut.track.gear) begin
        reversed      = 1'b1;
        reversal_step = delta;
        reversal_decisions++;
      end else if (candidate || delta == 64) begin
        candidate = 1'b1;
        reversal_decisions++;
      end else if (delta == -64) begin
        acquire_down_steps++;
      end else begin
        acquire_other_steps++;
      end
    end

    // Final gear
    repeat (final_decisions) begin
      wait_decision_edge();
      acc_before = dut.track.acc;
      @(negedge clk);
      delta = int'(dut.track.acc) - int'(acc_before);
      if ((delta == final_step_ref(int'(dut.gain), int'(band)) || delta == -final_step_ref(int'(dut.gain), int'(band)))
          && dac >= 10'(null_code - 1) && dac <= 10'(null_code + 1))
        final_steps_ok++;
      else
        final_steps_bad++;
    end
  endtask

  // STIMULUS
  logic [7:0] value;
  bit         dac_rose;

  initial begin
    int wait_edges;
    int wait_wrong;
    int guard;
    int restarts_before;
    int gear_at;
    int lock_at;

    // Reset
    repeat (3) @(negedge clk);
    reset_done = 1'b1;
    rst_n = 1'b1;

    // REGULATOR WAIT AND SEARCH FROM RESET
    wait_edges = 0;
    wait_wrong = 0;
    do begin
      @(posedge clk);
      wait_edges++;
      @(negedge clk);
      #1;
      if (dut.state == STATE_WAIT && (ldo_en !== 1'b1 || inj_en !== 1'b0 || band !== 5'd16 || dac !== 10'd512))
        wait_wrong++;
    end while (dut.state == STATE_WAIT && wait_edges < 100);
    bus_peek(ADDR_SEQ, value);
    check(wait_edges == 2 + 50 && wait_wrong == 0 && dut.state == STATE_BAND && band === 5'd16 && dac === 10'd512,
          $sformatf("from reset: regulator on, presets out, 50 cycles of wait after the synchroniser (%0d edges)",
          wait_edges));
    check(value === {5'd16, 3'(STATE_BAND)}, "SEQ reads the band search at band 16");
    guard = 0;
    do begin
      @(negedge clk);
      guard++;
    end while (dut.state != STATE_TRACK && dut.state != STATE_FAIL && guard < 1000);
    #1;
    // counts 400 and 560 at codes 0 and 1023, aim at 448: (448 - 400) x 1023 / 160 = 306.9
    check(dut.state == STATE_TRACK && band === 5'd14 && dac === 10'd307 && inj_en === 1'b1 && cal_fail === 1'b0,
          $sformatf("band search on the div4 table: band 14, fine code 307, tracking (band %0d, code %0d)", band, dac));
    check(windows == 7 && window_band[0] == 16 && window_band[1] == 8 && window_band[2] == 12 && window_band[3] == 14
          && window_band[4] == 15 && window_band[5] == 14 && window_band[6] == 14,
          "bands counted: 16, 8, 12, 14, 15, then 14 twice");
    check(window_code[0] == 512 && window_code[4] == 512 && window_code[5] == 0 && window_code[6] == 1023,
          "code 512 through the band search, 0 and 1023 for the fine counts");
    bus_peek(ADDR_SEQ, value);
    check(value === {5'd14, 3'(STATE_TRACK)}, "SEQ reads tracking at band 14");
    bus_peek(ADDR_COUNT_LO, value);
    check(value === 8'h30, "COUNT_LO holds the last count, 560");
    bus_peek(ADDR_COUNT_HI, value);
    check(value === 8'h02, "COUNT_HI holds the last count, 560");

    // Reset again for the register cases
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    check(ldo_en === 1'b1 && inj_en === 1'b0 && lock === 1'b0 && align_req === 1'b0,
          "reset: ring regulator on, injection, lock and align low");
    check(div_n === 5'd16 && band === 5'd16 && dac === 10'd512, "reset: N 16, band 16, DAC 512");
    bus_read(ADDR_GAIN, value);
    check(value === 8'h84, "reset: GAIN reads 84h, final gear 4 and acquisition 8");
    bus_read(ADDR_CTRL, value);
    check(value === 8'd2 && dut.state == STATE_WAIT, "reset: CTRL reads 2, the sequencer waits for the regulator");
    bus_read(ADDR_STATUS, value);
    check(value === 8'd0, "reset: STATUS reads 0");
    bus_read(ADDR_SLIPS, value);
    check(value === 8'd0, "reset: SLIPS reads 0");
    // The directed cases below step the acquisition gear by half an LSB
    bus_write(ADDR_GAIN, 8'h64);

    // Refused values of N
    bus_write(ADDR_N, 8'd11);
    bus_read(ADDR_N, value);
    check(value === 8'd16 && div_n === 5'd16, "N = 11 refused, N stays 16");
    bus_read(ADDR_STATUS, value);
    check(value[STATUS_N_ERROR] === 1'b1, "N = 11 sets the error bit");
    bus_write(ADDR_STATUS, 8'h04);
    bus_read(ADDR_STATUS, value);
    check(value[STATUS_N_ERROR] === 1'b0, "error bit clears on a write of 1");
    bus_write(ADDR_N, 8'd17);
    bus_read(ADDR_N, value);
    check(value === 8'd16 && div_n === 5'd16, "N = 17 refused, N stays 16");
    bus_read(ADDR_STATUS, value);
    check(value[STATUS_N_ERROR] === 1'b1, "N = 17 sets the error bit");
    bus_write(ADDR_STATUS, 8'h04);
    bus_write(ADDR_N, 8'd12);
    check(div_n === 5'd12, "N = 12 accepted");

    // Torn preset
    @(negedge clk);
    restarts_before = restarts;
    watch_dac = 1'b1;
    dac_changes = 0;
    bus_write(ADDR_DAC_LO, 8'h34);
    repeat (2) @(negedge clk);
    bus_read(ADDR_DAC_LO, value);
    check(value === 8'h34 && dac === 10'd512 && dut.dac_preset === 10'd512 && restarts == restarts_before
          && dac_changes == 0, "DAC_LO alone: staged and read back, no restart, preset and DAC unchanged");
    bus_write(ADDR_DAC_HI, 8'h01);
    repeat (2) @(negedge clk);
    check(dac === 10'h134 && dac_changes == 1 && restarts == restarts_before + 1,
          "DAC_HI commits 134h in one edge and restarts, the DAC never shows a torn code");
    watch_dac = 1'b0;

    // Presets, 4 LSB above the null
    bus_write(ADDR_N, 8'd16);
    bus_write(ADDR_BAND, 8'd9);
    write_dac_preset(null_code + 4);
    bus_write(ADDR_GAIN, 8'h64);
    bus_read(ADDR_STATUS, value);
    check(value[STATUS_N_ERROR] === 1'b0 && div_n === 5'd16 && band === 5'd9,
          "N 16 and band 9 written without error");
    check(dac === 10'(null_code + 4) && ldo_en === 1'b1 && inj_en === 1'b0,
          "WAIT: DAC follows the preset, ring regulator on, injection off");

    // Enter TRACK
    clear_align_record();
    bus_write(ADDR_CTRL, 8'd3);
    wait_restart();
    check(ldo_en === 1'b1, "TRACK: ring regulator on");
    check(inj_en === 1'b1, "TRACK: injection on at the first falling edge");
    trace_acquisition(100);
    check(align_cycles == 1 && align_pulse == 8, $sformatf(
          "align_req high for one cycle after pulse 8 (cycles %0d, pulse %0d)", align_cycles, align_pulse));
    check(first_decision_pulse == PULL_IN_WAIT + 2 && moves_in_wait == 0, $sformatf(
          "pull-in wait: first decision on pulse %0d, none before (pulse %0d, %0d moves)",
          PULL_IN_WAIT + 2, first_decision_pulse, moves_in_wait));
    check(short_first_decision == 11 && short_moves_in_holdoff == 0, $sformatf(
          "no pull-in wait: first decision on pulse 11, two cycles after the align cycle (pulse %0d)",
          short_first_decision));
    check(acquire_down_steps == 11 && acquire_other_steps == 0, $sformatf(
          "acquisition: 11 steps of half an LSB down from 4 LSB above the null (%0d down, %0d other)",
          acquire_down_steps, acquire_other_steps));
    check(reversal_decisions == 4 && reversal_step == 64, $sformatf(
          "held reversal: gear changes on the 4th decision up, which steps half an LSB (%0d decisions, step %0d)",
          reversal_decisions, reversal_step));
    check(final_steps_ok == 100 && final_steps_bad == 0, $sformatf(
          "final gear: 100 steps of band 9's 20 units within 1 LSB of the null (%0d good, %0d bad)",
          final_steps_ok, final_steps_bad));
    bus_read(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && value[STATUS_REVERSAL] === 1'b1 && value[STATUS_RUNNING] === 1'b1
          && value[STATUS_LOCK] === 1'b0, "STATUS: final gear, reversal seen, running, lock low");
    check(align_cycles == 1, "align_req issued once in the whole acquisition");
    bus_read(ADDR_SLIPS, value);
    check(value === 8'd0, "no slip in a clean acquisition");

    // Refused N while running does not restart
    bus_write(ADDR_N, 8'd17);
    repeat (2) @(negedge clk);
    bus_read(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && value[STATUS_N_ERROR] === 1'b1 && div_n === 5'd16,
          "N = 17 while running: refused, error set, no restart");
    bus_write(ADDR_STATUS, 8'h04);

    // Band write while running restarts
    clear_align_record();
    bus_write(ADDR_BAND, 8'd10);
    wait_restart();
    bus_read(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0 && value[STATUS_REVERSAL] === 1'b0 && dac === 10'(null_code + 4)
          && inj_en === 1'b1, "band write while running: acquisition gear, DAC back at the preset");
    trace_acquisition(10);
    check(align_cycles == 1 && align_pulse == 8, $sformatf(
          "after restart align_req again after pulse 8 (cycles %0d, pulse %0d)", align_cycles, align_pulse));
    check(first_decision_pulse == PULL_IN_WAIT + 2 && acquire_down_steps == 11 && reversal_decisions == 4,
          "after restart the same pull-in wait and acquisition path");

    // Short reversals, 20 LSB above the null
    // A pattern starts at the edge after the next one, which samples the
    // detector's output from before the pattern.
    write_dac_preset(null_code + 20);
    wait_restart();
    wait_first_decision();
    wait_decisions(5);
    play("L");
    wait_decisions(1);
    acc_before = dut.track.acc;
    wait_played(1);
    check(int'(dut.track.acc) - int'(acc_before) == 64, "single late decision steps half an LSB up");
    wait_decisions(2);
    check(dut.track.candidate === 1'b0 && dut.track.gear === 1'b0 && int'(dut.track.acc) - int'(acc_before) == -64,
          "single late decision, then two early: back past the mark, candidate ends");
    wait_decisions(4);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_REVERSAL] === 1'b1 && value[STATUS_GEAR] === 1'b0,
          "single reversed decision: reversal seen, gear unchanged");
    play("LLL");
    wait_decisions(1);
    acc_before = dut.track.acc;
    wait_played(3);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0, "three reversed decisions: gear unchanged");
    wait_decisions(1);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && int'(dut.track.acc) - int'(acc_before) == 2 * 64,
          "three late, then early: the early decision is the 4th and stays above the mark, gear changes");

    // Held reversal
    write_dac_preset(null_code + 20);
    wait_restart();
    wait_first_decision();
    wait_decisions(5);
    play("LLLL");
    wait_decisions(1);
    acc_before = dut.track.acc;
    wait_played(3);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0 && int'(dut.track.acc) - int'(acc_before) == 3 * 64,
          "held reversal: three decisions up in the acquisition gear");
    wait_played(4);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && int'(dut.track.acc) - int'(acc_before) == 4 * 64,
          "held reversal: gear changes on the 4th, which steps half an LSB");

    // Alternating after a reversal, back to the mark but not past it
    write_dac_preset(null_code + 20);
    wait_restart();
    wait_first_decision();
    wait_decisions(5);
    play("LELE");
    wait_decisions(1);
    acc_before = dut.track.acc;
    wait_played(3);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0 && dut.track.candidate === 1'b1 && int'(dut.track.acc) - int'(acc_before) == 64,
          "late, early, late after an early run: candidate still open");
    wait_played(4);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && dut.track.acc === acc_before,
          "late, early, late, early: back at the mark on the 4th, gear changes");

    // Past the mark on the third decision, then a new candidate
    write_dac_preset(null_code + 20);
    wait_restart();
    wait_first_decision();
    wait_decisions(5);
    play("LEEELLLL");
    wait_decisions(1);
    acc_before = dut.track.acc;
    wait_played(3);
    check(dut.track.candidate === 1'b0 && int'(dut.track.acc) - int'(acc_before) == -64,
          "late, then early twice: past the mark on the 3rd, candidate ends");
    wait_played(4);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0 && int'(dut.track.acc) - int'(acc_before) == -2 * 64,
          "late, then three early: gear unchanged");
    wait_played(7);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0 && dut.track.candidate === 1'b1,
          "next late decision opens a new candidate, three late keep the acquisition gear");
    wait_played(8);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && int'(dut.track.acc) - int'(acc_before) == 2 * 64,
          "new candidate holds for four decisions up: gear changes");

    // Slips in the acquisition gear
    // A slip asks for a new alignment at once; the two edges after the align cycle take no decision.
    write_dac_preset(null_code + 20);
    wait_restart();
    slip_cycles = PULL_IN_WAIT;
    wait_first_decision();
    bus_peek(ADDR_SLIPS, value);
    check(value === 8'd0, "valid low during the pull-in wait is not a slip");
    wait_decisions(3);
    clear_align_record();
    play("SLLL");
    wait_decisions(1);
    acc_before = dut.track.acc;
    wait_played(3);
    bus_peek(ADDR_SLIPS, value);
    check(value === 8'd1 && dut.track.acc === acc_before && align_cycles == 1,
          $sformatf("a slip is counted and aligns the divider again, and the DAC holds through it and the holdoff (SLIPS %0d, %0d align cycles)",
          value, align_cycles));
    wait_played(4);
    check(int'(dut.track.acc) - int'(acc_before) == (1 << dut.acq_gain),
          "the first decision after the holdoff steps the accumulator");
    play("LLSLLL");
    wait_played(6);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0, "two late, a slip, the holdoff and late: the slip ends the candidate");
    play("ESEELL");
    wait_played(6);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0, "early across a slip and its holdoff, then two late: a new run, no held reversal");
    bus_peek(ADDR_SLIPS, value);
    check(value === 8'd3 && align_cycles == 3, $sformatf("slip count 3 and three alignments (%0d, %0d)", value, align_cycles));

    // Candidate cut by a slip before its fourth decision
    write_dac_preset(null_code + 20);
    wait_restart();
    wait_first_decision();
    wait_decisions(5);
    play("LLLSL");
    wait_played(5);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0 && dut.track.candidate === 1'b0,
          "three late, a slip and one late: the slip ends the candidate, gear unchanged");

    // Slips alone: an alignment after each, the watchdog, saturation and clear
    // With valid held low a slip comes every third edge, after its align cycle's holdoff.
    clear_align_record();
    write_dac_preset(null_code + 20);
    wait_restart();
    slip_cycles = 2000;
    wait_first_decision();
    acc_before = dut.track.acc;
    slip_edges = 0;
    guard = 0;
    do begin
      @(negedge clk);
      guard++;
    end while (slip_edges < 199 && guard < 1000);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_REALIGN] === 1'b0 && align_cycles == 1 + 199,
          $sformatf("199 slips: an alignment after each, watchdog not yet out (%0d align cycles)", align_cycles));
    do @(negedge clk); while (slip_edges < 200);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_REALIGN] === 1'b1, "200 slips count as 200 acquisition cycles: the watchdog's alignment is recorded");
    guard = 0;
    do begin
      @(negedge clk);
      guard++;
    end while (slip_edges < 399 && guard < 1000);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_ACQ_FAIL] === 1'b0, "no failure bit before 200 more slips");
    bus_peek(ADDR_SLIPS, value);
    check(value === 8'hFF && dut.track.acc === acc_before, $sformatf(
          "slip count saturates at 255, DAC never moved (SLIPS %0d)", value));
    do @(negedge clk); while (slip_edges < 400);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_ACQ_FAIL] === 1'b1, "200 more slips: failure bit");
    bus_peek(ADDR_SLIPS, value);
    check(value === 8'd0 && dut.state == STATE_TRACK && cal_fail === 1'b0 && dut.seq.attempts === 1'b1,
          "first failed attempt: tracking enters again from the presets, slip count cleared");
    slip_cycles = 0;
    bus_write(ADDR_BAND, 8'd10);
    wait_restart();
    bus_read(ADDR_SLIPS, value);
    check(value === 8'd0, "restart clears the slip count");

    // Held reversal completed on the 200th decision
    null_code = 5000;
    clear_align_record();
    write_dac_preset(900);
    wait_restart();
    wait_first_decision();
    wait_decisions(195);
    play("EEEE");
    wait_played(4);
    repeat (3) @(negedge clk);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && value[STATUS_REALIGN] === 1'b0 && align_cycles == 1,
          "held reversal on the 200th decision: final gear, no second alignment");

    // Candidate across the second alignment
    // Decisions 199 and 200 are early, the two cycles after the align request take
    // none, and the next two are early again.
    write_dac_preset(900);
    wait_restart();
    wait_first_decision();
    wait_decisions(197);
    play("EE--EE");
    wait_played(6);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_REALIGN] === 1'b1 && value[STATUS_GEAR] === 1'b0,
          "second alignment ends a candidate: two early before it and two after keep the acquisition gear");

    // Decisions 198 to 200 are early and the first after the holdoff is early again
    write_dac_preset(900);
    wait_restart();
    wait_first_decision();
    wait_decisions(196);
    play("EEE--E");
    wait_played(6);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_REALIGN] === 1'b1 && value[STATUS_GEAR] === 1'b0 && dut.track.candidate === 1'b0,
          "second alignment ends a candidate: three early before it and one after keep the acquisition gear");

    // Upper DAC end with no reversal: second alignment, then the failure bit
    clear_align_record();
    write_dac_preset(1020);
    wait_restart();
    wait_decisions(199);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_REALIGN] === 1'b0 && align_cycles == 1, "no reversal: no second alignment before 200 decisions");
    wait_decisions(1);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_REALIGN] === 1'b1 && align_cycles == 2, $sformatf(
          "no reversal in 200 decisions: second alignment (%0d align cycles)", align_cycles));
    check(dac === 10'd1023 && dut.track.acc === 17'h1FFFF, "DAC saturates at 1023");
    wait_decisions(199);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_ACQ_FAIL] === 1'b0, "no failure bit before 200 more decisions");
    wait_decisions(1);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_ACQ_FAIL] === 1'b1 && align_cycles == 2 && value[STATUS_GEAR] === 1'b0 && dac === 10'd1020,
          "second 200 decisions without reversal: failure bit, tracking enters again from the preset");
    wait_decisions(20);
    check(dac === 10'd1023 && align_cycles == 3, "DAC holds 1023 without wrapping, after a new alignment");
    play("EEEE");
    wait_played(4);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && value[STATUS_ACQ_FAIL] === 1'b1,
          "held reversal at the upper end: final gear, failure bit kept until a restart");
    guard = 0;
    do begin
      @(negedge clk);
      guard++;
    end while (!cal_fail && guard < 200);
    #1;
    bus_peek(ADDR_STATUS, value);
    check(cal_fail === 1'b1 && value[STATUS_CAL_FAIL] === 1'b1 && dut.state == STATE_FAIL && inj_en === 1'b0
          && dac === 10'd512 && lock === 1'b0, "pinned at 1023 in the final gear: second failed attempt raises cal_fail");

    // Lower DAC end
    null_code = -1;
    write_dac_preset(3);
    wait_restart();
    bus_read(ADDR_STATUS, value);
    check(value[STATUS_ACQ_FAIL] === 1'b0 && value[STATUS_REALIGN] === 1'b0 && value[STATUS_CAL_FAIL] === 1'b0
          && cal_fail === 1'b0 && dut.state == STATE_TRACK, "DAC write clears the failure bits and cal_fail");
    dac_rose = 1'b0;
    wait_decisions(1);
    repeat (40) begin
      acc_before = dut.track.acc;
      wait_decisions(1);
      if (dut.track.acc > acc_before) dac_rose = 1'b1;
    end
    check(dac === 10'd0 && dut.track.acc === 17'd0 && !dac_rose, "DAC saturates at 0 without wrapping");
    play("LEEE");
    wait_played(3);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0 && dut.track.candidate === 1'b1 && dut.track.acc === 17'd0,
          "lower DAC end: late, then early held at 0, candidate open at the mark");
    wait_played(4);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && dut.track.acc === 17'd0,
          "lower DAC end: a step that cannot move stays at the mark, gear changes on the 4th");

    // DAC ends after a run towards the middle
    // The first decision after the wait is late from a preset of 0, and early from 1023.
    write_dac_preset(0);
    wait_restart();
    wait_first_decision();
    play("LEEEE");
    wait_played(5);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && dut.track.acc === 17'd0,
          "late from 0, then four early: steps held at 0 stay on the new side, gear changes");
    null_code = 5000;
    write_dac_preset(1023);
    wait_restart();
    wait_first_decision();
    play("ELLLL");
    wait_played(5);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && dut.track.acc === 17'h1FFFF,
          "early from 1023, then four late: steps held at 1FFFFh stay on the new side, gear changes");
    write_dac_preset(1023);
    wait_restart();
    wait_first_decision();
    play("LELLL");
    wait_played(4);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b0 && dut.track.candidate === 1'b1 && dut.track.acc === 17'h1FFFF,
          "upper DAC end: early, then late held at 1FFFFh, candidate open at the mark");
    wait_played(5);
    bus_peek(ADDR_STATUS, value);
    check(value[STATUS_GEAR] === 1'b1 && dut.track.acc === 17'h1FFFF,
          "upper DAC end: a step that cannot move stays at the mark, gear changes on the 4th");

    // Ring regulator off and back, on a clock that keeps running
    null_code = 500;
    write_dac_preset(null_code + 4);
    wait_restart();
    bus_write(ADDR_CTRL, 8'd0);
    wait_restart();
    check(ldo_en === 1'b0 && inj_en === 1'b0 && dut.state == 0, "OFF with CTRL[1] clear: ring regulator and injection off");
    bus_write(ADDR_GAIN, 8'h53);
    bus_read(ADDR_GAIN, value);
    check(value === 8'h53 && ldo_en === 1'b0, "CTRL = 0: registers still written and read on the running clock");
    bus_write(ADDR_GAIN, 8'h64);
    clear_align_record();
    bus_write(ADDR_CTRL, 8'd3);
    check(ldo_en === 1'b1, "CTRL = 3 after 0: ring regulator on");
    wait_restart();
    check(inj_en === 1'b1, "CTRL = 3 after 0: injection on again");
    trace_acquisition(10);
    check(align_cycles == 1 && first_decision_pulse == PULL_IN_WAIT + 2 && final_steps_bad == 0,
          "CTRL = 3 after 0: alignment, pull-in wait and acquisition as from reset");

    // Back to OFF
    bus_write(ADDR_CTRL, 8'd0);
    wait_restart();
    check(ldo_en === 1'b0 && inj_en === 1'b0 && dut.state == 0, "OFF again: ring regulator and injection off");

    // LOCK AND LOSS OF LOCK
    // A slip on the window's last edge but one: the window never ends good, and the attempt ends
    bus_write(ADDR_CTRL, 8'd3);
    wait_restart();
    do @(negedge clk); while (dut.track.gear !== 1'b1);
    repeat (125) @(negedge clk);
    play("S");
    wait_played(1);
    check(lock === 1'b0 && dut.lock_flag === 1'b0 && dut.track.gear === 1'b0 && dut.seq.attempts === 1'b1
          && final_slip_window == 126, $sformatf(
          "slip at edge 127 of the first window: no lock, the attempt ends, tracking enters again (edge %0d)",
          final_slip_window + 1));
    bus_write(ADDR_CTRL, 8'd3);
    wait_restart();
    gear_at = -1;
    lock_at = -1;
    guard = 0;
    do begin
      @(negedge clk);
      if (dut.track.gear === 1'b1 && gear_at < 0) gear_at = edge_count;
      if (lock === 1'b1) lock_at = edge_count;
      guard++;
    end while (lock !== 1'b1 && guard < 1000);
    bus_peek(ADDR_STATUS, value);
    check(lock_at - gear_at == 128 && value[STATUS_LOCK] === 1'b1, $sformatf(
          "lock rises 128 edges after the gear changes (%0d)", lock_at - gear_at));
    play("S");
    wait_played(1);
    bus_peek(ADDR_EVENTS, value);
    check(lock === 1'b0 && value === 8'h03 && dac === 10'(null_code + 4) && dut.track.gear === 1'b0
          && dut.seq.attempts === 1'b0, "slip in lock: lock falls, LOST and SLIP set, tracking enters again");
    bus_write(ADDR_EVENTS, 8'h03);
    bus_read(ADDR_EVENTS, value);
    check(value === 8'h00, "EVENTS clear on a write of 1");
    guard = 0;
    do begin
      @(negedge clk);
      guard++;
    end while (lock !== 1'b1 && guard < 1000);
    ref_stopped = 1'b1;
    #1500;
    check(lock === 1'b0 && dut.lock_flag === 1'b1 && clk === 1'b0,
          "reference stopped: lock falls with the flag still held in the reference domain");
    #1000;
    ref_stopped = 1'b0;
    repeat (4) @(negedge clk);
    bus_peek(ADDR_EVENTS, value);
    check(lock === 1'b0 && dut.lock_flag === 1'b0 && value === 8'h09 && dut.state == STATE_TRACK,
          "reference back: LOST and REFERENCE set, tracking enters again");

    // FINAL GEAR TABLE
    // Every band on the preset path, at GAIN 0, 3, 4 and 7. At GAIN 0 the entries of 11 to 15 units
    // fall to the floor of one unit.
    table_misses = 0;
    foreach (table_gains[k]) begin
      bus_write(ADDR_GAIN, 8'h60 | 8'(table_gains[k]));
      for (int index = 0; index < 32; index++) begin
        bus_write(ADDR_BAND, 8'(index));
        wait_restart();
        if (band !== 5'(index) || int'(dut.track.final_step) != final_step_ref(table_gains[k], index))
          table_misses++;
      end
    end
    check(table_misses == 0 && final_step_ref(0, 0) == 1 && final_step_ref(4, 31) == 25
          && final_step_ref(7, 16) == 136, $sformatf(
          "final step of every band at GAIN 0, 3, 4 and 7 as the table gives it (%0d misses)", table_misses));
    bus_write(ADDR_GAIN, 8'h64);

    // CALIBRATION THAT CANNOT SUCCEED
    // With div4 stopped every count times out and reads 0. Every band ties, the higher band 31 is
    // kept, and the fine counts of 0 end in FAIL 458 edges after the restart.
    div4_stopped = 1'b1;
    bus_write(ADDR_CTRL, 8'd2);
    wait_restart();
    guard = 0;
    while (cal_fail !== 1'b1 && guard < 1000) begin
      @(negedge clk);
      guard++;
    end
    check(guard == 458 && band === 5'd31 && dac === 10'd512 && inj_en === 1'b0 && lock === 1'b0
          && dut.state == STATE_FAIL, $sformatf("div4 stopped: cal_fail at band 31 after %0d edges", guard));
    bus_read(ADDR_COUNT_LO, value);
    check(value === 8'd0, "div4 stopped: counts read as 0");
    div4_stopped = 1'b0;

    // Whole run
    check(ref_acc_misses == 0 && ref_gear_misses == 0 && ref_slip_misses == 0 && ref_edges > 1000, $sformatf(
          "accumulator, gear and slips follow the reference at every TRACK edge (%0d edges, misses %0d %0d %0d)",
          ref_edges, ref_acc_misses, ref_gear_misses, ref_slip_misses));
    check(unknown_samples == 0 && samples > 1000, $sformatf(
          "no unknown output after reset (%0d samples, %0d unknown)", samples, unknown_samples));
    check(inj_en_moves_high_clk == 0, "inj_en moves only while clk is low");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic self-test failed");
    $finish;
  end

  // Bound on the run length, by cycle count
  initial begin
    repeat (20000) @(posedge clk);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "logic self-test ran past 20000 cycles");
  end

endmodule
