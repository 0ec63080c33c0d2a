// Reset testbench of the March C- controller.
`timescale 1ns / 1ps

module march_reset_tb;

  localparam int OUTPUT_BITS = 34;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        test_mode = 1'b0;
  logic        checkerboard = 1'b1;
  logic [15:0] mem_q = 16'h5A5A;
  logic        mem_en, mem_we, mem_tm, busy, done, fail;
  logic [ 3:0] mem_a, fail_addr, fail_bit;
  logic [15:0] mem_d;

  // short waits keep the run small
  march_cm #(
      .SETTLE_CYCLES(4),
      .WRITE_GAP_CYCLES(2)
  ) dut (
      .*
  );

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic                   sampling = 1'b0;
  int                     samples = 0;

  assign outputs = {mem_en, mem_we, mem_tm, mem_a, mem_d, busy, done, fail, fail_addr, fail_bit};

  always #10 clk = ~clk;

  // SAMPLING
  // Every nanosecond from 1 ns after reset is first asserted, so edges and release are covered.
  always #1
    if (sampling) begin
      samples++;
      for (int i = 0; i < OUTPUT_BITS; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end

  // SEQUENCE
  initial begin
    // reset asserted between clock edges, before the first one
    #2.5 rst_n = 1'b0;
    #1 sampling = 1'b1;
    repeat (4) @(posedge clk);

    // released 3 ns after a rising edge
    #3 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (30) @(posedge clk);

    // reset again in the middle of a test-mode March
    @(negedge clk) begin
      test_mode = 1'b1;
      start = 1'b1;
    end
    @(negedge clk) start = 1'b0;
    repeat (20) @(posedge clk);
    #7 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk);

    $display("march_reset: samples %0d unknown_bits %0d", samples, $countones(unknown));
    $finish;
  end

endmodule
