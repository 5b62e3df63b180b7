`timescale 1ns / 1ps

// Stand-in of the calibration loop for model runs without divsar_cal. After reset it runs a
// preamble of ordinary conversions and a zeroing burst that walks the reference's trim toward
// zero, then steps one bit comparator a conversion, chosen by a 15-bit LFSR, toward the reference
// whenever the two disagree. Counters move a coarse step until their first reversal, then one code.
module divsar_cal_standin #(
    parameter int BITS = 8,
    parameter int TRIM_BITS = 7,
    parameter int PREAMBLE = 4,
    parameter int ZEROING = 512,
    parameter int COARSE = 8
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
    localparam int REFERENCE = BITS;
    localparam int CODE_MAX = 2 ** TRIM_BITS - 1;

    int counter[BITS + 1];
    int last_move[BITS + 1];
    int reversals[BITS + 1];
    int conversions;
    logic [14:0] lfsr;

    function automatic int selected(logic [14:0] state);
        for (int shift = 0; shift < BITS - 1; shift++)
            if (state[shift]) return BITS - 1 - shift;
        return 0;
    endfunction

    task automatic step(int comparator, int move);
        int size;
        if (last_move[comparator] != 0 && move != last_move[comparator]) reversals[comparator]++;
        size = reversals[comparator] > 0 ? 1 : COARSE;
        counter[comparator] += move * size;
        if (counter[comparator] > CODE_MAX) counter[comparator] = CODE_MAX;
        if (counter[comparator] < -CODE_MAX) counter[comparator] = -CODE_MAX;
        last_move[comparator] = move;
    endtask

    always_comb begin
        for (int c = 0; c <= BITS; c++)
            trim[c * (TRIM_BITS + 1) +: TRIM_BITS + 1] = {counter[c] < 0, TRIM_BITS'(counter[c] < 0 ? -counter[c] : counter[c])};
        locked = 1'b1;
        for (int c = 0; c <= BITS; c++) if (reversals[c] < 2) locked = 1'b0;
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int c = 0; c <= BITS; c++) begin
                counter[c] = 0;
                last_move[c] = 0;
                reversals[c] = 0;
            end
            conversions <= 0;
            lfsr <= 15'd1;
            zero <= 1'b0;
            refsel <= '0;
            refsel[BITS-1] <= 1'b1;
            code <= '0;
            valid <= 1'b0;
        end else begin
            // the reference decides 1 when its threshold lies below zero, so its code rises
            if (zero && refdone) step(REFERENCE, dref ? 1 : -1);

            // a comparator that read 1 where the reference read 0 sits too low, so its code rises
            if (!zero && conversions >= PREAMBLE + ZEROING && cal_en && done && refdone)
                for (int k = 0; k < BITS; k++)
                    if (refsel[k] && d[k] != dref) step(k, d[k] ? 1 : -1);

            code <= d;
            valid <= !zero && conversions >= PREAMBLE + ZEROING;
            conversions <= conversions + 1;
            zero <= conversions + 1 >= PREAMBLE && conversions + 1 < PREAMBLE + ZEROING;
            refsel <= '0;
            refsel[selected(lfsr)] <= 1'b1;
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
        end
    end
endmodule
