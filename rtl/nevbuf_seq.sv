// nevbuf wake-up sequencer

`timescale 1ns / 1ps

module nevbuf_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] count,
  output logic       unclamp,
  output logic       ready
);

  localparam logic [3:0] ReadyDelay = 4'd6;

  logic       gated_clk;
  logic       clock_enable;
  logic       sync_stage;
  logic       sync_rst_n;
  logic [3:0] counter;
  logic       release_q;
  logic       ready_q;

  // Gate the clock once ready is high
  always_latch begin
    if (!clk) clock_enable = !ready_q;
  end

  assign gated_clk = clk & clock_enable;

  // Synchronise the reset release
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_stage <= 1'b0;
      sync_rst_n <= 1'b0;
    end else begin
      sync_stage <= 1'b1;
      sync_rst_n <= sync_stage;
    end
  end

  // Count N cycles to release, then the ready delay
  always_ff @(posedge gated_clk or negedge sync_rst_n) begin
    if (!sync_rst_n) begin
      counter   <= 4'd0;
      release_q <= 1'b0;
      ready_q   <= 1'b0;
    end else if (!release_q) begin
      if (counter == count - 4'd1) begin
        counter   <= 4'd0;
        release_q <= 1'b1;
      end else begin
        counter <= counter + 4'd1;
      end
    end else if (!ready_q) begin
      counter <= counter + 4'd1;
      if (counter == ReadyDelay - 4'd1) ready_q <= 1'b1;
    end
  end

  assign unclamp = release_q;
  assign ready   = ready_q;

endmodule
