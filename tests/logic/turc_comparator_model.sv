`timescale 1ns / 1ps

// Behavioural comparator with trim DAC for the logic testbenches.
// The decision taken on a rising clock edge sees the input offset, the trim
// correction and optional decision noise, and appears on above_raw 2 ns later.
// Trim codes must be stable for settle_cycles edges before a decision uses them,
// and for large_settle_cycles after a change of large_step codes or more,
// and for recovery_cycles edges after cal falls the decision reads the tap
// disturbance instead of the tap. Noise is either seeded and normal or a
// fixed pattern of inverted decisions.
module turc_comparator_model #(
    parameter int SETTLE_CYCLES = 2,
    parameter int LARGE_SETTLE_CYCLES = 4,
    parameter int LARGE_STEP = 8,
    parameter int RECOVERY_CYCLES = 17
) (
    input  logic       clk,
    input  logic       cal,
    input  logic [4:0] trim,
    output logic       above_raw
);

    // Set by the testbench through hierarchical references
    real offset_mv = 0.0;
    real step_mv = 1.03;
    real input_mv = 0.0;
    real disturbance_mv = -50.0;
    int noise_uv = 0;
    int seed = 1;
    int flip_period = 0;
    int decisions = 0;

    logic [4:0] code_history [0:7];
    int edges_since_cal = 0;
    real residual_mv;

    initial begin
        above_raw = 1'b0;
        for (int k = 0; k < 8; k++) code_history[k] = 5'd16;
    end

    // Input-referred correction of a code, with the reference on tap 16 in
    // calibration and on the half-step tap between 15 and 16 otherwise
    function automatic real correction_mv(input logic [4:0] code, input logic in_calibration);
        return (real'(code) - (in_calibration ? 16.0 : 15.5)) * step_mv;
    endfunction

    // Residual input offset at a code, with the inputs back on the tap
    function automatic real residual_at(input logic [4:0] code);
        return offset_mv - correction_mv(code, 1'b0);
    endfunction

    always @(posedge clk) begin
        real differential_mv;
        logic [4:0] settled_code;
        int change;

        for (int k = 7; k > 0; k--) code_history[k] = code_history[k - 1];
        code_history[0] = trim;
        settled_code = code_history[SETTLE_CYCLES - 1];

        // A large change still settling leaves the code before it in force,
        // and the oldest such change counts
        for (int k = 0; k <= LARGE_SETTLE_CYCLES - 2; k++) begin
            change = int'(code_history[k]) - int'(code_history[k + 1]);
            if ((change >= LARGE_STEP || change <= -LARGE_STEP) && k + 1 > SETTLE_CYCLES - 1)
                settled_code = code_history[k + 1];
        end

        if (cal) edges_since_cal = 0;
        else edges_since_cal = edges_since_cal + 1;

        differential_mv = offset_mv - correction_mv(settled_code, cal);
        if (!cal) begin
            if (edges_since_cal < RECOVERY_CYCLES) differential_mv += disturbance_mv;
            else differential_mv += input_mv;
        end
        if (noise_uv > 0) differential_mv += $dist_normal(seed, 0, noise_uv) / 1000.0;

        // Every flip_period-th decision comes out inverted, a deterministic
        // stand-in for noise that any three consecutive decisions see once
        decisions++;
        if (flip_period > 0 && decisions % flip_period == 0)
            above_raw <= #2.0 !(differential_mv > 0.0);
        else
            above_raw <= #2.0 (differential_mv > 0.0);
    end

endmodule
