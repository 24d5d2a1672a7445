// Shared testbench body: the logic, three comparator models, clock and checks

localparam real PERIOD_NS = 5.0;
localparam int SETTLE = 18;
localparam int SEARCH_EDGES = 2 + 26;
localparam int DONE_EDGES = SEARCH_EDGES + SETTLE;

logic clk = 1'b0;
logic rst_n = 1'b0;
logic bias_ok = 1'b0;
logic [1:0] hyst = 2'b00;
logic [3:1] above_raw;
logic cal;
logic [4:0] trim1, trim2, trim3;
logic [3:1] above;
logic uv, r43, r32, r21, cal_done;

int passed = 0;
int failed = 0;
int edge_count = 0;
int release_edge = 0;

always #(PERIOD_NS / 2.0) clk = ~clk;
always @(posedge clk) edge_count++;

turc_logic dut (
    .clk, .rst_n, .bias_ok, .hyst, .above_raw, .cal, .trim1, .trim2, .trim3,
    .above, .uv, .r43, .r32, .r21, .cal_done
);

turc_comparator_model comparator1 (.clk, .cal, .trim(trim1), .above_raw(above_raw[1]));
turc_comparator_model comparator2 (.clk, .cal, .trim(trim2), .above_raw(above_raw[2]));
turc_comparator_model comparator3 (.clk, .cal, .trim(trim3), .above_raw(above_raw[3]));

function automatic logic [3:0] ratio_outputs();
    return {uv, r43, r32, r21};
endfunction

function automatic logic [3:0] expected_ratio(input logic [3:1] code);
    if (code[3]) return 4'b0001;
    if (code[2]) return 4'b0010;
    if (code[1]) return 4'b0100;
    return 4'b1000;
endfunction

task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
        passed++;
        $display("PASS %s: %s", name, detail);
    end else begin
        failed++;
        $display("FAIL %s: %s", name, detail);
    end
endtask

task automatic finish_tests();
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
endtask

task automatic set_offsets(input real offset1, input real offset2, input real offset3);
    comparator1.offset_mv = offset1;
    comparator2.offset_mv = offset2;
    comparator3.offset_mv = offset3;
endtask

task automatic set_inputs(input real input1, input real input2, input real input3);
    comparator1.input_mv = input1;
    comparator2.input_mv = input2;
    comparator3.input_mv = input3;
endtask

// Reset held for a few cycles, then released away from a clock edge
task automatic hold_reset(input int cycles);
    rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    #(PERIOD_NS * 0.3);
endtask

task automatic release_reset();
    @(negedge clk);
    #(PERIOD_NS * 0.1);
    rst_n = 1'b1;
    release_edge = edge_count;
endtask

// Edge number after release of the edge that raised cal_done, or -1
task automatic wait_cal_done(input int limit, output int done_edge);
    done_edge = -1;
    for (int k = 0; k < limit; k++) begin
        @(posedge clk);
        #0.1;
        if (cal_done === 1'b1) begin
            done_edge = edge_count - release_edge;
            return;
        end
    end
endtask

// HYST changes 1 ns after a falling edge, so each value is read on whole edges
task automatic change_hyst(input logic [1:0] value);
    @(negedge clk);
    #1.0;
    hyst = value;
endtask

function automatic int trim_of(input int k);
    return k == 1 ? int'(trim1) : k == 2 ? int'(trim2) : int'(trim3);
endfunction

// Clock pulses of the clock gates, read by instance name so that the
// netlist counts them too. The edge number is read a moment after the pulse,
// because the gated clock and edge_count move in the same time step.
int search_pulses = 0;
int setting_pulses = 0;
int code_pulses [1:3] = '{0, 0, 0};
int last_search_pulse = 0;

always @(posedge dut.search_gate.GCLK) begin
    search_pulses++;
    #0.01 last_search_pulse = edge_count;
end
always @(posedge dut.setting_gate.GCLK) setting_pulses++;
always @(posedge dut.code1_gate.GCLK) code_pulses[1]++;
always @(posedge dut.code2_gate.GCLK) code_pulses[2]++;
always @(posedge dut.code3_gate.GCLK) code_pulses[3]++;
