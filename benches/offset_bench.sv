`timescale 1ns / 1ps

// Offset bench logic: the product's turc_logic calibrates the comparators,
// then a successive-approximation search on the bench input finds the input
// at which comparator 2 changes its decision. The input reaches the tap
// through the divider's Thevenin resistance and C_f (about 9 ns), so a trial
// on bit k holds its input for HOLD + k cycles and uses the last decision:
// a step of 2^k LSB then leaves less than about 50 uV unsettled. The search
// starts PAUSE cycles after cal_done when long_pause is set, so a tap held
// far from VREF during calibration has come back, and SHORT_PAUSE cycles
// after it otherwise. search_done rises one cycle after the last trial, with
// the code already settled.
module offset_bench #(
    parameter int BITS = 9,
    parameter int HOLD = 3,
    parameter int PAUSE = 16,
    parameter int SHORT_PAUSE = 2
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            bias_ok,
    input  logic [3:1]      above_raw,
    input  logic            long_pause,
    output logic            cal,
    output logic [4:0]      trim1,
    output logic [4:0]      trim2,
    output logic [4:0]      trim3,
    output logic [3:1]      above,
    output logic            uv,
    output logic            r43,
    output logic            r32,
    output logic            r21,
    output logic            cal_done,
    output logic [BITS-1:0] search_code,
    output logic            search_done,
    output logic            search_read,
    output logic            calibration_read
);

    wire [1:0] hyst = 2'b00;

    turc_logic logic_under_test (.*);

    // High through the clock cycle whose decision the calibration takes as a
    // vote, the three edges that end with the one resolving each trim bit.
    // The counts come from turc_logic's own schedule.
    always_comb begin
        calibration_read = 1'b0;
        if (logic_under_test.run_n && logic_under_test.ready && logic_under_test.searching) begin
            for (int b = 0; b < 5; b++) begin
                for (int v = 0; v < 3; v++) begin
                    if (logic_under_test.count == logic_under_test.resolve_count(b) - v) calibration_read = 1'b1;
                end
            end
        end
    end

    // Input search
    // A high decision means the input is above the trip point, so the bit
    // under trial is cleared.
    logic [$clog2(BITS)-1:0] bit_index;
    logic [$clog2(HOLD+BITS)-1:0] wait_count;
    logic [$clog2(PAUSE+1)-1:0] pause_count;
    logic last_trial;

    // High through the clock cycle whose decision the next edge takes as a
    // trial, so the bench can find the comparator cycles the search read
    wire paused = pause_count != (long_pause ? PAUSE : SHORT_PAUSE);
    assign search_read = cal_done && !paused && !last_trial && wait_count == HOLD - 1 + bit_index;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_code <= BITS'(1) << (BITS - 1);
            search_done <= 1'b0;
            last_trial  <= 1'b0;
            bit_index   <= ($clog2(BITS))'(BITS - 1);
            wait_count  <= '0;
            pause_count <= '0;
        end else if (cal_done && paused) begin
            pause_count <= pause_count + 1'b1;
        end else if (last_trial) begin
            search_done <= 1'b1;
        end else if (cal_done) begin
            if (wait_count != HOLD - 1 + bit_index) begin
                wait_count <= wait_count + 1'b1;
            end else begin
                wait_count <= '0;
                if (above_raw[2]) search_code[bit_index] <= 1'b0;
                if (bit_index == 0) begin
                    last_trial <= 1'b1;
                end else begin
                    search_code[bit_index - 1] <= 1'b1;
                    bit_index <= bit_index - 1'b1;
                end
            end
        end
    end

endmodule
