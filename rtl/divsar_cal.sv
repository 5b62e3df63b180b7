// Background calibration of the divsar comparators. After reset, and on each ZERO_REQ pulse, a
// few ordinary conversions are followed by a burst of zeroing conversions, in which the reference's
// trim counter walks to its zero crossing. In ordinary conversions a 15-bit LFSR picks the bit
// comparator that the reference fires beside, and when the two disagree that comparator's trim
// counter steps toward the reference. Decisions are captured on CLK's rising edge and the step
// they call for is taken one clock later, so every step works from registers.

module divsar_cal #(
    parameter int BITS = 8,
    parameter int TRIM_BITS = 7,
    parameter int COARSE = 3,
    parameter int PREAMBLE = 4,
    parameter int ZEROING = 128,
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
  localparam int LONGEST = ZEROING > PREAMBLE ? ZEROING : PREAMBLE;
  localparam int COUNT_BITS = LONGEST > 2 ? $clog2(LONGEST) : 1;
  localparam int SETTLE = 2;

  // comparator k = BITS-1 - min(ctz(state), BITS-1), one-hot
  function automatic logic [BITS-1:0] select(input logic [BITS-1:0] state);
    logic [BITS-1:0] onehot;
    onehot[0] = ~|state[BITS-2:0];
    for (int i = 0; i < BITS - 1; i++)
      onehot[BITS-1-i] = state[i] & (i == 0 ? 1'b1 : ~|(state & ((1 << i) - 1)));
    return onehot;
  endfunction

  // reset synchronizer
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ZERO_REQ synchronizer and edge
  logic [1:0] zero_req_sync;
  logic zero_req_last, request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      zero_req_sync <= 2'b00;
      zero_req_last <= 1'b0;
    end else begin
      zero_req_sync <= {zero_req_sync[0], zero_req};
      zero_req_last <= zero_req_sync[1];
    end

  // sequencer state, for the conversion in progress
  logic run, settle, requested, burst_end;
  logic [COUNT_BITS-1:0] count;
  logic add, reference_window;
  logic sequencer_clk;

  // only background conversions take a request
  assign request = run & ~settle & zero_req_sync[1] & ~zero_req_last;

  // the add lands on the edge that ends the last settle conversion
  assign add = settle & count == COUNT_BITS'(SETTLE - 1);

  // the captured conversion was a zeroing one
  assign reference_window = zero & count != '0 | settle & count == '0;

  // Sequence: preamble, zeroing, settle, background. In background the gate stays shut except
  // on a request and on the one edge that clears burst_end.
  divsar_clock_gate sequencer_gate (.clk, .enable(~run | settle | request | burst_end), .gated_clk(sequencer_clk));

  always_ff @(posedge sequencer_clk or negedge reset_n)
    if (!reset_n) begin
      run <= 1'b0;
      settle <= 1'b0;
      zero <= 1'b0;
      requested <= 1'b0;
      burst_end <= 1'b0;
      count <= '0;
    end else begin
      burst_end <= settle;
      if (request) begin
        run <= 1'b0;
        requested <= 1'b1;
      end else if (settle) begin
        if (add) begin
          settle <= 1'b0;
          count <= '0;
        end else count <= count + 1'b1;
      end else if (!run && !zero) begin
        if (count == COUNT_BITS'(PREAMBLE - 1)) begin
          zero <= 1'b1;
          count <= '0;
        end else count <= count + 1'b1;
      end else if (zero) begin
        if (count == COUNT_BITS'(ZEROING - 1)) begin
          zero <= 1'b0;
          run <= 1'b1;
          settle <= 1'b1;
          count <= '0;
        end else count <= count + 1'b1;
      end
    end

  // Schedule. The LFSR word advances four states at a time, after every fourth ordinary
  // conversion, and the three states in between are decoded from it by the phase, so only two
  // of its flip-flops are clocked in every conversion. lfsr holds the low bits of the present state.
  logic [14:0] word;
  logic [1:0] phase;
  logic [3:0] feedback;
  logic [BITS:0] lfsr;
  logic word_clk, stuck;

  assign feedback = {word[14:11] ^ word[13:10]};
  assign stuck = word == '0;

  assign lfsr = phase == 2'b00 ? word[BITS:0]
              : phase == 2'b01 ? {word[BITS-1:0], feedback[3]}
              : phase == 2'b11 ? {word[BITS-2:0], feedback[3:2]}
              : {word[BITS-3:0], feedback[3:1]};

  // phase counts 00, 01, 11, 10
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) phase <= 2'b00;
    else if (run) phase <= {phase[0], ~phase[1]};

  divsar_clock_gate word_gate (.clk, .enable(run & (phase == 2'b10 | stuck)), .gated_clk(word_clk));

  // A word found at zero would select comparator 0 for good, so it loads the seed again.
  always_ff @(posedge word_clk or negedge reset_n)
    if (!reset_n) word <= SEED;
    else if (stuck) word <= SEED;
    else word <= {word[10:0], feedback};

  assign refsel = select(lfsr[BITS-1:0]);

  // capture and code register
  logic captured_dref, captured_decided;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code <= '0;
      valid <= 1'b0;
      captured_dref <= 1'b0;
      captured_decided <= 1'b0;
    end else begin
      code <= d;
      valid <= run & done;
      captured_dref <= dref;
      captured_decided <= zero ? refdone : done & refdone;
    end

  // Steps work from the capture. The LFSR advanced once after an ordinary conversion, so the
  // captured conversion's state is the present one shifted back by a bit. The settle conversions
  // take no step, because they were evaluated with the bit trims from before the add. The bit
  // counters' own gates sit behind one shared gate that opens only when one of them moves.
  logic [BITS-1:0] captured_select;
  logic [BITS:0] settled;
  logic bits_clk, start_clk;
  logic [BITS-1:0] bit_step;
  logic [BITS-1:0] last_step;
  logic signed [TRIM_BITS:0] reference_code, reference_start;
  logic signed [TRIM_BITS+1:0] delta;

  assign captured_select = select(lfsr[BITS:1]);
  assign bit_step = {BITS{valid & ~burst_end & cal_en & captured_decided}} & captured_select & (code ^ {BITS{captured_dref}})
                  & ~last_step;

  // A comparator chosen twice in a row was decided the second time at its old code, because the
  // first step had not landed yet, so that second step is skipped. The register is clocked only
  // on a step and on the edge after it.
  logic last_step_clk;

  divsar_clock_gate last_step_gate (.clk, .enable(|bit_step | |last_step), .gated_clk(last_step_clk));

  always_ff @(posedge last_step_clk or negedge reset_n)
    if (!reset_n) last_step <= '0;
    else last_step <= bit_step;

  assign delta = (TRIM_BITS+2)'(reference_code) - (TRIM_BITS+2)'(reference_start);

  // bit comparators' counters
  divsar_clock_gate bits_gate (.clk, .enable(|bit_step | add & requested), .gated_clk(bits_clk));

  for (genvar k = 0; k < BITS; k++) begin : bits
    logic signed [TRIM_BITS:0] unused_code;
    divsar_trim_counter #(.TRIM_BITS(TRIM_BITS), .COARSE(COARSE)) counter (
        .clk(bits_clk), .rst_n(reset_n),
        .step(bit_step[k]), .up(code[k]),
        .add(add & requested), .delta,
        .code(unused_code), .trim(trim[k*FIELD +: FIELD]), .settled(settled[k]));
  end

  // Reference's counter, stepped only in zeroing conversions, clocked from the sequencer's gate.
  // A step lands two edges after its conversion, so the conversion after a stepped one was
  // decided at the old code and takes no step; without the skip the counter cycles over four codes.
  logic reference_step, reference_stepped;

  assign reference_step = reference_window & captured_decided & ~reference_stepped;

  always_ff @(posedge sequencer_clk or negedge reset_n)
    if (!reset_n) reference_stepped <= 1'b0;
    else reference_stepped <= reference_step;

  divsar_trim_counter #(.TRIM_BITS(TRIM_BITS), .COARSE(COARSE)) reference (
      .clk(sequencer_clk), .rst_n(reset_n),
      .step(reference_step), .up(captured_dref),
      .add(1'b0), .delta('0),
      .code(reference_code), .trim(trim[BITS*FIELD +: FIELD]), .settled(settled[BITS]));

  // reference code at the end of the last burst
  divsar_clock_gate start_gate (.clk(sequencer_clk), .enable(add), .gated_clk(start_clk));

  always_ff @(posedge start_clk or negedge reset_n)
    if (!reset_n) reference_start <= '0;
    else reference_start <= reference_code;

  // every counter's reversal flags are flip-flops, and they only ever rise after reset
  assign locked = &settled;

endmodule
