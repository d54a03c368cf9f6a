`timescale 1ns / 1ps

module decimator_reset_tb;

  localparam int ResetEdges = 3;
  localparam int Cycles = 400;
  localparam real DriveDelay = 20.0;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic bs = 1'bx;
  logic signed [21:0] data;
  logic valid;

  sinc3_decimator dut (
      .clk(clk),
      .rst(rst),
      .bs(bs),
      .data(data),
      .valid(valid)
  );

  // 2.56 MHz; the 1 ps grid cannot hold half of 390.625 ns, so the two halves differ by 1 ps
  always begin
    #195.313 clk = 1'b1;
    #195.312 clk = 1'b0;
  end

  int seed = 20240;
  int unknown = 0;
  int sampled = 0;
  int words = 0;

  // bs stays unknown through reset, then follows a seeded random stream
  initial begin
    repeat (ResetEdges) @(negedge clk);
    @(posedge clk);
    #DriveDelay;
    rst = 1'b0;
    bs  = 1'($random(seed));
    for (int cycle = 1; cycle < Cycles; cycle++) begin
      @(posedge clk);
      #DriveDelay;
      bs = 1'($random(seed));
    end
    @(posedge clk);
    $display("decimator_reset_tb summary: edges %0d words %0d unknown %0d", sampled, words, unknown);
    $finish;
  end

  // a downstream register sees the outputs as they stood before each falling edge
  always @(negedge clk) begin
    if (rst === 1'b0) begin
      sampled++;
      for (int k = 0; k < 22; k++) if (data[k] !== 1'b0 && data[k] !== 1'b1) unknown++;
      if (valid !== 1'b0 && valid !== 1'b1) unknown++;
      if (valid === 1'b1) words++;
    end
  end

endmodule
