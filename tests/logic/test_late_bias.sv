`timescale 1ns / 1ps

// Calibration held off by BIAS_OK, and restarted when it falls
module test_late_bias;

    `include "turc_logic_bench.svh"

    logic [14:0] reference_codes;

    // Count the edges on which the logic left its held state
    task automatic watch_hold(input int edges, output int violations);
        violations = 0;
        repeat (edges) begin
            @(posedge clk);
            #0.1;
            if (cal !== 1'b1 || {trim1, trim2, trim3} !== {3{5'd16}} || cal_done !== 1'b0
                || above !== 3'b000 || ratio_outputs() !== 4'b0000)
                violations++;
        end
    endtask

    task automatic raise_bias(output int rise_edge);
        @(negedge clk);
        #(PERIOD_NS * 0.2);
        bias_ok = 1'b1;
        rise_edge = edge_count;
    endtask

    task automatic wait_done_from(input int start_edge, output int done_edge);
        done_edge = -1;
        repeat (100) begin
            @(posedge clk);
            #0.1;
            if (cal_done === 1'b1) begin
                done_edge = edge_count - start_edge;
                return;
            end
        end
    endtask

    initial begin
        int done_edge;
        int rise_edge;
        int violations;

        set_offsets(4.2, -6.6, 1.4);
        set_inputs(5.0, -5.0, 5.0);

        // Bias up before release
        bias_ok = 1'b1;
        hold_reset(4);
        release_reset();
        wait_cal_done(100, done_edge);
        reference_codes = {trim1, trim2, trim3};
        report("early bias", done_edge == DONE_EDGES,
               $sformatf("cal_done on edge %0d, codes %0d %0d %0d", done_edge, trim1, trim2, trim3));

        // Bias long after release
        bias_ok = 1'b0;
        hold_reset(4);
        release_reset();
        watch_hold(200, violations);
        report("late bias hold", violations == 0,
               $sformatf("%0d of 200 edges left the held state while bias_ok was low", violations));
        raise_bias(rise_edge);
        wait_done_from(rise_edge, done_edge);
        report("late bias done", done_edge == DONE_EDGES,
               $sformatf("cal_done on edge %0d after bias_ok rose, expected %0d", done_edge, DONE_EDGES));
        report("late bias codes", {trim1, trim2, trim3} === reference_codes,
               $sformatf("codes %0d %0d %0d, early-bias run %0d %0d %0d", trim1, trim2, trim3,
                         reference_codes[14:10], reference_codes[9:5], reference_codes[4:0]));

        // Bias lost after calibration
        repeat (10) @(posedge clk);
        @(negedge clk);
        bias_ok = 1'b0;
        repeat (3) @(posedge clk);
        #0.1;
        watch_hold(20, violations);
        report("bias lost hold", violations == 0,
               $sformatf("%0d of 20 edges left the held state, from the third edge after bias_ok fell",
                         violations));
        raise_bias(rise_edge);
        wait_done_from(rise_edge, done_edge);
        report("bias lost recalibration", done_edge == DONE_EDGES
               && {trim1, trim2, trim3} === reference_codes,
               $sformatf("cal_done on edge %0d after bias_ok returned, codes %0d %0d %0d",
                         done_edge, trim1, trim2, trim3));

        // Bias lost in the middle of the search
        bias_ok = 1'b0;
        hold_reset(4);
        bias_ok = 1'b1;
        release_reset();
        repeat (15) @(posedge clk);
        @(negedge clk);
        bias_ok = 1'b0;
        repeat (3) @(posedge clk);
        #0.1;
        watch_hold(10, violations);
        raise_bias(rise_edge);
        wait_done_from(rise_edge, done_edge);
        report("bias lost in search", violations == 0 && done_edge == DONE_EDGES
               && {trim1, trim2, trim3} === reference_codes,
               $sformatf("%0d hold violations, cal_done on edge %0d after bias_ok returned, codes %0d %0d %0d",
                         violations, done_edge, trim1, trim2, trim3));

        finish_tests();
    end

endmodule
