`timescale 1ns / 1ps

// Clocked comparator: preamp with trim DAC, StrongARM latch and set-reset
// output buffer. On each rising clock edge the latch decides the sign of the
// input-referred difference, offsets, trim correction and noise included, and
// OUT follows after the latch's regeneration time. A latch whose outputs are
// not yet VDD/2 apart when the clock falls is reset and OUT holds its value.
// A new trim code reaches the input exponentially.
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
    real capture_ns = 0.18;
    real trim_tau_ns = 4.9;
    int seed = 1;

    // Own offset of this die, which a testbench may also set directly
    real offset_mv = 0.0;
    real offset_v = 0.0;

    int noise_state;
    int edges = 0;
    int falls = 0;
    int last_applied = 0;
    real v;

    // trim code in force: start value, target and time of the last change
    real trim_from;
    real trim_to;
    realtime trim_changed = 0.0;
    bit trim_known = 1'b0;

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
        void'($value$plusargs("capture_ns=%f", capture_ns));
        void'($value$plusargs("trim_tau_ns=%f", trim_tau_ns));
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

    // Trim settling
    // The DAC output moves from where it was towards the new code with one
    // time constant, so a change that comes while it is still settling
    // starts from the value of that moment. The first known code is in force
    // at once.
    function automatic real trim_now();
        if (!trim_known) return $isunknown(trim) ? 16.0 : real'(trim);
        if (trim_tau_ns <= 0.0) return trim_to;
        return trim_to + (trim_from - trim_to) * $exp(-($realtime - trim_changed) / trim_tau_ns);
    endfunction

    always @(trim) begin
        if (!$isunknown(trim)) begin
            trim_from = trim_known ? trim_now() : real'(trim);
            trim_to = real'(trim);
            trim_changed = $realtime;
            trim_known = 1'b1;
        end
    end

    // Input-referred difference at the latch
    // Under CAL the inputs are shorted to VREF and the trim reference sits on
    // tap 16. Otherwise it sits half a step lower, so the search rounds.
    function automatic real difference();
        real vin = cal ? 0.0 : tap - vref;
        real correction = trim_step_mv * 1e-3 * (trim_now() - 16.0)
                          + (cal ? 0.0 : half_step_mv * 1e-3);
        return vin + comp_offset_mv * 1e-3 + offset_v - correction
               + noise_mv * 1e-3 * gaussian();
    endfunction

    // Wait out regeneration, then the output buffer
    // The decision is dropped when the clock falls before the latch outputs
    // are VDD/2 apart, capture_ns plus the regeneration time after the edge:
    // the transistor latch is then reset before the buffer's set-reset stage
    // has taken the decision, and the buffer keeps the last one. OUT itself
    // comes later, after the buffer delay. A later edge's decision that has
    // already landed wins over this one.
    task automatic resolve(input int edge_number, input int falls_at_edge, input logic decision,
                           input real regen_ns);
        real captured_ns = regen_ns + capture_ns;
        real output_ns = regen_ns + (decision ? delay_rise_ns : delay_fall_ns);
        #(captured_ns);
        if (falls != falls_at_edge) return;
        if (output_ns > captured_ns) #(output_ns - captured_ns);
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
