`timescale 1ns / 1ps

module decimator_tb;

  localparam int MaxBits = 1 << 16;
  localparam int MaxWords = MaxBits / 128;
  localparam int ResetCycles = 4;
  // bs and rst move this long after the rising edge, as the comparator's latch does
  localparam real DriveDelay = 20.0;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic bs = 1'b0;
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

  logic stimulus[MaxBits];
  logic [21:0] expected[MaxWords];
  string stimulus_file, expected_file;
  int bits, words;
  int seen = 0;
  int failures = 0;

  // files and their lengths
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("expected=%s", expected_file)
        || !$value$plusargs("bits=%d", bits) || !$value$plusargs("words=%d", words))
      $fatal(1, "error: +stimulus, +expected, +bits and +words are all needed");
    if (bits < 1 || bits > MaxBits || words < 1 || words > MaxWords)
      $fatal(1, "error: %0d bits or %0d words out of range", bits, words);
    $readmemb(stimulus_file, stimulus, 0, bits - 1);
    $readmemh(expected_file, expected, 0, words - 1);
    for (int k = 0; k < bits; k++)
      if ($isunknown(stimulus[k])) $fatal(1, "error: bit %0d of %s is not read", k, stimulus_file);
    for (int k = 0; k < words; k++)
      if ($isunknown(expected[k])) $fatal(1, "error: word %0d of %s is not read", k, expected_file);

    // one cycle a loop: judge the outputs of the last falling edge, then drive this cycle's inputs
    for (int cycle = 0; cycle <= ResetCycles + bits; cycle++) begin
      @(posedge clk);
      if (cycle > 0) check();
      #DriveDelay;
      if (cycle < ResetCycles) begin
        rst = 1'b1;
        bs  = 1'b0;
      end else if (cycle < ResetCycles + bits) begin
        rst = 1'b0;
        bs  = stimulus[cycle-ResetCycles];
      end
    end

    if (seen < words) begin
      $display("missing words: %0d of %0d seen", seen, words);
      failures += words - seen;
    end
    $display("decimator_tb summary: words %0d expected %0d failures %0d", seen, words, failures);
    $finish;
  end

  task automatic check();
    if ($isunknown(valid)) begin
      $display("valid unknown at %t", $realtime);
      failures++;
    end else if (valid) begin
      if (seen >= words) begin
        $display("extra word %0d: %0d", seen + 1, data);
        failures++;
      end else if (data !== expected[seen]) begin
        $display("word %0d: %0d, expected %0d", seen + 1, data, $signed(expected[seen]));
        failures++;
      end
      seen++;
    end
  endtask

endmodule
