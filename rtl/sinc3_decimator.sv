// sinc3 decimator by 128 for the raksigmadelta bitstream
module sinc3_decimator (
    input  logic               clk,
    input  logic               rst,
    input  logic               bs,
    output logic signed [21:0] data,
    output logic               valid
);

  localparam int Width = 23;
  localparam logic signed [Width-1:0] Largest = (1 <<< 21) - 1;
  localparam logic signed [Width-1:0] Smallest = -(1 <<< 21);

  // bs of 1 counts as +1 and 0 as -1
  logic signed [Width-1:0] sample;
  assign sample = bs ? Width'(1) : -Width'(1);

  // integrators at the modulator rate; they wrap, and the combs undo the wrap
  logic signed [Width-1:0] integral1, integral2, integral3;
  logic [6:0] count;

  always_ff @(negedge clk) begin
    if (rst) begin
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
      count     <= '0;
    end else begin
      integral1 <= integral1 + sample;
      integral2 <= integral2 + integral1;
      integral3 <= integral3 + integral2;
      count     <= count + 7'd1;
    end
  end

  // combs at the word rate
  logic signed [Width-1:0] delay1, delay2, delay3;
  logic signed [Width-1:0] comb1, comb2, comb3;
  assign comb1 = integral3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(negedge clk) begin
    if (rst) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= count == 7'd127;
      if (count == 7'd127) begin
        delay1 <= integral3;
        delay2 <= comb1;
        delay3 <= comb2;
        // a held full-scale input sums to +2^21, one past the largest 22-bit word
        if (comb3 > Largest) data <= Largest[21:0];
        else if (comb3 < Smallest) data <= Smallest[21:0];
        else data <= comb3[21:0];
      end
    end
  end

endmodule
