// Reset test of aer_rx: once rst_n has been asserted, no output may be x or z.
`timescale 1ps / 1ps

module aer_rx_reset_tb;

  localparam int COUNT_WIDTH = 8;
  localparam longint HALF_PERIOD = 50_000;  // 10 MHz
  localparam longint PERIOD = 2 * HALF_PERIOD;
  localparam longint SKEW = 17_321;  // keeps every input edge away from the clock edges

  // DESIGN UNDER TEST
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic req_on_n = 1'bx;
  logic req_off_n = 1'bx;
  logic ack;
  logic [COUNT_WIDTH-1:0] on_count, off_count;

  aer_rx #(
      .COUNT_WIDTH(COUNT_WIDTH)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .req_on_n(req_on_n),
      .req_off_n(req_off_n),
      .ack(ack),
      .on_count(on_count),
      .off_count(off_count)
  );

  // The clock starts only once reset is asserted, since edges before it would let the design's default
  // branches clean up x states that reset alone must clear.
  bit clock_on = 1'b0;

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // CHECK
  // Sampled 1 ps after every rising edge from the first one after rst_n is asserted.
  bit checking = 1'b0;
  bit unknown_ack = 1'b0, unknown_on = 1'b0, unknown_off = 1'b0;
  int samples = 0;

  always @(posedge clk) begin
    #1;
    if (checking) begin
      samples++;
      if ($isunknown(ack) && !unknown_ack) begin
        unknown_ack = 1'b1;
        $display("UNKNOWN at %0t ps: ack is %b", $time, ack);
      end
      if ($isunknown(on_count) && !unknown_on) begin
        unknown_on = 1'b1;
        $display("UNKNOWN at %0t ps: on_count is %b", $time, on_count);
      end
      if ($isunknown(off_count) && !unknown_off) begin
        unknown_off = 1'b1;
        $display("UNKNOWN at %0t ps: off_count is %b", $time, off_count);
      end
    end
  end

  task automatic cycles(input int count);
    #(count * PERIOD);
  endtask

  // SEQUENCE
  initial begin
    // Reset at power-up, while the requests are still unknown
    #(SKEW);
    rst_n = 1'b0;
    #(HALF_PERIOD - SKEW);
    clock_on = 1'b1;
    @(posedge clk);
    checking = 1'b1;
    #(SKEW);
    cycles(2);

    // Request held across the end of reset
    req_on_n  = 1'b0;
    req_off_n = 1'b1;
    cycles(2);
    rst_n = 1'b1;
    cycles(8);
    req_on_n = 1'b1;
    cycles(8);

    // Ordinary handshakes
    req_off_n = 1'b0;
    cycles(6);
    req_off_n = 1'b1;
    cycles(6);
    req_on_n  = 1'b0;
    req_off_n = 1'b0;
    cycles(6);
    req_on_n  = 1'b1;
    req_off_n = 1'b1;
    cycles(6);

    // Reset in the middle of a handshake, with both requests held through it
    req_on_n  = 1'b0;
    req_off_n = 1'b0;
    cycles(5);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(6);
    req_on_n  = 1'b1;
    req_off_n = 1'b1;
    cycles(8);

    $display("samples: %0d clock edges after reset", samples);
    $display("unknown_outputs = %0d", int'(unknown_ack) + int'(unknown_on) + int'(unknown_off));
    $finish;
  end

endmodule
