// Model top with its clock, shared by the model's testbenches; vbat is
// declared by each bench, with its own starting level

    localparam real PERIOD_NS = 5.0;
    localparam real VREF = 0.9;
    localparam int DONE_EDGE = 46;

    real vref = VREF;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bias_ok = 1'b1;
    logic [1:0] hyst = 2'b00;
    logic [3:1] above;
    logic uv, r43, r32, r21, cal_done, cal;
    logic [4:0] trim1, trim2, trim3;

    turc dut (
        .vbat, .vref, .clk, .rst_n, .bias_ok, .hyst, .above, .uv, .r43, .r32, .r21,
        .cal_done, .cal, .trim1, .trim2, .trim3
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int edge_count = 0;
    always @(posedge clk) edge_count++;

    // Icarus 13 misreads $isunknown and $onehot of a concatenation, so the
    // checks go through these vectors.
    wire [3:0] ratios = {uv, r43, r32, r21};
    wire [14:0] codes = {trim1, trim2, trim3};

    // Die offsets of the three comparators, and their codes
    task automatic set_offsets(input real mv1, input real mv2, input real mv3);
        dut.comp1.offset_v = mv1 * 1e-3;
        dut.comp2.offset_v = mv2 * 1e-3;
        dut.comp3.offset_v = mv3 * 1e-3;
    endtask

    function automatic int code_of(input int k);
        return k == 1 ? int'(trim1) : k == 2 ? int'(trim2) : int'(trim3);
    endfunction

    // Reset for three edges, release 1 ns after a falling edge, and return
    // the edge after the release that raised CAL_DONE, or -1
    task automatic reset_and_calibrate(output int done_edge);
        int start;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #1.0;
        rst_n = 1'b1;
        start = edge_count;
        done_edge = -1;
        repeat (100) begin
            @(posedge clk);
            #0.1;
            if (cal_done === 1'b1) begin
                done_edge = edge_count - start;
                return;
            end
        end
    endtask
