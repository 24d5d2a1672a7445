`timescale 1ns / 1ps

// Self-checking testbench: the product's logic inside the real-number model
module logic_bench;

    localparam int CAL_FALL_EDGE = 27;
    localparam real RAMP_V_PER_NS = 1e-4;

    real vbat = 3.0;

    `include "model_harness.svh"

    int failures = 0;
    int start_edge = 0;
    int cal_fall_edge = -1;
    int cal_falls = 0;
    int unknowns = 0;
    int early_outputs = 0;
    string first_unknown = "";
    string first_early = "";

    wire [24:0] observed = {above, ratios, cal_done, cal, codes};

    always @(negedge cal) begin
        cal_fall_edge = edge_count - start_edge;
        cal_falls++;
    end

    // Checks across every case
    always @(negedge clk) begin
        if (edge_count > 0 && $isunknown(observed)) begin
            if (unknowns == 0)
                first_unknown = $sformatf(", first at %.1f ns above %b ratios %b cal_done %b cal %b codes %b %b %b",
                                          $realtime, above, ratios, cal_done, cal, trim1, trim2, trim3);
            unknowns++;
        end
    end

    always @(above, uv, r43, r32, r21, cal_done) begin
        #0.001;
        if (cal_done !== 1'b1 && {above, ratios} !== 7'b0) begin
            if (early_outputs == 0)
                first_early = $sformatf(", first at %.3f ns above %b ratios %b cal_done %b",
                                        $realtime, above, ratios, cal_done);
            early_outputs++;
        end
    end

    // Reporting
    task automatic report(input string name, input bit ok, input string seen);
        if (ok) begin
            $display("PASS %s: %s", name, seen);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, seen);
        end
    endtask

    // Offsets, codes and residuals
    function automatic real step_mv();
        return dut.comp1.trim_step_mv;
    endfunction

    function automatic real total_offset_mv(input int k);
        case (k)
            1: return dut.comp1.comp_offset_mv + dut.comp1.offset_v * 1e3;
            2: return dut.comp2.comp_offset_mv + dut.comp2.offset_v * 1e3;
            default: return dut.comp3.comp_offset_mv + dut.comp3.offset_v * 1e3;
        endcase
    endfunction

    // Input-referred offset left in normal operation at a code
    function automatic real residual_mv(input int k, input int code);
        return total_offset_mv(k) - step_mv() * (code - 16) - dut.comp1.half_step_mv;
    endfunction

    function automatic int ideal_code(input int k);
        int code = int'($floor(16.0 + (total_offset_mv(k) - dut.comp1.half_step_mv) / step_mv() + 0.5));
        return code < 0 ? 0 : code > 31 ? 31 : code;
    endfunction

    // A calibrated comparator is half a step off at worst. The allowance of
    // twice the noise covers a wrong majority at the last bit, which three
    // decisions make below 0.2% at that distance.
    function automatic real residual_limit_mv();
        real half = dut.comp1.half_step_mv;
        real other = step_mv() - half;
        return (half > other ? half : other) + 2.0 * dut.comp1.noise_mv;
    endfunction

    function automatic string ratio_name();
        if (r21) return "R21";
        if (r32) return "R32";
        if (r43) return "R43";
        if (uv) return "UV";
        return "none";
    endfunction

    task automatic set_noise(input real mv);
        dut.comp1.noise_mv = mv;
        dut.comp2.noise_mv = mv;
        dut.comp3.noise_mv = mv;
    endtask

    // Sequencing
    task automatic hold_reset();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // Releases land 1 ns after a falling edge, away from the rising edges
    task automatic release_reset();
        @(negedge clk);
        #1.0;
        rst_n = 1'b1;
        start_edge = edge_count;
        cal_fall_edge = -1;
        cal_falls = 0;
    endtask

    task automatic raise_bias();
        @(negedge clk);
        #1.0;
        bias_ok = 1'b1;
        start_edge = edge_count;
        cal_fall_edge = -1;
        cal_falls = 0;
    endtask

    // Edge after start_edge that raised CAL_DONE, or -1
    task automatic wait_done(output int done_edge);
        done_edge = -1;
        repeat (200) begin
            @(posedge clk);
            #0.1;
            if (cal_done === 1'b1) begin
                done_edge = edge_count - start_edge;
                return;
            end
        end
    endtask

    // Timing and codes of the calibration that just ran
    task automatic check_calibration(input int done_edge, inout bit ok, inout string seen);
        seen = {seen, $sformatf("CAL_DONE at edge %0d, CAL fell at edge %0d (%0d falls), codes",
                                done_edge, cal_fall_edge, cal_falls)};
        if (done_edge != DONE_EDGE || cal_fall_edge != CAL_FALL_EDGE || cal_falls != 1 || cal !== 1'b0)
            ok = 1'b0;
        for (int k = 1; k <= 3; k++) begin
            int code = code_of(k);
            int ideal = ideal_code(k);
            real residual = residual_mv(k, code);
            seen = {seen, $sformatf(" %0d (ideal %0d, %+.2f mV)", code, ideal, residual)};
            if (code - ideal > 1 || ideal - code > 1) ok = 1'b0;
            if (residual > residual_limit_mv() || residual < -residual_limit_mv()) ok = 1'b0;
        end
    endtask

    task automatic calibrate(output int done_edge);
        hold_reset();
        release_reset();
        wait_done(done_edge);
    endtask

    // a. Calibration with unequal offsets
    task automatic case_calibration(input string name, input real mv1, input real mv2, input real mv3);
        int done_edge;
        bit ok = 1'b1;
        string seen = "";
        set_offsets(mv1, mv2, mv3);
        vbat = 3.0;
        calibrate(done_edge);
        check_calibration(done_edge, ok, seen);
        repeat (3) @(posedge clk);
        #1.0;
        if (!r43) ok = 1'b0;
        report(name, ok, $sformatf("%s, %s at 3.0 V", seen, ratio_name()));
    endtask

    // b. Ratio outputs over a slow VBAT sweep up and down
    // A switch shows one to two clock periods after its tap crossed the trip
    // point (decision, then the register), and the tap lags VBAT by its time
    // constant. The band is that window on the ramp, widened by four times the
    // decision noise referred to VBAT. The comparators have no hysteresis, so
    // noise may toggle a ratio a few times inside the band.
    real ramp_slope = 0.0;
    bit sweeping = 1'b0;
    int switches = 0;
    int skipped = 0;
    int out_of_band = 0;
    int not_onehot = 0;
    logic [3:0] ratios_seen = '0;
    real first_switch [1:3][0:1];
    string first_miss = "";

    task automatic ramp_to(input real target);
        ramp_slope = target > vbat ? RAMP_V_PER_NS : -RAMP_V_PER_NS;
        while (ramp_slope > 0.0 ? vbat < target : vbat > target) begin
            #0.5;
            vbat = vbat + ramp_slope * 0.5;
        end
        vbat = target;
    endtask

    function automatic real tap_ratio(input int k);
        return k == 1 ? dut.divider.ratio1 : k == 2 ? dut.divider.ratio2 : dut.divider.ratio3;
    endfunction

    function automatic real tap_lag_ns(input int k);
        return k == 1 ? dut.divider.lag1_ns : k == 2 ? dut.divider.lag2_ns : dut.divider.lag3_ns;
    endfunction

    // VBAT at which comparator k trips with its calibrated code
    function automatic real trip_vbat(input int k);
        return (vref - residual_mv(k, code_of(k)) * 1e-3) / tap_ratio(k);
    endfunction

    task automatic switch_band(input int k, output real low, output real high);
        real near = trip_vbat(k) + ramp_slope * (tap_lag_ns(k) + PERIOD_NS);
        real far = trip_vbat(k) + ramp_slope * (tap_lag_ns(k) + 2.0 * PERIOD_NS);
        real noise_v = 4.0 * dut.comp1.noise_mv * 1e-3 / tap_ratio(k);
        low = (near < far ? near : far) - noise_v;
        high = (near < far ? far : near) + noise_v;
    endtask

    function automatic int ratio_level();
        return r21 ? 3 : r32 ? 2 : r43 ? 1 : 0;
    endfunction

    always @(posedge clk) begin : watch_ratios
        int previous;
        int level;
        int k;
        int up;
        real low;
        real high;
        previous = ratio_level();
        #0.5;
        if (sweeping && cal_done === 1'b1) begin
            level = ratio_level();
            ratios_seen |= ratios;
            if (!$onehot(ratios)) not_onehot++;
            if (level != previous) begin
                switches++;
                k = level > previous ? level : previous;
                up = ramp_slope > 0.0;
                switch_band(k, low, high);
                if (level - previous > 1 || previous - level > 1) begin
                    skipped++;
                    if (first_miss == "")
                        first_miss = $sformatf("%s from level %0d at %.4f V", ratio_name(), previous, vbat);
                end else if (vbat < low || vbat > high) begin
                    out_of_band++;
                    if (first_miss == "")
                        first_miss = $sformatf("threshold %0d switched at %.4f V, band %.4f to %.4f V",
                                               k, vbat, low, high);
                end
                if (first_switch[k][up] == 0.0) first_switch[k][up] = vbat;
            end
        end
    end

    task automatic case_sweep(input string name);
        int done_edge;
        bit ok = 1'b1;
        string seen = "";
        set_offsets(7.3, -11.2, 2.4);
        vbat = 2.5;
        calibrate(done_edge);
        check_calibration(done_edge, ok, seen);
        for (int k = 1; k <= 3; k++) begin
            first_switch[k][0] = 0.0;
            first_switch[k][1] = 0.0;
        end
        sweeping = 1'b1;
        repeat (10) @(posedge clk);
        ramp_to(5.5);
        repeat (10) @(posedge clk);
        ramp_to(2.5);
        repeat (10) @(posedge clk);
        sweeping = 1'b0;
        if (skipped != 0 || out_of_band != 0 || not_onehot != 0 || ratios_seen != 4'b1111) ok = 1'b0;
        seen = {seen, $sformatf("; first switches up %.4f %.4f %.4f V, down %.4f %.4f %.4f V",
                                first_switch[1][1], first_switch[2][1], first_switch[3][1],
                                first_switch[1][0], first_switch[2][0], first_switch[3][0])};
        seen = {seen, $sformatf(", %0d switches, %0d skipped a ratio, %0d out of band, %0d samples not one-hot, ratios seen %b",
                                switches, skipped, out_of_band, not_onehot, ratios_seen)};
        if (first_miss != "") seen = {seen, ", first: ", first_miss};
        report(name, ok, seen);
    endtask

    // Codes before a disturbance, and the checks around it
    int first_codes [1:3];

    task automatic keep_codes();
        for (int k = 1; k <= 3; k++) first_codes[k] = code_of(k);
    endtask

    task automatic compare_codes(input int done_edge, inout bit ok, inout string seen);
        check_calibration(done_edge, ok, seen);
        for (int k = 1; k <= 3; k++)
            if (code_of(k) - first_codes[k] > 1 || first_codes[k] - code_of(k) > 1) ok = 1'b0;
        seen = {seen, $sformatf(", first calibration %0d %0d %0d", first_codes[1], first_codes[2], first_codes[3])};
    endtask

    function automatic bit held();
        return cal === 1'b1 && cal_done === 1'b0 && above === 3'b0 && ratios === 4'b0
               && codes === {3{5'd16}};
    endfunction

    // Edges out of the held state over the next count edges
    task automatic count_not_held(input int count, output int wrong);
        wrong = 0;
        repeat (count) begin
            @(posedge clk);
            #0.1;
            if (!held()) wrong++;
        end
    endtask

    // c. Reset pulse during operation
    task automatic case_reset_pulse(input string name);
        int done_edge;
        bit ok = 1'b1;
        string seen = "";
        set_offsets(-3.1, 0.4, 13.9);
        vbat = 3.5;
        calibrate(done_edge);
        keep_codes();
        repeat (20) @(posedge clk);
        seen = $sformatf("%s before, ", ratio_name());
        if (!r32) ok = 1'b0;

        @(posedge clk);
        #1.3;
        rst_n = 1'b0;
        #0.1;
        seen = {seen, $sformatf("at once cal %b cal_done %b above %b ratios %b%b%b%b codes %0d %0d %0d; ",
                                cal, cal_done, above, uv, r43, r32, r21, trim1, trim2, trim3)};
        if (!held()) ok = 1'b0;
        repeat (2) @(posedge clk);

        release_reset();
        wait_done(done_edge);
        compare_codes(done_edge, ok, seen);
        report(name, ok, seen);
    endtask

    // d. Bias lost and regained
    task automatic case_bias_loss(input string name);
        int done_edge;
        int wrong;
        bit ok = 1'b1;
        string seen = "";
        set_offsets(4.4, -8.0, -0.6);
        vbat = 4.5;
        calibrate(done_edge);
        keep_codes();
        repeat (20) @(posedge clk);
        if (!r21) ok = 1'b0;

        // Two edges of synchroniser, then held in calibration
        @(negedge clk);
        #1.0;
        bias_ok = 1'b0;
        repeat (2) @(posedge clk);
        count_not_held(40, wrong);
        seen = $sformatf("%0d of 40 edges wrong while BIAS_OK low; ", wrong);
        if (wrong != 0) ok = 1'b0;

        raise_bias();
        wait_done(done_edge);
        compare_codes(done_edge, ok, seen);
        report(name, ok, seen);
    endtask

    // e. Reset released before the bias is up
    task automatic case_late_bias(input string name);
        int done_edge;
        int wrong;
        bit ok = 1'b1;
        string seen = "";
        set_offsets(-9.7, 5.6, 11.1);
        vbat = 3.0;
        bias_ok = 1'b0;
        hold_reset();
        release_reset();
        count_not_held(100, wrong);
        seen = $sformatf("%0d of 100 edges wrong before BIAS_OK; ", wrong);
        if (wrong != 0) ok = 1'b0;

        raise_bias();
        wait_done(done_edge);
        check_calibration(done_edge, ok, seen);
        report(name, ok, seen);
    endtask

    // f. One wrong decision of a trial is outvoted
    // Noise is off here, so the only wrong decision is the one we cause: for
    // the one target edge the die's own offset is moved so that the
    // difference at the latch changes sign and lands 20 mV on the other side,
    // then it is put back. Vote j (1 to 3) of a bit is the decision taken
    // four edges before the one that resolves the bit, plus j, which the logic
    // reads one edge later.
    int reference [1:3];

    // Edge after the release that resolves bit 4 - slot
    function automatic int resolve_edge(input int slot);
        case (slot)
            0: return 5;
            1: return 12;
            2: return 17;
            3: return 22;
            default: return 27;
        endcase
    endfunction

    function automatic real latch_difference(input int comparator);
        case (comparator)
            1: return dut.comp1.difference();
            2: return dut.comp2.difference();
            default: return dut.comp3.difference();
        endcase
    endfunction

    function automatic real last_difference(input int comparator);
        case (comparator)
            1: return dut.comp1.v;
            2: return dut.comp2.v;
            default: return dut.comp3.v;
        endcase
    endfunction

    task automatic shift_offset(input int comparator, input real dv);
        case (comparator)
            1: dut.comp1.offset_v += dv;
            2: dut.comp2.offset_v += dv;
            default: dut.comp3.offset_v += dv;
        endcase
    endtask

    task automatic case_outvoted(input int position);
        int done_edge;
        int misses = 0;
        int unflipped = 0;
        string seen = "";
        for (int comparator = 1; comparator <= 3; comparator++) begin
            for (int slot = 0; slot < 5; slot++) begin
                int flip_edge;
                real ahead;
                real shift;
                hold_reset();
                release_reset();
                flip_edge = start_edge + resolve_edge(slot) - 4 + position;
                wait (edge_count == flip_edge - 1);
                #1.0;
                ahead = latch_difference(comparator);
                shift = ahead > 0.0 ? -(ahead + 0.020) : -ahead + 0.020;
                shift_offset(comparator, shift);
                wait (edge_count == flip_edge);
                #1.0;
                shift_offset(comparator, -shift);
                if ((last_difference(comparator) > 0.0) == (ahead > 0.0)) unflipped++;
                wait_done(done_edge);
                if (done_edge != DONE_EDGE || code_of(1) != reference[1] || code_of(2) != reference[2]
                    || code_of(3) != reference[3]) begin
                    if (misses < 3)
                        seen = {seen, $sformatf("; comparator %0d bit %0d gave codes %0d %0d %0d",
                                                comparator, 4 - slot, trim1, trim2, trim3)};
                    misses++;
                end
            end
        end
        report($sformatf("outvoted_position%0d", position), misses == 0 && unflipped == 0,
               $sformatf("%0d of 15 calibrations wrong, %0d decisions not flipped, codes %0d %0d %0d expected%s",
                         misses, unflipped, reference[1], reference[2], reference[3], seen));
    endtask

    task automatic case_outvoted_all();
        real noise_mv = dut.comp1.noise_mv;
        int done_edge;
        bit ok = 1'b1;
        string seen = "";
        set_noise(0.0);
        set_offsets(7.3, -11.2, 2.4);
        vbat = 3.0;
        calibrate(done_edge);
        check_calibration(done_edge, ok, seen);
        for (int k = 1; k <= 3; k++) begin
            reference[k] = code_of(k);
            if (reference[k] != ideal_code(k)) ok = 1'b0;
        end
        report("outvoted_reference", ok, seen);
        for (int position = 1; position <= 3; position++) case_outvoted(position);
        set_noise(noise_mv);
    endtask

    // Run
    initial begin
        rst_n = 1'b0;
        #1.0;
        $display("logic bench: trim step %.3f mV, half step %.3f mV, noise %.3f mV rms, residual limit %.3f mV, seed %0d",
                 step_mv(), dut.comp1.half_step_mv, dut.comp1.noise_mv, residual_limit_mv(), dut.comp1.seed);

        case_calibration("calibration_mixed", 7.3, -11.2, 2.4);
        case_calibration("calibration_mixed_swapped", -11.2, 2.4, 7.3);
        case_calibration("calibration_small", 0.3, -0.8, 1.1);
        case_calibration("calibration_near_top", 15.2, 14.6, 13.9);
        case_calibration("calibration_near_bottom", -15.5, -14.8, -16.0);
        case_calibration("calibration_ends", 15.9, -15.9, 0.0);
        case_sweep("sweep_2v5_5v5_2v5");
        case_reset_pulse("reset_pulse");
        case_bias_loss("bias_loss");
        case_late_bias("late_bias");
        case_outvoted_all();

        report("no_unknowns", unknowns == 0,
               $sformatf("%0d samples with an unknown output%s", unknowns, first_unknown));
        report("quiet_before_cal_done", early_outputs == 0,
               $sformatf("%0d changes with ABOVE or a ratio asserted while CAL_DONE low%s", early_outputs,
                         first_early));
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #5_000_000;
        report("watchdog", 1'b0, "the bench ran past 5 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
