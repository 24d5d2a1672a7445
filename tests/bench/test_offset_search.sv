`timescale 1ns / 1ps

// Input search of the offset bench against a comparator with a known trip
module test_offset_search;

    localparam real LSB_MV = 0.016;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bias_ok = 1'b1;
    logic [3:1] above_raw;
    logic long_pause = 1'b1;
    logic cal, uv, r43, r32, r21, cal_done, search_done;
    logic [4:0] trim1, trim2, trim3;
    logic [3:1] above;
    logic [9:0] search_code;

    offset_bench bench (.*);

    always #2.5 clk = ~clk;

    // comparator 2 reads the search input after its clock edge
    // With lagged set it sees the input through a first-order lag of 9 ns,
    // as the tap follows the bench source through 20 kOhm and C_f.
    real trip_mv;
    logic unknown_input;
    logic lagged = 1'b0;
    real input_mv;
    real seen_mv = 0.0;
    assign input_mv = (real'(search_code) - 512.0) * LSB_MV;
    always #0.05 seen_mv = lagged ? seen_mv + (input_mv - seen_mv) * 0.05 / 9.0 : input_mv;
    always @(posedge clk) begin
        above_raw[1] <= 1'b0;
        above_raw[3] <= 1'b0;
        above_raw[2] <= #1 (unknown_input ? 1'bx : (seen_mv > trip_mv));
    end

    int passed = 0;
    int failed = 0;

    // the trip must lie between the final code and the next one up
    // With a lag the trip must lie within 50 uV of that interval.
    task automatic run(input real trip, input logic garbled, input string name, input logic expect_ok,
                       input logic lag = 1'b0, input logic long = 1'b1);
        real low, high, slack;
        logic ok;
        trip_mv = trip;
        unknown_input = garbled;
        lagged = lag;
        long_pause = long;
        slack = lag ? 0.05 : 0.0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        fork
            wait (search_done === 1'b1);
            repeat (400) @(posedge clk);
        join_any
        disable fork;
        low = input_mv;
        high = input_mv + LSB_MV;
        if (search_done !== 1'b1 || $isunknown(search_code)) ok = 1'b0;
        else if (trip > 8.0) ok = (search_code == 10'h3ff);
        else if (trip < -8.0) ok = (search_code == 10'h000);
        else ok = (low - slack < trip) && (trip <= high + slack);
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
        run(0.3, 1'b0, "positive trip seen through the tap lag", 1'b1, 1'b1);
        run(-1.3, 1'b0, "negative trip seen through the tap lag", 1'b1, 1'b1);
        run(0.0, 1'b0, "zero trip seen through the tap lag", 1'b1, 1'b1);
        run(-0.4, 1'b0, "negative trip after the short pause", 1'b1, 1'b1, 1'b0);
        run(1.7, 1'b0, "positive trip after the short pause", 1'b1, 1'b1, 1'b0);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
