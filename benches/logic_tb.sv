// Testbench of divsar_cal around the core model; writes one trace line per CLK rising edge

`timescale 1ns / 1ps

module logic_tb;

  localparam int BITS = 8;
  localparam int TRIM_BITS = 7;
  localparam real PERIOD = 25.0;
  localparam real TRACK = 6.25;
  localparam int RECORD = 4096;
  localparam int CYCLES = 2047;
  localparam real AMPLITUDE = 0.8 * 0.891250938;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n, cal_en, zero_req;
  logic mask_done = 1'b0, mask_refdone = 1'b0, force_disagree = 1'b0;
  logic [63:0] vin_bits = $realtobits(0.0);

  logic [BITS-1:0] d, refsel, code;
  logic dref, done, refdone, zero, valid, locked;
  logic [(BITS+1)*(TRIM_BITS+1)-1:0] trim;
  logic done_seen, refdone_seen, dref_seen;
  logic [BITS-1:0] refsel_fired;

  // undecided conversions and forced disagreements, as the logic sees them
  always @(negedge clk) refsel_fired <= refsel;
  assign done_seen = done & ~mask_done;
  assign refdone_seen = refdone & ~mask_refdone;
  assign dref_seen = force_disagree ? ~|(d & refsel_fired) : dref;

  divsar_core_model #(.BITS(BITS), .TRIM_BITS(TRIM_BITS)) core (
      .clk, .zero, .refsel, .trim, .vin_bits, .d, .dref, .done, .refdone);

  divsar_cal #(.BITS(BITS), .TRIM_BITS(TRIM_BITS)) dut (
      .clk, .rst_n, .cal_en, .zero_req, .d, .dref(dref_seen), .done(done_seen), .refdone(refdone_seen),
      .refsel, .zero, .trim, .code, .valid, .locked);

  // clock, high is track
  always begin
    wait (clock_on);
    clk = 1'b1;
    #(TRACK);
    clk = 1'b0;
    #(PERIOD - TRACK);
  end

  // near-Nyquist sine, 2047 cycles in 4096 samples
  integer sample = 0;
  always @(posedge clk) begin
    vin_bits <= $realtobits(AMPLITUDE * $sin(2.0 * PI * CYCLES * (sample % RECORD) / RECORD + 0.1));
    sample <= sample + 1;
  end

  // trace: inputs as sampled on the edge, outputs once they have settled
  integer trace = 0;
  integer edges = 0;
  logic edge_rst_n, edge_cal_en, edge_zero_req, edge_dref, edge_done, edge_refdone;
  logic [BITS-1:0] edge_d;

  always @(posedge clk) begin
    edges = edges + 1;
    edge_rst_n = rst_n;
    edge_cal_en = cal_en;
    edge_zero_req = zero_req;
    edge_d = d;
    edge_dref = dref_seen;
    edge_done = done_seen;
    edge_refdone = refdone_seen;
  end

  always @(negedge clk)
    if (trace != 0)
      $fdisplay(trace, "%0d %b %b %b %h %b %b %b %h %b %h %h %b %b", edges, edge_rst_n, edge_cal_en,
                edge_zero_req, edge_d, edge_dref, edge_done, edge_refdone, refsel, zero, trim, code,
                valid, locked);

  // controls change between edges
  task automatic conversions(input int count);
    repeat (count) @(negedge clk);
    #3;
  endtask

  task automatic request();
    zero_req = 1'b1;
    conversions(1);
    zero_req = 1'b0;
  endtask

  task automatic start(input logic enable);
    rst_n = 1'b0;
    cal_en = enable;
    zero_req = 1'b0;
    clock_on = 1'b1;
    conversions(3);
    rst_n = 1'b1;
  endtask

  // a ZERO_REQ pulse of the given width that starts at a random point of the CLK period
  task automatic pulse(input real width);
    @(negedge clk);
    #(($urandom % 25000) / 1000.0);
    $display("pulse %0.1f ns after edge %0d", width, edges);
    zero_req = 1'b1;
    #(width);
    zero_req = 1'b0;
  endtask

  // the edge that starts the last zeroing conversion of the burst in progress, plus offset
  task automatic after_burst(input int offset);
    @(posedge zero);
    repeat (dut.ZEROING - 1 + offset) @(posedge clk);
  endtask

  // every output bit that is x or z
  function automatic int unknowns();
    int count = 0;
    logic [(BITS+1)*(TRIM_BITS+1)+2*BITS+2:0] outputs;
    outputs = {refsel, zero, trim, code, valid, locked};
    foreach (outputs[i]) count += $isunknown(outputs[i]);
    return count;
  endfunction

  // the reference drifts with every comparator, as a common shift of the model's threshold table
  task automatic drift(input real millivolts);
    for (int index = 0; index < $size(core.threshold); index++)
      core.threshold[index] = core.threshold[index] + millivolts * 1e-3;
  endtask

  initial begin
    string scenario, path;
    int total;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    if ($value$plusargs("trace=%s", path)) begin
      trace = $fopen(path, "w");
      if (trace == 0) $fatal(1, "cannot write %s", path);
    end

    if (scenario == "reset") begin
      rst_n = 1'b0;
      cal_en = 1'b1;
      zero_req = 1'b0;
      #1;
      total = unknowns();
      $display("unknown outputs in reset before the first clock: %0d", total);
      clock_on = 1'b1;
      repeat (3) begin
        @(negedge clk);
        total += unknowns();
      end
      #3;
      rst_n = 1'b1;
      repeat (3) begin
        @(negedge clk);
        total += unknowns();
      end
      $display("reset_unknowns %0d", total);
    end else if (scenario == "normal") begin
      start(1'b1);
      conversions(40000);
    end else if (scenario == "saturate") begin
      start(1'b1);
      conversions(12000);
      drift(-10.0);
      conversions(500);
      request();
      conversions(8000);
      drift(20.0);
      conversions(500);
      request();
      conversions(3000);
    end else if (scenario == "undecided") begin
      start(1'b1);
      fork
        forever begin
          mask_done = $urandom % 3 == 0;
          mask_refdone = $urandom % 5 == 0;
          conversions(1);
        end
        conversions(20000);
      join_any
    end else if (scenario == "cal_en_low") begin
      start(1'b0);
      conversions(3000);
      cal_en = 1'b1;
      conversions(25000);
    end else if (scenario == "request") begin
      start(1'b1);
      conversions(20000);
      drift(10.0);
      conversions(1000);
      request();
      conversions(30);
      request();
      conversions(15000);
    end else if (scenario == "reset_burst") begin
      start(1'b1);
      conversions(6000);
      request();
      conversions(30);
      rst_n = 1'b0;
      conversions(2);
      rst_n = 1'b1;
      conversions(15000);
    end else if (scenario == "reset_release") begin
      // reset released at random points of the CLK period
      start(1'b1);
      repeat (6) begin
        conversions(200 + $urandom % 50);
        rst_n = 1'b0;
        #(30.0 + ($urandom % 50000) / 1000.0);
        rst_n = 1'b1;
        $display("reset released after edge %0d", edges);
      end
      conversions(300);
    end else if (scenario == "lfsr_zero") begin
      // the LFSR word cleared, as a reset release that reached its flip-flops apart could leave it
      start(1'b1);
      conversions(1000);
      force dut.word = '0;
      conversions(1);
      $display("lfsr forced to zero before edge %0d", edges + 1);
      release dut.word;
      conversions(40000);
    end else if (scenario == "zero_req_pulses") begin
      start(1'b1);
      conversions(1000);
      repeat (20) begin
        pulse(60.0);
        conversions(150);
        pulse(5.0);
        conversions(150);
      end
    end else if (scenario == "add_pending") begin
      // ZERO_REQ rising from one clock before to three clocks after the last zeroing conversion
      start(1'b1);
      conversions(12000);
      for (int offset = -1; offset <= 3; offset++) begin
        drift(offset % 2 ? 3.0 : -3.0);
        conversions(100);
        request();
        after_burst(offset);
        #10;
        $display("request %0d clocks after the last zeroing conversion, edge %0d", offset, edges);
        zero_req = 1'b1;
        #75;
        zero_req = 1'b0;
        conversions(400);
      end
    end else if (scenario == "stale_step") begin
      // disagreements forced in the two conversions evaluated before the add, then DONE low once
      start(1'b1);
      conversions(12000);
      repeat (3) begin
        drift(4.0);
        conversions(100);
        request();
        after_burst(1);
        #10 force_disagree = 1'b1;
        repeat (2) @(posedge clk);
        #10 force_disagree = 1'b0;
        conversions(400);
      end
      mask_done = 1'b1;
      conversions(1);
      mask_done = 1'b0;
      $display("done forced low for edge %0d", edges);
      conversions(400);
    end else $fatal(1, "unknown scenario %s", scenario);

    if (trace != 0) begin
      total = trace;
      trace = 0;
      $fclose(total);
    end
    $display("scenario %s ended after %0d edges", scenario, edges);
    $finish;
  end

endmodule
