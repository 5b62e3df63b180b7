// Routed divsar_cal around the core model in normal operation, for its switching activity

`timescale 1ns / 1ps

module flow_tb;

  localparam int BITS = 8;
  localparam int TRIM_BITS = 7;
  localparam real PERIOD = 25.0;
  localparam real TRACK = 6.25;
  localparam int RECORD = 4096;
  localparam int CYCLES = 2047;
  localparam real AMPLITUDE = 0.8 * 0.891250938;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [63:0] vin_bits = $realtobits(0.0);
  logic [BITS-1:0] d, refsel, code;
  logic dref, done, refdone, zero, valid, locked;
  logic [(BITS+1)*(TRIM_BITS+1)-1:0] trim;

  divsar_core_model #(.BITS(BITS), .TRIM_BITS(TRIM_BITS)) core (
      .clk, .zero, .refsel, .trim, .vin_bits, .d, .dref, .done, .refdone);

  divsar_cal dut (
      .clk, .rst_n, .cal_en(1'b1), .zero_req(1'b0), .d, .dref, .done, .refdone,
      .refsel, .zero, .trim, .code, .valid, .locked);

  always begin
    clk = 1'b1;
    #(TRACK);
    clk = 1'b0;
    #(PERIOD - TRACK);
  end

  integer sample = 0;
  always @(posedge clk) begin
    vin_bits <= $realtobits(AMPLITUDE * $sin(2.0 * PI * CYCLES * (sample % RECORD) / RECORD + 0.1));
    sample <= sample + 1;
  end

  // window in normal operation, once calibration has settled
  initial begin
    string path;
    int settle, window;
    if (!$value$plusargs("vcd=%s", path)) $fatal(1, "no +vcd");
    if (!$value$plusargs("settle=%d", settle)) $fatal(1, "no +settle");
    if (!$value$plusargs("window=%d", window)) $fatal(1, "no +window");
    repeat (3) @(negedge clk);
    #3 rst_n = 1'b1;
    repeat (settle) @(negedge clk);
    if (!valid) $fatal(1, "still in the zeroing sequence after %0d conversions", settle);
    $display("conversion %0d, trim %h, locked %b", settle, trim, locked);
    $dumpfile(path);
    $dumpvars(0, dut);
    repeat (window) @(negedge clk);
    $dumpoff;
    $display("window of %0d conversions from conversion %0d, trim %h, locked %b", window, settle, trim, locked);
    $finish;
  end

endmodule
