// Saturating up/down trim counter of one comparator

module divsar_trim_counter #(
    parameter int TRIM_BITS = 7,
    parameter int COARSE = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic step,
    input  logic up,
    input  logic add,
    input  logic signed [TRIM_BITS+1:0] delta,
    output logic signed [TRIM_BITS:0] code,
    output logic [TRIM_BITS:0] trim,
    output logic settled
);

  localparam int WIDTH = TRIM_BITS + 3;
  localparam logic signed [WIDTH-1:0] LIMIT = WIDTH'(2 ** TRIM_BITS - 1);
  localparam logic signed [WIDTH-1:0] COARSE_STEP = WIDTH'(COARSE);

  logic gated_clk;
  logic moved, last_up;
  logic [1:0] reversals;
  logic signed [WIDTH-1:0] operand, sum, next_code;

  // clocked only when it steps or takes an add, because the counters are most of the flip-flops
  divsar_clock_gate gate (.clk, .enable(step | add), .gated_clk);

  // Saturating sum. The operand is zero unless the counter moves, so an idle counter's adder does
  // not follow UP, which changes with CODE in every conversion.
  always_comb begin
    if (add) operand = WIDTH'(delta);
    else if (!step) operand = '0;
    else if (reversals != 0) operand = up ? WIDTH'(1) : -WIDTH'(1);
    else operand = up ? COARSE_STEP : -COARSE_STEP;
    sum = WIDTH'(code) + operand;
    if (sum > LIMIT) next_code = LIMIT;
    else if (sum < -LIMIT) next_code = -LIMIT;
    else next_code = sum;
  end

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      code <= '0;
      moved <= 1'b0;
      last_up <= 1'b0;
      reversals <= '0;
    end else begin
      code <= next_code[TRIM_BITS:0];
      if (step) begin
        moved <= 1'b1;
        last_up <= up;
        if (moved && up != last_up && reversals != 2'd2) reversals <= reversals + 2'd1;
      end
    end

  // sign and magnitude
  logic [TRIM_BITS-1:0] magnitude, negated;

  assign magnitude = code[TRIM_BITS-1:0];
  assign negated = -magnitude;
  assign trim = {code[TRIM_BITS], code[TRIM_BITS] ? negated : magnitude};

  assign settled = reversals == 2'd2;

endmodule
