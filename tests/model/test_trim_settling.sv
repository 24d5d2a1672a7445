`timescale 1ns / 1ps

// Calibration through the model with trim settling, noise off, with the
// logic's search as built (+schedule=product) or with bit 3 waiting two edges
// (+schedule=two_edges, a patched copy)
module test_trim_settling;

    localparam real MARGIN_MV = 0.05;
    localparam real SPREAD_STEPS = 14.0;

    // Offsets near bit 3's trial codes, a depth in steps on the side of the
    // boundary that a late trial misjudges: a trial code still settling from
    // 16 stands between 16 and its target. With the ss_cold time constant the
    // product's trial (decisions 20 to 30 ns after the change) still
    // misjudges about 0.3 steps, and bit 0's trial after it about 0.15 steps
    // from the far side, so the set keeps clear of both.
    localparam real NEAR_STEPS = 0.35;
    localparam real FAR_STEPS = 0.8;

    real vbat = 3.0;

    `include "model_harness.svh"

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Die offsets from a generator of our own, so the model's noise sequence
    // stays the one its +seed gives
    int die_state;

    function automatic real uniform();
        return (real'({$random(die_state)}) + 0.5) / 4294967296.0;
    endfunction

    function automatic real step_mv();
        return dut.comp1.trim_step_mv;
    endfunction

    // Decision input at the trip point with CAL low and no noise
    function automatic real residual_mv(input real offset_mv, input int code);
        return dut.comp1.comp_offset_mv + offset_mv - step_mv() * (code - 16) - dut.comp1.half_step_mv;
    endfunction

    // Offset in mV whose total with the systematic one lies a given number of
    // steps from a code boundary under CAL
    function automatic real at_steps(input real steps);
        return steps * step_mv() - dut.comp1.comp_offset_mv;
    endfunction

    // Tallies of one set of dice
    int off;
    int beyond;
    int unfinished;
    real worst;
    string worst_case;

    // Calibrate dice with offsets from the given set, and count comparators
    // that did not end on the code nearest to their offset: their residual
    // exceeds half a step by the margin.
    task automatic run_set(input string set_name, input int dice);
        real offsets [1:3];
        real residual;
        real size;
        real depth;
        int done_edge;
        off = 0;
        beyond = 0;
        unfinished = 0;
        worst = 0.0;
        worst_case = "none";
        for (int die = 1; die <= dice; die++) begin
            for (int k = 1; k <= 3; k++) begin
                if (set_name == "spread") begin
                    offsets[k] = (2.0 * uniform() - 1.0) * SPREAD_STEPS * step_mv();
                end else begin
                    // below the upper boundary at 8 steps, or above the lower one at -8
                    depth = NEAR_STEPS + (FAR_STEPS - NEAR_STEPS) * uniform();
                    offsets[k] = uniform() < 0.5 ? at_steps(8.0 - depth) : at_steps(-8.0 + depth);
                end
            end
            set_offsets(offsets[1], offsets[2], offsets[3]);
            reset_and_calibrate(done_edge);
            if (done_edge < 0) begin
                unfinished++;
                continue;
            end
            for (int k = 1; k <= 3; k++) begin
                residual = residual_mv(offsets[k], code_of(k));
                size = residual < 0.0 ? -residual : residual;
                if (size > step_mv() / 2.0 + MARGIN_MV) off++;
                if (size > 2.0) beyond++;
                if (size > worst) begin
                    worst = size;
                    worst_case = $sformatf("die %0d comparator %0d, offset %+.3f mV, code %0d, residual %+.3f mV",
                                           die, k, offsets[k], code_of(k), residual);
                end
            end
        end
        $display("%s set, %0d dice: %0d comparators off their code, %0d beyond 2 mV, %0d dice without CAL_DONE",
                 set_name, dice, off, beyond, unfinished);
        $display("%s set, worst: %s", set_name, worst_case);
    endtask

    initial begin
        string schedule;
        int dice;
        int die_seed;

        dice = 100;
        die_seed = 1;
        if (!$value$plusargs("schedule=%s", schedule) || !(schedule == "product" || schedule == "two_edges")) begin
            report("setup", 1'b0, "+schedule must be product or two_edges");
            $display("%0d passed, %0d failed", passed, failed);
            $finish;
        end
        void'($value$plusargs("dice=%d", dice));
        void'($value$plusargs("die_seed=%d", die_seed));
        die_state = die_seed;
        #0.1;
        report("setup", dut.comp1.noise_mv == 0.0 && dut.comp1.trim_tau_ns > 0.0,
               $sformatf("noise %.3f mV, trim tau %.3f ns, step %.4f mV",
                         dut.comp1.noise_mv, dut.comp1.trim_tau_ns, step_mv()));

        // bit 3's trial decides these dice
        run_set("bit3", dice);
        if (schedule == "product")
            report("product search, offsets near bit 3's boundaries", off == 0 && unfinished == 0,
                   $sformatf("%0d comparators off their code, worst residual %.3f mV", off, worst));
        else
            report("bit 3 waiting two edges, offsets near its boundaries", off > 0 && unfinished == 0,
                   $sformatf("%0d comparators off their code, worst residual %.3f mV", off, worst));

        // every boundary of the search
        run_set("spread", dice);
        if (schedule == "product")
            report("product search, offsets over the trim range", beyond == 0 && unfinished == 0,
                   $sformatf("%0d beyond 2 mV, worst residual %.3f mV, %0d comparators off their code",
                             beyond, worst, off));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
