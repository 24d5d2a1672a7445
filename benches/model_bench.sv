`timescale 1ns / 1ps

// Model comparator alone: its trip point, the decisions about it, then its trim nulls
module model_bench;

    localparam real PERIOD_NS = 5.0;
    localparam real FAR_V = 0.05;
    localparam real RANGE_V = 0.004;
    localparam real PRECISION_V = 0.1e-6;

    real tap = 0.9;
    real vref = 0.9;
    logic clk = 1'b0;
    logic cal = 1'b0;
    logic [4:0] trim = 5'd16;
    logic out;

    turc_comp #(.INDEX(1)) comparator (.tap, .vref, .clk, .cal, .trim, .out);

    real overdrives [$];
    real high_ns;
    real change_ns = -1.0;

    always @(out) change_ns = $realtime;

    // One clock period at an input (TAP - VREF), set 1 ns before the edge.
    // Returns OUT at the end of the period and the edge-to-OUT time, or -1
    // when OUT did not change.
    task automatic cycle(input real input_v, output logic decision, output real delay_ns);
        real edge_ns;
        vref = 0.9 - input_v;
        #1.0;
        clk = 1'b1;
        edge_ns = $realtime;
        #(high_ns);
        clk = 1'b0;
        #(PERIOD_NS - high_ns - 1.0);
        decision = out;
        delay_ns = change_ns > edge_ns ? change_ns - edge_ns : -1.0;
    endtask

    // One trial from each side: 1 high, -1 low, 0 unresolved from both
    task automatic trial(input real input_v, output int outcome);
        logic decision;
        real delay_ns;
        cycle(-FAR_V, decision, delay_ns);
        cycle(input_v, decision, delay_ns);
        if (decision) begin
            outcome = 1;
            return;
        end
        cycle(FAR_V, decision, delay_ns);
        cycle(input_v, decision, delay_ns);
        outcome = decision ? 0 : -1;
    endtask

    // Trip by bisection between low and high, as the transistor deck finds
    // it: an unresolved trial bounds a band, whose two edges are then halved
    // apart, and the trip is the middle of the band
    task automatic locate(input real low_v, input real high_v, output real trip_v, output real band_v,
                          output bit found);
        real lower = low_v;
        real upper = high_v;
        real unresolved_low = 0.0;
        real unresolved_high = 0.0;
        real input_v;
        bit banded = 1'b0;
        int outcome;
        found = 1'b0;
        trip_v = 0.0;
        band_v = 0.0;
        trial(lower, outcome);
        if (outcome != -1) return;
        trial(upper, outcome);
        if (outcome != 1) return;
        while (!banded && upper - lower >= PRECISION_V) begin
            input_v = (lower + upper) / 2.0;
            trial(input_v, outcome);
            if (outcome == 1) upper = input_v;
            else if (outcome == -1) lower = input_v;
            else begin
                banded = 1'b1;
                unresolved_low = input_v;
                unresolved_high = input_v;
            end
        end
        if (banded) begin
            while (unresolved_low - lower >= PRECISION_V) begin
                input_v = (lower + unresolved_low) / 2.0;
                trial(input_v, outcome);
                if (outcome == 1) return;
                if (outcome == -1) lower = input_v;
                else unresolved_low = input_v;
            end
            while (upper - unresolved_high >= PRECISION_V) begin
                input_v = (unresolved_high + upper) / 2.0;
                trial(input_v, outcome);
                if (outcome == -1) return;
                if (outcome == 1) upper = input_v;
                else unresolved_high = input_v;
            end
            trip_v = (lower + unresolved_low + unresolved_high + upper) / 4.0;
            band_v = (unresolved_high + upper - lower - unresolved_low) / 2.0;
        end else begin
            trip_v = (lower + upper) / 2.0;
        end
        found = 1'b1;
    endtask

    // One decision from the other side: OUT set the other way first
    task automatic decide(input real trip_v, input real overdrive_mv, input bit rising);
        logic decision;
        real delay_ns;
        real sign = rising ? 1.0 : -1.0;
        cycle(-sign * FAR_V + trip_v, decision, delay_ns);
        cycle(sign * overdrive_mv * 1e-3 + trip_v, decision, delay_ns);
        if (decision === rising && delay_ns > 0.0)
            $display("decision %g %s delay %.6f", overdrive_mv, rising ? "rise" : "fall", delay_ns);
        else if (decision === !rising)
            $display("decision %g %s missed", overdrive_mv, rising ? "rise" : "fall");
        else
            $display("decision %g %s unknown", overdrive_mv, rising ? "rise" : "fall");
    endtask

    // Null at one code with CAL low, after the code has settled
    task automatic null_at(input int code);
        real null_v;
        real band_v;
        bit found;
        logic decision;
        real delay_ns;
        int settle_cycles;
        trim = code[4:0];
        settle_cycles = 1 + int'($ceil(20.0 * comparator.trim_tau_ns / PERIOD_NS));
        repeat (settle_cycles) cycle(0.0, decision, delay_ns);
        locate(-FAR_V, FAR_V, null_v, band_v, found);
        if (found) $display("null code %0d mv %.6f", code, 1e3 * null_v);
        else $display("null code %0d not found", code);
    endtask

    initial begin
        string path;
        int file;
        real value;
        real trip_v;
        real band_v;
        bit found;

        if (!$value$plusargs("overdrives=%s", path)) $fatal(1, "no +overdrives file");
        if (!$value$plusargs("clock_high_ns=%f", high_ns)) $fatal(1, "no +clock_high_ns");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fscanf(file, "%f", value) == 1) overdrives.push_back(value);
        $fclose(file);
        if (overdrives.size() == 0) $fatal(1, "no overdrives in %s", path);

        #1.0;
        locate(-RANGE_V, RANGE_V, trip_v, band_v, found);
        if (!found) $fatal(1, "no trip between %g and %g mV", -1e3 * RANGE_V, 1e3 * RANGE_V);
        $display("trip mv %.6f band mv %.6f", 1e3 * trip_v, 1e3 * band_v);
        foreach (overdrives[k]) begin
            decide(trip_v, overdrives[k], 1'b1);
            decide(trip_v, overdrives[k], 1'b0);
        end

        null_at(0);
        null_at(31);
        $display("done");
        $finish;
    end

endmodule
