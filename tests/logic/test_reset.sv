`timescale 1ns / 1ps

// No unknown output from the first clock edge on, through every reset path,
// with HYST nonzero and changing
module test_reset;

    `include "turc_logic_bench.svh"

    int unknown_samples = 0;
    logic [23:0] ever_unknown = '0;
    int samples = 0;
    time first_unknown = 0;
    bit watching = 1'b0;

    // Sample every output four times a cycle once the first edge has passed
    // Icarus evaluates $isunknown wrongly on a concatenation, so the outputs
    // are gathered into one vector first.
    initial begin
        logic [23:0] outputs;
        @(posedge clk);
        watching = 1'b1;
        forever begin
            #(PERIOD_NS / 4.0);
            samples++;
            outputs = {cal, trim1, trim2, trim3, above, uv, r43, r32, r21, cal_done};
            if ($isunknown(outputs)) begin
                if (unknown_samples == 0) first_unknown = $time;
                unknown_samples++;
            end
            for (int i = 0; i < 24; i++) begin
                if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
            end
        end
    end

    // HYST nonzero from time zero and changing every 13.3 ns, so its changes
    // fall at every phase of the clock
    logic [1:0] hyst_values [0:5] = '{2'b10, 2'b01, 2'b11, 2'b11, 2'b00, 2'b10};

    initial begin
        hyst = hyst_values[0];
        for (int k = 1; ; k++) begin
            #13.3;
            hyst = hyst_values[k % 6];
        end
    end

    // Trims away from the codes found, which only the hysteresis shift gives
    logic [14:0] found_codes;
    int shifted_samples = 0;

    always @(negedge clk) begin
        if (cal_done === 1'b1 && {trim1, trim2, trim3} !== found_codes) shifted_samples++;
    end

    function automatic bit reset_values();
        return cal === 1'b1 && {trim1, trim2, trim3} === {3{5'd16}} && cal_done === 1'b0
            && above === 3'b000 && ratio_outputs() === 4'b0000;
    endfunction

    initial begin
        int done_edge;

        // Reset from time zero, bias late
        set_offsets(2.5, -1.5, 0.5);
        set_inputs(5.0, -5.0, 5.0);
        rst_n = 1'b0;
        bias_ok = 1'b0;
        repeat (2) @(posedge clk);
        #0.1;
        report("reset values", reset_values(), $sformatf("held state two edges into reset, HYST %b", hyst));
        repeat (4) @(posedge clk);
        bias_ok = 1'b1;
        release_reset();
        wait_cal_done(100, done_edge);
        report("first calibration", done_edge == DONE_EDGES,
               $sformatf("cal_done on edge %0d", done_edge));

        // Decisions move while running
        for (int k = 0; k < 8; k++) begin
            set_inputs(k[0] ? 5.0 : -5.0, k[1] ? 5.0 : -5.0, k[2] ? 5.0 : -5.0);
            repeat (3) @(posedge clk);
        end

        // Asynchronous reset between edges, and without any clock edge
        @(negedge clk);
        #1.0;
        rst_n = 1'b0;
        #0.2;
        report("asynchronous reset", reset_values(), "held state 0.2 ns after rst_n fell, before any edge");
        hold_reset(3);
        release_reset();
        wait_cal_done(100, done_edge);
        report("second calibration", done_edge == DONE_EDGES,
               $sformatf("cal_done on edge %0d", done_edge));

        // Short reset pulse inside one clock phase
        @(posedge clk);
        #0.5;
        rst_n = 1'b0;
        #0.5;
        rst_n = 1'b1;
        release_edge = edge_count;
        #0.1;
        report("short reset pulse", cal === 1'b1 && cal_done === 1'b0,
               "a 0.5 ns pulse restarts the calibration");
        wait_cal_done(100, done_edge);
        report("third calibration", done_edge == DONE_EDGES,
               $sformatf("cal_done on edge %0d", done_edge));

        // Running past the hold with the shift applied, then reset again
        found_codes = {trim1, trim2, trim3};
        for (int k = 0; k < 16; k++) begin
            set_inputs(k[0] ? 5.0 : -5.0, k[1] ? 5.0 : -5.0, k[2] ? 5.0 : -5.0);
            repeat (5) @(posedge clk);
        end
        report("hysteresis in operation", shifted_samples > 0,
               $sformatf("%0d samples with trims shifted from the codes found", shifted_samples));
        @(negedge clk);
        #1.0;
        rst_n = 1'b0;
        #0.2;
        report("asynchronous reset with hysteresis", reset_values(),
               $sformatf("held state 0.2 ns after rst_n fell, HYST %b", hyst));
        hold_reset(3);
        release_reset();
        wait_cal_done(100, done_edge);
        report("fourth calibration", done_edge == DONE_EDGES && {trim1, trim2, trim3} === found_codes,
               $sformatf("cal_done on edge %0d, codes %0d %0d %0d", done_edge, trim1, trim2, trim3));

        // Bias lost while running
        bias_ok = 1'b0;
        repeat (6) @(posedge clk);
        bias_ok = 1'b1;
        repeat (60) @(posedge clk);

        report("unknown outputs", watching && unknown_samples == 0,
               $sformatf("%0d unknown samples of %0d, first at %0t", unknown_samples, samples,
                         first_unknown));

        // figure for the sign-off row: output bits that were ever unknown
        begin
            int count = 0;
            for (int i = 0; i < 24; i++) count += ever_unknown[i];
            $display("unknowns = %0d", watching ? count : 24);
        end
        finish_tests();
    end

endmodule
