`timescale 1ns / 1ps

// Hysteresis bench logic: the product's turc_logic, and the level of the tap
// source, stepped and ramped from the logic clock once the shift applies
module hysteresis_bench #(
    parameter int BITS = 10,
    parameter int WINDOW = 200,
    parameter int SETTLE = 8,
    // tap levels in source steps (40 uV) from VREF
    parameter int START = -250,
    parameter int RISING_POINT = 153,
    parameter int LIFT = 300,
    parameter int RAMP_START = 50,
    parameter int RAMP_LIMIT = 300
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            bias_ok,
    input  logic [1:0]      hyst,
    input  logic [3:1]      above_raw,
    input  logic            centre,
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
    output logic [BITS-1:0] level,
    output logic            ripple_on,
    output logic            window,
    output logic            falling,
    output logic            rising,
    output logic            finished
);

    turc_logic logic_under_test (.*);

    typedef enum logic [2:0] {WAIT, HOLD, LIFTED, DROPPED, FALL, RAISED, RISE, DONE} phase_t;

    localparam logic [BITS-1:0] ZERO = BITS'(1) << (BITS - 1);

    phase_t phase;
    int step;
    logic signed [BITS-1:0] offset;

    assign level = ZERO + offset;
    assign finished = phase == DONE;

    // Sequence
    // The tap sits at START (or at VREF for the centre run) until the shift
    // of the trim codes is nonzero. On that edge the trim pins take the
    // shifted code and the tap moves to the held level; the window marks the
    // next WINDOW edges, whose decisions all use the shifted code. The ramps
    // of the trip run move one step a cycle, 8 mV/us at the tap, and stop on
    // the edge after ABOVE2 has changed or at RAMP_LIMIT.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= WAIT;
            step      <= 0;
            offset    <= centre ? '0 : BITS'(START);
            ripple_on <= 1'b0;
            window    <= 1'b0;
            falling   <= 1'b0;
            rising    <= 1'b0;
        end else begin
            step <= step + 1;
            case (phase)
                WAIT: begin
                    step <= 0;
                    offset <= centre ? '0 : BITS'(START);
                    if (logic_under_test.shift != '0) begin
                        phase     <= HOLD;
                        offset    <= centre ? '0 : BITS'(RISING_POINT);
                        ripple_on <= 1'b1;
                    end
                end
                HOLD: begin
                    window <= step < WINDOW;
                    if (step == WINDOW) begin
                        ripple_on <= 1'b0;
                        step      <= 0;
                        phase     <= LIFTED;
                        if (centre) phase <= DONE;
                        offset    <= BITS'(LIFT);
                    end
                end
                LIFTED: if (step == SETTLE - 1) begin
                    step   <= 0;
                    phase  <= DROPPED;
                    offset <= -BITS'(RAMP_START);
                end
                DROPPED: if (step == SETTLE - 1) begin
                    phase   <= FALL;
                    falling <= 1'b1;
                end
                FALL: begin
                    offset <= offset - 1'b1;
                    if (!above[2] || offset == -BITS'(RAMP_LIMIT)) begin
                        step    <= 0;
                        phase   <= RAISED;
                        falling <= 1'b0;
                        offset  <= BITS'(RAMP_START);
                    end
                end
                RAISED: if (step == SETTLE - 1) begin
                    phase  <= RISE;
                    rising <= 1'b1;
                end
                RISE: begin
                    offset <= offset + 1'b1;
                    if (above[2] || offset == BITS'(RAMP_LIMIT)) begin
                        phase  <= DONE;
                        rising <= 1'b0;
                    end
                end
                default: step <= 0;
            endcase
        end
    end

endmodule
