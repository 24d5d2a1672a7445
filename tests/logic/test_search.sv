`timescale 1ns / 1ps

// Trim search against known comparator offsets
module test_search;

    `include "turc_logic_bench.svh"

    localparam real STEP_MV = 1.03;
    localparam real MARGIN_MV = 0.05;

    task automatic calibrate(input real offset1, input real offset2, input real offset3,
                             input int noise_uv, input int seed);
        int done_edge;
        set_offsets(offset1, offset2, offset3);
        comparator1.noise_uv = noise_uv;
        comparator2.noise_uv = noise_uv;
        comparator3.noise_uv = noise_uv;
        comparator1.seed = seed;
        comparator2.seed = seed + 1;
        comparator3.seed = seed + 2;
        bias_ok = 1'b1;
        hold_reset(4);
        release_reset();
        wait_cal_done(100, done_edge);
    endtask

    // Every residual within half a step of zero
    task automatic check_rounding(input real offset1, input real offset2, input real offset3,
                                  input real limit_mv, input int noise_uv, input int seed);
        real residual1, residual2, residual3;
        bit ok;
        calibrate(offset1, offset2, offset3, noise_uv, seed);
        residual1 = comparator1.residual_at(trim1);
        residual2 = comparator2.residual_at(trim2);
        residual3 = comparator3.residual_at(trim3);
        ok = cal_done === 1'b1
            && residual1 <= limit_mv && residual1 >= -limit_mv
            && residual2 <= limit_mv && residual2 >= -limit_mv
            && residual3 <= limit_mv && residual3 >= -limit_mv;
        report($sformatf("search %+.2f/%+.2f/%+.2f mV noise %0d uV flip %0d", offset1, offset2, offset3,
                         noise_uv, comparator1.flip_period),
               ok,
               $sformatf("codes %0d %0d %0d, residuals %+.3f %+.3f %+.3f mV, limit %.3f mV",
                         trim1, trim2, trim3, residual1, residual2, residual3, limit_mv));
    endtask

    // Offsets past the trim range end on the end codes
    task automatic check_saturation(input real offset1, input real offset2, input real offset3,
                                    input logic [4:0] code1, input logic [4:0] code2,
                                    input logic [4:0] code3);
        calibrate(offset1, offset2, offset3, 0, 1);
        report($sformatf("search %+.2f/%+.2f/%+.2f mV out of range", offset1, offset2, offset3),
               cal_done === 1'b1 && trim1 === code1 && trim2 === code2 && trim3 === code3,
               $sformatf("codes %0d %0d %0d, expected %0d %0d %0d",
                         trim1, trim2, trim3, code1, code2, code3));
    endtask

    initial begin
        real half_step;
        half_step = STEP_MV / 2.0 + MARGIN_MV;
        comparator1.step_mv = STEP_MV;
        comparator2.step_mv = STEP_MV;
        comparator3.step_mv = STEP_MV;
        set_inputs(5.0, 5.0, 5.0);

        // Unequal offsets catch crossed buses
        check_rounding(7.0, -7.0, 3.0, half_step, 0, 1);
        check_rounding(-7.0, 3.0, 7.0, half_step, 0, 1);
        check_rounding(0.0, 0.0, 0.0, half_step, 0, 1);
        check_rounding(0.3, -0.3, 0.8, half_step, 0, 1);
        check_rounding(12.4, -4.1, -11.6, half_step, 0, 1);

        // Near the end codes
        check_rounding(15.7, -15.7, 15.2, half_step, 0, 1);
        check_rounding(-15.2, 14.9, -14.9, half_step, 0, 1);

        // Exactly between two codes in normal operation
        check_rounding(2.0 * STEP_MV, -3.0 * STEP_MV, 5.0 * STEP_MV, half_step, 0, 1);
        check_rounding(-1.0 * STEP_MV, 1.0 * STEP_MV, 15.0 * STEP_MV, half_step, 0, 1);

        // Just either side of a code boundary in calibration
        check_rounding(4.0 * STEP_MV + 0.01, 4.0 * STEP_MV - 0.01, -6.0 * STEP_MV + 0.01,
                       half_step, 0, 1);

        // Decision noise, with the limit widened by three sigma of one decision
        check_rounding(7.0, -7.0, 3.0, half_step + 0.3, 100, 11);
        check_rounding(2.3, -9.8, 0.6, half_step + 0.3, 100, 23);
        check_rounding(-5.5, 5.5, -0.1, half_step + 0.3, 100, 37);

        // One decision in three inverted, which only the majority vote rides out
        comparator1.flip_period = 3;
        comparator2.flip_period = 3;
        comparator3.flip_period = 3;
        check_rounding(7.0, -7.0, 3.0, half_step, 0, 1);
        check_rounding(-9.3, 0.2, 11.1, half_step, 0, 1);
        comparator1.flip_period = 0;
        comparator2.flip_period = 0;
        comparator3.flip_period = 0;

        check_saturation(20.0, -20.0, 20.0, 5'd31, 5'd0, 5'd31);
        check_saturation(-18.0, 18.0, 0.0, 5'd0, 5'd31, 5'd15);

        finish_tests();
    end

endmodule
