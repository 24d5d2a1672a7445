`timescale 1ns / 1ps

// TURC with real-number analog blocks around the product's logic
module turc (
    input  real        vbat,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic [1:0] hyst,
    output logic [3:1] above,
    output logic       uv,
    output logic       r43,
    output logic       r32,
    output logic       r21,
    output logic       cal_done,
    output logic       cal,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3
);

    real tap1, tap2, tap3;
    logic [3:1] above_raw;

    turc_divider divider (.vbat, .tap1, .tap2, .tap3);

    turc_comp #(.INDEX(1)) comp1 (.tap(tap1), .vref, .clk, .cal, .trim(trim1), .out(above_raw[1]));
    turc_comp #(.INDEX(2)) comp2 (.tap(tap2), .vref, .clk, .cal, .trim(trim2), .out(above_raw[2]));
    turc_comp #(.INDEX(3)) comp3 (.tap(tap3), .vref, .clk, .cal, .trim(trim3), .out(above_raw[3]));

    turc_logic control (
        .clk, .rst_n, .bias_ok, .hyst, .above_raw, .cal, .trim1, .trim2, .trim3,
        .above, .uv, .r43, .r32, .r21, .cal_done
    );

endmodule
