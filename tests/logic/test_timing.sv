`timescale 1ns / 1ps

// Sequence timing from reset release to the first decision on the taps
module test_timing;

    `include "turc_logic_bench.svh"

    // Edge-by-edge record of one calibration, numbered from the release
    int cal_fall_edge;
    int done_edge;
    int first_load_edge;
    logic [3:1] first_above;
    int early_outputs;
    int trim_change_edges [$];

    task automatic record_sequence(input int edges);
        logic [14:0] previous_trims;
        cal_fall_edge = -1;
        done_edge = -1;
        first_load_edge = -1;
        early_outputs = 0;
        trim_change_edges.delete();
        previous_trims = {trim1, trim2, trim3};
        for (int k = 1; k <= edges; k++) begin
            @(posedge clk);
            #0.1;
            if (cal === 1'b0 && cal_fall_edge < 0) cal_fall_edge = k;
            if (cal_done === 1'b1 && done_edge < 0) begin
                done_edge = k;
                first_load_edge = k;
                first_above = above;
            end
            if (cal_done !== 1'b1 && (ratio_outputs() !== 4'b0000 || above !== 3'b000))
                early_outputs++;
            if ({trim1, trim2, trim3} !== previous_trims) trim_change_edges.push_back(k);
            previous_trims = {trim1, trim2, trim3};
        end
    endtask

    task automatic run_case(input string name, input real input_mv, input real disturbance_mv,
                            input logic [3:1] expected_first);
        string edges;
        set_offsets(3.1, -2.2, 6.4);
        set_inputs(input_mv, input_mv, input_mv);
        comparator1.disturbance_mv = disturbance_mv;
        comparator2.disturbance_mv = disturbance_mv;
        comparator3.disturbance_mv = disturbance_mv;
        bias_ok = 1'b1;
        hold_reset(4);
        release_reset();
        record_sequence(60);

        report({name, " cal_done edge"}, done_edge == DONE_EDGES,
               $sformatf("cal_done rose on edge %0d after release, expected %0d", done_edge, DONE_EDGES));
        report({name, " cal edge"}, cal_fall_edge == SEARCH_EDGES,
               $sformatf("cal fell on edge %0d, expected %0d", cal_fall_edge, SEARCH_EDGES));
        report({name, " settle"}, first_load_edge - cal_fall_edge >= SETTLE,
               $sformatf("first decision loaded %0d edges after cal fell, at least %0d",
                         first_load_edge - cal_fall_edge, SETTLE));
        report({name, " quiet outputs"}, early_outputs == 0,
               $sformatf("%0d edges with a ratio or decision output before cal_done", early_outputs));
        report({name, " first decision"}, first_above === expected_first,
               $sformatf("first registered decision %b, expected %b", first_above, expected_first));

        foreach (trim_change_edges[k]) edges = {edges, $sformatf(" %0d", trim_change_edges[k])};
        report({name, " trial edges"}, trim_change_edges.size() <= 5
               && (trim_change_edges.size() == 0 || trim_change_edges[$] <= SEARCH_EDGES)
               && edges_on_slots(),
               $sformatf("trim codes changed on edges%s", edges));
    endtask

    // Codes may change only on the five edges that resolve a bit: bit 4
    // votes at once, bit 3 waits four edges, bit 2 three and the others two
    function automatic bit edges_on_slots();
        foreach (trim_change_edges[k]) begin
            int e = trim_change_edges[k];
            if (e != 5 && e != 12 && e != 18 && e != 23 && e != 28) return 1'b0;
        end
        return 1'b1;
    endfunction

    initial begin
        // Taps above every threshold while the disturbance pulls them below
        run_case("taps above", 5.0, -50.0, 3'b111);

        // Taps below every threshold while the disturbance pushes them above
        run_case("taps below", -5.0, 50.0, 3'b000);

        finish_tests();
    end

endmodule
