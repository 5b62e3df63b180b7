`timescale 1ns / 1ps

// Core model alone with fixed trims, one input value and reference slot a conversion
module divsar_static_tb;
    localparam int BITS = 8;
    localparam int TRIM_BITS = 7;
    localparam int COMPARATORS = BITS + 1;

    logic clk = 1'b0;
    logic [63:0] vin_bits = $realtobits(0.0);
    logic [BITS-1:0] d, refsel = '0;
    logic dref, done, refdone;
    logic [COMPARATORS*(TRIM_BITS+1)-1:0] trim = '0;

    divsar_core_model #(.BITS(BITS), .TRIM_BITS(TRIM_BITS)) core (
        .clk, .zero(1'b0), .refsel, .trim, .vin_bits, .d, .dref, .done, .refdone);

    // 40 MHz, high (track) for 6.25 ns
    always begin
        #18.75 clk = 1'b1;
        #6.25 clk = 1'b0;
    end

    initial begin
        string trims_path, stimulus_path, record_path;
        int trims, stimulus, record, count, conversion, code, slot;
        real vin;

        if (!$value$plusargs("trims=%s", trims_path) || !$value$plusargs("stimulus=%s", stimulus_path)
            || !$value$plusargs("record=%s", record_path))
            $fatal(1, "divsar_static_tb: +trims=, +stimulus= and +record= are needed");
        trims = $fopen(trims_path, "r");
        stimulus = $fopen(stimulus_path, "r");
        record = $fopen(record_path, "w");
        if (trims == 0 || stimulus == 0 || record == 0)
            $fatal(1, "divsar_static_tb: cannot open %0s, %0s or %0s", trims_path, stimulus_path, record_path);

        // comparator 0 (LSB) first, the reference last, as signed codes
        for (int c = 0; c < COMPARATORS; c++) begin
            count = $fscanf(trims, "%d\n", code);
            if (count != 1 || code < -127 || code > 127) $fatal(1, "divsar_static_tb: bad trim code of comparator %0d", c);
            trim[c * (TRIM_BITS + 1) +: TRIM_BITS + 1] = code < 0 ? {1'b1, 7'(-code)} : {1'b0, 7'(code)};
        end
        $fclose(trims);

        // CLK falls first after its first rising edge, so the inputs start there
        @(posedge clk);
        #1;

        conversion = 0;
        while (!$feof(stimulus)) begin
            count = $fscanf(stimulus, "%f %d\n", vin, slot);
            if (count != 2 || slot < 0 || slot >= BITS) $fatal(1, "divsar_static_tb: unreadable input of conversion %0d", conversion);
            vin_bits = $realtobits(vin);
            refsel = BITS'(1) << slot;
            @(posedge clk);
            if ((^{d, dref, done, refdone}) === 1'bx) $fatal(1, "divsar_static_tb: unknown output in conversion %0d", conversion);
            $fdisplay(record, "%0d %0d %0d %0d", d, dref, done, refdone);
            #1;
            conversion++;
        end
        $fclose(record);
        $finish;
    end
endmodule
