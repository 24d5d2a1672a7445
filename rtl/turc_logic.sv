`timescale 1ns / 1ps

// TURC calibration sequencer, hysteresis control, decision register and ratio
// decoder. After reset, and once the bias is good, we run a successive-
// approximation search on all three trim codes at once with the comparator
// inputs shorted, using a majority of three decisions per bit. CAL then falls,
// and after SETTLE cycles the decision register and the one-hot ratio select
// turn on. In operation each comparator runs at its calibrated code plus h
// while its ABOVE is low and minus h while it is high, h being twice HYST.
module turc_logic #(
    parameter int SETTLE = 18,
    parameter int HOLD = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic [1:0] hyst,
    input  logic [3:1] above_raw,
    output logic       cal,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3,
    output logic [3:1] above,
    output logic       uv,
    output logic       r43,
    output logic       r32,
    output logic       r21,
    output logic       cal_done
);

    localparam int BITS = 5;
    localparam int VOTES = 3;
    localparam logic [4:0] MIDSCALE = 5'd16;

    // Cycles each trial waits before its votes
    // Bit 4 is tried at the held code 16, so it needs no wait. The trim DAC
    // settles through up to 50 kOhm of its string, with a time constant of
    // 7.5 ns on the extracted comparator at ss_cold. Bit 3 moves the code by
    // eight steps and waits four cycles, bit 2 by four steps and waits three,
    // so that the second vote of each trial sees at most about a quarter of
    // a step unsettled. The changes of bits 1 and 0 wait two.
    function automatic int wait_cycles(input int b);
        return b == 4 ? 0 : b == 3 ? 4 : b == 2 ? 3 : 2;
    endfunction

    // Counter value whose edge takes the third vote and resolves bit b
    function automatic int resolve_count(input int b);
        int total = 0;
        for (int i = BITS - 1; i >= b; i--) total += wait_cycles(i) + VOTES;
        return total - 1;
    endfunction

    localparam int SEARCH = resolve_count(0) + 1;
    localparam int FINISH = SEARCH - 1 + SETTLE;
    localparam int QUIET = FINISH + HOLD;
    localparam int WIDTH = $clog2(QUIET + 1);

    // Reset, bias and HYST synchronisers
    logic [1:0] reset_sync;
    logic [1:0] bias_sync;
    logic [1:0] hyst_meta;
    logic [1:0] hyst_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= '0;
            bias_sync  <= '0;
            hyst_meta  <= '0;
            hyst_sync  <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            bias_sync  <= {bias_sync[0], bias_ok};
            hyst_meta  <= hyst;
            hyst_sync  <= hyst_meta;
        end
    end

    wire run_n = reset_sync[1];
    wire ready = bias_sync[1];

    // Clock gates
    // The search state holds still from QUIET on, and the hysteresis and
    // trim-code flops load only on a change, so each group runs from the
    // kit's latch-based clock gate. The search runs until QUIET, the setting
    // flops load whenever one of them would change, and each code group
    // loads on the causes of a change of its code (see below).
    logic search_clk;
    logic setting_clk;
    logic [3:1] code_clk;
    logic search_enable;
    logic setting_enable;
    logic [3:1] code_enable;

    sky130_fd_sc_hd__dlclkp_1 search_gate (.CLK(clk), .GATE(search_enable), .GCLK(search_clk));
    sky130_fd_sc_hd__dlclkp_1 setting_gate (.CLK(clk), .GATE(setting_enable), .GCLK(setting_clk));
    sky130_fd_sc_hd__dlclkp_1 code1_gate (.CLK(clk), .GATE(code_enable[1]), .GCLK(code_clk[1]));
    sky130_fd_sc_hd__dlclkp_1 code2_gate (.CLK(clk), .GATE(code_enable[2]), .GCLK(code_clk[2]));
    sky130_fd_sc_hd__dlclkp_1 code3_gate (.CLK(clk), .GATE(code_enable[3]), .GCLK(code_clk[3]));

    // Sequence counter
    // The counter value before an edge selects what that edge does. Values
    // 0 to SEARCH - 1 run the search, bit 4 first, and the counter then runs
    // on to QUIET, where it stops. CAL_DONE rises on the edge that leaves
    // FINISH, and the hysteresis shift waits for QUIET.
    logic [WIDTH-1:0] count;

    wire searching = count < SEARCH;
    wire finishing = count == FINISH;
    wire quiet = count == QUIET;

    assign search_enable = !ready || !quiet;

    // Search, one code per comparator
    logic [4:0] code [1:3];
    logic [4:0] code_next [1:3];
    logic [3:1] vote_first;
    logic [3:1] vote_second;

    // Next code, so that the trim flops load on the same edge as the search
    // A high majority means the offset is still positive, so we keep the bit
    // and the code stays high.
    always_comb begin
        for (int k = 1; k <= 3; k++) begin
            code_next[k] = code[k];
            if (!ready) code_next[k] = MIDSCALE;
            else if (searching) begin
                for (int b = 0; b < BITS; b++) begin
                    if (count == resolve_count(b)) begin
                        code_next[k][b] = (vote_first[k] & vote_second[k])
                                        | (vote_first[k] & above_raw[k])
                                        | (vote_second[k] & above_raw[k]);
                        if (b != 0) code_next[k][b - 1] = 1'b1;
                    end
                end
            end
        end
    end

    always_ff @(posedge search_clk or negedge run_n) begin
        if (!run_n) begin
            count       <= '0;
            cal         <= 1'b1;
            cal_done    <= 1'b0;
            vote_first  <= '0;
            vote_second <= '0;
            for (int k = 1; k <= 3; k++) code[k] <= MIDSCALE;
        end else if (!ready) begin
            count       <= '0;
            cal         <= 1'b1;
            cal_done    <= 1'b0;
            vote_first  <= '0;
            vote_second <= '0;
            for (int k = 1; k <= 3; k++) code[k] <= MIDSCALE;
        end else begin
            if (!quiet) count <= count + 1'b1;
            for (int k = 1; k <= 3; k++) code[k] <= code_next[k];

            if (searching) begin
                for (int b = 0; b < BITS; b++) begin
                    if (count == resolve_count(b) - 2) vote_first <= above_raw;
                    if (count == resolve_count(b) - 1) vote_second <= above_raw;
                    if (count == resolve_count(b) && b == 0) cal <= 1'b0;
                end
            end

            if (finishing) cal_done <= 1'b1;
        end
    end

    // Hysteresis setting
    // The synchronised HYST is taken only after it has read the same on two
    // consecutive edges, so that a change of both bits never passes through
    // an intermediate setting.
    logic [1:0] hyst_last;
    logic [1:0] setting;
    wire [1:0] setting_next = hyst_sync == hyst_last ? hyst_sync : setting;

    // Renew marks the edge on which a new shift, from a new setting or from
    // reaching QUIET, must reach the effective codes. Their enable then needs
    // no compare of the codes, which the slow corner has no time for.
    logic renew;
    wire renew_next = ready && (count == WIDTH'(QUIET - 1) || setting_next != setting);

    assign setting_enable = hyst_sync != hyst_last || setting_next != setting || renew != renew_next;

    always_ff @(posedge setting_clk or negedge rst_n) begin
        if (!rst_n) begin
            hyst_last <= '0;
            setting   <= '0;
            renew     <= 1'b0;
        end else begin
            hyst_last <= hyst_sync;
            setting   <= setting_next;
            renew     <= renew_next;
        end
    end

    // Shift of the trim codes, in steps
    // It is 0 through calibration and for HOLD edges after CAL_DONE, so the
    // codes found do not depend on HYST and the taps recover from the switch
    // charge before any decision is held by hysteresis.
    wire [2:0] shift = ready && quiet ? {setting, 1'b0} : 3'd0;
    wire [4:0] hysteresis = {2'b00, setting, 1'b0};

    // Decision register
    // The first load happens on the edge that raises cal_done, SETTLE edges
    // after cal fell, so the taps have recovered from the charge shared onto
    // them when the input switches changed over. With a shift applied, the
    // two decisions after a change of ABOVEk are not loaded: the first was
    // made with the old code and the second with the new one half settled,
    // and loading them lets the code swing and the decisions alternate.
    logic [1:0] skip [1:3];
    logic [1:0] skip_next [1:3];
    logic [3:1] above_next;
    logic [4:0] trim [1:3];
    logic [4:0] trim_next [1:3];
    logic [4:0] raised [1:3];
    logic [4:0] lowered [1:3];
    logic resolving;

    always_comb begin
        resolving = 1'b0;
        for (int b = 0; b < BITS; b++) if (count == resolve_count(b)) resolving = 1'b1;
    end

    // Effective code and its clock enable
    // The decisions arrive 2.5 ns into the cycle, too late for an adder and a
    // compare behind them at the slow corner. So the shifted codes, clamped to
    // the ends of the trim range, come from registers and ABOVE_RAW only picks
    // one, and the enable is built from the causes of a change: a resolved bit
    // in the search, a new shift, a change of ABOVEk with a shift, a pause
    // still counting, or the held state. It also pulses on the edge that
    // resolves bit 0 when the bit is kept, on reaching QUIET with HYST at 00,
    // and on a new setting that the clamp leaves without effect, all of
    // which load the same code.
    always_comb begin
        for (int k = 1; k <= 3; k++) begin
            above_next[k] = above[k];
            skip_next[k] = skip[k] == 2'd0 ? 2'd0 : skip[k] - 2'd1;
            if (!ready) begin
                above_next[k] = 1'b0;
                skip_next[k] = 2'd0;
            end else if ((finishing || cal_done) && skip[k] == 2'd0) begin
                above_next[k] = above_raw[k];
                if (above_raw[k] != above[k] && shift != 3'd0) skip_next[k] = 2'd2;
            end

            raised[k] = 6'(code[k]) + 6'(hysteresis) > 6'd31 ? 5'd31 : code[k] + hysteresis;
            lowered[k] = code[k] < hysteresis ? 5'd0 : code[k] - hysteresis;
            trim_next[k] = !(ready && quiet) ? code_next[k] : above_next[k] ? lowered[k] : raised[k];

            if (!ready) code_enable[k] = trim[k] != MIDSCALE || skip[k] != 2'd0;
            else if (!quiet) code_enable[k] = resolving;
            else code_enable[k] = renew || skip[k] != 2'd0 || (above_raw[k] != above[k] && setting != 2'd0);
        end
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) above <= '0;
        else above <= above_next;
    end

    for (genvar k = 1; k <= 3; k++) begin : effective
        always_ff @(posedge code_clk[k] or negedge run_n) begin
            if (!run_n) begin
                trim[k] <= MIDSCALE;
                skip[k] <= 2'd0;
            end else begin
                trim[k] <= trim_next[k];
                skip[k] <= skip_next[k];
            end
        end
    end

    assign trim1 = trim[1];
    assign trim2 = trim[2];
    assign trim3 = trim[3];

    // Ratio decoder
    // A bubble in the thermometer code resolves to its highest set bit.
    assign r21 = cal_done & above[3];
    assign r32 = cal_done & above[2] & ~above[3];
    assign r43 = cal_done & above[1] & ~above[2] & ~above[3];
    assign uv  = cal_done & ~above[1] & ~above[2] & ~above[3];

endmodule
