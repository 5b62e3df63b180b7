`timescale 1ns / 1ps

// Real-number model of the divsar core: sampling switch, top-plate DAC, nine comparators with trims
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
    localparam int COMPARATORS = BITS + 1;
    localparam int REFERENCE = BITS;
    localparam int CODE_MAX = 2 ** TRIM_BITS - 1;
    localparam int CODES = 2 * CODE_MAX + 1;
    localparam int POINTS = 64;
    localparam real PERIOD_NS = 25.0;
    localparam real TRACK_NS = 6.25;
    localparam real FULL_OVERDRIVE_V = 20e-3;

    // block-run parameters, from the file the model bench writes
    real threshold[COMPARATORS * CODES];
    real noise_v;
    real decision_1mv_ns;
    real regeneration_ns;
    real first_fire_ns;
    real delay_ns[BITS];
    real unit_f;
    real dummy_f;
    real parasitic_f;
    real fired_f;
    real vref_v;
    real vref_drop_v;
    real vref_dip_v_per_c;
    real kick_one_v;
    real kick_zero_v;
    real switch_input_v[POINTS];
    real switch_error_v[POINTS];
    int switch_points;
    int seed;

    // Parameter file

    task automatic read_parameters(input string path);
        int file, count, index, column, codes_read[COMPARATORS];
        int point_code[COMPARATORS][POINTS];
        real point_v[COMPARATORS][POINTS];
        reg [8*24-1:0] key;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "divsar_core_model: no parameter file %0s", path);
        for (int c = 0; c < COMPARATORS; c++) codes_read[c] = 0;
        for (int k = 0; k < BITS; k++) delay_ns[k] = -1.0;
        switch_points = 0;
        noise_v = -1.0;
        dummy_f = 0.0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d %f\n", key, index, column, value);
            if (count != 4) $fatal(1, "divsar_core_model: unreadable line in %0s", path);
            case (key)
                "threshold": begin
                    if (index < 0 || index >= COMPARATORS || codes_read[index] >= POINTS)
                        $fatal(1, "divsar_core_model: threshold of comparator %0d", index);
                    point_code[index][codes_read[index]] = column;
                    point_v[index][codes_read[index]] = value;
                    codes_read[index]++;
                end
                "noise": noise_v = value;
                "decision": decision_1mv_ns = value;
                "regeneration": regeneration_ns = value;
                "first_fire": first_fire_ns = value;
                "delay": delay_ns[index] = value;
                "unit": unit_f = value;
                "dummy": dummy_f = value;
                "parasitic": parasitic_f = value;
                "fired": fired_f = value;
                "vref": vref_v = value;
                "vref_drop": vref_drop_v = value;
                "vref_dip": vref_dip_v_per_c = value;
                "kick_one": kick_one_v = value;
                "kick_zero": kick_zero_v = value;
                "switch_input": begin switch_input_v[index] = value; if (index >= switch_points) switch_points = index + 1; end
                "switch_error": switch_error_v[index] = value;
                "seed": seed = column;
                default: $fatal(1, "divsar_core_model: unknown parameter %0s", key);
            endcase
        end
        $fclose(file);

        // Each comparator's threshold at every code, interpolated between its measured codes
        for (int c = 0; c < COMPARATORS; c++) begin
            if (codes_read[c] < 2) $fatal(1, "divsar_core_model: comparator %0d has %0d measured codes", c, codes_read[c]);
            for (int code = -CODE_MAX; code <= CODE_MAX; code++) begin
                int below, above;
                below = -1;
                above = -1;
                for (int n = 0; n < codes_read[c]; n++) begin
                    if (point_code[c][n] <= code && (below < 0 || point_code[c][n] > point_code[c][below])) below = n;
                    if (point_code[c][n] >= code && (above < 0 || point_code[c][n] < point_code[c][above])) above = n;
                end
                if (below < 0 || above < 0) $fatal(1, "divsar_core_model: code %0d of comparator %0d not covered", code, c);
                if (below == above) threshold[c * CODES + code + CODE_MAX] = point_v[c][below];
                else threshold[c * CODES + code + CODE_MAX] = point_v[c][below]
                    + (point_v[c][above] - point_v[c][below]) * (code - point_code[c][below]) / (point_code[c][above] - point_code[c][below]);
            end
        end
        for (int k = 0; k < BITS; k++)
            if (delay_ns[k] < 0) $fatal(1, "divsar_core_model: no delay of bit %0d", k);
        if (noise_v < 0 || switch_points < 2) $fatal(1, "divsar_core_model: noise or switch table missing");
        derive();
    endtask

    initial begin
        string path;
        if (!$value$plusargs("divsar_core_parameters=%s", path)) path = "divsar_core.par";
        read_parameters(path);
    end

    // Block equations

    // Icarus reads a real variable or a loop index through its VPI layer but an array word
    // directly, so a conversion keeps its working values in one real array, looks its thresholds
    // up only when a trim changes, and runs an unrolled bit chain. It does the arithmetic of the
    // earlier model, which called a function for each step, in the same order, so the records are
    // the same to the bit (tests/test_model.py), and it runs about three times faster.
    localparam int RESIDUE = 0, SEEN = 1, OVERDRIVE = 2, MAGNITUDE = 3, DECISION_NS = 4, TIME_NS = 5,
        REFERENCE_NS = 6, PENDING = 7, VIN = 8, NOISE = 9, DECISION_1MV = 10, REGENERATION = 11,
        TOTAL = 12, KICK_ONE = 13, KICK_ZERO = 14, FIRST_FIRE = 15;
    real work[16];
    real plates_f[2 * BITS + 1];        // by comparators fired so far, a fired one counting twice
    real step_kept_v[BITS];             // bit k's DAC step less the part that VREF's dip holds back
    real step_held_v[BITS];             // that part, which arrives a bit later
    real threshold_v[COMPARATORS];      // at the present trim codes
    logic [COMPARATORS-1:0] known = '0;
    logic [(BITS+1)*(TRIM_BITS+1)-1:0] trim_seen;
    logic stale = 1'b1;

    initial if (BITS != 8) $fatal(1, "divsar_core_model: the bit chain is unrolled for 8 bits");

    function automatic void derive();
        real step, dip;
        work[NOISE] = noise_v;
        work[DECISION_1MV] = decision_1mv_ns;
        work[REGENERATION] = regeneration_ns;
        work[KICK_ONE] = kick_one_v;
        work[KICK_ZERO] = kick_zero_v;
        work[FIRST_FIRE] = first_fire_ns;
        work[TOTAL] = (2 ** (BITS - 1) - 1) * unit_f + dummy_f + parasitic_f;
        for (int fired = 0; fired <= 2 * BITS; fired++) plates_f[fired] = work[TOTAL] + fired * fired_f;
        for (int k = 1; k < BITS; k++) begin
            step = (vref_v - vref_drop_v) * 2.0 ** (k - 1) * unit_f / work[TOTAL];
            dip = vref_dip_v_per_c * 2.0 ** (k - 2) * unit_f;
            step_kept_v[k] = step * (1.0 - dip);
            step_held_v[k] = step * dip;
        end
        stale = 1'b1;
    endfunction

    // trim fields are sign and magnitude; an unknown field fails only when its comparator fires
    task automatic look_up_thresholds();
        logic [TRIM_BITS:0] field;
        for (int c = 0; c < COMPARATORS; c++) begin
            field = trim[c * (TRIM_BITS + 1) +: TRIM_BITS + 1];
            known[c] = (^field) !== 1'bx;
            if (known[c])
                threshold_v[c] = threshold[c * CODES + CODE_MAX + (field[TRIM_BITS] ? -int'(field[TRIM_BITS-1:0]) : int'(field[TRIM_BITS-1:0]))];
        end
        trim_seen = trim;
        stale = 1'b0;
    endtask

    // StrongARM regeneration: t(1 mV) + tau ln(1 mV / overdrive), and a tie never resolves
`define DIVSAR_DECISION_NS \
        work[MAGNITUDE] = work[OVERDRIVE] < 0.0 ? -work[OVERDRIVE] : work[OVERDRIVE]; \
        work[DECISION_NS] = work[MAGNITUDE] == 0.0 ? 1.0e9 : work[DECISION_1MV] + work[REGENERATION] \
            * $ln(1.0e-3 / (work[MAGNITUDE] > FULL_OVERDRIVE_V ? FULL_OVERDRIVE_V : work[MAGNITUDE]));

    // the reference fires beside the comparator that is deciding; its kickback reaches the plates
`define DIVSAR_REFERENCE \
        if (!known[REFERENCE]) $fatal(1, "divsar_core_model: trim of comparator %0d is unknown", REFERENCE); \
        work[OVERDRIVE] = work[SEEN] - threshold_v[REFERENCE] - work[NOISE] * $dist_normal(seed, 0, 1000000) / 1.0e6; \
        `DIVSAR_DECISION_NS \
        work[REFERENCE_NS] = work[TIME_NS] + work[DECISION_NS]; \
        if (work[REFERENCE_NS] < PERIOD_NS - TRACK_NS) begin \
            dref <= #(work[REFERENCE_NS]) work[OVERDRIVE] > 0.0; \
            refdone <= #(work[REFERENCE_NS]) 1'b1; \
            work[RESIDUE] += work[OVERDRIVE] > 0.0 ? work[KICK_ONE] : work[KICK_ZERO]; \
        end

    // Bit K. A fired comparator's larger gate charge divides the residue on the plates. A decision
    // still pending when CLK rises leaves its bit and every later one at 0. The step reaches the
    // next comparator with VREF still dipped by the charge it drew, and the rest of it once the
    // decoupling has recovered.
`define DIVSAR_BIT(K) \
        fired += refsel[K] ? 2 : 1; \
        work[SEEN] = work[RESIDUE] * work[TOTAL] / plates_f[fired]; \
        if (refsel[K]) begin \
            `DIVSAR_REFERENCE \
        end \
        if (!known[K]) $fatal(1, "divsar_core_model: trim of comparator %0d is unknown", K); \
        work[OVERDRIVE] = work[SEEN] - threshold_v[K] - work[NOISE] * $dist_normal(seed, 0, 1000000) / 1.0e6; \
        `DIVSAR_DECISION_NS \
        if (work[TIME_NS] + work[DECISION_NS] >= PERIOD_NS - TRACK_NS) disable chain; \
        work[TIME_NS] += work[DECISION_NS]; \
        d[K] <= #(work[TIME_NS]) work[OVERDRIVE] > 0.0; \
        if (K == 0) done <= #(work[TIME_NS]) 1'b1; \
        else if (work[OVERDRIVE] > 0.0) begin \
            work[RESIDUE] = work[RESIDUE] + work[KICK_ONE] + work[PENDING] - step_kept_v[K]; \
            work[PENDING] = -step_held_v[K]; \
            work[TIME_NS] += delay_ns[K]; \
        end else begin \
            work[RESIDUE] = work[RESIDUE] + work[KICK_ZERO] + work[PENDING] + step_kept_v[K]; \
            work[PENDING] = step_held_v[K]; \
            work[TIME_NS] += delay_ns[K]; \
        end

    // Conversion

    always @(negedge clk) begin : convert
        int fired, n;

        d <= '0;
        dref <= 1'b0;
        done <= 1'b0;
        refdone <= 1'b0;
        if (stale || trim !== trim_seen) look_up_thresholds();
        work[TIME_NS] = work[FIRST_FIRE];

        if (zero) begin
            // plates shorted, bit chain idle, the reference fires beside the MSB's slot
            work[SEEN] = 0.0;
            `DIVSAR_REFERENCE
        end else begin
            // bootstrapped switch: held error interpolated in its table, extrapolated past its ends
            work[VIN] = $bitstoreal(vin_bits);
            n = 0;
            while (n < switch_points - 2 && work[VIN] > switch_input_v[n + 1]) n++;
            work[RESIDUE] = work[VIN] + switch_error_v[n] + (switch_error_v[n + 1] - switch_error_v[n])
                * (work[VIN] - switch_input_v[n]) / (switch_input_v[n + 1] - switch_input_v[n]);
            work[PENDING] = 0.0;
            fired = 0;
            begin : chain
                `DIVSAR_BIT(7)
                `DIVSAR_BIT(6)
                `DIVSAR_BIT(5)
                `DIVSAR_BIT(4)
                `DIVSAR_BIT(3)
                `DIVSAR_BIT(2)
                `DIVSAR_BIT(1)
                `DIVSAR_BIT(0)
            end
        end
    end

`undef DIVSAR_BIT
`undef DIVSAR_REFERENCE
`undef DIVSAR_DECISION_NS
endmodule
