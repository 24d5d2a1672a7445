current_design turc_logic

create_clock -name clk -period 5.0 [get_ports clk]

# The clock gates (dlclkp) need no clocks of their own. The timer carries clk
# through them and checks each GATE pin against CLK from the cell's
# clock-gating attributes in the Liberty.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decisions
# The comparators resolve at most 2.5 ns after the rising edge, which is
# their decision-delay limit.
set_input_delay 2.5 -clock clk [get_ports {above_raw[*]}]

# Asynchronous inputs
# rst_n, bias_ok and hyst are asynchronous to clk and reach the logic only
# through their two-flop synchronisers (rst_n also clears them directly). We
# make them false paths, because any input delay would be invented and a
# late first stage is what the second stage is there for.
set_false_path -from [get_ports {rst_n bias_ok hyst[*]}]

# Outputs
# The trim DACs, input switches and converter sit beside the block, so 1 ns
# and 10 fF cover their wiring and input gates.
set outputs [all_outputs]
set_output_delay 1.0 -clock clk $outputs
set_load 0.010 $outputs
