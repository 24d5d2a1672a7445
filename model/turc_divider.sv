`timescale 1ns / 1ps

// Resistor divider from VBAT with the filter capacitor on each tap.
// Each tap follows ratio * vbat through a first-order lag. The update is the
// exact solution for an input that moves linearly over the step, so under a
// ramp a tap lags by exactly its time constant.
module turc_divider (
    input  real vbat,
    output real tap1,
    output real tap2,
    output real tap3
);

    // Design values of the architecture, replaced by fitted ones as plusargs
    real ratio1 = 0.333333, ratio2 = 0.272727, ratio3 = 0.214286;
    real lag1_ns = 15.0, lag2_ns = 16.5, lag3_ns = 17.5;
    real step_ns = 0.25;

    // One step of the lag for a target moving from previous to present
    function automatic real follow(input real tap, input real previous, input real present,
                                   input real lag_ns, input real step_ns);
        real slope = (present - previous) / step_ns;
        return present - slope * lag_ns
               + (tap - previous + slope * lag_ns) * $exp(-step_ns / lag_ns);
    endfunction

    real vbat_before;

    initial begin
        void'($value$plusargs("ratio1=%f", ratio1));
        void'($value$plusargs("ratio2=%f", ratio2));
        void'($value$plusargs("ratio3=%f", ratio3));
        void'($value$plusargs("lag1_ns=%f", lag1_ns));
        void'($value$plusargs("lag2_ns=%f", lag2_ns));
        void'($value$plusargs("lag3_ns=%f", lag3_ns));

        // Start settled at whatever VBAT the testbench set at time 0
        #0;
        vbat_before = vbat;
        tap1 = ratio1 * vbat;
        tap2 = ratio2 * vbat;
        tap3 = ratio3 * vbat;

        forever begin
            #(step_ns);
            tap1 = follow(tap1, ratio1 * vbat_before, ratio1 * vbat, lag1_ns, step_ns);
            tap2 = follow(tap2, ratio2 * vbat_before, ratio2 * vbat, lag2_ns, step_ns);
            tap3 = follow(tap3, ratio3 * vbat_before, ratio3 * vbat, lag3_ns, step_ns);
            vbat_before = vbat;
        end
    end

endmodule
