// nevbuf_seq testbench

`timescale 1ns / 1ps

module nevbuf_seq_tb;

  localparam realtime HalfPeriod = 31.25ns;
  localparam int SyncCycles = 2;
  localparam int ReadyDelay = 6;
  localparam int HoldCycles = 40;
  localparam int WaitLimit = 64;
  localparam int ReportLimit = 20;

  logic       clk;
  logic       en;
  logic       bias_ok;
  logic       rst_n;
  logic [3:0] count;
  logic       unclamp;
  logic       ready;

  int failures;
  int checks;
  int seed;

  // Form the reset as the switches block does
  assign rst_n = en & bias_ok;

  nevbuf_seq dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .count  (count),
    .unclamp(unclamp),
    .ready  (ready)
  );

  // Run the clock
  initial begin
    clk = 1'b0;
    forever #(HalfPeriod) clk = !clk;
  end

  // Predict unclamp and ready from rst_n, clk and count
  int model_edges;
  int model_wake;
  logic model_unclamp;
  logic model_ready;

  assign model_wake = (count == 4'd0) ? 16 : int'(count);

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) model_edges <= 0;
    else if (model_edges < 255) model_edges <= model_edges + 1;
  end

  always_comb begin
    model_unclamp = rst_n && model_edges >= SyncCycles + model_wake;
    model_ready = rst_n && model_edges >= SyncCycles + model_wake + ReadyDelay;
  end

  // Record a mismatch
  task automatic fail(input string message);
    failures++;
    if (failures <= ReportLimit) $display("seq_bench: FAIL at %0.2f ns: %s", $realtime, message);
  endtask

  // Compare the outputs with the model
  task automatic compare(input string where);
    checks++;
    if (unclamp !== model_unclamp || ready !== model_ready) begin
      fail($sformatf("%s: unclamp %b ready %b, model %b %b (count %0d, edge %0d)", where,
                     unclamp, ready, model_unclamp, model_ready, count, model_edges));
    end
  endtask

  // Compare shortly after every clock edge
  always @(posedge clk or negedge clk) begin
    if (rst_n !== 1'bx) begin
      #1ns;
      compare("clock edge");
    end
  end

  // Check that a low rst_n clears the outputs at once
  always @(negedge rst_n) begin
    #1ps;
    if (unclamp !== 1'b0 || ready !== 1'b0) begin
      fail($sformatf("outputs not cleared by rst_n: unclamp %b ready %b", unclamp, ready));
    end
    compare("reset");
  end

  // Count internal clock edges while ready is high
  int gated_edges;

  always @(posedge dut.gated_clk) begin
    if (ready === 1'b1) gated_edges++;
  end

  // Wait a random part of the period, clear of both clock edges
  task automatic wait_phase();
    int offset_ps;
    offset_ps = 1000 + ($unsigned($random(seed)) % 29250);
    if ($unsigned($random(seed)) % 2) @(negedge clk);
    else @(posedge clk);
    #(offset_ps * 1ps);
  endtask

  // Raise en and bias_ok in either order
  task automatic raise_reset(input bit en_first);
    wait_phase();
    if (en_first) en = 1'b1;
    else bias_ok = 1'b1;
    repeat ($unsigned($random(seed)) % 3) @(posedge clk);
    wait_phase();
    if (en_first) bias_ok = 1'b1;
    else en = 1'b1;
  endtask

  // Drop en or bias_ok, then hold both low
  task automatic drop_now(input bit drop_en);
    if (drop_en) en = 1'b0;
    else bias_ok = 1'b0;
    #(100ns);
    en = 1'b0;
    bias_ok = 1'b0;
  endtask

  task automatic drop_reset(input bit drop_en);
    wait_phase();
    drop_now(drop_en);
  endtask

  // Count the rising clock edges from rst_n to unclamp and to ready
  task automatic measure_wake(input int wake, output int unclamp_edges, output int ready_edges);
    int edges;
    unclamp_edges = -1;
    ready_edges = -1;
    edges = 0;
    while (ready_edges < 0 && edges < WaitLimit) begin
      @(posedge clk);
      edges++;
      #1ns;
      if (unclamp === 1'b1 && unclamp_edges < 0) unclamp_edges = edges;
      if (ready === 1'b1) ready_edges = edges;
    end
    if (unclamp_edges != SyncCycles + wake) begin
      fail($sformatf("count %0d: unclamp after %0d edges, expected %0d", count, unclamp_edges,
                     SyncCycles + wake));
    end
    if (ready_edges != SyncCycles + wake + ReadyDelay) begin
      fail($sformatf("count %0d: ready after %0d edges, expected %0d", count, ready_edges,
                     SyncCycles + wake + ReadyDelay));
    end
  endtask

  // Wake up once and hold with the clock running
  task automatic wake_and_hold(input logic [3:0] value, input bit en_first);
    int unclamp_edges;
    int ready_edges;
    int wake;
    count = value;
    wake = (value == 4'd0) ? 16 : int'(value);
    raise_reset(en_first);
    measure_wake(wake, unclamp_edges, ready_edges);

    // Let the clock run with ready high
    gated_edges = 0;
    repeat (HoldCycles) begin
      @(posedge clk);
      #1ns;
      if (unclamp !== 1'b1 || ready !== 1'b1) fail($sformatf("count %0d: outputs moved after ready", value));
    end
    if (gated_edges != 0) fail($sformatf("count %0d: %0d internal clock edges after ready", value, gated_edges));
    $display("seq_bench: count %2d, %0s first: unclamp after %0d cycles, ready after %0d, %0d internal edges in %0d cycles after ready",
             value, en_first ? "en" : "bias_ok", unclamp_edges, ready_edges, gated_edges, HoldCycles);
  endtask

  // Reset within the cycle after a given edge, then wake up again
  task automatic reset_while_counting(input logic [3:0] value, input int edges, input bit drop_en);
    logic was_unclamped;
    logic was_ready;
    count = value;
    raise_reset(1'b1);
    repeat (edges) @(posedge clk);
    #(1ns + ($unsigned($random(seed)) % 29250) * 1ps);
    was_unclamped = unclamp;
    was_ready = ready;
    drop_now(drop_en);
    if (unclamp !== 1'b0 || ready !== 1'b0) fail($sformatf("count %0d: outputs not clear after reset", value));
    $display("seq_bench: count %2d, %0s dropped after %0d cycles with unclamp %b and ready %b: both cleared",
             value, drop_en ? "en" : "bias_ok", edges, was_unclamped, was_ready);
    wake_and_hold(value, !drop_en);
    drop_reset(drop_en);
  endtask

  initial begin
    failures = 0;
    checks = 0;
    seed = 1;
    count = 4'd4;

    // Hold in reset
    en <= 1'b0;
    bias_ok <= 1'b0;
    repeat (4) @(posedge clk);

    // Every count, with en and bias_ok in both orders
    for (int value = 0; value < 16; value++) begin
      for (int order = 0; order < 2; order++) begin
        wake_and_hold(value[3:0], order == 0);
        drop_reset(order == 0);
      end
    end

    // Toggle en while bias_ok is low, and the reverse
    repeat (3) begin
      wait_phase();
      en = 1'b1;
      repeat (3) @(posedge clk);
      wait_phase();
      en = 1'b0;
      wait_phase();
      bias_ok = 1'b1;
      repeat (3) @(posedge clk);
      wait_phase();
      bias_ok = 1'b0;
    end
    if (unclamp !== 1'b0 || ready !== 1'b0) fail("outputs rose with rst_n low");
    $display("seq_bench: en and bias_ok alone: unclamp %b, ready %b", unclamp, ready);

    // Reset while counting, before unclamp and between unclamp and ready
    reset_while_counting(4'd4, 1, 1'b1);
    reset_while_counting(4'd4, 4, 1'b0);
    reset_while_counting(4'd4, 8, 1'b1);
    reset_while_counting(4'd1, 2, 1'b0);
    reset_while_counting(4'd1, 5, 1'b1);
    reset_while_counting(4'd0, 10, 1'b1);
    reset_while_counting(4'd0, 20, 1'b0);
    reset_while_counting(4'd15, 16, 1'b1);
    reset_while_counting(4'd15, 20, 1'b0);

    if (checks == 0) fail("no comparison was made");
    $display("seq_bench: %0d comparisons", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
