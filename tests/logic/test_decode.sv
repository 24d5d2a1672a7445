`timescale 1ns / 1ps

// Ratio decode of every thermometer code, bubbles included
module test_decode;

    `include "turc_logic_bench.svh"

    initial begin
        int done_edge;
        logic [3:1] code;
        logic [3:0] expected;
        logic [3:0] ratio;

        set_offsets(1.0, -1.0, 0.0);
        set_inputs(-5.0, -5.0, -5.0);
        bias_ok = 1'b1;
        hold_reset(4);
        release_reset();
        wait_cal_done(100, done_edge);

        for (int k = 0; k < 8; k++) begin
            code = k[2:0];
            set_inputs(code[1] ? 5.0 : -5.0, code[2] ? 5.0 : -5.0, code[3] ? 5.0 : -5.0);
            repeat (3) @(posedge clk);
            #0.1;
            expected = expected_ratio(code);
            ratio = ratio_outputs();
            report($sformatf("decode %b", code),
                   above === code && ratio === expected && $countones(ratio) == 1,
                   $sformatf("above %b, uv r43 r32 r21 %b, expected %b", above, ratio, expected));
        end

        finish_tests();
    end

endmodule
