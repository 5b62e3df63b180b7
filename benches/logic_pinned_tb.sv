// The reference held at one end of its trim through a zeroing burst, with DREF fixed

`timescale 1ns / 1ps

module logic_pinned_tb;

  parameter int TRIM_BITS = 7;
  parameter int ZEROING = 128;
  parameter bit UP = 1'b1;

  localparam int BITS = 8;

  logic clk = 1'b0, rst_n = 1'b0;
  logic [BITS-1:0] refsel, code;
  logic [(BITS+1)*(TRIM_BITS+1)-1:0] trim;
  logic zero, valid, locked;

  divsar_cal #(.BITS(BITS), .TRIM_BITS(TRIM_BITS), .ZEROING(ZEROING)) dut (
      .clk, .rst_n, .cal_en(1'b1), .zero_req(1'b0), .d('0), .dref(UP), .done(1'b1), .refdone(1'b1),
      .refsel, .zero, .trim, .code, .valid, .locked);

  always #12.5 clk = ~clk;

  initial begin
    int window_low, window_high;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // codes held in the window, then the code the burst ends on
    window_low = 2 ** TRIM_BITS;
    window_high = -window_low;
    @(posedge zero);
    repeat (ZEROING) begin
      @(negedge clk);
      if (dut.count >= ZEROING - dut.AVERAGE) begin
        window_low = dut.reference_code < window_low ? dut.reference_code : window_low;
        window_high = dut.reference_code > window_high ? dut.reference_code : window_high;
      end
    end
    repeat (4) @(negedge clk);
    $display("pinned trim_bits %0d up %0d window %0d %0d end %0d", TRIM_BITS, UP, window_low, window_high,
             dut.reference_code);
    $finish;
  end

endmodule
