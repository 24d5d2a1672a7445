`timescale 1ns / 1ps

// TURC calibration sequencer, decision register and ratio decoder.
// After reset, and once the bias is good, we run a successive-approximation
// search on all three trim codes at once with the comparator inputs shorted,
// using a majority of three decisions per bit. CAL then falls, and after
// SETTLE cycles the decision register and the one-hot ratio select turn on.
module turc_logic #(
    parameter int SETTLE = 18
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic [3:1] above_raw,
    output logic       cal,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3,
    output logic [3:1] above,
    output logic       uv,
    output logic       r43,
    output logic       r32,
    output logic       r21,
    output logic       cal_done
);

    localparam int BITS = 5;
    localparam int VOTES = 3;
    localparam logic [4:0] MIDSCALE = 5'd16;

    // Cycles each trial waits before its votes
    // Bit 4 is tried at the held code 16, so it needs no wait. Bit 3 moves
    // the code by eight steps, the largest change of the search, and the
    // trim DAC settles through up to 50 kOhm of its string, so it waits four
    // cycles. The smaller changes of bits 2 to 0 wait two.
    function automatic int wait_cycles(input int b);
        return b == 4 ? 0 : b == 3 ? 4 : 2;
    endfunction

    // Counter value whose edge takes the third vote and resolves bit b
    function automatic int resolve_count(input int b);
        int total = 0;
        for (int i = BITS - 1; i >= b; i--) total += wait_cycles(i) + VOTES;
        return total - 1;
    endfunction

    localparam int SEARCH = resolve_count(0) + 1;
    localparam int FINISH = SEARCH - 1 + SETTLE;
    localparam int WIDTH = $clog2(FINISH + 1);

    // Reset and bias synchronisers
    logic [1:0] reset_sync;
    logic [1:0] bias_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= '0;
            bias_sync  <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            bias_sync  <= {bias_sync[0], bias_ok};
        end
    end

    wire run_n = reset_sync[1];
    wire ready = bias_sync[1];

    // Sequence counter
    // The counter value before an edge selects what that edge does. Values
    // 0 to SEARCH - 1 run the search, bit 4 first, and the counter then runs
    // on to FINISH, where it stops.
    logic [WIDTH-1:0] count;

    wire searching = count < SEARCH;
    wire finishing = count == FINISH;

    // Search, one code per comparator
    logic [4:0] code [1:3];
    logic [3:1] vote_first;
    logic [3:1] vote_second;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            count       <= '0;
            cal         <= 1'b1;
            cal_done    <= 1'b0;
            vote_first  <= '0;
            vote_second <= '0;
            for (int k = 1; k <= 3; k++) code[k] <= MIDSCALE;
        end else if (!ready) begin
            count       <= '0;
            cal         <= 1'b1;
            cal_done    <= 1'b0;
            vote_first  <= '0;
            vote_second <= '0;
            for (int k = 1; k <= 3; k++) code[k] <= MIDSCALE;
        end else begin
            if (!cal_done) count <= count + 1'b1;

            if (searching) begin
                for (int b = 0; b < BITS; b++) begin
                    if (count == resolve_count(b) - 2) vote_first <= above_raw;
                    if (count == resolve_count(b) - 1) vote_second <= above_raw;

                    // Resolve this bit and try the next one
                    // A high majority means the offset is still positive, so
                    // we keep the bit and the code stays high.
                    if (count == resolve_count(b)) begin
                        for (int k = 1; k <= 3; k++) begin
                            code[k][b] <= (vote_first[k] & vote_second[k])
                                        | (vote_first[k] & above_raw[k])
                                        | (vote_second[k] & above_raw[k]);
                            if (b != 0) code[k][b - 1] <= 1'b1;
                        end
                        if (b == 0) cal <= 1'b0;
                    end
                end
            end

            if (finishing) cal_done <= 1'b1;
        end
    end

    assign trim1 = code[1];
    assign trim2 = code[2];
    assign trim3 = code[3];

    // Decision register
    // The first load happens on the edge that raises cal_done, SETTLE edges
    // after cal fell, so the taps have recovered from the charge shared onto
    // them when the input switches changed over.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) above <= '0;
        else if (!ready) above <= '0;
        else if (finishing || cal_done) above <= above_raw;
    end

    // Ratio decoder
    // A bubble in the thermometer code resolves to its highest set bit.
    assign r21 = cal_done & above[3];
    assign r32 = cal_done & above[2] & ~above[3];
    assign r43 = cal_done & above[1] & ~above[2] & ~above[3];
    assign uv  = cal_done & ~above[1] & ~above[2] & ~above[3];

endmodule
