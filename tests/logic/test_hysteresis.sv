`timescale 1ns / 1ps

// Hysteresis shift of the trim codes, its hold after CAL_DONE, reversals and
// changes of HYST
module test_hysteresis;

    `include "turc_logic_bench.svh"

    localparam int HOLD = 32;
    localparam int EDGES = 90;
    localparam real FAR_MV = 20.0;

    int calibrated [1:3];

    function automatic int clamp(input int value);
        return value < 0 ? 0 : value > 31 ? 31 : value;
    endfunction

    // Shift applied to comparator k, read from its trim output and decision
    function automatic int applied(input int k);
        return above[k] ? calibrated[k] - trim_of(k) : trim_of(k) - calibrated[k];
    endfunction

    function automatic bit trims_shifted_by(input int h);
        for (int k = 1; k <= 3; k++)
            if (trim_of(k) != clamp(above[k] ? calibrated[k] - h : calibrated[k] + h)) return 1'b0;
        return 1'b1;
    endfunction

    function automatic string trims_seen();
        return $sformatf("codes %0d %0d %0d, trims %0d %0d %0d, above %b",
                         calibrated[1], calibrated[2], calibrated[3], trim1, trim2, trim3, above);
    endfunction

    // Inputs well past every trip point and shift, high where pattern is set
    task automatic set_sides(input logic [3:1] pattern);
        set_inputs(pattern[1] ? FAR_MV : -FAR_MV, pattern[2] ? FAR_MV : -FAR_MV,
                   pattern[3] ? FAR_MV : -FAR_MV);
    endtask

    // Calibrate and keep the codes found, which the trims show while h is 0
    task automatic calibrate(input real offset1, input real offset2, input real offset3,
                             output int done_edge);
        set_offsets(offset1, offset2, offset3);
        bias_ok = 1'b1;
        hold_reset(4);
        release_reset();
        wait_cal_done(100, done_edge);
        for (int k = 1; k <= 3; k++) calibrated[k] = trim_of(k);
    endtask

    task automatic pass_hold();
        repeat (HOLD + 4) @(posedge clk);
        #0.1;
    endtask

    // Shift at every setting, each comparator on both sides
    logic [3:1] sides [0:1] = '{3'b010, 3'b101};

    task automatic check_shifts();
        int done_edge;
        hyst = 2'b00;
        set_sides(3'b010);
        calibrate(7.0, -7.0, 3.0, done_edge);
        pass_hold();
        for (int setting = 0; setting < 4; setting++) begin
            foreach (sides[i]) begin
                change_hyst(setting[1:0]);
                set_sides(sides[i]);
                repeat (8) @(posedge clk);
                #0.1;
                report($sformatf("shift HYST=%b above %b", setting[1:0], sides[i]),
                       above === sides[i] && trims_shifted_by(2 * setting),
                       $sformatf("%s, expected a shift of %0d", trims_seen(), 2 * setting));
            end
        end
    endtask

    // Codes within six steps of both ends, and one at the end itself
    task automatic check_clamps();
        int done_edge;
        bit near_ends;
        hyst = 2'b00;
        set_sides(3'b010);
        calibrate(14.0, -14.0, 20.0, done_edge);
        near_ends = calibrated[1] > 25 && calibrated[1] < 31 && calibrated[2] > 0 && calibrated[2] < 6 && calibrated[3] == 31;
        change_hyst(2'b11);
        pass_hold();
        foreach (sides[i]) begin
            set_sides(sides[i]);
            repeat (8) @(posedge clk);
            #0.1;
            report($sformatf("clamp HYST=11 above %b", sides[i]),
                   near_ends && above === sides[i] && trims_shifted_by(6),
                   $sformatf("%s, expected a shift of 6 clamped to 0 and 31", trims_seen()));
        end
    endtask

    // Trims after each edge from the release, with HYST static or changing
    // every three edges through the search, ending on 11
    logic [14:0] reference_trace [1:EDGES];
    logic [14:0] trace [1:EDGES];
    logic [1:0] sequence_values [0:11] = '{2'b01, 2'b11, 2'b10, 2'b00, 2'b11, 2'b01,
                                           2'b10, 2'b11, 2'b00, 2'b10, 2'b01, 2'b11};

    task automatic record_calibration(input logic [1:0] setting, input bit changing, output int done_edge);
        set_offsets(7.0, -7.0, 3.0);
        set_sides(3'b000);
        bias_ok = 1'b1;
        hyst = setting;
        hold_reset(4);
        release_reset();
        done_edge = -1;
        for (int k = 1; k <= EDGES; k++) begin
            @(posedge clk);
            #0.1;
            trace[k] = {trim1, trim2, trim3};
            if (cal_done === 1'b1 && done_edge < 0) done_edge = k;
            if (changing && k % 3 == 0 && k / 3 <= 12) begin
                #3.4;
                hyst = sequence_values[k / 3 - 1];
            end
        end
    endtask

    function automatic int first_difference();
        for (int k = 1; k <= EDGES; k++) if (trace[k] !== reference_trace[k]) return k;
        return -1;
    endfunction

    task automatic check_calibration_hold();
        int reference_done;
        int done_edge;
        int differs;
        logic [14:0] shifted;

        record_calibration(2'b00, 1'b0, reference_done);
        for (int k = 1; k <= EDGES; k++) reference_trace[k] = trace[k];
        for (int k = 1; k <= 3; k++) calibrated[k] = reference_trace[reference_done][19 - 5 * k -: 5];
        shifted = {5'(calibrated[1] + 6), 5'(calibrated[2] + 6), 5'(calibrated[3] + 6)};

        record_calibration(2'b11, 1'b0, done_edge);
        differs = first_difference();
        report("h zero in calibration, HYST=11",
               done_edge == DONE_EDGES && reference_done == DONE_EDGES && (differs < 0 || differs > done_edge),
               $sformatf("CAL_DONE on edge %0d (HYST=00 on %0d), trims first differ on edge %0d",
                         done_edge, reference_done, differs));
        report("h held for 32 edges after CAL_DONE",
               differs == done_edge + HOLD && trace[differs] === shifted,
               $sformatf("shift first seen on edge %0d, CAL_DONE on %0d, trims %0d %0d %0d there, expected %0d %0d %0d",
                         differs, done_edge, trace[differs > 0 ? differs : 1][14:10],
                         trace[differs > 0 ? differs : 1][9:5], trace[differs > 0 ? differs : 1][4:0],
                         shifted[14:10], shifted[9:5], shifted[4:0]));

        record_calibration(2'b00, 1'b1, done_edge);
        differs = first_difference();
        report("HYST changed in calibration",
               done_edge == DONE_EDGES && differs == done_edge + HOLD && trace[differs] === shifted,
               $sformatf("CAL_DONE on edge %0d, codes %0d %0d %0d (HYST=00: %0d %0d %0d), trims first differ on edge %0d",
                         done_edge, trace[done_edge > 0 ? done_edge : 1][14:10],
                         trace[done_edge > 0 ? done_edge : 1][9:5], trace[done_edge > 0 ? done_edge : 1][4:0],
                         calibrated[1], calibrated[2], calibrated[3], differs));
    endtask

    // Comparator 1 decides high on edge D and low again on D + 1, while
    // comparator 2 first crosses on D + 1. Each list holds ABOVE after the
    // edges D + 1 to D + 5.
    logic [1:5] above1_seen;
    logic [1:5] above2_seen;
    int trim1_seen [1:5];

    task automatic cross_and_return(input logic [1:0] setting, input bit back_again);
        int done_edge;
        hyst = setting;
        set_sides(3'b000);
        calibrate(7.0, -7.0, 3.0, done_edge);
        pass_hold();
        @(negedge clk);
        comparator1.input_mv = FAR_MV;
        @(negedge clk);
        comparator1.input_mv = -FAR_MV;
        comparator2.input_mv = FAR_MV;
        for (int k = 1; k <= 5; k++) begin
            @(posedge clk);
            #0.1;
            above1_seen[k] = above[1];
            above2_seen[k] = above[2];
            trim1_seen[k] = trim1;
            if (back_again && k == 1) begin
                #1.0;
                comparator1.input_mv = FAR_MV;
            end
        end
    endtask

    function automatic string crossing_seen();
        return $sformatf("ABOVE1 %b and ABOVE2 %b after edges D+1 to D+5, trim1 %0d %0d %0d %0d %0d, code %0d",
                         above1_seen, above2_seen, trim1_seen[1], trim1_seen[2], trim1_seen[3],
                         trim1_seen[4], trim1_seen[5], calibrated[1]);
    endfunction

    task automatic check_reversals();
        cross_and_return(2'b00, 1'b0);
        report("reversal at h=0", above1_seen === 5'b10000 && above2_seen === 5'b01111
               && trim1_seen[1] == calibrated[1] && trim1_seen[5] == calibrated[1], crossing_seen());

        cross_and_return(2'b11, 1'b0);
        report("first crossing at h=6", above1_seen[1] === 1'b1 && trim1_seen[1] == calibrated[1] - 6
               && above2_seen === 5'b01111, crossing_seen());
        report("reversal at h=6", above1_seen === 5'b11100 && trim1_seen[3] == calibrated[1] - 6
               && trim1_seen[4] == calibrated[1] + 6 && trim1_seen[5] == calibrated[1] + 6, crossing_seen());

        // The low decision falls inside the pause and is never loaded
        cross_and_return(2'b11, 1'b1);
        report("reversal inside the pause at h=6", above1_seen === 5'b11111
               && trim1_seen[1] == calibrated[1] - 6 && trim1_seen[5] == calibrated[1] - 6, crossing_seen());
    endtask

    // Both bits change one edge apart, so the first change shows for one
    // edge. The applied shift must go from the old to the new setting
    // directly, on every comparator.
    // Icarus crashes on automatic variables used inside a fork, so the
    // record is static.
    int seen [$];
    bit agree;

    task automatic check_one_edge_apart(input logic [1:0] from, input logic [1:0] via, input logic [1:0] to);
        string shifts = "";
        seen.delete();
        agree = 1'b1;
        change_hyst(from);
        repeat (8) @(posedge clk);
        fork
            begin
                change_hyst(via);
                change_hyst(to);
            end
            for (int k = 0; k < 12; k++) begin
                @(posedge clk);
                #0.1;
                if (applied(1) != applied(2) || applied(1) != applied(3)) agree = 1'b0;
                if (seen.size() == 0 || seen[$] != applied(1)) seen.push_back(applied(1));
            end
        join
        foreach (seen[i]) shifts = {shifts, $sformatf(" %0d", seen[i])};
        if (!agree) shifts = {shifts, ", the others differ"};
        report($sformatf("HYST %b to %b through %b", from, to, via),
               agree && seen.size() == 2 && seen[0] == 2 * from && seen[1] == 2 * to,
               {"applied shift on comparator 1:", shifts});
    endtask

    // Edges after a HYST change on which the trims moved, the change lying
    // just before edge 1
    int moved [$];

    task automatic watch_trims(input int edges);
        logic [14:0] previous = {trim1, trim2, trim3};
        moved.delete();
        for (int k = 1; k <= edges; k++) begin
            @(posedge clk);
            #0.1;
            if ({trim1, trim2, trim3} !== previous) moved.push_back(k);
            previous = {trim1, trim2, trim3};
        end
    endtask

    function automatic string moved_seen();
        string edges = moved.size() == 0 ? " none" : "";
        foreach (moved[i]) edges = {edges, $sformatf(" %0d", moved[i])};
        return {"trims moved on edges", edges};
    endfunction

    task automatic check_equal_reads();
        change_hyst(2'b00);
        repeat (8) @(posedge clk);

        // A lasting change: two synchroniser edges, two equal reads, then
        // the code flops load
        fork
            change_hyst(2'b11);
            watch_trims(10);
        join
        report("HYST applied after two equal reads", moved.size() == 1 && moved[0] == 5
               && trims_shifted_by(6), {moved_seen(), ", expected 5"});

        // 00 for one edge only
        fork
            begin
                change_hyst(2'b00);
                change_hyst(2'b11);
            end
            watch_trims(12);
        join
        report("HYST read on one edge is not applied", moved.size() == 0 && trims_shifted_by(6),
               moved_seen());

        // 00 for two edges
        fork
            begin
                change_hyst(2'b00);
                @(negedge clk);
                change_hyst(2'b11);
            end
            watch_trims(12);
        join
        report("HYST read on two edges is applied", moved.size() == 2 && moved[0] == 5 && moved[1] == 7,
               {moved_seen(), ", expected 5 and 7"});
    endtask

    initial begin
        check_shifts();
        check_clamps();
        check_calibration_hold();
        check_reversals();

        hyst = 2'b00;
        set_sides(3'b010);
        begin
            int done_edge;
            calibrate(7.0, -7.0, 3.0, done_edge);
        end
        pass_hold();
        check_one_edge_apart(2'b01, 2'b11, 2'b10);
        check_one_edge_apart(2'b01, 2'b00, 2'b10);
        check_one_edge_apart(2'b10, 2'b11, 2'b01);
        check_one_edge_apart(2'b10, 2'b00, 2'b01);
        check_one_edge_apart(2'b00, 2'b01, 2'b11);
        check_one_edge_apart(2'b00, 2'b10, 2'b11);
        check_one_edge_apart(2'b11, 2'b01, 2'b00);
        check_one_edge_apart(2'b11, 2'b10, 2'b00);
        check_equal_reads();

        finish_tests();
    end

endmodule
