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
    endtask

    initial begin
        string path;
        if (!$value$plusargs("divsar_core_parameters=%s", path)) path = "divsar_core.par";
        read_parameters(path);
    end

    // Block equations

    function automatic int trim_code(int comparator);
        logic [TRIM_BITS:0] field;
        field = trim[comparator * (TRIM_BITS + 1) +: TRIM_BITS + 1];
        if ($isunknown(field)) $fatal(1, "divsar_core_model: trim of comparator %0d is unknown", comparator);
        return field[TRIM_BITS] ? -int'(field[TRIM_BITS-1:0]) : int'(field[TRIM_BITS-1:0]);
    endfunction

    function automatic real comparator_threshold(int comparator);
        return threshold[comparator * CODES + trim_code(comparator) + CODE_MAX];
    endfunction

    // Bootstrapped switch: differential held error, interpolated in its table and extrapolated past its ends
    function automatic real sampled(real vin);
        int n;
        n = 0;
        while (n < switch_points - 2 && vin > switch_input_v[n + 1]) n++;
        return vin + switch_error_v[n] + (switch_error_v[n + 1] - switch_error_v[n])
            * (vin - switch_input_v[n]) / (switch_input_v[n + 1] - switch_input_v[n]);
    endfunction

    function automatic real gaussian();
        return noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // StrongARM regeneration: time grows with the log of the overdrive, and a tie never resolves
    function automatic real decision_ns(real overdrive);
        real magnitude;
        magnitude = overdrive < 0 ? -overdrive : overdrive;
        if (magnitude == 0.0) return 1.0e9;
        if (magnitude > FULL_OVERDRIVE_V) magnitude = FULL_OVERDRIVE_V;
        return decision_1mv_ns + regeneration_ns * $ln(1.0e-3 / magnitude);
    endfunction

    // Conversion

    always @(negedge clk) begin : convert
        real total_f, plates_f, residue, seen, overdrive, step, dip, pending, time_ns, window_ns, reference_ns;
        logic decision, reference_decision;
        int fired;

        d <= '0;
        dref <= 1'b0;
        done <= 1'b0;
        refdone <= 1'b0;
        window_ns = PERIOD_NS - TRACK_NS;
        total_f = (2 ** (BITS - 1) - 1) * unit_f + dummy_f + parasitic_f;

        if (zero) begin
            // plates shorted, bit chain idle, the reference fires beside the MSB's slot
            overdrive = 0.0 - comparator_threshold(REFERENCE) - gaussian();
            reference_ns = first_fire_ns + decision_ns(overdrive);
            if (reference_ns < window_ns) begin
                dref <= #(reference_ns) overdrive > 0;
                refdone <= #(reference_ns) 1'b1;
            end
        end else begin
            residue = sampled($bitstoreal(vin_bits));
            pending = 0.0;
            fired = 0;
            time_ns = first_fire_ns;
            for (int k = BITS - 1; k >= 0; k--) begin
                // a fired comparator's larger gate charge divides the residue on the plates
                fired += refsel[k] ? 2 : 1;
                plates_f = total_f + fired * fired_f;
                seen = residue * total_f / plates_f;

                if (refsel[k]) begin
                    overdrive = seen - comparator_threshold(REFERENCE) - gaussian();
                    reference_decision = overdrive > 0;
                    reference_ns = time_ns + decision_ns(overdrive);
                    if (reference_ns < window_ns) begin
                        dref <= #(reference_ns) reference_decision;
                        refdone <= #(reference_ns) 1'b1;
                        residue += reference_decision ? kick_one_v : kick_zero_v;
                    end
                end

                // a decision still pending when CLK rises leaves this bit and every later one at 0
                overdrive = seen - comparator_threshold(k) - gaussian();
                decision = overdrive > 0;
                if (time_ns + decision_ns(overdrive) >= window_ns) break;
                time_ns += decision_ns(overdrive);
                d[k] <= #(time_ns) decision;
                if (k == 0) done <= #(time_ns) 1'b1;
                residue += decision ? kick_one_v : kick_zero_v;

                // The step of bit k reaches the next comparator with VREF still dipped by the charge
                // it drew, and the rest of the step once the decoupling has recovered
                residue += pending;
                pending = 0.0;
                if (k > 0) begin
                    step = (vref_v - vref_drop_v) * 2.0 ** (k - 1) * unit_f / total_f;
                    dip = vref_dip_v_per_c * 2.0 ** (k - 2) * unit_f;
                    residue -= (decision ? 1.0 : -1.0) * step * (1.0 - dip);
                    pending = -(decision ? 1.0 : -1.0) * step * dip;
                    time_ns += delay_ns[k];
                end
            end
        end
    end
endmodule
