`timescale 1ns / 1ps

// Self-checking testbench: the product's logic inside the real-number model
module logic_bench;

    localparam int CAL_FALL_EDGE = 28;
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
    // A failing case listed as a known miss at this corner prints MISS and
    // is counted apart from the failures.
    string corner = "";
    string listed [$];
    bit listed_seen [$];
    int cases = 0;
    int listed_misses = 0;
    int listed_passing = 0;

    function automatic int listed_index(input string name);
        foreach (listed[i]) if (listed[i] == name) return i;
        return -1;
    endfunction

    task automatic report(input string name, input bit ok, input string seen);
        int index = listed_index(name);
        cases++;
        if (index >= 0) listed_seen[index] = 1'b1;
        if (ok) begin
            $display("PASS %s: %s", name, seen);
            if (index >= 0) begin
                listed_passing++;
                $display("NOW PASSING %s %s: listed as a miss, but passed", corner, name);
            end
        end else if (index >= 0) begin
            listed_misses++;
            $display("MISS %s: %s", name, seen);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, seen);
        end
    endtask

    // Known misses, one "corner case reason" a line, # starting a comment
    // A line without a reason or with an unknown corner is an error of the
    // list and counts as a failure.
    task automatic read_misses();
        string path;
        string line;
        string list_corner;
        string name;
        string reason;
        int file;
        int number = 0;
        if (!$value$plusargs("corner=%s", corner)) begin
            report("setup", 1'b0, "no +corner");
            return;
        end
        if (!$value$plusargs("misses=%s", path)) begin
            report("setup", 1'b0, "no +misses");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            report("setup", 1'b0, {"cannot read ", path});
            return;
        end
        while ($fgets(line, file) > 0) begin
            number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            if ($sscanf(line, "%s %s %s", list_corner, name, reason) != 3
                || !(list_corner == "tt" || list_corner == "ss_cold" || list_corner == "ff_hot")) begin
                report("setup", 1'b0, $sformatf("%s line %0d is not 'corner case reason': %s", path, number, line));
                continue;
            end
            if (list_corner == corner) begin
                listed.push_back(name);
                listed_seen.push_back(1'b0);
            end
        end
        $fclose(file);
    endtask

    task automatic close_corner();
        foreach (listed[i])
            if (!listed_seen[i]) report("setup", 1'b0, $sformatf("listed miss %s has no case at %s", listed[i], corner));
        $display("corner %s: cases %0d, failed %0d, listed misses %0d, listed misses passing %0d",
                 corner, cases, failures, listed_misses, listed_passing);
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
    // decision noise referred to VBAT. The sweep runs at HYST = 00, so noise
    // may toggle a ratio a few times inside the band.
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
    // The difference to flip is the one the reference calibration had on that
    // edge. Every run is the same up to it, and one read a few ns before the
    // edge would still see the trim DAC settling and could have either sign.
    int reference [1:3];
    real reference_difference [1:3][1:DONE_EDGE];
    bit recording = 1'b0;


    // Edge after the release that resolves bit 4 - slot
    function automatic int resolve_edge(input int slot);
        case (slot)
            0: return 5;
            1: return 12;
            2: return 18;
            3: return 23;
            default: return 28;
        endcase
    endfunction

    function automatic real last_difference(input int comparator);
        case (comparator)
            1: return dut.comp1.v;
            2: return dut.comp2.v;
            default: return dut.comp3.v;
        endcase
    endfunction

    always @(posedge clk) begin
        int e;
        #0.01;
        e = edge_count - start_edge;
        if (recording && e >= 1 && e <= DONE_EDGE)
            for (int k = 1; k <= 3; k++) reference_difference[k][e] = last_difference(k);
    end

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
                ahead = reference_difference[comparator][resolve_edge(slot) - 4 + position];
                wait (edge_count == flip_edge - 1);
                #1.0;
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
        recording = 1'b1;
        calibrate(done_edge);
        recording = 1'b0;
        check_calibration(done_edge, ok, seen);
        for (int k = 1; k <= 3; k++) begin
            reference[k] = code_of(k);
            if (reference[k] != ideal_code(k)) ok = 1'b0;
        end
        report("outvoted_reference", ok, seen);
        for (int position = 1; position <= 3; position++) case_outvoted(position);
        set_noise(noise_mv);
    endtask

    // Hysteresis
    // HYST changes 1 ns after a falling edge. The codes found are kept at
    // CAL_DONE, because from QUIET on the trims carry the shift.
    localparam int HOLD = 32;
    int found [1:3];

    task automatic change_hyst(input logic [1:0] value);
        @(negedge clk);
        #1.0;
        hyst = value;
    endtask

    task automatic keep_found();
        for (int k = 1; k <= 3; k++) found[k] = code_of(k);
    endtask

    function automatic int clamp(input int code);
        return code < 0 ? 0 : code > 31 ? 31 : code;
    endfunction

    // Shift applied to comparator k, from its trim and its decision
    function automatic int applied(input int k);
        return above[k] ? found[k] - code_of(k) : code_of(k) - found[k];
    endfunction

    // VBAT that puts tap k x_mv above the trip point of a code
    function automatic real vbat_near(input int k, input int code, input real x_mv);
        return (vref + (x_mv - residual_mv(k, code)) * 1e-3) / tap_ratio(k);
    endfunction

    // Tap lags are up to about 42 ns, so 120 edges leave no trace of a step
    task automatic settle_taps();
        repeat (120) @(posedge clk);
    endtask

    // Changes of ABOVEk over the next count edges, from the edge whose code
    // first leaves the found one (-1 when none does)
    task automatic count_changes(input int k, input int count, output int changes, output int shift_at);
        logic previous = above[k];
        changes = 0;
        shift_at = -1;
        for (int e = 1; e <= count; e++) begin
            @(posedge clk);
            #0.1;
            if (shift_at < 0 && code_of(k) != found[k]) shift_at = e;
            if (shift_at > 0 && above[k] !== previous) changes++;
            previous = above[k];
        end
    endtask

    task automatic count_chatter(input int k, input int count, output int changes);
        logic previous = above[k];
        changes = 0;
        repeat (count) begin
            @(posedge clk);
            #0.1;
            if (above[k] !== previous) changes++;
            previous = above[k];
        end
    endtask

    // g. HYST changed through the search gives the codes of HYST = 0
    // Noise is off, so that both calibrations see the same decisions and
    // the trims can be compared edge by edge.
    localparam int TRACE = 80;
    logic [14:0] plain_trace [1:TRACE];
    logic [14:0] changed_trace [1:TRACE];
    logic [1:0] hyst_sequence [0:7] = '{2'b01, 2'b11, 2'b10, 2'b00, 2'b11, 2'b01, 2'b10, 2'b11};

    task automatic trace_calibration(input bit changing, output int done_edge);
        hold_reset();
        release_reset();
        done_edge = -1;
        for (int e = 1; e <= TRACE; e++) begin
            @(posedge clk);
            #0.1;
            if (changing) changed_trace[e] = codes;
            else plain_trace[e] = codes;
            if (cal_done === 1'b1 && done_edge < 0) done_edge = e;
            if (changing && e % 3 == 0 && e <= 46) begin
                #3.4;
                hyst = hyst_sequence[(e / 3) % 8];
            end
        end
    endtask

    task automatic case_hyst_in_calibration(input string name);
        real noise_mv = dut.comp1.noise_mv;
        int plain_done;
        int changed_done;
        int differs = -1;
        set_noise(0.0);
        set_offsets(7.3, -11.2, 2.4);
        vbat = 3.0;
        hyst = 2'b00;
        trace_calibration(1'b0, plain_done);
        trace_calibration(1'b1, changed_done);
        for (int e = TRACE; e >= 1; e--) if (changed_trace[e] !== plain_trace[e]) differs = e;
        report(name, plain_done == DONE_EDGE && changed_done == DONE_EDGE && differs == DONE_EDGE + HOLD
               && hyst == 2'b11,
               $sformatf("CAL_DONE at edge %0d (HYST=00: %0d), codes %0d %0d %0d (HYST=00: %0d %0d %0d), trims first differ at edge %0d",
                         changed_done, plain_done, changed_trace[DONE_EDGE][14:10], changed_trace[DONE_EDGE][9:5],
                         changed_trace[DONE_EDGE][4:0], plain_trace[DONE_EDGE][14:10], plain_trace[DONE_EDGE][9:5],
                         plain_trace[DONE_EDGE][4:0], differs));
        hyst = 2'b00;
        set_noise(noise_mv);
    endtask

    // h. HYST raised from 00 to 11 with tap k at the trip point of its code
    // At h = 0 noise makes ABOVEk chatter. From the edge that applies the
    // shift, ABOVEk may change once, when the last decision taken at h = 0
    // disagrees, and never again.
    task automatic case_raised_at_centre(input int k);
        real noise_mv = dut.comp1.noise_mv;
        int done_edge;
        int chatter;
        int changes;
        int shift_at;
        set_noise(0.0);
        set_offsets(4.4, -3.1, 2.4);
        vbat = 3.0;
        hyst = 2'b00;
        calibrate(done_edge);
        keep_found();
        vbat = vbat_near(k, found[k], 0.0);
        settle_taps();
        set_noise(noise_mv);
        count_chatter(k, 64, chatter);
        change_hyst(2'b11);
        count_changes(k, 200, changes, shift_at);
        report($sformatf("hyst_raised_at_centre%0d", k),
               chatter >= 2 && shift_at > 0 && changes <= 1 && applied(k) == 6,
               $sformatf("VBAT %.4f V, %0d changes of ABOVE%0d in 64 edges at h = 0, then %0d from the shift (edge %0d after the change) over 200 edges, shift now %0d",
                         vbat, chatter, k, changes, shift_at, applied(k)));
        hyst = 2'b00;
    endtask

    // i. Both HYST bits change one edge apart
    // Tap 3 sits one step on the far side of its trip point from ABOVE3,
    // so h = 2, 4 or 6 holds ABOVE3 and only the intermediate 00 would
    // change it. Noise is off, so that a noise decision cannot do it
    // instead.
    task automatic watch_one_edge_apart(input logic [1:0] via, input logic [1:0] to,
                                        inout int changes, inout int zero_edges);
        logic previous = above[3];
        fork
            begin
                change_hyst(via);
                change_hyst(to);
            end
            repeat (20) begin
                @(posedge clk);
                #0.1;
                if (above[3] !== previous) changes++;
                if (applied(3) == 0) zero_edges++;
                previous = above[3];
            end
        join
    endtask

    task automatic case_one_edge_apart(input string name);
        real noise_mv = dut.comp1.noise_mv;
        int done_edge;
        int changes = 0;
        int zero_edges = 0;
        logic [1:0] sides = 2'b00;
        string seen = "";
        set_noise(0.0);
        set_offsets(-3.1, 0.4, 13.9);
        vbat = 3.5;
        hyst = 2'b10;
        calibrate(done_edge);
        keep_found();
        for (int side = 1; side >= 0; side--) begin
            vbat = vbat_near(3, found[3], side ? 20.0 : -20.0);
            settle_taps();
            vbat = vbat_near(3, found[3], side ? -step_mv() : step_mv());
            settle_taps();
            sides[side] = above[3];
            watch_one_edge_apart(2'b00, 2'b01, changes, zero_edges);
            watch_one_edge_apart(2'b00, 2'b10, changes, zero_edges);
            watch_one_edge_apart(2'b11, 2'b01, changes, zero_edges);
            watch_one_edge_apart(2'b11, 2'b10, changes, zero_edges);
            if (above[3] !== side[0]) changes++;
        end
        report(name, sides == 2'b10 && changes == 0 && zero_edges == 0,
               $sformatf("ABOVE3 %b with tap 3 a step below its trip point and %b a step above, %0d changes of ABOVE3 and %0d edges at h = 0 through eight changes between 01 and 10",
                         sides[1], sides[0], changes, zero_edges));
        hyst = 2'b00;
        set_noise(noise_mv);
    endtask

    // j. CAL_DONE with tap k at the trip point of its code, HYST = 11
    // The codes are found with noise off, once to place VBAT and once more
    // with VBAT there, so both runs find the same codes. Noise is on from
    // CAL_DONE. ABOVEk chatters through the hold at h = 0, then changes at
    // most once.
    task automatic case_done_at_trip(input int k);
        real noise_mv = dut.comp1.noise_mv;
        int done_edge;
        int first [1:3];
        int chatter;
        int changes;
        int shift_at;
        set_noise(0.0);
        set_offsets(4.4, -3.1, 2.4);
        vbat = 3.0;
        hyst = 2'b11;
        calibrate(done_edge);
        keep_found();
        for (int j = 1; j <= 3; j++) first[j] = found[j];
        vbat = vbat_near(k, found[k], 0.0);
        settle_taps();
        calibrate(done_edge);
        keep_found();
        set_noise(noise_mv);
        count_chatter(k, HOLD - 1, chatter);
        count_changes(k, 200, changes, shift_at);
        report($sformatf("cal_done_at_trip%0d", k),
               done_edge == DONE_EDGE && found[1] == first[1] && found[2] == first[2] && found[3] == first[3]
               && chatter >= 2 && shift_at == 1 && changes <= 1 && applied(k) == 6,
               $sformatf("VBAT %.4f V, CAL_DONE at edge %0d, codes %0d %0d %0d (first run %0d %0d %0d), %0d changes of ABOVE%0d in the hold, shift %0d edges after CAL_DONE, then %0d changes over 200 edges",
                         vbat, done_edge, found[1], found[2], found[3], first[1], first[2], first[3], chatter, k,
                         HOLD - 1 + shift_at, changes));
        hyst = 2'b00;
    endtask

    // k. A reversal waits two edges
    // Tap 3 sits two steps below its trip point, so ABOVE3 is low at
    // h = 6. Comparator 3's own offset then moves for the decisions of
    // edges D (20 mV high) and D + 1 to D + 3 (20 mV low). ABOVE3 rises on
    // D + 1, holds through the two decisions after that change, and falls on
    // D + 4 with the decision of D + 3. Noise is off.
    task automatic case_reversal(input string name);
        real noise_mv = dut.comp1.noise_mv;
        int done_edge;
        logic [1:8] seen_above;
        int seen_trim [1:8];
        bit trims_ok = 1'b1;
        set_noise(0.0);
        set_offsets(7.3, -11.2, 2.4);
        vbat = 3.0;
        hyst = 2'b11;
        calibrate(done_edge);
        keep_found();
        vbat = vbat_near(3, found[3], -2.0 * step_mv());
        settle_taps();
        @(posedge clk);
        #1.0;
        shift_offset(3, 0.020);
        @(posedge clk);
        #1.0;
        shift_offset(3, -0.040);
        for (int e = 1; e <= 8; e++) begin
            @(posedge clk);
            #0.1;
            seen_above[e] = above[3];
            seen_trim[e] = code_of(3);
            if (e == 3) begin
                #0.9;
                shift_offset(3, 0.020);
            end
        end
        for (int e = 1; e <= 8; e++) if (seen_trim[e] != found[3] + (e <= 3 ? -6 : 6)) trims_ok = 1'b0;
        report(name, seen_above === 8'b11100000 && trims_ok,
               $sformatf("ABOVE3 %b after edges D+1 to D+8, trim3 %0d %0d %0d %0d %0d %0d %0d %0d, code %0d",
                         seen_above, seen_trim[1], seen_trim[2], seen_trim[3], seen_trim[4], seen_trim[5],
                         seen_trim[6], seen_trim[7], seen_trim[8], found[3]));
        hyst = 2'b00;
        set_noise(noise_mv);
    endtask

    // l. Codes within six steps of the ends
    // Comparator 1 ends near code 2, comparator 2 near 29 and comparator 3
    // on 0, and each is seen below and above its threshold at h = 6.
    real clamp_levels [0:1] = '{2.5, 5.0};

    task automatic case_clamps(input string name);
        int done_edge;
        bit ok = 1'b1;
        string seen;
        set_offsets(-13.4 * step_mv(), 13.4 * step_mv(), -20.0 * step_mv());
        vbat = 3.0;
        hyst = 2'b11;
        calibrate(done_edge);
        keep_found();
        if (found[1] > 5 || found[2] < 26 || found[3] != 0) ok = 1'b0;
        seen = $sformatf("codes %0d %0d %0d", found[1], found[2], found[3]);
        foreach (clamp_levels[i]) begin
            vbat = clamp_levels[i];
            settle_taps();
            for (int k = 1; k <= 3; k++)
                if (code_of(k) != clamp(above[k] ? found[k] - 6 : found[k] + 6)) ok = 1'b0;
            if (above !== (i == 0 ? 3'b000 : 3'b111)) ok = 1'b0;
            seen = {seen, $sformatf(", at %.1f V above %b trims %0d %0d %0d", vbat, above, trim1, trim2, trim3)};
        end
        report(name, ok, seen);
        hyst = 2'b00;
    endtask

    // m. Reset and loss of BIAS_OK with HYST = 11
    // Both must give the held state, a new calibration, and the shift only
    // HOLD edges after the new CAL_DONE.
    task automatic check_hold_after_done(input int done_edge, inout bit ok, inout string seen);
        int shift_at = -1;
        compare_codes(done_edge, ok, seen);
        keep_found();
        for (int e = 1; e <= HOLD + 4; e++) begin
            @(posedge clk);
            #0.1;
            if (shift_at < 0 && codes !== {5'(found[1]), 5'(found[2]), 5'(found[3])}) shift_at = e;
        end
        if (shift_at != HOLD) ok = 1'b0;
        for (int k = 1; k <= 3; k++) if (applied(k) != 6) ok = 1'b0;
        seen = {seen, $sformatf(", shift %0d edges after CAL_DONE, trims %0d %0d %0d", shift_at, trim1, trim2, trim3)};
    endtask

    task automatic case_reset_hyst(input string name);
        int done_edge;
        bit ok = 1'b1;
        string seen = "";
        set_offsets(-3.1, 0.4, 5.9);
        vbat = 3.5;
        hyst = 2'b11;
        calibrate(done_edge);
        keep_found();
        keep_codes();
        repeat (HOLD + 10) @(posedge clk);
        #0.1;
        for (int k = 1; k <= 3; k++) if (applied(k) != 6) ok = 1'b0;
        seen = $sformatf("trims %0d %0d %0d before; ", trim1, trim2, trim3);

        @(posedge clk);
        #1.3;
        rst_n = 1'b0;
        #0.1;
        seen = {seen, $sformatf("at once cal %b cal_done %b above %b codes %0d %0d %0d; ",
                                cal, cal_done, above, trim1, trim2, trim3)};
        if (!held()) ok = 1'b0;
        repeat (2) @(posedge clk);

        release_reset();
        wait_done(done_edge);
        check_hold_after_done(done_edge, ok, seen);
        report(name, ok, seen);
        hyst = 2'b00;
    endtask

    task automatic case_bias_loss_hyst(input string name);
        int done_edge;
        int wrong;
        bit ok = 1'b1;
        string seen = "";
        set_offsets(4.4, -8.0, -0.6);
        vbat = 4.5;
        hyst = 2'b11;
        calibrate(done_edge);
        keep_found();
        keep_codes();
        repeat (HOLD + 10) @(posedge clk);
        #0.1;
        for (int k = 1; k <= 3; k++) if (applied(k) != 6) ok = 1'b0;
        seen = $sformatf("trims %0d %0d %0d before; ", trim1, trim2, trim3);

        @(negedge clk);
        #1.0;
        bias_ok = 1'b0;
        repeat (2) @(posedge clk);
        count_not_held(40, wrong);
        seen = {seen, $sformatf("%0d of 40 edges wrong while BIAS_OK low; ", wrong)};
        if (wrong != 0) ok = 1'b0;

        raise_bias();
        wait_done(done_edge);
        check_hold_after_done(done_edge, ok, seen);
        report(name, ok, seen);
        hyst = 2'b00;
    endtask

    // Run
    initial begin
        rst_n = 1'b0;
        #1.0;
        read_misses();
        $display("logic bench at %s: trim step %.3f mV, half step %.3f mV, noise %.3f mV rms, residual limit %.3f mV, tap lags %.1f %.1f %.1f ns, seed %0d",
                 corner, step_mv(), dut.comp1.half_step_mv, dut.comp1.noise_mv, residual_limit_mv(),
                 tap_lag_ns(1), tap_lag_ns(2), tap_lag_ns(3), dut.comp1.seed);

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

        case_hyst_in_calibration("hyst_in_calibration");
        for (int k = 1; k <= 3; k++) case_raised_at_centre(k);
        case_one_edge_apart("hyst_bits_one_edge_apart");
        for (int k = 1; k <= 3; k++) case_done_at_trip(k);
        case_reversal("reversal_waits");
        case_clamps("hyst_clamps");
        case_reset_hyst("reset_pulse_hyst");
        case_bias_loss_hyst("bias_loss_hyst");

        report("no_unknowns", unknowns == 0,
               $sformatf("%0d samples with an unknown output%s", unknowns, first_unknown));
        report("quiet_before_cal_done", early_outputs == 0,
               $sformatf("%0d changes with ABOVE or a ratio asserted while CAL_DONE low%s", early_outputs,
                         first_early));
        close_corner();
        $finish;
    end

    // Watchdog
    initial begin
        #10_000_000;
        report("watchdog", 1'b0, "the bench ran past 10 ms");
        close_corner();
        $finish;
    end

endmodule
