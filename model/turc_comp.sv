`timescale 1ns / 1ps

// Clocked comparator: preamp with trim DAC, StrongARM latch and set-reset
// output buffer. On each rising clock edge the latch decides the sign of the
// input-referred difference, offsets, trim correction and noise included, and
// OUT follows after the latch's regeneration time. A latch that has not
// resolved when the clock falls is reset and OUT holds its value.
module turc_comp #(
    parameter int INDEX = 1
) (
    input  real        tap,
    input  real        vref,
    input  logic       clk,
    input  logic       cal,
    input  logic [4:0] trim,
    output logic       out
);

    // Design values of the architecture, replaced by fitted ones as plusargs
    real comp_offset_mv = 0.0;
    real trim_step_mv = 1.03;
    real half_step_mv = 0.52;
    real noise_mv = 0.46;
    real preamp_gain = 6.8;
    real latch_swing_v = 0.5;
    real regen_tau_ns = 0.12;
    real delay_rise_ns = 0.9;
    real delay_fall_ns = 0.9;
    int seed = 1;

    // Own offset of this die, which a testbench may also set directly
    real offset_mv = 0.0;
    real offset_v = 0.0;

    int noise_state;
    int edges = 0;
    int falls = 0;
    int last_applied = 0;
    real v;

    initial begin
        void'($value$plusargs("comp_offset_mv=%f", comp_offset_mv));
        void'($value$plusargs("trim_step_mv=%f", trim_step_mv));
        void'($value$plusargs("half_step_mv=%f", half_step_mv));
        void'($value$plusargs("noise_mv=%f", noise_mv));
        void'($value$plusargs("preamp_gain=%f", preamp_gain));
        void'($value$plusargs("latch_swing_v=%f", latch_swing_v));
        void'($value$plusargs("regen_tau_ns=%f", regen_tau_ns));
        void'($value$plusargs("delay_rise_ns=%f", delay_rise_ns));
        void'($value$plusargs("delay_fall_ns=%f", delay_fall_ns));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs($sformatf("offset%0d_mv=%%f", INDEX), offset_mv));
        offset_v = offset_mv * 1e-3;
        noise_state = seed * 7919 + INDEX * 104729;
        out = 1'b0;
    end

    // Gaussian draw by Box-Muller
    function automatic real gaussian();
        real u1 = (real'({$random(noise_state)}) + 0.5) / 4294967296.0;
        real u2 = (real'({$random(noise_state)}) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // Input-referred difference at the latch
    // Under CAL the inputs are shorted to VREF and the trim reference sits on
    // tap 16. Otherwise it sits half a step lower, so the search rounds.
    function automatic real difference();
        real vin = cal ? 0.0 : tap - vref;
        real correction = trim_step_mv * 1e-3 * (real'(trim) - 16.0)
                          + (cal ? 0.0 : half_step_mv * 1e-3);
        return vin + comp_offset_mv * 1e-3 + offset_v - correction
               + noise_mv * 1e-3 * gaussian();
    endfunction

    // Wait out regeneration, then the output buffer
    // A later edge's decision that has already landed wins over this one.
    task automatic resolve(input int edge_number, input int falls_at_edge, input logic decision,
                           input real regen_ns);
        #(regen_ns);
        if (falls != falls_at_edge) return;
        #(decision ? delay_rise_ns : delay_fall_ns);
        if (edge_number < last_applied) return;
        last_applied = edge_number;
        out = decision;
    endtask

    always @(negedge clk) falls++;

    always @(posedge clk) begin
        logic decision;
        real magnitude;
        real regen_ns;

        edges++;
        v = difference();
        decision = v > 0.0;
        magnitude = v < 0.0 ? -v : v;
        regen_ns = regen_tau_ns * $ln(1.0 + latch_swing_v / (preamp_gain * (magnitude + 1e-30)));
        fork
            resolve(edges, falls, decision, regen_ns);
        join_none
    end

endmodule
