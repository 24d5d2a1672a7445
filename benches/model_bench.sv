`timescale 1ns / 1ps

// Model comparator alone: the model bench's delay cycles, then its trim nulls
module model_bench;

    localparam real PERIOD_NS = 5.0;
    localparam real FIRST_EDGE_NS = 2.0;

    real tap = 0.9;
    real vref = 0.9;
    logic clk = 1'b0;
    logic cal = 1'b0;
    logic [4:0] trim = 5'd16;
    logic out;

    turc_comp #(.INDEX(1)) comparator (.tap, .vref, .clk, .cal, .trim, .out);

    real inputs [$];
    int measured [$];
    real high_ns;
    real change_ns = -1.0;
    bit running = 1'b1;

    always @(out) change_ns = $realtime;

    // inputs of every cycle, and whether it is measured
    initial begin
        string path;
        int file;
        real value;
        int flag;
        if (!$value$plusargs("levels=%s", path)) $fatal(1, "no +levels file");
        if (!$value$plusargs("clock_high_ns=%f", high_ns)) $fatal(1, "no +clock_high_ns");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fscanf(file, "%f %d", value, flag) == 2) begin
            inputs.push_back(value);
            measured.push_back(flag);
        end
        $fclose(file);
        if (inputs.size() == 0) $fatal(1, "no inputs in %s", path);
    end

    // clock, first edge at 2 ns as in the transistor run
    initial begin
        #(FIRST_EDGE_NS);
        while (running) begin
            clk = 1'b1;
            #(high_ns);
            clk = 1'b0;
            #(PERIOD_NS - high_ns);
        end
    end

    // reference steps in the middle of each reset phase
    initial begin
        #0.01;
        vref = 0.9 - inputs[0];
        for (int cycle = 1; cycle < inputs.size(); cycle++) begin
            #(PERIOD_NS * cycle - 0.5 - $realtime);
            vref = 0.9 - inputs[cycle];
        end
    end

    // one clocked decision on the present input, then OUT
    task automatic decide(output logic decision);
        clk = 1'b1;
        #(high_ns);
        clk = 1'b0;
        #(PERIOD_NS - high_ns);
        decision = out;
    endtask

    // Null of the input at one code with CAL low, by bisection
    task automatic null_at(input int code);
        real low = -0.05;
        real high = 0.05;
        real input_v;
        logic decision;
        trim = code[4:0];
        for (int k = 0; k < 40; k++) begin
            input_v = (low + high) / 2.0;
            vref = 0.9 - input_v;
            decide(decision);
            if (decision) high = input_v;
            else low = input_v;
        end
        $display("null code %0d mv %.6f", code, 1e3 * (low + high) / 2.0);
    endtask

    initial begin
        real edge_ns;
        #0.02;
        for (int cycle = 0; cycle < inputs.size(); cycle++) begin
            @(posedge clk);
            edge_ns = $realtime;
            #(PERIOD_NS - 0.1);
            if (measured[cycle]) begin
                if (change_ns > edge_ns) $display("cycle %0d delay %.6f", cycle, change_ns - edge_ns);
                else $display("cycle %0d missed", cycle);
            end
        end
        running = 1'b0;
        #(2 * PERIOD_NS);

        null_at(0);
        null_at(31);
        $display("done");
        $finish;
    end

endmodule
