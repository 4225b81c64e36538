// Frequency counter and reference watchdog on ring/4, and their crossings to the reference clock.
`timescale 1ns / 1ps

module oshen_tick_count (
  input  logic       clk,
  input  logic       rst_n,             // reference domain, already synchronised
  input  logic       rst_async_n,       // raw reset, released by the div4 domain's own synchroniser
  input  logic       div4,
  input  logic       gate,
  input  logic [4:0] div_n,             // static between restarts
  input  logic       lock_flag,         // reference domain
  output logic       count_ready,
  output logic [9:0] count,             // div4 domain, stable while count_ready is high
  output logic       ref_missing,       // div4 domain
  output logic       lock_block,        // div4 domain, holds lock low across a missing reference
  output logic       ref_missing_sync
);

  logic [1:0] div4_reset_pipe;
  logic       div4_rst_n;
  logic [1:0] gate_sync;
  logic       gate_seen;
  logic       done;
  logic [1:0] done_sync;
  logic       done_seen;
  logic       ref_toggle;
  logic [1:0] toggle_sync;
  logic       toggle_seen;
  logic [7:0] idle_count;
  logic [7:0] idle_limit;
  logic [1:0] missing_sync;
  logic [1:0] lock_sync;
  logic       lock_hold;

  // DIV4 RESET SYNCHRONISER
  // A div4 that is stopped through reset keeps its domain in reset, so every flop there is known.
  always_ff @(posedge div4 or negedge rst_async_n) begin
    if (!rst_async_n) div4_reset_pipe <= 2'b00;
    else              div4_reset_pipe <= {div4_reset_pipe[0], 1'b1};
  end

  assign div4_rst_n = div4_reset_pipe[1];

  // COUNTER
  always_ff @(posedge div4 or negedge div4_rst_n) begin
    if (!div4_rst_n) begin
      gate_sync <= 2'b00;
      gate_seen <= 1'b0;
      count     <= 10'd0;
      done      <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      gate_seen <= gate_sync[1];
      if (gate_sync[1] && !gate_seen)           count <= 10'd1;
      else if (gate_sync[1] && count != 10'h3FF) count <= count + 10'd1;
      if (!gate_sync[1] && gate_seen) done <= ~done;
    end
  end

  // COUNT CROSSING
  // The count is frozen before done flips, so it is read without a synchroniser in the one
  // reference cycle that sees the change of done.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_sync <= 2'b00;
      done_seen <= 1'b0;
    end else begin
      done_sync <= {done_sync[0], done};
      done_seen <= done_sync[1];
    end
  end

  assign count_ready = done_sync[1] ^ done_seen;

  // REFERENCE WATCHDOG
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= ~ref_toggle;
  end

  assign idle_limit = {div_n, 3'd0};

  always_ff @(posedge div4 or negedge div4_rst_n) begin
    if (!div4_rst_n) begin
      toggle_sync <= 2'b00;
      toggle_seen <= 1'b0;
      idle_count  <= 8'd0;
      ref_missing <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[0], ref_toggle};
      toggle_seen <= toggle_sync[1];
      if (toggle_sync[1] != toggle_seen) begin
        idle_count  <= 8'd0;
        ref_missing <= 1'b0;
      end else begin
        if (idle_count != 8'hFF) idle_count <= idle_count + 8'd1;
        if (idle_count >= idle_limit - 8'd1) ref_missing <= 1'b1;
      end
    end
  end

  // LOCK HOLD
  // ref_missing clears a few div4 edges after the reference returns, two reference edges before
  // the reference domain can clear its flag. The hold keeps lock low until the flag is seen low, and
  // ref_missing itself blocks lock at once, without the hold's extra edge.
  always_ff @(posedge div4 or negedge div4_rst_n) begin
    if (!div4_rst_n) begin
      lock_sync  <= 2'b00;
      lock_hold  <= 1'b0;
    end else begin
      lock_sync  <= {lock_sync[0], lock_flag};
      lock_hold  <= ref_missing || (lock_hold && lock_sync[1]);
    end
  end

  assign lock_block = ref_missing | lock_hold;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) missing_sync <= 2'b00;
    else        missing_sync <= {missing_sync[0], ref_missing};
  end

  assign ref_missing_sync = missing_sync[1];

endmodule
