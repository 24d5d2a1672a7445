`timescale 1ns / 1ps

// Ratio outputs of the model over a slow VBAT ramp from 0 to 5.5 V and back
module model_sweep;

    localparam real STEP_NS = 0.25;
    localparam real TOP_V = 5.5;

    real vbat = 0.0;

    `include "model_harness.svh"

    real rate_v_us = 0.01;

    // Ripple on VBAT, as a converter's input current steps would give: a
    // uniform draw within plus and minus ripple_pct of the ramp's level, new
    // every ripple_ns, from its own seed
    int setting = 0;
    real ripple_pct = 0.0;
    real ripple_ns = 40.0;
    int ripple_seed = 1;
    int ripple_state;
    real ripple = 0.0;
    real level = 0.0;
    string changes_path = "";
    int changes_file = 0;
    bit watching = 1'b0;
    bit rising = 1'b1;
    int changes = 0;
    int not_onehot_changes = 0;
    int not_onehot_samples = 0;
    int samples = 0;
    int skips = 0;
    logic [3:0] ratios_seen = '0;
    logic [3:0] last_ratios = '0;

    // Changes across threshold k (between levels k-1 and k, UV being level 0)
    // on the rising and the falling ramp
    int count [1:3][0:1];
    real first_vbat [1:3][0:1];
    real last_vbat [1:3][0:1];

    function automatic int level_of(input logic [3:0] value);
        return value[0] ? 3 : value[1] ? 2 : value[2] ? 1 : 0;
    endfunction

    function automatic string name_of(input logic [3:0] value);
        case (value)
            4'b1000: return "UV";
            4'b0100: return "R43";
            4'b0010: return "R32";
            4'b0001: return "R21";
            default: return $sformatf("%b", value);
        endcase
    endfunction

    // Every change, once the outputs have settled for the time step
    always @(ratios) begin
        #0.01;
        if (watching && ratios !== last_ratios) begin
            int from;
            int to;
            int threshold;
            bit onehot;
            from = level_of(last_ratios);
            to = level_of(ratios);
            onehot = $onehot(ratios);
            changes++;
            if (!onehot) not_onehot_changes++;
            if (to - from > 1 || from - to > 1) skips++;
            threshold = to > from ? to : from;
            if (threshold >= 1 && threshold <= 3 && onehot) begin
                if (count[threshold][rising] == 0) first_vbat[threshold][rising] = level;
                last_vbat[threshold][rising] = level;
                count[threshold][rising]++;
            end
            if (changes_file != 0)
                $fdisplay(changes_file, "%.2f %.5f %s %s %s %0d", $realtime, level, rising ? "up" : "down",
                          name_of(last_ratios), name_of(ratios), onehot);
            last_ratios = ratios;
        end
    end

    always @(negedge clk) begin
        if (watching) begin
            samples++;
            ratios_seen |= ratios;
            if (!$onehot(ratios)) not_onehot_samples++;
        end
    end

    always #(ripple_ns) ripple = ripple_pct * 1e-2 * (2.0 * real'({$random(ripple_state)}) / 4294967295.0 - 1.0);

    always @(level, ripple) vbat = level * (1.0 + ripple);

    task automatic ramp_to(input real target);
        real slope = (target > level ? 1.0 : -1.0) * rate_v_us * 1e-3;
        rising = target > level;
        while (rising ? level < target : level > target) begin
            #(STEP_NS);
            level += slope * STEP_NS;
        end
        level = target;
    endtask

    initial begin
        int done_edge;

        void'($value$plusargs("rate_v_us=%f", rate_v_us));
        void'($value$plusargs("changes=%s", changes_path));
        void'($value$plusargs("hyst=%d", setting));
        void'($value$plusargs("ripple_pct=%f", ripple_pct));
        void'($value$plusargs("ripple_ns=%f", ripple_ns));
        void'($value$plusargs("ripple_seed=%d", ripple_seed));
        if (setting < 0 || setting > 3) $fatal(1, "+hyst=%0d is not 0 to 3", setting);
        ripple_state = ripple_seed;
        hyst = setting[1:0];
        if (changes_path != "") begin
            changes_file = $fopen(changes_path, "w");
            if (changes_file == 0) $fatal(1, "cannot write %s", changes_path);
            $fdisplay(changes_file, "time_ns level_v ramp from to onehot");
        end
        for (int k = 1; k <= 3; k++)
            for (int up = 0; up < 2; up++) count[k][up] = 0;

        // Calibration at VBAT = 0
        // CAL shorts the comparator inputs to VREF, so the taps take no part.
        reset_and_calibrate(done_edge);
        if (done_edge != DONE_EDGE) $fatal(1, "CAL_DONE at edge %0d", done_edge);
        repeat (2) @(posedge clk);
        #0.5;
        last_ratios = ratios;
        $display("model sweep: rate %.4f V/us, HYST %0d, ripple %.3f %% every %.1f ns (seed %0d), codes %0d %0d %0d, %s at %.2f V after CAL_DONE",
                 rate_v_us, setting, ripple_pct, ripple_ns, ripple_seed, trim1, trim2, trim3, name_of(ratios), vbat);
        $display("start = %s", name_of(ratios));
        watching = 1'b1;

        ramp_to(TOP_V);
        repeat (20) @(posedge clk);
        $display("top = %s", name_of(ratios));
        ramp_to(0.0);
        repeat (20) @(posedge clk);
        $display("end = %s", name_of(ratios));
        watching = 1'b0;

        for (int k = 1; k <= 3; k++)
            for (int up = 1; up >= 0; up--)
                if (count[k][up] > 0)
                    $display("threshold %0d %s changes %0d first %.5f last %.5f", k, up ? "up" : "down",
                             count[k][up], first_vbat[k][up], last_vbat[k][up]);
                else
                    $display("threshold %0d %s changes 0", k, up ? "up" : "down");
        $display("changes = %0d", changes);
        $display("skips = %0d", skips);
        $display("not_onehot_changes = %0d", not_onehot_changes);
        $display("not_onehot_samples = %0d of %0d", not_onehot_samples, samples);
        $display("ratios_seen = %b", ratios_seen);
        if (changes_file != 0) $fclose(changes_file);
        $display("done");
        $finish;
    end

endmodule
