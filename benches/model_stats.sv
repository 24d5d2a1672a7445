`timescale 1ns / 1ps

// Calibration statistics of the model: many dice in one run, re-reset between dice
module model_stats;

    localparam real BIN_MV = 0.05;
    localparam int BINS = 120;

    real vbat = 3.0;

    `include "model_harness.svh"

    // Die offsets come from a generator of our own, so the model's noise
    // sequence stays the one its +seed gives.
    int die_state;

    function automatic real gaussian();
        real u1 = (real'({$random(die_state)}) + 0.5) / 4294967296.0;
        real u2 = (real'({$random(die_state)}) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // Model parameters, all comparators share them
    function automatic real step_mv();
        return dut.comp1.trim_step_mv;
    endfunction

    function automatic real half_mv();
        return dut.comp1.half_step_mv;
    endfunction

    function automatic real systematic_mv();
        return dut.comp1.comp_offset_mv;
    endfunction

    // Decision input at the trip point with CAL low and no noise
    function automatic real residual_mv(input real offset_mv, input int code);
        return systematic_mv() + offset_mv - step_mv() * (code - 16) - half_mv();
    endfunction

    // Code that would centre the residual, unclamped
    function automatic int ideal_code(input real offset_mv);
        return int'($floor(16.0 + (systematic_mv() + offset_mv - half_mv()) / step_mv() + 0.5));
    endfunction

    // Tallies
    int dice = 10000;
    real sigma_mv = -1.0;
    int die_seed = 1;
    string histogram_path = "";
    string codes_path = "";

    // Hysteresis at HYST = 1 to 3 (h = 2, 4, 6 steps), from each calibrated
    // code: the codes the logic applies below and above the trip point,
    // clamped to the trim range
    localparam int CHECKED_DICE = 100;
    int clamped [1:3];
    int clamped_dice [1:3];
    int narrowest [1:3];
    real width_sum [1:3];
    int applied_checks = 0;
    int applied_mismatches = 0;
    int code [1:3];

    int histogram [0:BINS+1];
    int code_count [1:3][0:31];
    int comparators = 0;
    int beyond_1mv = 0;
    int beyond_2mv = 0;
    int outside_range = 0;
    int dice_outside = 0;
    int outside_misses = 0;
    int wrong_done = 0;
    int unknown_codes = 0;
    real sum = 0.0;
    real sum_squares = 0.0;
    real worst = 0.0;
    real drawn_sum = 0.0;
    real drawn_squares = 0.0;
    string worst_case = "";
    string first_wrong_done = "";

    task automatic tally(input int die, input int k, input real offset_mv, input int code);
        real residual = residual_mv(offset_mv, code);
        real size = residual < 0.0 ? -residual : residual;
        int ideal = ideal_code(offset_mv);
        int bin = int'($floor(residual / BIN_MV)) + BINS / 2 + 1;

        comparators++;
        sum += residual;
        sum_squares += residual * residual;
        drawn_sum += offset_mv;
        drawn_squares += offset_mv * offset_mv;
        if (bin < 0) bin = 0;
        if (bin > BINS + 1) bin = BINS + 1;
        histogram[bin]++;
        code_count[k][code]++;
        if (size > 1.0) beyond_1mv++;
        if (size > 2.0) beyond_2mv++;
        if (size > worst) begin
            worst = size;
            worst_case = $sformatf("die %0d comparator %0d, offset %+.3f mV, code %0d (ideal %0d), residual %+.3f mV",
                                   die, k, offset_mv, code, ideal, residual);
        end
        if (ideal < 0 || ideal > 31) begin
            outside_range++;
            $display("outside die %0d comparator %0d offset_mv %+.3f code %0d ideal %0d residual_mv %+.3f",
                     die, k, offset_mv, code, ideal, residual);
        end
    endtask

    task automatic tally_hysteresis();
        for (int setting = 1; setting <= 3; setting++) begin
            bit any = 1'b0;
            for (int k = 1; k <= 3; k++) begin
                int h = 2 * setting;
                int up = code[k] + h > 31 ? 31 : code[k] + h;
                int down = code[k] - h < 0 ? 0 : code[k] - h;
                if (up - down < 2 * h) begin
                    clamped[setting]++;
                    any = 1'b1;
                end
                if (up - down < narrowest[setting]) narrowest[setting] = up - down;
                width_sum[setting] += up - down;
            end
            if (any) clamped_dice[setting]++;
        end
    endtask

    // The codes the logic applies at HYST = 3 once the 32 edges after
    // CAL_DONE have passed, at VBAT 3.0 V (ABOVE1 high, the others low)
    task automatic check_applied();
        hyst = 2'b11;
        repeat (40) @(posedge clk);
        #0.5;
        for (int k = 1; k <= 3; k++) begin
            int expected = above[k] ? (code[k] < 6 ? 0 : code[k] - 6) : (code[k] + 6 > 31 ? 31 : code[k] + 6);
            applied_checks++;
            if (code_of(k) != expected) begin
                if (applied_mismatches == 0)
                    $display("applied code %0d of comparator %0d, expected %0d from calibrated %0d",
                             code_of(k), k, expected, code[k]);
                applied_mismatches++;
            end
        end
        hyst = 2'b00;
    endtask

    task automatic write_files();
        int file;
        if (histogram_path != "") begin
            file = $fopen(histogram_path, "w");
            if (file == 0) $fatal(1, "cannot write %s", histogram_path);
            $fdisplay(file, "low_mv high_mv count");
            $fdisplay(file, "-inf %.3f %0d", -BINS / 2 * BIN_MV, histogram[0]);
            for (int bin = 1; bin <= BINS; bin++)
                $fdisplay(file, "%.3f %.3f %0d", (bin - 1 - BINS / 2) * BIN_MV, (bin - BINS / 2) * BIN_MV,
                          histogram[bin]);
            $fdisplay(file, "%.3f inf %0d", BINS / 2 * BIN_MV, histogram[BINS + 1]);
            $fclose(file);
        end
        if (codes_path != "") begin
            file = $fopen(codes_path, "w");
            if (file == 0) $fatal(1, "cannot write %s", codes_path);
            $fdisplay(file, "code comp1 comp2 comp3");
            for (int code = 0; code < 32; code++)
                $fdisplay(file, "%0d %0d %0d %0d", code, code_count[1][code], code_count[2][code],
                          code_count[3][code]);
            $fclose(file);
        end
    endtask

    task automatic summarize();
        if (comparators < 2) $fatal(1, "only %0d comparators calibrated", comparators);
        begin : figures
        real mean = sum / comparators;
        real sigma = $sqrt((sum_squares - comparators * mean * mean) / (comparators - 1));
        real drawn_mean = drawn_sum / comparators;
        real drawn_sigma = $sqrt((drawn_squares - comparators * drawn_mean * drawn_mean) / (comparators - 1));
        $display("dice = %0d", dice);
        $display("comparators = %0d", comparators);
        $display("drawn_mean_mv = %.4f", drawn_mean);
        $display("drawn_sigma_mv = %.4f", drawn_sigma);
        $display("residual_mean_mv = %.4f", mean);
        $display("residual_sigma_mv = %.4f", sigma);
        $display("residual_worst_mv = %.4f", worst);
        $display("worst_case = %s", worst_case);
        $display("beyond_1mv = %0d", beyond_1mv);
        $display("beyond_2mv = %0d", beyond_2mv);
        $display("beyond_1mv_pct = %.4f", 100.0 * beyond_1mv / comparators);
        $display("beyond_2mv_pct = %.4f", 100.0 * beyond_2mv / comparators);
        $display("outside_comparators = %0d", outside_range);
        $display("outside_dice = %0d", dice_outside);
        $display("outside_not_at_end_code = %0d", outside_misses);
        $display("wrong_done = %0d %s", wrong_done, first_wrong_done);
        $display("unknown_codes = %0d", unknown_codes);
        for (int setting = 1; setting <= 3; setting++) begin
            real mean_steps = width_sum[setting] / comparators;
            $display("hysteresis %0d h %0d width_mean_steps %.4f width_mean_mv %.4f narrowest_steps %0d narrowest_mv %.4f clamped %0d clamped_pct %.4f clamped_dice %0d",
                     setting, 2 * setting, mean_steps, mean_steps * step_mv(), narrowest[setting],
                     narrowest[setting] * step_mv(), clamped[setting], 100.0 * clamped[setting] / comparators,
                     clamped_dice[setting]);
        end
        $display("applied_checks = %0d", applied_checks);
        $display("applied_mismatches = %0d", applied_mismatches);
        end
    endtask

    initial begin
        void'($value$plusargs("dice=%d", dice));
        void'($value$plusargs("die_seed=%d", die_seed));
        void'($value$plusargs("histogram=%s", histogram_path));
        void'($value$plusargs("codes=%s", codes_path));
        if (!$value$plusargs("untrimmed_sigma_mv=%f", sigma_mv) || sigma_mv <= 0.0)
            $fatal(1, "no +untrimmed_sigma_mv");
        die_state = die_seed;
        for (int bin = 0; bin <= BINS + 1; bin++) histogram[bin] = 0;
        for (int k = 1; k <= 3; k++)
            for (int code = 0; code < 32; code++) code_count[k][code] = 0;
        for (int setting = 1; setting <= 3; setting++) begin
            clamped[setting] = 0;
            clamped_dice[setting] = 0;
            narrowest[setting] = 99;
            width_sum[setting] = 0.0;
        end

        #1.0;
        $display("model stats: %0d dice, sigma %.3f mV, systematic %+.3f mV, step %.4f mV, half step %.4f mV, noise %.3f mV rms, die seed %0d, noise seed %0d",
                 dice, sigma_mv, systematic_mv(), step_mv(), half_mv(), dut.comp1.noise_mv, die_seed,
                 dut.comp1.seed);

        for (int die = 1; die <= dice; die++) begin
            real offsets [1:3];
            int done_edge;
            int outside_before;
            outside_before = outside_range;
            for (int k = 1; k <= 3; k++) offsets[k] = sigma_mv * gaussian();
            set_offsets(offsets[1], offsets[2], offsets[3]);
            reset_and_calibrate(done_edge);
            if (done_edge != DONE_EDGE || cal !== 1'b0) begin
                if (wrong_done == 0)
                    first_wrong_done = $sformatf("die %0d: CAL_DONE at edge %0d, CAL %b", die, done_edge, cal);
                wrong_done++;
            end
            if ($isunknown(codes)) begin
                unknown_codes++;
                continue;
            end
            for (int k = 1; k <= 3; k++) tally(die, k, offsets[k], code_of(k));
            for (int k = 1; k <= 3; k++) code[k] = code_of(k);
            tally_hysteresis();
            if (die <= CHECKED_DICE) check_applied();
            if (outside_range != outside_before) dice_outside++;
            for (int k = 1; k <= 3; k++) begin
                int ideal;
                int code;
                ideal = ideal_code(offsets[k]);
                code = code_of(k);
                if ((ideal < 0 && code != 0) || (ideal > 31 && code != 31)) outside_misses++;
            end
        end

        summarize();
        write_files();
        $display("done");
        $finish;
    end

endmodule
