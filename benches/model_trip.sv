`timescale 1ns / 1ps

// Trip points of the model after calibration, against ramp rate and direction
module model_trip;

    localparam real STEP_NS = 0.25;

    // Ramp starts this far from the threshold, in % of it, and gives up this
    // far past it
    localparam real START_PCT = 3.0;
    localparam real GIVE_UP_PCT = 5.0;

    real thresholds [1:3] = '{2.7, 3.3, 4.2};
    real rates_pct_us [0:2] = '{0.6, 6.0, 60.0};

    real vbat = 3.0;

    `include "model_harness.svh"

    int repeats = 5;
    int setting = 0;
    string table_path = "";
    int table_file = 0;
    int misses = 0;

    function automatic real residual_mv(input int k);
        real offset_mv;
        int code;
        case (k)
            1: begin offset_mv = dut.comp1.offset_v * 1e3; code = trim1; end
            2: begin offset_mv = dut.comp2.offset_v * 1e3; code = trim2; end
            default: begin offset_mv = dut.comp3.offset_v * 1e3; code = trim3; end
        endcase
        return dut.comp1.comp_offset_mv + offset_mv - dut.comp1.trim_step_mv * (code - 16)
               - dut.comp1.half_step_mv;
    endfunction

    function automatic real tap_ratio(input int k);
        return k == 1 ? dut.divider.ratio1 : k == 2 ? dut.divider.ratio2 : dut.divider.ratio3;
    endfunction

    // One ramp through threshold k
    // VBAT is parked at the start long enough for the tap filter to settle,
    // so ABOVE[k] must hold the level of that side before the ramp begins.
    task automatic ramp(input int k, input real rate_pct_us, input bit rising, output real trip,
                        output string status);
        real threshold = thresholds[k];
        real slope = (rising ? 1.0 : -1.0) * rate_pct_us * 1e-2 * threshold * 1e-3;
        real stop = threshold * (1.0 + (rising ? 1.0 : -1.0) * GIVE_UP_PCT * 1e-2);
        logic start_level = rising ? 1'b0 : 1'b1;
        trip = 0.0;
        status = "ok";

        vbat = threshold * (1.0 - (rising ? 1.0 : -1.0) * START_PCT * 1e-2);
        repeat (60) @(posedge clk);
        #0.5;
        if (above[k] !== start_level) begin
            status = "start";
            return;
        end

        fork : ramping
            begin
                while (rising ? vbat < stop : vbat > stop) begin
                    #(STEP_NS);
                    vbat += slope * STEP_NS;
                end
                status = "none";
            end
            begin
                @(above[k]);
                trip = vbat;
            end
        join_any
        disable ramping;
    endtask

    initial begin
        int done_edge;
        string point;
        point = "";

        void'($value$plusargs("repeats=%d", repeats));
        void'($value$plusargs("point=%s", point));
        void'($value$plusargs("table=%s", table_path));
        void'($value$plusargs("hyst=%d", setting));
        if (setting < 0 || setting > 3) $fatal(1, "+hyst=%0d is not 0 to 3", setting);
        hyst = setting[1:0];
        if (table_path != "") begin
            table_file = $fopen(table_path, "w");
            if (table_file == 0) $fatal(1, "cannot write %s", table_path);
            $fdisplay(table_file, "point threshold_v rate_pct_us direction run trip_v error_pct status");
        end

        dut.comp1.offset_v = 0.0;
        dut.comp2.offset_v = 0.0;
        dut.comp3.offset_v = 0.0;
        vbat = 3.0;
        #1.0;
        reset_and_calibrate(done_edge);
        if (done_edge != DONE_EDGE) $fatal(1, "CAL_DONE at edge %0d", done_edge);
        $display("model trip %s: HYST %0d, codes %0d %0d %0d, residuals %+.3f %+.3f %+.3f mV, noise %.3f mV rms, lags %.2f %.2f %.2f ns",
                 point, setting, trim1, trim2, trim3, residual_mv(1), residual_mv(2), residual_mv(3), dut.comp1.noise_mv,
                 dut.divider.lag1_ns, dut.divider.lag2_ns, dut.divider.lag3_ns);
        for (int k = 1; k <= 3; k++)
            $display("static_trip%0d_v = %.5f", k, (VREF - residual_mv(k) * 1e-3) / tap_ratio(k));

        for (int k = 1; k <= 3; k++) begin
            for (int rate = 0; rate < 3; rate++) begin
                for (int direction = 1; direction >= 0; direction--) begin
                    real low;
                    real high;
                    real total;
                    int trips;
                    low = 1e9;
                    high = -1e9;
                    total = 0.0;
                    trips = 0;
                    for (int run = 1; run <= repeats; run++) begin
                        real trip;
                        real error_pct;
                        string status;
                        ramp(k, rates_pct_us[rate], direction, trip, status);
                        error_pct = status == "ok" ? 100.0 * (trip / thresholds[k] - 1.0) : 0.0;
                        if (status == "ok") begin
                            trips++;
                            total += error_pct;
                            if (error_pct < low) low = error_pct;
                            if (error_pct > high) high = error_pct;
                        end else begin
                            misses++;
                        end
                        if (table_file != 0 && status == "ok")
                            $fdisplay(table_file, "%s %.1f %.1f %s %0d %.5f %+.4f ok", point, thresholds[k],
                                      rates_pct_us[rate], direction ? "rise" : "fall", run, trip, error_pct);
                        else if (table_file != 0)
                            $fdisplay(table_file, "%s %.1f %.1f %s %0d - - %s", point, thresholds[k],
                                      rates_pct_us[rate], direction ? "rise" : "fall", run, status);
                    end
                    if (trips > 0)
                        $display("trip %s %.1f %.1f %s trips %0d of %0d error_pct min %+.4f mean %+.4f max %+.4f",
                                 point, thresholds[k], rates_pct_us[rate], direction ? "rise" : "fall", trips,
                                 repeats, low, total / trips, high);
                    else
                        $display("trip %s %.1f %.1f %s trips 0 of %0d", point, thresholds[k], rates_pct_us[rate],
                                 direction ? "rise" : "fall", repeats);
                end
            end
        end

        if (table_file != 0) $fclose(table_file);
        $display("misses = %0d", misses);
        $display("done");
        $finish;
    end

endmodule
