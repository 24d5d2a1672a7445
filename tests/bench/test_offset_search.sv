`timescale 1ns / 1ps

// Input search of the offset bench against a comparator with a known trip
module test_offset_search;

    localparam real LSB_MV = 0.016;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bias_ok = 1'b1;
    logic [3:1] above_raw;
    logic cal, uv, r43, r32, r21, cal_done, search_done;
    logic [4:0] trim1, trim2, trim3;
    logic [3:1] above;
    logic [9:0] search_code;

    offset_bench bench (.*);

    always #2.5 clk = ~clk;

    // comparator 2 reads the search input after its clock edge
    real trip_mv;
    logic unknown_input;
    real input_mv;
    assign input_mv = (real'(search_code) - 512.0) * LSB_MV;
    always @(posedge clk) begin
        above_raw[1] <= 1'b0;
        above_raw[3] <= 1'b0;
        above_raw[2] <= #1 (unknown_input ? 1'bx : (input_mv > trip_mv));
    end

    int passed = 0;
    int failed = 0;

    // the trip must lie between the final code and the next one up
    task automatic run(input real trip, input logic garbled, input string name, input logic expect_ok);
        real low, high;
        logic ok;
        trip_mv = trip;
        unknown_input = garbled;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        fork
            wait (search_done === 1'b1);
            repeat (200) @(posedge clk);
        join_any
        disable fork;
        low = input_mv;
        high = input_mv + LSB_MV;
        if (search_done !== 1'b1 || $isunknown(search_code)) ok = 1'b0;
        else if (trip > 8.0) ok = (search_code == 10'h3ff);
        else if (trip < -8.0) ok = (search_code == 10'h000);
        else ok = (low < trip) && (trip <= high);
        if (ok == expect_ok) begin
            passed++;
            $display("PASS %s: code %0d, %.4f to %.4f mV", name, search_code, low, high);
        end else begin
            failed++;
            $display("FAIL %s: code %0d, %.4f to %.4f mV, trip %.4f mV", name, search_code, low, high, trip);
        end
    endtask

    initial begin
        run(3.1, 1'b0, "positive trip", 1'b1);
        run(-0.7, 1'b0, "negative trip", 1'b1);
        run(0.001, 1'b0, "trip just above zero", 1'b1);
        run(-7.99, 1'b0, "trip near the bottom", 1'b1);
        run(9.0, 1'b0, "trip beyond the range ends at the top code", 1'b1);
        run(0.5, 1'b1, "unknown decisions give no result", 1'b0);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
