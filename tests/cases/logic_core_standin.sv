// Behavioral stand-in of divsar_core_model for the calibration logic's bench. It has the model's
// ports, and each comparator's threshold is its raw offset plus its trim code times the step, read
// with the offsets from the file given by +core_params.

`timescale 1ns / 1ps

module divsar_core_model #(
    parameter int BITS = 8,
    parameter int TRIM_BITS = 7
) (
    input  logic clk,
    input  logic zero,
    input  logic [BITS-1:0] refsel,
    input  logic [(BITS+1)*(TRIM_BITS+1)-1:0] trim,
    input  logic [63:0] vin_bits,
    output logic [BITS-1:0] d,
    output logic dref,
    output logic done,
    output logic refdone
);

  localparam int FIELD = TRIM_BITS + 1;
  localparam real LSB_V = 6.25e-3;

  real step_v, noise_v;
  real offset_v[BITS+1];
  real drift_v = 0.0;
  integer seed = 11;

  // parameter file
  initial begin
    string path, key;
    integer file, count;
    real value;
    d = '0;
    dref = 1'b0;
    done = 1'b0;
    refdone = 1'b0;
    if (!$value$plusargs("core_params=%s", path)) $fatal(1, "no +core_params file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1) break;
      if (key == "#") begin
        while (!$feof(file) && $fgetc(file) != "\n");
      end else if (key == "step_mv") begin
        count = $fscanf(file, "%f", value);
        step_v = value * 1e-3;
      end else if (key == "noise_mv") begin
        count = $fscanf(file, "%f", value);
        noise_v = value * 1e-3;
      end else if (key == "offset_mv") begin
        for (int k = 0; k <= BITS; k++) begin
          count = $fscanf(file, "%f", value);
          if (count != 1) $fatal(1, "%s: offset_mv needs %0d values", path, BITS + 1);
          offset_v[k] = value * 1e-3;
        end
      end else $fatal(1, "%s: unknown key %s", path, key);
    end
    $fclose(file);
  end

  function automatic real code_of(input int k);
    logic [FIELD-1:0] field;
    field = trim[k*FIELD +: FIELD];
    return field[TRIM_BITS] ? -real'(field[TRIM_BITS-1:0]) : real'(field[TRIM_BITS-1:0]);
  endfunction

  function automatic real threshold(input int k);
    return offset_v[k] + drift_v + code_of(k) * step_v + noise_v * $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  // one conversion after CLK falls, the latches then hold it through the next track phase
  always @(negedge clk) begin
    real residue;
    logic [BITS-1:0] bits;
    logic reference, decided;
    residue = $bitstoreal(vin_bits);
    bits = '0;
    reference = 1'b0;
    decided = 1'b0;
    if (zero) begin
      reference = 0.0 > threshold(BITS);
      decided = 1'b1;
    end else begin
      for (int k = BITS - 1; k >= 0; k--) begin
        bits[k] = residue > threshold(k);
        if (refsel == BITS'(1) << k) begin
          reference = residue > threshold(BITS);
          decided = 1'b1;
        end
        if (k > 0) residue = residue - (bits[k] ? 1.0 : -1.0) * LSB_V * 2.0 ** (k - 1);
      end
    end
    #1;
    d = bits;
    dref = reference;
    done = !zero;
    refdone = decided;
  end

endmodule
