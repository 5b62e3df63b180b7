// Background calibration of the divsar comparators. After reset, and on each ZERO_REQ pulse, a
// few ordinary conversions are followed by a burst of zeroing conversions, in which the reference's
// trim counter walks to its zero crossing. In ordinary conversions a 15-bit LFSR picks the bit
// comparator that the reference fires beside, and when the two disagree that comparator's trim
// counter steps toward the reference. Decisions are captured on CLK's rising edge and the step
// they call for is taken one clock later, so every step works from registers.

module divsar_cal #(
    parameter int BITS = 8,
    parameter int TRIM_BITS = 7,
    parameter int COARSE = 8,
    parameter int PREAMBLE = 4,
    parameter int ZEROING = 512,
    parameter logic [14:0] SEED = 15'h0001
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cal_en,
    input  logic zero_req,
    input  logic [BITS-1:0] d,
    input  logic dref,
    input  logic done,
    input  logic refdone,
    output logic [BITS-1:0] refsel,
    output logic zero,
    output logic [(BITS+1)*(TRIM_BITS+1)-1:0] trim,
    output logic [BITS-1:0] code,
    output logic valid,
    output logic locked
);

  localparam int FIELD = TRIM_BITS + 1;
  localparam int COUNT_BITS = $clog2(ZEROING);

  // comparator k = BITS-1 - min(ctz(state), BITS-1), one-hot
  function automatic logic [BITS-1:0] select(input logic [BITS-1:0] state);
    logic [BITS-1:0] onehot;
    onehot[0] = ~|state[BITS-2:0];
    for (int i = 0; i < BITS - 1; i++)
      onehot[BITS-1-i] = state[i] & (i == 0 ? 1'b1 : ~|(state & ((1 << i) - 1)));
    return onehot;
  endfunction

  // sequencer state, for the conversion in progress
  logic run, requested;
  logic [COUNT_BITS-1:0] count;

  // capture of the conversion that just ended
  logic captured_zero, captured_dref, captured_decided, burst_end, zero_req_last;

  logic [14:0] lfsr;
  logic [BITS:0] settled;
  logic request;
  logic sequencer_clk, lfsr_clk, start_clk;

  // request edge
  assign request = run & zero_req & ~zero_req_last;

  // sequence: preamble, zeroing, background
  divsar_clock_gate sequencer_gate (.clk, .enable(~run | request), .gated_clk(sequencer_clk));

  always_ff @(posedge sequencer_clk or negedge rst_n)
    if (!rst_n) begin
      run <= 1'b0;
      zero <= 1'b0;
      requested <= 1'b0;
      count <= '0;
    end else if (run) begin
      run <= 1'b0;
      requested <= 1'b1;
    end else if (!zero) begin
      if (count == COUNT_BITS'(PREAMBLE - 1)) begin
        zero <= 1'b1;
        count <= '0;
      end else count <= count + 1'b1;
    end else begin
      if (count == COUNT_BITS'(ZEROING - 1)) begin
        zero <= 1'b0;
        run <= 1'b1;
        count <= '0;
      end else count <= count + 1'b1;
    end

  // schedule, held outside background conversions
  divsar_clock_gate lfsr_gate (.clk, .enable(run), .gated_clk(lfsr_clk));

  always_ff @(posedge lfsr_clk or negedge rst_n)
    if (!rst_n) lfsr <= SEED;
    else lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};

  assign refsel = select(lfsr[BITS-1:0]);

  // capture and code register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      valid <= 1'b0;
      captured_zero <= 1'b0;
      captured_dref <= 1'b0;
      captured_decided <= 1'b0;
      burst_end <= 1'b0;
      zero_req_last <= 1'b0;
      locked <= 1'b0;
    end else begin
      code <= d;
      valid <= run;
      captured_zero <= zero;
      captured_dref <= dref;
      captured_decided <= zero ? refdone : done & refdone;
      burst_end <= captured_zero & run;
      zero_req_last <= zero_req;
      locked <= &settled;
    end

  // Steps work from the capture. The LFSR advanced once after a background conversion, so the
  // captured conversion's state is the present one shifted back by a bit. The first background
  // conversion after a burst takes no step, because that clock adds the reference's net change.
  logic [BITS-1:0] captured_select, bit_step;
  logic signed [TRIM_BITS:0] reference_code, reference_start;
  logic signed [TRIM_BITS+1:0] delta;

  assign captured_select = select(lfsr[BITS:1]);
  assign bit_step = {BITS{valid & ~burst_end & cal_en & captured_decided}} & captured_select & (code ^ {BITS{captured_dref}});
  assign delta = (TRIM_BITS+2)'(reference_code) - (TRIM_BITS+2)'(reference_start);

  // bit comparators' counters
  for (genvar k = 0; k < BITS; k++) begin : bits
    logic signed [TRIM_BITS:0] unused_code;
    divsar_trim_counter #(.TRIM_BITS(TRIM_BITS), .COARSE(COARSE)) counter (
        .clk, .rst_n,
        .step(bit_step[k]), .up(code[k]),
        .add(burst_end & requested), .delta,
        .code(unused_code), .trim(trim[k*FIELD +: FIELD]), .settled(settled[k]));
  end

  // reference's counter, stepped only in zeroing conversions
  divsar_trim_counter #(.TRIM_BITS(TRIM_BITS), .COARSE(COARSE)) reference (
      .clk, .rst_n,
      .step(captured_zero & captured_decided), .up(captured_dref),
      .add(1'b0), .delta('0),
      .code(reference_code), .trim(trim[BITS*FIELD +: FIELD]), .settled(settled[BITS]));

  // reference code at the end of the last burst
  divsar_clock_gate start_gate (.clk, .enable(burst_end), .gated_clk(start_clk));

  always_ff @(posedge start_clk or negedge rst_n)
    if (!rst_n) reference_start <= '0;
    else reference_start <= reference_code;

endmodule
