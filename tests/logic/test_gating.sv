`timescale 1ns / 1ps

// Clock gates of the search state, the HYST setting and the effective codes,
// and reset and loss of BIAS_OK with HYST set
module test_gating;

    `include "turc_logic_bench.svh"

    localparam int HOLD = 32;
    localparam int QUIET_EDGE = DONE_EDGES + HOLD - 1;
    localparam real FAR_MV = 20.0;

    int calibrated [1:3];
    int reference [1:3];

    task automatic set_sides(input logic [3:1] pattern);
        set_inputs(pattern[1] ? FAR_MV : -FAR_MV, pattern[2] ? FAR_MV : -FAR_MV,
                   pattern[3] ? FAR_MV : -FAR_MV);
    endtask

    function automatic bit held();
        return cal === 1'b1 && {trim1, trim2, trim3} === {3{5'd16}} && cal_done === 1'b0
            && above === 3'b000 && ratio_outputs() === 4'b0000;
    endfunction

    function automatic bit codes_shifted_by(input int h);
        for (int k = 1; k <= 3; k++)
            if (trim_of(k) != (above[k] ? calibrated[k] - h : calibrated[k] + h)) return 1'b0;
        return 1'b1;
    endfunction

    // One calibration from a release of RST_N or a rise of BIAS_OK just
    // before edge 1: the edge of CAL_DONE, the first edge with the codes
    // shifted, the last search clock pulse, and pulses in the 100 edges after
    int done_edge;
    int shift_edge;
    int last_pulse;
    int late_pulses;

    task automatic follow_calibration(input int start_edge);
        int pulses;
        done_edge = -1;
        shift_edge = -1;
        for (int k = 1; k <= 120; k++) begin
            @(posedge clk);
            #0.1;
            if (cal_done === 1'b1 && done_edge < 0) begin
                done_edge = k;
                for (int j = 1; j <= 3; j++) calibrated[j] = trim_of(j);
            end
            if (done_edge > 0 && shift_edge < 0 && !codes_shifted_by(0)) shift_edge = k;
        end
        last_pulse = last_search_pulse - start_edge;
        pulses = search_pulses;
        repeat (100) @(posedge clk);
        #0.1;
        late_pulses = search_pulses - pulses;
    endtask

    function automatic string calibration_seen();
        return $sformatf("CAL_DONE on edge %0d, shift from edge %0d, last search clock on edge %0d, %0d pulses in the next 100 edges, codes %0d %0d %0d, trims %0d %0d %0d",
                         done_edge, shift_edge, last_pulse, late_pulses, calibrated[1], calibrated[2],
                         calibrated[3], trim1, trim2, trim3);
    endfunction

    function automatic bit calibration_as_first(input int h);
        return done_edge == DONE_EDGES && shift_edge == DONE_EDGES + HOLD && last_pulse == QUIET_EDGE
            && late_pulses == 0 && calibrated[1] == reference[1] && calibrated[2] == reference[2]
            && calibrated[3] == reference[3] && codes_shifted_by(h);
    endfunction

    // Pulses of each gate and edges with a trim change over a window
    int trim_changes;
    int setting_count;
    int code_count [1:3];

    task automatic count_window(input int edges);
        logic [14:0] previous = {trim1, trim2, trim3};
        int setting_start = setting_pulses;
        int code_start [1:3];
        for (int k = 1; k <= 3; k++) code_start[k] = code_pulses[k];
        trim_changes = 0;
        repeat (edges) begin
            @(posedge clk);
            #0.1;
            if ({trim1, trim2, trim3} !== previous) trim_changes++;
            previous = {trim1, trim2, trim3};
        end
        setting_count = setting_pulses - setting_start;
        for (int k = 1; k <= 3; k++) code_count[k] = code_pulses[k] - code_start[k];
    endtask

    function automatic bit codes_loaded(input int count1, input int count2, input int count3);
        return code_count[1] == count1 && code_count[2] == count2 && code_count[3] == count3;
    endfunction

    function automatic string window_seen();
        return $sformatf("trims changed on %0d edges, setting clock %0d pulses, code clocks %0d %0d %0d",
                         trim_changes, setting_count, code_count[1], code_count[2], code_count[3]);
    endfunction

    initial begin
        int start;
        int pulses;
        int first_pulse;

        // First calibration with HYST = 11 throughout
        set_offsets(7.0, -7.0, 3.0);
        set_sides(3'b010);
        hyst = 2'b11;
        bias_ok = 1'b1;
        hold_reset(4);
        release_reset();
        follow_calibration(release_edge);
        for (int k = 1; k <= 3; k++) reference[k] = calibrated[k];
        report("search clock stops at QUIET", done_edge == DONE_EDGES && last_pulse == QUIET_EDGE
               && late_pulses == 0 && shift_edge == DONE_EDGES + HOLD && codes_shifted_by(6),
               {calibration_seen(), $sformatf(", expected the last pulse on edge %0d", QUIET_EDGE)});

        // Static taps and setting
        count_window(200);
        report("no clock pulses while static", trim_changes == 0 && setting_count == 0
               && codes_loaded(0, 0, 0), {window_seen(), " over 200 edges"});

        // A new setting loads each effective code once
        fork
            change_hyst(2'b01);
            count_window(20);
        join
        report("HYST change loads each code once", trim_changes == 1 && setting_count == 3
               && codes_loaded(1, 1, 1) && codes_shifted_by(2), window_seen());

        // Decisions moving at h = 0 change no code
        change_hyst(2'b00);
        repeat (10) @(posedge clk);
        fork
            for (int k = 0; k < 10; k++) begin
                set_sides(k[0] ? 3'b101 : 3'b010);
                repeat (4) @(posedge clk);
            end
            count_window(40);
        join
        report("decisions at h=0 load no code", trim_changes == 0 && codes_loaded(0, 0, 0)
               && above === 3'b101, window_seen());

        // A crossing at h = 6 loads the code and then counts down its pause
        change_hyst(2'b11);
        set_sides(3'b010);
        repeat (10) @(posedge clk);
        fork
            begin
                @(negedge clk);
                comparator1.input_mv = FAR_MV;
            end
            count_window(20);
        join
        report("crossing at h=6 loads its own code", trim_changes == 1 && codes_loaded(3, 0, 0)
               && above === 3'b011 && codes_shifted_by(6),
               {window_seen(), ", expected 3 on comparator 1 (the code, then two edges of pause)"});

        // Loss of BIAS_OK: the search clock runs again on the third edge
        set_sides(3'b010);
        repeat (10) @(posedge clk);
        @(negedge clk);
        #1.0;
        bias_ok = 1'b0;
        start = edge_count;
        pulses = search_pulses;
        repeat (3) @(posedge clk);
        #0.1;
        first_pulse = last_search_pulse - start;
        report("BIAS_OK loss with HYST=11", held() && search_pulses - pulses == 1 && first_pulse == 3,
               $sformatf("cal %b, trims %0d %0d %0d, cal_done %b, above %b three edges after BIAS_OK fell; search clock from edge %0d",
                         cal, trim1, trim2, trim3, cal_done, above, first_pulse));
        repeat (10) @(posedge clk);
        @(negedge clk);
        #1.0;
        bias_ok = 1'b1;
        start = edge_count;
        follow_calibration(start);
        report("recalibration after BIAS_OK loss", calibration_as_first(6), calibration_seen());

        // Reset between edges: the held state at once, the search clock on
        // the next edge
        @(negedge clk);
        #1.0;
        rst_n = 1'b0;
        start = edge_count;
        pulses = search_pulses;
        #0.2;
        report("reset with HYST=11", held(),
               $sformatf("cal %b, trims %0d %0d %0d, cal_done %b, above %b 0.2 ns after RST_N fell",
                         cal, trim1, trim2, trim3, cal_done, above));
        @(posedge clk);
        #0.1;
        report("search clock runs in reset", search_pulses - pulses == 1 && last_search_pulse == start + 1,
               $sformatf("%0d pulses on the first edge after RST_N fell", search_pulses - pulses));
        hold_reset(3);
        release_reset();
        follow_calibration(release_edge);
        report("recalibration after reset", calibration_as_first(6), calibration_seen());

        finish_tests();
    end

endmodule
