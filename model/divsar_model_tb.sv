`timescale 1ns / 1ps

// Model bench: the core model and the calibration logic from reset, one input value a conversion
module divsar_model_tb;
    localparam int BITS = 8;
    localparam int TRIM_BITS = 7;
    localparam int WIDTH = (BITS + 1) * (TRIM_BITS + 1);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic raw = 1'b0;
    logic zero_req = 1'b0;
    logic [63:0] vin_bits = $realtobits(0.0);
    logic [BITS-1:0] d, refsel, code, core_refsel;
    logic dref, done, refdone, zero, valid, locked, core_zero;
    logic [WIDTH-1:0] trim, core_trim, trim_held;

    divsar_core_model #(.BITS(BITS), .TRIM_BITS(TRIM_BITS)) core (
        .clk, .zero(core_zero), .refsel(core_refsel), .trim(core_trim), .vin_bits, .d, .dref, .done, .refdone);

    divsar_cal #(.BITS(BITS), .TRIM_BITS(TRIM_BITS)) cal (
        .clk, .rst_n, .cal_en(1'b1), .zero_req, .d, .dref, .done, .refdone,
        .refsel, .zero, .trim, .code, .valid, .locked);

    // Raw runs keep every trim at code 0 and never zero. The logic stays in reset there, because
    // its outputs are not used and it costs the simulation as much again as the core.
    assign core_trim = raw ? '0 : trim;
    assign core_zero = raw ? 1'b0 : zero;
    assign core_refsel = raw ? 8'h80 : refsel;

    // 40 MHz, high (track) for 6.25 ns
    always begin
        #18.75 clk = 1'b1;
        #6.25 clk = 1'b0;
    end

    always @(negedge clk) trim_held = core_trim;

    initial begin
        string stimulus_path, record_path, step_path;
        int stimulus, record, count, conversion, step, request;
        real vin;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("record=%s", record_path))
            $fatal(1, "divsar_model_tb: +stimulus= and +record= are needed");
        raw = $test$plusargs("raw");

        // optional parameter step and ZERO_REQ pulse, each before the conversion it names
        if (!$value$plusargs("step=%d", step)) step = -1;
        if (step >= 0 && !$value$plusargs("step_parameters=%s", step_path))
            $fatal(1, "divsar_model_tb: +step= needs +step_parameters=");
        if (!$value$plusargs("request=%d", request)) request = -1;

        stimulus = $fopen(stimulus_path, "r");
        record = $fopen(record_path, "w");
        if (stimulus == 0 || record == 0) $fatal(1, "divsar_model_tb: cannot open %0s or %0s", stimulus_path, record_path);

        // two conversions in reset
        repeat (2) @(posedge clk);
        #1 rst_n = !raw;

        conversion = 0;
        while (!$feof(stimulus)) begin
            count = $fscanf(stimulus, "%f\n", vin);
            if (count != 1) $fatal(1, "divsar_model_tb: unreadable input of conversion %0d", conversion);
            vin_bits = $realtobits(vin);
            if (conversion == step) core.read_parameters(step_path);
            zero_req = request >= 0 && conversion >= request && conversion < request + 2;
            @(posedge clk);
            if ((^{d, dref, done, refdone, core_zero, core_refsel, trim_held}) === 1'bx)
                $fatal(1, "divsar_model_tb: unknown core input or output in conversion %0d: %b %b %b %b %b %b %h", conversion, d, dref, done, refdone, core_zero, core_refsel, trim_held);
            $fdisplay(record, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                d, dref, done, refdone, core_zero, core_refsel, code, valid, locked,
                trim_held[0 +: 8], trim_held[8 +: 8], trim_held[16 +: 8], trim_held[24 +: 8], trim_held[32 +: 8],
                trim_held[40 +: 8], trim_held[48 +: 8], trim_held[56 +: 8], trim_held[64 +: 8]);
            #1;
            conversion++;
        end
        $fclose(record);
        $finish;
    end
endmodule
