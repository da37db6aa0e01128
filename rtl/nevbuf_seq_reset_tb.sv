// nevbuf_seq reset testbench

`timescale 1ns / 1ps

module nevbuf_seq_reset_tb;

  localparam realtime HalfPeriod = 31.25ns;
  localparam int HeldCycles = 8;
  localparam int RunCycles = 24;

  logic       clk;
  logic [3:0] count;
  logic       rst_n_held;
  logic       rst_n_early;
  logic       unclamp_held;
  logic       ready_held;
  logic       unclamp_early;
  logic       ready_early;

  int unknowns;
  int samples;

  // rst_n low for several cycles
  nevbuf_seq held (
    .clk    (clk),
    .rst_n  (rst_n_held),
    .count  (count),
    .unclamp(unclamp_held),
    .ready  (ready_held)
  );

  // rst_n released before the first clock edge
  nevbuf_seq early (
    .clk    (clk),
    .rst_n  (rst_n_early),
    .count  (count),
    .unclamp(unclamp_early),
    .ready  (ready_early)
  );

  // Run the clock
  initial begin
    clk = 1'b0;
    forever #(HalfPeriod) clk = !clk;
  end

  // Count unknown outputs
  task automatic sample(input string name, input logic value);
    samples++;
    if ($isunknown(value)) begin
      unknowns++;
      if (unknowns <= 20) $display("seq_reset: %s is %b at %0.2f ns", name, value, $realtime);
    end
  endtask

  // Sample both instances after every clock edge
  always @(posedge clk or negedge clk) begin
    #1ns;
    sample("held.unclamp", unclamp_held);
    sample("held.ready", ready_held);
    sample("early.unclamp", unclamp_early);
    sample("early.ready", ready_early);
  end

  initial begin
    unknowns = 0;
    samples = 0;
    count = 4'd4;

    // Assign at time 0: a declaration initialiser makes no event, so the flops would miss their reset edge and unclamp and ready can stay unknown
    rst_n_held <= 1'b0;
    rst_n_early <= 1'b0;

    // Release the early instance before the first rising edge at 31.25 ns
    #20ns;
    rst_n_early = 1'b1;
    $display("seq_reset: early rst_n released at 20 ns, ahead of the first clock edge");

    // Release the held instance between edges
    repeat (HeldCycles) @(posedge clk);
    #10ns;
    $display("seq_reset: held rst_n released after %0d cycles with unclamp %b and ready %b",
             HeldCycles, unclamp_held, ready_held);
    rst_n_held = 1'b1;

    // Run both through ready
    repeat (RunCycles) @(posedge clk);
    #2ns;
    $display("seq_reset: early instance ends with unclamp %b and ready %b", unclamp_early, ready_early);
    $display("seq_reset: held instance ends with unclamp %b and ready %b", unclamp_held, ready_held);
    $display("seq_reset: %0d samples", samples);
    $display("unknowns = %0d", unknowns);
    if (ready_early !== 1'b1 || ready_held !== 1'b1) $fatal(1, "seq_reset: a wake-up did not finish");
    $finish;
  end

endmodule
