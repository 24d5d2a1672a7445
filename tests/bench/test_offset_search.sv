`timescale 1ns / 1ps

// Input search of the offset bench against a comparator with a known trip
module test_offset_search;

    localparam real LSB_MV = 0.016;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bias_ok = 1'b1;
    logic [3:1] above_raw;
    logic long_pause = 1'b1;
    logic cal, uv, r43, r32, r21, cal_done, search_done, search_read, calibration_read;
    logic [4:0] trim1, trim2, trim3;
    logic [3:1] above;
    logic [8:0] search_code;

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
    assign input_mv = (real'(search_code) - 256.0) * LSB_MV;
    always #0.05 seen_mv = lagged ? seen_mv + (input_mv - seen_mv) * 0.05 / 9.0 : input_mv;
    // While CAL is high comparator 2 decides at random, so that only votes
    // taken on the right edges give the trim code.
    logic [15:0] noise = 16'hace1;
    always @(posedge clk) begin
        noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
        above_raw[1] <= 1'b0;
        above_raw[3] <= 1'b0;
        above_raw[2] <= #1 (unknown_input ? 1'bx : cal ? noise[0] : (seen_mv > trip_mv));
    end

    // decisions taken on the edges that search_read marks, first bit first
    // Each must be the bit that the search cleared or kept, so the marked
    // cycles are exactly the trials.
    int reads;
    logic [8:0] marked;
    always @(posedge clk) begin
        if (search_read === 1'b1) begin
            marked = {marked[7:0], ~above_raw[2]};
            reads++;
        end
    end

    // decisions taken on the edges that calibration_read marks, three votes
    // a bit from bit 4 down; their majorities must give the trim code
    int votes;
    logic [14:0] voted;
    always @(posedge clk) begin
        if (calibration_read === 1'b1) begin
            voted = {voted[13:0], above_raw[2]};
            votes++;
        end
    end

    function automatic logic [4:0] majorities(input logic [14:0] bits);
        for (int b = 0; b < 5; b++) begin
            logic [2:0] three = bits[3*b +: 3];
            majorities[b] = (three[0] & three[1]) | (three[0] & three[2]) | (three[1] & three[2]);
        end
    endfunction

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
        reads = 0;
        marked = 'x;
        votes = 0;
        voted = 'x;
        #1 rst_n = 1'b1;
        fork
            wait (search_done === 1'b1);
            repeat (400) @(posedge clk);
        join_any
        disable fork;
        low = input_mv;
        high = input_mv + LSB_MV;
        if (search_done !== 1'b1 || $isunknown(search_code)) ok = 1'b0;
        else if (trip > 4.1) ok = (search_code == 9'h1ff);
        else if (trip < -4.1) ok = (search_code == 9'h000);
        else ok = (low - slack < trip) && (trip <= high + slack);
        if (reads != 9 || marked !== search_code) ok = 1'b0;
        if (votes != 15 || majorities(voted) !== trim2) ok = 1'b0;
        if (ok == expect_ok) begin
            passed++;
            $display("PASS %s: code %0d, %.4f to %.4f mV, %0d trials and %0d votes marked", name, search_code, low, high, reads, votes);
        end else begin
            failed++;
            $display("FAIL %s: code %0d, %.4f to %.4f mV, trip %.4f mV, %0d trials and %0d votes marked", name, search_code, low, high, trip, reads, votes);
        end
    endtask

    initial begin
        run(3.1, 1'b0, "positive trip", 1'b1);
        run(-0.7, 1'b0, "negative trip", 1'b1);
        run(0.001, 1'b0, "trip just above zero", 1'b1);
        run(-4.09, 1'b0, "trip near the bottom", 1'b1);
        run(5.0, 1'b0, "trip beyond the range ends at the top code", 1'b1);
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
